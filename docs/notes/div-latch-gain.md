# Divider: CML latches with a 0.4 V swing did not regenerate

**What failed.** With the clock AC-coupled (see the note on the clock level), two cascaded
sqc_div2_cml cells with 2 kohm loads and 200 uA tails (0.4 V a side) still stayed in the
balanced state at tt, 4 GHz, nominal swing (scratch sweep, build/run/div_scratch,
sweep.py at tt with lr=3.1); with 3 kohm loads the same cells divided.

**Cause.** Regeneration needs gm*R > 1 in the cross pair while the clock is still
sharing the tail. At tt op with the clock balanced, each cross-pair device carried 43 uA at
gm = 0.46 mS: gm*R = 0.9 with 1.94 kohm. The sinusoidal clock is balanced for a good part of
each cycle, so the latch lost the state it was given. gm*R scales with the swing over the
overdrive, not with the current.

**Fix.** A larger swing (0.56 V a side: 150 uA into 3.7 kohm) and a cross pair wider than
the data pair (w=3 against w=2, lower overdrive). gm*R is 1.8 with the clock balanced (tt
op) and ~3 with the whole tail in the cross pair. The tail dropped from 200 uA to 150 uA
(m=3) at the same time; the divider then divides to 8.5 GHz input at ss (divider bench, ss).
