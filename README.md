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

The nine analog blocks are hand-written SPICE subcircuits on sky130_fd_pr devices, one a file in analog/, and analog/nunta.spice joins them with estimated wire loads. The logic in rtl/ runs start-up, band search, bandwidth trim, lock detection and the monitor, clocked at the reference (doc/logic.rst). The model in model/ is fitted to the blocks at each corner and serves the bandwidth, lock time and jitter rows (doc/notes/model.md, doc/notes/behaviour.md, doc/notes/noise.md). The transistor loop benches preset the codes that the logic would set.

## Tools

The project needs ngspice, OpenVAF, Icarus Verilog (iverilog and vvp), Yosys with read_slang built in, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off tool that judges the benches against the specification's limits. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything still failing is listed in signoff/pending. signoff/nunta.toml holds the specification's rows for the whole PLL, and signoff/ta.toml the row of the drawn amplifier, which stays open until the amplifier is drawn.

## Commands

| command | what it does |
|---|---|
| `make loop` | the closed loop at N = 20 at tt, from preset band, pump code and vctrl with a 1 ns initial phase error, with the model's phase step beside it, and prints its figures |
| `make test` | the pytest tests, the logic's lint, then `signoff run` on every configuration in signoff/, then the open items |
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

`bash .ci/run` installs the Python packages, checks that the tools are present and runs `make test`.

## Results

Every figure below comes from a bench run on the schematic netlists (transistors, no layout extracted), through `signoff`. The run named signoff run is one `signoff run signoff/nunta.toml` of the tuning and amplifier benches. The loop bench columns come from `signoff sim` of the loop bench at each corner. Block benches ran through `signoff sim` with a design configuration of the block.

### Specification rows

| row | limit | tt | slow | fast | run |
|---|---|---|---|---|---|
| tuning_low, lowest band at 0.45 V | at most 0.8 GHz | 0.518 | 0.419 | 0.651 | tuning bench, signoff run |
| tuning_high, highest band at 1.25 V | at least 1.2 GHz | 1.741 | 1.394 | 2.099 | tuning bench, signoff run |
| band_overlap | at least 25 % | 82.6 | 80.1 | 85.4 | tuning bench, signoff run |
| ta_gain | 5.1 to 6.9 | 5.19 | 5.46 | 4.87 | amplifier bench, signoff run |
| ta_linear_range | at least 200 ps | 48.6 | 41.7 | 43.5 | amplifier bench, signoff run |
| ta_saturation_sign | 1 | 1 | 1 | 1 | amplifier bench, signoff run |
| lock_typical, lock_corners | 1 | 1 | 1 | 1 | loop bench settling run, signoff sim at each corner |
| loop_count | 1 | 1 | 1 | 1 | loop bench transistor run, as above |
| loop_correction | 1 | 1 | 1 | 1 | loop bench transistor run, as above |
| power_analog, in lock at 1.0 GHz | at most 20 mW | 7.58 | | | loop bench, transistor run at tt |

The amplifier misses its gain at fast and its linear range at every corner (doc/notes/ta.md). Every other row of the specification waits for a bench that is not built yet. All of these stand in signoff/pending with their reasons.

### Loop bench

The loop bench (benches/loop.py) scans the transistor ring's bands at 0.85 V, fits a cubic tuning curve to the nearest band, presets the band, a pump code scaled from the measured gain and vctrl at the fitted lock voltage, and starts the reference 1 ns ahead of the divided clock. The bias, pump, filter and oscillator bias start from the operating point of those blocks alone at the preset codes, which also gives the capacitance at vctrl and at the filter's zero node. The settling run has the oscillator and divider as fitted behavioural stand-ins and every other block on transistors, for 1.5 µs. The transistor run has every block on transistors. It measures the divided period at the preset vctrl with the detector held clear, corrects vctrl by one step of the fitted gain, and starts 100 ps off lock for ten reference cycles. Each cycle's charge is counted on the measured capacitances. Both runs go side by side.

