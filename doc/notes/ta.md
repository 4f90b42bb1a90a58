# Time amplifier

The time amplifier (ta) sits between the reference and divider inputs and the PFD and TDC. In amplify mode it multiplies the time difference between the rising edges of div_in and ref_in by a nominal gain of 6 and keeps its sign. In pass-through mode it passes both edges with unity gain. It follows the dual-delay inverter chain of "A Time Amplifier Assisted FDC and DTC Linearization for Digital Fractional-N PLLs", Chapter 1, Section III.B, in the replica form of "NUNTA architecture", section "Time amplifier", which cancels the chain's N·τs offset with a reference chain of the same cells.

## Design

Each input enters through its own receiver (ta_receiver), two inverters with a strong first nfet so that the slow reference ramp is met early. The receivers and their loads are identical. Each receiver clocks an edge flag (ta_flag), a dynamic set-reset stage that is set by the rising edge and armed again while its input is low. The mode latch hangs on the reference receiver, and a dummy latch loads the divided receiver the same way.

A cell (ta_cell) is one always-on stacked inverter in parallel with five switched stacked inverters of the same size. The unit stack is 0.5 µm nfets and 1 µm pfets at minimum length, with the input device at the output and the second device at the rail. In the always-on stack the second devices are tied on, and in the switched stacks they take the switch nets (slow on the pfets, slow_b on the nfets). The five switched stacks are drawn as five fingers of the unit width, so the fast drive is six units against one and the gain A = τs/τf is a device count.

Each chain (ta_chain) is a true and a complement chain of 24 cells. Cross-connected res_high_po resistors of about 6 kΩ join each true cell output to the complement output one stage earlier, which has the same polarity, and the other way round, as in the dissertation's Figure 7(a). The first pair carries no resistor. The first 12 cells and the last 12 cells take separate switch ports.

Each flag drives a start cell pair, a fast cell on the flag and one on its complement. The reference start cells drive the reference chain, whose first k = 12 cells are held fast and whose last 12 are held slow. Its 12th node pair drives the switch buffers, ta_switch from the true node onto slow and ta_switch_b from the complement node onto slow_b. Each buffer is four tapered inverters with a minimum first stage, and each net carries the 48 enables of its polarity in the divided chain (240 fingers). The divided start cells drive replicas of the two buffers, whose outputs start the divided chain pair. Each replica output carries a copy of its switch net's load (ta_load, ta_load_b, one device of 240 fingers with the gate on the net), and each replica input carries one held-slow cell input, as the 12th reference node carries the 13th cell. The switch nets in turn carry one cell input each, as the replicas carry the divided chain's first cells. Every cell of the divided chain takes the switch nets.

Both chain ends go through a fast end cell pair (xend_ref, xend_div), like the k-th cell. The reference end cells drive a third copy of the two buffers, with the same load as the switch nets, onto ref_out and ref_out_b. The divided end cells drive the divided output and the clear stage directly and carry a buffer input each (ta_input_load), and the reference end cells carry the selector and clear inputs as dummies, so both ends see the same load.

With Δ the divided arrival minus the reference arrival, the divided edge has crossed k − Δ/τf cells when the switch nets reach the divided chain. The remaining N − k + Δ/τf cells run at τs, so the outputs differ by A·Δ. The start cells, the k cells, the buffer delay d, the slow half and N all cancel, because d reaches the divided output through the replica and the reference output through the third copy. The linear range runs from −(N − k)·τf to k·τf. Outside it the divided edge leaves its chain before the switch or enters it after, and the difference grows at unity slope with the correct sign.

The clear stage (ta_clear) waits for ref_out_b and the divided end, clears both flags, and the chains reset. The divided chain returns to fast when the reference chain's reset edge passes its 12th node. Two multiplexers (ta_select) give ref_out and the divided end in amplify mode and the flags in pass-through mode, through the same gates in both modes. The mode is latched from through while the reference input is low.

The block holds 110 cells (880 transistors), 168 other transistors and 92 resistors.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref_in | input | reference edge, one receiver inverter (1.26/0.42 µm) |
| div_in | input | divided edge, the same receiver |
| through | input | 1 selects pass-through, taken while ref_in is low |
| ta_ref | output | amplified reference edge, 2.5/5 µm driver |
| ta_div | output | amplified divided edge, 2.5/5 µm driver |

## Offset terms

