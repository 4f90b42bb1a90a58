# NUNTA

NUNTA is a 0.8 to 1.2 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, for the core clock of a many-core accelerator. A dual-delay inverter-chain time amplifier of gain 6 sits ahead of the phase-frequency detector, so the pump current and its noise are cut by six while the loop dynamics stay put. The amplifier's outputs also feed a delay-line TDC that monitors the static phase error.

```
               through          clear      code, boost, hold      tune_sel            band
                  |               |               |                   |                 |
ref_in ----> +------+ ta_ref -> +-----+ up, dn -> +------+ vctrl -> +--------+ vtune -> +-----+ osc --+--> +--------+
             |  ta  | ta_div -> | pfd |           | pump |          | filter |          | vco |       |    | outbuf | --> clk_out
       +---> +------+    |      +-----+           +------+          +--------+          +-----+       |    +--------+
       |                 |                           ^ ibias           ^ vtrim taps                   |
       |                 +----> +-----+              |                 |                              |
       |                        | tdc | --> code0..code47, sign   +------+                            |
       |                        +-----+                           | bias |                            |
       |                                                          +------+                            |
       +------------------------ div <----- +---------+ <---------------------------------------------+
                                            | divider | <-- p0 p1 p2
                                            +---------+
```

The nine analog blocks are hand-written SPICE subcircuits on sky130_fd_pr devices, one a file in analog/, and analog/nunta.spice joins them with estimated wire loads. The amplifier is the one drawn block. layout/ta.py draws it with klayout.db, and signoff/ta.toml and every bench of signoff/nunta.toml that holds it simulate its extracted netlist. The logic in rtl/ runs start-up, band search, bandwidth trim, lock detection and the monitor, clocked at the reference (doc/logic.rst). The model in model/ is fitted to the blocks at each corner and serves the bandwidth, lock time and jitter rows (doc/notes/model.md, doc/notes/behaviour.md, doc/notes/noise.md). The transistor loop benches preset the codes that the logic would set.

## Tools

The project needs ngspice, OpenVAF, Icarus Verilog (iverilog and vvp), Yosys with read_slang built in, Magic and Netgen, GNU make, Python 3 with numpy, scipy, matplotlib, pytest and the klayout module (PYTHON_EXE names the Python that runs the layout script, python3 by default), the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off tool that judges the benches against the specification's limits and checks the drawn amplifier's DRC, LVS and extraction. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything still failing is listed in signoff/pending. signoff/nunta.toml holds the specification's rows for the whole PLL, and signoff/ta.toml the drawn amplifier alone.

## Commands

| command | what it does |
|---|---|
| `make loop` | the closed loop at N = 20 at tt, from preset band, pump code and vctrl with a 1 ns initial phase error, with the model's phase step beside it, and prints its figures |
| `make test` | the pytest tests, the logic's lint, then `signoff run` on signoff/ta.toml with 2 cores beside signoff/nunta.toml with 6, then the open items; it fails if either configuration fails |
| `make tuning`, `make amplifier` | one bench at one corner (`CORNER=slow`) |
| `make model-bench` | the model bench at one corner (`CORNER=slow`): block fits, cold starts with the logic, bandwidth, peaking, lock time and jitter |
| `make model-params` | refits model/params/tt.params, the logic bench's loop parameters, at tt |
| `make logic`, `make lint-logic` | the logic bench in Icarus, and Yosys's read_slang and synthesis with no latch |
| `make phase-step` | the model's phase step at tt against a stored transistor settling run |
| `make noise-plot` | the jitter estimate at tt and doc/phase_noise.png |
| `make amplifier-cell` | the amplifier's cell-level run at slow for the switch-edge terms |
| `make loop-full` | the whole loop on transistors for 2.5 µs at tt |
| `make loop-step` | the loop bench's two runs at tt with the largest time step and with half of it |
| `make swaps` | the stages in which stand-ins were replaced by transistors one block at a time |
| `make layout` | draws the amplifier into build/layout/ta.gds and writes its extracted netlist with parallel fingers merged, build/layout/ta_merged.spice |
| `make layout-plot` | renders doc/ta_layout.png from the GDS |
| `make monitor` | the monitor bench at one corner (`CORNER=slow`), amplifier extracted (doc/notes/monitor.md) |

`bash .ci/run` installs the Python packages, checks that the tools are present, adds a swap file where the machine has little swap, runs `make test`, and prints the wall time of each configuration and of the whole run. doc/notes/ci.md holds the time plan of every bench and fault.

## Results

