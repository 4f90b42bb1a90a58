# Time amplifier

The time amplifier (ta) sits between the reference and divider inputs and the PFD and TDC. In amplify mode it multiplies the time difference between the rising edges of div_in and ref_in by a nominal gain of 6 and keeps its sign. In pass-through mode it passes both edges with unity gain. It follows the dual-delay inverter chain of "A Time Amplifier Assisted FDC and DTC Linearization for Digital Fractional-N PLLs", Chapter 1, Section III.B, in the replica form of "NUNTA architecture", section "Time amplifier", which cancels the chain's N·τs offset with a reference chain of the same cells.

## Design

Each input enters through its own receiver (ta_receiver), two inverters with a strong first nfet so that the slow reference ramp is met early. The receivers and their loads are identical. Each receiver clocks an edge flag (ta_flag), a dynamic set-reset stage that is set by the rising edge and armed again while its input is low. Each receiver drives only its flag. The mode latch (ta_latch) takes through only while both sides are idle, so that the selectors never change while an edge or its reset is in either path (section "Mode changes").

A cell (ta_cell) is one always-on stacked inverter in parallel with five switched stacked inverters of the same size. The unit stack is 0.5 µm nfets and 1 µm pfets at minimum length, with the input device at the output and the second device at the rail. In the always-on stack the second devices are tied on, and in the switched stacks they take the switch nets (slow on the pfets, slow_b on the nfets). The five switched stacks are drawn as five fingers of the unit width, so the fast drive is six units against one and the gain A = τs/τf is a device count.

Each chain (ta_chain) is a true and a complement chain of 24 cells. Cross-connected res_high_po resistors of about 6 kΩ join each true cell output to the complement output one stage earlier, which has the same polarity, and the other way round, as in the dissertation's Figure 7(a). The first pair carries no resistor. The first 12 cells and the last 12 cells take separate switch ports.

Each flag drives a start cell pair, a fast cell on the flag and one on its complement. The reference start cells drive the reference chain, whose first k = 12 cells are held fast and whose last 12 are held slow. Its 12th node pair drives the switch buffers, ta_switch from the true node onto slow and ta_switch_b from the complement node onto slow_b. Each buffer is four tapered inverters with a minimum first stage, and each net carries the 48 enables of its polarity in the divided chain (240 fingers). The divided start cells drive replicas of the two buffers, whose outputs start the divided chain pair. Each replica output carries a copy of its switch net's load (ta_load, ta_load_b, one device of 240 fingers with the gate on the net, drawn as 48 cells of the chain cell's switched stacks with rails that match the switch nets), and each replica input carries one held-slow cell input, as the 12th reference node carries the 13th cell. The switch nets in turn carry one cell input each, as the replicas carry the divided chain's first cells. Every cell of the divided chain takes the switch nets.

Both chain ends go through a fast end cell pair (xend_ref, xend_div), like the k-th cell. The reference end cells drive a third copy of the two buffers, with the same load as the switch nets, onto ref_out and ref_out_b. The divided end cells drive the divided output and the clear stage directly and carry a buffer input each (ta_input_load), and the reference end cells carry the selector and clear inputs as dummies, so both ends see the same load.

With Δ the divided arrival minus the reference arrival, the divided edge has crossed k − Δ/τf cells when the switch nets reach the divided chain. The remaining N − k + Δ/τf cells run at τs, so the outputs differ by A·Δ. The start cells, the k cells, the buffer delay d, the slow half and N all cancel, because d reaches the divided output through the replica and the reference output through the third copy. The linear range runs from −(N − k)·τf to k·τf. Outside it the divided edge leaves its chain before the switch or enters it after, and the difference grows at unity slope with the correct sign.

