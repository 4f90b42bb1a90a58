# Time amplifier

The time amplifier (ta) sits between the reference and divider inputs and the PFD and TDC. In amplify mode it multiplies the time difference between the rising edges of div_in and ref_in by a nominal gain of 6 and keeps its sign. In pass-through mode it passes both edges with unity gain. The design follows the dual-delay inverter chain of "A Time Amplifier Assisted FDC and DTC Linearization for Digital Fractional-N PLLs", Chapter 1, Section III.B, made two-sided so that it has no offset of N·τs and accepts both signs.

## Design

Each input enters through its own receiver (ta_receiver), two inverters with a strong first nfet so that the slow reference ramp is met early. The two receivers and their loads are identical. Each receiver clocks an edge flag (ta_flag), a dynamic set-reset stage that is set by the rising edge and armed again while its input is low. The mode latch hangs on the reference receiver, and a dummy latch loads the divided receiver the same way.

Each flag drives one enable buffer (ta_enable). The buffer is an inverter followed by two tapered branches, three inverters to the true net (enable) and two to the complement net (enable_b). The first stage of the short branch (3/6 µm) sets enable_b about 33 ps ahead of enable at tt, for the reason given below. The reference buffer's nets start both reference chains and put the divided path into slow mode, and the divided buffer's nets start the divided chains and slow the reference path. Both buffers are the same cell with the same load, which is 32 pfet enables (7.2 µm) of the other path and one chain input on enable, and 32 nfet enables (3.6 µm) and one chain input on enable_b.

Each path (ta_path) is a true chain and a complement chain of 16 cells each. A cell (ta_cell) is a unit inverter (0.42/0.84 µm) in parallel with a stacked tri-state inverter five times wider. With the tri-state on, the cell runs at τf, and with it off at τs, nominally 6 τf. Cross-connected res_high_po resistors of about 6 kΩ join each true cell output to the complement output one stage earlier, which has the same polarity, and the other way round, which averages the two chains as in the dissertation's Figure 7(a). The first pair carries no resistor, so the strong enable nets do not pull on the second cells.

The leading edge's chains run fast from their own start until the other enable arrives, and then slow. The lagging edge's chains start in slow mode. The output difference is then A·Δ with A = τs/τf. Beyond about N·τf of input difference the leading edge leaves its chain before the lagging one enters, and the difference grows at unity slope with the correct sign.

The clear stage (ta_clear) waits for both chain ends and clears both flags. The enable nets then fall, both paths return to fast mode and the chains reset. Two multiplexers (ta_select) give the chain ends in amplify mode and the flags in pass-through mode, through the same gates in both modes. The mode is latched from through while the reference input is low.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| ref_in | input | reference edge, one receiver inverter (1.26/0.42 µm) |
| div_in | input | divided edge, the same receiver |
| through | input | 1 selects pass-through, taken while ref_in is low |
| ta_ref | output | amplified reference edge, 2.5/5 µm driver |
| ta_div | output | amplified divided edge, 2.5/5 µm driver |

## Enable nets and the start of a chain

A chain starts when its first cell's input crosses that cell's threshold, but the other path is cut when the same kind of net crosses the threshold of the tri-state enable devices, and the first cell's response is limited by the slope of its input. With enable and enable_b aligned, the true chain of the leading path (started by enable, cut by the other enable_b) and its complement chain (started by enable_b, cut by the other enable) therefore see fast windows that differ from Δ by opposite amounts. enable_b is set about 33 ps ahead of enable at tt. The leading complement chain then runs fast for about Δ + 33 ps and the leading true chain for about Δ − 33 ps, and the averaging resistors add the two, so the gain stays near its value at zero through the region where the cut overlaps the start.

The cell-level waveforms below come from a copy of the bench with three cycles at tt, reltol 1e-4 and a 5 ps maximum step. With Δ = −19.5 ps at the pins (div_in leading), the divided enable nets cross mid-supply 44.7 ps before the reference ones. The leading complement cell bottom1 rises 47 ps after div_enable_b, before ref_enable arrives, so it completes in fast mode. The leading true cell top1 falls 142 ps after div_enable, because ref_enable_b cuts its tri-state 12 ps after div_enable crosses. The lagging cells take 255 ps (top1) and 332 ps (bottom1). The chain ends differ by 221 ps, a gain of 4.9 on the enable difference. At Δ = +20.5 ps the flags cross only 4.8 ps apart (see the receiver offset below) and the outputs differ by 24.5 ps, a gain of 5.1.

