# logic: the trim bench's ff case one step off on a noise draw

**What failed.** With the amplitude step added (about 60 reference cycles more before the
trim), the trim bench's case "ff, stated offset and error" ended at code 27 against the null
28.07: +0.320 deg against a one-step bound of 0.300 deg (flips Q 30, Qb 24).

**Cause.** Not the step itself: the trim's decisions draw the plant's comparator noise
(0.17 deg one sigma a decision, every corner), and the start-up's length decides which draws
they take. At ff the Q phase's flip lies 0.4 code from code 31 (0.12 deg at 0.300 deg a
code), inside the noise, so the majority of eight decisions sometimes reads code 31 wrong and
the midpoint falls a code low. A Monte Carlo of the trim's search on the plant's detector
(2,000 draws a corner, the RTL's order of readings and its majority; the lines below, run from
the project's root at commit c153ed1) ends more than one step
off in 7.8 % of draws at ff and in none at tt and ss; with 16 decisions a reading, 2.0 %; with
24, 0.3 %.

**Fix.** The bench no longer depends on the start-up before the trim: on entering IQ_TRIM the
plant's detector takes a generator of its own, seeded from the case (tb/test_trim.py), and the
ff case ends at code 28 (+0.020 deg; python3 benches/rtl.py at commit cd6ae61). The 7.8 %
stays a property of the trim at ff with the plant's stated noise; more decisions a reading would lower it, but benches/iq.py repeats the
RTL's eight, so that change belongs with both.

```python
import random, sys
sys.path.insert(0, "model")
from sqc_plant import Plant
NDEC = 8  # decisions a reading (rtl/sqc_trim.sv)

def trim(det):
    def read(t, chop):  # the majority of NDEC decisions
        return sum(det.decide(t, chop, True) for _ in range(NDEC)) > NDEC // 2
    flips = []
    for chop in (0, 1):
        d_lo = read(0, chop)
        if read(63, chop) == d_lo:
            return None  # TRIM_RANGE
        t, trial = 0, 32
        for bit in range(5, -1, -1):
            if read(trial, chop) == d_lo:
                t = trial
            if bit:
                trial = t | (1 << (bit - 1))
        flips.append(t)
    return (flips[0] + flips[1] + 1) >> 1

for corner in ("tt", "ss", "ff"):
    p = Plant(corner, seed=1)
    bad = 0
    for i in range(2000):
        p.det.rng = random.Random(i)
        t = trim(p.det)
        bad += t is None or abs(p.det.error(t)) > p.det.step
    print(corner, bad / 2000)
```
