# Noise budget

The random jitter of NUNTA is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so model/noise.py builds the phase noise at 1.0 GHz from simulated sensitivities and from `.noise` of the blocks at their bias points, shapes each source by the closed loop and integrates from 10 kHz to 25 MHz. No figure below is the jitter of a noiseless run.

`jitter(folder, vdd, params, band, code, ratio=20)` is the function that the model bench calls. params is a loop parameter file as read by model/fit.py. It returns `jitter_ps`, the share of each source in ps (`contributions_ps`), the phase noise of each source and of the total in dBc/Hz over 400 offsets (`phase_noise_dbc`, `total_dbc`, `frequency`), and the figures of the method (ISF, kick checks, lock point, crossover). One call takes about 60 s of CPU on one core at each corner.

## Method

**Oscillator ISF.** The oscillator's devices are placed at the top level of a deck so that the ring nets can be kicked and held. The ring runs at the band and control voltage where the parameter file's fit gives N times the reference, with the output buffer, 100 fF of spine and 17.5 fF on `osc` (wire and an estimate of the divider's clock input, which keeps the divider's 197 devices out of the run). A free run of 30 ns plus four cycles gives the period and the node voltages over one cycle. One transient then applies 36 triangular charge pulses of 10 ps, six cycles apart, at 200 steps a cycle: 24 of 4 fC on `ring1` at evenly spread points of the cycle, 6 of 8 fC on `ring1` to check linearity, and 6 of 4 fC on `ring2` to check symmetry. Each kick's phase shift is the step between straight lines fitted to the `ring1` rising edges of the segments before and after it, leaving out the edges from half a pulse before a kick to 1.5 cycles after it. Each segment has its own period, so the slow drift of the bias nets does not read as a step. The sensitivity h(x) = Δφ/Δq in rad/C is fitted by a Fourier series of 8 harmonics. The three stages are identical and equally loaded, so ring2 and ring3 carry ring1's ISF shifted by a third of the cycle, which the `ring2` kicks confirm.

**Ring devices.** At 16 points of the free cycle the three ring nodes are held at their voltages by sources, and `.noise` gives the current noise into `ring1` of every device, split into its total and its flicker part. Each device's noise follows the cycle. Hajimiri's model with the noise modulation folded into the ISF gives

L(f) = 3 [Σ mean(h² S_d(x, f0)) + Σ mean(h √S_fl,d(x, f))²] / (8π² f²)

where the first sum is the noise near the carrier's harmonics (the device's whole density at f0) and the second the flicker upconverted through the mean of the effective ISF, both over devices d. The factor 3 counts the three nodes. The tune path's devices are left out of this sum and carried as frequency noise.

**Tune path.** Replica starvers (copies of `Xnstarve1` and `Xpstarve1` with their drains held at 0.3 V and vdd − 0.3 V) carry the starved current of the held ring. `.noise` of each replica current, input at `vtune`, refers each tune-path device to an equivalent `vtune` noise. The n and p replicas are weighted equally, so a device that moves both currents counts once. The frequency noise is Kvco² S_v(f), with Kvco the slope of the parameter file's fit at the lock voltage, and L = Kvco² S_v / (2 f²). The groups are the tune device, the tune resistor, the floor device and its resistor (oscillator floor), the lvt pfet sum mirror, the nbias mirror (`Xndiode` and `Xncopy`) and the pbias diode.

**Loop sources.** The pump runs with the bias block, code `code`, boost and hold off, both branches on and vctrl held at the lock voltage. Its output current noise S_i reaches vctrl only while the detector's reset pulse holds both branches on, reset_pulse of each 20 ns cycle. reset_pulse is the parameter file's, which model/fit.py measures at the corner on the detector behind the amplifier in the amplifier run (doc/notes/model.md). Without a parameter file the script takes the detector bench's figure at the corner (421.5, 538 and 294 ps at tt, slow and fast). The pump is referred to the amplifier's input as time, S_t = d S_i (T_ref / (A I_cp))². Gate edges use one chain cell of the amplifier held at mid-supply with its input high: its drain current noise and current from `.noise` in fast and slow mode give per edge S_t = S_w τ / (I² f_s) + (τ/I)² S_fl(f), with τ the first cut's cell delay (NUNTA architecture, Time amplifier: 39 ps tt, 56 ps slow, 29 ps fast, and A times that in slow mode) and f_s the rate at which the edge is sampled. The reference receiver's first gate integrates over the pad's 0.5 ns edge. The counts are 12 input edges (receivers and flags of both inputs, the divider's retiming flop), 24 fast chain edges not divided, 24 slow chain edges divided by A, 4 detector edges divided by A, and 3 output buffer edges after the loop. The filter resistor is 4kTR in series with C1, seen at vctrl through C1/(C1 + C2 + sRC1C2).