What does not cancel is the mismatch of the three buffer copies, the receivers, and two switch-edge terms. The cells slow before the switch nets reach mid-supply, because the enable devices lose current over the whole edge. The divided chain's first cell is driven by a replica's edge, while the reference chain's first cell is driven by a start cell. benches/ta_cell.sp (`make amplifier-cell`, slow corner) measures both on three divided chains, each entered through a start cell and a replica as in the block. One takes real switch nets from a fast cell and the two buffers, and the other two take ideal 1 ps steps 20 ps before and after the real nets' mid-supply crossing. The real chain's output, interpolated between the two ideal ones, gives the point at which the cells actually slow. A reference chain's start cells and first half give the first cell term. The switch lands 13.2 to 14.0 fast cells into the divided chain, at three times a third of a cell apart.

| figure, slow corner | value | run |
|---|---|---|
| fast cell delay τf, divided chain | 56.55 ps | amplifier cell run, slow |
| slow to fast cell ratio, cells 14 to 22 against 4 to 10 | 5.90 to 6.06 | amplifier cell run, slow |
| switch term, effective slow-down point against the nets' mid-supply crossing | −20.5 to −21.5 ps | amplifier cell run, slow |
| the same, as input difference at which the outputs meet, (A − 1)/A of it | −17.1 to −17.9 ps | amplifier cell run, slow |
| first divided cell behind a replica against the first reference cell behind a start cell | −2.68 ps | amplifier cell run, slow |
| the same, as input difference at which the outputs meet | +2.68 ps | amplifier cell run, slow |
| sum of the two switch-edge terms at the input | −14.4 to −15.2 ps | amplifier cell run, slow |
| mid-supply crossings of slow against slow_b | 52.6 ps later | amplifier cell run, slow |
| CPU time | 548 s | amplifier cell run, slow, one thread |

The run uses reltol 1e-4 and a 2 ps maximum step. A copy at a 1 ps step moved every term by less than 0.01 ps (1066 s of CPU).

A negative figure at the input means the outputs meet with the divided edge early. Together the two terms come to 14.4 to 15.2 ps, about 3 ps more than the 12 ps that the static phase error budget of "NUNTA architecture" (section "Budgets") gives them at slow. The pfet net slow crosses mid-supply 52.6 ps after slow_b, because the pfet enable load is twice the nfet one and the pull-up is the slower edge. The replicas carry the same skew into the chain inputs, so it cancels between the paths, but it smears the switch over about one fast cell.

## Testbench

benches/amplifier.sp drives ref_in from a pulse source through 50 Ω with 0.5 ns edges into a 1 pF pad, and div_in through the divider's two-inverter output stage (1.5/4.5 µm) with 2 fF of counter clock pin. The outputs carry the PFD and a copy of the TDC's input stage (a minimum inverter into one of twice its size), with 10 fF of pump gate on each PFD output. The wire loads are cw_ref_in 15 fF, cw_div_in 21 fF, cw_through 15 fF, cw_ta_ref and cw_ta_div 9 fF and 6 fF on each PFD output.

A first 5 ns transient measures the first edge pair at the pins, and the deck moves every divided edge by the difference from its programmed −300 ps (alterparam shift, then reset), so the sweeps are centred on zero at every corner. The second transient runs 19 cycles of the 20 ns reference period in 380 ns, one reference edge a cycle, with the divided edge stepping against it through the difference of the pulse periods. No cycle is shorter than the reference period, because the extracted amplifier at slow needs about 14 ns after an edge to be armed again.

| train | cycles | programmed input difference | reason |
|---|---|---|---|
| start | 1 + 1 | −300 ps, then −2 ns | warm-up, then the negative end of saturation |
| grid | 14 | −260 to +260 ps in 40 ps | the span from −20 to +20 ps gives the gain, and the spans between neighbours the range |
| pass | 2 | −40 and +40 ps, in pass-through | pass-through gain and offset |
| positive | 1 | +2 ns | the positive end of saturation |

The warm-up cycle is needed, since its output lies 132 ps off the grid's line at slow and 29 ps at fast on the extraction, while the first grid point lies on it. The +2 ns cycle comes last, because at slow the extracted amplifier is not ready again 20 ns after a +2 ns edge (see the results), and the run stops 17 ns after its reference pulse starts, which holds its outputs (14.4 ns after the reference edge at slow on the extraction). The deck switches to pass-through and back while the reference is low, 3 ns before the reference edge.

