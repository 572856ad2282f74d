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

A second clean-clone run, of commit 37f25aa under the same conditions, took 38.5 min, of which `make test` took 2302 s and pytest 79 s for 506 cases. Its ring sets' benches took 460 s and 538 s, against 344 s and 341 s before, because we ran other simulations on the machine's other cores at the time.

## The DAC's schematic run

The plan put the DAC's benches at about 10 minutes on two cores and its simulated faults at 12. We measured `signoff run signoff/csdac8.toml -D build=build/csdac8` on the DAC's schematic with six cores, `taskset -c 2-7`. It took 16.6 min and 80 min of CPU.

| Part | CPU time |
| --- | --- |
| dc bench at tt, sf, fs and ss_hot_high | 111 s to 126 s a corner |
| dc bench at ss_hot, ss_cold, ff_hot and ff_cold | 458 s to 578 s a corner |
| mc bench, 40 samples at tt | 11 s to 17 s a sample |
| fault narrow_msb, the dc bench again at eight corners | 416 s of the run's time |

The same run held to two cores, `taskset -c 2-3`, took 31.0 min, 975 s for the benches and 887 s for the fault, and ended in SIGNOFF OPEN. With the 38.5 min above that makes about 70 min against the 60 min budget, so CI does not run it yet and `signoff/pending` lists the miss. The cost is the simulator's. In `signoff`'s HSPICE mode ngspice solves every point of a `dc` sweep from a fresh start rather than from the last point, and at four corners every fresh start falls back on gmin stepping (Benches of embra_csdac8, section Simulator behaviour). The plan's first cut, a shorter window for the step bench, has nothing to cut while the step bench is not built. Fewer corners or samples are not a choice.

The lock check had nothing to compare in the clone, because CI never reads the shared lock. We run `signoff lock` in the working project instead, where it passes.