Each flag has its own clear stage (ta_clear), so that neither side waits for the other. The divided clear stage clears the divided flag once the divided end falls and stops when the end returns. The reference clear stage waits for ref_out_b and for ref_out_b again after six cells (the copy's dummy cell and five cells held slow), clears the reference flag, and stops when ref_out_b returns. The wait lets a divided edge within the linear range leave its chain before the reference chain's reset edge passes its 12th node, where the divided chain returns to fast. While the reference side clears, two fast cells (xhold, xhold_b) switch the reference chain's second half to fast, so that the reset passes it in about a sixth of the time and the reference flag is armed well inside the period. Two multiplexers (ta_select) give ref_out and the divided end in amplify mode and the flags in pass-through mode, through the same gates in both modes. The mode latch is held by busy, the OR of ref_busy and div_busy, and each side is busy while its flag or its clear is high. The three OR gates are clear stages (ta_clear), whose clear_b output is the OR of its two inputs. The mode gate of each side loads its flag and its clear alike.

The block holds 117 cells (936 transistors), 192 other transistors and 92 resistors.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref_in | input | reference edge, one receiver inverter (1.26/0.42 µm) |
| div_in | input | divided edge, the same receiver |
| through | input | 1 selects pass-through, taken while both sides are idle |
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

A first 5 ns transient measures the first edge pair at the pins, and the deck moves every divided edge by the difference from its programmed −300 ps (alterparam shift, then reset), so the sweeps are centred on zero at every corner. The second transient runs 23 cycles of the 20 ns reference period in 460 ns, one reference edge a cycle, with the divided edge stepping against it through the difference of the pulse periods. No cycle is shorter than the reference period, because the extracted amplifier at slow needs about 14 ns after an edge to be armed again.

| train | cycles | programmed input difference | reason |
|---|---|---|---|
| start | 1 + 1 | −300 ps, then −2 ns | warm-up, then the negative end of saturation |
| negative knee | 2 | −1 ns, then −500 ps | the output's sign between the grid and the negative end |
| grid | 14 | −260 to +260 ps in 40 ps | the span from −20 to +20 ps gives the gain, and the spans between neighbours the range |
| pass | 2 | −40 and +40 ps, in pass-through | pass-through gain and offset |
| positive knee | 2 | +500 ps, then +1 ns | the output's sign between the grid and the positive end |
| positive | 1 | +2 ns | the positive end of saturation |

The warm-up cycle is needed, since its output lies 132 ps off the grid's line at slow and 29 ps at fast on the extraction, while the first grid point lies on it. The +2 ns cycle comes last, because at slow the extracted amplifier is not ready again 20 ns after a +2 ns edge (see the results), and the run stops 17 ns after its reference pulse starts, which holds its outputs (14.4 ns after the reference edge at slow on the extraction). The positive inputs rise from cycle to cycle after the pass points, so that the divided edge after a large positive input comes 20.5 or 21 ns after it, more than a whole period. The negative knee points follow the −2 ns cycle, since an early divided edge leaves its chain early, and the grid's first point follows them. The deck switches to pass-through and back while the reference is low, 3 ns before the reference edge.

benches/amplifier.py measures every difference at the pins (vdd/2, rising), splits the cycles by count and checks every measured input against its programmed one to within 5 ps, or the post fails. gain is the slope between the grid points at −20 and +20 ps. linear_range_ps is the input half-range over which every 40 ps span between neighbouring grid points keeps its slope within 10% of that gain. A side reaches the inner end of its first failing span, or its last grid point, so the figure reads at most about 260 ps. When no span fails the figure is the grid's end, a lower bound on the amplifier's linear range and not the range itself. saturation_ok needs the output sign to follow the input at every amplified point from 200 ps to 2 ns, which are the grid's 220 and 260 ps, the knee points at 500 ps and 1 ns and the 2 ns points on each side, and the post fails when one of these ten points is missing or lies more than 5 ps from its place. The post prints the output differences at the knee points as output_minus_1000_ps, output_minus_500_ps, output_plus_500_ps and output_plus_1000_ps. offset_ps and delay_ns are read at zero input on the lines through the ±20 ps points, and input_offset_ps is −offset_ps / gain. pass_gain and pass_offset_ps are the line through the two pass points. The deck prints ta_power_uw, the supply power over the grid's two cycles at −20 and +20 ps, one edge pair every 20 ns.

### Knee points

Development runs of the bench at reltol 1e-3 and a 10 ps maximum step (`signoff sim signoff/nunta.toml amplifier`, one corner a run, merged extraction) gave these figures.

| figure | slow | tt | fast |
|---|---|---|---|
| gain | 6.4645 | 6.0042 | 5.5960 |
| linear_range_ps, the grid's end | 259.91 | 259.93 | 259.84 |
| saturation_ok | 1 | 1 | 1 |
| output at −2 ns | −6164.3 ps | −4996.8 ps | −4190.4 ps |
| output at −1 ns | −5165.4 ps | −3996.9 ps | −3190.3 ps |
| output at −500 ps | −3239.9 ps | −2955.2 ps | −2614.5 ps |
| output at +500 ps | 3210.4 ps | 3013.8 ps | 2919.4 ps |
| output at +1 ns | 5502.0 ps | 4127.0 ps | 3193.2 ps |
| output at +2 ns | 5754.5 ps | 4288.6 ps | 3371.4 ps |
| slope from −500 to −260 ps and from +260 to +500 ps | 6.43 and 6.49 | 5.88 and 6.01 | 5.08 and 5.88 |
| analysis time | 755.6 s | 776.5 s | 552.5 s |

Every knee point keeps the input's sign. At slow the ±500 ps points still lie on the gain's line, and the knee lies between 500 ps and 1 ns on both sides at every corner. At fast the span from −500 to −260 ps reads 9% under the gain. The reference path delay stays the same in every amplified cycle to within 3.2 ps at slow, 2.0 ps at tt and 1.3 ps at fast.

The cycle order was checked at slow only, the corner with the slowest recovery. A three-cycle copy of the deck with +1 ns after +260 ps (development run at slow) gave 5502.0 ps, as the bench's +1 ns after +500 ps does to 0.1 ps. The bench in its 19-cycle form, with +2 ns after the +40 ps pass point (development run at slow on the same extraction), gave 5754.5 ps at +2 ns, as the bench's +2 ns after +1 ns does to 0.1 ps, and the same gain, range and offsets to the printed digits. So at slow neither knee cycle disturbs the cycle after it. The 19-cycle form took 439.4 s of analysis there and the 23-cycle form 755.6 s, but the two ran under different loads of this shared machine, and by its simulated time (460 against 380 ns) the bench costs 21% more.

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

The layout and its failures are in doc/notes/ta_layout.md. The drawn bench (benches/drawn.sp) holds the amplifier alone with the amplifier bench's sources, the PFD and the TDC's input stages as loads, and the same wire loads. It runs two warm-up cycles and five more with the divided edge at −20 to +20 ps in 10 ps steps, one every 20 ns reference period, fits the gain over them, and then sweeps the whole period (section "Full period"). The runs of this section had nine gain points in 5 ps steps and no full period. `signoff run signoff/ta.toml` on commit fd26145, on the extracted netlist with parallel fingers merged, gave these figures.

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

A development configuration that gave the amplifier its layout and merged extraction in signoff/nunta.toml ran the amplifier and loop benches at tt once (`signoff sim` of each bench at tt). The amplifier bench met its rows: gain 5.465, linear range 259.4 ps, saturation 1, input offset 52.6 ps against 18.9 ps on the schematic, delay 5.04 ns, 1084 µW against 793 µW, in 52 minutes of CPU. The loop bench locked (lock_typical and lock_corners 1, loop_count 1, 8.29 mW), but missed loop_correction, with a null of 305.8 ps in the transistor run, and model_agreement, at 130.7 %. So signoff/nunta.toml then still simulated the schematic amplifier.

With equal loads, a clear for each side and the gain centred (sections "Full period" and "Design failures"), signoff/nunta.toml gives the amplifier its layout and merged extraction, and the amplifier, loop and model benches simulate it at the 20 ns reference period. Development runs of this revision (`signoff sim` of each bench, one corner a run, 6 to 8 runs on 8 cores) gave these figures on the extraction and, at slow, on the schematic.

| figure | tt, extracted | slow, extracted | fast, extracted | slow, schematic |
|---|---|---|---|---|
| amplifier gain | 6.004 | 6.465 | 5.596 | 6.579 |
| input offset | −2.0 ps | 3.8 ps | −10.0 ps | 4.9 ps |
| pass-through offset | −37.2 ps | −48.7 ps | −21.7 ps | −35.4 ps |
| ta_power_uw | 1269 | 1196 | 1375 | 817 |
| amplifier bench CPU | | 648.9 s | | 548.3 s |
| loop bench, every row | | met | | met |
| settling run, first and final error | | 1005.3 and −29.8 ps | | 960.9 and −42.7 ps |
| transistor run, null of charge against error | | 2.1 ps | | −1.3 ps |
| model_agreement | | 1.30 % | | 6.12 % |
| settling run and transistor thread CPU | | 693.8 s and 787.9 s | | 572.0 s and 723.5 s |
| model bench, amplifier gain and late range in its fit | | 6.444 and 0.815 ns | | 6.445 and 0.525 ns |
| model bench, every row but the stretch jitter | | met, jitter 8.66 ps | | met, jitter 8.66 ps |

The input offset that remains is within 10 ps of zero at every corner, against 18.9 to 30.9 ps for the schematic of the joint clear, and the output offset fell when the reference chain's second half took its enables from driven nets (hold and hold_b) as the divided chain does (attempt 4 in the section "Full period"). The extraction moves it by 1.1 ps at slow. The offset bench, not built yet, is to judge it. The model's fit no longer stops on the late side's range, since the +1.2 ns difference now lies beyond it (0.815 ns against the sane span's 1.08 ns).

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
| Leaving pass-through at the falling reference edge gave an extra edge on each output in both cycles that left it, at −150 ps and at +2 ns (drawn bench at slow on the merged extraction, section "Mode changes"). | The mode latch took through whenever the reference input was low. Half a period after the reference edge the flags were already clear while ref_out and the divided end were still high, because the reset of the chains runs past 10 ns at slow, so both selectors switched from a low input to a high one. | The latch is held while either side's flag or clear is high, through three clear stages used as OR gates, and the dummy latch is gone. Every cycle passed at tt, slow and fast. |
| The drawn amplifier's gain at fast was 5.240, 0.14 above the 5.1 floor (merged extraction), and the nominal is 6. | With six equal units the averaging resistors pull the gain to 5.50 at tt and 5.25 at fast. | Always-on rail devices of 0.21 µm. They gave 6.038, 6.597 and 5.621 at tt, slow and fast on the schematic and 6.018, 6.500 and 5.576 drawn (drawn bench, development runs), with a slow cell at slow 383 against 342 ps. With the joint clear the amplifier bench at slow on that extraction (development configuration) lost the reference edge after its +2 ns input, since the divided chain held slow ran 12% longer and ended after the next reference edge, so they waited for the clear's mend. With a clear for each side (section "Full period", attempt 4 drawn) they gave 6.001, 6.465 and 5.598 drawn, every edge of the full period passed, and the amplifier bench at slow met its rows. |

