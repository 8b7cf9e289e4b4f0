# Sign-off wall time

We time the whole `signoff run signoff/dartpump.toml` in CI at each release step, to hold the run inside the CI limit of 60 minutes.

## Release step 1

The run was the CI job of commit 6344855 on a clean clone with an empty HOME (`CI=true bash .ci/run`). It held the power stage alone, with no bench yet. The checks run side by side, so the whole run takes about as long as its slowest check.

| Check | Result | Wall time |
|---|---|---|
| drc | pass | 19.9 s |
| lvs | pass | 10.0 s |
| pex, with wire resistance | pass | 35.7 s |
| spec | open, no bench yet | 0.1 s |
| lock, lef, rebuilt, goals, faults | not applicable | 0 s |
| whole signoff run | open | 37 s |
| whole CI job, build and tests included | pass | 59 s |

The times per check are the `seconds` of each check in `build/signoff/dartpump/report.json`, and the two whole times were printed by `make check` and `.ci/run`. The first estimate of the plan was 40 minutes for sign-off with faults, for the complete design with its benches, so this run is far from the figure that binds. The benches of the later steps will set it.

## Power stage repair

The run was the CI job of commit 5cf47b3 on a clean clone with an empty HOME (`CI=true bash .ci/run`). It adds the stage bench, which simulates the extracted power stage with ideal gate drive at each corner.

| Check | Result | Wall time |
|---|---|---|
| drc | pass | 12 s |
| lvs | pass | 7 s |
| pex, with wire resistance | pass | 41 s |
| spec, the stage bench at three corners side by side | open, its three rows met | 47 s |
| whole signoff run | open | 47 s |
| whole CI job, build and tests included | pass | 101 s |

Each stage run simulates 200 ns, ten periods at 50 MHz. We timed the three decks of that run again one after the other with `ngspice -b` on one core.

| Corner | One core for 200 ns | One core per microsecond |
|---|---|---|
| tt | 5.6 s | 28 s |
| ss_hot | 4.7 s | 24 s |
| ff_cold | 4.5 s | 22 s |

The target of the repair was at most 60 s per microsecond for this stage. The first layout cost 185 s per microsecond on the same deck.

## Phase driver

The run was the CI job of commit e7b30a4 on a clean clone with an empty HOME (`CI=true .ci/run`) on this machine, which has eight cores. It adds the phase driver's DRC, LVS and extraction, the gap, rout and enoff benches on the extracted pair, and the three faults of the phase driver.

| Check | Result | Wall time |
|---|---|---|
| drc | pass | 12 s |
| lvs | pass | 7 s |
| pex, both cells with wire resistance | pass | 45 s |
| spec, every bench side by side | open, every row of the phase driver met but `restart` | 114 s |
| faults, three planted in copies | pass | 115 s |
| whole signoff run | open | 230 s |
| whole CI job, build and tests included | pass | 366 s |

We timed one run of each bench again, one after the other with `ngspice -b` on one core, from the run folders of that job.

| Bench | Simulated per run | tt | ss_hot | ff_cold | One core per microsecond |
|---|---|---|---|---|---|
| gap | 60 ns | 4.1 s | 4.0 s | 4.0 s | 67 s |
| rout | 400 ns at 12.5 MHz, 100 ns at 50 and at 100 MHz | 25.0 s | 23.4 s | 24.3 s | 40 s |
| enoff | two runs of 1.45 us | 16.7 s | 19.3 s | 18.7 s | 6 s |
| stage (for comparison) | 200 ns | 5.6 s | 4.7 s | 4.5 s | 28 s |

The stage figures are those of the power stage repair above. A run of the gap bench costs more per microsecond than the stage alone, because the driver's own edges set the time step. The enoff bench is cheap per microsecond because nothing switches while VOUT runs down, once the clock is a stopped source (a B-source on the clock made KLU take 40 times as long, see `doc/phase_driver.md`).

The spec check runs 43 gap runs (three corners, 20 samples at tt and 20 at ff_cold), three of each other bench, and the stage bench at three corners, about 320 s of one core. The faults add a build and an extraction in each copy and 26 more runs, 20 gap runs for `no_nonoverlap_delay`, three for `coupling_one_gate` and three enoff runs for `no_en_rest`, about 150 s of one core in simulation.

We ran the same `signoff run` again in that clone held to two cores (`taskset -c 0,1`), as a CI machine of two cores would run it. It took 460 s in all, with pex 44 s, spec 259 s and faults 200 s, some of them side by side, and the same verdict. The rest of the CI job above, the build and the tests on one core, took 136 s, so the whole job on two cores would take about 10 minutes. The whole run of the power stage repair took 47 s on eight cores, so this step adds about 3 minutes there and, on two cores, most of the 460 s.

