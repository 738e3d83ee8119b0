# benches: the slot test's race that failed CI

**What failed.** The CI of 7586b05 stopped after 25 s: `benches/tests/test_slots.py::
test_the_run_keeps_its_slot_after_its_bench_dies` found the next holder starting 0.2 s after
the killed one instead of after its 1.5 s run.

**Cause.** The test killed the holder as soon as its slot file was locked, which can come before
the holder has forked its run; the slot was then rightly freed, since no run held it yet. The
slot code (sqc_env.cpu_slot) was right; the test's timing was not.

**Fix (2674b99).** The holder writes a marker with the time once its run has started, the test
waits for that marker before the kill, and asserts that the next holder starts at least 1.4 s
after the run's start. Ten runs of the file, four of them with eight busy loops on the eight
cores, passed.
