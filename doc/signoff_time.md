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
