# model bench: the divider's and buffers' jitter were the PFD's (design review T3)

**What failed.** The model scaled the divider's and the output buffer's edge jitter from one
stage of the PFD's output inverter (8 and 2 stages of `pfd_stage_fs`), so the divider's share of
the jitter equalled the PFD's to six digits: 62.5148 fs each at tt (commit d8281a4, `signoff sim
signoff/sanquadclock.toml model --corner tt`). The buffers' white density was also taken at one
edge a cycle where the outputs use two (twice the density).

**Cause.** No bench step held the divider's or the buffer's own devices at their switching points.

**Fix.** Each stage on the path from the oscillator's edge to fb (two CML divide-by-2s, CML to
CMOS, the TSPC divide-by-8's nodes) and the buffer's two stages are held at their switching
points (model_div_noise.sp, model_buf_noise.sp); their own .noise, integrated from 10 kHz to the
edge's bandwidth, over the slew that the divider bench's nominal run (or a tank-like drive of the
buffer) gives there, is each stage's jitter; the sum of squares is the block's (model/sqc_pll.py
edge_jitter, chain_jitter; model/sqc_jitter.py takes each block's own figure; tests in
model/tests/test_jitter_sources.py). At commit d027c3e: the divider 945 fs an fb edge at tt and
1737 fs at ss (its share 261 and 484 fs, was 62.5 and 94.7), the buffer 34 and 45 fs an edge
(share 3.4 and 4.4 fs, was 16.0). A trip-point .noise counts a CMOS node's slow noise with its
static gain, as the PFD's figure does: the TSPC nodes' 5-9 mV make these upper estimates.
A DC sweep to each TSPC node's trip point took a minute a sweep (slow convergence of the
dynamic nodes); the deck ramps the held inputs up and down in one transient instead (10 s).