## Full period

The drawn bench runs on after its gain sweep with one divided edge in each reference cycle, at 8.75, 6.25, 3.75 and 1.25 ns of lag and as early, first in amplify and then in pass-through, with a cycle at +150 ps between them in which through rises, and ends with the mode changes of the section "Mode changes". The points keep 1.25 ns from zero and from half the period, where the sign of the difference is undefined. The lags fall from cycle to cycle, so that every lag is followed by a checked cycle and the divided edges come 17.5 to 37.5 ns apart, as from a divider that runs at most 12.5% fast. The bench is one transient of 28 cycles (562 ns) at the gain sweep's 10 ps step. The runs of this section and of the sections before "Mode changes" had 25 cycles (502 ns), with two unchecked cycles at −8.75 ns between the sweeps in which through rose. Its gain sweep runs two warm-up cycles and five more at −20 to +20 ps in 10 ps steps. The attempts below ran an earlier form with nine gain points in 5 ps steps and 29 cycles, which the time plan cut by four cycles.

benches/drawn.py takes the divided input of a cycle as the one within half a period of its reference edge, and fails when that edge lies more than 0.5 ns from its programmed place. A ta_ref edge belongs to the last reference edge before it and a ta_div edge to the last divided edge before it, so a saturated output difference may exceed half the period. full_period_ok is 1 when each of the 21 checked cycles has one edge on each output and an output difference of the input's sign. Every checked input must lie at least 100 ps from zero, or the post fails. The post also prints the missing and extra edges of each output, the cycles with a wrong sign, lag_recovered_ns (the largest lag of the sweeps whose next cycle passes, with the next cycles of all smaller lags passing too) and early_passed_ns (the largest early divided edge of the sweeps that passes, with all smaller ones), and writes each checked cycle to drawn_cycles.txt beside the waveforms.

