# bgr: the bandgap's start within 2 us

**What failed.** The plan (architecture, section "Start-up and the loop's centre"; design review,
findings U3 and V3) asks for vbg within 1 % of its final value within 2 us of a 100 ns supply
ramp at every corner and crossing. sqc_bgr took 2.7-4.7 us (`start_ns` below, before).

**Cause.** Two delays in series.
1. The core. Ms1 (0.3-1.5 uA) alone lifted st, about 0.3 us at tt. Ms2's kick on vg then let go
   as soon as Ps's copy beat Ms1, with o1, the amplifier's output, still near 0: M6 held nothing,
   vg rose back and the loop had to grow from a few uA with its tail (a copy of the sources)
   starved. The core reached its current 0.8-1.0 us after the ramp at tt.
2. The output filter. Co (4 pF) charges from vr through Rf (100 kOhm), and vr itself sits behind
   R2 (48 kOhm): (R2 + Rf) Co = 0.6 us, so 1 % takes 4.6 x 0.6 = 2.7 us after the core has
   settled. No size of the old start-up reaches 2 us; the charge of Co needs a path of its own
   during start-up.

**Fix** (spice/sqc_bgr.spice; every size's reason beside the device).
- Ck (0.1 pF, st to vdd) lifts st with the ramp. Ms4, an nfet follower from vdd onto o1 with
  its gate on st, lifts o1 to st less a threshold while st is high, so that M6 holds vg when the
  kick ends; the release (Ps, Mon, Ms3 against Ms1) and Ms2 are as before.
- A replica of the output branch at four times its current (Pb, four pnp units, four R2 in
  parallel: the same vr at a quarter of its source resistance) drives vr through Pc, and a
  transmission gate (Pf, Pfn) shorts Rf: Co charges in about 70 ns.
- The release: dl is held at 0 while st is high, then charged by a sixteenth of a source (Pdl)
  into 1.3 pF; three inverters open Pf, Pfn and Pc (fcb), then turn the replica's gate to vdd
  (fcd), 0.56-1.15 us after the ramp, after vbg has settled at every corner. vbg moves by
  +0.06 to +0.20 % at the release (the switches' charge) and is back within 0.05 % 0.3-0.7 us
  later, 1.2-1.8 us after the ramp.
- At the operating point the start-up draws no current: Ms2 and Ms4 under 21 pA, every added
  device under 63 pA (Mrd 31-62 pA) at tt, ss, ff and the crossings; the sense branch stands as
  before (Ps 4.8-10.2 uA into Mon, Ms1 0.37-0.80 uA into Ms3).
- fcb rises only once vbg has settled and does not depend on vbg: it is a candidate for the
  bandgap-valid half of bias-good (design review V3). It is not a port yet.

Steps that failed on the way (by hand, the bench's deck at one corner):
- Ck alone, with o1 left to the loop: at tt the first kick let go at 0.2 us with the core at
  about a tenth of its current, and the core came up only at about 0.9 us, after Ms1 had
  lifted st again.
- o1 pulled to the rail by a pfet (w=1 l=0.5) instead of the follower: at ff, -40 C the core
  cycled between overdrive (0.6 mA) and near off for the whole 10 us run.
- A pfet alone across Rf (body at vdd), or the replica switched onto vbg: the bench's DC sweep
  returned isolated points with vbg between -200 V and -5e8 V (-8.5 kV at 1.48 V at ff_hot).
  Cause: the xhigh_po model's resistance factor 1.12 - 0.12 sqrt(1 + (0.047 V)^2) goes negative
  past about 190 V, and a device beside Rf lets an unconverged gmin step settle there; with only
  Rf on vbg no such point can balance. The transmission gate turns one of its halves on for
  any excursion of vbg from vr in a solve. Bodies tied to vbg and vr did the same but coupled
  the gate's swing into vbg (+0.35 to +0.58 % at the release).
- Cdl of 20 x 20 um let go at 0.44 us at ff_hot with vbg still 0.5-0.7 % low.
- The inverters and the replica's gate switch at l=0.15 leaked 13-46 nA at ff, 125 C (vbg
  0.05 mV low there); at l=0.5 they leak under 25 pA.

benches/bgr.py now fails a DC sweep that returns vbg outside 0 to vdd (an unconverged point),
instead of reading it as a supply range. With the new cell, the bench's sweep and further sweeps
by hand (other starts, steps and directions: 5 at each of the seven corners and crossings, 16 at
tt, ss, ff and ff_rchigh) gave no such point. The old cell's sweep stopped with an ngspice error
(8.9e215 out of range) in one of those 16 at ff_rchigh.

**Runs.** `SQC_CORNER=<c> python3 benches/bgr.py`, one corner at a time; before: commit eca82aa
(clean tree), after: the working tree of eca82aa with this change (spice/sqc_bgr.spice,
benches/bgr.py). start_ns is the time from the start of the ramp until vbg stays within 1 % of
its final value.

| figure | | tt | ss | ff | ss_cold | ff_hot | ff_rchigh | ss_rclow |
|---|---|---|---|---|---|---|---|---|
| start_ns | before | 3502 | 4456 | 2672 | 4659 | 2658 | 4329 | 2757 |
| | after | 357 | 454 | 307 | 482 | 346 | 467 | 371 |
| vbg_op_v | before | 1.22035 | 1.21602 | 1.21673 | 1.21650 | 1.21516 | 1.21713 | 1.21727 |
| | after | 1.22035 | 1.21602 | 1.21673 | 1.21649 | 1.21515 | 1.21713 | 1.21727 |
| vdd_min_v | both | 1.530 | 1.570 | 1.530 | 1.590 | 1.590 | 1.500 | 1.600 |
| power_mw | before | 0.1382 | 0.1470 | 0.1343 | 0.0892 | 0.1926 | 0.1010 | 0.1965 |
| | after | 0.1382 | 0.1470 | 0.1343 | 0.0892 | 0.1926 | 0.1010 | 0.1965 |
| en10k_nv | before | 824.2 | 831.7 | 792.7 | 817.4 | 821.7 | 823.9 | 788.6 |
| | after | 824.1 | 831.7 | 792.7 | 817.4 | 821.6 | 823.9 | 788.6 |
| en100k_nv | both | 390.9 | 408.9 | 363.5 | 371.0 | 415.6 | 363.5 | 400.0 |
| en1m_nv | before | 79.3 | 71.5 | 87.8 | 61.6 | 108.8 | 58.8 | 105.3 |
| | after | 79.3 | 71.5 | 87.8 | 61.6 | 108.7 | 58.8 | 105.3 |
| vn_rms_uv | before | 246.08 | 244.02 | 244.48 | 221.13 | 285.38 | 216.64 | 275.41 |
| | after | 246.06 | 243.99 | 244.46 | 221.10 | 285.34 | 216.62 | 275.38 |
| psr1m_db | before | -46.5 | -45.4 | -45.7 | -41.7 | -40.6 | -47.5 | -40.2 |
| | after | -47.0 | -45.7 | -46.2 | -41.6 | -40.7 | -47.9 | -40.3 |
| line_mv_v | before | 10.08 | 31.80 | 4.62 | 40.14 | 40.35 | 4.22 | 43.43 |
| | after | 9.84 | 32.13 | 4.67 | 40.14 | 40.44 | 4.32 | 43.43 |

vbg at the operating point is the same to 0.01 mV at every one; the noise within 0.1 %; the
supply range the same. At tt the DC curves agree to 0.3 uV except single points 0.01-0.13 mV off
where the solver stopped early (the old cell has such points too); line_mv_v, a fit over 90 mV,
moves by those (0.33 mV/V at most). The supply rejection at 1 MHz is 0.1-0.5 dB better.

The bias cell on the new bandgap (`SQC_CORNER=<c> python3 benches/bias.py`; before on a copy of
eca82aa's benches/ and spice/, after on the working tree above; the bench's start_ns reads 2 %,
the 1 % figure is from its waveform, bias.txt):

| | tt | ss | ff |
|---|---|---|---|
| vbg within 1 %, before / after (us) | 3.51 / 0.36 | 4.46 / 0.45 | 2.70 / 0.31 |
| unit current within 1 %, before / after (us) | 6.97 / 5.86 | 9.81 / 9.04 | 4.89 / 3.64 |
| unit current within 2 % (start_ns), before / after (us) | 6.59 / 5.48 | 9.34 / 8.55 | 4.59 / 3.35 |

The unit current is now set by sqc_bias itself, unchanged here: its start-up lets go once vbn
carries a few uA (Ms3 on vbn), and its amplifier's tail (Mt, also on vbn) then carries a fraction
of a uA, so the unit current stays under a quarter of its final value from 1.0 to 3.3 us at tt
(near 6 uA; 1.2 to 5.7 us at ss, 0.8 to 1.7 us at ff) before the unit pfet settles; then the
filter on P4's gate (Rf Cf, about 0.6 us, which also holds P4 off for the first 0.8 us at tt)
takes 1.9-3.1 us more to 1 %.
Neither is a trivial fix: both want what this change gave the bandgap (a release once the loop
holds its current, and a bypass of Rf during start-up).
