# sqc_buf: polarity switch without a load step

**What failed.** Switching qflip moved the oscillator. The iq bench at tt, nominal devices,
started with Q leading so that the sequencer stand-in sets qflip = 1 at 4 ns, with the first
buffer cell (stage 1's two pairs on tails of their own, the selected tail's gate passed to vbn by
a transmission gate, the other's held at vss): vbn fell 45 mV (846 to 801 mV), core I's peak
fell from 1.40 to 1.03 V (-26 %), and the tanks moved up to 7.2 deg further from quadrature than
in the same run without a switch; 12 ns later vbn was still 14 mV low and the tanks 2.1 deg off,
and the untrimmed error at the outputs read 7.66 deg against 3.02 deg with the cell below
(`benches/iq.py --start lead --buf` on the earlier cell, against `--start lead` and the run
started with Q lagging; core of commit 0d8cbac; doc/img/qflip_step_tt.png, plotted by
benches/plot_qflip.py). On the two cores before it (commits 0f6554f, b1058d0) the same switch
dipped vbn by 37 and 44 mV. This is the load change of the note "at ff the in-phase mode is
stable again", last paragraph (design review L1).

**Cause.** Not the steady load: with ideal devices the two states are mirror images (each tank
side sees one on and one off gate of the same size, and the on pair's drain swings the same way
in either state). The step came from the bias line: the tail that turns on has 30 unit gates
(about 0.35 pF) at 0 V, and the transmission gate shares their charge with vbn, which also
biases the oscillator's current source. The core current, and with it both tanks' amplitude and
phase, then recover with the bias line's time constant (over 10 ns).

**Fix.** One tail for stage 1, its gate on vbn for good, steered to pair A or pair B by two
series switches whose gates swing between the rails. No gate on vbn is switched, the total
current never changes, and the pairs' operating points are the same in both states. At w=10 a
switch dropped 0.13 V and left the tail's drain at 0.14 V at ss (operating point); at w=30
(nf=6) it drops 45-55 mV and the tail keeps 0.20 V at ss, 0.28 V at tt. Driven by a chain of
equal minimum inverters the switches broke before they made: the tail's drain fell to 0 V at
each switch and kicked vbn (4 mV with the bias cell's 1 pF, 25 mV without it), and the tanks
moved 0.4 deg. Each switch now has its own path from sel with a strong pull-up and a weak
pull-down, so the incoming switch is on (0.13 ns after sel) before the outgoing one is off
(0.5 ns): the tail's drain stays at 0.27 V. What is left is the pairs' gate capacitance during
the half nanosecond in which both conduct. Same run with this cell, against the run without a
switch: vbn within 0.3 mV, core I's amplitude within 1 mV, the tanks within 0.51 deg at the
switch, 0.21 deg 8 ns later and 0.14 deg 16 ns later, returning at the weakly coupled core's
own rate (doc/img/qflip_step_tt.png). The I and Q buffers are still the same cell (delay match 0.0004 ps, benches/buf.py tt).
Small-signal, benches/buf.py prints the tank-side admittance at 4 GHz in each state
(cin_sel0_ff, cin_sel1_ff, and over eight mismatch samples cin_step_mm_ff, gin_step_mm_us):
22.52 fF and 30.11 uS in both states with nominal devices at tt (22.87 fF at ss, 22.07 fF at
ff); the largest change between the states over the eight samples is 0.10 fF and 2.0 uS at tt,
0.07 fF at ss and 0.14 fF at ff, from device mismatch alone (w=30 switches).
