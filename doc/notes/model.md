# Loop model and its fitting

The loop model has three parts. model/fit.py measures the blocks on transistors at a corner and writes the loop parameter file. The logic's loop model (tb/loop_model.sv) reads that file and closes the loop around the RTL in Icarus, so band search, gain count, trim, acquisition and lock detection run as the logic runs them. model/loop_gain.py holds the small-signal loop, from which the bandwidth, the −3 dB frequency, the phase margin and the peaking follow at the band and pump code that the logic chose. The behavioural ngspice loop (model/behaviour.py) and the jitter estimate (model/noise.py) read the same file.

## Loop formulas

The time amplifier multiplies the phase error by A before the detector, so the detector and pump give an average current of A·Icp·θ/2π for a reference phase error θ. The filter is R in series with C1, both across C2. With the oscillator gain Kvco (Hz/V) at the lock point and the divide ratio N, the open-loop gain is

L(s) = A·Icp·Kvco·Z(s) / (N·s), Z(s) = (1 + s·R·C1) / (s·(C1 + C2)·(1 + s·R·C1·C2/(C1 + C2))),

with Icp = code × pump_unit in amplify mode, times the loop's delays (section "Delays"). The bandwidth is the frequency where |L| = 1. The closed loop is L/(1 + L). Its −3 dB frequency is the highest frequency where it falls through 1/√2, and the peaking is its largest magnitude in dB. Every figure is taken at each N from 16 to 24, and the bench prints the smallest and largest crossover and −3 dB frequency and the largest peaking.

## Delays

The loop carries three delays between the phase error and the pump's charge. The amplifier passes both edges 5 to 7 ns late (ta_delay), the divider's edge follows the oscillator's by about half a nanosecond (divider_delay), and the detector samples the error once a reference period T. The amplifier and divider delays are a pure delay, exp(−s·τ) with τ = ta_delay + divider_delay. ta_delay is the fit's own measure at the corner and temperature, from the amplifier run that also gives the gain. divider_delay is the divider bench's figure at the corner, since the fit runs the divider only inside the tuning scans, where its delay is not read, and half a nanosecond is 0.4° at 2.4 MHz.

The detector's sampling is taken in its discrete-time form. The pump gives each cycle's charge in a pulse of a few hundred picoseconds after the amplified edges, which is an impulse on the scale of T, so the sampled loop is L_T(f) = Σ L(f + k/T) over the images k (the z-transform of the loop's response to one charge, exact for a delay inside the period), up to half the reference frequency. model/loop_gain.py sums 400 images on each side. With C2 each image falls as the cube of its order, and without C2 the sum matches the closed form of the z-transform within 10⁻⁴ at 2 MHz (tests/test_model.py). The half-period approximation exp(−s·T/2) is the phase of a zero-order hold, a pump whose charge were spread over the whole period. It takes 360·f·T/2 degrees off the margin, 7.4° at 2.06 MHz, while the sampled loop of the same parameters differs from the continuous one by less than 0.5° at the crossovers of all three corners (table below). C2 and R already round the loop's response to one charge over about one period (R·C1·C2/(C1 + C2) is 19 ns at tt), so the sampling adds little lag at a crossover of a twenty-fifth of the reference. The half-period form would understate the margin by about 7°, so the model does not use it.

| loop at N = 20, the model bench runs of section "Delays at each corner" | continuous, with τ | sampled, with τ | continuous, with τ and exp(−s·T/2) |
|---|---|---|---|
| tt, band 9, code 35, 718 MHz/V, τ = 5.89 ns | 64.28° at 2.062 MHz | 64.50° at 2.061 MHz | 56.86° |
| slow, band 13, code 43, 644 MHz/V, τ = 7.92 ns | 58.46° at 2.288 MHz | 58.93° at 2.283 MHz | 50.22° |
| fast, band 3, code 31, 743 MHz/V, τ = 4.50 ns | 66.37° at 1.876 MHz | 66.28° at 1.879 MHz | 59.62° |

The behavioural loop is sampled by its own construction, since its detector acts on edges, so it takes the amplifier and divider delays alone (doc/notes/behaviour.md, section "Delays"). A pure delay leaves |L| as it is, so the crossover, the trim's centring constant and the codes do not move with it. The phase margin, the closed-loop −3 dB frequency, the peaking and the jitter estimate do.

A parameter file without ta_delay, divider_delay or reset_pulse fails to read, and a negative delay stops the loop model, the behavioural loop and the jitter estimate.

The behavioural loop, which acts on edges with the same delays, bears the sampled form out. A phase step of 100 ps at slow, N = 24, band 15, code 48 on the slow run's parameters below with pump_offset set to zero (model/behaviour.py's phase_step, development run) gave errors of 42.3, −2.9 and −11.5 ps at the 3rd, 6th and 9th cycle. The sampled form's recursion gives 42.0, −4.3 and −13.2 ps, the continuous loop with τ and exp(−s·T/2) 65.1, −3.0 and −22.7 ps, and the continuous loop with τ alone 54.0, 0.0 and −13.5 ps. The largest undershoot is 11.5% of the step in the behavioural loop, 13.2% in the sampled form and 22.7% in the half-period form.

