# model bench: the PFD's trip-point sweep with the pump attached did not end

**What failed.** The first model_pfd_noise.sp (sqc_pfd driving sqc_cp, its up driver's input
held by a source and swept 0 to VDD in 0.5 mV steps to find the trip point) ran for 10 CPU
minutes at tt without finishing.

**Cause.** With its inputs static, the PFD's dynamic nodes and the pump's steered branches have
no well-defined DC solution: ngspice stepped gmin at every point of the sweep.

**Fix.** The deck holds the PFD alone, with 25 fF on up for the pump's two switch gates (the load
the PFD is sized for), and sweeps in 5 mV steps: 361 points and the .noise in 3 s at tt.
