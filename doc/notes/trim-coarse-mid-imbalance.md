# trim: the coarse segment's mid code is not balanced

**What failed.** Rows quadrature_from_inphase, tail_window, current_window and rotation_sense,
which start from the untrimmed code {8, 32}: at ss 7.53, 13.96, 15.80 and 6.12 deg against 5, and
current_window 5.64 deg at tt (`signoff sim --out build/signoff/final_quad
signoff/sanquadclock.toml quad p1` on 2a10339's tree, 2026-12-23; 0.21-0.71 deg before the
coarse segment, CI of 54e8027). The iq bench's untrimmed error grew the same way (tt 2 from -3.06
to -4.59 deg).

**Cause.** sqc_trim_coarse puts c units on core I's tank and 15 - c on Q's: at c = 8 that is 8
against 7, one unit of tank difference, half a coarse step (about 0.17 % of C_m), 1.4 deg at tt's
8.4 deg per 1 % and 2.6 deg at ss's 15.4, on top of each sample's own error; at ss band 15 the
cores then sit near the edge of their locking range.

**Fix (open).** A fixed half unit on Q's side (or an odd-symmetric code map) so that the mid
code is balanced; then the quad and p1 rows rerun. Listed in signoff/pending under each row.
