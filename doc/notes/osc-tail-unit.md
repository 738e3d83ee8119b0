# osc: the tail bank could not follow C_m/2 through any map

**What failed.** With the tail unit at half the main unit (9.9 fF a side), a tail code added
3.5 fF across the tail (mean of n and p tails, at 8 GHz) against 4.2 fF of C_m/2 a band code,
and the tails sat 10.5 fF above C_m/2 at code 0 and on it at code 15. The best map put bands 0-3
all on tail code 0 and still left 10.5 fF (8 %) at band 0 (benches/ledger.py, tt,
L_t 2.5 nH run: "best tail here" column of the ledger).

**Cause.** The tail unit's switch adds its off capacitance in series with the MIM, so a code's
step on the tail is smaller than the MIM's 4.95 fF; the pairs' fixed capacitance on the tail
nodes is larger than C_m/2's fixed part. An offset and a slope error cannot both be met by a
map between 4-bit codes.

**Fix.** Tail unit 14 fF a side (switch 4.2 um): 4.9 fF a code, and the mean tail C is then
1.13-1.14 x C_m/2 at every code; L_t 2.2 nH (instead of L_m/2) absorbs that ratio, and the
identity map holds L_t C_t = L_m C_m / 4 (tail_err_b<k> in benches/ledger.py; doc/ledger.md).
Cost: the p tail node carries more capacitance at the top code; the tail-drive row (ron at ss)
is checked again (see the report of this change).