**Loop shaping.** The open loop is the model's, G(s) = A I_cp Z(s) Kvco / (N s) exp(−s τ) with Z = 1/(sC2) in parallel with R + 1/(sC1), sampled once a reference period (model/loop_gain.py, and doc/notes/model.md, section "Delays"). τ is the amplifier's delay at zero input and the divider's. The sampled loop ends at half the reference frequency, which is the top of the integration band. The oscillator's sources pass |1/(1+G)|², the time sources |G/(1+G)|² and then L = (2π f0)² S_t / 2. The output buffer is not shaped. Jitter is √(2∫L df) / (2π f0) over 10 kHz to 25 MHz.

| source | simulated or estimated |
|---|---|
| ring devices | simulated, ISF from kicks and current noise from `.noise` at 16 held points |
| tune device, tune resistor, oscillator floor, sum mirror, nbias mirror, pbias diode | simulated by `.noise`, equal weighting of the n and p starved currents is an estimate |
| pump | simulated by `.noise`, gating by the reset pulse is an estimate |
| reference input, amplifier chains, detector, output buffer | estimated, edge counts and cell delays as stated, cell noise and current from `.noise` |
| filter resistor | 4kTR, no flicker because no dc current flows in it |

Not included: supply noise, the reference source's own phase noise and its 50 Ω source, the bias block's noise into anything but the pump.

## Results

The runs are `signoff sim build/noise/dev.toml noise --corner C` for slow and fast and `make noise-plot` (the same bench through build/noise/plot.toml) for tt, where build/noise/dev.toml includes signoff/nunta.toml and adds a bench `noise` running `python3 model/noise.py` on vco, divider, outbuf, bias, pump and filter. Without a parameter file the script takes the loop bench's band, pump code, lock vctrl and Kvco at the corner (tt band 9, code 36, 0.863 V, 641 MHz/V; slow band 13, code 41, 0.821 V, 565 MHz/V; fast band 4, code 33, 0.864 V, 696 MHz/V), a straight tuning curve through that point, A = 6, 0.1 µA a code and the filter's design values (18 kΩ, 33 pF, 1 pF). The crossover is 1.90 MHz at tt, 1.91 MHz at slow and 1.89 MHz at fast. All blocks are schematic transistors.

| source, ps rms | tt | slow | fast |
|---|---|---|---|
| nbias mirror | 29.23 | 25.31 | 31.04 |
| sum mirror | 6.66 | 6.75 | 6.62 |
| ring devices | 2.69 | 2.59 | 2.77 |
| pbias diode | 1.98 | 1.78 | 2.06 |
| filter resistor | 1.57 | 1.59 | 1.50 |
| tune resistor | 1.32 | 1.46 | 1.16 |
| oscillator floor | 1.06 | 1.21 | 0.93 |
| pump | 0.61 | 0.53 | 0.70 |
| tune device | 0.55 | 0.69 | 0.44 |
| amplifier chains | 0.09 | 0.16 | 0.05 |
| reference input | 0.08 | 0.11 | 0.06 |
| output buffer | 0.01 | 0.03 | 0.01 |
| detector | 0.004 | 0.006 | 0.002 |
| total | 30.26 | 26.51 | 32.00 |

