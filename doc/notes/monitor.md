# Monitor bench

The monitor bench judges the phase-error LSB of the monitor, referred to the amplifier input: the widest span of input time difference that reads one code of the TDC, with the amplifier, the TDC and the PFD together at the corner. The specification holds it to 20 ps, and the slow corner binds.

## Bench

benches/monitor.sp holds the amplifier (ta), the TDC (tdc) and the PFD (pfd) as in the top netlist. The reference is driven from 50 Ω with 0.5 ns edges into a 1 pF pad, and the divided input through the divider's two-inverter output stage with 2 fF of counter clock pin, as in the amplifier bench. The PFD's clear is tied low and its outputs carry 10 fF of pump gate. Each TDC code and the sign carry 3 fF of wire and 2 fF of logic input. The other wire loads are those of the top netlist (15 fF on ref_in, 21 fF on div_in, 9 fF on ta_ref and ta_div, 6 fF on each PFD output).

Each cycle is 14 ns long and holds one input difference. A first transient of three cycles (a warm-up, then the programmed zero and 50 ps after it) measures the output difference, the amplifier gain and the tap line's delay at the corner. The deck then moves every divided edge so that the output difference is zero at the programmed zero (alterparam, then reset) and runs the second transient of 29 cycles, a warm-up and 28 measured ones, placed in tap delays referred to the input.

| cluster | position from the zero, in tap delays over the gain | codes it measures |
|---|---|---|
| full scale, each side | ±47.1, ±47.8, ±48.5, ±49.2 | the full-scale edge and the last codes |
| half scale, each side | ±23.2, ±23.9, ±24.6 | codes near 24 |
| zero | ±0.4, ±0.65, ±0.9, ±1.15, ±1.4, ±1.9, ±2.4 | the zero code and codes ±1 and ±2 |

The solver runs trap integration at reltol 1e-3 with trtol=1 and a 100 ps step limit. The amplifier bench's 10 ps limit alone would take about twice the 25 minutes of CPU that this bench may take at the slow corner (a three-cycle run cost 260 s at 10 ps and 163 s with these settings).

The deck writes ref_in, div_in, ta_ref, ta_div, both sample clocks, the 48 taps, the 48 codes and the sign to monitor_waves.txt.

## Measurement

benches/monitor.py reads, in each measured cycle, the input difference at the pins, the output difference at ta_ref and ta_div, each tap's crossing less its own sample clock's (the margin), and the codes and sign 11 ns after the reference edge. Even taps fall and odd taps rise when passed, so an even tap counts as passed when its code reads 0.

A sampler passes its tap when the margin lies below an aperture of its own parity. Every decision of the run bounds that aperture from one side, and the post fails when no single aperture per parity explains all of them. A tap's threshold is the output difference at which its margin meets the aperture, interpolated between two cycles of the same sign at most 1.2 tap delays apart. The reading counts the taps passed (as the logic does), so code n lies between the n-th and the (n+1)-th threshold in order along its side, and the zero code between the first thresholds of the two sides. The thresholds are referred to the input through the run's own transfer from input to output difference, which must rise monotonically.

lsb_ps is the widest input-referred code among the codes whose two edges the sweep finds, each taken with the apertures at the ends of their brackets that make it widest. lsb_middle_ps takes the middle of the brackets. output_worst_ps is the same bound at the TDC input, output_mean_ps is the full-scale output span over the 95 bounded codes, and span_ps is the input span between the full-scale edges. codes_measured, crossed_taps (a tap that passes before the one ahead of it), bubble_reads, aperture_bracket_ps and gain are printed beside them.

