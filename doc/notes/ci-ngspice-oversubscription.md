# sign-off run: more ngspice runs than cores

**What failed.** In the CI rehearsal of 84990b3 (2026-12-21) the machine ran at a load of 15-17 on
8 cores, and two runs met their time-outs beside the rest: the lock bench's closed transistor run
at tt, its longest single ngspice run, and the flow (design note: sign-off run: time-outs on the
extracted core). The CI of 4f0c7e9 (a clean clone, `.ci/run`, 2026-12-22) again ran up to 15-17
ngspice processes on 8 cores; its lock bench (655-676 CPU-s a corner, 430-450 of them in the closed
run) started 632-665 s into the sign-off run and ended the spec part at 1402 s (`python3
benches/cpu_table.py` on that run's folder).

**Cause.** `signoff run` starts up to 8 bench jobs at once (a job a bench, corner and sample), and
several benches start 2-4 ngspice runs of their own at once (osc, quad, model, lock, settle, p1,
through qvco_lib.run_parallel); $SQC_WORKERS caps a bench's own runs only, and nothing capped the
machine's.

**Fix.** Every ngspice run takes one of the machine's cores first (sqc_env.cpu_slot): one flocked
file a core in a folder every bench shares (/tmp/sqc-slots-<uid>), held while ngspice runs and
freed by the kernel when its holder ends, however it ends; the runs that wait queue by priority,
then age (a run names its priority: the longest ones 10, so that they go first). A run's own time-out counts the run
alone, not its wait. The flow and the rtl bench take a core in the same way (the benches' document,
section "The machine's cores: one slot a run"). Unit tests with sleep processes for holders
(benches/tests/test_slots.py).