Every figure below comes from a bench run on transistors, with the amplifier as its merged extraction and the other blocks as schematics, or from the model fitted to them. Each row names its bench, its netlist and the run that made it. The model rows are model figures.

### Specification rows

| row | limit | tt | slow | fast | bench and source |
|---|---|---|---|---|---|
| tuning_low, lowest band at 0.45 V | at most 0.8 GHz | 0.515 | 0.411 | 0.660 | tuning, schematic, CI run of commit d0ae083 |
| tuning_high, highest band at 1.25 V | at least 1.2 GHz | 1.796 | 1.420 | 2.194 | tuning, schematic, CI run of commit d0ae083 |
| band_overlap | at least 25 % | 83.9 | 81.7 | 86.3 | tuning, schematic, CI run of commit d0ae083 |
| ta_gain | 5.1 to 6.9 | 6.010 | 6.470 | 5.595 | amplifier, extracted, CI run of commit d0ae083 |
| ta_linear_range | at least 200 ps | 260.0 | 259.9 | 260.0 | amplifier, extracted, the grid's end and so a lower bound, CI run of commit d0ae083 |
| ta_saturation_sign | 1 | 1 | 1 | 1 | amplifier, extracted, ±220 ps to ±2 ns with ±500 ps and ±1 ns, CI run of commit d0ae083 |
| bandwidth_low, crossover after trim, N = 16 to 24 | at least 1.3 MHz | 1.994 | 2.107 | 1.732 | model with the loop's delays and sampling, CI run of commit d0ae083 |
| bandwidth_high, the same | at most 2.8 MHz | 2.110 | 2.392 | 1.943 | model with the loop's delays and sampling, CI run of commit d0ae083 |
| peaking, worst N (stretch) | at most 1.5 dB | 0.93 | 0.74 | 1.29 | model with the loop's delays and sampling, CI run of commit d0ae083 |
| lock_time, cold start, worst N | at most 25 µs | 19.04 | 19.40 | 19.16 | model with the logic, CI run of commit d0ae083 |
| jitter, estimate at 1.0 GHz at N = 20, at the lowest trimmed crossover | at most 10 ps | 9.13 | 10.29 | 7.83 | model with the loop's delays, estimate, missed at slow, CI run of commit d0ae083 |
| jitter_stretch | at most 8 ps | 9.13 | 10.29 | 7.83 | model, estimate, missed at tt and slow, CI run of commit d0ae083 |
| lock_typical, lock_corners | 1 | not printed | not printed | not printed | loop, settling run, withheld since its step check failed at tt and fast and was not run at slow (signoff/pending), CI run of commit d0ae083 |
| loop_count | 1 | 1 | 1 | 1 | loop, transistor run, amplifier extracted, CI run of commit d0ae083 |
| loop_correction | 1 | 1 | 1 | 1 | loop, transistor run, amplifier extracted, CI run of commit d0ae083 |
| power_analog, in lock at 1.0 GHz | at most 20 mW | 8.48 |  |  | loop, transistor run, amplifier extracted, CI run of commit d0ae083 |
| model_agreement, phase-step settling | at most 20 % | not printed | not printed | not printed | loop, withheld as lock is (signoff/pending), CI run of commit d0ae083 |
| monitor_lsb, phase-error LSB at the amplifier input, widest measured code | at most 20 ps | 12.32 | 14.89 | 10.05 | monitor, amplifier extracted, zero code and codes 42 to 46 of each side, CI run of commit 7ac1440 |
| logic_failures, logic_cases, logic_reset | 0, at least 8, 0 | 0, 9, 0 | | | logic, RTL in Icarus, CI run of commit d0ae083 |

The tuning rows come from the tuning bench after the oscillator's bias mirrors were revised (doc/notes/vco.md). The model rows come from the model bench, which fits the blocks at its corner, runs the logic's cold start at N = 16 to 24 in Icarus around the fitted loop and takes the trim code that the logic set (doc/notes/model.md). The jitter is an estimate from .noise and the ring's impulse sensitivity, not a noiseless transient (doc/notes/noise.md). ta_linear_range reads the end of the amplifier bench's grid at every corner, since no 40 ps span leaves 10% of the gain, so the figure is a lower bound at 260 ps and not the amplifier's range. Every row that is not met, and every part not built yet, stands in signoff/pending with its reason.

![Phase noise by source at tt](doc/phase_noise.png)

The plot is doc/phase_noise.png, generated by `make noise-plot` (8.65 ps at tt) on the parameters of an earlier revision, before the loop's delays and the refitted tt parameters, and it has not been generated again.

### Model bench

