# benches: an import circle between the pfdcp and model benches

**What failed.** The pfdcp bench (a block bench: PFD, pump and filter) imported the model bench (a
loop bench) inside two of its functions, for the filter's R1-C1-C2 fit (model.lpf), the logic's
band search (model.band_search) and the band's tuning curve (model.tuning); the model bench imports
pfdcp for the pump's currents and window. Through loop_lib, which imported osc and pfdcp, the
circle ran osc -> pfdcp -> model -> loop_lib -> osc. Beside them loop_lib had its own filter fit
(filter_rc: another deck, 10 kHz-100 MHz) and its own band search (search_band: bands 0 and 15
first, then a bisection, about six runs against the logic's four or five).

**Cause.** Each bench took what it needed from the bench that first measured it; the imports inside
functions hid the circle from a reader of the files' heads.

**Fix.** The benches stand in floors (the benches' document, section "Floors: which bench imports
which"): the pump's currents and window and the filter's fit in a library, pfdcp_lib (one fit:
lpf_z.sp from 1 kHz to 1 GHz, the model bench's range, with the forced vc's operating point); the
oscillator's curve, the logic's band search (rtl/sqc_band_search.sv's: each bit from the top, then
the nearer of the result and the band above) and tuning in the oscillator's block bench, osc. The
lock and settle benches now run the same band search: the same band wherever the frequency falls
with the code and 4.0 GHz lies within the bands (both searches end on the highest code still at or
above 4.0 GHz and the band above it), in four or five oscillator runs in place of about six. The
pfdcp and model benches print the same figures as before at tt (`signoff sim
signoff/sanquadclock.toml pfdcp --corner tt` and `model` on 8136579 against the CI of 4f0c7e9:
every figure but cpu_s equal, to the printed digit). So does the settle bench (`signoff sim ...
settle --corner tt` on 8136579: every figure but cpu_s equal); the lock bench at tt (5dff53b, the
same bench code) moves only c2_pf, 0.7363 to 0.7365 pF, and step_err_pct, 15.77 to 15.76. The lock
and settle benches' filter fit now spans 1 kHz to 1 GHz: R1, C1 and C2 move by at most 0.02 %,
0.003 % and 0.1 % (by hand on e1a8dd2: model.lpf against loop_lib.filter_rc at tt, ss and ff, vc
0.6, 0.85 and 1.1 V; the fit's largest error over 1 kHz-1 GHz 0.3 %, within filter_rc's 2 %).
benches/tests/test_floors.py fails on an import from a higher floor or any circle, imports inside
functions counted.