| figure | tt | slow | fast |
|---|---|---|---|
| band, pump code | 9, 36 | 13, 41 | 4, 33 |
| fitted lock vctrl, Kvco | 0.863 V, 641 MHz/V | 0.821 V, 565 MHz/V | 0.864 V, 696 MHz/V |
| ibias in the seeded operating point | 0.587 V | 0.533 V | 0.621 V |
| locked | 1 | 1 | 1 |
| inside ±100 ps from, settling run | 174 ns | 154 ns | 414 ns |
| final error, settling run | 15.2 ps | 17.9 ps | −1.9 ps |
| divided period at the preset, then at the corrected vctrl | 20.040 and 20.004 ns | 20.053 and 19.998 ns | 20.020 and 19.989 ns |
| capacitance at vctrl and at the zero node | 1.148 and 32.69 pF | 1.249 and 36.70 pF | 1.050 and 28.89 pF |
| error at the start and after ten cycles, transistor run | 93.6 and 36.3 ps | 92.7 and −42.0 ps | 84.3 and −15.5 ps |
| oscillator cycles in each divided cycle, transistor run | 20 | 20 | 20 |
| supply power, transistor run | 7.58 mW | 6.12 mW | 9.55 mW |
| CPU time, settling and transistor run | 1520 s and 747 s | 1406 s and 599 s | 1780 s and 1037 s |

The tt column comes from `signoff sim signoff/nunta.toml loop --corner tt`, the command of `make loop`, and the slow and fast columns from the same bench through a configuration that includes signoff/nunta.toml. Halving the largest time step of both runs at tt (`make loop-step`) left every flag and the power unchanged and moved the largest error of the last 20 settling cycles from 15.8 to 18.2 ps, inside a tenth of its 84 ps margin (doc/notes/loop.md).

### Whole transistor loop

`make loop-full` runs the whole loop on transistors for 2.5 µs at tt from the same preset state, with 1866 devices and 86 wire capacitors. It ran once, before ibias was preset, so the loop started with the bias off and ran with a starved pump until the bias start-up had raised ibias. It locked. The error came inside ±100 ps at 1615 ns and stayed there, and the last error was −0.14 ps. The run took 117,540 time points and 6267 s of CPU (104 minutes, one thread), more than 25 minutes, so the loop bench uses the settling run and the ten transistor cycles that the specification allows.

### Blocks

| block | figure | tt | slow | fast | run |
|---|---|---|---|---|---|
| vco | oscillator power at 1 GHz | 5.97 mW | 4.61 mW | 7.80 mW | tuning bench |
| outbuf | power at 1 GHz | 0.58 mW | 0.53 mW | 0.63 mW | tuning bench |
| divider | N = 16 to 24 divided correctly | all | all | all | divider bench |
| divider | power at 1 GHz, N = 20 | 0.174 mW | 0.163 mW | 0.188 mW | divider bench |
| pump | power, amplify | 69.6 µW | 68.5 µW | 70.8 µW | pump bench |
| bias | ibias | 1.995 µA | 1.596 µA | 2.487 µA | bias bench |
| bias | power | 54.6 µW | 47.3 µW | 63.8 µW | bias bench |
| pfd | reset pulse | 421.5 ps | | | pfd bench |
| tdc | tap delay | 34.79 ps | 45.72 ps | 27.30 ps | tdc bench |
| tdc | power at 50 MHz | 132 µW | 122 µW | 153 µW | tdc bench |
| ta | power at 50 MHz | 584 µW | | | amplifier bench, signoff run |

Each block's note in doc/notes/ gives its design, ports and the rest of its figures.

## Documents

doc/design_review.rst holds the plan's review findings and how each is covered. doc/logic.rst holds the rules that the logic must follow. doc/notes/ holds each block's design and its design failures with cause and fix.
