# CI budget

CI must end within 60 minutes on a 2-core machine. We measured `bash .ci/run` on a fresh clone of commit 44561e1, with an empty HOME, held to two cores with `taskset -c 0,1`, so `nproc` read 2. The whole run took 11 min 51 s.

## Steps

| Step | Time |
| --- | --- |
| install (the package and its test extra) | 8 s |
| `make test` | 703 s |

The Debian packages that CI installs when they are missing, make and patch, were already on the machine, so that step did not run.

## Inside `make test`

`make test` runs pytest, builds the three parameter sets, runs the guard ring's own check on each, then the three sign-off runs of the primitives and the seven range runs of the mirror. The times below are what pytest and `signoff` printed for themselves. `signoff` runs its checks side by side, so they add up to more than its run takes.

| Part | Default set | Rebuild set | DAC set |
| --- | --- | --- | --- |
| DRC, KLayout and Magic | 9 s | 9 s | 6 s |
| LVS | 2 s | 2 s | 2 s |
| extraction | 14 s | 15 s | 13 s |
| benches, 8 corners, the start-up at 3 and 40 mismatch samples of the array | 152 s | 207 s | 153 s |

pytest ran 306 cases in 105 s. In the range runs of the mirror DRC took 4 to 7 s, LVS 1 to 5 s, extraction 2 to 14 s and the bench 2 to 15 s, the most on the set mirror_flat.

The benches take most of the time. The mirror's start-up transient runs 100 us at three corners on each set, and the rebuild set's benches take longer because its array extracts to about twice as many resistors as the default one.

The lock check had nothing to compare in the clone, because CI never reads the shared lock. We run `signoff lock` in the working project instead, where it passes.
