# Monitor bench

The monitor bench judges the phase-error LSB of the monitor, referred to the amplifier input: the widest span of input time difference that reads one code of the TDC, with the amplifier, the TDC and the PFD together at the corner. The specification holds it to 20 ps, and the slow corner binds.

## Bench

benches/monitor.sp holds the amplifier (ta), the TDC (tdc) and the PFD (pfd) as in the top netlist. Through signoff/nunta.toml the amplifier is its merged extraction. The reference is driven from 50 Ω with 0.5 ns edges into a 1 pF pad, and the divided input through the divider's two-inverter output stage with 2 fF of counter clock pin, as in the amplifier bench. The PFD's clear is tied low and its outputs carry 10 fF of pump gate. Each TDC code and the sign carry 3 fF of wire and 2 fF of logic input. The other wire loads are those of the top netlist (15 fF on ref_in, 21 fF on div_in, 9 fF on ta_ref and ta_div, 6 fF on each PFD output).

Each cycle is one 20 ns reference period and holds one input difference. A first transient of three cycles (a warm-up, then the programmed zero and 50 ps after it) measures the output difference, the amplifier gain and the tap line's delay at the corner. The deck then moves every divided edge so that the output difference is zero at the programmed zero (alterparam, then reset) and runs the second transient of 27 cycles, a warm-up and 26 measured ones, placed in tap delays referred to the input through the probe's gain, so that the clusters follow the corner.

| cluster | position from the zero, in tap delays at the input | codes it measures |
|---|---|---|
| far, each side | ±43.2 to ±48.0 in steps of 0.6 | codes 42 to 46, the wide half of the alternation and its narrow neighbours |
| zero, each side | ±0.3, ±0.7, ±1.1, ±1.6 | the zero code and codes ±1 where their edges fall inside |

The far clusters sit where the alternation of code widths is largest (attempt 1), and their 0.6 tap steps keep neighbouring cycles within the 1.2 taps at the TDC input that a threshold may be taken across, with room for the amplifier's local gain, which varies by about a half from cycle to cycle near full scale. They do not reach the full-scale edge at every corner, so span_ps and output_mean_ps are printed only where both full-scale edges fall inside.

The solver runs trap integration at reltol 1e-3 with trtol=1 and a 25 ps step limit. With trtol=1 the truncation error sets most steps, and runs at 100, 50 and 25 ps took about the same time (attempts 6 to 8). At slow and tt the operating point fails the default ten gmin steps, and the pseudo-transient operating point that ngspice then starts ran for more than 25 minutes of CPU without finishing, so the deck sets a hundred gmin steps (option gminsteps), which find the operating point at slow and tt in under a minute. At fast the hundred steps fail and the pseudo-transient operating point finishes in under a minute, ending in a converged solution at DC, and signoff prints a note that the bench's operating point came from that fallback. At fast the default dynamic and true gmin stepping find the point, but they fail at slow and tt. Operating-point runs of the deck at fast with 30, 50, 200 and 1000 gmin steps, with gminfactor 2 and 3, with itl1 at 1000 and 5000 and with 100 and 400 source steps all ended in the same fallback or in true gmin stepping, and no one setting found the point by stepping at all three corners. The deck keeps a single setting for every corner rather than one chosen by the corner.

The deck writes ref_in, div_in, ta_ref, ta_div, both sample clocks, the 48 taps, the 48 codes and the sign to monitor_waves.txt, and prints its own CPU time.

## Measurement

benches/monitor.py reads, in each measured cycle, the input difference at the pins, the output difference at ta_ref and ta_div, each tap's crossing less its own sample clock's (the margin), and the codes and sign 11 ns after the reference edge. Even taps fall and odd taps rise when passed, so an even tap counts as passed when its code reads 0.

A sampler passes its tap when the margin lies below an aperture of its own parity. Every decision of the run bounds that aperture from one side, and the post fails when no single aperture per parity explains all of them. A tap's threshold is the output difference at which its margin meets the aperture, interpolated between two cycles of the same sign at most 1.2 tap delays apart. The reading counts the taps passed (as the logic does), so code n lies between the n-th and the (n+1)-th threshold in order along its side, and the zero code between the first thresholds of the two sides. The thresholds are referred to the input through the run's own transfer from input to output difference, a straight line fitted to the cycles of the cluster that holds each threshold (cycles more than four tap delays apart at the TDC input belong to different clusters), so each code is divided by the amplifier's gain where it lies. A cluster of fewer than three cycles that holds a threshold fails the post. Near full scale the extracted amplifier's output scatters about its transfer from cycle to cycle, by 3 to 8 ps rms at step limits of 50 and 100 ps and by 1.5 to 2 ps at 25 ps, and in one run at fast its output fell by 0.7 ps between cycles 3 ps apart at the input. Interpolating between neighbouring cycles carried that scatter into the referred widths, and the line averages it. A fall of up to a tenth of a tap delay between cycles is accepted, and a larger one fails the post. transfer_reversal_ps prints the largest fall.

