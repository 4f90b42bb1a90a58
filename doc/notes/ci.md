# CI time plan

CI runs `bash .ci/run` on a clean clone and has 120 minutes. The plan is meant to hold the whole specification within 40 minutes on a machine whose loop settling run at the slow corner takes 900 s of CPU, and within about 85 minutes on one twice as slow, which needs at most 280 CPU minutes in all and no run over 15 minutes. Every figure is in CPU minutes on that scale. A figure measured on another machine is multiplied by 900 s over that machine's own settling run at slow in the same run.

signoff gives each run of a bench (one corner or one mismatch sample) one core from its pool. `make test` runs signoff/ta.toml on a pool of 2 beside signoff/nunta.toml on a pool of 6. The loop bench runs two ngspice processes at a time inside its one core (the settling run and the transistor thread, then the model's fit after the settling run), and the model bench two, so the table counts their threads, and the longest thread sets the run's wall time. The [[fault]] entries rerun their rows after every row of their configuration.

## Plan

Built benches take their figures from the clean-clone CI run of commit 6228767 (`bash .ci/run` with an empty HOME, 1873 s of wall time, signoff/nunta.toml 1860 s and signoff/ta.toml 746 s). Its loop settling run at slow took 722.7 s of CPU, so every figure of that run is multiplied by 900 / 722.7 = 1.245. For the command benches the CPU is the sum of the child CPU seconds that each ngspice log records. The deck benches record no CPU, so their figure is the run's wall time, which the busy machine made longer than its CPU (the amplifier at slow took 390 s of CPU alone and 576 s of wall time in the CI run). Figures marked estimate are for benches not built yet.

| bench or fault | configuration | runs | threads a run | CPU minutes a run, slowest corner | CPU minutes, all runs | minutes cap | source |
|---|---|---|---|---|---|---|---|
| tuning | nunta | 3 corners | 1 | 4.3 (fast, wall) | 9.9 | 6 | CI run |
| amplifier | nunta | 3 corners | 1 | 12.8 (fast, wall) | 36.2 | 24 | CI run |
| loop | nunta | 3 corners | 2 | 43.6 (fast) | 120.4 | 30 | CI run |
| model | nunta | 3 corners | 2 | 9.3 (tt, ngspice only) | 22.5 | 20 | CI run |
| logic | nunta | 1 | 1 | 1.2 (wall) | 1.2 | 3 | CI run |
| drawn | ta | 3 corners | 1 | 9.1 (tt, wall) | 24.3 | 12 | CI run |
| DRC, LVS and extraction | ta | 1 | 1 | 0.4 (wall) | 0.4 | | CI run |
| logic fault (Gray bit order) | nunta | 1 rerun of logic | 1 | 1.2 | 1.2 | | as the logic bench |
| pump fault (pump legs wide) | nunta | 3 reruns of model | 2 | 9.3 | 22.5 | | as the model bench |
| layout fault (resistor via) | ta | 1 rerun of LVS | 1 | 0.1 (wall) | 0.1 | | CI run |
| monitor | make target | 3 corners | 1 | 8 (estimate after a cut, 24 to 26 measured before) | 24 | | estimate |
| spur | not built | 3 corners | 1 | 6 (estimate) | 18 | | estimate |
| offset | not built | 3 corners and 16 samples at tt | 1 | 2.5 (estimate) | 47.5 | | estimate |
| flow | not built | 1 | 3 | 17 (trial of the stock flow) | 17 | | estimate |
| fourth circuit fault | not built | 3 reruns of offset | 1 | 2.5 (estimate) | 7.5 | | estimate |

| total | CPU minutes |
|---|---|
| built benches and faults | 239 |
| benches and faults not built yet | 114 |
| whole specification | 353 |

The loop bench's threads in the CI run, in CPU seconds before scaling:

| part | tt | slow | fast |
|---|---|---|---|
| tuning fit (band scan, curve, seed) | 90 | 85 | 95 |
| settling run, 50 cycles | 762 | 723 | 832 |
| model's fit, after the settling run | 159 | 145 | 173 |
| transistor thread (preset period, seed, first divided edge, ten cycles) | 919 | 839 | 1031 |
| of which the ten cycles | 469 | 426 | 589 |
| bench wall time | 1040 s | 955 s | 1142 s |

## Longest chain

The longest run is the loop bench at fast, 1142 s of wall time in the CI run (23.7 minutes on the plan's scale), set by its transistor thread after its tuning fit. The longest fault rerun after it is the pump fault's model bench at tt, 326 s (6.8 minutes). On the plan's scale the chain is about 31 minutes, and the CI run took 1873 s, 38.9 minutes on the plan's scale, of which the faults after the rows took 260 s.

## Over the plan

The plan misses two of its own bounds. The whole specification comes to about 353 CPU minutes against 280, and single runs pass 15 minutes: the settling run at fast (17.3 minutes alone) and the transistor thread at each corner (17.4 to 21.4 minutes). The transistor thread's preset period and first divided edge are two runs of about 53 ns that spend most of their CPU in the seeded operating point, so one operating point for both is the next cut of the loop. The settling run at fast needs its 50 cycles (doc/notes/loop.md), and its step is not yet shown converged there. The deck benches' figures are wall times on a busy machine and will fall when measured as CPU. The monitor, spur and offset benches must come in at the estimates above. These misses stand in signoff/pending as ci_plan.

## Budget rules

Every bench's `minutes` is at most three times its planned CPU minutes a run and at most 30, so that a bench that overruns fails with its log inside CI's time. Every run's length is a count of cycles, steps or points, written beside it in its deck or script. A bench that does not fit yet waits as a make target, with its rows in signoff/pending naming its measured minutes. A change of a bench updates its row here.

## Swap file inside the project

A clean-clone run of commit 0f2c696, which put the swap file in build/, passed but took 3901 s. signoff reran every row of signoff/nunta.toml in a clean copy before the faults (faults 2169 s against 260 s), which the run of commit 6228767, with the swap file outside the project, did not. .ci/run now names the swap file with mktemp, outside the project, and that form has not yet had a clean-clone run of its own.
