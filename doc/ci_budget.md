# CI budget

CI must end within 60 minutes on a 2-core machine. We measured `bash .ci/run` on a fresh clone of commit 10cc54f, with an empty HOME, held to two cores with `taskset -c 0,1`, so `nproc` read 2. The whole run took 38 min.

## Steps

| Step | Time |
| --- | --- |
| install (the package and its test extra) | 5 s |
| `make test` | 2272 s |

The Debian packages that CI installs when they are missing, make and patch, were already on the machine, so that step did not run.

## Inside `make test`

`make test` runs pytest, the logic row's Icarus check, the guard ring's own check on every standalone ring, the three sign-off runs of the primitives, and then the range runs: the mirror's seven sets, the logic row's three, the ring sets A and B, which run the primitives' configuration whole, and the three sets of the ring sweep. The times below are what pytest and `signoff` printed for themselves. `signoff` runs its checks side by side, so they add up to more than its run takes.

| Part | Default set | Rebuild set | DAC set | Ring set A | Ring set B |
| --- | --- | --- | --- | --- | --- |
| DRC, KLayout and Magic | 8 s | 9 s | 12 s | 11 s | 12 s |
| LVS | 11 s | 15 s | 12 s | 12 s | 9 s |
| extraction | 18 s | 17 s | 13 s | 18 s | 16 s |
| benches | 326 s | 389 s | 295 s | 344 s | 341 s |

pytest ran 458 cases in 112 s, and the Icarus check takes under a second. In the range runs of the mirror DRC took 4 to 7 s, extraction 2 to 13 s and the bench 3 to 14 s. Each range run of the logic row took 4 to 7 s in DRC, LVS and extraction and 24 to 31 s in its bench. Each set of the ring sweep, 72 rings, took about 10 s in DRC, 22 s in extraction and its bench, and 23 to 28 s for its planted fault, which rebuilds the set in a copy and runs DRC again.

`embra check-ring` on the sweep's 216 rings took 78 s on two cores in a separate run, at about 0.7 s of CPU a ring.

## Where the time goes

The benches of the five runs of `signoff/primitives.toml` take 28 of the 38 minutes. In each of them the logic row's bench, at three corners, and the mirror's start-up transient of 100 us, at three corners, weigh most. Before the logic row came in, the benches of one run took 150 to 210 s. With a first form of the row's hold search, whose windows of 4.5 ns were halved nine times, the default set's benches took 505 s. The rebuild set's benches take longest because its array extracts to about twice as many resistors as the default one.

The DAC comes next, whose benches the plan puts at about 10 minutes on two cores and its simulated faults at 12. That would fill the budget, so before it lands we must win time back. The plan's first cut is a shorter window for the step bench, never fewer corners or samples, and the primitives' runs repeat much that the DAC's own runs will cover.

The lock check had nothing to compare in the clone, because CI never reads the shared lock. We run `signoff lock` in the working project instead, where it passes.