| figure | tt | slow | fast |
|---|---|---|---|
| ring frequency, GHz | 1.0023 | 1.0034 | 1.0024 |
| ISF rms, rad/fC | 1.98e-3 | 2.59e-3 | 1.52e-3 |
| ISF mean, rad/fC | −9.1e-5 | 1.5e-5 | −1.3e-4 |
| 8 fC against 4 fC kicks, share of the largest sensitivity | 4.2% | 0.9% | 4.4% |
| ring2 against shifted ring1, same share | 4.4% | 3.8% | 4.4% |
| largest edge residual of the segment lines, ps | 0.015 | 0.017 | 0.013 |
| ring devices alone, open loop L(1 MHz), dBc/Hz | −97.4 | −97.9 | −97.0 |
| same, white part only | −104.0 | −101.9 | −105.8 |
| tune path, open loop L(1 MHz), dBc/Hz | −76.1 | −77.3 | −75.6 |

![Phase noise by source at tt](../phase_noise.png)

The table above is the first oscillator's, with the nbias mirror on standard nfets (4/0.3 and 8/0.3 µm). The estimate missed the specification's 10 ps at every corner, worst at fast with 32.0 ps. The largest source was the flicker noise of that mirror, whose relative current noise reaches the frequency through the ring's current sensitivity, so the tune path's open-loop phase noise at 1 MHz was about 21 dB above the ring's own. Every source but the oscillator's bias chain stayed within the budget's lines.

The oscillator's first jitter attempt moved the nbias mirror to lvt nfets and gave the sum mirror four times the gate area (doc/notes/vco.md). The model bench, which runs this budget on the parameters fitted at its corner and at the band and code of its own cold start at N = 20, then gives the figures below.

| source, ps rms | tt | slow |
|---|---|---|
| sum mirror | 5.67 | 6.05 |
| nbias mirror | 5.38 | 5.53 |
| total | 8.65 | 9.08 |

The tt and slow columns come from `signoff sim` of the model bench at each corner through a configuration that includes signoff/nunta.toml. The estimate meets 10 ps and misses the 8 ps stretch row. The two mirrors are still the largest sources.

### Lowest trimmed crossover

The specification takes the jitter at the lowest crossover that the corner's trims give at N = 20, trimmed at the corner's own temperature and at the other temperature end. The model bench therefore runs the budget on the corner's own parameters at each trim's band and code: its own cold start at N = 20, and the cold start at N = 20 on the parameters fitted at each temperature end other than the corner's own (both ends at tt, 125 °C at fast, −40 °C at slow). It compares the crossovers of those loops at the corner and gives jitter_ps at the lowest one, with jitter_own_trim_ps beside it. A trim that does not lock, or an end whose fit does not finish, leaves jitter_ps out, so the row fails.

`signoff sim` of the model bench at slow on this revision (development run, extracted amplifier) gave 8.664 ps at the corner's own trim (code 43, crossover 2.288 MHz) and 9.836 ps at the code that the logic trims at −40 °C (code 33, 1.801 MHz), where the sum mirror gives 6.49 ps and the nbias mirror 6.08 ps. The figure meets 10 ps with 0.16 ps to spare and misses the 8 ps stretch row. The trim sets its code from the oscillator's counts alone, so the amplifier's gain of 6.44 at slow on this revision, against 5.84 before, raises the crossover at every code.

### With the loop's delays

The loop now carries the amplifier's delay at zero input, the divider's delay and the detector's sampling (doc/notes/model.md, section "Delays"), and the pump's gating takes the reset pulse that the fit measures at the corner. The model bench at each corner (`signoff sim model/params/fit.toml model --corner C`, development runs on the working tree) gives the figures below, and the same budget at the same band and code with the delays set to zero gives the column beside them.

| figure | tt | slow | fast |
|---|---|---|---|
| jitter_ps, at the lowest trimmed crossover | 9.148 ps, code 31 trimmed at −40 °C | 10.30 ps, code 33 trimmed at −40 °C | 7.853 ps, the own code 31 |
| the same without the delays | 8.836 ps | 9.843 ps | 7.626 ps |
| jitter at the corner's own trim | 8.614 ps | 9.202 ps | 7.853 ps |
| sum mirror and nbias mirror (starver_mirror_n) there | 6.01 and 5.69 ps | 6.82 and 6.32 ps | 5.11 and 4.96 ps |
| reset pulse in the pump's gating | 416.8 ps | 558.6 ps | 315.1 ps |

