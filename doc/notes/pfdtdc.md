# Phase-frequency detector and monitor TDC

Both blocks take the time amplifier's outputs ta_ref and ta_div, whose rising edges carry the phase. Each block presents the same load on both inputs, so neither skews the amplifier's output difference.

## Phase-frequency detector

The detector is a tri-state PFD built from two kit reset flip-flops (sky130_fd_sc_hd__dfrtp_1) with D tied high. ta_ref clocks the up state and ta_div the dn state, so each input carries exactly one flip-flop clock pin. Once both states are set, a NOR of their inverted copies, two inverters and a last NOR pull RESET_B low on both flip-flops. The two inverters have long channels (0.25 and 0.2 µm) and set the reset pulse to about 420 ps at tt. The last NOR also takes the clear input, which holds both flip-flops reset while the loop is open. Both pump switches therefore turn fully on in every cycle, which removes the dead zone.

Each flip-flop output drives its own minimum inverter into the reset gate, and the NOR is built from two halves with swapped inputs. A gate that hangs directly on the flip-flop outputs switches only when the later state arrives, and its Miller load then slows the later output alone. With the sense inverters the load on each flip-flop output is the same whatever the order of the edges.

Each state drives a complementary pair for the current-steering pump. The true output passes through two inverters. The complement passes through an always-on transmission gate and one inverter, so both reach their output drivers about one gate delay after the flip-flop. The first inverter of the true path has a wide pfet (1.4 µm) that matches the two paths on falling edges. The output drivers (1 and 2.6 µm) drive 10 fF of pump gate and about 5 fF of wire. The dn side is a copy of the up side.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.8 V and ground |
| ta_ref | input | reference edge from the amplifier, rising edge sets up |
| ta_div | input | divided edge from the amplifier, rising edge sets dn |
| clear | input | high holds both states reset |
| up, upb | output | pump up switch, true and complement |
| dn, dnb | output | pump down switch, true and complement |

The testbench benches/pfd.sp drives both inputs through inverter pairs from pulse sources, with 15 fF of wire on each input and 10 fF of pump gate plus 4.5 fF of wire on each output. Each input difference is a separate transient (delta is the delay of ta_div after ta_ref). The frequency runs last 444 ns with the divided input 10% slow and then 10% fast. All figures below come from that bench on the schematic (own transistors and the kit flip-flop netlists) through `signoff sim`, before the clear input was added. With the clear input and the 0.25 µm first delay inverter the same bench gives a reset pulse of 421.5 ps, a worst error of 0.83 ps, no wrong sign and 27.6 µW at tt. Slow and fast were not rerun since.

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

The block holds 36 transistors of its own and two flip-flops of 28 transistors each, 92 in all.

### Unknown state at the loop's start

In the closed loop the operating point left the dn flip-flop set, and the first loop with the detector on transistors did not lock (doc/notes/loop.md). The fix is the clear input on the last reset gate, which was a NOR of one input and is now a NOR of the delayed reset and clear. The clear input is a port beyond the plan's port list.

## Monitor TDC

The TDC is a plain delay line of 48 single-inverter taps. The earlier of the two inputs starts the line, and the later one clocks 48 samplers that sample the taps. An arbiter gives the sign. The samplers are the block's own true single-phase clock flip-flops (tdc_flop, 11 transistors each).

Each input enters through three inverters (0.42/0.84, 0.84/1.68 and 1.68/3.36 µm), so the amplifier sees one minimum gate and the gates behind it get sharp edges. The two input chains and everything behind them are mirror images.

The arbiter is a cross-coupled pair of minimum NOR gates that takes the inverted inputs as requests. The first to arrive raises its output (ref_first or div_first) and holds the other low. sign is ref_first sampled on the odd sample clock, which is 1 when ta_ref leads. A second sampler loads div_first exactly as sign loads ref_first.

The line is started by a NOR of the two arbiter outputs and three inverters, so only one gate input ever switches. The first two of these inverters have 0.3 µm channels. They hold the start back, because the odd samplers decide some 50 ps after their clock edge.

The sample clock is a NOR of the inverted inputs, which rises on the later edge. A pre-driver with a 0.2 µm channel feeds two drivers of 1.3/2.6 µm. The odd driver clocks the 24 odd taps, sign and its load twin. The even driver sits behind two minimum inverters with 0.3 µm channels and clocks the 24 even taps, about 130 ps after the odd clock at tt.

### Sampler

tdc_flop (d, clock, q) is a positive-edge true single-phase clock flip-flop. The first stage (a 0.55 µm data pfet in series with a 0.84 µm clock pfet, over a 0.42 µm data nfet) follows the inverted input while the clock is low. The second stage precharges while the clock is low and evaluates through a two-nfet stack when it rises. The third stage passes the result while the clock is high and holds it while the clock is low. An output inverter (0.65/1 µm) drives the code wire.

