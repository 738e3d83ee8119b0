# osc: the main bank's carries were up to 1.6 LSB, and the fine range fell short of two of them

**What failed.** At ss the band step into band 8 (code 7 -> 8) was 81.9 MHz against 54.8 and
49.5 MHz on either side, and 86.8 MHz into band 4; the fine range of band 8 over the pump's
window (159 MHz) was 1.94 of its larger neighbouring step against the 2 wanted (benches/osc.py,
ss, run before this fix: step_b07_mhz, fine_over_step_min). The same pattern at tt: 74.9 MHz
into band 8 against 50.4 and 46.1 MHz.

**Cause.** Each bit loses a fixed ~0.6 fF (of C_m/2) whatever its size: the floating plates'
200 kOhm bias resistors (whose capacitance to substrate stays on the plate when the switch is
off) and their wiring are the same for every bit. From the ledger's C_m at every code (tt): bit
weights 3.75, 8.1, 16.9, 34.45 fF (1 : 2.16 : 4.51 : 9.19), fitted by 2^k x 4.39 - 0.64 fF.

**Fix.** Each bit's MIMs carry the missing 0.145 unit: 3 x (3 + 0.435/2^k) um a unit
(l = 3.435, 3.22, 3.11, 3.055 um). The ledger's C_m steps are then 4.9-5.0 fF at every code,
carries included (benches/ledger.py, tt, run after the fix). With it, the smallest ratio of a
band's fine range to its larger neighbouring step is 3.07 at tt, 2.45 at ss and 3.68 at ff
(benches/osc.py at each corner, fine_over_step_min).
