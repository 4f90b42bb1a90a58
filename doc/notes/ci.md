# CI time plan

CI runs `bash .ci/run` on a clean clone and has 120 minutes. The plan is meant to hold the whole specification within 40 minutes on a machine whose loop settling run at the slow corner takes 900 s of CPU, and within about 85 minutes on one twice as slow, which needs at most 280 CPU minutes in all and no run over 15 minutes. Every figure is in CPU minutes on that scale.

signoff gives each run of a bench (one corner or one mismatch sample) one core from its pool. `make test` runs signoff/ta.toml on a pool of 2 beside signoff/nunta.toml on a pool of 6. The loop bench runs two ngspice processes at a time inside its one core (the settling run and the transistor thread, then the model's fit after the settling run), and the model bench two, so the table counts their threads, and the longest thread sets the run's wall time. The [[fault]] entries rerun their rows after every row of their configuration.

## Scale

The scale was set by the loop settling run at slow as it stood then, 60 reference cycles with the tdc on transistors and the amplifier's schematic. That run has since been cut twice, to 50 cycles and then to the tdc as a stand-in (doc/notes/loop.md), and now holds the amplifier's merged extraction, so a CI run's figure for it is brought back to the form that set the scale before it is compared with 900 s. The 50 cycle run at slow took 23,206 time points against 27,739 for 60 cycles, a ratio of 1.195. The settling runs at slow with the tdc on transistors and with its stand-in, side by side on one machine, took 889.8 and 582.7 s, a ratio of 1.527 (at tt the pair took 608.3 and 322.2 s). The settling runs at slow with the amplifier's schematic and with its extraction, side by side on one machine (development runs of the loop bench on this revision), took 572.0 and 693.8 s, a ratio of 0.824. A CI run's settling run at slow is thus multiplied by 1.825 and by 0.824 before the 900 s is divided by it. The plan of the CI run of commit 6228767 had divided 900 s by its 50 cycle figure alone, 722.7 s, a scale of 1.245 that should have been 1.042, so that plan's figures read a fifth high.

## Plan

Built benches take their figures from the clean-clone CI run of commit 23fcb63 (`bash .ci/run` with an empty HOME, 2029 s of wall time, signoff/nunta.toml 2012 s and signoff/ta.toml 1672 s). Its loop settling run at slow took 622.4 s of CPU, 936.5 s in the form that set the scale, so every figure of that run is multiplied by 900 / 936.5 = 0.961. For the command benches the CPU is the sum of the child CPU seconds that each ngspice log records. The deck benches print ngspice's own analysis time at their end, and that is their figure. Figures marked estimate are for benches and parts not built yet, on the plan's scale.

| bench or fault | configuration | runs | threads a run | CPU minutes a run, slowest corner | CPU minutes, all runs | minutes cap | source |
|---|---|---|---|---|---|---|---|
| tuning, with supply pushing | nunta | 3 corners | 1 | 3.3 (fast) | 7.9 | 6 | CI run |
| amplifier, extracted | nunta | 3 corners | 1 | 11.9 (tt) | 34.3 | 24 | CI run |
| loop, amplifier extracted | nunta | 3 corners | 2 | 32.6 (fast) | 88.1 | 30 | CI run |
| model, amplifier extracted | nunta | 3 corners | 2 | 8.7 (tt, ngspice only) | 21.2 | 20 | CI run |
| logic | nunta | 1 | 1 | 1.2 (wall) | 1.2 | 3 | CI run |
| drawn, with the full period | ta | 3 corners | 1 | 15.1 (tt) | 40.8 | 30 | CI run |
| DRC, LVS and extraction | ta | 1 | 1 | 0.5 (wall) | 0.5 | | CI run |
| logic fault (Gray bit order) | nunta | 1 rerun of logic | 1 | 1.2 | 1.2 | | as the logic bench |
| pump fault (pump legs wide) | nunta | 3 reruns of model | 2 | 8.7 | 21.2 | | as the model bench |
| layout fault (resistor via) | ta | 1 rerun of LVS | 1 | 0.1 (wall) | 0.1 | | CI run |
| monitor, amplifier extracted | nunta | 3 corners | 1 | 18.9 (fast) | 50.0 | 30 | CI run of commit 7ac1440 |
| spur | not built | 3 corners | 1 | 3 (estimate, an operating point and four reference cycles at the amplifier bench's 33 s a cycle) | 9 | | estimate |
| offset | not built | 3 corners and 16 samples at tt | 1 | 3 (estimate, a warm-up cycle and two input differences at each of two vctrl) | 57 | | estimate |
| flow | not built | 1 | 3 | 17 (trial of the stock flow) | 17 | | estimate |
| fourth circuit fault | not built | 3 reruns of offset | 1 | 3 (estimate) | 9 | | estimate |
| model agreement on both sides, steps of −1 ns and +150 ps | loop, not built | 2 more settling runs a corner | 1 each | 8.2 (fast, 40 cycles each at the settling run's 10.7 s a cycle) | 44.4 | | estimate |

| total | CPU minutes |
|---|---|
| built benches and faults | 266.5 |
| benches, parts and faults not built yet | 136.4 |
| whole specification | 402.9 |

The drawn bench now holds the full-period sweep that the plan of the CI run of commit 7ca4029 estimated at 35 minutes, in 25 cycles with its gain sweep cut from nine points to five. The amplifier, loop and model benches simulate the amplifier's merged extraction, which the plan of that run had not counted. The 40 cycles of each added settling run come from the model's phase steps at fast and tt on the agreement fits of development runs: the error stays within a tenth of the step around its final value from the 25th, 26th and 25th cycle at fast for steps of +1 ns, −1 ns and +150 ps, and from the 8th, 9th and 21st at tt, and 40 cycles hold 15 more.

The loop bench's threads in the CI run, in CPU seconds before scaling:

| part | tt | slow | fast |
|---|---|---|---|
| tuning fit (band scan, curve, seed) | 87 | 75 | 110 |
| settling run, 50 cycles, with its detector seed | 645 | 623 | 720 |
| model's fit, after the settling run | 197 | 188 | 176 |
| transistor thread (two divided seeds of eleven cycles, the running state, seed, detector seed, transistor run) | 866 | 783 | 1028 |
| of which the transistor run | 758 | 688 | 889 |
| bench wall time | 1011 s | 931 s | 1180 s |

The two divided seeds of eleven cycles, for the mean of eight periods at the preset vctrl and after one step, took 60 to 84 s each, against 41 s for the one seed of four cycles before. A form that repeated the step until the mean lay within 2 ps took two steps at fast and a loop bench wall time of 1537 s in the CI run of commit 63f6a51, against the bench's 30-minute cap, and was cut to one step (doc/notes/loop.md).

## Longest chain

The longest run is the loop bench at fast, 1180 s of wall time in the CI run (18.9 minutes on the plan's scale), set by its transistor thread after its tuning fit. The longest fault rerun after it is the pump fault's model bench at tt, about 405 s (6.5 minutes). The faults of signoff/nunta.toml took 289 s after its rows' 1723 s. signoff/ta.toml runs its three drawn corners on two cores in 1672 s. The CI run took 2029 s, 32.5 minutes on the plan's scale.

## Over the plan

The plan misses its bounds. The whole specification comes to about 403 CPU minutes against 280, with the monitor bench at its measured 50.0 minutes in place of the 24 estimated before. The largest parts not built are the offset bench's 19 runs and the two added settling runs of the loop bench, and the largest built one is the loop bench. Single runs pass 15 minutes: the loop bench at fast takes 18.9 minutes of wall time, set by its transistor thread, the drawn bench at tt 15.1 minutes of CPU, and the monitor bench at fast 18.9 (CI run of commit 7ac1440). The amplifier bench takes 11.9 minutes a corner on the extraction against the 8 that it may take, and the model bench 8.7 at tt against the 8 of a bench whose row a fault reruns. These misses stand in signoff/pending as ci_plan.

## Attempts

| attempt | change | total on the plan's scale | longest single run |
|---|---|---|---|
| 1, CI run of commit 6228767 | counts for every bench, the amplifier bench cut to 19 cycles, the settling run to 50, faults after the rows | 353 as then scaled, about 314 on the corrected scale (200 built and 114 estimated), without the two added settling runs and the full-period sweep | transistor thread at fast, 21.4 minutes as then scaled |
| 2, CI run of commit 7ca4029 | the tdc as a stand-in in the settling run, the transistor thread's whole-loop runs for its period and first edge replaced by the divided seed, the detector seed, deck benches on their own CPU | 383 with every part of the specification counted, of which 188 built | transistor thread at fast, 17.0 minutes |
| 3, development runs of the amplifier bench at fast on the merged extraction | a truncation tolerance of 1 (option trtol) so that steps grow where the chains are quiet, with a larger step limit | not adopted, so the total of attempt 2 stands | as attempt 2 |

Attempt 3 went at the cost of a transistor cycle, which sets the amplifier, drawn, monitor, offset and spur benches and the transistor runs alike. The amplifier bench at fast on the merged extraction (`signoff sim` of copies of its deck, one corner a run, idle machine) took 465.6 s of analysis at its 10 ps step with a gain of 5.2427. With trtol=1 it took 345.1 s at a 20 ps step and 279.6 s at 50 ps, but read gains of 5.3571 and 5.5364, and at 50 ps a linear range of 180.2 ps against 259.8 ps. With trtol=1, reltol 2e-4 and a 100 ps step it took 435.8 s and read 5.2918. A tenth of the gain's margin at fast is 0.014, so every form moved the gain by 3.5 to 31 times what the step check allows, and the 10 ps step without trtol stands.

The plan's rows are set by counts that the locked rows fix. The amplifier bench needs its 14 grid points for the 40 ps spans of ta_linear_range, the two saturation ends, two pass-through points and a warm-up cycle. The settling runs need their cycles from the model's settling counts at fast, and the offset bench 16 samples at tt. At about 33 s of CPU a cycle of the amplifier bench on the plan's scale (CI run of commit 7ca4029), which the step check does not let fall, the whole specification stays near 380 CPU minutes.

## CI run of commit d0ae083

A clean-clone run of commit d0ae083 (`bash .ci/run` with an empty HOME and the lock beside it) took 1909 s of wall time, signoff/nunta.toml 1885 s and signoff/ta.toml 1717 s. signoff/ta.toml gave SIGNOFF PASS. signoff/nunta.toml failed one check, the pump fault, whose model bench stopped at tt and fast when the trim's centring search met a code whose sampled loop stays above unity up to half the reference frequency; its faults took 280 s. The search now takes such a code as crossing over at half the reference frequency, a bound from below, and the fault's model bench under the patch was run again at tt and fast alone (development runs), where bandwidth_high read 4.431 and 3.913 MHz against its 2.8 MHz, so the fault is caught there, but the whole CI was not run again on that change. Its settling run at slow took 634.3 s of CPU, 953.5 s in the form that set the scale, so its figures are multiplied by 900 / 953.5 = 0.944 on the plan's scale. This revision adds four knee cycles to the amplifier bench (23 cycles) and three mode-change cycles to the drawn bench (28 cycles), and the model's loop gain sums the sampled loop's images. The plan's table above keeps the figures of the CI run of commit 23fcb63, and this run's figures stand below.

| bench | CPU seconds at tt, slow and fast | CPU minutes, all runs, on the plan's scale | largest run on the plan's scale |
|---|---|---|---|
| tuning | 130, 124 and 193 | 7.0 | 3.0 (fast) |
| amplifier, 23 cycles | 669, 701 and 618 | 31.3 | 11.0 (slow) |
| loop, child CPU of its ngspice processes | 1628, 1615 and 1966 | 82.0 | 30.9 (fast, on two threads) |
| model, ngspice only | 445, 316 and 310 | 16.9 | 7.0 (tt) |
| drawn, 28 cycles | 862, 859 and 788 | 39.5 | 13.6 (tt) |

## CI run of commit 4e583c2

A clean-clone run of commit 4e583c2 (`bash .ci/run` with an empty HOME and the lock beside it) took 2381 s of wall time, signoff/nunta.toml 2357 s (its faults 310 s) and signoff/ta.toml 1676 s, and gave SIGNOFF PASS for signoff/ta.toml and SIGNOFF OPEN for signoff/nunta.toml with both faults caught. It is the first run with the monitor bench in signoff/nunta.toml. Its settling run at slow took 517.7 s of CPU, 778.5 s in the form that set the scale, so its figures are multiplied by 900 / 778.5 = 1.156 on the plan's scale, and its wall time there is 45.9 minutes, over the plan's 40. The other rows of the plan's table keep the figures of the CI run of commit 23fcb63. The scale rests on one run's CPU, and this run's settling run took 18% less CPU than that of the CI run of commit d0ae083 while its amplifier and drawn benches took 1 to 6% more, so the scale moves by more than the benches do between runs.

| bench | CPU seconds at tt, slow and fast | CPU minutes, all runs, on the plan's scale | largest run on the plan's scale |
|---|---|---|---|
| tuning | 139, 137 and 194 | 9.1 | 3.7 (fast) |
| amplifier, 23 cycles | 694, 687 and 623 | 38.6 | 13.4 (tt) |
| monitor, 30 cycles and two operating points | 869, 823 and 914 | 50.2 | 17.6 (fast) |
| loop, child CPU of its ngspice processes | 1475, 1446 and 1800 | 91.0 | 34.7 (fast, on two threads) |
| model, ngspice only | 544, 384 and 388 | 25.4 | 10.5 (tt) |
| drawn, 28 cycles | 914, 873 and 736 | 48.6 | 17.6 (tt) |

The monitor bench's three runs add about 43 minutes of CPU in the machine's own seconds to signoff/nunta.toml, and its wall time rose from 1885 s in the CI run of commit d0ae083 to 2357 s. A monitor run at fast takes 17.6 minutes on the plan's scale, over the 15 minutes that a single run may take and over the 8 that the plan gave it. Its 26 measured cycles are the fewest that measured the zero code and two neighbouring far codes at every corner (doc/notes/monitor.md, attempts 4 to 6).

## CI run of commit 7ac1440

A clean-clone run of commit 7ac1440 (`bash .ci/run` with an empty HOME and the lock beside it) took 2560 s of wall time, signoff/nunta.toml 2537 s (its faults 347 s) and signoff/ta.toml 1779 s, and gave SIGNOFF PASS for signoff/ta.toml and SIGNOFF OPEN for signoff/nunta.toml with both faults caught. Its monitor bench runs at a 25 ps step with each code referred through its cluster's line (doc/notes/monitor.md, attempt 8). Its settling run at slow took 624.4 s of CPU, 939.0 s in the form that set the scale, so its figures are multiplied by 900 / 939.0 = 0.959 on the plan's scale, and its wall time there is 40.9 minutes, over the plan's 40. The monitor row in the plan's table takes this run's figures.

| bench | CPU seconds at tt, slow and fast | CPU minutes, all runs, on the plan's scale | largest run on the plan's scale |
|---|---|---|---|
| tuning | 130, 124 and 186 | 7.0 | 3.0 (fast) |
| amplifier, 23 cycles | 642, 655 and 597 | 30.2 | 10.5 (slow) |
| monitor, 30 cycles and two operating points | 1043, 905 and 1184 | 50.0 | 18.9 (fast) |
| loop, child CPU of its ngspice processes | 1691, 1658 and 2045 | 86.2 | 32.7 (fast, on two threads) |
| model, ngspice only | 549, 396 and 402 | 21.5 | 8.8 (tt) |
| drawn, 28 cycles | 855, 872 and 863 | 41.4 | 13.9 (slow) |

## Core split

A pool slot holds one run, but the loop bench runs two ngspice processes in its slot (the settling run beside the transistor thread, then the model's fit after the settling run), and so does the model bench, so the plan counts processes and not slots. In row order the pool of 6 takes the three tuning runs and the three amplifier runs first. The three loop runs take the tuning runs' slots after 3 to 6 minutes, which makes 3 amplifier processes, 6 loop processes and the drawn bench's 2, 11 on 8 cores. As the amplifier runs end, the logic bench and the model runs take their slots, and while the loop runs last the machine holds up to 6 loop, 4 to 6 model and 2 drawn processes, 12 to 14 on 8 cores. A split that counted processes would give signoff/nunta.toml a pool of 4 while the loop runs, or signoff/ta.toml 3 cores and signoff/nunta.toml 5. Neither was measured in a CI run of this revision, so the present split of 2 and 6 stays, as the rule above asks that only a measured shorter form be kept.

## Cheaper forms of the benches to come

These forms are priced on the plan's scale and are to be tried once where their bench is built.

| form | bench now planned | priced form | CPU minutes, all runs, now and priced | state |
|---|---|---|---|---|
| the offset bench's two control voltages as two pump copies, each with its own bias copy, on one detector in one run | 19 runs of 3 minutes | 19 runs of about 2 minutes, one operating point and warm-up for both voltages | 57 and about 38 (estimate) | offset bench not built |
| the pump fault aimed at the offset bench | 3 reruns of the model bench, 21.2 minutes | 3 reruns of the offset bench | 21.2 and about 6 (estimate) | offset bench not built |
| the monitor bench as an amplifier-only run and the tdc driven through copies of the amplifier's output stage | 3 runs of 8 minutes (estimate after a cut) | an amplifier run of the codes' cycles and a tdc run on stored edges | 24 and about 15 (estimate) | not tried, the monitor bench waits outside signoff/nunta.toml |
| the transistor run started from the seeded states without an operating point | 3 transistor runs | the same with `tran ... uic` | CPU of the transistor run 21 to 28% less, measured | tried once at each corner (doc/notes/loop.md, section "Start without an operating point") and not adopted, since its first counted error lay 36 to 59 ps further out and the amplifier and tdc started from no operating point |

## Budget rules

Every bench's `minutes` is at most three times its planned CPU minutes a run and at most 30, so that a bench that overruns fails with its log inside CI's time. Every run's length is a count of cycles, steps or points, written beside it in its deck or script. A bench that does not fit yet waits as a make target, with its rows in signoff/pending naming its measured minutes. A change of a bench updates its row here.

## Swap file inside the project

A clean-clone run of commit 0f2c696, which put the swap file in build/, passed but took 3901 s. signoff reran every row of signoff/nunta.toml in a clean copy before the faults (faults 2169 s against 260 s), which the run of commit 6228767, with the swap file outside the project, did not. .ci/run now names the swap file with mktemp, outside the project, and that form passed CI on commit ab6f015 in 1545 s, and the clean-clone run of commit 7ca4029 below used it too.