The second and third stages hold their levels as charge for up to 10 ns and have no keeper. In single-sampler runs at ss, 1.71 V and 125 C, with the input changing after the edge as the line does, these nodes stayed within 0.16 V of their rails over 20 ns, the excursions being clock coupling. The TDC bench checks the hold of every code directly.

The sampler's decision time depends on the direction of its input. In single-sampler runs at tt (input from a tap inverter, clock from a 1.3/2.6 µm driver with 50 fF of load, output read 12 ns after the edge) a rising input was still taken when it crossed mid-supply 52 ps after the clock did, while a falling input had to cross 74 ps before the clock. Odd taps rise and even taps fall when passed, so the even clock is delayed by about the sum, and the start is held back by about the first figure. The data pfet is narrow to keep the tap load near that of the former kit flip-flop, which costs about 11 ps of setup for a falling input (same runs, 0.84 µm against 0.55 µm).

The tap inverters are 0.6/1.2 µm and carry the next tap and one sampler input. An extra inverter after tap 47 gives it the same load as the others. The line runs through all 48 taps on every start and returns to rest once both inputs are low, well inside the 10 ns low time. The samplers hold the code until the next sample clock. They have no reset, so the code is unknown until the first sample after power-up.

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

The testbench benches/tdc.sp drives both inputs through inverter pairs, ta_ref from a 50 MHz pulse and ta_div from a PWL source with one input difference a cycle. Both inputs are high for 10 ns in each 20 ns cycle. The first difference is repeated in the last cycle to show that each cycle starts clean. Each output carries 2 fF of logic input and 15 fF of wire, and each input 15 fF of wire. The codes are read 12 ns after the edges and again 50 ps before the next cycle's edges. A code on the other side of mid-supply at the second reading is a hold error, and the hold droop is the largest distance from the rail at that reading. The step limit is 100 ps with trtol=1 and reltol=2e-4. In a one-cycle run at tt these settings kept tap crossings within 0.3 ps of a run limited to 5 ps steps (measured on the kit flip-flop version). All figures below come from that bench on the schematic through `signoff sim`, one run a corner.

| input difference (ps) | taps passed, tt | slow | fast |
|---|---|---|---|
| ±10 | 0 | 0 | 0 |
| ±30 | 0 | 0 | 1 |
| ±100 | 3 | 2 | 4 |
| ±300 | 9 | 7 | 11 |
| ±600 | 17 | 13 | 23 |
| ±900 | 26 | 20 | 33 |
| ±1500 | 43 | 33 | 48 |

| figure | tt | slow | fast |
|---|---|---|---|
| mean tap delay, tap 0 to tap 47 (ps) | 34.79 | 45.72 | 27.30 |
| LSB at the amplifier input, tap over a gain of 6 (ps) | 5.80 | 7.62 | 4.55 |
| sign, both signs at every difference | right | right | right |
| bubbles in all readings | 0 | 0 | 0 |
| repeated first cycle reads the same | yes | yes | yes |
| hold errors, codes and sign before the next edges | 0 | 0 | 0 |
| largest hold droop (mV) | 0.03 | 11.3 | 0.05 |
| input capacitance, ta_ref and ta_div (fF) | 1.63 and 1.62 | 1.61 and 1.62 | 1.64 and 1.65 |
| supply power at 50 MHz (µW) | 132 | 122 | 153 |
| CPU time of the bench run (s) | 365 | 377 | 412 |

Counts are equal for both signs at every difference. At tt the counts are those of the kit flip-flop version within one tap (0, 0, 3, 9, 18, 27 and 44 in the same bench at tt), and the tap is 2.5% longer. The counts from 100 ps up fit a single step of 34.8 ps with the first threshold between 8 and 22 ps. The zero code reaches past 30 ps, because the arbiter resolves late near a tie. The line covers 48 × 27.3 ps = 1.31 ns at the fast corner, which is ±218 ps at the amplifier input for a gain of 6, against the ±150 ps needed. The hold droop at the slow corner is the largest, 11 mV against a 0.86 V margin to mid-supply.

The step from code to code was checked by fine sweeps of the input difference in 6 or 7 ps steps over two codes near 300 ps, in benches/tdc.sp's circuit with one difference a cycle, run directly in ngspice with the corner's models. The tt and slow sweeps ran before the start inverters got their 0.3 µm channels, which moves the codes but leaves clocks and samplers as they are now. The fast sweep ran on the final netlist. The widths below are the spans of input difference that read each code, within ±6 ps.