lsb_ps is the widest input-referred code among the codes whose two edges the sweep finds, each taken with the apertures at the ends of their brackets that make it widest. A code whose edges the middle of the brackets finds but one end does not (its edge there lies past its cycles) enters with its middle width, and codes_unbounded counts such codes. lsb_middle_ps takes the middle of the brackets. output_worst_ps is the same bound at the TDC input, wide_code_ps is the widest of the measured codes between ±3 and ±46 that has a measured neighbour on its side, so that one of the two is from the wide half of the alternation, and the post fails when the sweep measures no such pair. Where the sweep reaches both full-scale edges, output_mean_ps is the full-scale output span over the 95 bounded codes and span_ps the input span between those edges. codes_measured, crossed_taps (a tap that passes before the one ahead of it), bubble_reads, aperture_bracket_ps, gain and transfer_reversal_ps are printed beside them.

The bench does not read every code. A tap far from its sample clock switches under other sampler loads than at its threshold (a sampler's clock pfet is off once it is clocked), so a threshold taken from a cycle many taps away is biased, and one cycle a code does not fit in the bench's time. The clusters measure the zero code and the codes near full scale on both sides, where the alternation is widest. Codes between them are not read.

## Attempts

Attempts 1 to 3 ran at slow through a configuration that included signoff/nunta.toml under the name monitordev, on the schematic amplifier with 14 ns cycles, with the step check through a copy of the deck at a 50 ps step limit (bench monitor_half in the same configuration). Attempts 4 to 8 ran on the merged extraction with 20 ns cycles, attempts 4, 5 and 7 through that configuration and attempts 6 and 8 as `signoff sim signoff/nunta.toml monitor --corner CORNER`, with the step checks at slow through copies of the deck in the monitordev configuration. CPU times are for one thread on a shared machine, for attempts 4 to 7 wall times with three or four runs side by side on 8 cores.

| attempt | plan | result | CPU |
|---|---|---|---|
| 1 | 16 cycles over ±1.15 of full scale with irregular steps and 8 around the zero, each threshold taken between the two nearest cycles of its side, up to 7 taps away | code widths alternated more and more along the line, from 39 and 50 ps at the TDC input near the zero to 0.3 and 91 ps near tap 38, with taps crossing beyond; worst 16.1 ps at the input at the middle of the aperture brackets and 20.5 ps at their ends (16.5 and 18.5 ps at the 50 ps limit) | 22.4 min |
| 2 | clusters of four, 0.75 tap apart, at the zero, half scale and full scale, each threshold taken between cycles at most 1.2 taps apart | the post refused the run because the odd samplers' decisions disagreed by 2.9 ps on the aperture; with a tolerance of a quarter tap the zero code was the widest measured code, 79.8 ps at the TDC input and 14.6 ps at the input, but only 5 codes were measured, and at the 50 ps limit the even aperture's bracket was 27 ps wide against 1.1 ps and the zero code read 93.7 ps | 21.6 min |
| 3 | a denser zero cluster of 14 cycles, half-scale clusters of three | 14.54 ps at the input at slow (the zero code), see the results of that plan below | 24.4 min |
| 4 | 20 ns cycles on the extraction, six cycles 0.9 tap apart from ±44.2 to ±48.7 and four at the zero | at slow and tt the operating point fell to ngspice's pseudo-transient method after gmin and source stepping failed, and had not finished after 25 minutes; at fast the full-scale edge on the positive side lay between cycles 37.6 ps apart at the TDC input, past the 33 ps that a threshold may be taken across, because the amplifier's local gain near full scale varied by about a half between cycles | 13 min at fast |
| 5 | a hundred gmin steps, eight cycles 0.6 tap apart from ±44.4 to ±48.6 | the operating point took under a minute at slow and tt; no corner reached the full-scale edge on both sides, and at tt and fast the clusters began above the thresholds of codes 44 and 45, so no two neighbouring codes below 47 were measured; at fast the output fell by 0.7 ps between two cycles; at slow, with the full-scale edge made optional, 13.95 ps at code 45 | 19 min at slow |
| 6 | nine cycles 0.6 tap apart from ±43.2 to ±48.0, the full-scale edge optional, a fall of the transfer up to a tenth of a tap read as a flat step, codes referred by interpolating between neighbouring cycles, 100 ps step limit | 14.56, 13.20 and 8.23 ps at slow, tt and fast, each with codes 44 and 45 or 45 and 46 on some side, the same to the last digit in the CI run of commit 4e583c2; halving the step with the cycles at the same places moved the figure at slow to 16.13 ps | 13.3, 13.2 and 15.3 min at slow, tt and fast |
| 7 | a 50 ps step limit, and codes that only the middle of the aperture brackets finds kept in the worst | 15.77 ps at slow, where code −43 had dropped out of attempt 6's halved run; halving the step again with the cycles at the same places moved it to 13.89 ps, and the output's scatter about the transfer near full scale was 3 to 8 ps rms at 50 and 100 ps against 1.5 to 2 ps at 25 ps | 14 min at slow |
| 8 | a 25 ps step limit, and each code referred to the input through a line fitted to its own cluster's cycles | 14.89, 12.32 and 10.05 ps at slow, tt and fast; see the results and the step check | 11.6, 14.1 and 16.5 min of analysis at slow, tt and fast |

Attempt 1 showed why a threshold must be taken near its own sample clock. A sampler's data input loads its tap differently before and after its clock edge, so the line runs at another pace past the point where it is sampled, and a margin measured several taps from the clock does not predict where the tap passes. Attempt 2 showed that the aperture brackets, not the solver step, set the spread of the figure, and that the widest code at the slow corner is the zero code, whose two edges are the first tap's thresholds on the two sides. The arbiter resolves late near a tie and holds the start back, so the zero code is about twice a tap wide.

Attempts 4 to 8 showed that near full scale the codes come in pairs of one about two taps wide and one of under a quarter tap at slow and tt (codes 43 and 45 against 42, 44 and 46), and that the counts step by two between cycles there. The extracted amplifier's local gain near full scale varies by about a half from cycle to cycle, so the far clusters need steps of 0.6 tap at the input to keep each threshold inside 1.2 taps at the TDC input.

## Step check

The step check halves the step limit in a copy of the deck whose second transient takes the zero and the tap delay of the run it checks, so that the measured cycles fall at the same places and only the step differs. On attempt 8's form at slow, a run at 25 ps with the cycles placed from attempt 7's 50 ps probe read 13.999 ps and the same run at 12.5 ps 13.976 ps, a move of 0.023 ps against a tenth of the 6.0 ps margin, 0.60 ps. At the middle of the aperture brackets single codes moved by up to 1.2 ps at the input (code −45 from 12.30 to 13.49 ps) and by up to 7.9 ps at the TDC input, and the widest moved from 13.66 ps (code −43) to 13.85 ps (code −43). The output's scatter about each cluster's line fell from 1.5 to 2.1 ps rms at 25 ps to 0.1 to 0.6 ps at 12.5 ps. The 12.5 ps run took 1082 s of analysis against 695 s at 25 ps.

On attempt 6's form (100 ps, codes referred between neighbouring cycles) the halved run with the cycles at the same places moved the figure from 14.56 to 16.13 ps, over a tenth of the margin, and attempts 7 and 8 came from that.

## Results

Attempt 8, one run a corner (`signoff sim signoff/nunta.toml monitor --corner CORNER`, development runs side by side with the step check), amplifier extracted. The clean-clone CI run of commit 7ac1440 printed the same figures to the last digit, in 1043, 905 and 1184 s of analysis at tt, slow and fast. Widths at the TDC input are output differences, widths at the input are referred through each cluster's line.

| figure | slow | tt | fast |
|---|---|---|---|
| lsb_ps, bound at the bracket ends | 14.89 | 12.32 | 10.05 |
| lsb_code | 0 | 0 | −45 |
| lsb_middle_ps | 13.80 | 11.84 | 9.03 |
| wide_code, wide_code_ps | −45, 14.63 | −45, 11.95 | −45, 10.05 |
| output_worst_ps | 95.1 | 76.6 | 56.9 |
| codes_measured, codes_unbounded | 7, 0 | 8, 0 | 11, 2 |
| aperture_bracket_ps | 11.9 | 5.4 | 8.8 |
| crossed_taps, bubble_reads, undecided_reads | 4, 0, 1 | 4, 1, 1 | 5, 1, 0 |
| gain, line through all cycles | 6.435 | 5.976 | 5.575 |
| analysis time | 696 s | 848 s | 990 s |

At the middle of the aperture brackets the measured codes at slow are 88.2 ps wide at the TDC input for the zero code, 86.7 and 87.5 ps for codes −45 and 45, and 3.8 to 7.1 ps for codes −46, −44, 44 and 46, so the wide codes of the alternation are as wide as the zero code there. The limit of 20 ps at the input is about 129 ps at the TDC input at the slow gain.

Attempt 3 on the schematic amplifier with 14 ns cycles gave 14.54 ps at slow from five codes (−24, −2, −1, 0, 1), with the zero code the widest, and its post refused the tt run with three codes measured.

## Open points

The bench reads the zero code and codes 42 to 46 of each side, not the codes between, and attempt 1 on the schematic suggests that the alternation grows along the line toward full scale, so the far codes are taken as the widest. The full-scale edge is reached at fast on one side only, so the TDC's span is not printed. The codes come in pairs of a wide and a narrow one because the even and odd samplers have clocks of different delay (design review, G7); matched sampling is not built. The step check passes on the figure, while single codes still move by up to 1.2 ps at the input between 25 and 12.5 ps.
