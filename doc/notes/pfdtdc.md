# Phase-frequency detector and monitor TDC

Both blocks take the time amplifier's outputs ta_ref and ta_div, whose rising edges carry the phase. Each block presents the same load on both inputs, so neither skews the amplifier's output difference.

## Phase-frequency detector

The detector is a tri-state PFD built from two kit reset flip-flops (sky130_fd_sc_hd__dfrtp_1) with D tied high. ta_ref clocks the up state and ta_div the dn state, so each input carries exactly one flip-flop clock pin. Once both states are set, a NOR of their inverted copies and three inverters pull RESET_B low on both flip-flops. Two of these inverters have long channels (0.3 and 0.2 µm) and set the reset pulse to about 400 ps at tt. Both pump switches therefore turn fully on in every cycle, which removes the dead zone.

Each flip-flop output drives its own minimum inverter into the reset gate, and the NOR is built from two halves with swapped inputs. A gate that hangs directly on the flip-flop outputs switches only when the later state arrives, and its Miller load then slows the later output alone. With the sense inverters the load on each flip-flop output is the same whatever the order of the edges.

Each state drives a complementary pair for the current-steering pump. The true output passes through two inverters. The complement passes through an always-on transmission gate and one inverter, so both reach their output drivers about one gate delay after the flip-flop. The first inverter of the true path has a wide pfet (1.4 µm) that matches the two paths on falling edges. The output drivers (1 and 2.6 µm) drive 10 fF of pump gate and about 5 fF of wire. The dn side is a copy of the up side.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ta_ref | input | reference edge from the amplifier, rising edge sets up |
| ta_div | input | divided edge from the amplifier, rising edge sets dn |
| up, upb | output | pump up switch, true and complement |
| dn, dnb | output | pump down switch, true and complement |

The testbench benches/pfd.sp drives both inputs through inverter pairs from pulse sources, with 15 fF of wire on each input and 10 fF of pump gate plus 4.5 fF of wire on each output. Each input difference is a separate transient (delta is the delay of ta_div after ta_ref). The frequency runs last 444 ns with the divided input 10% slow and then 10% fast. All figures below come from that bench on the schematic (own transistors and the kit flip-flop netlists) through `signoff sim`.

| figure | tt | slow | fast |
|---|---|---|---|
| reset pulse, up and dn high together at zero difference (ps) | 394 | 538 | 294 |
| up minus dn width at delta 5 ps (ps) | 5.01 | 5.09 | 4.77 |
| up minus dn width at delta 20 ps (ps) | 20.35 | 20.36 | 20.42 |
| up minus dn width at delta 100 ps (ps) | 101.18 | 101.03 | 101.68 |
| up minus dn width at delta 2 ns (ps) | 2001.25 | 2001.28 | 2001.56 |
| worst error against delta, ±5 ps to ±2 ns (ps) | 1.25 | 1.28 | 1.68 |
| wrong signs over ±5 ps to ±2 ns | 0 | 0 | 0 |
| worst skew between a pair's mid-supply crossings (ps) | 5.9 | 1.4 | 4.2 |
| crossing voltage of up and upb (V) | 0.955 | 0.864 | 0.990 |
| up rise and fall, 20 to 80% (ps) | 57 and 47 | 71 and 67 | 49 and 36 |
| up and dn edge timing difference at zero delta (ps) | 0 | 0 | 0 |
| input capacitance, ta_ref and ta_div (fF) | 1.34 and 1.34 | 1.32 and 1.32 | 1.35 and 1.35 |
| supply power at 50 MHz (µW) | 27 | 25 | 30 |
| up and dn duty, divided input 10% slow | 0.477 and 0.018 | 0.484 and 0.024 | 0.473 and 0.013 |
| up and dn duty, divided input 10% fast | 0.019 and 0.485 | 0.027 and 0.492 | 0.014 and 0.480 |