The columns come from the CI run of commit d0ae083, with the amplifier extracted. The loop gain carries the amplifier's delay at zero input from the fit, the divider's delay and the detector's sampling in its discrete-time form (doc/notes/model.md).

| figure | tt | slow | fast |
|---|---|---|---|
| band and trim code at N = 16, 20, 24 | 4/33, 9/35, 12/37 | 9/41, 13/43, 15/48 | 0/27, 3/31, 8/31 |
| amplifier delay at zero input, divider delay | 5.389 and 0.508 ns | 7.244 and 0.680 ns | 4.109 and 0.395 ns |
| detector reset pulse in the fit's amplifier run | 416.8 ps | 558.4 ps | 314.5 ps |
| phase margin at the lowest and highest crossover | 64.8° at N = 16 and 64.2° at N = 24, 68.8° and 68.5° without the delays | 60.4° at N = 18 and 58.0° at N = 24, 66.0° and 64.3° without the delays | 66.4° at N = 16 and 66.2° at N = 22, 69.2° and 69.4° without the delays |
| closed-loop −3 dB frequency, lowest and highest over N | 3.17 and 3.40 MHz | 3.61 and 4.19 MHz | 2.56 and 2.93 MHz |
| amplifier gain in the fit's short run | 5.97 | 6.45 | 5.57 |
| pump unit current | 0.101 µA | 0.081 µA | 0.126 µA |
| filter R, C1 and C2 | 18.08 kΩ, 32.74 pF, 1.094 pF | 21.65 kΩ, 36.74 pF, 1.209 pF | 15.10 kΩ, 28.96 pF, 0.984 pF |
| bias start from zero current | 1.28 µs | 1.49 µs | 1.06 µs |
| jitter at the corner's own trim, crossover at N = 20 | 8.60 ps, 2.07 MHz | 9.20 ps, 2.29 MHz | 7.83 ps, 1.89 MHz |
| jitter at the lowest trimmed crossover, its trim and code | 9.13 ps, trimmed at −40 °C, code 31 | 10.29 ps, trimmed at −40 °C, code 33 | 7.83 ps, the own trim, code 31 |
| largest jitter sources there, sum and nbias mirrors | 6.00 and 5.68 ps | 6.81 and 6.32 ps | 5.10 and 4.95 ps |

The fast corner also runs the acquisition case with the full undivided pump offset in boost, which locked. Every corner runs the trims at both temperature ends and measures each at the other end and at the corner itself (doc/notes/noise.md, section "Lowest trimmed crossover").

### Logic bench

| case | result |
|---|---|
| cold start at N = 16, 20, 24 | locked in 18.66, 18.50 and 18.90 µs, bands 4, 9 and 12, codes 33, 35 and 37 |
| N rewritten from 20 to 24 in lock | locked again in 16.48 µs |
| target on a band boundary | locked in 18.42 µs in band 8 |
| target that no band reaches | cal_fail at 26.78 µs |
| divided clock stopped in lock | loss_of_lock after 10 cycles, locked cleared |
| bad writes (odd N, N out of range, pump code 0) | refused, bad_write set, lock kept |
| overrides of band and pump code | locked again with the override codes |
| reset test | no unknown output after reset |

These come from `python3 benches/logic.py` on model/params/tt.params, the loop parameters fitted at tt (doc/logic.rst).

### Loop bench

The loop bench (benches/loop.py) scans the transistor ring's bands at 0.85 V, fits a cubic tuning curve to the nearest band, presets the band, a pump code scaled from the measured gain and vctrl at the fitted lock voltage, and starts the reference 1 ns ahead of the divided clock. The bias, pump, filter and oscillator bias start from the operating point of those blocks alone at the preset codes, which also gives the capacitance at vctrl and at the filter's zero node, and the detector from its state after settling alone while clear. The settling run has the oscillator and divider as fitted behavioural stand-ins, the tdc as the load of its inputs, and every other block on transistors with the amplifier extracted, for 50 reference cycles, the count that the model's phase step at fast needs with a fifth of margin (doc/notes/loop.md). The transistor run has every block on transistors. It takes the mean of eight divided periods at the preset vctrl from the seeded blocks with the ring, divider and output buffer running alone, corrects vctrl by one step of the fitted gain, measures the mean again, starts the whole loop from that smaller circuit's state at the corrected vctrl, and places the reference 100 ps ahead of its first divided edge for one warm-up cycle and ten counted reference cycles. Each cycle's charge is counted on the measured capacitances, and its sign is judged about the null of the run's own charge against error, which must lie within the 120 ps static phase error. The two runs and the model's fit at the corner go two at a time, the fit after the settling run. The bench then runs the model's phase step from the settling run's first error, and settling_error_pct compares the times at which the two errors fall to a tenth of their start.

