# pump: steering switches that do not turn on at mid-window

**What failed.** With single-device steering switches (a pfet_01v8 for up, an
nfet_01v8 for down), the PFD+CP+LPF transient with ref and fb aligned put
+14 fC a reference cycle into the filter (pfdcp bench, `_transient`, tt), where
the mismatch of the two currents accounts for 0.1 fC.  The up cascode's drain `pu`
idled at 1.19 V and the down cascode's `nd` at 0.71 V while the dummy node was at
vc = 0.90 V, and both swung by 0.3-0.4 V at every switching.

**Cause.** A pfet_01v8 switch with its gate at 0 V and its source near vc needs
Vsg above |Vth| (about 1.0 V, more with the source 0.6-0.9 V below its n-well):
it conducts only once `pu` has risen about 1.1 V above ground, so `pu` never
sat at vc; likewise the nfet switch with its source at 0.7-0.9 V (body effect).
The charge on those nodes was dumped into the filter at every edge.  A first
change to transmission gates of nfet_01v8 and pfet_01v8 still left 0.13 V / 0.09 V
across the idle gates and -1.5 to +13 fC a cycle.

**Fix.** Each steering switch is a transmission gate of a pfet_01v8 (w=8) and an
nfet_01v8_lvt (w=4): the lvt device conducts at mid-window, the pfet near the
top.  Each PFD output now drives one pfet and one nfet gate of the same size, so
up/upb/dn/dnb see equal loads and switch together.  Aligned charge after the fix:
see the datasheet figures `charge_aligned_fc` (pfdcp bench, each corner).