### The drawn amplifier

`signoff sim` of the drawn bench on a copy of the merged extraction of commit c3e51aa (development configuration, one corner a run) gave these figures. The gain sweep's figures are those of the section "Drawn amplifier" to the printed digits.

| figure | tt | slow | fast |
|---|---|---|---|
| gain | 5.479 | 5.850 | 5.240 |
| full_period_ok | 0 | 0 | 1 |
| ta_ref missing, extra | 2, 0 | 4, 0 | 0, 0 |
| ta_div missing, extra | 2, 0 | 6, 0 | 0, 0 |
| wrong_sign | 0 | 0 | 0 |
| lag_recovered_ns | 3.75 | 1.25 | 8.75 |
| early_passed_ns | 8.75 | 6.25 | 8.75 |
| user CPU of the whole run | 467 s | 471 s | 475 s |

The failing cycles are the same in amplify and in pass-through. At tt the cycle after 8.75 ns of lag loses its reference edge and the next cycle its divided edge. At slow the cycles after 8.75 and 3.75 ns of lag lose both edges, and the divided edge at −8.75 ns is lost. It comes 11.25 ns after the previous reference edge, and the amplifier is armed again only about 14 ns after a reference edge. The CPU time includes the extraction check and the match. The bench before the full period took 200 s at slow the same way.

The step check ran once at slow on the extraction, the corner with the most failures. A copy of the bench's deck at a 5 ps largest step (the `signoff sim` deck run in ngspice with its .spiceinit, 750 s of CPU) passed and failed the same cycles with the same edge counts, and moved every output difference of the cycle table by at most 1 ps and the gain from 5.8496 to 5.8543. The full period's margins are nanoseconds, so the 10 ps step stands.

### Cause

The joint clear waits for both chain ends and ends when the first end resets. A divided edge that lags by more than the linear range runs through the divided chain held slow, 8.5 ns at slow on the schematic, so clear comes after the next reference edge. The schematic fails too, only less. The `signoff sim` deck of the drawn bench on the schematic at slow, run again in ngspice with the flags' arm nodes and the clear nets saved, gave the reference flag armed 10.46 ns after its edge, and 30.46 ns after it in the cycles with 8.75 ns of lag. 10.46 ns with 35% more delay is 14.1 ns, the figure seen on the extraction.

### Attempts

Each attempt is a scratch copy of the schematic, run through the drawn bench by `signoff sim` of a development configuration without layout keys, one corner a run. The CPU times are user times of whole runs on a shared machine.