### Delays at each corner

The runs are `signoff sim model/params/fit.toml model --corner C --out DIR`, a run folder of its own for each corner, on the working tree, development runs, one corner at a time, the amplifier as its merged extraction and the other blocks schematic. "Without" is the same run's loop at the same bands and codes without the delays and the sampling, which the bench prints beside each figure (phase_margin_no_delay_nN_deg and the rest).

| figure | tt | slow | fast |
|---|---|---|---|
| ta_delay, the fit's amplifier run | 5.383 ns | 7.236 ns | 4.101 ns |
| divider_delay, divider bench | 0.508 ns | 0.680 ns | 0.395 ns |
| reset_pulse, the fit's amplifier run | 416.8 ps | 558.6 ps | 315.1 ps |
| lowest crossover, N, and its phase margin with and without the delays | 1.989 MHz, N = 16, 64.85° and 68.85° | 2.106 MHz, N = 18, 60.42° and 66.01° | 1.725 MHz, N = 16, 66.36° and 69.23° |
| highest crossover, N, and its phase margin with and without the delays | 2.104 MHz, N = 24, 64.29° and 68.52° | 2.390 MHz, N = 24, 58.01° and 64.34° | 1.935 MHz, N = 22, 66.22° and 69.44° |
| the same two margins with exp(−s·T/2) in place of the sampled form, for comparison | 57.47° and 56.49° | 52.40° and 48.88° | 60.24° and 59.36° |
| peaking, worst N, with and without the delays | 0.934 and 0.881 dB | 0.742 and 0.671 dB | 1.299 and 1.244 dB |
| closed-loop −3 dB, lowest and highest over N, with the delays | 3.159 and 3.387 MHz | 3.606 and 4.183 MHz | 2.552 and 2.913 MHz |
| the same without the delays | 2.877 and 3.070 MHz | 3.228 and 3.742 MHz | 2.390 and 2.699 MHz |
| trim constant that centres N = 20 on 1.91 MHz, with and without the delays | 172.57 and 172.51 | 155.14 and 154.83 | 187.67 and 188.01 |
| wall time of the command | 4.8 min | 3.7 min | 4.8 min |

The reset pulse is read on the detector that the amplifier drives, with the top netlist's 6 fF of wire and 2.2 fF of pump gate on each output. The pfd bench gives 421.5 ps at tt with 14.5 fF on each output, and 538 and 294 ps at slow and fast in its runs before the clear input was added.

The crossovers, bands, codes and lock times are those of the CI run of commit 23fcb63 within 0.3%, since a pure delay does not change |L| and the sampled form moves it by less than 0.3% at the crossover. The margins fall by 3 to 6°, at slow most, and the worst peaking rises by 0.05 to 0.07 dB. With the half-period approximation the worst peaking would read 1.074, 1.644 and 1.444 dB, and slow would miss the 1.5 dB stretch limit on the approximation alone.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| bandwidth_low, bw_min_mhz | at least 1.3 MHz | 1.989 | 2.106 | 1.725 |
| bandwidth_high, bw_max_mhz | at most 2.8 MHz | 2.104 | 2.390 | 1.935 |
| peaking (stretch) | at most 1.5 dB | 0.934 | 0.742 | 1.299 |
| lock_time | at most 25 µs | 19.04 | 19.40 | 19.16 |
| jitter, at the lowest trimmed crossover | at most 10 ps | 9.148 (code 31, trim at −40 °C) | 10.30 (missed, code 33, trim at −40 °C) | 7.853 (own code 31) |
| jitter at the corner's own trim | | 8.614 | 9.202 | 7.853 |
| jitter_stretch | at most 8 ps | 9.148 (missed) | 10.30 (missed) | 7.853 |
| bands and codes at N = 16, 20, 24 | | 4/33, 9/35, 12/37 | 9/41, 13/43, 15/48 | 0/27, 3/31, 8/31 |
| acquisition with the boost mismatch, fast | | | | locked, 18.24 µs |

The jitter estimate at the same band and code without the delays and the sampling is 8.836 ps at tt, 9.843 ps at slow and 7.626 ps at fast (model/noise.py's jitter with the loop's delays set to zero, `signoff sim` of a development configuration that includes signoff/nunta.toml, on the parameter files of the runs above). The delays raise the closed loop's peaking near 2 to 3 MHz, where the oscillator's mirror noise meets the loop, and so take the jitter at slow over the 10 ps limit.

### Parameter file at tt

