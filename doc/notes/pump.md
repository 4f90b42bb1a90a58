# Charge pump and loop filter

The pump is a cascoded current-steering pump with a 7-bit binary current code. The source and the sink run all the time. Each detector pulse steers its current into vctrl, and between pulses both currents flow into an idle node that a unity-gain buffer holds at vctrl, so the steering nodes do not move when a pulse starts. The same buffer drives vctrl to vtrim_mid while hold is set. The filter is the second-order passive network of the loop with a selector that picks the oscillator control input.

## Pump design

The 2 uA reference from the bias block enters a diode of 20 units of nfet_01v8 (w = 1 um, l = 4 um). Binary legs of the same unit (1 to 64 units) with one nfet switch each form the code current, 0.1 uA per code step. The code current feeds a pfet diode of six units (w = 16 um, l = 2 um, each with a w = 8 um, l = 0.5 um cascode) in the wide-swing arrangement, where the unit gate is tied to the cascode drain. The up source is six of the same units, so its current equals the code current. In boost five diode units have their source and cascode gates switched to vdd, and the single remaining unit sets the gates, so the up source carries six times the code current at the same current density as its diode.

A second copy of six units feeds an nfet diode of six units (w = 8 um, l = 2 um with w = 4 um, l = 0.5 um cascodes), and the down sink is six more of those units. Up and down therefore share the same code current, and in boost both follow the pfet diode. The cascode gates come from long diodes fed from the reference (1 uA, with 1 uA more in boost). At code 58 they hold the up source drain 0.20 V below vdd and the down sink drain 0.16 V above vss at tt (0.26 V and 0.21 V at slow, 0.16 V and 0.13 V at fast).

Each of the four steering switches is a transmission gate of an nfet_01v8_lvt and a pfet_01v8_lvt. A single nfet or pfet switch runs out of gate drive at one end of the window and then works as a source follower, and its steering node follows the switch gate. The gates come from a nand and a nor per side, which also hold both steering switches open while hold is set. For up, the pfet gate is nand(up, not hold) and the nfet gate is nor(upb, hold). For down, the nfet gate is nor(dnb, hold) and the pfet gate is nand(dn, not hold). The idle switches take the opposite pair.

The idle buffer is two five-transistor amplifiers with their outputs tied, one with an nfet_01v8_lvt input pair and a pfet_01v8_lvt mirror, and one with a pfet_01v8_lvt input pair and an nfet_01v8 mirror. The lvt pairs overlap in the middle of the window, and the lvt mirror keeps the nfet pair saturated at the top. Each tail carries about 8 uA. The buffer must absorb the difference of the source and sink currents, and this sets the tail current. A 0.5 pF MIM capacitor decouples the idle node. While hold or boost is set, extra tails of about 50 uA (nfet) and 65 uA (pfet) are switched in. In hold the buffer input moves from vctrl to vtrim_mid through transmission gates, and a transmission gate (nfet w = 12 um) connects the idle node to vctrl.

## Filter design

| element | devices | value at tt |
|---|---|---|
| C1, vctrl side through R to vss | 18 cap_mim_m3_1 units of 30 um x 30 um, the kit's largest | 32.75 pF |
| R, between vctrl and zero | two res_high_po_1p41 of l = 38 um in series | 18.06 kOhm |
| C2, vctrl to vss | one cap_mim_m3_1 of 21 um x 21 um | 0.921 pF with the filter's own switches |

The node between R and C1 is named zero. C2 is 0.9 pF of MIM because the pump adds 87 fF at vctrl and the route about 15 fF, so the vctrl node carries about 1.0 pF in the loop. The drawn MIM area of the filter is 16,641 um2, and with the pump's 256 um2 idle capacitor the two blocks hold 16,897 um2 of MIM.

A transmission gate (nfet w = 12 um, pfet w = 8 um) shorts R whenever tune_sel is not 00. The loop is open then, because vtune takes a trim tap. Without it, C1 charges through R with a 0.6 us time constant and the hold precharge cannot settle within 1 us.

The selector decodes tune_sel with two inverters and four nor gates and connects one of four transmission gates (nfet w = 1 um, pfet w = 2 um) to vtune.

| tune_sel1 | tune_sel0 | vtune | R |
|---|---|---|---|
| 0 | 0 | vctrl | in the loop |
| 0 | 1 | vtrim_lo | shorted |
| 1 | 0 | vtrim_mid | shorted |
| 1 | 1 | vtrim_hi | shorted |

