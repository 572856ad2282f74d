# CI budget

CI must end within 60 minutes on a 2-core machine. We measured `bash .ci/run` on a fresh clone of commit 889cd92, with an empty HOME, held to two cores with `taskset -c 0,1`, so `nproc` read 2. The whole run took 3 min 40 s.

## Steps

| Step | Time |
| --- | --- |
| install (the package and its test extra) | 8 s |
| `make test` | 212 s |

The Debian packages that CI installs when they are missing, make and patch, were already on the machine, so that step did not run.

## Inside `make test`

`make test` runs pytest, builds both parameter sets, runs the guard ring's check on each and then both sign-off runs. The times below are what pytest and `signoff` printed for themselves. `signoff` runs its checks side by side, so they add up to more than its run takes.

| Part | Default set | Rebuild set |
| --- | --- | --- |
| pytest, 57 cases | 21.5 s | |
| DRC, KLayout and Magic | 10 s | 10 s |
| LVS | 2 s | 3 s |
| extraction | 11 s | 17 s |
| benches, 3 corners and 40 mismatch samples of the array | 67 s | 116 s |

The rebuild set's benches take longer because its array extracts to about twice as many resistors as the default one.

The lock check had nothing to compare in the clone, because CI never reads the shared lock. We run `signoff lock` in the working project instead, where it passes.