model/params/tt.params, the logic bench's loop parameters, is the fit at tt on the merged extraction of the drawn amplifier (`signoff sim model/params/fit.toml fit --corner tt`, the command of `make model-params`, into a run folder of its own and copied as the make target copies it). model/params/fit.toml includes signoff/nunta.toml, whose [[cell]] ta entry names build/layout/ta_merged.spice, and the fit writes a comment line that names the amplifier's netlist after comparing the corner netlist's ta subcircuit with that file. Against the file fitted on the schematic amplifier only the amplifier's figures moved: ta_gain 5.493 to 5.951, ta_range_late 638.3 to 594.8 ps, ta_range_early 441.7 to 608.0 ps, and the new ta_delay 5.383 ns, divider_delay 508 ps and reset_pulse 416.8 ps. Every other value came out the same to its last digit. tests/cases/logic_params_boundary.txt and logic_params_unreachable.txt are generated again from it by tests/cases/logic_params.py. `python3 benches/logic.py` then passed all 9 cases with no reset unknowns (cold starts at N = 16, 20 and 24 locked in 18.66, 18.50 and 18.90 µs in bands 4, 9 and 12 with codes 33, 35 and 37, 40 s of CPU). The logic's loop model (tb/loop_model.sv) reads and checks the three new names and does not apply them, since it steps the loop cycle by cycle.

## Parameters and how each is measured

Every run is a transistor run of the corner's schematic netlist through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, one ngspice thread each, two at a time. Each block carries its next stage and the top netlist's wire loads. Each value is checked against a sane span, and a run that fails, a measure that is missing or a value outside its span stops the fit.

| name | run | measure |
|---|---|---|
| band_B_f0 | oscillator with divider, output buffer, 100 fF spine, vtune through 2 kΩ, all 16 bands at 0.85 V in one transient of 12 ns steps | edges counted after 3 ns of settling |
| band_B_k1, k2, k3 | the same circuit at 0.45, 0.65, 0.85, 1.05 and 1.25 V in the band nearest each N of 16 to 24 at 0.85 V | cubic about 0.85 V, at most 1% residual. Other bands take the nearest fitted band's curve scaled to their own frequency at 0.85 V |
| pump_unit | bias, pump and filter with the oscillator on vtune, vctrl held at 0.85 V, detector inputs held | (up + down)/2 at code 58 over 58, checked against code 29 within 3% |
| pump_boost | the same, boost set | boost current over amplify current at code 58 |
| pump_offset | the same | up minus down at code 58, amplify, 0.85 V |
| filter_r, filter_c1, filter_c2 | ac admittance at vctrl of the same circuit at 1 kHz, 2 MHz and 50 MHz | C1 + C2 at 1 kHz, R and C2 of the lumped filter that gives the 2 MHz admittance. C2 above the pole (50 MHz) must agree within 20%, and R and C1 within 10% of the drawn devices (res_high_po 325 Ω/sq and 514 ppm/K, cap_mim_m3_1 2 fF/µm², ±14% and ±11% at the res and cap corners) |
| vtrim_lo, vtrim_mid, vtrim_hi | operating point of the same circuit | tap voltages |
| hold_tau | bias, pump and filter with hold set and vtune on vtrim_mid, vctrl and the zero node started at 0.45 V and at 1.25 V | time to settle within 5% of the start difference, over three, the larger of the two |
| bias_start | the same circuit with enable rising from zero current | time from enable until ibias stays within 0.8 mV (1% of its current) and every tap within 2 mV |
| ta_gain | amplifier with the reference through 50 Ω, 0.5 ns edges and the 1 pF pad, the divided edge through the divider's output stage, the detector, the TDC's input stages and the pump's switch gates as loads | slope of the output difference over the pin differences near ±20 ps |
| ta_range_late, ta_range_early | the same run, pin differences of +1.2 ns (divided late) and −1.2 ns (divided early) | (\|output − offset\| − \|input\|)/(A − 1), each side its own |
| ta_delay | the same run | mean of the reference path's and the divided path's delay, pin to output, at zero input on the line through the ±20 ps points, as the drawn bench reads it |
| reset_pulse | the same run, the detector behind the amplifier with its wire loads and the pump's switch gates | time that up and dn are high together, from the later rise to the earlier fall, mean over the ±20 ps cycles |
| divider_delay | divider bench on the schematic at the corner (divider note, section "Results") | osc rising edge to div rising edge at 1 GHz: 508, 680 and 395 ps at tt, slow and fast, the corner's figure at its temperature ends too |
| tdc_tap | TDC with its code loads, started 3 ns ahead of its stop | (tap 47 crossing − tap 0 crossing)/47 |
| reference_period, tdc_taps, tune_v0, divider_min | design values | 20 ns, 48, 0.85 V, 16 |

The oscillator's control input is a 90 fF capacitor in the hold and start-up runs (the largest input capacitance of the oscillator's own runs over the window and corners). In those runs vtune sits on a trim tap and vctrl does not see the oscillator, and a ring that runs for 2 to 4 µs would cost minutes.