## Bench repair

The run was the CI job of commit edfa718 on a clean clone with an empty HOME (`CI=true .ci/run`) on this machine, which has eight cores. The gap, rout and enoff benches now run with `trtol=1 reltol=2e-4`, the rout runs are long enough to settle from any start within 20 % of the prediction, and the enoff bench writes every node so that the oxide of every device is taken.

| Check | Result | Wall time |
|---|---|---|
| drc | pass | 12 s |
| lvs | pass | 7 s |
| pex, both cells with wire resistance | pass | 41 s |
| spec, every bench side by side | open, with `oxide`, `restart_block` and `restart` pending | 186 s |
| faults, three planted in copies | pass | 164 s |
| whole signoff run | open | 351 s |
| tests, with the rout start test through `signoff sim` | pass | 245 s |
| whole CI job, build and tests included | pass | 623 s |

We timed one run of each bench again, one after the other with `ngspice -b` on one core of an otherwise idle machine, from the run folders of that job.

| Bench | Simulated per run | tt | ss_hot | ff_cold | One core per microsecond |
|---|---|---|---|---|---|
| gap | 60 ns | 9.5 s | 7.8 s | 7.3 s | 122 to 159 s |
| rout | 960 ns at 12.5 MHz, 280 ns at 50 MHz and 240 ns at 100 MHz | 112 s | 101 s | 106 s | 68 to 76 s |
| enoff | two runs of 1.45 us, every node written | 53 s | 51 s | 53 s | 18 s |

The tighter tolerances cost the gap bench about twice its old time per microsecond (67 s), and the rout bench, which also runs 2.5 times longer, about four times its old time per corner. The enoff bench costs three times its old time, from the tolerances and from writing about 1600 vectors. Each enoff raw file holds about 40 MB, and the post script removes it once read.

The spec check runs 43 gap runs, three of each other bench and the stage bench at three corners, about 850 s of one core. The faults add a build and an extraction in each copy and about 350 s of one core in simulation, most of it in the 20 gap runs of `no_nonoverlap_delay` and the three enoff runs of `no_en_rest`. The rout start test adds a pex and two rout runs at ss_hot, about 250 s of one core.

We ran the same `signoff run` again in that clone held to two cores (`taskset -c 0,1`), as a CI machine of two cores would run it. It took 750 s in all, with pex 48 s, spec 498 s and faults 251 s, some of them side by side, and the same verdict. With the build and the tests on top, the whole job on two cores would take about 20 minutes of the 60 that CI allows.

## Clock-current cut

The run was a whole `signoff run signoff/dartpump.toml` on this machine (eight cores) of the working tree committed as 7d78333, with the cells as built there. The gap bench now writes every node for the oxide of its last period, and its post script prices the driver's current through the sizer. The rout bench writes the supply currents for the efficiency, and the new `complement_swing_mismatch` row adds 20 gap runs at ss_hot.

| Check | Result | Wall time |
|---|---|---|
| drc | pass | 18 s |
| lvs | pass | 11 s |
| pex, both cells with wire resistance | pass | 69 s |
| spec, every bench side by side | open, with `oxide`, `oxide_running`, `oxide_running_fast`, `restart_block` and `restart` pending | 200 s |
| faults, three planted in copies | pass | 150 s |
| whole signoff run | open | 351 s |

We timed one run of each bench at tt again with `ngspice -b` on one thread, from the run folders of that run, three side by side while the tests ran on other cores.

| Bench | Simulated per run | tt | One core per microsecond |
|---|---|---|---|
| gap | 60 ns, every node written | 10.5 s | 176 s |
| rout | 960 ns at 12.5 MHz, 280 ns at 50 MHz and 240 ns at 100 MHz | 109 s | 74 s |
| enoff | two runs of 1.45 us, every node written | 49 s | 17 s |

Against the bench repair the gap run costs about 20 % more per microsecond, from writing every node, while the rout and enoff runs cost the same. The spec check's 63 gap runs then take about 660 s of one core, and the whole spec check about 1200 s of one core.

The CI job of commit 7d78333 on a clean clone with an empty HOME (`CI=true .ci/run`) on this machine took 637 s in all, with the signoff run 342 s (spec 196 s, faults 145 s). The same job for commit dcd6fc8, which changed only tests and comments, held to two cores with `taskset -c 0,1` as a CI machine of two cores would run it, took 1100 s in all: the build and the 791 tests 263 s, and the signoff run 809 s (pex 58 s, spec 517 s, faults 290 s), with the same verdict. That is 18 minutes of the 60 that CI allows.