| figure | tt | slow | fast |
|---|---|---|---|
| band, pump code | 9, 33 | 13, 37 | 3, 31 |
| fitted lock vctrl, Kvco | 0.836 V, 710 MHz/V | 0.819 V, 624 MHz/V | 0.867 V, 746 MHz/V |
| locked, settling run | not printed | not printed | not printed |
| first and final error, settling run | 984.1 and −41.7 ps | 1005.7 and −29.2 ps | 918.6 and −44.2 ps |
| inside ±100 ps from, settling run | 414 ns | 374 ns | 534 ns |
| final value and time constant fitted to the tail, settling run | no decided fit | −3.1 ps, 523 ns | 14.7 ps, 675 ns |
| the same of the model's phase step | 10.0 ps, 554 ns | −19.5 ps, 355 ns | 15.1 ps, 411 ns |
| tenth of the first error reached, settling run and model | 128.5 and 136.3 ns | 124.4 and 121.0 ns | 127.9 and 152.8 ns |
| mean of eight divided periods at the preset vctrl and after one step | 19.9874 and 20.0014 ns | 19.9642 and 20.0010 ns | 19.9883 and 20.0025 ns |
| first and last counted error, transistor run | 74.6 and −55.5 ps | 67.1 and −46.7 ps | 60.4 and −43.3 ps |
| null of charge against error, and its slope | −9.5 ps, 0.0188 fC/ps | −0.8 ps, 0.0178 fC/ps | −17.7 ps, 0.0262 fC/ps |
| oscillator cycles in each divided cycle, transistor run | 20 | 20 | 20 |
| supply power, transistor run | 8.48 mW | 6.93 mW | 10.80 mW |
| CPU time, settling and transistor run | 617 s and 682 s | 634 s and 678 s | 715 s and 863 s |

The columns come from the CI run of commit d0ae083 on a clean clone (`bash .ci/run` with an empty HOME). The settling run's step check failed at fast and tt on the extraction and was not run at slow (doc/notes/loop.md, section "Step check on the extraction"), so the bench prints neither locked nor settling_error_pct, and the settling figures above describe the 50 ps cap. The tail fit over the last cycles of 50 is biased by the loop's second-order recovery (doc/notes/loop.md, section "Tail of the settling run"), and a fit that does not decide prints no figure.

### Whole transistor loop

`make loop-full` runs the whole loop on transistors for 2.5 µs at tt from the same preset state. It ran once, as a development run on the tree that commit 1dc69ba landed, with the amplifier's schematic of that revision, 1866 devices and 86 wire capacitors. It has not been run on the drawn amplifier or on any later revision, so its figures describe that revision alone. It ran before that commit's ibias preset, so the loop started with the bias off and ran with a starved pump until the bias start-up had raised ibias. It locked. The error came inside ±100 ps at 1615 ns and stayed there, and the last error was −0.14 ps. The run took 117,540 time points and 6267 s of CPU (104 minutes, one thread), more than 25 minutes, so the loop bench uses the settling run and the ten transistor cycles that the specification allows.

### Blocks

| block | figure | tt | slow | fast | run |
|---|---|---|---|---|---|
| vco | oscillator power at 1 GHz | 6.15 mW | 4.78 mW | 8.27 mW | tuning bench, CI run of commit 23fcb63 |
| vco | Kvco at 1 GHz | 702 MHz/V | 624 MHz/V | 723 MHz/V | tuning bench, CI run of commit 23fcb63 |
| vco | supply pushing at 1 GHz, vctrl held, vdd ± 50 mV | 294 MHz/V | 362 MHz/V | 234 MHz/V | tuning bench, CI run of commit 23fcb63 |
| outbuf | power at 1 GHz | 0.58 mW | 0.53 mW | 0.63 mW | tuning bench, CI run of commit 23fcb63 |
| divider | N = 16 to 24 divided correctly | all | all | all | divider bench, runs named in doc/notes/divider.md |
| divider | power at 1 GHz, N = 20 | 0.174 mW | 0.163 mW | 0.188 mW | divider bench, runs named in doc/notes/divider.md |
| pump | power, amplify | 69.6 µW | 68.5 µW | 70.8 µW | pump bench, runs named in doc/notes/pump.md |
| bias | ibias | 1.995 µA | 1.596 µA | 2.487 µA | bias bench, runs named in doc/notes/bias.md |
| bias | power | 54.6 µW | 47.3 µW | 63.8 µW | bias bench, runs named in doc/notes/bias.md |
| pfd | reset pulse | 421.5 ps | | | pfd bench, runs named in doc/notes/pfdtdc.md |
| tdc | tap delay | 34.79 ps | 45.72 ps | 27.30 ps | tdc bench, runs named in doc/notes/pfdtdc.md |
| tdc | power at 50 MHz | 132 µW | 122 µW | 153 µW | tdc bench, runs named in doc/notes/pfdtdc.md |
| ta | power at 50 MHz, ±20 ps input | 1286 µW | 1212 µW | 1394 µW | amplifier bench, extracted, CI run of commit d0ae083 |