The amplifier's latches and flags have no operating point that gmin or source stepping reaches, and the pseudo-transient operating point ran for more than four minutes without finishing. The amplifier run therefore ramps vdd from zero in 1 ns with no operating point and discards its first edge pair, whose output difference came 30 ps off the later ones in a run at tt.

The run gives one edge pair each 20 ns reference period, as the loop does. The spare first pair comes 8 ns in, after the amplifier's power-up clear has fallen (3.23 ns on the merged extraction at slow), and it is not read, but it must pass both edges. Otherwise the first read pair would be the first that the amplifier passed.

## Model bench

`python3 benches/loop.py --model` runs the whole model at the corner. It fits the corner, writes loop.params into $SIGNOFF_DIR, runs the logic's cold start (`benches/logic.py --params loop.params --ratio N --case cold`) at N = 16, 18, 20, 22 and 24, and evaluates the loop at the band and pump code that each cold start set, at the control voltage where that band gives N × 50 MHz. lock_time_us is the logic's time to the lock flag, bias start-up included, worst N. jitter_ps comes from model/noise.py at N = 20 with that cold start's band and code. All ngspice and Icarus runs share one pool of two.

A ratio whose cold start ends without lock or with cal_fail has no loop to judge. It prints its band, code and cal_fail, cold_start_failures counts it, the bandwidth and peaking figures are taken over the other ratios, and lock_time_us is left out, so that the lock_time row fails as unmeasured. Without a lock at N = 20 the jitter figure is left out as well.

| figure | meaning |
|---|---|
| bw_min_mhz, bw_max_mhz | smallest and largest open-loop crossover over N |
| bw3db_min_mhz, bw3db_max_mhz | the same for the closed-loop −3 dB frequency |
| peaking_db | largest closed-loop peaking over N |
| lock_time_us | longest cold start to the lock flag over N |
| jitter_ps | random jitter estimate at 1.0 GHz, with each source's share printed beside it |
| bw_nN_mhz, bw3db_nN_mhz, peaking_nN_db, phase_margin_nN_deg, band_nN, trim_code_nN, vctrl_nN, kvco_nN_mhz_per_v, lock_time_nN_us | each N |
| phase_margin_no_delay_nN_deg, peaking_no_delay_nN_db, bw3db_no_delay_nN_mhz | each N, the same loop without its delays and sampling, for comparison |
| trim_k_centre, trim_code_centre | the trim constant and the unrounded code that put the crossover on 1.91 MHz at N = 20 in the band the logic chose |
| param_*, fit_* | the fitted parameters and the fit's side figures (picked bands, drawn R and C1, C2 above the pole, amplifier offset and range on each side, pump currents) |
| bw_trim_cold_hot_min_mhz, _max_mhz, peaking_trim_cold_hot_db, trim_cold_hot_ok | trim at −40 °C, loop at 125 °C |
| bw_trim_hot_cold_min_mhz, _max_mhz, peaking_trim_hot_cold_db, trim_hot_cold_ok | trim at 125 °C, loop at −40 °C |
| acquisition_fast_ok, acquisition_fast_lock_us | fast corner only, cold start at N = 20 with pump_offset set to the boost mismatch |

### After the sequencer fix

The tables above ran before the logic waited for the bias. With a reset step of 50 cycles the band search counted while the fitted bias (1.28 µs at tt) was still starting, and it kept bands 7 and 9 at N = 16 and 18 (doc/logic.rst). The logic now waits 2 µs and its trim constant is 190. The model bench then gave the rows below (`signoff sim` of the model bench at each corner through a configuration that includes signoff/nunta.toml).

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| bandwidth_low, bw_min_mhz | at least 1.3 MHz | 1.846 | 1.929 | 1.553 |
| bandwidth_high, bw_max_mhz | at most 2.8 MHz | 1.953 | 2.195 | 1.741 |
| peaking (stretch) | at most 1.5 dB | 0.933 | 0.717 | 1.347 |
| lock_time | at most 25 µs | 19.04 | 19.34 | 19.16 |
| jitter | at most 10 ps | 8.65 | 9.08 | 8.14 |
| bands at N = 16, 20, 24 | | 4, 9, 12 | 9, 13, 15 | 0, 3, 8 |
| trim codes at N = 16, 20, 24 | | 33, 35, 37 | 41, 43, 48 | 27, 31, 31 |

### Cases

Temperature trim. The bench fits −40 °C and 125 °C at the corner's process and supply (a .temp card after the corner's header) with the same runs, except that the amplifier run holds only the two small differences and the range is taken from the corner's own run. An end at the corner's own temperature (125 °C at slow, −40 °C at fast) takes the corner's fit. The logic's cold start at each N with the parameters of one end gives the band and code, and the loop is evaluated with the parameters of the other end at the control voltage where that band reaches N × 50 MHz. A band that cannot reach it in the window is a failed case.