## Ports

| port | pump | filter |
|---|---|---|
| vdd, vss | supply | supply |
| up, upb, dn, dnb | full-swing detector pairs, 2.2 fF each (up measured) | |
| ibias | sinks the reference, diode at 0.59 V (tt, 2 uA), 0.55 V (slow), 0.61 V (fast), 4.5 pF of gates on the net (tt) | |
| code0 to code6 | code = code0 + 2 code1 + ... + 64 code6, 0.1 uA a step, code 0 gives no current | |
| boost | 1 multiplies the current by 6 and raises the buffer tails | |
| hold | 1 opens the steering switches and drives vctrl to vtrim_mid | |
| vtrim_mid | gates only, through transmission gates | gates only, through a transmission gate |
| vtrim_lo, vtrim_hi | | gates only, through transmission gates |
| vctrl | output, 87 fF of pump capacitance at 0.85 V | C2 and R to C1 |
| tune_sel0, tune_sel1 | | selector code, see the table above |
| vtune | | to the oscillator control gate, through a transmission gate (nfet w = 1 um, pfet w = 2 um) |

## Testbench

benches/pump.sp holds the pump and the filter with the top netlist's cw_ wire loads on every outside net, 35 fF of oscillator input plus 15 fF of route on vtune, an ideal 2 uA reference from vdd and the trim taps from ideal sources through 1 kOhm (0.6, 0.85 and 1.1 V scaled with vdd). Four inverters (pfet w = 2 um, nfet w = 1 um) driven by pulse sources make up, upb, dn and dnb with edges under 100 ps. The currents are DC sweeps with vctrl forced through 1 Ohm. The buffer error is the largest |v(idle) - v(vctrl)| over 0.45 to 1.25 V in 50 mV steps with both switches parked. Power is the supply current in the amplify state at code 58, the 2 uA reference included. The hold runs start from vctrl and zero at 0.45 V and at 1.25 V with hold set, tune_sel = 10 and detector pulses running, and hold_error_mv is the larger of |vctrl - vtrim_mid| and |zero - vtrim_mid| at 1 us. The charge runs apply equal 0.4 ns up and down pulses every 20 ns and integrate the current into the filter over five cycles.

## Results

Schematic transistors, bench pump, run with signoff sim through a configuration outside signoff/. Low, mid and high are vctrl at 0.45, 0.85 and 1.25 V. Code 58 throughout.

| figure | tt | slow | fast |
|---|---|---|---|
| up_ua (mid) | 5.875 | 5.897 | 5.871 |
| dn_ua (mid) | 5.880 | 5.902 | 5.877 |
| up_ua_low, dn_ua_low | 5.877, 5.874 | 5.899, 5.897 | 5.872, 5.868 |
| up_ua_high, dn_ua_high | 5.873, 5.884 | 5.896, 5.905 | 5.868, 5.883 |
| mismatch_pct (worst of three) | 0.17 | 0.15 | 0.25 |
| up_boost_ua, dn_boost_ua (mid) | 34.90, 34.93 | 35.05, 35.07 | 34.87, 34.91 |
| buffer_error_mv | 4.08 | 4.03 | 4.25 |
| hold_error_mv (worse start) | 0.54 | 1.18 | 0.11 |
| charge_fc_low (fC a cycle) | 0.203 | 0.178 | 0.186 |
| charge_fc (mid) | 0.050 | -0.010 | 0.045 |
| charge_fc_high | -0.020 | 0.024 | -0.108 |
| power_uw, amplify | 69.6 | 68.5 | 70.8 |
| power_boost_uw | 370 | 347 | 419 |

The worst charge at tt, 0.203 fC, is 35 ps of pump current at 5.88 uA, or 5.7 ps at the amplifier input with a gain of 6. The reference is ideal in this bench, so the currents do not show the bias block's own corner spread.

Mismatch at tt, 16 seeds (1 to 16) with the kit's mismatch models, on a copy of the bench that runs only the current sweeps, the buffer sweep and the mid charge run. This copy is not kept in the repository.

| figure | worst of 16 |
|---|---|
| up and down mismatch | 4.4% |
| buffer error over the window | 7.5 mV |
| charge at 0.85 V | +0.317 fC and -0.170 fC (0.144 fC sigma) |

Other checks made on copies of the netlist, not kept in the repository:

| check | tt | slow | fast |
|---|---|---|---|
| idle buffer loop in amplify at 0.45, 0.85 and 1.25 V, crossover (MHz) and phase margin (deg) | 15, 72 / 20, 62 / 16, 67 | 13, 73 / 16, 60 / 13, 67 | 18, 70 / 24, 63 / 21, 66 |
| idle buffer loop in hold at 0.85 V with 1 pF, 400 Ohm and 33 pF | 2.0 MHz, 106 deg | 1.6 MHz, 111 deg | 2.4 MHz, 103 deg |
| filter R, C1, C2 (AC impedance of the filter alone) | 18.06 kOhm, 32.75 pF, 0.921 pF | 21.62 kOhm, 36.74 pF, 1.035 pF | 15.09 kOhm, 28.96 pF, 0.813 pF |
| zero frequency | 269 kHz | 200 kHz | 364 kHz |
| up current at code 23 and 127, amplify, 0.85 V | 2.339 uA, 12.81 uA | 2.347 uA, 12.88 uA | 2.336 uA, 12.80 uA |
| boost at code 127, up at 1.25 V and down at 0.45 V | 74.0 uA, 73.6 uA | 64.4 uA, 59.4 uA | 74.1 uA, 74.4 uA |

The loop checks broke the buffer feedback with a 1 GH inductor and drove it through a 1 F capacitor. The code sweep forced vctrl as the bench does. At slow and code 127 in boost the up source and the down sink leave their compliance at the ends of the window. Boost at code 58 holds over the whole window at every corner (34.75 uA or more).

Device count: the pump has 95 transistor instances (316 with multipliers) and one MIM capacitor. The filter has 38 transistors, two resistors and two MIM instances (19 units).

Not run: the crossings of the specification's ranges, a transient of boost with long up-only pulses, and the bench with the bias block in place of the ideal reference.

## Notes for the neighbouring blocks

The detector drives one nand or nor input on each of up, upb, dn and dnb. The pump regenerates its switch gates, so the skew between a pair matters less than the timing of up against dn.

The ibias net carries 4.5 pF of gates, so the reference takes a few microseconds to charge it from zero with 2 uA.

The hold precharge is fast only while tune_sel is not 00, because only then is R shorted. Hold should stay set from reset until acquisition starts, so that vctrl stays at vtrim_mid while the detector runs on a trim tap. Release hold and select vctrl on the same falling reference edge.

The loop model should use about 1.0 pF for C2 at vctrl (0.921 pF in the filter, 87 fF in the pump and the route) and the current of 0.1013 uA per code step measured at tt (5.875 uA at code 58).

## Design failures

The nfet-input half of the first idle buffer had a pfet_01v8 mirror, whose diode sat at 0.75 V. Above about 1.1 V the input pair left saturation and the buffer error reached -26.6 mV at 1.25 V (DC sweep, tt). The mirror is now pfet_01v8_lvt, and the error at 1.25 V fell to -2.9 mV.

The first hold drive left vctrl 24 mV and zero 28 mV from vtrim_mid after 1 us from 1.25 V (tt). The buffer had about 150 uS in hold and C1 charged through R with a 0.6 us time constant. The filter now shorts R while tune_sel is not 00, and the hold tails are larger. At slow that still left 8.4 mV, because the hold and bypass gates (nfet w = 4 um) were too weak hot. The lag of zero behind vctrl put the bypass gate near 2.8 kOhm. Both nfets are now w = 12 um.

The first steering switches were a pfet for up and an nfet for down. At vctrl = 1.25 V the nfet had 0.55 V of gate drive and acted as a follower, so its steering node followed the switch gate and took charge from vctrl on every edge. The net charge was -0.42 fC a cycle at 1.25 V (tt). The switches became lvt transmission gates. With w = 1 um devices the charge was +0.32 fC at 0.45 V, and minimum nfets brought it to 0.23 fC.

With the minimum lvt pfet in the up switches the boost current fell to 30.3 uA at 1.25 V (tt) and 20.1 uA at slow. The up pfets are now w = 2 um.

Under mismatch (16 seeds, tt) the first tails of 2 uA and mirror units of l = 1 um gave up to 7.9% up and down mismatch, 20.6 mV of buffer error and 0.77 fC a cycle. The source and sink difference flows into the buffer, whose closed-loop resistance was about 16 kOhm (1/gm of the two pairs). The tails are now 8 uA and the mirror units l = 2 um at the same w/l.

The tails first used l = 4 um nfets from the reference diode, which put 6.8 pF on the ibias net (tt). They are now short (l = 1 um and 0.5 um), which leaves 4.5 pF.