The delays add 0.3 to 0.5 ps, through the closed loop's peaking, and the estimate at slow misses the 10 ps row. The 8 ps stretch row is missed at tt and slow and met at fast.

The plot is doc/phase_noise.png, generated by `make noise-plot` with model/noise.py on model/params/tt.params at band 9 and code 35, which gives 8.65 ps at tt.

## Narrower bands

The fallback of the plan review (NUNTA plan review, second round, F6) narrows the bands toward a Kvco/f of 0.35 per volt with steps near 5% and starves the ring more lightly. A mirror's noise is a relative current noise, and it reaches the frequency through the ring's sensitivity d ln f / d ln I whatever the tune path's slope. Narrowing the bands through the tune path alone (more floor current) leaves the mirror terms unchanged. If the narrowing comes from lighter starving, so that d ln f / d ln I falls with Kvco/f, every source of the control path scales by 0.35 over the present Kvco/f, a factor of 0.547 at tt, 0.622 at slow and 0.504 at fast, and the pump by the square root of it because the trim raises its code. With the ring's own noise unchanged this gives 16.7 ps at tt, 16.6 ps at slow and 16.3 ps at fast, still above 10 ps. To reach 10 ps the mirrors' relative flicker must also fall to 0.58 to 0.60 of today's (0.45 to 0.46 for the stretch 8 ps), about three times the gate area of `Xndiode`, `Xncopy`, `Xsum` and `Xsum_copy` at the same current density. Without the narrower bands it must fall to about 0.31 at tt, ten times the area. These figures scale the three runs above and are not simulated.

## Convergence

At tt, 400 steps a cycle in the kick run against 200 moved the ISF rms from 1.976e-3 to 1.970e-3 rad/fC, the ring devices' share from 2.688 to 2.679 ps and the total by under 0.01 ps (`signoff sim build/noise/steps.toml noise --corner tt`, a copy of the dev configuration with `--steps 400`). The step is 5 ps at 200 steps a cycle.

## Design notes

**Kicks read as nonlinear.** With one period fitted over the whole kick run, the 8 fC kicks departed from the 4 fC ones by 38% of the largest sensitivity (tt). The ring's period was still drifting by about 0.02 ps a cycle 12 ns after start, as `pbias` and `nbias` settled, and the edge residual was 0.58 ps. The free run now settles for 30 ns and each segment between kicks gets its own straight line, which brought the residual to 0.012 ps and the linearity check to 5%.

**A kick on an edge.** A kick that falls at a rising edge moves that edge directly, so edges within half a pulse before a kick are left out. At fast, with kicks five cycles apart, one segment was then left with two usable edges and the run stopped. The kicks are six cycles apart.

**No device contributions.** ngspice writes the per-device noise vectors only when the noise command carries its points-per-summary argument, so every analysis ends with `1`.

**Pump operating point.** The pump and bias deck converged in `op` but failed in the noise analysis's own operating point (too many iterations). The deck now runs `op` first and seeds the noise deck with `.nodeset` of every node voltage of that run. ibias must then lie between 0.4 and 0.8 V, or the run fails as a bias that did not start. The noise input source needs an AC value, so the supply carries `ac 1`.

**KLU.** KLU breaks `.noise`, so every noise deck uses the sparse solver, and only the transients use KLU.

## Failure handling

The script fails, with no figures, on a missing or garbled parameter, a band whose fit does not reach the target inside 0.45 to 1.25 V, a ring that gives too few edges, a segment with fewer than three usable edges, kicks of twice the charge that depart by more than 15% of the largest sensitivity, ring2's kicks that depart from ring1's shifted ISF by more than 15%, a noise run without device vectors or with a truncated raw file, a pump deck whose bias did not start, and any ngspice error. tests/test_noise.py holds the known answers: a flat −100 dBc/Hz over 10 kHz to 25 MHz is 11.25 ps at 1 GHz, a 1/f² spectrum integrates to its closed form, the oscillator's shaping falls 40 dB a decade to |1/G|² below the bandwidth and the reference's to |G|² above it (on the loop without sampling, since the sampled loop ends at half the reference frequency), and synthetic edge trains return their kick shifts with sign and order, also under a slow drift of the period.