| attempt | form | corner | gain | offset_ps | full_period_ok | lag recovered, early passed | user CPU |
|---|---|---|---|---|---|---|---|
| 0 | the schematic as it is | slow | 5.941 | −184.0 | 0, 2 edges of each output missing | 3.75, 8.75 ns | 371 s |
| 1 | each flag clears on its own side, the reference side after its end and four cells | slow | 5.933 | −183.6 | 1 | 8.75, 8.75 ns | 442 s |
| 1 | the same | tt | 5.497 | −104.5 | 1 | 8.75, 8.75 ns | 390 s |
| 1 | the same | fast | 5.241 | −18.0 | 1 | 8.75, 8.75 ns | 398 s |
| 2 | attempt 1, with the reference chain's second half fast while its side clears | slow | 5.936 | −48.9 | 1 | 8.75, 8.75 ns | 422 s |
| 3 | attempt 1, the wait six cells long and the clear ended by the end itself | slow | 5.933 | −183.9 | 1 | 8.75, 8.75 ns | 377 s |
| 3 | the same, on the schematic with the always-on unit at l = 0.21 µm | slow | 6.588 | −177.5 | 1 | 8.75, 8.75 ns | 404 s |
| 3 | the same | fast | 5.613 | −10.9 | 1 | 8.75, 8.75 ns | 411 s |
| 3 | attempt 3 again, its reference clear stage's inputs as in attempt 4 | slow | 5.933 | −183.9 | 1 | 8.75, 8.75 ns | 1663 s |
| 4 | attempt 3, with the reference chain's second half switched fast by clear_ref through two fast cells | slow | 5.935 | −64.9 | 1 | 8.75, 8.75 ns | 1608 s |

In attempt 1 each flag clears on its own side, so a divided edge held in a slow chain no longer holds the reference flag, and the reference flag no longer waits for a divided edge that has not come. The existing clear stage serves each side with one input tied low. The reference side clears through the copy's dummy cell on ref_out_b, which had no load, and three cells held slow, about 1.1 ns at slow. Without a wait the reference reset would reach the switch nets about 1.3 ns after ref_out and speed up a divided edge of about 220 ps or more, which leaves its chain A·Δ after ref_out. Slow cells make the wait track the gain's own delays at every corner and in the extraction.

A copy of the drawn bench with the divided edge programmed at ±200, ±260, ±300, ±400 and ±600 ps (`signoff sim` of a development configuration, schematic) compared the output differences with attempt 0. At slow attempt 1 agreed within 0.3 ps up to ±400 ps and gave 2.738 against 3.440 ns at +602 ps, which puts the point where the reset overtakes the divided edge near 470 ps. At fast it agreed within 0.2 ps up to +252 ps and gave 1.614 against 1.854 ns at +352 ps, near 300 ps. So attempt 1 keeps the gain and the ±260 ps range, but with only about 40 ps to spare at fast.

Attempt 2 arms the reference flag sooner, but it moves the output offset at slow from −184 to −49 ps, since the held-slow half now hangs on buffered nets as the divided chain does. It is not taken, since the offset belongs to the offset bench.

Attempt 3 waits six cells before clearing and stops clearing when ref_out_b returns, through the clear stage's second input, so the wait counts once and ref_out_b keeps its old load. The copy of the drawn bench gave output differences within 0.6 ps of attempt 0 up to +402 ps at slow and within 0.2 ps up to +352 ps at fast. At +602 ps at slow it gave 3.352 against 3.440 ns, and at +552 ps at fast 2.075 against 2.572 ns, which puts the overtaking point near 595 ps at slow and 360 ps at fast, 100 ps beyond the range.

Saved-node runs at slow as above gave these recovery times, each from the deck of the attempt's `signoff sim` run at slow. With 35% more delay, as in the extraction, the reference flag must be armed within the 20 ns period and the divided flag's clear must end within the 17.5 ns between the bench's closest divided edges.

| attempt | reference flag armed after its edge | the same, 35% more delay | divided clear ended after its edge, largest | the same, 35% more delay | left at 35% more delay |
|---|---|---|---|---|---|
| 0 | 10.46 ns, 30.46 ns after a lag of 8.75 ns | 14.1 ns, 41.1 ns | 21.82 ns | 29.5 ns | none |
| 1 | 12.30 ns | 16.6 ns | 9.41 ns | 12.7 ns | 3.4 ns, 4.8 ns |
| 3 | 12.11 ns | 16.3 ns | 10.05 ns | 13.6 ns | 3.7 ns, 3.9 ns |
| 3, always-on unit at l = 0.21 µm | 13.12 ns | 17.7 ns | 10.77 ns | 14.5 ns | 2.3 ns, 3.0 ns |

Attempt 3 is the mend proposed for the amplifier. It keeps the gain, the output offset and the ±260 ps range, with the overtaking point 100 ps beyond the range at fast, and leaves 3.7 ns of the period at slow with 35% more delay. It passed on the schematic with the always-on unit at l = 0.21 µm too, where the slower slow cells leave 2.3 ns at 35% more delay, and the reference side would miss only at 52% more delay than the schematic's. Attempt 3 was not run at tt, and the copy of the bench for the range was not run at tt or with the always-on unit at l = 0.21 µm.