The bench does not read every code. A tap far from its sample clock switches under other sampler loads than at its threshold (a sampler's clock pfet is off once it is clocked), so a threshold taken from a cycle many taps away is biased, and one cycle a code does not fit in the run time allowed at the slow corner. The clusters measure the codes at the zero, at half scale and at full scale on both sides.

## Attempts

Every run below is `signoff sim build/monitor/dev.toml monitor --corner slow` through a configuration that includes signoff/nunta.toml under the name monitordev, on the schematic, with the step check through a copy of the deck at a 50 ps step limit (bench monitor_half in the same configuration). CPU times are for one thread on a shared machine.

| attempt | plan | result | CPU |
|---|---|---|---|
| 1 | 16 cycles over ±1.15 of full scale with irregular steps and 8 around the zero, each threshold taken between the two nearest cycles of its side, up to 7 taps away | code widths alternated more and more along the line, from 39 and 50 ps at the TDC input near the zero to 0.3 and 91 ps near tap 38, with taps crossing beyond; worst 16.1 ps at the input at the middle of the aperture brackets and 20.5 ps at their ends (16.5 and 18.5 ps at the 50 ps limit) | 22.4 min |
| 2 | clusters of four, 0.75 tap apart, at the zero, half scale and full scale, each threshold taken between cycles at most 1.2 taps apart | the post refused the run because the odd samplers' decisions disagreed by 2.9 ps on the aperture; with a tolerance of a quarter tap the zero code was the widest measured code, 79.8 ps at the TDC input and 14.6 ps at the input, but only 5 codes were measured, and at the 50 ps limit the even aperture's bracket was 27 ps wide against 1.1 ps and the zero code read 93.7 ps | 21.6 min |
| 3 | a denser zero cluster of 14 cycles, half-scale clusters of three | 14.54 ps at the input at slow (the zero code), see the results | 24.4 min |

Attempt 1 showed why a threshold must be taken near its own sample clock. A sampler's data input loads its tap differently before and after its clock edge, so the line runs at another pace past the point where it is sampled, and a margin measured several taps from the clock does not predict where the tap passes. Attempt 2 showed that the aperture brackets, not the solver step, set the spread of the figure, and that the widest code at the slow corner is the zero code, whose two edges are the first tap's thresholds on the two sides. The arbiter resolves late near a tie and holds the start back, so the zero code is about twice a tap wide.

## Step check

The step check halves the step limit to 50 ps in a copy of the deck. With trtol=1 the truncation error sets most steps, and the halved limit added 6% of time points. At full scale it moved the output difference of single cycles by up to 17 ps out of 2.1 ns and single margins by up to 17 ps (attempt 1). In attempt 2 it moved the zero code from 79.8 to 93.7 ps at the TDC input, but the even aperture's bracket also widened from 1.1 to 27 ps in that run, so the two figures differ mostly by where the cycles fell against the apertures. The step check of attempt 3 has not been run.

## Results

All figures come from the bench as it stands (attempt 3) on the schematic, one run a corner through the monitordev configuration (`signoff sim build/monitor/dev.toml monitor --corner CORNER`, with `--out build/monitor/out_CORNER` for tt and fast). Widths at the TDC input are output differences, widths at the input are referred through the run's own transfer.

| figure | slow | tt | fast |
|---|---|---|---|
| lsb_ps, bound at the bracket ends | 14.54 | no figure, see below | |
| lsb_code | 0 | | |
| lsb_middle_ps | 14.14 | | |
| output_worst_ps | 83.4 | | |
| output_mean_ps | 46.69 | | |
| span_ps | 754.1 | | |
| codes_measured | 5 (−24, −2, −1, 0, 1) | 3 | |
| aperture_bracket_ps | 4.7 | | |
| crossed_taps, bubble_reads, undecided_reads | 0, 0, 0 | | |
| gain, line through all cycles | 5.883 | | |
| probe gain, zero and tap delay at the input | 5.816, 28.3 ps, 7.92 ps | 5.603, 44.6 ps, 6.26 ps | 5.314, 51.3 ps, 5.18 ps |
| CPU time, one thread | 24.4 min | 25.5 min | |

At slow the measured codes are 21.9 ps wide at −24, 42.1 and 33.2 ps at −2 and −1, 81.1 ps at 0 and 34.7 ps at +1, at the TDC input with the apertures at the middle of their brackets. The zero code is the widest, because the arbiter holds the start back near a tie. No code of the wide half of the alternation between ±3 and ±46 was measured, and attempt 1 suggests that those grow toward full scale (near 90 ps at the TDC input, about 15.5 ps at the input). The limit of 20 ps at the input is 117 ps at the TDC input at the slow gain.

At tt the post refused the run, because only three codes were measured with every aperture setting (−1, 0 and +1; at the middle of the brackets also −47 at 71.9 ps). Read from the same waveforms outside the bench, the zero code is 71.3 ps and code −47 is 71.9 ps at the TDC input, about 12.7 and 12.8 ps at the input at the probe gain of 5.60. The half-scale and full-scale clusters missed their code pairs, since the tap delays and the first threshold move with the corner.

## Open points

The bench runs through `make monitor` (benches/monitor.toml) and is not yet in signoff/nunta.toml. Its 14 ns cycles must also move to the 20 ns reference period, because the extracted amplifier at slow needs about 14 ns to be armed again (doc/notes/ta.md).


The bench measures few codes, and the wide codes of the alternation are not among them at slow. A cluster must straddle a narrow and a wide code at every corner, which needs either more cycles a cluster or clusters placed from the first threshold that the probe measures. The step check of attempt 3 has not been run. The tt run overran the 25 minutes of CPU by half a minute on a shared machine. The fast run had not finished when these figures were written, so its column holds only the probe.
