# flow: run time

**What failed.** The flow's first run (flow/run.sh, two cores, 2026-12-21, beside other
sessions' simulations) took 18 min 49 s against the issue's 10 minutes; with the lock detector,
the APB read path and the adder map mended it still took 11 min 53 s to 13 min 46 s. Global
routing took 2.5-4.7 minutes and detailed routing 6-9.6.

**Cause.** OpenROAD's pin access for the detailed router runs twice in the stock flow, once
before global routing and again in detailed routing, and took 2.1-3.6 minutes each (4 to 6.5
CPU-minutes; 3.4 minutes with the platform's full and half adder cells); the detailed router's
first pass left 680-800 violations, mostly shorts and spacing on met1 beside the cells' pins,
which took four more passes of about a minute each to mend. In one run an antenna violation
found after detailed routing added a diode and a third pin access (2.2 minutes). A set of
complex gates left out of mapping (148 cell patterns instead of 195) did not shorten pin access,
and was not kept; a core at 30 % instead of 40 % alone did not lower the first pass's
violations.

**Fix.** flow/config.mk: no adder cells (design note: flow, the tap's counter on the platform's
adder cells); space either side of every cell in global and detailed placement (two sites: pin
access 68 s and 86 s, 422 first-pass violations; three sites: 72 s and 68 s, 412, mended in
three passes of 9-29 s after a first pass of 32 s); global routing holding back half of met1 and
a third of met2 (flow/fastroute.tcl); a second antenna repair after global routing with 30 %
margin (flow/antenna.tcl), which in that run added two jumpers and a diode, and detailed routing
then left no antenna violation. `signoff sim signoff/sanquadclock.toml flow` on the files of
eb287d7 took 7 min 35 s of wall time (418 s in the flow's steps, 666 CPU-s; 2026-12-21, with the
machine's load between 0.4 and 2.6). With two sites and the machine under a load of about 6, one
run took 10 min 25 s: its router needed a stubborn-tile pass of 2 min 13 s for three violations.
`make flow` on a fresh clone of b4e9caf took 8 min 26 s under a load of 7 to 14, with the
same figures. The bench's time-out is 15 minutes.

**In the CI rehearsal** (a clean clone of 84990b3, 2026-12-21, `.ci/run` with an empty HOME)
the sign-off run started the flow 39 minutes in, beside the lock, settle, p1 and quad benches at
all corners (load 15-17 on 8 cores, the flow's two threads among some twenty), and stopped it at
its 15-minute time-out in its last step, KLayout's DRC (11:26:41 to 11:41:34): the flow rows had
no value and the run's verdict was FAIL. The time-out is now 40 minutes; on a quiet machine the
flow still takes 7.5-8.5 minutes, the issue's 10.
