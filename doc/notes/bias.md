# Bias

The bias block is a beta multiplier with a start-up circuit, a supply divider, a voltage-to-current converter and a buffered trim string. The beta multiplier biases the two amplifiers of the block and nothing else. The pump reference current and the trim-string current both come from the converter, which forces a fraction of vdd across a res_high_po string. The trim span is therefore a ratio of like resistors times a fraction of vdd, so it holds over temperature and over the resistor corners. After the bandwidth trim the loop gain keeps only the ratio of the filter resistor to the trim resistor.

## Design

The beta multiplier is a pair of nfet_01v8 (one unit and four units, L = 2 um) under a 1:1 pfet_01v8 mirror, with one 25 kOhm res_high_po unit under the wide device. It runs at about 3 uA at tt. Its nbias gate sets the tails of both amplifiers at twice that current. A weak pull-up (w = 0.42 um, l = 20 um) charges a start node, and a copy of the beta diode discharges it once the beta current passes about a third of its final value. While the start node is high a small nfet pulls the pbias gate towards vss, which turns the mirror on.

The supply divider is 17 units of res_high_po_0p69 (l = 52 um, 25.0 kOhm at tt) with the reference tap 8 units above vss, so the reference is 8/17 of vdd (0.847 V at 1.8 V).

The converter is a five-transistor amplifier with an nfet_01v8_lvt input pair and pfet_01v8 loads of the mirror's own size. It drives the gate of a pfet_01v8 master (w = 6 um, l = 6 um) whose drain feeds 17 units to vss, and the sense node is held at the reference. The master current is 0.847 V / 425 kOhm = 2.0 uA at tt. The loads match the master, so the amplifier output sits where its diode side sits. The systematic offset of the sense node was under 1.6 mV in operating points of the block alone at tt, slow, fast and the two temperature crossings. A 0.35 pF MIM capacitor in series with six units (150 kOhm) splits the two poles. The three copy gates hang behind three units (75 kOhm), so their capacitance is mostly hidden from the loop near its crossover.

Three copies of the master are taken. One sources ibias. One sources the top of the trim string (vtrim_hi). One feeds an nfet diode (w = 2 um, l = 8 um) whose twin sinks the bottom of the string (vtrim_lo). The trim string is 5 units from vtrim_hi to vtrim_mid and 5 units from vtrim_mid to vtrim_lo. A second five-transistor amplifier (nfet_01v8_lvt pair, pfet_01v8_lvt loads) holds vtrim_mid at the reference as a unity-gain buffer and absorbs the difference between the source and sink currents. The taps are then

| tap | value |
|---|---|
| vtrim_mid | 8/17 vdd |
| vtrim_hi, vtrim_lo | vtrim_mid ± (8/17 vdd)(10/17)/2 |
| span | (80/289) vdd, 0.498 V at 1.8 V |

While enable is low the amplifier tails, the beta multiplier, the divider and the mirror are off, and ibias and the three taps are pulled to vss by long nfets. An nfet follower parks the mirror gate one threshold below vdd during power-down, which keeps the copies off and halves the swing that the Miller capacitor sees at enable.

## Ports

| port | direction | level | load assumed in the testbench |
|---|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V | |
| enable | input | CMOS, 1 powers up | gates of a minimum inverter, 15 fF wire |
| ibias | output, sources current | about 2 uA at tt into a diode at 0.62 to 0.73 V | nfet_01v8 diode w = 2 um, l = 2 um, 12 fF wire |
| vtrim_lo | output, sink current source with 125 kOhm to vtrim_mid | 0.57 to 0.63 V | selector gate, 15 fF wire |
| vtrim_mid | output, buffered | 0.80 to 0.89 V | pump hold inputs (lvt gates), selector gate, 21 fF wire |
| vtrim_hi | output, source current source with 125 kOhm to vtrim_mid | 1.04 to 1.15 V | selector gate, 15 fF wire |

The three taps drive gates only. vtrim_lo and vtrim_hi are not buffered, and a charge kick from the selector recovers through 125 kOhm.

## Testbench

benches/bias.sp ramps vdd from 0 to the corner supply in 10 us with enable high, switches the oscillator control net (50 fF) from a 1.25 V vctrl to vtrim_mid, vtrim_lo, vtrim_hi and back to vtrim_mid through transmission gates, then drops enable for 5 us and raises it again. Steady values are averaged from 18 to 19 us. startup_us is the time after the enable edge until every tap stays within 2 mV of its steady value and the ibias diode voltage within 0.8 mV (1% of the current). ramp_settle_us is the same measure after the supply ramp ends. select_settle_ns is the longest recovery of the tap just connected to the control net. The deck then repeats the run at -40 and 125 C at the same process. ibias_per_span is ibias_ua over span_v, the ratio that the loop gain keeps after the trim.

## Results

Schematic transistors, bench bias, signoff sim with a configuration outside signoff/.

| figure | tt | slow | fast |
|---|---|---|---|
| ibias_ua | 1.995 | 1.596 | 2.487 |
| vtrim_lo (V) | 0.6007 | 0.5710 | 0.6310 |
| vtrim_mid (V) | 0.8490 | 0.8068 | 0.8916 |
| vtrim_hi (V) | 1.0973 | 1.0429 | 1.1522 |
| span_v (V) | 0.4966 | 0.4719 | 0.5211 |
| ibias_per_span (uA/V) | 4.018 | 3.381 | 4.771 |
| supply_ua, ibias included | 30.3 | 27.7 | 33.7 |
| power_uw | 54.6 | 47.3 | 63.8 |
| startup_us | 0.47 | 0.67 | 0.38 |
| ramp_settle_us | 0.09 | 0.14 | 0.06 |
| select_settle_ns | 62 | 76 | 50 |
| off_supply_na | 6.1 | 35 | 3.5 |
| off_tap_max_mv | 0.003 | 0.009 | 0.001 |