## Testbench

benches/amplifier.sp drives ref_in from a pulse source through 50 Ω with 0.5 ns edges into a 1 pF pad, and div_in through the divider's two-inverter output stage (1.5/4.5 µm) with 2 fF of counter clock pin. The outputs carry the PFD and a copy of the TDC's input stage (a minimum inverter into one of twice its size), with 10 fF of pump gate on each PFD output. The wire loads are cw_ref_in 15 fF, cw_div_in 21 fF, cw_through 15 fF, cw_ta_ref and cw_ta_div 9 fF and 6 fF on each PFD output.

The deck runs 199 cycles in one 2.45 µs transient. Each cycle carries one reference edge, and the divided edge steps against it through the difference of the two pulse periods.

| sweep | cycles | programmed input difference | cycle |
|---|---|---|---|
| fine | 2 + 63 | −64 to +64 ps in 2 ps, the first two are warm-up | 12 ns |
| mid | 85 | −420 to +420 ps in 10 ps | 12 ns |
| coarse | 16 + 16 | −2 to −0.5 ns and +0.5 to +2 ns in 100 ps | 14 ns |
| pass | 17 | −80 to +80 ps in 10 ps, in pass-through | 12 ns |

The fine and mid sweeps reach past ±20 and ±400 ps because the divider stage's delay moves the measured difference at the other corners. benches/amplifier.py measures every difference at the pins (vdd/2, rising) and splits the cycles by count. Each sweep must rise in steps between half and one and a half of its programmed step and must cover its span (±20 ps fine, ±300 ps mid, 0.6 to 1.9 ns each side coarse, ±50 ps pass), or the post fails. gain is the slope over the fine and mid points within ±20 ps, and linear_range_ps is the half-range over which every 40 ps span keeps its slope within 10% of that gain. saturation_ok needs the output sign to follow the input from 200 ps to 2 ns. offset_ps and delay_ns are the intercepts of the output difference and of the mean delay over the fine points within ±20 ps, and input_offset_ps is −offset_ps / gain. pass_gain and pass_offset_ps are the line through the pass sweep. ta_power_uw is the supply energy of ten fine cycles around zero, given as the power at one edge pair every 20 ns.

The deck uses trap integration with reltol 1e-3 and a 20 ps maximum step.

## Results

The sign-off run of the bench as it stands (`signoff run signoff/nunta.toml`, 199 cycles) gave gain 5.19, 5.46 and 4.87, linear_range_ps 48.6, 41.7 and 43.5, saturation_ok 1 at all three, offset_ps −126.3, −198.4 and −61.5, and delay_ns 3.75, 5.33 and 2.80 at tt, slow and fast. The table below comes from the earlier 177-cycle version at tt, whose figures at tt agree with it.

| figure | value | run |
|---|---|---|
| gain, fine and mid points within ±20 ps | 5.19 | amplifier bench, tt, schematic |
| linear_range_ps | 48.6 | amplifier bench, tt, schematic |
| saturation_ok | 1 | amplifier bench, tt, schematic |
| offset_ps | −126.3 | amplifier bench, tt, schematic |
| input_offset_ps | 24.3 | amplifier bench, tt, schematic |
| delay_ns | 3.75 | amplifier bench, tt, schematic |
| pass_gain | 1.002 | amplifier bench, tt, schematic |
| pass_offset_ps | −25.6 | amplifier bench, tt, schematic |
| ta_power_uw at 50 MHz | 584 | amplifier bench, tt, schematic |
| CPU time of the bench | 1861 s | amplifier bench, tt, one thread, machine shared |
| gain, fine points within ±20 ps, reltol 1e-3 and 20 ps step | 5.20 | amplifier bench, tt |
| gain, fine points within ±20 ps, reltol 1e-4 and 10 ps step | 4.92 | copy of the bench's fine sweep (27 cycles), tt |
| output scatter about a cubic, fine points within ±20 ps | 2.5 ps and 0.44 ps rms | the same two runs |

