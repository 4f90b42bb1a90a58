# Closing the loop

The loop was first closed with every block a behavioural stand-in (model/standin.spice), then one block at a time was replaced by its transistors and the loop relocked. Each stage is a bench of benches/long.toml and runs with `signoff sim benches/long.toml swapK --corner tt`. Every stage starts from the preset band and pump code that the tuning scan inside benches/loop.py picks, vctrl preset to the fitted lock voltage and a 1 ns initial phase error, and runs 2.5 µs. The oscillator stays a stand-in in these runs, fitted to the transistor ring's tuning curve at the same corner, and so does the divider except in swap6. The transistor divider at 1 GHz took most of swap6's CPU time, so the later stages take swap5's blocks with the TDC and then the amplifier added and leave the divider to the transistor runs. The CPU column is the settling run's ngspice time.

| stage | transistors | locked | inside ±100 ps from (ns) | final error (ps) | settling CPU (s) |
|---|---|---|---|---|---|
| swap0 | none | 1 | 214 | −1.19 | 14 |
| swap1 | filter | 1 | 214 | −3.36 | 46 |
| swap2 | filter, bias | 1 | 214 | −1.49 | 74 |
| swap3 | the above and the pump | 1 | 454 | −3.56 | 206 |
| swap4 | the above and the PFD | 1 | 434 | −0.24 | 290 |
| swap5 | the above and the output buffer | 1 | 434 | −6.69 | 325 |
| swap6 | the above and the divider | 1 | 264 | 0.35 | 2107 |
| swap7 | swap5 and the TDC | 1 | 434 | 4.98 | 1497 |

## Length of the settling run

The settling run lasts 50 reference cycles (SETTLING_CYCLES in benches/loop.py) at every corner and stops half a period after its 50th reference edge. The bench refuses a run with another number of edges. It had lasted 1.2 µs, 60 cycles, whatever its corner needed. The start is unchanged: the seeded operating point, vctrl at the fitted lock voltage, the detector released at 12 ns and the reference 1 ns ahead of the divided clock. The model's phase step runs to the same end.

Its rows need two things. locked holds the last 20 cycles (LOCK_CYCLES) inside ±100 ps, so the error must have come inside the window for good 20 cycles before the end. settling_error_pct needs the time at which each error falls to a tenth of the first, which comes within the first eight cycles at every corner. The count comes from the model's phase step (model/behaviour.py) from a 1 ns step on each corner's fit, at the band and pump code that the loop bench sets there. The error undershoots after its first zero, and at fast the undershoot leaves the window, so fast settles last. The margin is a fifth on the error. The count holds 20 cycles after the model's error has come inside 83 ps for good, so that a loop whose errors are a fifth larger than the model's still holds the window.

| corner | band, code | model undershoot | inside ±100 ps from | inside ±83 ps from | cycles with 20 held |
|---|---|---|---|---|---|
| tt | 9, 33 | −100.7 ps | 394 ns, 20th edge | 514 ns, 26th edge | 45 |
| slow | 13, 37 | −84.7 ps | 154 ns, 8th edge | 354 ns, 18th edge | 37 |
| fast | 3, 31 | −128.8 ps | 554 ns, 28th edge | 614 ns, 31st edge | 50 |

The tt and fast fits are development runs of model/fit.py with the amplifier at the 20 ns reference period, at the present schematic netlists, through a configuration that includes signoff/nunta.toml (signoff sim at tt and at fast). The slow fit is the model bench's at slow on the same tree. The band and code at tt and fast are the loop bench's own tuning fit in the same runs, and at slow those of the loop bench at slow. tests/cases/loop_model_tt.txt, loop_model_slow.txt and loop_model_fast.txt hold the three phase steps, and tests/test_loop.py derives the count from them. The transistor runs start from 917 to 961 ps rather than 1 ns, which shortens their settling (the model at fast from 900 ps is inside ±100 ps from 494 ns). A change of the amplifier, the pump or the filter that deepens the undershoot calls for the count again.

The loop bench with the 50 cycles ran once at fast without its transistor run (development run, signoff sim through a configuration that includes signoff/nunta.toml and gives the bench as `python3 benches/loop.py --skip-transistor`).

| figure at fast, 50 cycles | value |
|---|---|
| locked | 1 |
| first and final error | 917.0 and −31.9 ps |
| undershoot | −129.5 ps |
| inside ±100 ps from | 514 ns, the 26th edge |
| largest error of the last 20 cycles | 69.1 ps |
| tenth of the first error reached, settling run and model | 139.68 and 156.67 ns |
| settling_error_pct | 12.17 |
| settling run CPU | 615.7 s, of which 72 s operating point |

The transistor loop at fast followed the model closely. It settled at 514 ns against the model's 554 ns, with an undershoot of −129.5 ps against −128.8 ps.

