Design review
=============

The plan was read by reviewers who had only the specification and the plan, and each finding below was worked through with the plan's own numbers before it was accepted. R1 to R12 come from the first reading, S1 to S3 from a second reading of the plan and the specification, F1 to F6 from a reading of the first closed loop on transistors, its netlists and its bench runs, T1 and T2 from a reading of the amplifier's replica form before it was built, D1 to D8 from a reading of the drawn amplifier, its extraction, the loop bench's methods and the bench times, D9 to D11 from a reading of CI's time and a first pass of the logic through the stock flow, G1 to G10 from a reading of the drawn amplifier in the loop, its settling traces and the time plan, and H1 from the amplifier's recovery case at slow. No finding eased a limit. The last column says whether the test or run that covers the finding exists in this repository now.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 15 5

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - exists
   * - R1
     - The gain count on the divided clock already scales as 1/N, so a pump code of K·N/Δcount left the bandwidth proportional to N (×0.8 at N = 16, ×1.2 at N = 24).
     - bandwidth rows
     - Count the gain with the divider forced to ÷16 and set code = ⌊K·N/Δcount⌋.
     - model bench at every N, logic bench trims at N = 16 and 24
     - yes
   * - R2
     - Bandwidth was not defined and the budget was centred on 2 MHz. The nominal loop crossed over at 1.94 MHz while its closed-loop −3 dB point was 2.81 MHz.
     - bandwidth_high
     - Bandwidth is the open-loop crossover with the −3 dB point printed beside it. The target is 1.91 MHz, the geometric centre of the window, with a ±0.342 stack.
     - model bench, rows bandwidth_low and bandwidth_high
     - yes
   * - R3
     - With a receiver on ref_in alone, its delay and its dependence on the reference edge rate are not divided by A. Two inverters at the slow corner take 120 ps against 68 ps of budget.
     - static phase error
     - Identical receivers and loads on ref_in and div_in, and 30 ps of budget for the edge-rate difference.
     - offset bench, reference through 50 Ω with 0.5 ns edges into 1 pF
     - no
   * - R4
     - The whole transistor loop was planned at 1.5 µs in 25 minutes. Edges every few tens of picoseconds force sub-20 ps steps, close to an hour a corner, and 1.5 µs leaves few cycles to show that lock holds.
     - lock rows by time-out
     - Time the whole loop once. Above 25 minutes a corner, CI uses the settling run with a fitted oscillator and divider plus ten transistor cycles started in lock, and the whole loop is the 2.5 µs target ``make loop-full``.
     - loop bench and ``make loop-full``
     - yes
   * - R5
     - The oscillator's jitter line integrated open-loop phase noise above 2 MHz. Through the real high-pass at 1.3 MHz and 125 °C it is 7.8 ps, 10.6 ps with a 1 MHz flicker corner.
     - jitter with strong flicker
     - Budget the oscillator at the slow corner and the lowest bandwidth with L(1 MHz) ≤ −95 dBc/Hz including flicker, and give the ring 6 mW.
     - model bench jitter_ps with flicker from .noise
     - yes
   * - R6
     - The filter was precharged from the vtrim_mid tap, which sources only I_b. 28 pF at 10 to 20 µA takes 1.2 to 2.4 µs, so the first band decisions saw vtune 0.3 to 0.4 V low.
     - cold start
     - The pump's unity-gain buffer drives vctrl to vtrim_mid while hold is set, and band search waits 2 µs, a third longer than the bias start-up at slow.
     - pump bench hold settling, logic bench cold start
     - yes
   * - R7
     - Taps hung I_b·R from a rail, so vtrim_mid moved from 0.85 V to about 1.2 V hot and 0.6 V cold, and a band passed by a fixed 15 % test could need vtune of 1.61 V at N = 24.
     - lock at the temperature ends
     - vtrim_mid from a buffered divider of vdd with the taps around it, the neighbouring band counted and the nearer kept, and a reach test on the two gain counts.
     - bias bench over temperature, tuning and model benches at slow and fast, logic bench band-edge case
     - yes
   * - R8
     - Rewriting N from 16 to 24, or a large drift, left the loop in a band it could not reach, restarting acquisition forever with cal_fail clear.
     - lock
     - Accepted writes of N or an override restart band search, acquisition times out after 4 µs into band search and trim, and a second failure sets cal_fail.
     - logic bench cases for a rewrite while locked and an unreachable target
     - yes
   * - R9
     - Chain inputs fed from replicas of the enable buffer leave a mismatch δ that gives gain 2A−1 or 1 for \|Δ\| < δ, which moves the crossover anywhere from 0.46 to 3.4 MHz at the lock point.
     - linear range, bandwidth, lock
     - One buffered enable net per flag drives its own chain input and the other path's tri-states. A chain starts at its first cell's threshold and the other path is cut at the enable devices' threshold, so enable_b leads enable by about 33 ps to balance the true and complement chains (doc/notes/ta.md).
     - amplifier bench, grid of 40 ps spans through zero, and the drawn bench in 10 ps steps from −20 to +20 ps
     - yes
   * - R10
     - The zero follows R·C1, 27 % low at the fast corner. Trimmed to 1.3 MHz there, the phase margin was 58° and the peaking 2.5 dB.
     - margin, stretch peaking row
     - R ≈ 18 kΩ, C1 ≈ 33 pF and C2 ≈ 1 pF give 64 to 70° and at most 1.54 dB over corners and trim spread.
     - model bench peaking_db at every corner and N
     - yes
   * - R11
     - The idle-branch buffer with standard-Vt pairs could not follow vctrl from 0.55 to 0.83 V cold. A 0.28 V idle error dumps about 5.6 fC a cycle, 108 to 267 ps of static phase error.
     - static phase error
     - Complementary nfet_01v8_lvt and pfet_01v8_lvt input pairs.
     - pump bench buffer error over the window, offset bench at vctrl 0.45 and 1.25 V
     - pump bench only
   * - R12
     - No bench loaded the amplifier with both the detector and the TDC, so gain, linearity and offset were judged on a lighter, symmetric load.
     - margin
     - The amplifier and offset benches carry the TDC's input stage, and the monitor bench carries the detector.
     - amplifier bench
     - yes
   * - S1
     - The frequency monitor subtracts two readings of a 10-bit counter taken 1024 reference cycles apart. In lock the count is 1024, which wraps to 0, and a stopped divided clock also reads 0. The TDC is sampled by the lagging output, which never comes, so it keeps an in-range code. locked stays high, loss_of_lock stays low and the pump drives vctrl to the rail.
     - loss of lock undetected
     - Sum the counter's per-cycle differences in a 12-bit accumulator in the reference domain, so that a stopped clock reads −1024, and treat a missing lagging edge as out of range.
     - logic bench stopped-clock case
     - yes
   * - S2
     - The acquisition and track tests were given in picoseconds, but the logic sees TDC taps of about 19 ps fast and 60 ps slow. A threshold of 4 codes chosen at typical is 75 ps at the fast corner, where pass-through leaves the pump's offsets undivided by A (about 102 ps at the TDC), so a fast part times out twice and sets cal_fail.
     - cold start at the fast corner
     - Thresholds are set in TDC codes from the fast corner's tap delay and the largest static error that each mode can carry, the track test is judged about the code's running mean, and acquisition is run in the model at the fast corner with the full undivided pump offset.
     - model fast-corner acquisition case, logic bench thresholds
     - partly, the model's fast-corner acquisition case runs, and the thresholds still come from a 19 ps tap (D8)
   * - S3
     - The trim runs once and the pump code then stays fixed. With the beta multiplier's current in both the trim span and the pump unit current, I·R rises 2.03 times from −40 to 125 °C, so a bandwidth trimmed cold reaches about 3.4 MHz hot (limit 2.8 MHz) and one trimmed hot falls to about 1 MHz cold (limit 1.3 MHz).
     - bandwidth over temperature
     - The pump unit current and the trim-tap current both come from a supply-divider voltage across res_high_po, so the trim span is a resistor ratio times a fraction of vdd. The beta multiplier biases the amplifiers only.
     - bias bench span over temperature, model runs trimmed at one temperature end and measured at the other
     - yes
   * - F1
     - The ten transistor cycles did not start in lock. At tt the preset vctrl left the divided period at 20.02 to 20.04 ns, so the error grew from 100 to 258 ps, while the operating point had the beta multiplier off and the pump's gates far from their running values. The charge counted from the capacitors' plate areas read the start's relaxation through R as charge against the error.
     - loop_correction, lock_corners
     - The bias, pump, filter and oscillator bias start from their operating point alone at the preset codes. vctrl is corrected by one step of the fitted gain from the divided period measured at the preset, with the detector held clear. Each cycle's charge is counted on the capacitance at vctrl and at the zero node measured by a small-signal run of the same blocks. The ten counted cycles follow one warm-up cycle, and each cycle's sign is judged about the null of the run's own charge against error.
     - loop bench at tt, slow and fast
     - yes
   * - F2
     - In the two-path amplifier the start of one path's chain and the other path's cut fall near the same time at zero input, so edge rates and thresholds bend the gain exactly where the loop locks (5.19 near zero, up to 8.1 at ±100 ps, a linear range of 48.6 ps at tt).
     - ta_linear_range, bandwidth margin
     - The replica form. A reference chain of 24 cells, its first 12 fast, switches the divided chain from fast to slow through a switch buffer, so at lock the divided edge sits in the middle of its chain where every cell is alike.
     - amplifier bench, grid of 40 ps spans through zero, at tt, slow and fast
     - yes
   * - F3
     - The fast drive was a stacked tri-state beside a single unit inverter, and their ratio followed the corner (4.87 fast, 5.19 tt, 5.46 slow).
     - ta_gain at fast
     - A cell is one always-on stacked inverter beside five switched ones of the same size, so the ratio is a device count.
     - amplifier bench at tt, slow and fast
     - yes
   * - F4
     - The amplifier's gain moved by 5.8% between reltol 1e-3 with a 20 ps step and reltol 1e-4 with a 10 ps step, more than the gain row's margin.
     - figures not trustworthy
     - The step at which halving it moves the gain, the span slopes and the linear range by less than 1% was found once (10 ps at reltol 1e-3) and is recorded in the amplifier's note. The run time is held by the sweep plan.
     - amplifier bench note, step and reltol table, and the whole bench at tt rerun at a 5 ps step (gain 0.30%, linear range 0.19 ps)
     - yes
   * - F5
     - The deck, simulate and transient helpers lived in the loop bench, and the tuning post had its own table reader, while the model, spur, offset and monitor benches were still to come.
     - copies to come
     - One module of bench helpers, benches/spice.py, holds the deck, run, transient, log and table helpers, and the loop, tuning, model and noise scripts import it.
     - tests/test_spice.py
     - yes
   * - F6
     - Each band spans about ±30% of its centre and Kvco/f is 0.62 per volt at 1 GHz, so the tune path and starver mirrors move the frequency at full gain and their flicker reaches the output.
     - jitter
     - The jitter estimate carries the tune path's devices from .noise. It found the nbias and sum mirrors dominant (30.3 ps at tt), and the mirrors moved to lvt devices with more gate area, which brought the estimate under 10 ps at every corner without narrowing the bands.
     - model bench jitter_ps with its sources, noise budget note
     - yes
   * - T1
     - In the replica form as first revised, the switch buffer's delay reached only the divided output, so the outputs differed by A·Δ + d and the loop locked 20 to 33 ps off at the slow corner, enough with the edge-rate term to break the static phase error stack.
     - static_phase_error at slow
     - A third copy of the switch buffer with the same load behind the reference chain, the replica driven by a cell like the reference chain's 12th, and the divided chain's end loaded by the same input stage. The two switch-edge terms are measured in a cell-level run at slow.
     - amplifier bench offset, amplifier cell run at slow; the offset bench is not built yet
     - partly
   * - T2
     - With 20 cells and the switch at the 10th, k·τf is 292 ps at the fast corner and the gain bends where the switch meets the first cells from about +194 ps, so the ±200 ps range held by a few picoseconds.
     - ta_linear_range at fast
     - 24 cells with the switch at the 12th, k·τf about 350 ps at fast.
     - amplifier bench at fast
     - yes
   * - D1
     - The transistor run's corrected period came out at twice the asked step at tt, and its counted errors drifted outside ±100 ps, while a null fitted from its own ten cycles had no bound.
     - loop_correction
     - The divided period is the mean of eight whole periods of the divided seed, and correction_ok also needs the null of charge against error within the 120 ps static phase error. Single periods scatter by about ±8 ps at a held vctrl, which explains the double step, so one step on the mean serves, and the bench prints the mean's distance from 20 ns after it.
     - loop bench transistor run at every corner, transistor_null_ps, transistor_period_error_ps and transistor_errors_largest_ps
     - yes
   * - D2
     - The loop bench sets its pump code from round(58 · 400 MHz / Kvco), 33, 37 and 31 at tt, slow and fast, where the logic's trim sets 35, 43 and 31 at N = 20, so at slow the loop runs 14% below the chip's loop gain.
     - lock_corners, model_agreement
     - Not built. The loop bench is to take the band and code that the logic's band search and trim set, from the model bench's fit.
     - loop bench
     - no
   * - D3
     - The three copies of the switch buffer drove different wiring in the first drawing, 141.0 and 152.1 fF on the switch nets against 37.7 and 22.8 fF on the replica outputs and 45.6 and 32.1 fF on the third copy's outputs, so the extracted input offset grew from 18.9 to 52.6 ps at tt.
     - static_phase_error at slow
     - The replica and copy outputs drive 48 load cells each, drawn as the chain cell's switched stacks, with rails and a met2 spur that match the switch nets. The six nets agree within 0.1% in the extraction, and layout/loads.py fails ``make layout`` beyond 5%. The input offsets that the amplifier bench reads on the extraction are in the README.
     - layout/loads.py in every build of the layout, amplifier bench on the extraction at every corner; the offset bench is not built yet
     - partly
   * - D4
     - Clear waited for both chain ends, and the divided chain held slow takes 8.5 ns at slow on the schematic and about 11 ns on the extraction, so a reference edge after a divided lag of a few nanoseconds was lost.
     - acquisition, detector pairing
     - Each flag clears on its own side. The reference side clears six cells after its end and switches its chain's second half fast while it clears, so it is armed again well inside the period, and the divided side no longer holds it. The drawn bench sweeps the divided edge through the whole reference period in both modes (row ta_full_period).
     - drawn bench on the extraction at every corner, both modes
     - yes
   * - D5
     - model_agreement compares one crossing of a +1 ns step, where the amplifier is saturated, so it compares mostly how model and transistors slew.
     - model_agreement
     - Not built. Three steps (+1 ns, −1 ns and one inside the linear range) are to be compared on their whole error traces.
     - loop bench
     - no
   * - D6
     - The jitter was estimated at the corner's own trim only, while a part trimmed at one temperature end and run at the other has a lower crossover and more mirror flicker inside the loop.
     - jitter
     - The model bench estimates the jitter at N = 20 at the lowest crossover among the corner's own trim and the trims at the other temperature ends, each on the corner's own parameters.
     - model bench jitter_ps with jitter_own_trim_ps and each trim's crossover
     - yes
   * - D7
     - The amplifier bench took 45 to 52 minutes of CPU a corner, and CI took 84 of its 120 minutes before the extraction and the monitor joined it.
     - CI time-out
     - The amplifier bench is cut to 19 cycles of the 20 ns period, with the step check rerun on the cut plan at fast on the extraction. Every bench's CPU minutes stand in the time plan (doc/notes/ci.md), which is over its total and is listed in signoff/pending.
     - amplifier bench, time plan, CI wall time in the README
     - partly
   * - D8
     - The logic's windows in TDC codes were set from a 19 ps tap, while the TDC bench measures 27.3, 34.8 and 45.7 ps at fast, tt and slow, and a cycle in which the amplifier passes no edge leaves the TDC holding its last code.
     - lock detect, acquisition
     - Not built. The windows are to be derived again from the measured taps, and a cycle without a new sample counted as out of range.
     - logic bench
     - no
   * - D9
     - CI's time is set by the machine and by long runs. The same commit's configuration took 31 minutes on one machine and about twice that on a slower one, the amplifier bench took 24 minutes a corner, every settling run lasted 1.2 µs whatever its corner needed, and the specification still to be built brought the total to about 450 CPU minutes.
     - CI time-out
     - A time plan scaled to the speed of the machine by the settling run at slow, runs set by counts, caps of at most 30 minutes, faults on short benches and the two configurations side by side.
     - time plan in doc/notes/ci.md and the CI wall time; the plan is over its total and stands in signoff/pending as ci_plan
     - partly
   * - D10
     - The logic missed setup at the slow library by 0.23 ns in a first pass of the stock flow, since the Gray synchroniser's falling-edge flops left the decode and the count's adder half of the period.
     - flow_setup_slow
     - Not built. The falling-edge sample is to be registered on the rising edge before the decode.
     - the flow bench's setup slack at slow, not built
     - no
   * - D11
     - With ref_in the only clock in the constraints, the divided-clock counter's registers were unclocked and 29 endpoints unconstrained.
     - div domain untimed
     - Not built. A second clock on div, with the crossing declared through the Gray synchroniser.
     - the flow bench's slack and unconstrained endpoints, not built
     - no
   * - G1
     - The settling run at fast was not shown converged at any step cap, no cap was tried on the extraction, and lock_corners and model_agreement were judged met at fast on the 50 ps cap.
     - lock_corners, model_agreement
     - A step check of the settling run on the extraction at fast (25, 12.5 and 6.25 ps) and tt (50 and 25 ps), and a fine step in a window of each cycle tried on a small deck. Neither corner held, so the loop bench prints locked and settling_error_pct at no corner until a converged step is found, and lock_typical, lock_corners and model_agreement stand open in signoff/pending.
     - loop bench step check, doc/notes/loop.md
     - partly
   * - G2
     - saturation_ok read only the grid's ±220 and ±260 ps and ±2 ns, so nothing between 260 ps and 1.25 ns was simulated, and linear_range_ps printed the grid's end as if measured.
     - ta_saturation_sign, ta_linear_range
     - Amplified points at ±500 ps and ±1 ns, all of which saturation_ok needs, and linear_range_ps stated as a lower bound at the grid's end when no span fails.
     - amplifier bench
     - yes
   * - G3
     - The logic changes through on the falling reference edge while the mode latch is transparent, and no bench switched modes that way, so leaving pass-through could hand the detector a divided edge that no input made.
     - acquisition, start of tracking
     - The drawn bench switches through 304 ps after the reference falls, into pass-through and out of it, near lock and at a 2 ns lag. Leaving pass-through gave two edges on each output at slow, so the mode latch now takes the mode only while both sides' flags and clears are low.
     - drawn bench, row ta_full_period
     - yes
   * - G4
     - The model's loop gain had no delay, while the amplifier alone delays 4.1 to 7.2 ns at zero input, so peaking and the crossover were optimistic by about 16° of phase margin at slow.
     - bandwidth_low, bandwidth_high, peaking, jitter
     - The loop gain carries the amplifier's delay at zero input from the fit, the divider's delay and the detector's sampling in its discrete-time form, and the behavioural loop the two delays. The jitter estimate at slow rose to 10.30 ps and stands open in signoff/pending.
     - model bench
     - yes
   * - G5
     - Jitter had 0.16 ps of margin at slow, with the sum and nbias mirrors' flicker the largest sources and no supply term in the budget.
     - jitter
     - Not built. Longer mirror devices and a lower mirror ratio, and a supply-ripple line in the budget.
     - model bench and tuning bench, not built
     - no
   * - G6
     - The pump's match and charge were characterised at code 58 while the trim sets codes 27 to 48, where the fixed switch charges weigh about 1.6 times more.
     - static_phase_error, ref_spur
     - Not built. The offset and spur benches run the pump at the codes that the trim sets.
     - offset and spur benches, not built
     - no
   * - G7
     - The TDC's even and odd taps are sampled by clocks of different delay, and its code widths alternate at slow.
     - monitor_lsb
     - The monitor bench measures the wide codes. It runs in signoff/nunta.toml on the extraction with 20 ns cycles and clusters around codes 42 to 46 of each side and the zero code, and the widest measured code is 14.89 ps at slow, the zero code, with the wide codes of the alternation 14.63 ps (doc/notes/monitor.md). Matched sampling for even and odd taps is not built.
     - monitor bench at every corner
     - partly
   * - G8
     - signoff starts a configuration's runs in the order of its rows, and a trial with the longest rows first made CI slower, because the loop bench's two simulations in each pool slot oversubscribed the cores.
     - CI wall time
     - The core split counts the loop and model benches' two processes a slot in the time plan. No other split was measured, so the present one stays.
     - CI wall time in doc/notes/ci.md
     - partly
   * - G9
     - The settling run still drifted about 1.8 ps a cycle at its end, on the filter's R·C1 tail of about 30 reference cycles, so its last error was not the loop's static error.
     - model_agreement on the tail
     - The settling run prints a final value and time constant fitted to its tail, beside the model's. On 50 cycles the fit is biased by the loop's second-order recovery, so the printed tail judges no row.
     - loop bench
     - partly
   * - G10
     - The logic bench ran on loop parameters fitted on the schematic amplifier, gain 5.49 against 6.00 on the extraction.
     - logic rows
     - model/params/tt.params refitted on the extraction by make model-params, naming its netlist, and the logic bench's nine cases pass on it.
     - logic bench
     - yes
   * - H1
     - Extracted at slow, a −2 ns divided edge 16 ns after +2 ns takes the wrong sign, and −5 ns 10 ns after +5 ns is lost.
     - ta_recovery_slow
     - Not built.
     - not built
     - no
