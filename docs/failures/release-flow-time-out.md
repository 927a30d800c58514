# The first release run: the flow bench timed out beside other simulations

**Status.** Fixed in how the release is run: the release bars are now the sign-off phase of CI itself (`make
test` runs `make signoff SIGNOFF_RELEASE=1`), which runs with the machine to itself; the design and the flow's
settings are unchanged.

**Seen.** `make release` (`signoff run signoff/idryx.toml --release`) on a clean clone of commit 15aa69a, 8
cores, while other runs of the project shared the machine at the lowest priority (`nice -n 19`: the
mismatch seeds' measurement, the short channel's lane and the study's model benches): SIGNOFF FAIL, the
spec part 21 of 26 items in 6 000 s, every one of the five flow rows without a value because the flow bench
"had not finished after 100 minutes"; every other row met, the lock passed and the four faults were caught
(356 s). The detailed route's first pass took 16.5 minutes at 3.2 cores on average (52.9 CPU minutes), where
the CI run at b703b8f took 7.8 minutes at 5.8 cores (45.5 CPU minutes); the global route ended 66 minutes after
the flow began, against about 41 in that CI run.

**Cause.** The flow's detailed route is the sign-off run's longest chain (about 24 minutes of its 67 in CI).
The other simulations were started at nice 19, but this machine's kernel groups processes by session
(`/proc/sys/kernel/sched_autogroup_enabled` is 1), and a nice value acts only within its own group: each
session's group gets an equal share of the cores, so the low-priority runs took about half the machine from
the router (`top`: the router at 330 % beside four ngspice runs at 85 % each; 790 % once those runs were
stopped). Its wall time grew by half again and the bench passed its 100-minute time-out by about 3 minutes.

**Fix.** The release runs alone: CI's sign-off phase holds the release bars, and nothing else runs on the
machine beside a CI run. Left as it was: the bench's time-out (100 minutes, against 67 measured alone) and
every flow setting.