In the layout the clear pair clear and clear_b becomes clear_ref and clear_ref_b to the reference flag and clear_div and clear_div_b to the divided flag, each net with one flag's clear inputs, half its old load. The present clear stage takes ref_out_b and ref_wait_b, and a second ta_clear takes div_end_b with its other input on vss. The copy's dummy cell xcopy_cell_b now drives ref_wait1, and five lone cells held slow, with their enables on the rails as in the reference chain's second half, make ref_wait2 to ref_wait5 and ref_wait_b. Each of these nets carries one cell input, and ref_wait_b the clear stage's second input. The mend adds 50 transistors, no buffer and no switch net load.

For lags beyond the reference path's delay the divided edge now finds its chain fast again, so the output difference no longer grows at unity slope. At slow attempt 3 gave 3.72, 4.14, 4.55 and 5.80 ns for lags of 1.25, 3.75, 6.25 and 8.75 ns in amplify, against 5.45 and 13.02 ns for 1.25 and 8.75 ns in attempt 0, always with the input's sign. A model that saturates at unity slope needs this curve.

### Attempt 1 drawn

Attempt 1 was drawn in a copy of the layout, with the three wait cells held slow after the copy's dummy cell in the centre_ref row, the reference clear stage abutting the last of them and the divided clear stage in the old stage's place. DRC was clean, LVS matched 1174 devices and 7 ports, and the layout fault was still caught. On its extraction (`signoff sim` of the drawn bench, development runs, one corner a run) every edge passed at tt, slow and fast, with lag_recovered_ns 8.75. The gain at tt and fast stayed at 6.02 and 5.57, but at slow it read 6.34, 5.74 and 3.95 on three orders of the clear tracks, against 6.50 without the split. A run of the deck cut to 225 ns at slow with the flag nodes saved gave the cause. The reference clear ends 18.5 to 18.8 ns after its edge, since it lasts until the reset has passed the whole reference chain with its held-slow half, the copy buffer and the wait. The reference arm node then stands at 1.08 to 1.37 V at the next reference edge instead of 1.71 V, so the reference set delay depends on the clear wire's load and drifts from cycle to cycle. The extraction came out about 59% slower than the schematic here, against the 63% at which the schematic run predicted a miss.

Attempt 3 ends the reference clear when ref_out_b returns, which saves the wait's delay at the end of the clear. The reference chain's held-slow half still sets most of the clear's length at slow. Attempt 1 drawn was 59% slower than the schematic there, and attempt 3's 12.11 ns with 59% more delay is 19.3 ns, which leaves the reference flag less than a nanosecond to be armed. Attempt 4 therefore adds attempt 2's remedy to attempt 3: two fast cells on clear_ref drive the reference chain's second half through nets hold and hold_b, slow while the side is armed and fast while it clears. Attempt 4 moves the output offset at slow on the schematic from −183.9 to −64.9 ps, since the reference chain's slow half now takes its enables from driven nets as the divided chain does. The last two rows of the attempts table ran on this machine with the schematic of attempt 3 and of attempt 4, and attempt 3 repeated its earlier figures. Their CPU times are about four times those of the earlier rows for the same deck, on a slower machine.

### Attempt 4 drawn

Attempt 4 is the amplifier of this revision. In the layout the copy's dummy cell moved five pitches left in the centre_ref row, the five wait cells held slow follow it, and the reference clear stage abuts the last of them. The divided clear stage keeps the old stage's place with its reference input on vss. The two hold cells sit in the centre_ref row under the reference chain's 19th and 20th cells, and hold and hold_b rise in met2 to the second half's rails in the complement row, which are joined to the true row's at the chain's end as in the divided chain. clear_ref, clear_ref_b, clear_div and clear_div_b take four met3 tracks across the centre rows. The wiring added to ref_out_b is taken off its met2 spur (82 µm against 101 µm), and the three buffer outputs of each polarity agree within 0.1% (layout/loads.py). DRC and LVS were clean and the area is unchanged.