Acquisition with the full pump offset. At the fast corner the cold start at N = 20 runs once more with pump_offset replaced by the largest up-minus-down current in boost over vctrl of 0.45, 0.85 and 1.25 V (code 58), which is what the pump carries during pass-through acquisition, not divided by the amplifier's gain. The logic's model adds pump_offset over the reset overlap of every cycle.

A case that cannot finish is printed on stderr as not finished and leaves its figures out. The rows of the specification are judged on the figures above, and the bench exits with an error when the corner's fit, a run of the logic bench, the loop evaluation or the jitter run fails.

## Loop bench hook

Without --model the loop bench keeps its settling and transistor runs and fits the corner beside them (model/fit.py on one ngspice process, 107 s of CPU at slow), then runs the behavioural loop's phase step (model/behaviour.py) at the settling run's band, pump code, 1 ns initial error and length, and prints settling_error_pct, the difference of the two times to fall to a tenth of the first error, over the transistor loop's. The hook ran once outside the bench, with model/params/tt.params and the settling errors of an earlier loop bench run at tt (build/model/agreement.py): the phase step took 10.5 s of CPU time and gave 155.9 ns against 143.8 ns. That pairing is a check of the wiring only, because the earlier run had the oscillator before its flicker revision.

## Time step

| run | step | halved | change | margin a tenth of which it must stay under |
|---|---|---|---|---|
| tuning scans | 20 ps, trap, bypass | 10 ps | Kvco at the lock point +1.6% (band 9, N = 20) and +0.9% (band 12, N = 24), frequencies +0.1 to +0.3% | bandwidth_low 27% at tt, so 2.7% |
| amplifier | reltol 1e-3, 20 ps, from an operating point | reltol 1e-4, 10 ps, from power-up | gain 5.494 to 5.504 (0.2%), range 441.5 to 440.7 ps | ta gain row ±15%, so 1.5% |

Both checks ran once at tt on the netlists of an earlier run, before the oscillator's flicker revision (scratch runs in build/model/exp).

## Design failures

With the amplifier's and divider's delays in the loop the jitter estimate at slow rose from 9.84 to 10.30 ps, over the 10 ps limit of the jitter row, at the code trimmed at −40 °C (N = 20, band 13, code 33, crossover 1.80 MHz). The cause is the 6° of margin that the 7.9 ns of delay takes at slow's crossover, which raises the closed loop's gain where the mirror noise of the oscillator's bias meets the loop. No fix is made yet. The row is open.

A first form of the delay in model/loop_gain.py took exp(−s·T/2) for the detector's sampling, before any bench ran on it. On the slow run's parameters it takes a further 7 to 9° of margin and gives 1.644 dB of peaking, against the 1.5 dB stretch limit, while the behavioural loop's phase step at slow undershot by 11.5% where that form predicts 22.7%. The sampled form, which the loop model now uses, predicts 13.2%.

The first fit read R from the real part of the admittance at 50 MHz and gave 15.2 kΩ against 18.06 kΩ in the filter's own ac check (tt). Above the pole the stray conductance at vctrl is a sixth of 1/R. R is now taken near the crossover, at 2 MHz, where that conductance is negligible.

Taking C2 above the pole (1.151 pF at tt) and subtracting it at 2 MHz left the resistor's branch with 9.5% less reactance than C1 gives at tt and 12% less at 125 °C, and the 10% check stopped the 125 °C fit. C2 near the crossover is 1.094 pF, 5% below its value at 50 MHz. R and C2 are now solved together from the 2 MHz admittance with C1 + C2 from 1 kHz, and the 50 MHz value only checks C2 within 20%.

The first amplifier run started from an operating point at reltol 1e-4. Dynamic and true gmin stepping and source stepping failed, and the pseudo-transient operating point had not finished after more than four minutes (tt). A run at reltol 1e-3 found its operating point by true gmin stepping in about 40 s. The run now powers up from zero instead.

The first jitter call crashed on a run folder that did not exist, after every other figure had been printed, and the bench's non-zero exit voided all its rows. The bench now makes the folder, and a failed jitter run is reported as such.

The first complete bench at tt took 9.3 minutes on two cores against the 8 minutes planned, most of it in the amplifier runs (148 s at the corner, about 80 s at each temperature end) and the three tuning scans (about 160 s each). The amplifier run now starts first, and the corner's fit ends after about 3.4 minutes. With both temperature ends and their trim runs the command still took 10.2 minutes at fast (00:39:42 to 00:49:51 in its run folder). The temperature ends cost about 600 s of CPU time, of which the amplifier runs take 190 s and the full curves 210 s. The bench is not yet within 8 minutes.

The planted pump fault reruns the model bench at every corner, so the bench has 8 CPU minutes a corner on the time plan's scale. Each extreme corner lies at one temperature end (slow at 125 °C, fast at −40 °C), and the bench fitted that end a second time, with the same runs at the same temperature except the amplifier's wide differences. The corner's own fit now serves the end at its temperature (other_ends in benches/loop.py), and only the other end gets a fit of its own. At tt both ends still do. Every figure that the bench printed at slow and at fast came out the same with and without the second fit.

