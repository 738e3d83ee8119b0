# logic: the trim's coarse reference taken from the design, not read at the trim's bottom end

**What failed.** The segmented trim's search (rtl/sqc_trim.sv as merged from the segmented
trim's logic) first read v_ref = D0 - D1 at the trim's bottom end {0, 0} in both chop phases,
and counted a coarse trial as below the null when its own reading equalled v_ref. At ss the two
oscillator cores are out of lock at both ends of the trim in every band (design note: trim, the
two cores slip at the trim's ends at ss; their mutual locking range at ss, band 15, is about
+-1.6-2 % of C_m of tank difference, the ends sit at about +-3.6 %). On slipping cores the
detector's average carries no phase term, both chop phases read the offset's sign and v_ref is 0,
the dead zone's reading. The search then counts only the trials inside the dead zone, and ends on
a low coarse code and in TRIM_RANGE for most samples. No transistor run was made of the search
itself; the failure is shown on the behavioural plant below.

**Cause.** The reference was read where the design cannot promise a phase term. Its sign is no
property of the sample: both segments add C to core I's tank as their code rises, and after
qflip = not sense the outputs run I, Q, Ib, Qb in either start sense, so a code below the null
reads D0 = 1 and D1 = 0 (v = +1; the iq bench's DIR = 1) in every sample that is in lock there.

**Fix.** v_ref is the design constant V_BELOW = 2'b10 ({D0 & !D1, !D0 & D1}: D0 = 1, D1 = 0
below both flips), a parameter of sqc_trim; the coarse part is the four trials alone. A null past
the bottom end is still reported: no trial reads V_BELOW, k = 0, and chop phase Q reads the same
decision at fine codes 0 and 63 there (TRIM_RANGE); past the top end every trial reads V_BELOW,
k = 15, the same. Readings saved: 2 of 26, 34 reference cycles (442 -> 408 at SETTLE = 8,
NDEC = 8, 3.5 -> 3.3 us); Yosys 1789 -> 1767 cells, 246 -> 244 flip-flops (`make rtl`, cdc37f7
against its parent 640159f). The plant (model/sqc_plant.py) follows: its phase term now has the
design's sign (chop 0 decides 1 below the null; it had the other sign, which the old search did
not care about), and a locking range lock_pct, past which the detector reads o + n alone in either
chop phase. The rtl bench's trim case "the trim's ends slipping" runs the search at ss with the
bottom end alone slipping (3.5 %) and at ss and ff with 1.6 %: the readings and result are those
of the same case in lock, and the old search on the same plant ends in TRIM_RANGE (coarse 0 at
3.5 %, coarse 5 at 1.6 %).

The script below (`python3` from the project's root at commit a2d112d) runs both searches on
the plant's detector, 93 tanks' differences from -2.3 to +2.3 % of C_m, one seed each, stated
offset 1.0 deg, and counts the samples that end in TRIM_RANGE (of 93):

| locking range | tt: reference at {0, 0} / V_BELOW | ss | ff |
|---|---|---|---|
| none (always in lock) | 0 / 0 | 0 / 0 | 0 / 0 |
| +-3.5 % (the bottom end slips) | 51 / 0 | 52 / 0 | 50 / 0 |
| +-2.0 % | 78 / 14 | 78 / 14 | 78 / 14 |
| +-1.6 % | 81 / 25 | 84 / 24 | 78 / 26 |

**Still open (not fixed here: this change keeps the rest of the search as it was).** A coarse trial that itself
lies past the locking range reads 0 like the dead zone and counts as past the null. With +-2.0 %
the first trial {7, 34}, 0.37 % below the mid code, slips in every sample whose tanks differ by
less than -1.65 % (the 14 above, all from -2.30 to -1.65 %); with +-1.6 % the second trial,
four coarse codes (1.6 %) from the first, also slips near the middle (24-26 samples, from -2.30
to +0.35 %). The design note on the trim's ends saw band 8 hold at coarse codes 2 to 13 at ss
and band 15 only at 4 to 11, so the trials at coarse codes 3 and 11 sit at its edge. A search
whose trials never step further than the locking range from a code read in lock (a walk from the
mid code, up to eight trials), or a wider locking range (the core's coupling, row
iq_per_pct_tank_c), would close it; the iq bench, which reads the transistor detector, would show
which. Separately, with no slip, the error left after the trim passed 0.25 deg in 2 of 465
samples at ss (the same search, seeds 1000 r + i for r = 0 to 4, the error at the final code;
worst 0.297 deg, the fine step 0.189 deg plus the comparator's noise) and in 1 of 465 with the reference read at {0, 0} (worst 0.270 deg): the noise, not the
reference.

```python
import sys
sys.path.insert(0, "model")
from sqc_plant import Plant

NDEC = 8  # decisions a reading (rtl/sqc_trim.sv)


def search(det, v_below=1, h=2):
    """The search on the plant's detector; v_below None reads the reference at {0, 0} first.
    None for TRIM_RANGE, else the final code."""
    def read(code, chop):
        return sum(det.decide(code, chop, True) for _ in range(NDEC)) > NDEC // 2

    def v(code):
        return int(read(code, 0)) - int(read(code, 1))

    v_ref, t = (v(0) if v_below is None else v_below), 0
    for b in (3, 2, 1, 0):
        if v(((t + (1 << b) - 1) << 6) | (32 + h)) == v_ref:
            t += 1 << b
    flips = []
    for chop in (0, 1):
        d_lo = read(t << 6, chop)
        if read((t << 6) | 63, chop) == d_lo:
            return None
        f = 0
        for b in range(5, -1, -1):
            if read((t << 6) | f | (1 << b), chop) == d_lo:
                f |= 1 << b
        flips.append(f)
    return (t << 6) | ((flips[0] + flips[1] + 1) >> 1)


ms = [-2.3 + 4.6 * i / 92 for i in range(93)]  # the tanks' difference, % of C_m
for corner in ("tt", "ss", "ff"):
    for lock in (None, 3.5, 2.0, 1.6):
        n = [sum(search(Plant(corner, seed=i, mismatch_pct=m, lock_pct=lock).det, vb) is None
                 for i, m in enumerate(ms)) for vb in (None, 1)]
        print(f"{corner} lock {lock}: reference at {{0, 0}} {n[0]}, V_BELOW {n[1]}")
```