`signoff sim` of the drawn bench on the merged extraction (development configuration, one corner a run, this revision's layout with the always-on unit at 0.15 µm) gave these figures.

| figure | tt | slow | fast |
|---|---|---|---|
| gain | 5.476 | 5.829 | 5.237 |
| output offset | −16.4 ps | −68.5 ps | +38.0 ps |
| delay at zero input | 5.03 ns | 6.72 ns | 3.91 ns |
| full_period_ok | 1 | 1 | 1 |
| edges missing or extra, wrong signs | 0 | 0 | 0 |
| lag_recovered_ns, early_passed_ns | 8.75, 8.75 | 8.75, 8.75 | 8.75, 8.75 |
| user CPU of the whole run | 2019 s | 2049 s | 2036 s |

Every edge passes at every corner in amplify and in pass-through, and the gain at slow stays within 0.5% of the joint clear's 5.850, so the reference flag is fully armed at each reference edge. The output offsets of −16.4, −68.5 and +38.0 ps compare with −103.9, −183.5 and −17.7 ps on the schematic with the joint clear (amplifier bench, results above). The offset bench, not built yet, is to judge the input offset that remains.

With the clear mended the always-on unit's rail devices went to 0.21 µm again, to centre the gain (design failures). The same runs on that layout gave these figures.

| figure | tt | slow | fast |
|---|---|---|---|
| gain | 6.001 | 6.465 | 5.598 |
| full_period_ok | 1 | 1 | 1 |
| edges missing or extra, wrong signs | 0 | 0 | 0 |
| lag_recovered_ns, early_passed_ns | 8.75, 8.75 | 8.75, 8.75 | 8.75, 8.75 |
| output offset | +11.5 ps | −25.0 ps | +56.1 ps |
| delay at zero input | 5.37 ns | 7.23 ns | 4.10 ns |
| user CPU of the whole run | 1868 s | 1892 s | 1860 s |

The drawn bench in its 25-cycle form on this revision's extraction (`signoff sim signoff/ta.toml drawn`, development runs, one corner a run) gave a gain of 6.001, 6.465 and 5.598 at tt, slow and fast, full_period_ok 1 with no edge missing or extra and no wrong sign at every corner, and lag_recovered_ns and early_passed_ns of 8.75 everywhere. This holds for the bench's spacing of divided edges 17.5 to 37.5 ns apart, and on this revision a −2 ns divided edge 16 ns after a +2 ns one fails at slow on the extraction, coming out with the wrong sign (ta_recovery_slow in signoff/pending). Its step check ran once at fast, the corner with the least gain margin. A copy of the deck at a 5 ps largest step (`signoff sim` of that copy at fast) gave 5.6067 against 5.5978, a move of 0.0089 against a tenth of the 0.498 margin to 5.1, passed every cycle of the full period alike, and moved the output offset from 55.9 to 55.7 ps. The 10 ps step stands. The runs took 1083 s and 1090 s of analysis at slow and fast at 10 ps, with 7 to 11 simulations on 8 cores. Their first tries stopped at the bench's 12-minute cap, which had been set for the 11-cycle bench, and the cap is now 30 minutes, the most that a bench may take.

The amplifier bench at slow on that extraction (`signoff sim` of a development configuration that is signoff/nunta.toml with this layout) met its rows with a gain of 6.465, a linear range of 259.6 ps and saturation_ok 1, and gave an input offset of 3.85 ps, a pass-through offset of −48.6 ps and 1196.5 µW, in 2079 s of CPU. With the joint clear the same extraction at 0.21 µm had lost the reference edge after the +2 ns input there. This layout is the one of this revision. Its figures at every corner are those of the CI run in the README.

## Mode changes

The logic registers through with the other analog codes on the falling reference edge (Logic, introduction). The mode latch of the earlier drawing was transparent then, since it took through whenever the reference input was low. At slow the extracted outputs come 7.23 ns after the reference edge and the reset of the chains runs past 10 ns, so a change of mode half a period after the edge could meet a selector whose two inputs differ and give the detector an edge that no input made.

### Bench

The drawn bench switches through after the falling reference edge. Its source crosses mid-supply 304 ps after the falling crossing of ref_in with a 150 ps ramp, the order of a falling-edge register's clock to output delay and its wire, at every corner. The post measures that delay in each switch (switch_delay_ps) and fails unless through crosses within 1 ns after the falling crossing in each scheduled cycle, in the scheduled direction, and nowhere else. The points near lock lie 150 ps from zero at the pins, where the sign of the input is clear of the amplifier's offsets: the output offset in amplify is at most 73 ps against about 900 ps, and the pass-through offset 19 to 45 ps against 150 ps (cycle 24 of the runs below). The post fails when any checked input lies within 100 ps of zero.

| cycle | input | mode at the reference edge | through after the falling edge |
|---|---|---|---|
| 15 | +150 ps | amplify | rises |
| 16 to 23 | the pass-through sweep, 8.75 to −8.75 ns | pass-through | |
| 24 | −150 ps | pass-through | falls |
| 25 | +2 ns | amplify | rises |
| 26 | +2 ns | pass-through | falls |
| 27 | +2 ns | amplify | |

Each switch cycle and the cycle after it are checked, the first sweep cycle of pass-through after cycle 15 and the +2 ns cycles after the others. full_period_ok counts every checked cycle, and mode_changes_ok the switch cycles and those after them alone. lag_recovered_ns and early_passed_ns come from the sweeps alone. The two unchecked cycles at −8.75 ns that stood between the sweeps are gone, so the bench grew from 25 cycles (502 ns) to 28 (562 ns). tests/test_drawn.py judges the schedule on synthetic waveforms, where a missing edge, an extra edge or a wrong sign in any switch cycle or the cycle after it gives full_period_ok 0 and mode_changes_ok 0.

The first runs put the corners of through's source 5 ps off the 10 ps step grid. ngspice then stopped with "Timestep too small" at the next reference edge after a switch, at slow on the merged extraction (503 ns, after the switch at 493.5 ns) and in a short copy of the deck on the extraction and on the schematic. With the corners on the grid the same decks ran to the end.

### Failure and fix

On the amplifier before this section (`signoff sim signoff/ta.toml drawn --corner slow`, merged extraction of the shared build) both cycles that left pass-through gave two edges on each output, and full_period_ok and mode_changes_ok were 0. Entering pass-through passed, and so did every sweep cycle.

| cycle | input | ta_ref, ta_div edges | output difference |
|---|---|---|---|
| 15, into pass-through | +150 ps | 1, 1 | 0.937 ns |
| 24, out of pass-through | −150 ps | 2, 2 | none |
| 25, into pass-through | +2 ns | 1, 1 | 4.219 ns |
| 26, out of pass-through | +2 ns | 2, 2 | none |
| 27, after | +2 ns | 1, 1 | 5.754 ns |

A short copy of the deck at slow on the same extraction with the flags, ends and clears saved (development run in ngspice with the bench's .spiceinit) gave the cause. After a near-lock reference edge the reference flag fell at 10.6 ns and ref_out at 13.0 ns, the divided flag at 9.7 ns and the divided end at 13.8 ns, and the mode changed 11.1 ns after the edge, 0.76 ns after through. Leaving pass-through there switched each selector from its cleared flag to a chain output still high. At +2 ns the divided flag was still high and the divided end still low, so the divided output fell at the switch and rose again when the chain's edge arrived.

The mode latch is now held by busy, the OR of each side's flag and clear, so it takes through only once both flags are clear and both chain ends have returned. A change of through while either side is busy waits for the next idle span, which at slow opens about 15 ns after a near-lock reference edge. With the mode gates in place of the dummy latch each receiver drives its flag alone, and each side's flag and clear carry one gate input. In the layout the receivers and the mode latch move 5.3 um left. The OR gate of the two sides sits beside the reference receiver in centre_ref, the mode latch beside the divided receiver in centre_div, and each side's gate between the latch and the flags, with ref_busy, div_busy and busy on met3 tracks at 33.6, 32.2 and 36.2 um left of the flags. A copy of the tree with the fix (`make layout`, whose load check gave 141.2, 141.1 and 141.1 fF and 152.2, 152.0 and 152.1 fF, then `signoff run signoff/ta.toml --only drc,lvs`) passed DRC and LVS (1222 devices and 7 ports) with ta.area_um2 20531.

`signoff sim signoff/ta.toml drawn` on that copy's merged extraction (development runs, one corner a run) gave these figures.

| figure | tt | slow | fast |
|---|---|---|---|
| gain | 6.007 | 6.469 | 5.597 |
| output offset | +31.2 ps | −2.4 ps | +73.2 ps |
| delay at zero input | 5.380 ns | 7.239 ns | 4.104 ns |
| full_period_ok, mode_changes_ok | 1, 1 | 1, 1 | 1, 1 |
| edges missing or extra, wrong signs | 0 | 0 | 0 |
| lag_recovered_ns, early_passed_ns | 8.75, 8.75 | 8.75, 8.75 | 8.75, 8.75 |
| output difference in cycles 15, 24, 25, 26, 27 | 0.928, −0.185, 4.294, 1.964, 4.294 ns | 0.960, −0.195, 5.761, 1.952, 5.761 ns | 0.912, −0.169, 3.377, 1.980, 3.377 ns |
| switch_delay_ps | 304.2 | 304.2 | 304.2 |
| ngspice analysis time | 703 s | 871 s | 693 s |

The gain moved by at most 0.006 from the runs of the section "Attempt 4 drawn", and the output offset by +17 to +23 ps, about 3 ps at the input. In cycles 25 and 27 the output difference is the amplify one, and in cycle 26 the pass-through one, so at +2 ns the mode changed after the cycle's divided output, as the latch now waits. The amplifier before the fix ran the new bench at slow in 819 s of analysis, against 874 s to 503 ns for the first run that stopped. These times come from a shared machine with about eight runs on eight cores.

A copy of the slow run's deck with a 5 ps largest step (ngspice with the bench's .spiceinit, 1127 s of analysis) passed every cycle alike, moved the output differences of cycles 15 and 24 to 27 by at most 1 ps and the output offset from −2.4 to −3.9 ps, and moved the gain from 6.4691 to 6.5128. That move of 0.0437 is just over a tenth of the 0.431 margin to 6.9, so the gain at slow of this drawing does not count as converged at the 10 ps step, and the step was not halved again. The edge counts and signs of the full period, whose margins are nanoseconds, stand.

The 25-cycle bench on the shared extraction took 501.8 s of analysis at tt (`signoff sim` of the bench as it stood before this section, gain 6.001, output offset 11.6 ps, every cycle passed), against 703.4 s for the 28-cycle bench on the mended drawing. The two ran at different loads of the shared machine, so their ratio is not the bench's. At the bench's cost a simulated nanosecond, the three added cycles make the 15.1 minutes of the CI run of commit 23fcb63 about 16.9.