benches/amplifier.py measures every difference at the pins (vdd/2, rising), splits the cycles by count and checks every measured input against its programmed one to within 5 ps, or the post fails. gain is the slope between the grid points at −20 and +20 ps. linear_range_ps is the input half-range over which every 40 ps span between neighbouring grid points keeps its slope within 10% of that gain. A side reaches the inner end of its first failing span, or its last grid point, so the figure reads at most about 260 ps. saturation_ok needs the output sign to follow the input at every amplified point from 200 ps to 2 ns, which are the grid's 220 and 260 ps and the 2 ns points on each side. offset_ps and delay_ns are read at zero input on the lines through the ±20 ps points, and input_offset_ps is −offset_ps / gain. pass_gain and pass_offset_ps are the line through the two pass points. The deck prints ta_power_uw, the supply power over the grid's two cycles at −20 and +20 ps, one edge pair every 20 ns.

## Solver step

The step was chosen once on a short copy of the bench at tt: five cycles of 14 ns with inputs 100 ps apart, the first a warm-up. The table gives the output slopes over the three 100 ps spans and the gain through the three middle points.

| reltol | maximum step | span slopes | gain, −127 to +73 ps | output at zero | CPU |
|---|---|---|---|---|---|
| 1e-3 | 20 ps | 5.457, 5.463, 5.289 | 5.460 | −138.1 ps | 177 s |
| 1e-3 | 10 ps | 5.486, 5.506, 5.505 | 5.496 | −157.3 ps | 321 s |
| 1e-3 | 5 ps | 5.500, 5.519, 5.507 | 5.510 | −158.9 ps | 508 s |
| 1e-4 | 100 ps | 5.443, 5.592, 5.545 | 5.518 | −158.7 ps | 223 s |
| 1e-4 | 40 ps | 5.457, 5.544, 5.518 | 5.501 | −159.1 ps | 230 s |
| 1e-4 | 20 ps | 5.531, 5.536, 5.465 | 5.534 | −159.6 ps | 273 s |
| 1e-4 | 10 ps | 5.486, 5.521, 5.486 | 5.504 | −158.9 ps | 327 s |

Halving the step from 10 to 5 ps at reltol 1e-3 moves the gain by 0.25% and each span slope by at most 0.35%, and reltol 1e-4 at 10 ps agrees with it to 0.35%. The bench uses reltol 1e-3 and a 10 ps maximum step. At 20 ps the last span moves by 3.9% and the output at zero by 19 ps. The whole bench was then rerun once at tt with a 5 ps maximum step, on the deck of the CI run of commit 754766f in plain ngspice with the kit's compatibility mode (ngbehavior=hsa). Against that CI run at 10 ps, the gain moved from 5.503 to 5.519 (0.30%), the linear range from 259.34 to 259.15 ps, every 40 ps span slope over the fine and mid sweeps by at most 0.66%, and the output offset from −103.9 to −105.4 ps. Both moves are far under a tenth of the rows' margins (0.04 of gain and 5.9 ps of range). A first try of that rerun started ngspice without the compatibility mode and read a gain of 3.74, so a copy of a deck must carry the same .spiceinit as the bench. The CPU times are from a shared machine.

The bench as cut to 19 cycles of 20 ns reads its gain from two points, so the check was taken again on it, at fast on the merged extraction, the corner with the least gain margin (`signoff sim` of the bench and of a copy with a 5 ps maximum step, development configuration with the extraction). Halving the step moved the gain from 5.2427 to 5.2523, a move of 0.0096 against a tenth of the 0.143 margin to 5.1, and the linear range from 259.84 to 259.94 ps. saturation_ok stayed 1, and the 40 ps span slopes moved by at most 0.069. The 10 ps step stands.

Two cheaper settings failed on an earlier 21-cycle plan of the cut bench (the same grid, with saturation points at ±1 ns as well), at fast on the extraction. A 20 ps maximum step read a gain of 5.1833 against 5.2427 at 10 ps, a move of 0.059. Device bypass (option bypass=1) saved 11 to 14% of the CPU, and after warm-up its figures agreed with the run without it (gain 5.2441 against 5.2427, and 5.2542 at 5 ps), but its operating point at fast was false. div_in started at 0.86 V with its driver's input at 0 and both outputs at mid-supply, so the warm-up cycle lost its output edge and the post failed. The bench does not use bypass.

## Results

The figures come from development runs of the bench at reltol 1e-3 and a 10 ps maximum step, one corner a run (`signoff sim` of the amplifier bench). The schematic runs use signoff/nunta.toml, and the extracted runs a development configuration that includes it and gives the amplifier its layout and merged extraction.