Each block's note in doc/notes/ gives its design, ports and the rest of its figures.

### Drawn amplifier

layout/ta.py draws the amplifier from the kit's layers, and its parts come from layout/ta_input.py, layout/ta_buffer.py and layout/ta_output.py, which take their shared helpers from layout/draw.py (doc/notes/ta_layout.md). The two paths are mirrored about the centre rows, each with its true and complement chains facing across 46 averaging resistors. The switch buffers sit under the reference chain's middle. Their replicas and the third copies drive 48 load cells each, drawn as the chain cell's switched stacks with rails and a spur that match the switch nets, and layout/loads.py stops `make layout` when the three nets of a polarity differ by more than 5% in extracted capacitance. Each edge flag clears on its own side, and the reference side switches its chain's second half fast while it clears, so in the drawn bench every edge passes wherever the divided edge falls in the period, with divided edges 17.5 to 37.5 ns apart (doc/notes/ta.md, section "Full period"). At slow a divided edge that comes less than 17.5 ns after one lagging by 2 ns or more can be lost or take the wrong sign (ta_recovery_slow).

| check | result | run |
|---|---|---|
| DRC, KLayout deck and Magic's full rules | no violation | signoff/ta.toml, CI run of commit 23fcb63 |
| LVS, Netgen | 1206 devices and 7 ports match | signoff/ta.toml, CI run of commit 23fcb63 |
| extraction, capacitance only | 3207 fF of wiring | signoff/ta.toml, CI run of commit 23fcb63 |
| buffer loads, pfet and nfet enables | 141.2, 141.1 and 141.1 fF, 152.2, 152.0 and 152.1 fF, spread 0.1% | layout/loads.py in `make layout`, CI run of commit 23fcb63 |
| ta.area_um2 | 20125 µm² (262.45 by 76.32 µm) | signoff/ta.toml, CI run of commit 23fcb63 |
| layout fault, one resistor head's via left out | caught by LVS | signoff/ta.toml, CI run of commit 23fcb63 |
| ta_gain_drawn, 5.1 to 6.9 | 6.007 at tt, 6.469 at slow, 5.597 at fast | drawn bench, extracted, CI run of commit d0ae083 |
| ta_full_period, 1 | 1 at tt, slow and fast, no edge missing or extra and no wrong sign in amplify or pass-through, nor in the cycles where through changes 304 ps after the reference falls, into pass-through and out of it, at ±150 ps and at a 2 ns lag | drawn bench, extracted, CI run of commit d0ae083 |

The drawn bench also gives an output offset of 31.2, −2.4 and 73.2 ps and a delay at zero input of 5.38, 7.24 and 4.10 ns at tt, slow and fast (CI run of commit d0ae083). The mode latch takes through only while both sides' flags and clears are low, since leaving pass-through at the falling reference edge gave two edges on each output at slow while the chains' resets still ran (doc/notes/ta.md, section "Mode changes"). Halving the drawn bench's step at slow moved the gain by 0.0437, just over a tenth of its margin, which stands in signoff/pending. Every bench of signoff/nunta.toml that holds the amplifier simulates the same merged extraction.

Magic's extraction gives every finger as its own device. layout/merge.py joins parallel fingers into one device of nf fingers and keeps every capacitor, and signoff/ta.toml and signoff/nunta.toml simulate the merged netlist. On the drawn bench of a first floorplan at tt the merged netlist gave a gain of 3.920 against 3.923 from Magic's own netlist, in 10.2 minutes against 27.4.

![Drawn amplifier](doc/ta_layout.png)

The plot is doc/ta_layout.png, rendered from build/layout/ta.gds by `make layout-plot`.

## Documents

doc/design_review.rst holds the plan's review findings and how each is covered. doc/logic.rst holds the rules that the logic must follow. doc/notes/ holds each block's design and its design failures with cause and fix.