The CPU of each part, from the child CPU time of each ngspice process, is below. The first column is the whole loop bench at slow on the present tree before the change (60 cycles, the amplifier fit at 14 ns). The others are the development runs without the transistor run, with the amplifier fit at 20 ns. The transistor run's own parts do not change with the count. The 50 cycle run at slow repeated the 60 cycle run's first 50 errors to the printed digit in 16% fewer time points (23,206 against 27,739), but it took 810 s against 726 s, because the machine was busier. The amplifier run in its fit took 82.2 s against 56.6 s in the model bench at slow an hour before. Figures of one machine vary by about a third with its load.

| part | slow, 60 cycles | slow, 50 cycles | fast, 50 cycles | fast, 50 cycles, 25 ps cap |
|---|---|---|---|---|
| tuning fit, two scans | 66.3 s | 67.4 s | 70.1 s | 69.3 s |
| seed | 0.7 s | 0.8 s | 1.1 s | 1.1 s |
| settling run | 725.6 s | 810.4 s | 615.7 s | 988.3 s |
| transistor thread: preset, seed, edges, ten cycles | 176.2, 0.8, 176.3 and 361.5 s | not run | not run | not run |
| agreement fit, ten runs on one process | 107.0 s | 157.4 s | 127.5 s | 111.8 s |
| model phase step | 2.0 s | 2.8 s | 1.7 s | 1.7 s |
| wall time of the command | 13 min 17 s | 14 min 44 s | 11 min 31 s | 17 min 42 s |

With the transistor run in place the bench's wall time is the tuning fit and the longer of the settling run and the transistor thread. The transistor thread took 715 s at slow in the first run. At that run's cost per time point the 50 cycle settling run would take about 625 s, so the transistor thread now sets the bench's wall time at slow.

## Stand-in tdc and seeds

The loop bench's runs were cut for the time plan (doc/notes/ci.md) in three ways.

The settling run has the tdc as a stand-in. In the loop the tdc only loads the amplifier's two outputs, each through one input inverter, and its codes go to the logic, which the loop bench does not hold. Its stand-in (model/standin.spice) carries 1.6 fF on each input, the switching charge of the tdc's input over vdd. That charge came from a deck that drives both inputs from ideal sources with 50 ps edges (development runs, signoff sim at each corner): 2.89 fC at tt, 2.75 fC at slow and 3.10 fC at fast, 1.61, 1.61 and 1.64 fF. The transistor run keeps every block on transistors.

The transistor run's divided period at the preset vctrl and the time of its first divided edge come from the divided seed. That is the seed circuit with the ring, the divider and the output buffer running, loaded as in the loop, with the amplifier's divided input as 2.4 fF (its switching charge at tt, 4.28 fC, from the same kind of deck). It had taken two runs of the whole loop with the reference held low, 237 and 212 s of CPU at tt in the CI run of commit 6228767, most of it the whole loop's operating point. The divided seed runs four divided cycles and takes the first divided edge with a whole period before and after it, since the divider's first cycle depends on its starting state and was 10 ns long in one run at slow. At the corrected vctrl it runs again to 1 ns after that edge and keeps every node of the ring, divider and output buffer there. The whole loop starts from that running state, so its first divided edge comes one period less 1 ns after its start, and the reference is placed 100 ps ahead of it. The bench refuses a run whose divided clock starts at another level than the state's. Two earlier forms failed. Started from the divided seed's operating point rather than a running state, the whole loop met a divider whose first cycle could be short, and at slow one run's edges came at 2.0, 12.0 and 32.0 ns. Placing the reference against a later edge left the amplifier an unpaired divided edge before the first reference edge, and at slow the warm-up cycle then carried a long up pulse that raised vctrl by 30 mV and the counted errors ran to −610 ps (development runs at slow).

