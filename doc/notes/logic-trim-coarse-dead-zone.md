# logic: the coarse trials' dead zone lifts the fine window (H = 10 loses flips at ff)

**What failed.** The trim bench's new case "ff, chop 0's flip on the coarse trial {7, 42}"
(`python3 benches/rtl.py trim` at commit b36edbc, the search with H = 10, half a coarse step in
fine codes, as the trim's interface first set it) ended in TRIM_RANGE: the coarse search chose
7, chop phase Q's flip sat at fine code 42 and chop phase Qb's lay past 63, with the plant's
stated offset of 1.0 deg, the plan's budget after the detector's offset is cut.

**Cause.** A coarse trial reads v = D0 - D1 in both chop phases and counts as below the null
only when v equals the bottom end's v_ref. Within the offset o of the null (the dead zone,
|e| < |o|) it reads 0, so it counts as past the null: the coarse code k counts the trials more
than o below the null, and at k the null lies in (32 + H - S + o, 32 + H + o] in fine codes
(S the coarse step in fine codes, 22.9 at 0.40 % of C_m and 0.0175 % a fine code). The two
chop flips, o either side of the null, then lie in (32 + H - S, 32 + H + 2 o]: the window is
lifted by the offset, not centred. With H = 10 the top flip passes 63 once o > 10.5 fine codes,
0.95 deg at ff (5.178 deg per %: 0.091 deg a fine code), 1.27 deg at tt, 1.98 deg at ss.

**Fix.** H = 2 (rtl/sqc_trim.sv's default): the flips lie in (11.1, 34 + 2 o], inside 0..63
up to o = 14.5 fine codes (1.31 deg at ff), with 11 codes to spare at the bottom. The script
below, the search on the plant's detector with its comparator noise (93 tanks' differences
from -2.3 to +2.3 % of C_m, one seed each), counts the samples that end in TRIM_RANGE
(`python3` from the project's root at commit b36edbc):

| H | tt +1.0 / -1.0 / +1.2 deg | ss +1.0 / -1.0 / +1.2 deg | ff +1.0 / -1.0 / +1.2 deg |
|---|---|---|---|
| 0 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| 2 | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| 10 | 0 / 0 / 0 | 0 / 0 / 0 | 4 / 7 / 19 |

With a coarse step of 0.35 or 0.45 % (the interface's range, the same script with `det.s_c`
set) H = 2 still ends none of the 93 in TRIM_RANGE at any of the nine (H = 10: 3 to 23 at ff,
and 1 at tt +1.2 deg with 0.45 %).
The trim bench then passes every case at H = 2, the coarse boundary at ff included. The iq
bench, which mirrors the search, must take the same H.

```python
import sys
sys.path.insert(0, "model")
from sqc_plant import Plant

NDEC = 8  # decisions a reading (rtl/sqc_trim.sv)


def search(det, h):
    """The search on the plant's detector; None for TRIM_RANGE, else the final code."""
    def read(code, chop):
        return sum(det.decide(code, chop, True) for _ in range(NDEC)) > NDEC // 2

    def v(code):
        return int(read(code, 0)) - int(read(code, 1))

    v_ref, t = v(0), 0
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
for h in (0, 2, 10):
    row = []
    for corner in ("tt", "ss", "ff"):
        for off in (1.0, -1.0, 1.2):
            n = sum(search(Plant(corner, seed=i, det_offset_deg=off, mismatch_pct=m).det, h) is None
                    for i, m in enumerate(ms))
            row.append(f"{corner} {off:+.1f}: {n}")
    print(f"H {h:2d}: " + ", ".join(row))
```

**Then H = 0 (the merge of the trim's second cut, 2026-12-23).** The iq bench's samples on the
transistors (design note: the iq bench's figures in doc/benches.md, section iq, samples 2 and 3 at
tt, ss and ff on the first coarse cell) spread their chop flips 24-29 codes apart, the detector's
offset after the multiplier, and the search at H = 2 places the lower flip up to 32 + H + 1: the
upper one passed 63 and the logic stopped in TRIM_RANGE. The bound is the upper flip, 32 + H +
spread <= 63, against the lower one, 32 + H - S > 0 with S the largest coarse step in fine codes
(32 at ss, the carry 7 -> 8: 0.547 % of C_m over the fine step's 0.0171 %, osc bench trim rows).
H = 0 is the lowest H that keeps the lower bound (0 < lower flip) and takes two codes more of
spread (31) than H = 2. `python3 benches/rtl.py trim` at H = 0: 218 checks, no failure (the
trim bench's cases unchanged).