| figure | tt, schematic | slow, schematic | fast, schematic | slow, extracted | fast, extracted |
|---|---|---|---|---|---|
| gain, grid points at ±20 ps | 5.505 | 5.930 | 5.235 | 5.849 | 5.243 |
| linear_range_ps | 260.0 | 260.0 | 259.9 | 259.9 | 259.8 |
| gain over each 40 ps span from −260 to +260 ps | 5.48 to 5.52 | 5.88 to 5.93 | 5.17 to 5.35 | 5.72 to 5.86 | 5.18 to 5.28 |
| saturation_ok | 1 | 1 | 1 | 1 | 1 |
| offset_ps | −104.5 | −184.1 | −17.4 | −451.4 | −152.9 |
| input_offset_ps | 19.0 | 31.0 | 3.3 | 77.2 | 29.2 |
| delay_ns | 3.71 | 5.06 | 2.84 | 6.73 | 3.91 |
| pass_gain | 1.004 | 1.001 | 1.003 | 1.002 | 0.996 |
| pass_offset_ps | −25.4 | −35.4 | −10.3 | −37.5 | −13.7 |
| output at −2 ns | −4.09 ns | −4.95 ns | −3.54 ns | −5.95 ns | −4.14 ns |
| output at +2 ns | 4.77 ns | 6.20 ns | 4.01 ns | 7.40 ns | 4.63 ns |
| divided path delay at −2 ns (24 fast cells) | 1.67 ns | 2.20 ns | 1.31 ns | 3.01 ns | 1.84 ns |
| divided path delay at +2 ns (24 slow cells) | 6.53 ns | 9.35 ns | 4.86 ns | 12.36 ns | 6.62 ns |
| ta_power_uw, one edge pair every 20 ns | 795 | 762 | 854 | 1026 | 1174 |
| CPU time, one thread | 342 s | 428 s | 373 s | 390 s | 501 s, loaded |

The CPU times are from a shared machine, where one deck's CPU seconds vary by up to a third from run to run. The extracted run at slow took 390 s with the machine nearly idle and 514 s when loaded, and the schematic run at slow 428 s idle and 441 s loaded, each pair with the same figures. A settling run of the loop bench at slow took 726 s on the same machine, so the extracted run at slow comes to about 484 s on the plan's scale, at the 8 minutes meant for it rather than under. The transient takes about 38,500 time points, one every 10 ps throughout, so the cost follows the simulated time.

The linear range reads the end of the grid at every corner and on the extraction, and no 40 ps span leaves 2.3% of the gain at zero, so the range itself lies beyond 260 ps. The drawn bench, which fits nine points from −20 to +20 ps, gave 5.850 at slow and 5.240 at fast on the extraction and 5.247 at fast on the schematic, within 0.012 of the two-point gain here. The gain follows the corner through the averaging resistors, whose sheet resistance is low at the fast corner and high at the slow one, so they pull hardest where the gain is lowest. On the schematic the output offset comes mostly from the receivers and the edge-rate difference, as the pass-through offset shows. Leaving pass-through for amplify moves the input difference at which the outputs meet by −6.3 ps at tt, −4.3 ps at slow and −6.9 ps at fast on the schematic, and by +39.7 ps at slow and +15.4 ps at fast on the extraction.

Taking the 24 fast cells (1.36 ns at 56.55 ps) from the divided path at −2 ns leaves 0.84 ns of receiver, flag, start cell, replica, end cell and selector at slow on the schematic, so the divided chain held slow takes about 8.5 ns there.

At slow on the extraction the amplifier is not ready again 20 ns after a +2 ns input, while the schematic is. In an earlier plan of the bench, a +1 ns cycle that followed a +2 ns cycle read an output of 3.63 ns, against 5.86 ns when it followed a +260 ps cycle (a five-cycle development run at slow on the extraction), and its reference path took 7.26 ns against 6.96 ns. With −2 ns after +2 ns, the divided edge came 16 ns after the previous one and 3.6 ns after the previous divided output, and it was lost. ta_div rose only in the next cycle, 22.8 ns after div_in, and that cycle lost its ta_ref edge. On the schematic the +1 ns cycle after +2 ns read 5.21 ns, on the saturated line. The bench therefore puts +2 ns last. A steady +2 ns error in the loop brings the next divided edge 7.6 ns after the previous divided output at slow on the extraction, 1 ns later than in the +1 ns case, and that case has not been simulated.

## Drawn amplifier