| run, `signoff sim signoff/nunta.toml model` | wall time | CPU, the command and every process under it |
|---|---|---|
| slow, both ends fitted | 166 s | 321.6 s |
| fast, both ends fitted | 215 s | 416.3 s |
| fast, the corner's fit at −40 °C | 148 s | 285.6 s |
| slow, the corner's fit at 125 °C | 171 s | 323.7 s |

These are development runs on the present tree with the amplifier fit at 20 ns, one after another on one machine. The machine grew busier over them, and the same runs took more CPU. The corner's amplifier run at slow took 56.6 s in the first run and 80.8 s in the last, and the last run's fits took 149.3 s at the corner and 112.5 s at −40 °C against 107.2 s and 87.0 s in the first. The end that is no longer fitted cost 79.3 s at slow and 117.0 s at fast in the runs with both ends. The loop bench's settling run at slow took 725.6 s of CPU on the same machine and tree against the plan's 900 s, in the quieter hour. On that scale the cut bench takes about 5.0 minutes at slow from the first run's parts less the end at 125 °C, and 5.9 minutes at fast from its last run, taken when the machine was busier.

| part, both ends fitted | slow | fast |
|---|---|---|
| fit at the corner | 107.2 s, of which the amplifier 56.6 s | 148.9 s, of which the amplifier 76.6 s |
| fit at −40 °C | 87.0 s, of which the amplifier 34.7 s | 117.0 s, the corner's own temperature |
| fit at 125 °C | 79.3 s, the corner's own temperature | 75.0 s, of which the amplifier 36.5 s |
| jitter | 18.8 s | 25.0 s |
| logic cold starts, trim and acquisition cases, and Python | 29 s | 50 s |
| whole command | 321.6 s | 416.3 s |

On the merged extraction of the drawn amplifier at slow the amplifier is not armed again within the 14 ns cycles that the run had, and the run stopped with "ta cycle 4: v(ta_div) rises 0 times". The same deck with the spare pair 3 ns in passed no output for it, 0.07 ns after the power-up clear had fallen, and gave the pair at 17.3 ns its reference output 7.0 ns later, at 24.3 ns. The cycles are now the 20 ns reference period and the spare pair comes 8 ns in. On the same extraction every pair then passed, the spare one too, at a gain of 5.78 over the small differences. The fit still stops there, on the late side's range, 1.223 ns against the sane span's 1.08 ns, because the +1.2 ns difference does not lie beyond the range of the extraction's late side at slow. Both runs are development runs of the fit's amplifier run alone, at slow, through a configuration that includes signoff/nunta.toml and gives the amplifier the layout and merged extraction in build/layout of the present tree (62 s of CPU with 14 ns cycles, 70 s with 20 ns). On the schematic the 20 ns cycles cost 56.6 s of CPU at slow against 52.8 s with 14 ns.

With the planted pump fault the cold start at N = 16 ended with cal_fail, and the first form of the bench stopped with an error, which voided every row, bandwidth_high too. A ratio that does not lock is now left out of the loop figures and only lock_time_us goes unprinted.

## Results

The slow and fast columns come from the same command with `--corner slow` and `--corner fast`. The tt column comes from `signoff sim build/model/dev.toml model --corner tt`, a configuration that includes signoff/nunta.toml and adds the bench as `python3 benches/loop.py --model` (the same bench as `make model-bench`), run on the schematic netlists of the working tree at the time, with the oscillator as revised for flicker noise and the amplifier in its replica form. model/params/tt.params comes from `make model-params`, the same fit alone, and holds the same values.

### Parameters

| parameter | tt | slow | fast |
|---|---|---|---|
| ta_gain | 5.493 | 5.837 | 4.967 |
| ta_range_early (one range, the smaller side, in this run) | 441.7 ps | 572.7 ps | 380.5 ps |
| ta_range_late (printed beside it in this run) | 638.3 ps | 904.4 ps | 510.3 ps |
| ta offset at the output | −102.9 ps | −179.0 ps | −25.0 ps |
| tdc_tap | 34.76 ps | 45.50 ps | 27.44 ps |
| pump_unit | 0.10119 µA | 0.08148 µA | 0.12572 µA |
| pump_boost | 5.940 | 5.943 | 5.940 |
| pump_offset | −4.5 nA | −4.3 nA | −6.2 nA |
| largest boost mismatch | −87.5 nA | +97.9 nA | −132.5 nA |
| filter_r | 18.075 kΩ (17.52 kΩ drawn) | 21.648 kΩ (20.98 kΩ drawn) | 15.101 kΩ (14.55 kΩ drawn) |
| filter_c1 | 32.74 pF (32.40 pF drawn) | 36.74 pF (35.96 pF drawn) | 28.96 pF (28.84 pF drawn) |
| filter_c2 | 1.094 pF (1.151 pF above the pole) | 1.209 pF (1.242 pF) | 0.984 pF (1.049 pF) |
| vtrim_lo, vtrim_mid, vtrim_hi | 0.6007, 0.8490, 1.0973 V | 0.5710, 0.8068, 1.0429 V | 0.6310, 0.8916, 1.1522 V |
| hold_tau | 136.6 ns | 188.4 ns | 86.3 ns |
| bias_start | 1.279 µs | 1.488 µs | 1.061 µs |
| largest cubic residual | 0.52% | 0.70% | 0.49% |