The widths at ±delta are equal in magnitude, so the detector adds no offset of its own. Between 5 and 100 ps the slope is 1.01 to 1.02, and beyond 200 ps it is 1.00. With a 10% frequency error the phase error ramps over the whole period, so the right output is high for about half the time and the wrong one only for the reset pulses. The reset pulse is 538 ps at the slow corner, above the 300 to 500 ps intended at tt.

The block holds 34 transistors of its own and two flip-flops of 28 transistors each, 90 in all.

## Monitor TDC

The TDC is a plain delay line of 48 single-inverter taps. The earlier of the two inputs starts the line, and the later one clocks 48 kit flip-flops (sky130_fd_sc_hd__dfxtp_1) that sample the taps. An arbiter gives the sign.

Each input enters through three inverters (0.42/0.84, 0.84/1.68 and 1.68/3.36 µm), so the amplifier sees one minimum gate and the gates behind it get sharp edges. The two input chains and everything behind them are mirror images.

The arbiter is a cross-coupled pair of minimum NOR gates that takes the inverted inputs as requests. The first to arrive raises its output (ref_first or div_first) and holds the other low. The line is started by a NOR of the two arbiter outputs and one inverter, so only one gate input ever switches. sign is ref_first sampled on the sample clock, which is 1 when ta_ref leads. A second flip-flop loads div_first exactly as sign loads ref_first.

The sample clock is a NOR of the inverted inputs, which rises on the later edge. A pre-driver with a 0.2 µm channel places the first threshold near half a tap. Two drivers then feed the flip-flops. The odd taps rise when they are passed and the even taps fall, and a dfxtp_1 needs more setup for a falling input than for a rising one. The even taps therefore have their own, smaller clock driver, which delays their clock by about that difference.

The tap inverters are 0.6/1.2 µm and carry the next tap and one flip-flop input. An extra inverter after tap 47 gives it the same load as the others. The line runs through all 48 taps on every start and returns to rest once both inputs are low, well inside the 10 ns low time. The flip-flops hold the code until the next sample clock. They have no reset, so the code is unknown until the first sample after power-up.

### Code convention

Tap k is the output of inverter k of the line, counted from 0 at the start. At rest the start is low, so even taps are high and odd taps are low. code_k is the sampled value of tap k.

| tap | code_k at rest | code_k once passed | thermometer bit |
|---|---|---|---|
| even k | 1 | 0 | not code_k |
| odd k | 0 | 1 | code_k |

A valid reading has thermometer bits 1 for taps 0 to n−1 and 0 above, and n is the number of taps passed. sign is 1 when ta_ref leads and 0 when ta_div leads. The signed reading is n with that sign.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ta_ref, ta_div | input | amplifier outputs, rising edges compared |
| code0 to code47 | output | sampled taps, code0 nearest the start |
| sign | output | 1 when ta_ref leads |

### Results

The testbench benches/tdc.sp drives both inputs through inverter pairs, ta_ref from a 50 MHz pulse and ta_div from a PWL source with one input difference a cycle. Both inputs are high for 10 ns in each 20 ns cycle. The first difference is repeated in the last cycle to show that each cycle starts clean. Each output carries 2 fF of logic input and 15 fF of wire, and each input 15 fF of wire. The step limit is 100 ps with trtol=1 and reltol=2e-4. In a one-cycle run at tt these settings kept tap crossings within 0.3 ps of a run limited to 5 ps steps. All figures below come from that bench on the schematic through `signoff sim`.

| input difference (ps) | taps passed, tt | slow | fast |
|---|---|---|---|
| ±10 | 0 | 0 | 0 |
| ±30 | 0 | 0 | 1 |
| ±100 | 3 | 2 | 4 |
| ±300 | 9 | 6 | 12 |
| ±600 | 18 | 14 | 23 |
| ±900 | 27 | 20 | 34 |
| ±1500 | 44 | 34 | 48 |

