# vc port: the transient ran twice, and the driver read both runs

**What failed.** The vc port's deck (vc_port.sp, loop_lib.vc_port: the model, lock and settle
benches) took 55-67 s of ngspice time at tt where its transient took 27.2 s (ngspice's own
`rusage all` after `run`: 19,628 time points, 73,336 iterations). Its log held two analyses: the
control section's `run`, then a second transient after `.endc` (19,630 time points), whose
frequency measures printed "failed" and whose crossing times differed from the first run's by up
to 0.2 ns. sqc_env.values keeps the last number printed under a name, so the driver took the
four frequencies from the first run and the eight crossing times (the windows' centres in the
drift lines) from the second, and the charge (port.raw, written in the control section) from
the first.

**Cause.** ngspice in batch mode (`ngspice -b`) runs a deck's analysis again after its control
section when the netlist holds `.meas` cards, even where the control section ran it (a five-line
RC deck with one `.meas` and a `run` shows two analyses, and one with `quit` at the end of its
control section one). The other decks of the model and pfdcp benches measure inside their
control sections, and each ran its analyses once.

**Fix.** `quit` ends vc_port.sp's control section: one transient, every figure from it. At tt the
step took 31.3 CPU-s in place of 52.3-56.4 (through the bench's own function, SQC_CORNER=tt, band
6, vc 0.85649 V); the port's capacitance is the same to its eighth digit (0.49633 pF), and the
running gain, now from one run's times and frequencies, 133.187 MHz/V in place of 133.000
(+0.14 %; from the logs of both runs, +0.007 % at ss and +0.26 % at ff). The model, lock and
settle benches read the change through `kvco_run_ratio` and `c_port_pf`.

The measures print six digits (a frequency to 5-10 kHz of the 3 MHz jump, 0.2-0.3 %); the
driver's arithmetic is unchanged here.
