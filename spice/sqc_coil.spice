* sqc_coil: pi model of a symmetric, centre-tapped planar coil (top metal, over substrate).
* Ports: a b (the winding's ends), ct (centre tap), sub (substrate contact).
* Parameters:
*   l    inductance between a and b (differential)            [H]
*   q    quality factor at frequency fq (series loss only)    [-]
*   fq   the frequency at which q holds (the coil's duty)     [Hz]
*   k    coupling of the two halves (symmetric spiral ~0.5)   [-]
*   cox  oxide capacitance of the whole winding to substrate  [F]
*   rsub substrate spreading resistance under each half       [Ohm]
* Differential inductance l = 2*lh*(1+k); the series loss r = 2*pi*fq*l/q is split over the two
* halves, so a-b shows Q = q at fq; cox is split to the two ends (pi model), each in series
* with rsub to sub.  The same cell is the main coil (a-b across a tank), the tail coil (centre
* tap to a choke) and the centre-tap choke (a-b between centre tap and rail, ct left open).
.subckt sqc_coil a b ct sub l=4n q=11 fq=4g k=0.5 cox=40f rsub=400
L1 a a1 {l/(2*(1+k))}      ; first half
R1 a1 ct {3.14159265*fq*l/q}       ; half the series loss of Q = q at fq
L2 ct b1 {l/(2*(1+k))}     ; second half
R2 b1 b {3.14159265*fq*l/q}        ; half the series loss
K12 L1 L2 {k}              ; coupling of the interleaved halves
Ca a sa {cox/2}            ; oxide under the a half of the winding
Rsa sa sub {rsub}          ; substrate loss under it
Cb b sb {cox/2}            ; oxide under the b half
Rsb sb sub {rsub}          ; substrate loss under it
.ends sqc_coil