### Loop at each N, tt

| N | band | code | vctrl (V) | Kvco (MHz/V) | crossover (MHz) | −3 dB (MHz) | phase margin | peaking (dB) | lock time (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 7 | 29 | 0.659 | 604.8 | 1.683 | 2.382 | 69.5° | 1.00 | 29.42 |
| 18 | 9 | 31 | 0.702 | 624.8 | 1.654 | 2.336 | 69.5° | 1.02 | 18.46 |
| 20 | 9 | 34 | 0.849 | 718.1 | 1.862 | 2.668 | 69.2° | 0.93 | 16.96 |
| 22 | 11 | 34 | 0.834 | 797.7 | 1.880 | 2.696 | 69.1° | 0.92 | 17.06 |
| 24 | 12 | 36 | 0.879 | 833.2 | 1.904 | 2.736 | 69.1° | 0.91 | 17.76 |

The trim constant that puts the unrounded code on a 1.91 MHz crossover at N = 20 in band 9 is 186.9 (code 34.93 at a gain count of 107), against the logic's 187. The floor loses half a code on average, about 1.5% of bandwidth, which a constant near 190 would restore.

The band that the logic's search keeps at N = 16 and 18 (7 and 9) is not the band nearest the target at vtrim_mid (4 and 6), so the loop locks low in the window (0.659 and 0.702 V). Those two bands take the curve of the nearest fully scanned band scaled to their own frequency at 0.85 V. The cold start at N = 16 took 29.42 µs against the specification's 25 µs.

### Loop at each N, slow

| N | band | code | vctrl (V) | Kvco (MHz/V) | crossover (MHz) | −3 dB (MHz) | phase margin | peaking (dB) | lock time (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 9 | 39 | 0.848 | 516.2 | 1.919 | 2.888 | 67.1° | 0.72 | 17.42 |
| 18 | 11 | 41 | 0.860 | 569.4 | 1.973 | 2.983 | 66.8° | 0.71 | 17.86 |
| 20 | 13 | 42 | 0.840 | 644.3 | 2.050 | 3.121 | 66.3° | 0.69 | 17.82 |
| 22 | 14 | 45 | 0.885 | 686.7 | 2.121 | 3.247 | 66.0° | 0.67 | 18.34 |
| 24 | 15 | 46 | 0.909 | 729.7 | 2.113 | 3.232 | 66.0° | 0.67 | 17.60 |

At slow the logic kept the nearest band at every N, and the trim constant that centres N = 20 on 1.91 MHz is 170.9 (code 38.85). The amplifier's gain is 6.3% higher at slow than at tt, which accounts for most of the 10% higher crossover at N = 20, since the trim does not see the amplifier.

### Loop at each N, fast

| N | band | code | vctrl (V) | Kvco (MHz/V) | crossover (MHz) | −3 dB (MHz) | phase margin | peaking (dB) | lock time (µs) |
|---|---|---|---|---|---|---|---|---|---|
| 16 | 0 | 27 | 0.710 | 623.5 | 1.553 | 2.147 | 68.8° | 1.35 | 18.24 |
| 18 | 0 | 30 | 0.863 | 673.7 | 1.651 | 2.286 | 69.1° | 1.29 | 17.16 |
| 20 | 3 | 31 | 0.872 | 743.3 | 1.691 | 2.344 | 69.2° | 1.26 | 17.12 |
| 22 | 5 | 31 | 0.894 | 817.0 | 1.690 | 2.342 | 69.2° | 1.26 | 17.26 |
| 24 | 7 | 32 | 0.905 | 885.6 | 1.730 | 2.401 | 69.2° | 1.24 | 17.06 |

At fast the trim constant that centres N = 20 on 1.91 MHz is 210.0 (code 35.3). The amplifier's gain of 4.97 is the lowest of the three corners, and so is the bandwidth.

### Specification rows

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| bandwidth_low, bw_min_mhz | at least 1.3 MHz | 1.654 | 1.919 | 1.553 |
| bandwidth_high, bw_max_mhz | at most 2.8 MHz | 1.904 | 2.121 | 1.730 |
| peaking (stretch) | at most 1.5 dB | 1.015 | 0.720 | 1.347 |
| lock_time | at most 25 µs | 29.42 (missed, N = 16) | 18.34 | 18.24 |
| jitter | at most 10 ps | 8.78 | 9.18 | 8.14 |
| jitter_stretch | at most 8 ps | 8.78 (missed) | 9.18 (missed) | 8.14 (missed) |
| bw3db_min_mhz, bw3db_max_mhz | | 2.336, 2.736 | 2.888, 3.247 | 2.147, 2.401 |
| signoff sim wall time, two cores | | 9.2 min, no trim runs | 10.5 min, no trim runs | 11.6 min (10.2 min in the command) |

### Cases

| case | tt | slow | fast |
|---|---|---|---|
| fit at −40 °C | failed: the amplifier's outputs rise once and never again | failed, the same way | ta_gain 4.967 (the corner's own temperature) |
| fit at 125 °C | ta_gain 5.713 | ta_gain 5.837 (the corner's own temperature) | ta_gain 5.686 |
| trim at −40 °C, loop at 125 °C | not run, the −40 °C fit failed | not run, the same | 1.489 to 1.550 MHz, peaking 1.30 dB |
| trim at 125 °C, loop at −40 °C | not run | not run | 1.928 to 2.166 MHz, peaking 1.14 dB |
| acquisition with the boost mismatch, N = 20 | | | locked, 17.12 µs |

At fast the trim at −40 °C gives 1.489 to 1.550 MHz at 125 °C, against 1.553 to 1.730 MHz at −40 °C, and the trim at 125 °C gives 1.928 to 2.166 MHz at −40 °C. Both stay inside the specification's 1.3 to 2.8 MHz. The amplifier's gain is 4.967 at −40 °C and 5.686 at 125 °C, so the step is not the amplifier's alone. The bandwidth at 125 °C with its own trim was not printed.

At tt and −40 °C neither amplifier output rises again after a glitch at power-up, both in the bench's run from power-up and in a copy started from an operating point (reltol 1e-3, build/model/exp). The same run at 27 °C passes every cycle. The cause is the arm keeper of the amplifier's edge flags, which wins over its pull-up when cold (doc/notes/ta.md, design failures). The temperature case stays open until the amplifier works cold.

### Planted fault

tests/faults/circuit_pump_legs_wide.patch draws the pump's seven code legs at twice the reference unit's width. On a copy of the tree in build/model_fault at tt, `signoff sim model/params/fit.toml model --corner tt` measured pump_unit 0.2347 µA against 0.1012 µA. The trim codes stayed near the clean run's (31, 30, 31 and 34 at N = 18 to 24 against 31, 34, 34 and 36), because the trim counts only the oscillator, and bw_max_mhz rose to 3.903 MHz against 2.8 MHz, so bandwidth_high was missed (bw_min_mhz 3.062 MHz). The cold start at N = 16 ended with cal_fail, so lock_time_us was not printed. The logic's cold starts at N = 20, 22 and 24 kept bands 12, 13 and 13.

With the amplifier's fit at the 20 ns period the fault was run again at slow, on a copy of the tree with the patch applied (`signoff sim signoff/nunta.toml model --corner slow`, development run). pump_unit read 0.2034 µA against 0.0815 µA in the clean run, and bw_max_mhz 4.577 MHz against 2.195 MHz, so bandwidth_high was missed. The other rows were met (bw_min_mhz 4.256 MHz, peaking 1.356 dB, lock_time 18.38 µs, jitter 6.255 ps). The command took 169 s of wall time and 327 s of CPU.

With the loop's delays and sampling in the model, the clean-clone CI run of commit d0ae083 did not catch the fault. Under the patch the model bench stopped at tt and fast with "the open-loop gain crosses unity 0 times between 1000 and 2.5e+07 Hz". The trim's centring search tries pump codes up to 500, and with twice the unit current a high code leaves the sampled loop above unity up to half the reference frequency, where the sampled loop ends. The search now takes such a code as crossing over at half the reference frequency, a bound from below that keeps the search's error rising with the code. On a copy of the tree with the patch applied (`signoff sim signoff/nunta.toml model`, development runs at tt and fast) bw_max_mhz read 4.431 and 3.913 MHz, so bandwidth_high was missed at both. The whole CI was not run again on that change.

### A run without its settings

`make model-params` stopped with "bench 'model' needs a name of its own" once signoff/nunta.toml gained the model bench, because model/params/fit.toml includes that file and also listed a bench of the same name. fit.toml now holds the fit bench alone, and `make model-bench` takes the model bench through the include.

In the CI run of commit 656ca27 the model bench stopped at fast in the fit's amplifier run, with a fatal BSIM4 parameter check (Vsat not positive at −40 °C in one pfet bin). The same deck had passed in a run of the bench outside CI. Its log had no line of the compatibility mode, so ngspice had started without the folder's .spiceinit, and the kit's model checks, which that file turns off, stopped the run. The fit runs two ngspice processes in one folder, and each run rewrote .spiceinit in place, so one process could read it while the other had just emptied it. benches/spice.py now writes the file once and by rename (tests/test_spice.py).
