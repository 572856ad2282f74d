# CI budget

CI must end within 60 minutes on a 2-core machine. We measured `bash .ci/run` on a fresh clone of commit 69384ea, with an empty HOME, held to two cores with `taskset -c 0,1`, so `nproc` read 2. Nothing else ran on those two cores. The whole run took 1665 s, 27.8 min, and ended green.

## Steps

| Step | Time |
| --- | --- |
| install (the package and its test extra) | 5 s |
| `make test` | 1660 s |

The Debian packages that CI installs when they are missing, make and patch, were already on the machine, so that step did not run.

## Inside `make test`

`make test` runs pytest, the logic row's Icarus check, the guard ring's own check on every standalone ring, the three sign-off runs of the primitives and the heads' run, and then the range runs: the mirror's seven sets, the logic row's three, the ring sets A and B, which run the primitives' configuration whole, and the three sets of the ring sweep. pytest printed its own time. The time of each sign-off run is the span between the first and the last file written in its folder under `build/signoff/`, and the builds, the Icarus check and `embra check-ring` take what is left.

| Part | Time |
| --- | --- |
| pytest, 815 cases | 112 s |
| builds of every set, the Icarus check and `embra check-ring` on 222 rings | about 160 s |
| `signoff/primitives.toml` on the default, rebuild and DAC sets | 227 s, 266 s and 216 s |
| `signoff/heads.toml` | 14 s |
| the mirror's seven range runs | 4 to 9 s each |
| the logic row's three range runs | 14 to 17 s each |
| `signoff/primitives.toml` on the ring sets A and B | 226 s and 240 s |
| the three sets of the ring sweep | 33 to 36 s each |

The five whole runs of `signoff/primitives.toml` take 1,175 s of the 1,660, and in each of them the benches take nearly all of it.

## The DAC's schematic run

CI does not run `signoff/csdac8.toml` yet. We ran `make signoff-dac` on a fresh clone of commit 5190fc8, held to two cores with `taskset -c 6,7`, with `signoff run signoff/csdac8.toml -D build=build/csdac8 -j 2`. It holds the dc bench's 256-code sweep at eight corners, the mc bench's 40 samples at tt, the step, compliance and start-up benches at eight corners, and five fault entries, which repeat the dc bench (narrow_msb) and the compliance bench (the four shorted-cascode entries) at eight corners each. It ended in SIGNOFF OPEN after 2248 s, 37.5 min, of which the benches took 1297 s and the faults 950 s. It used 66 min of CPU.

| Bench | CPU time, all corners or samples | A corner |
| --- | --- | --- |
| dc | 992 s | 44 to 56 s at tt, sf, fs and ss_hot_high, 174 to 215 s at ss_hot, ss_cold, ff_hot and ff_cold |
| step | 1132 s | 130 to 163 s |
| mc | 254 s | 40 samples at tt |
| compliance | 117 s | 8 to 29 s, longest at ff_cold and ss_cold |
| startup | 62 s | 6 to 9 s |

The times of a corner are the span from the deck to the last write of the simulator's log in each run folder. The dc bench's four hot and cold corners cost about four times the others, because there nearly every point falls back on gmin stepping (Benches of embra_csdac8, section Simulator behaviour).

Added to the 27.8 min above, the DAC's run would take CI to about 65 min on two cores against the 60 min budget, so CI leaves it out and `signoff/pending` lists the miss as `embra:miss:csdac8_ci_time`. The short form of the dc bench and cheaper points at the hot and cold corners come next. Fewer corners, samples, rows or faults are not a choice.
