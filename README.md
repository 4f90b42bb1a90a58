# NUNTA

NUNTA is a 0.8 to 1.2 GHz integer-N charge-pump PLL on SKY130 at 1.8 V, for the core clock of a many-core accelerator. A dual-delay inverter-chain time amplifier of gain 6 sits ahead of the phase-frequency detector, so the pump current and its noise are cut by six while the loop dynamics stay put. The amplifier's outputs also feed a delay-line TDC that monitors the static phase error.

```
               through                         tune_sel, vtrim taps
                  |                                     |
 ref_in --+--> [ ta ] --ta_ref--> [ pfd ] --up/dn--> [ pump ] --vctrl--> [ filter ] --vtune--> [ vco ] --osc--+--> [ outbuf ] --> clk_out
          |     ^  |  --ta_div-->  ^  |                  ^                                        ^            |
          |     |  +---> [ tdc ] --+  +-- clear          | ibias, code, boost, hold               | band       |
          |     |        code, sign                      |                                        |            |
          |     +------------------ div <------------------------------------------------------- [ divider ] <-+
          |                                               [ bias ] --ibias, vtrim_lo/mid/hi            p0..p2
```

The nine analog blocks are hand-written SPICE subcircuits on sky130_fd_pr devices, one a file in analog/, and analog/nunta.spice joins them with estimated wire loads. The start-up logic, band search, trim, lock detection and monitor are not built yet, so every code into the analog blocks is preset by the benches.

## Tools

The project needs ngspice, OpenVAF, GNU make, Python 3 with numpy, scipy, matplotlib and pytest, the SKY130 kit under PDK_ROOT, and `signoff`, the sign-off tool that judges the benches against the specification's limits. Only a last line of SIGNOFF PASS from `signoff` is signed off. SIGNOFF OPEN means that everything still failing is listed in signoff/pending.

## Commands

| command | what it does |
|---|---|
| `make loop` | the closed loop at N = 20 at tt, from preset band, pump code and vctrl with a 1 ns initial phase error, and prints its figures |
| `make test` | the pytest tests, then `signoff run` on every configuration in signoff/, then the open items |
| `make tuning`, `make amplifier` | one bench at one corner (`CORNER=slow`) |
| `make loop-full` | the whole loop on transistors for 2.5 µs at tt |
| `make swaps` | the stages in which stand-ins were replaced by transistors one block at a time |

`bash .ci/run` installs the Python packages and runs `make test`.

## Results

RESULTS

## Documents

doc/design_review.rst holds the plan's review findings and how each is covered. doc/logic.rst holds the rules that the logic must follow. doc/notes/ holds each block's design and its design failures with cause and fix.