Span over temperature at the process of each corner, same bench.

| corner | span_v_cold (-40 C) | span_v (corner) | span_v_hot (125 C) |
|---|---|---|---|
| tt, 1.8 V | 0.4960 | 0.4966 (27 C) | 0.4971 |
| slow, ss 1.71 V | 0.4709 | 0.4719 (125 C) | 0.4719 |
| fast, ff 1.89 V | 0.5211 | 0.5211 (-40 C) | 0.5221 |

The crossings ran on the same bench. Only the block was simulated at them.

| figure | ss, 1.71 V, -40 C, R and C high | ff, 1.71 V, 125 C, R and C low | ss, 1.71 V, 125 C, R and C low | ff, 1.89 V, -40 C, R and C high |
|---|---|---|---|---|
| ibias_ua | 1.738 | 2.065 | 2.129 | 1.864 |
| span_v (V) | 0.4709 | 0.4723 | 0.4716 | 0.5213 |
| vtrim_mid (V) | 0.8048 | 0.8085 | 0.8060 | 0.8923 |
| startup_us | 0.61 | 0.51 | 0.53 | 0.58 |
| off_supply_na | 4.4 | 805 | 33 | 5.0 |

Mismatch at tt, 30 samples with the fixed seeds of signoff sim (--samples 30).

| figure | spread |
|---|---|
| span_v | 1.35% sigma/mean |
| ibias_ua | 1.19% sigma/mean |
| ibias_per_span | 1.11% sigma/mean |
| vtrim_mid | 3.5 mV sigma |
| startup_us | 0.464 to 0.473 us |

The converter loop and the mid buffer were checked for stability on copies of the netlist with the feedback broken by a 1 GH inductor and driven through a 1 F capacitor. Those decks are not kept in the repository. The converter loop crossed at 4.1 to 9.8 MHz with 59 to 71 deg of phase margin over tt, slow, fast and the two temperature crossings, and with about 10 dB of gain margin at tt and at ff, 1.71 V, 125 C. The mid buffer crossed at 29 to 42 MHz with 64 to 72 deg of phase margin with 110 fF on vtrim_mid.

## Notes for the neighbouring blocks

ibias follows the resistor corner as 1/R, from 1.60 uA (slow) to 2.49 uA (fast), and falls by about 8% from -40 to 125 C at tt. The span and the pump current scale together, so the trim removes both. The pump's own reference diode and the gates on its ibias net are far larger than the bench's w = 2 um, l = 2 um diode. A copy of the bench with that load (20 units of w = 1 um, l = 4 um as the diode and 137 more units as gates, not kept in the repository) settled ibias 0.81 us after enable at tt, 1.05 us at slow and 0.65 us at fast, because a 2 uA source charges several pF. vtrim_mid settles within the figures above with either load.

## Design failures

The first converter used an nfet source follower into an lvt pfet diode master. Its amplifier output had to sit at 1.48 V to drive the follower, well above the diode side of the amplifier, which left the sense node 5.1 mV low, and the short lvt mirror put the span 2.3% high at tt (operating point of that netlist). The master became a pfet_01v8 driven at its gate by the amplifier, with amplifier loads of the master's size.

The two-stage converter loop oscillated in the bench with a 25 kOhm zero resistor, because 1/gm of the master was larger and the zero stayed in the right half plane. The broken-loop run gave 10 deg of margin at 4.2 MHz at tt. The zero resistor grew to six units.

The first start-up kick connected the pbias gate to the nbias gate. At ss, -40 C and 1.71 V that path was a pfet diode and an nfet diode in series, which the supply could not carry, and the multiplier latched with the kick on at about 0.14 uA. The kick now pulls the pbias gate to vss, and the sense device is a copy of the beta diode, so the kick cannot hold itself on.

Enable settling first took 0.98 us at tt and 1.0 us at slow. The mirror gate slewed from vdd through the dead zone of the master, and the Miller capacitor dragged the sense node below vss. The gate is now parked a threshold below vdd during power-down, the input pair is lvt, and the Miller capacitor is smaller.

A mirror of w = 4 um, l = 4 um and an nfet sink of w = 4 um, l = 2 um gave 2.1% sigma on ibias_per_span at tt (30 operating-point samples on a copy of the netlist). The mirror is now w = 6 um, l = 6 um and the sink w = 2 um, l = 8 um. The larger mirror gates slowed the loop until the copy gates were moved behind the three-unit filter.

The unit resistor was first 50 um long. The kit's model gives 526 Ohm plus 471 Ohm per um for res_high_po_0p69, so a unit was 24.1 kOhm and ibias came out 2.07 uA. Units are now 52 um (25.0 kOhm).

In the testbench the selector subcircuit first used a local vdd node, which ngspice leaves floating inside a subcircuit. The pass gates floated on and shorted the taps together. vdd is now a port of the selector.

The ammeter current into the pump diode rings from step to step with trap integration, so the bench averages it over 1 us for ibias_ua and judges ibias settling on the diode voltage.