| corner | tap delay (ps) | even clock after odd clock (ps) | code widths (ps) |
|---|---|---|---|
| tt | 34.8 | 130 | 36 for code 12 |
| slow | 45.7 | 183 | 28 for code 10 |
| fast | 27.4 | 87 | 30 and 24 for codes 12 and 13 |

The steps are even within the sweep's resolution at tt and fast. At the slow corner the even samplers decide about 17 ps after the odd ones, so the steps alternate between about 28 and 63 ps. The kit flip-flop version also had uneven steps at the slow corner. No full sweep of the input difference has been run, so the differential nonlinearity over the whole range is not measured.

The block holds 150 transistors in its gates and 50 samplers of 11 transistors, 700 in all, against 1342 with the kit flip-flops. benches/tdc.sp at tt took 365 s of CPU time (the time command around `signoff sim` at tt), against 1010 s for the kit flip-flop version in the same deck. The loop with this TDC on transistors is in doc/notes/loop.md (swap7 and the loop bench).

## Design notes

**Reset gate loaded the detector outputs.** The first reset NAND hung directly on the flip-flop outputs. It switches only when the later state arrives, so its Miller load slowed the later output alone. In benches/pfd.sp at tt the slope near zero was 1.066, with 4.6 ps of excess width beyond 200 ps. Minimum sense inverters now feed a NOR, and the worst error fell to 1.25 ps at tt.

**Stacked reset gate was asymmetric.** With the up state on the top transistor of the NAND stack, the excess width was +6.3 ps for a leading reference and −1.3 ps for a leading divided edge. The reset gate is now two halves with swapped inputs, and the two signs now agree within the printed 0.001 ps.

**Complement path was early on falling edges.** With a minimum true-path inverter the complement rose 26 ps before up fell. The true-path inverter got a 1.4 µm pfet, and the worst skew fell to 6 ps.

**Single-edge sampling of alternating taps.** Even taps fall and odd taps rise when passed, and the flip-flop's setup differs between the two. With one clock driver the steps alternated between about 29 and 39 ps at tt, as estimated from the tap and clock crossing times of a one-cycle run and the setup margins of single flip-flops driven like the line (25.5 ps rising, 32.5 ps falling). Separate clock drivers for even and odd taps then delayed the even clock by the difference.

**Start gate fed by both inputs.** The first start was a NAND of the two inverted inputs. In one-cycle timing runs at tt it sped up by 22 to 28 ps when both inputs switched together, and the clock NOR slowed by 13 ps, so the code near zero moved by about 41 ps against the code at 300 ps. The start now comes from the arbiter outputs, of which only one rises, and the three-inverter input chain sharpens the edges into the clock NOR. Near a tie the arbiter resolves late, which widens only the zero code.

**Start ran ahead of the sample clock.** With two start inverters the line passed two to three taps before the clock arrived, and benches/tdc.sp at tt read 2 taps at ±10 ps. A 0.2 µm pre-driver on the clock now places the first threshold near half a tap.

**Testbench run time.** Each `reset` of the TDC deck reread the netlist for about 40 s. In a one-cycle run at tt a step limit of 20 ps put the tap delay 2% high, and 50 ps put it 13% high. The testbench now runs one transient with one input difference a cycle and the step settings above.

**Kit flip-flops dominated the loop simulation.** The first TDC sampled the taps with 50 kit flip-flops (sky130_fd_sc_hd__dfxtp_1), 1200 of its 1342 transistors. The closed loop must be simulated with every block as transistors, and there the TDC took most of the simulator's time. The samplers are now the block's own true single-phase clock flip-flops of 11 transistors, 700 transistors in all. benches/tdc.sp at tt went from 1010 s to 365 s of CPU time.

**Sampler decision time depends on the input's direction.** The first version with the new samplers kept the old clock drivers. benches/tdc.sp at tt read 21 bubbles, the tap delay rose to 37.1 ps and ±10 ps read one tap. A rising input is taken until about 50 ps after the clock edge but a falling one must arrive about 75 ps before it, so even taps (falling) were sampled well before odd taps (rising). The even clock now runs about 130 ps behind the odd clock through two 0.3 µm inverters, and a 0.55 µm data pfet brought the tap back to 34.8 ps. A wider evaluate stack, a weaker precharge, a wider first stage and a keeper on the precharged node were tried in single-sampler runs, and none of them brought the two decision times within 95 ps of each other.

**Start ran ahead of the samplers.** With the delayed even clock and the old start, benches/tdc.sp at tt read 1, 3 and 11 taps at 10, 30 and 300 ps, and the repeated first cycle read differently from the first. Two start inverters with 0.3 µm channels now hold the line back, and the same bench reads 0, 0 and 9 taps with no reset error.