| figure | tt | slow | fast |
|---|---|---|---|
| mean tap delay, tap 0 to tap 47 (ps) | 33.95 | 44.47 | 26.74 |
| LSB at the amplifier input, tap over a gain of 6 (ps) | 5.66 | 7.41 | 4.46 |
| sign, both signs at every difference | right | right | right |
| bubbles in all readings | 0 | 0 | 0 |
| repeated first cycle reads the same | yes | yes | yes |
| input capacitance, ta_ref and ta_div (fF) | 1.59 and 1.62 | 1.63 and 1.61 | 1.59 and 1.60 |
| supply power at 50 MHz (µW) | 179 | 158 | 204 |

Counts are equal for both signs at every difference. The two input paths are mirror images, and the 2% difference in their measured input charge at tt has not been traced. The line covers 48 × 26.7 ps = 1.28 ns at the fast corner, which is ±214 ps at the amplifier input for a gain of 6, against the ±150 ps needed. The LSB at the slow corner is 44.5/5.1 = 8.7 ps even at the lowest amplifier gain, against the specification's 20 ps. No fine sweep of the input difference has been run, so the differential nonlinearity is not measured. At tt the counts from 100 ps up fit a single step of 34 ps with the first threshold between 6 and 17 ps. The zero code reaches past 30 ps, because the arbiter resolves late near a tie. At the slow corner the counts at 300 and 600 ps do not fit a single step, so the steps there are uneven, most likely because rising and falling taps no longer match. The corner spread of the tap delay in this kit (0.79 to 1.31 of tt) is narrower than the 19 to 60 ps that the budget allowed, so both ends have margin.

The block holds 142 transistors of its own and 50 flip-flops of 24 transistors each, 1342 in all. An ngspice run spends about 40 s reading this netlist with the kit models, so benches that hold the TDC should not reset the circuit between input differences.

## Design notes

**Reset gate loaded the detector outputs.** The first reset NAND hung directly on the flip-flop outputs. It switches only when the later state arrives, so its Miller load slowed the later output alone. In benches/pfd.sp at tt the slope near zero was 1.066, with 4.6 ps of excess width beyond 200 ps. Minimum sense inverters now feed a NOR, and the worst error fell to 1.25 ps at tt.

**Stacked reset gate was asymmetric.** With the up state on the top transistor of the NAND stack, the excess width was +6.3 ps for a leading reference and −1.3 ps for a leading divided edge. The reset gate is now two halves with swapped inputs, and the two signs now agree within the printed 0.001 ps.

**Complement path was early on falling edges.** With a minimum true-path inverter the complement rose 26 ps before up fell. The true-path inverter got a 1.4 µm pfet, and the worst skew fell to 6 ps.

**Single-edge sampling of alternating taps.** Even taps fall and odd taps rise when passed, and the flip-flop's setup differs between the two. With one clock driver the steps alternated between about 29 and 39 ps at tt, as estimated from the tap and clock crossing times of a one-cycle run and the setup margins of single flip-flops driven like the line (25.5 ps rising, 32.5 ps falling). Separate clock drivers for even and odd taps now delay the even clock by the difference.

**Start gate fed by both inputs.** The first start was a NAND of the two inverted inputs. In one-cycle timing runs at tt it sped up by 22 to 28 ps when both inputs switched together, and the clock NOR slowed by 13 ps, so the code near zero moved by about 41 ps against the code at 300 ps. The start now comes from the arbiter outputs, of which only one rises, and the three-inverter input chain sharpens the edges into the clock NOR. Near a tie the arbiter resolves late, which widens only the zero code.

**Start ran ahead of the sample clock.** With two start inverters the line passed two to three taps before the clock arrived, and benches/tdc.sp at tt read 2 taps at ±10 ps. A 0.2 µm pre-driver on the clock now places the first threshold near half a tap.

**Testbench run time.** Each `reset` of the TDC deck reread the netlist for about 40 s. In a one-cycle run at tt a step limit of 20 ps put the tap delay 2% high, and 50 ps put it 13% high. The testbench now runs one transient with one input difference a cycle and the step settings above.
