# osc: quadrature lost at the crossings of the specification's ranges

**What failed.** The oscillator's short crossing runs (benches/crossings.py: the control window,
bands 0 and 15 at its ends from the kick, the quad bench's balanced start at bands 0 and 15
mid-window, device stress and the core source's headroom; crossings in benches/sqc_env.py)
missed rows at every crossing on the schematic core as issue 6 left it (commit 30a0abc, bias
start-up mended):

| crossing | unit current of sqc_bias | what missed |
|---|---|---|
| ss_cold (ss, 1.71 V, -40 C, res/cap high) | 31.8 uA | band 15 from a balanced start stays 83 deg from quadrature (ph 173 deg); the kick start 20.2 deg |
| ff_hot (ff, 1.71 V, 125 C, res/cap low) | 77.2 uA | band 0 from a balanced start stays in phase (359.6 deg); core source 29 mV out of saturation |
| ff_rchigh (ff, 1.89 V, -40 C, res/cap high) | 32.6 uA | device stress 1.952 V (tail bank's bit-3 switch, gate to plate, band 15) |
| ss_rclow (ss, 1.71 V, 125 C, res/cap low) | 81.7 uA | band 0 in phase (357.8 deg); core source 104 mV out of saturation |

On the extracted core (commit 92b3b81: the drawn core of branch layout at 1accf03 through
`signoff extract`, main coils 4.4 nH and tail coils rescaled for its wiring, branch xbench; the
same runs, and the same runs at ss for reference):

| column | what missed |
|---|---|
| ss_cold | nothing of the rows (balanced start 0.8 and 2.6 deg, kick start 11.6 deg); start-up gain 1.81 (plan 2) |
| ff_hot | band 0 in phase (89.8 deg); core source 24 mV inside saturation |
| ff_rchigh | device stress 1.954 V (the same switch) |
| ss_rclow | band 0 in phase (89.4 deg); core source 80 mV out of saturation |
| ss (reference) | nothing (balanced start 0.4 and 0.9 deg, fmax 4.31, fmin 3.44 GHz, stress 1.74 V, tail drive 8.09 GHz) |

With sqc_bias replaced by an ideal unit current on this extraction (development runs of the quad
bench's balanced start): ss_rclow band 0 at 50 uA 0.39 deg from quadrature; ff_hot band 0 at
50 uA 88.2 deg (in phase), at 35 uA 0.57 deg. The schematic of the drawn core at the same commit (`SQC_SCHEMATIC=1`: no wire estimates, the
coils placed for the extraction) misses at every crossing: band 15 81.4 deg from quadrature at
ss_cold, band 0 in phase at ff_hot (89.8 deg) and ss_rclow (89.4 deg), stress 1.951 V at
ff_rchigh; the extraction is the design point. An earlier extraction with the 5.0 nH coils
(commit 241c40d) also missed range_high at ff_hot and ss_rclow (4.09, 4.08 GHz, and 4.03 GHz at
ss), which the rescaled coils put right.

On the schematic core, range, overlap of the ends and tail drive held everywhere (fmax 4.40-4.67 GHz, fmin 3.41-3.60
GHz; tail drive 9.0-11.8 GHz, start-up gain 2.00-3.67).

**Cause.** The core's current is 36 units of sqc_bias's unit current, and the current-limited
core holds quadrature only inside a narrow window of that current: at ss 34 units (1.7 mA)
lost quadrature at band 15, at ff 38-40 units overstressed band 0 (design note: In-phase mode in
the current-limited core). sqc_bias is a beta multiplier, I = 1/(2 un Cox (W/L) Rs^2): the unit
current rises about 1.6 times from -40 to 125 C and again 1.6 times from res high to res low.
The specification's corners pair 125 C with res high (ss) and -40 C with res low (ff), which
cancel (49.7-51.1 uA at tt, ss, ff); the crossings add them: 31.8-81.7 uA. Runs with sqc_bias
replaced by an ideal unit current (the same crossing runs, development scripts, schematic core):

| crossing, band | unit current: distance from quadrature after 60 ns |
|---|---|
| ss_cold, band 15 | 31.8 uA (the bias cell's): 83 deg; 40 uA: 0.08 deg; 50 uA: 2.5 deg |
| ss_rclow, band 0 | 81.7 uA (the bias cell's): 88 deg; 65 uA: 0.43 deg; 50 uA: 0.60 deg (all rows met) |
| ff_hot, band 0 | 77.2 uA (the bias cell's): 90 deg; 65 uA: 89 deg; 50 uA: 84 deg; 35 uA: 0.89 deg |

So at ss_cold and ss_rclow the bias current alone is the cause; at ff_hot the window itself has
moved (fast devices, hot: the tail nodes' junction capacitance against the main tank's MIM, as at
ff in the design note "At ff the in-phase mode is stable again"), and band 0 holds only below
about 40 uA a unit, where ss at 125 C needs about 50.

**Fix (open).** No size of sqc_bias alone can do it: any current set by a resistor moves with
the res corner (1/R^2 here, 1/R for a V/R reference: still +-14 %) and the core's window is
about +-5 %. What is needed is a core current that does not follow the bias cell: an amplitude
loop (the tank's peak detected against a reference, setting the core source) or a core-current
code that the logic sets at start-up; and a tail tuning that tracks the MOS corner against the
MIM corner, so that the window is wide enough at ff and hot. Both are changes of the plan
(signoff/pending: cross-osc, cross-bias).
