# lock bench: the oscillator's bias settles for 300 ns after its start

**What failed.** With the current-limited core (osc branch, "Core in:" commit b1058d0), the
oscillator alone at band 8, vc 0.90 V, tt (a development copy of benches/vc_port.sp, 300 ns)
rose from 4.0947 GHz at 5 ns to 4.1033 GHz at 145 ns and was still rising by 0.3 MHz every
10 ns at 290 ns: about 2000 ppm in the time of the lock bench's whole transistor run. A
frequency ramp of that size gives a type-II loop a tracking error of the order of 100 ps, which
the lock bench would have read as part of its response to the 400 ps step, and the open-loop
runs that find the lock vc (10-20 ns after the start) measured a frequency that the oscillator
leaves within a few cycles.

**Cause.** The kick that starts the oscillator also moves its slow nodes: the varactor gate
biases (sqc_vref's taps, 0.5 pF each, fed by a 2 um long mirror), the varactor gates (200 kOhm
to their tap, 210 fF to the tank) and the off-bank plates. They leave the operating point as the
swing builds up (vg0 1.30 V at 30 ns) and relax back with time constants of 60-150 ns (vg0
1.26 V at 240 ns). The open-loop start of the first lock bench (old core) did not show it as
plainly, but the same mechanism is in any start from the operating point.

**Fix.** The lock bench runs the oscillator alone 250 ns into its steady state
(benches/vc_port.sp, 80 CPU-seconds at tt); every node inside sqc_qvco whose mean still moved
by more than 3 mV after 30 ns starts the whole-top runs at its mean of the 20 ns before the vc
step (`.ic`; about 100 nodes). The open-loop runs and the closed run then start with the
oscillator's bias in its steady state. Nothing in the oscillator was changed: its start-up in
the product is part of the sequencer's bias wait, not of the lock rows.