The layout and its failures are in doc/notes/ta_layout.md. The drawn bench (benches/drawn.sp) holds the amplifier alone with the amplifier bench's sources, the PFD and the TDC's input stages as loads, and the same wire loads. It runs two warm-up cycles and nine more with the divided edge at −20 to +20 ps in 5 ps steps, one every 20 ns reference period, and fits the gain over them. `signoff run signoff/ta.toml` on commit fd26145, on the extracted netlist with parallel fingers merged, gave these figures.

| figure | tt | slow | fast |
|---|---|---|---|
| gain, drawn | 5.479 | 5.850 | 5.240 |
| gain, amplifier bench on the schematic (above) | 5.50 | 5.94 | 5.27 |
| output offset, drawn | −288.2 ps | −451.1 ps | −152.9 ps |
| output offset, amplifier bench on the schematic | −103.9 ps | −183.5 ps | −17.7 ps |
| delay at zero input, drawn | 5.04 ns | 6.73 ns | 3.91 ns |
| delay at zero input, schematic | 3.71 ns | 5.06 ns | 2.84 ns |

The schematic run of the drawn bench at tt gave 5.504, the amplifier bench's figure. Wiring adds about 35% to every cell's delay (58.5 against 43.1 ps a fast cell and 338 against 247 ps a slow one at tt, from a run of the drawn bench's first two cycles that saved the chain nodes), so the gain, a ratio of delays, moves by less than 2%. The offset at the input grows from 19 to 53 ps at tt and from 31 to 77 ps at slow. Its cause is not settled. In the chain-node run, on the first floorplan, the switch buffer took 329 ps from the reference middle to its output against 295 ps through the replica, a 34 ps difference that keeps the divided chain fast for longer. The switch buffer drives 141 fF of rail wiring and the replica 38 fF. The offset bench, not built yet, is to judge the offset. At slow the extracted amplifier needs about 14 ns from one reference edge to being armed for the next. With 12 ns cycles the drawn bench at slow saw only every other reference edge pass, so it runs at the 20 ns reference period.

The step check ran once at fast, the corner with the least margin. A copy of the drawn bench with a 5 ps largest step (`signoff sim` of that copy at fast, merged extraction) gave 5.2485 against 5.2399 at 10 ps, a move of 0.0086 against a tenth of the 0.140 margin to 5.1, so the 10 ps step stands.

### The extraction in the loop's benches

A development configuration that gave the amplifier its layout and merged extraction in signoff/nunta.toml ran the amplifier and loop benches at tt once (`signoff sim` of each bench at tt). The amplifier bench met its rows: gain 5.465, linear range 259.4 ps, saturation 1, input offset 52.6 ps against 18.9 ps on the schematic, delay 5.04 ns, 1084 µW against 793 µW, in 52 minutes of CPU. The loop bench locked (lock_typical and lock_corners 1, loop_count 1, 8.29 mW), but missed loop_correction, with a null of 305.8 ps in the transistor run, and model_agreement, at 130.7 %. So signoff/nunta.toml still simulates the schematic amplifier. The offset must come down first, through equal loads on the switch buffer and its replica. The amplifier bench and the model's amplifier fit now run at the 20 ns reference period, and the monitor bench's 14 ns cycles must move to it too.

## Attempts at the linear range

| attempt | form | ta_linear_range | run |
|---|---|---|---|
| 1 | the dissertation's single chain | no figure recorded | |
| 2 | two paths, each chain started by its own flag's enable net and slowed by the other's | 48.6 ps at tt, 41.7 at slow, 43.5 at fast | amplifier bench, sign-off run, schematic |
| 3 | the replica form described here | at least 259.3 ps at tt, 259.6 at slow, 259.9 at fast (the end of the sweep) | amplifier bench, see the results |

The two-path form failed because the start of one path's chain and the other path's cut fall near the same time at zero input, so the edge rates and thresholds of the start and the cut bent the gain at the lock point (5.19 near zero, up to 8.1 at ±100 ps at tt). Its fast drive was a stacked tri-state beside a single unit inverter, whose ratio followed the corner (4.87 fast, 5.19 tt, 5.46 slow). Its bench, at reltol 1e-3 and a 20 ps maximum step, moved the gain by 5.8% against reltol 1e-4 and a 10 ps step. Earlier failures of that form were a shared brake net in place of the enable nets, enable buffers too weak for their load (gain 2.3 to 2.6), enable and enable_b aligned (3.3 at zero, 8.8 at 60 ps), a bench of 397 cycles that overran its time, a 100 ps maximum step that scattered the outputs by several ps, and a post that failed on solver scatter and on the slow corner's driver delay.

## Design failures

| failure | cause | fix |
|---|---|---|
| The first netlist of the replica form did not simulate: "could not find a valid modelname" on the switched stacks. | The unit was 0.42/0.84 µm and the five switched stacks were one device of w = 2.1 µm with nf = 5. The kit bins by finger width, and 2.1/5 falls just under the 0.42 µm bin edge in floating point. | The unit is 0.5/1 µm, whose fingers sit inside a bin. |
| With the enable devices at the output and the input devices at the rail, the slow to fast ratio of a 16-cell chain without resistors was 3.5 at tt, against 6.05 and 5.82 (rising and falling) with the input devices at the output. | An off enable at the output cuts the switched stacks' input devices and middle nodes from the output, so a slow cell carries less load and presents less Miller capacitance to its driver than a fast one. | The input device sits at the output and the enable at the rail, in the always-on stack too. |
| The averaging resistors lower the ratio: the short bench gives 5.5 at tt, against 6.05 in the bare chain. | Each resistor feeds a node from the other chain's node one cell earlier, which helps a slow cell more than a fast one. | Kept, since 5.5 lies inside 5.1 to 6.9; the ratio is measured at every corner (results above). |
| The divided chain held slow takes about 8.5 ns at slow (amplifier bench, slow), over the 8 ns that the 20 ns period allows it. | 24 slow cells at about 6 τf reach 8 ns at τf = 55.6 ps, and the cells run at 56.55 ps at slow. Held slow from the start, the cells take about 355 ps each, 5% more than the slow cells of the cell run just after the switch. | Not fixed in this revision. A faster cell (less pfet width or shorter resistors) would shorten it. |
| The post failed at tt and slow with "a slope needs at least 3 points, the span holds 2". | The mid points sit on a 20 ps grid, and the solver scatters the measured inputs by up to about a picosecond, so a 40 ps span sometimes held only two of them. The post's test had used exact inputs. | measure.gain_and_range takes each span with 5 ps of room on both sides. The post's tests now scatter their inputs. |
| At −40 °C with tt and ss devices no reference edge passes the amplifier (the model bench's fit at −40 °C). | In each edge flag the arm node is pulled up by two stacked 0.84/0.15 pfets against the keeper xarm_hold_n, 0.42/1. The keeper's current rises at cold while the pfets' falls, and arm stalls at about 0.66 V at tt and 0.52 V at ss, below the keeper inverter's threshold, so neither flag is ever armed. The output rises seen at −40 °C were glitches at power-up, before the first reference edge. A DC point of the flag alone with arm forced between 0.3 and 0.75 V gives a net pull-up of at least −1.4 µA at tt −40 °C, −7.3 µA at ss −40 °C and +5.5 µA at ff −40 °C, against +20.4 µA at tt 27 °C. | The keeper is 0.42/4. A scratch copy of the amplifier with the keeper at 0.42/4 armed within 190 ps of clear at tt −40 °C, passed every cycle at tt, ss and ff −40 °C in a copy of the fit's amplifier run, and left the 27 °C output differences unchanged to 0.1 ps. Its net pull-up is at least +27.9 µA at ss −40 °C. With the keeper in the block, the model bench (signoff sim of a development configuration at tt) finished the fits at −40 °C and 125 °C and both temperature-trim cases. Trimmed at −40 °C and measured at 125 °C the crossover ran from 1.532 to 1.605 MHz with 1.029 dB of peaking, and trimmed at 125 °C and measured at −40 °C it ran from 2.161 to 2.308 MHz with 0.845 dB. The amplifier gain was 5.307 at −40 °C and 5.712 at 125 °C. The model bench (signoff sim of a development configuration at slow) finished them too, with 1.566 to 1.646 MHz and 0.842 dB trimmed cold and measured hot, 2.233 to 2.478 MHz and 0.689 dB trimmed hot and measured cold, and a gain of 5.572 at −40 °C and 5.837 at 125 °C, which is the slow corner's own temperature. At the corner itself both runs gave the figures of the loop model note's section "After the sequencer fix" to the printed digits. At tt the crossover ran from 1.846 to 1.953 MHz with 0.933 dB of peaking, a lock time of 19.04 µs and 8.65 ps of jitter, and at slow from 1.929 to 2.195 MHz with 0.717 dB, 19.34 µs and 9.08 ps. The amplifier bench in its 19 cycle form has since run with the keeper at tt, slow and fast (Results). |
| The cell run's first version printed no terms ("RHS invalid"). | A vector made before reset does not survive it. | The buffer delay is carried across reset as a control variable. |