The detector seed runs the detector alone, clear and with both inputs low, for half a reference period, and its state starts the settling and transistor runs. At the whole loop's operating point the detector's outputs sat at 0.885 V though the detector was clear (a 12 ns cut of the transistor run at tt with the detector's outputs saved, development run), and the seed holds them low from the start. In that cut vctrl rose from 0.8365 to 0.8412 V in the first 3.5 ns. The detector seed did not remove that rise, whose source was not found (below).

| transistor thread | tt, CI run of commit 6228767 | tt, with the seeds | slow, with the seeds | fast, with the seeds |
|---|---|---|---|---|
| preset period run | 236.7 s | 14.8 s, divided seed | 14.0 s | 21.4 s |
| run to the snapshot, seed, detector seed | 211.7 s, first divided edge run | 15.4, 6.1 and 1.3 s | 12.6, 4.4 and 0.7 s | 21.8, 7.8 and 1.2 s |
| transistor run | 468.9 s, 113 s of it the operating point | 682.7 s, 280 s of it the operating point | 596.6 s, 248 s | 864.0 s, 263 s |
| preset and start periods | 20.0079 and 19.9933 ns | 19.984 and 20.003 ns | 19.965 and 19.994 ns | 19.979 and 20.008 ns |
| error at the first counted cycle and at the last | 75.2 and −77.7 ps | 74.2 and −16.3 ps | 68.3 and −31.7 ps | 70.8 and 10.7 ps |
| null of charge against error | 6.1 ps | 14.9 ps | 25.0 ps | 0.6 ps |
| count_ok, correction_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| supply power | 7.991 mW | 7.986 mW | 6.483 mW | 10.248 mW |

The columns with the seeds are development runs of the loop bench without its settling run (signoff sim through a configuration that includes signoff/nunta.toml), the three corners side by side on a machine that ran three more simulations. Their transistor runs spent about 40% of their CPU on the whole loop's operating point, which took longer than in the CI run, where the ring started from two held nodes and the divider from its own operating point. In 1 ns cuts of an earlier form of the transistor run at tt, the operating point took 131 s with the ring and divider held, 110 s with the divider's top nets alone held and 62 s with neither, where the divider then starts at mid-supply. With the running state the start period now matches the corrected vctrl to within 8 ps at each corner, and the counted errors stay inside ±100 ps.

The settling run with the tdc on transistors and with its stand-in, both with the detector seed, at tt (development runs, signoff sim through a configuration that includes signoff/nunta.toml, the first beside three other loop runs):

| settling run at tt, 50 cycles | tdc on transistors | tdc stand-in |
|---|---|---|
| locked | 1 | 1 |
| first error | 933.8 ps | 977.5 ps |
| undershoot | −92.3 ps | −97.2 ps |
| inside ±100 ps from | 154 ns | 174 ns |
| largest error of the last 20 cycles | 60.5 ps | 51.5 ps |
| final error | −22.2 ps | −25.7 ps |
| settling_error_pct | 6.51 | 0.70 |
| settling run CPU | 760.3 s | 439.2 s |

Two earlier runs of the same pair side by side on one machine, without the detector seed, took 608.3 and 322.2 s, and the pair at slow 889.8 and 582.7 s, so the stand-in cuts a third to a half of the run. With the tdc on transistors vctrl still rises from 0.8362 to 0.8422 V in the first 2 ns while up and dn stay below 20 mV (a 5 ns cut at tt with the detector's nets saved, development run). The pump's switches stay off, so the charge comes from elsewhere, and its source was not found. It appears in the runs whose operating point ends in true gmin stepping (every run with the tdc on transistors, the transistor run too, where vctrl rises by 4.7 mV in 3 ns) and not in those that end in dynamic gmin stepping (the settling run with the stand-in). Initial conditions on the tdc's nets from a run of the tdc alone made the operating point slower still (over 270 s against 161 s in a 3 ns cut at tt, stopped). The start puts the loop 44 ps nearer. The undershoot scales with the first error (1.05 against 1.047), and the last 20 cycles differ by up to 9 ps, less than single cycles move when the step cap is halved (below). settling_error_pct differs by 5.8 points, because the run with the tdc on transistors crosses a tenth of its first error 10 ns earlier after its different start.

## Transistor run in lock

The transistor run's control voltage is corrected on the mean divided period. Each run of the divided seed lasts eleven cycles at its control voltage and takes the mean of the eight whole periods after its first steady edge (mean_period). The bench measures that mean at the preset vctrl, moves the control voltage by one step of the fitted gain (corrections), and measures it again in the run that also gives the running state from which the whole loop starts. It prints the last mean's distance from 20 ns (transistor_period_error_ps). The steps stop early when a mean lies within 2 ps of 20 ns (PERIOD_TOLERANCE). A first form repeated the step until the mean lay within 2 ps, which took two steps at fast in the CI run of commit 63f6a51 and brought that run's loop bench to 1537 s of wall time against its 30-minute cap, so the bench takes one step (CORRECTIONS in benches/loop.py), since the double step had come from the single period (below). correction_ok needs, besides a charge of the error's sign in every cycle about the null of charge against error and a positive slope, a null within the specification's 120 ps static phase error. The bench prints the null (transistor_null_ps), the number of steps (transistor_corrections), the last mean's distance from 20 ns, the mean period at the preset and at the last step (transistor_preset_period_ns, transistor_start_period_ns) and the largest counted error (transistor_errors_largest_ps).

Single periods of the divided seed scatter by about ±8 ps from cycle to cycle at a held control voltage (development runs of the loop bench at each corner on this tree). The one period that the bench used to correct on was thus a poor measure of the mean, and a correction from it could land at about twice the asked step or at none. The means of eight periods in the same runs were these.

| corner | mean at the preset vctrl | after one step | after two steps | CPU a step |
|---|---|---|---|---|
| tt | 19.9874 ns | 20.0014 ns | | |
| slow | 19.9642 ns | 20.0011 ns | | |
| fast | 19.9883 ns | 20.0025 ns | 20.0002 ns | 70 to 76 s, and 8 to 11 s for the state |

## Time step

The loop bench's runs cap the step at 100 ps with the ring on transistors and at 50 ps with the stand-in oscillator. `make loop-step` repeats both runs at tt with half of each cap. The lock figure is judged on the largest error of the last 20 cycles against ±100 ps, so its margin was 84 ps and a tenth of it 8.4 ps.

| figure at tt | largest step | half of it |
|---|---|---|
| locked, settling run | 1 | 1 |
| largest error of the last 20 cycles, settling run | 15.8 ps | 18.2 ps |
| final error, settling run | 15.2 ps | 15.0 ps |
| inside ±100 ps from, settling run | 174 ns | 154 ns |
| count_ok, correction_ok, transistor run | 1, 1 | 1, 1 |
| error at the start and after ten cycles, transistor run | 93.6 and 36.3 ps | 96.7 and 37.6 ps |
| smallest charge of a cycle beyond 20 ps, transistor run | 0.22 fC | 0.36 fC |
| supply power, transistor run | 7.584 mW | 7.583 mW |

The largest error of the last 20 cycles moved by 2.4 ps, inside a tenth of its margin, and every flag held. Single cycles moved more. In the settling run the error of one cycle differed by up to 24 ps during the undershoot and by up to 9.5 ps in the last 20 cycles, and in the transistor run by up to 17 ps, so the time at which the error first stays inside ±100 ps moved by one reference cycle. The bench uses single-cycle errors only through the lock window and the sign of each cycle's charge, both of which held. The runs are those of the loop bench at tt with the tt columns of the README and the benches settling_half_step and cycles_half_step of benches/long.toml.

### Step check of the 50 cycle run

The settling run of 50 cycles at fast ran again with half of its 50 ps cap (`python3 benches/loop.py --skip-transistor --step-divisor 2`, development run at fast, signoff sim through a configuration that includes signoff/nunta.toml). Fast is the corner where the run's margin on the lock window is smallest.

| figure at fast | 50 ps cap | 25 ps cap | change | a tenth of the margin |
|---|---|---|---|---|
| locked | 1 | 1 | | |
| largest error of the last 20 cycles | 69.1 ps | 78.0 ps | 8.9 ps | 3.1 ps, of 30.9 ps to ±100 ps |
| settling_error_pct | 12.17 | 16.21 | 4.04 points | 0.78 points, of 7.83 to 20% |
| tenth of the first error reached, settling run | 139.68 ns | 134.86 ns | 4.82 ns | |
| tenth of the first error reached, model | 156.67 ns | 156.72 ns | 0.05 ns | |
| first and final error | 917.0 and −31.9 ps | 914.2 and −15.7 ps | | |
| undershoot | −129.5 ps | −123.7 ps | | |
| inside ±100 ps from | 514 ns | 534 ns | one cycle | |
| settling run CPU | 615.7 s | 988.3 s | | |

Both figures moved by more than a tenth of their margins, so the settling run at fast is not converged at its 50 ps cap, and its locked and settling_error_pct do not count at fast until a smaller cap is shown converged. Single cycles moved by up to 21.2 ps, and by up to 16.1 ps in the last 20. The check at tt above, on the 60 cycle run of an earlier tree, had held. A run at a quarter of the cap, which would show whether 25 ps is converged, was not made.

The check ran again at fast on the run with the tdc stand-in and the detector seed, at the cap, at half of it and at a quarter of it (development runs, signoff sim through a configuration that includes signoff/nunta.toml, `python3 benches/loop.py --skip-transistor --step-divisor 1, 2 and 4`).

| figure at fast, tdc stand-in | 50 ps cap | 25 ps cap | 12.5 ps cap |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| largest error of the last 20 cycles | 76.0 ps | 77.0 ps | 90.9 ps |
| settling_error_pct | 10.95 | 13.67 | 2.30 |
| tenth of the first error reached, settling run | 141.00 ns | 137.87 ns | 152.99 ns |
| errors of the 6th to 8th cycles | 281.8, 171.0, 95.4 ps | 279.9, 165.8, 82.5 ps | 338.2, 225.5, 135.4 ps |
| undershoot | −138.5 ps | −139.2 ps | −127.5 ps |
| final error | −26.2 ps | −30.8 ps | −40.2 ps |
| settling run CPU | 482.9 s | 693.0 s | 1101.1 s |

The 25 ps run agreed with the 50 ps run on the lock figure but the 12.5 ps run did not. It pulled the error in more slowly through the cycles in which the amplifier saturates, by up to 58 ps a cycle, and its last 20 cycles came within 9.1 ps of the window. The step cap is coarse against the amplifier's fast cells (56.55 ps at slow and less at the other corners), which the amplifier bench runs at a 10 ps cap. So the settling run at fast is not converged at any of the three caps, its locked and settling_error_pct at fast do not count, and a 12.5 ps cap alone would take 1101 s, past the 15 minutes of one run on the plan's scale.

### Step check on the extraction

The settling run ran again with the amplifier as its merged extraction, at fast with caps of 25, 12.5 and 6.25 ps and at tt with caps of 50 and 25 ps (development runs, signoff sim through a configuration outside signoff/ that includes signoff/nunta.toml and gives the bench as `python3 benches/loop.py --skip-transistor --step-divisor N`, N = 2, 4 and 8 at fast and 1 and 2 at tt). A figure's margin is its distance from the lock window's 100 ps, or from settling_error_pct's 20%, and the move allowed is a tenth of the smaller margin of the pair. The fast run at 12.5 ps lost its agreement figure to a model parameter file of another form, and its settling_error_pct comes from the same model phase step rerun on the 25 ps run's agreement fit, which reproduces that run's own figure to the printed digit.

| figure at fast, extraction | 25 ps cap | 12.5 ps cap | 6.25 ps cap |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| first and final error | 916.7 and −41.6 ps | 915.2 and −34.8 ps | 917.4 and −42.4 ps |
| undershoot | −137.2 ps | −135.6 ps | −149.4 ps |
| inside ±100 ps from | 514 ns | 574 ns | 614 ns |
| largest error of the last 20 cycles | 72.9 ps | 90.8 ps | 97.8 ps |
| tenth of the first error reached, settling run and model | 121.79 and 152.24 ns | 135.43 and 151.98 ns | 152.83 and 151.98 ns |
| settling_error_pct | 25.00 | 12.22 | 0.55 |
| settling_final_fit_ps, settling_tail_tau_ns | −11.0 ps, 418 ns | −2.4 ps, 413 ns | −34.4 ps, 190 ns |
| settling run CPU, time points | 854 s, 42,705 | 1686 s, 80,909 | 3051 s, 161,209 |

| figure at tt, extraction | 50 ps cap | 25 ps cap | change | allowed |
|---|---|---|---|---|
| locked | 1 | 1 | | |
| first and final error | 983.9 and −39.2 ps | 980.6 and −38.9 ps | | |
| undershoot | −124.9 ps | −123.1 ps | 1.9 ps | 2.3 ps |
| inside ±100 ps from | 414 ns | 474 ns | three cycles | |
| largest error of the last 20 cycles | 75.9 ps | 68.0 ps | 7.9 ps | 2.4 ps |
| settling_error_pct | 6.49 | 6.55 | 0.06 points | 1.35 points |
| settling_final_fit_ps, settling_tail_tau_ns | no decided fit (time constant at the search's end) | −38.3 ps, 157 ns | | |
| settling run CPU, time points | 593 s, 24,529 | 886 s, 41,380 | | |

Attempts and their results:

| attempt | corner | form | result |
|---|---|---|---|
| 1 | fast | whole-run cap 25 and 12.5 ps | the last 20 cycles moved by 17.9 ps against 0.9 ps allowed, settling_error_pct by 12.8 points, single cycles by up to 67 ps |
| 2 | fast | whole-run cap 12.5 and 6.25 ps | the last 20 cycles moved by 7.0 ps against 0.2 ps allowed, settling_error_pct by 11.7 points, single cycles by up to 84 ps |
| 3 | fast | fine step in a window about each edge pair | measured on a small deck only, not run in the loop (below) |
| 1 | tt | whole-run cap 50 and 25 ps | settling_error_pct and the undershoot held, the last 20 cycles moved by 7.9 ps against 2.4 ps allowed |

With the schematic amplifier's three caps above, fast has five caps on record and no pair that holds. Each halving pulls the error in more slowly through the cycles in which the amplifier saturates and leaves the last 20 cycles nearer the window: at 6.25 ps the largest of them is 97.8 ps, 2.2 ps inside, and the undershoot −149.4 ps. So the lock at fast has not been shown with margin at any step. The cost doubles with each halving, 3051 s at 6.25 ps against about 700 s of CPU for one run on the plan's scale.

A fine step only in a window about each edge pair (from 1.5 ns before the reference edge to 9 ns after it, past the amplifier's output edges 4 to 7 ns after its inputs) was tried in two forms on a small deck of a sine into an RC with three such windows in 60 ns (ngspice 45 on this machine). A dummy PWL source with a corner every 25 ps made ngspice restart its step at a tenth of the spacing after each corner, so steps in the window ran from 1 to 13 ps and averaged 5.6 ps, four solutions a spacing. An XSPICE triangle clock (model triangle) whose rate a PWL control raises to one cycle a fine step in the window sets temporary breakpoints, which cap the step at 10 ps without the restart, but ngspice first tries the longer step, backs up to the breakpoint and solves again, so the deck took 7,529 solutions for 4,418 points and 15,262 iterations, against 12,012 iterations for a 10 ps cap over the whole run. With the window about half of each period, neither form is cheaper than the cap over the whole run. benches/loop.py keeps the triangle clock (fine_clock, option --fine-step) for a later check, and the bench does not use it.

Slow was not run. tt fails its check at the 50 ps cap on the last 20 cycles and was not run at 12.5 ps. STEP_CHECKED in benches/loop.py lists the corners at which the check held, none so far, and the bench prints neither locked nor settling_error_pct elsewhere, so lock_typical, lock_corners and model_agreement fail at every corner until a step is shown converged.

## Tail of the settling run

The error still drifts in the run's last cycles, since R·C1 of the filter (about 590 ns, 30 reference cycles) sets a slow tail. The bench fits the errors from the cycle after the undershoot, and inside ±100 ps for good, to the run's end (at least 10 cycles) with final + a·exp(−k·T/τ), a search over τ from a quarter period to ten times the fitted length with a linear solve for final and a (measure.exponential_tail). A fit whose τ lies at either end of the search, a tail that does not change or one whose fitted decay is not above its rms residual prints no figure. It prints settling_final_fit_ps, settling_tail_tau_ns, settling_tail_residual_ps and settling_tail_cycles, and the same fit of the model's phase step at that corner as model_final_fit_ps, model_tail_tau_ns and model_tail_residual_ps.

The fit on 50 cycles does not reach the true final value. On the model's stored phase steps of 100 cycles (tests/cases/loop_model_tt.txt, loop_model_slow.txt, loop_model_fast.txt) the fit on the first 50 cycles reads final values of 30.3, 14.2 and 14.4 ps at tt, slow and fast, and on all 100 cycles 3.7, 1.4 and 6.6 ps, because the tail still holds the loop's second-order recovery from the undershoot. The settling run's fits move with the step as its other figures do (fast: −11.0, −2.4 and −34.4 ps at 25, 12.5 and 6.25 ps, τ 418, 413 and 190 ns, residuals 3 to 4 ps; the model's fit on the same runs' starts 18.5 to 21.6 ps and 430 to 447 ns), and at tt the 50 ps run's fit is undecided. The figures are printed beside the rows and judge nothing.

## Failures

### Bias off at the operating point

The first runs of the loop bench with the amplifier on transistors did not lock within 1.5 µs at any corner. The phase error stayed between 860 and 1100 ps for some 50 reference cycles at tt although every cycle carried an up pulse of about 3.6 ns, and the ten transistor cycles drifted from 97 to 310 ps with the pump charge of the wrong sign. A 340 ns copy of the settling run with the detector, pump and amplifier nodes saved showed the cause. ibias started at 0.085 V instead of 0.59 V, the pump's source and sink gates were far from their bias, and vctrl rose by about 0.4 mV a nanosecond during an up pulse against 2.4 mV a nanosecond in swap7. With the larger circuit the operating point solver fell back to gmin stepping and found the beta multiplier's zero-current state. Its start-up circuit raises ibias only slowly against the 4.5 pF of gates on the net (0.085 to 0.13 V in 74 ns), so the pump ran starved for about a microsecond. A nodeset on ibias did not change the solution. The fix in the bench is an initial condition of 0.59 V on ibias, which holds the bias on through the operating point and then leaves it free. A chip starts its loop only after the bias has come up, so the preset is part of the loop bench's preset state like vctrl. The slow start-up itself stays on the open list. The ibias preset was later replaced by the seeded operating point of the next section but one.

### PFD closed the loop in the wrong state

With the PFD on transistors (swap4, first attempt) the loop did not lock in 2.5 µs and ended 112 ps off. The operating point left the dn flip-flop set, so the first reference edge reset the detector instead of starting an up pulse, and the detector paired each reference edge with the wrong divided edge for many cycles. The cause is that the kit flip-flops have no defined state at the operating point. The fix is a clear input on the PFD, which holds both reset pins low through the last reset gate while the sequencer's clear is high. The loop bench holds clear for the first nanosecond. With it swap4 locked in 434 ns.

### The monitor TDC dominated the simulation time

The first TDC sampled its taps with 50 kit flip-flops, 1200 of its 1342 devices. A 24 ns window of the loop took 53 s of CPU with it and 12.6 s with a capacitive stand-in in its place, so a settling run with the amplifier and TDC on transistors ran out of its 30 minute limit. The fix is the TDC's own true single-phase-clock samplers (doc/notes/pfdtdc.md).

### The divider's first cycle outran the edge search

The first run with the TDC and the transistor divider stopped before the loop closed, with one divided edge at 21.25 ns in a search window that ended at 34 ns. The transistor divider's first cycle depends on its operating point and can be long, and the bench looked for two divided edges within 1.6 reference periods. The search now runs 2.6 periods and takes the first two edges after its start.

### Solver settings

ngspice caps the time step at the print step unless a maximum is given, so the transistor runs were held at 20 ps. A 40 ns window of the loop with the TDC and divider on transistors took 127 s with that cap and device bypass off, 108 s with bypass on, and 82 s with bypass on and a 100 ps cap (2146 and 1362 time points). The runs from swap7 on use bypass and a cap of 100 ps when the oscillator is on transistors, 50 ps otherwise.

The operating point of the whole loop took most of each short run. In the CI run of commit 656ca27 at tt it took 758 s of the preset run's 944 s of analysis and 492 s of the transistor run's 1190 s, because the direct Newton attempt fails before gmin stepping finds the point. A copy of that run's edge deck cut to 1 ns found its operating point in 466 s as written and in 279 s with option noopiter, which goes straight to gmin stepping, and the two points agree on all 1561 nodes to the printed digits. The settling, preset, edge and transistor runs use noopiter.

### Tuning scan too short at the slow corner

The loop bench stopped at the slow corner in its band scan, with three ring edges in a segment. At slow the lowest band runs at 0.544 GHz at 0.85 V, and the 10 ns segments left 7 ns after settling, too few for the four edges the scan needs. The segments are now 16 ns.

### Pump bias still settling in the transistor run

With ibias preset the settling run locked at tt, but the ten transistor cycles did not correct their error (100 ps at the start, 249 ps after ten cycles, two cycles with charge against the error). The preset brought ibias to its running level but not the rest of the bias block or the pump. The pump's source gate started at 0.760 V and its sink gate at 0.951 V against 0.787 V and 0.540 V running, vctrl swung from 0.858 to 0.870 V in the first 35 ns, and in the settling run ibias sagged from 0.595 to 0.533 V near 420 ns while the bias block's converter loop settled. The per-cycle charge was also taken from the filter's plate areas alone, so the relaxation of that start through R read as charge against the error.

The fix has three parts. The loop bench first finds the operating point of the bias, pump, filter and oscillator alone at the preset codes, with vctrl held at its preset by a source (benches/loop.py, seed). That smaller circuit lands on the running state of the beta multiplier, and the bench refuses it otherwise. Its block-level nets (every net of bias, pump and filter, the oscillator's bias nets and the nets between them) become initial conditions of the whole loop, which then starts with the bias and pump settled. The same run gives the whole capacitance that the pump charges, from the imaginary admittance at vctrl at 1 kHz (both capacitors) and 50 MHz (the pole side alone), and each cycle's charge is counted on those two values. The ring's divided period is measured once at the preset vctrl and vctrl is corrected by one step of the fitted gain before the ten cycles start.

### Pre-run period taken with the pump pulling

The runs that place the reference against the divided clock hold the reference low. The detector then saw a divided edge with no reference edge, raised dn and kept it high, and the pump discharged vctrl through the following period. This lengthened the measured period, most at the slow corner, where it read 21.07 ns and stopped the bench. The detector is now held clear through those runs, and the slow corner's preset period is 20.05 ns.

### Amplifier edges at the start put the detector one edge out of step

With the amplifier in its replica form the transistor run at tt did not correct its error (loop bench through a configuration that includes signoff/nunta.toml). It started at −126 ps instead of +100 ps and ended at −6.4 ns, with 37 to 65 fC of up charge in every cycle. A copy of the deck that saved the amplifier's nets over the first 62 ns showed the cause. The whole loop's operating point leaves the amplifier's flags, chains and outputs near mid-supply, and they settle by firing spurious edges for about 5 ns. One spurious ta_ref edge came at 0.93 ns, just after the detector's clear was released at 1 ns minus its ramp. Up then stayed high until the first real ta_div edge, and from there on the detector paired each ta_ref edge with the next cycle's ta_div edge, so up was high for about 17.6 ns of every 20 ns. The settling run at tt showed the same start (first error 688 ps where 964 ps was placed, then an overshoot to −279 ps). The two-path amplifier had settled within the first nanosecond, which hid the hazard.

The detector's clear is now released at 12 ns, after the amplifier has settled and before the first real edge can leave it (the earliest is about 16.5 ns, at fast). The fast corner's runs had started cleanly and kept their figures.

With the later release the CI run of commit 656ca27 started both runs cleanly at tt and slow (settling runs from 933 and 961 ps, transistor runs from +90 and +108 ps), but loop_correction still failed there. In each transistor run the first cycle's charge had the wrong sign (−0.09 fC at +90 ps at tt, −0.94 fC at +108 ps at slow), and at slow one later cycle near +29 ps did too, close to the amplifier's input offset of 30.9 ps at slow (amplifier bench). The amplifier's first edge pair after its start is known to come out differently from the later ones (the model's fit discards it), and a loop with a static offset corrects about its lock point, not about zero. The CI run's tt figures show that the first cycle carried no pulse at all: its charge, −0.094 fC, is the pump's offset of −4.5 nA over one period (model fit at tt).

The transistor run now places one warm-up reference cycle before the ten that it counts, as the amplifier bench and the fit discard their first edge pair. The loop rests where the amplified difference and the pump's offset cancel, so each cycle's sign is judged about the null of a least-squares line of the run's own charge against its error, the line's slope must be positive, and cycles within 20 ps of the null are not judged. The null itself is bounded by the static phase error row of the offset bench, not here. On the CI run's cycles after the first, the null reads 5.8 ps at tt, 30.9 ps at slow and −8.1 ps at fast, and every cycle beyond 20 ps of it has the right sign. The loop bench at slow on commit 5217467, with the warm-up cycle, printed correction_ok 1 with the null at 26.1 ps and a slope of 0.0168 fC/ps, its first counted cycle at +92.9 ps carrying +0.757 fC. The CI run of commit 754766f met loop_correction at tt, slow and fast, with nulls of 5.8, 26.1 and −7.2 ps. At tt the corrected vctrl left the divided period at 19.984 ns against 20.018 ns before the correction, about twice the step that the fitted gain asked for and 16 ps short, so the counted errors drift from +65 to −115 ps while the pump pulls them back. At slow the period moved from 19.975 to 20.010 ns, 35 ps against 25 ps asked, and at fast it stayed at 19.996 ns for a step of 0.3 mV. The cause of the larger step has not been found.

### Amplifier state from a run of its own

A first form of the detector seed also settled the amplifier and the tdc alone, with the reference low and the divided clock held, and started the whole loop from their state. In the settling run at tt the amplifier then let the first divided edge through without its output (the stand-in's divided clock starts high and the seed had held it low), up stayed high for 24 ns, and with the level matched the loop ended 7.5 ns off after 21 cycles (development runs at tt). The amplifier's state after a held input is not the state it has after its own start, so the seed now holds the detector alone. Initial conditions on the tdc alone made the whole loop's operating point slower, not faster, so the tdc is not seeded either.

## Start without an operating point

The transistor run spends about a third of its CPU on the whole loop's operating point. A scratch copy of the loop bench tried once at each corner a start without it, `tran ... uic` with the seeds' node voltages as initial conditions (the bias, pump, filter and oscillator bias from their seed, the ring, divider and output buffer from the divided seed's running state, the detector from its seed, vctrl and the zero node at the corrected vctrl). Plain uic stopped at 0.2 ps with a time step too small at tt, since vdd and the nets that the control sources set started at 0 V. The form that ran also starts vdd and each control net at its source's value. The amplifier and the tdc have no seed and start at 0 V. Each pair ran on this machine through a configuration that includes signoff/nunta.toml, without the settling run (development runs, signoff sim at one corner a run, the amplifier's merged extraction).

| figure | tt, present | tt, uic | slow, present | slow, uic | fast, present | fast, uic |
|---|---|---|---|---|---|---|
| count_ok, correction_ok | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| first and last counted error | 62.1 and −44.7 ps | 109.5 and −47.4 ps | 69.8 and −61.9 ps | 129.0 and −64.2 ps | 66.9 and −57.6 ps | 102.7 and −60.1 ps |
| largest counted error | 62.1 ps | 109.5 ps | 69.8 ps | 133.4 ps | 66.9 ps | 102.7 ps |
| null of charge against error, and its slope | −8.7 ps, 0.0280 fC/ps | −2.9 ps, 0.0239 fC/ps | 2.1 ps, 0.0177 fC/ps | −4.0 ps, 0.0242 fC/ps | −17.8 ps, 0.0230 fC/ps | −20.3 ps, 0.0219 fC/ps |
| supply power | 8.462 mW | 8.463 mW | 6.916 mW | 6.922 mW | 10.779 mW | 10.780 mW |
| transistor run CPU | 716.4 s, 228 s of it the operating point | 517.5 s | 567.4 s | 409.4 s | 675.5 s | 533.8 s |

The uic start saves 21 to 28% of the transistor run's CPU and keeps both rows, the power and the null within a tenth of their margins. It does not match the present start, since its first counted error lies 36 to 59 ps further out at every corner, against a tenth of the 120 ps static phase error, and the slope moves by up to 37%. At tt the present start raises vctrl from 0.8354 to 0.8401 V in the first 3 ns, the rise described in the section "Stand-in tdc and seeds", while the uic start does not show it and lets vctrl fall by 2.8 mV through the warm-up cycle instead, as the amplifier and tdc settle from 0 V. The uic form also fails the rule that a transistor run starts settled, because the amplifier and tdc start from no operating point at all. The bench keeps its present start.