The block does not meet the specification's ±200 ps linear range at tt. The local gain over 20 ps spans of the fine sweep lies between 4.4 and 6.1, and over 40 ps spans of the mid sweep between 5.0 and 8.1 (the highest from 100 to 140 ps). The two settings of the solver differ by 5.8% in the gain at zero, so the bench's gain is not yet repeatable to 1%. At the slow corner the bench ran (1855 s CPU) but its post failed, because the fine sweep measured −11.7 to +68.3 ps. The divider stage is 28 ps slower there, more than the 20 ps of margin in the fine sweep. Read from the same waveforms outside the post, the 16 fine points within ±20 ps give a slope of 5.51, the output offset is −199 ps, the delay 5.33 ns, the local gain over 40 ps spans of the mid sweep 5.7 to 9.1, the saturation sign correct from 200 ps to 2 ns, and the pass-through line 1.0005 with −35.5 ps. These slow figures are not bench figures. The fast corner was not run.

The output offset comes from the receivers. The reference reaches ref_in through the pad's 0.5 ns ramp, the divided edge comes from a fast driver, and the reference flag rises about 25 ps later than the divided flag for equal pin crossings. This lies inside the 30 ps budget line for the edge-rate difference, but it sets the lock point 24 ps away from zero input, and the pass-through offset (−25.6 ps) shows the same difference.

The block holds 516 transistors and 60 resistors (576 devices).

## Design failures

| failure | cause | fix |
|---|---|---|
| One shared brake net, the later of the two flags through a NAND and a taper, slowed both paths, and each chain was launched by its own buffer. | The architecture, after design review item R9, takes a chain's start and the other path's slow-down from one enable net per flag. The shared brake did not follow it. | ta_brake and ta_launch were replaced by two identical ta_enable buffers with identical loads. |
| With the final stage sized for half the brake's load (8.4/16.8 µm), the enable nets had 10 to 90% edges of about 200 ps and the gain was 2.3 to 2.6 at enable differences of 5 and 45 ps (cell-level runs at tt). | The leading chain's first cell was still on its input ramp when the other enable cut its tri-state, so its fast window was lost. | The final stages are three times wider (25/50 µm on enable, 13/26 µm on enable_b), which gives 10 to 90% edges of 65 to 75 ps. |
| With enable and enable_b aligned, the gain was 3.3 at zero enable difference and rose to 8.8 at 60 ps (cell-level scan at tt, a copy of the bench with 11 input differences, reltol 1e-3 and a 10 ps maximum step). | A chain starts at its first cell's threshold, limited by the input slope, while the other path is cut at the enable devices' threshold, so start and cut are different points on one edge and are not set by buffer mismatch alone. The true and complement chains see opposite errors. | enable_b leads enable by about 33 ps (fall1 at 3/6 µm), which keeps the gain at 5.0 ±0.2 from −45 to +15 ps of enable difference in the same scan. A first cell of twice the width did not help (3.2 at zero). The gain stays near 5 against the nominal 6, and the mid sweep still bends by up to 55% near ±100 ps, so the linear range is not met. |
| The former bench ran 397 cycles of 20 ns in one 7.94 µs transient at reltol 1e-4, far beyond its share of the CI time. | Every 2 ps step from −344 to +340 ps had its own 20 ns cycle. | 199 cycles of 12 and 14 ns, fine steps only within ±64 ps. |
| At reltol 1e-3 with a 100 ps maximum step the bench took 883 s at tt (with enable and enable_b aligned), but the output differences scattered by several ps (pass-through slopes over 10 ps steps of 0.2 to 2.1). | The timing error of a 3.8 ns chain is a fixed fraction of its delay, and coarse steps on the input ramps add to it. | A 20 ps maximum step. This reduced the scatter to 2.5 ps rms but raised the CPU time to 1861 s, and the gain still differs by 5.8% from a run at reltol 1e-4 with a 10 ps step, which costs about 20 s a cycle. Neither the 20 minute budget nor the 1% repeatability is met yet. |
| The former post failed with "fine sweep has a step of 3.00 ps". | It checked the steps of the measured difference against the programmed step, and the measured steps vary by about ±1 ps with solver error. | The sweeps are split by cycle count, each measured step must lie between half and one and a half of the programmed step, and each sweep must cover its span. A missing file, a garbled row and a run with too few cycles each make the post exit with an error (run by hand on copies). |
| The post failed at the slow corner with "the fine sweep spans −11.7 to 68.3 ps". | The divider stage's delay grows by 28 ps at the slow corner and moves the measured sweep past the 20 ps margin. | The fine sweep runs from −64 to +64 ps programmed, 22 cycles more. |
