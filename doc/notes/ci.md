# CI time plan

CI runs `bash .ci/run` on a clean clone and has 120 minutes. The plan below holds the whole specification within 40 minutes on a machine whose loop settling run at the slow corner takes 900 s of CPU, and within about 85 minutes on one twice as slow. Every figure is in CPU minutes on that scale. A figure measured on another machine is multiplied by 900 s over that machine's own settling run at slow in the same run.

signoff gives each run of a bench (one corner or one mismatch sample) one core from its pool. `make test` runs signoff/ta.toml on a pool of 2 beside signoff/nunta.toml on a pool of 6. The loop bench starts three ngspice processes side by side inside its one core, and the model bench two, so the table counts their threads, and the longest thread sets the run's wall time. The [[fault]] entries rerun their rows after every row of their configuration.

## Plan

The figures of built benches come from development runs of one bench at one corner on the present tree (`signoff sim`, folders named below the table), on a machine whose settling run at slow took 725.6 s of CPU, so each is multiplied by 1.24. They are replaced by the figures of the clean-clone CI run once it has run. Figures marked estimate are for benches not built or not measured.

| bench or fault | configuration | runs | threads a run | CPU minutes a run, slowest corner | CPU minutes, all runs | minutes cap | source |
|---|---|---|---|---|---|---|---|
| tuning | nunta | 3 corners | 1 | 2.1 (slow) | 6.4 | 6 | tuning at slow |
| amplifier | nunta | 3 corners | 1 | 8.1 (slow, extracted) | 24.2 | 24 | amplifier at slow on the merged extraction |
| loop | nunta | 3 corners | 2 | 41.4 (fast, estimate) | 109 (estimate) | 30 | loop at slow, settling run at fast, transistor thread at fast scaled from the CI run of commit 754766f |
| model | nunta | 3 corners | 2 | 6.7 (slow) | 19.0 | 20 | model at slow and fast |
| logic | nunta | 1 | 1 | 0.85 | 0.85 | 3 | logic |
| drawn | ta | 3 corners | 1 | 4.2 (slow) | 12.7 | 12 | drawn at slow |
| DRC, LVS and extraction | ta | 1 | 1 | 0.3 | 0.3 | | signoff run with only drc, lvs and pex |
| logic fault (Gray bit order) | nunta | 1 rerun of logic | 1 | 0.85 | 0.85 | | logic |
| pump fault (pump legs wide) | nunta | 3 reruns of model | 2 | 6.9 (slow) | 19.0 | | model with the patch at slow |
| layout fault (resistor via) | ta | 1 rerun of LVS | 1 | 0.1 | 0.1 | | estimate from the LVS check |
| monitor | make target | 3 corners | 1 | 8 (estimate after a cut, 25 measured before) | 24 | | estimate |
| spur | not built | 3 corners | 1 | 6 (estimate) | 18 | | estimate |
| offset | not built | 3 corners and 16 samples at tt | 1 | 2.5 (estimate) | 47.5 | | estimate |
| flow | not built | 1 | 3 | 17 (trial of the stock flow) | 17 | | estimate |
| fourth circuit fault | not built | 3 reruns of offset | 1 | 2.5 (estimate) | 7.5 | | estimate |

| total | CPU minutes |
|---|---|
| built benches and faults | 192 |
| benches and faults not built yet | 114 |
| whole specification | 306 |

The loop bench's runs at slow and fast were measured in /work/runs/loop_slow, /work/runs/loop/settle_fast and /work/runs/main/transistor_fast, the others in folders of the same machine. At slow the loop bench's threads took 66 s for the tuning fit, 726 s for the 60 cycle settling run (about 625 s at 50 cycles), 715 s for the transistor thread (176 s preset period, 176 s first divided edge, 362 s ten cycles) and 107 s for the model's fit.

## Longest chain

The longest run is the loop bench at fast, whose transistor thread (preset period, first divided edge and ten cycles) takes about 24 minutes on the plan's scale, after its 1.4 minute tuning fit. The longest fault rerun after it is the pump fault's model bench, 6.9 minutes. The chain is therefore about 32 minutes, and the whole specification on 8 cores about 306 / 8 = 38 minutes of CPU a core, so the expected wall time is about 40 minutes on the plan's scale.

## Over the plan

The plan misses two of its own bounds. The whole specification comes to about 306 CPU minutes against 280, and the loop bench's transistor thread at fast runs about 24 minutes against 15. Each of the three runs of that thread spends about a third of its CPU in the transient's operating point with the seeded .ic nodes, so the next cut is one operating point for the preset period and the first divided edge, or a shorter seed. Both misses stand in signoff/pending as ci_plan.

## Budget rules

Every bench's `minutes` is at most three times its planned CPU minutes a run and at most 30, so that a bench that overruns fails with its log inside CI's time. Every run's length is a count of cycles, steps or points, written beside it in its deck or script. A bench that does not fit yet waits as a make target, with its rows in signoff/pending naming its measured minutes. A change of a bench updates its row here.
