# Behavioural loop

The model loop (model/behaviour.py) is the PLL in phase-domain form in ngspice. It has the same reference source as the loop bench, a tri-state detector of XSPICE flip-flops, the time amplifier and the pump as one behavioural current, the second-order passive filter and the divided oscillator as OpenVAF Verilog-A modules (model/filter.va, model/oscillator.va). Every value comes from a loop parameter file at one corner, and the band, the pump code and the divide ratio are arguments. Both Verilog-A modules are continuous-time. Every edge is detected in XSPICE.

## Blocks

| block | form | equation or behaviour |
|---|---|---|
| reference | pulse source, 0.5 ns ramps, 50 Ω into the 1 pF pad | crosses vdd/2 at the source delay plus 0.30 ns |
| detector | adc_bridge at vdd/2, a d_buffer on each input, two d_dff with data high, d_and reset | up on a reference edge ta_delay after it crosses, dn on a divided edge divider_delay + ta_delay after the oscillator's divided phase crosses, both cleared by the reset once both are set |
| amplifier and pump | B source into vctrl, driven through dac_bridge by the detector's single-sided states | i = code·pump_unit·(A·(s_up − s_dn) − (A − 1)·(l_up − l_dn)) + pump_offset |
| filter | model/filter.va | I(vctrl, zero) = V/R, C1 from zero to vss, C2 from vctrl to vss |
| oscillator and divider | model/oscillator.va, ratio = N, out node osc_div | f(v) = f0 + k1·d + k2·d² + k3·d³, d = v − tune_v0, divided phase advances at f(v)/N |

Here s_up is up set while dn is clear, and l_up is s_up while a copy of it delayed by ta_range_late is also set (likewise for dn with ta_range_early). Up is the divided edge late, Δ > 0. The pump therefore gives A times the code current for the first range of a single-sided state and the code current alone after it. The charge of one cycle is code·pump_unit·T_A(Δ), with T_A(Δ) = A·Δ for |Δ| up to the range r of its side and A·r + (|Δ| − r) with the sign of Δ beyond it. This is the amplifier's output difference as the loop parameter file defines it (gain ta_gain, unity slope beyond the range of each side). During the reset overlap both flops are set, so neither state is single-sided and the pump gives no current. pump_offset flows all the time.

The oscillator's out node osc_div is the divided phase before the divider's delay. The divider's output edges, which the phase errors are read on as the loop bench reads them on div, are the crossings of osc_div plus divider_delay. Its phase-domain core is a limited quadrature pair whose angular frequency is 2π·f(v)/N, so the divided period at a fixed control voltage is N/f(v) exactly. A short ngspice run of the deck at 0.7 V in band 9 of the tt file gives a divided period 1.7·10⁻⁷ above N/f(v) (tests/test_behaviour.py).

## Delays

Every XSPICE delay is given. Up and dn pass through the same models, so each delay is common to both sides and cancels in the charge. The loop's own delays come from the parameter file. Both inputs pass the amplifier's delay at zero input (ta_delay), and the divided input also the divider's (divider_delay), in one d_buffer a side. These delay the pump's charge against the phase error, as in the transistor loop. The detector acts on edges, so the loop is sampled once a reference period by its construction and takes no sampling term. Before this the model had only the 1 ps gate delays and the reset pulse, so no delay is counted twice.

| element | delay |
|---|---|
| adc_bridge, rise and fall | 1 ps |
| d_buffer of the reference input, rise and fall | ta_delay |
| d_buffer of the divided input, rise and fall | divider_delay + ta_delay |
| d_dff clock, set, reset, rise and fall | 1 ps each |
| d_and of the single-sided states, rise and fall | 1 ps |
| d_buffer of each side's range, rise and fall | ta_range_late (up), ta_range_early (dn) |
| d_and of the reset, rise | reset_pulse − 2 ps, so that up and dn overlap for the parameter file's reset pulse |
| d_and of the reset, fall | 1 ps |
| dac_bridge ramps | 1 ps |

A run with the flop outputs brought out through the same dac_bridge showed an overlap of 421.5 ps. adc_bridge switches at the first time point past its threshold, so an edge can be up to one time step late. The transient therefore holds the largest step at 5 ps. The charge of each cycle in the tt run below matched code·pump_unit·T_A(Δ) + pump_offset·T within 0.08 fC, which is under 5 ps of input difference.

## Phase step

`phase_step(folder, params, band, code, ratio, initial_error, stop, control=None, step=5e-12, name="phase_step")` runs the model from the loop bench's preset state. params is a parameter dict or the path of a parameter file. The band and pump code are preset, vctrl and the zero node start at control (by default the band's lock voltage from the fitted curve, nearest tune_v0 in 0.45 to 1.25 V) and the reference is placed initial_error ahead of the first divided edge. That edge is found by a first run of the same deck with the pump off. The function returns the reference edges, the phase error at each of them (nearest divided edge minus reference edge, as the loop bench measures it), both settling measures, the first and last error, the largest error of the opposite sign (undershoot), and CPU figures.

The model's first error came out about 3 ps below initial_error while its pump started at the reference edge and sped the oscillator before the first divided edge. The pump now starts after ta_delay, as the transistor loop's does.

## Settling measures

The loop bench takes the first reference edge after which every error stays inside ±100 ps (settling_time, kept the same for the model). The comparison uses a second measure, crossing_time: the time from the first reference edge until the error, taken with the sign of the first error, falls to 10% of it, interpolated linearly between reference edges. settling_error_pct(model, transistor) is 100·|model − transistor|/transistor.

The ±100 ps measure reads whether the undershoot that follows the step peaks just inside or just outside the window. The undershoot of the transistor runs lies between −69 and −118 ps, so the measure jumps by many cycles on a few picoseconds.

| evidence | ±100 ps measure | 10% crossing |
|---|---|---|
| transistor settling run at tt, largest step and half of it | 174.1 and 154.1 ns | 143.8 and 138.0 ns |
| transistor settling run at fast, undershoot −118 ps | 414.1 ns | 143.6 ns |
| model at tt, pump_offset −20.5 nA and +2.5 nA | 193.9 and 533.9 ns | 161.9 and 154.0 ns |

The 10% crossing is set by the loop gain and the natural frequency during the approach, where the error is many times the cycle-to-cycle scatter. It is interpolated, so it has no one-cycle steps. It does not read the undershoot or the tail, so phase_step also returns the undershoot, and the table below gives both measures.

## Comparison with the transistor settling runs

The tt parameter file (tests/cases/behaviour_tt.params) is typed from the first landing's block figures. Band 9 is the cubic fit of the loop bench's tuning scan at tt (lock at 0.8630 V, 641.3 MHz/V). The filter is 18.06 kΩ with the loop bench's measured 32.69 pF at the zero node and 1.148 pF at vctrl. The pump unit is 0.1013 µA and the amplifier gain 5.19. ta_range is 624 ps, 16 cells of the 39 ps fast cell delay of the first amplifier. pump_offset is −20.5 nA, the pump's 0.050 fC a cycle at mid together with the amplifier's −126.3 ps output offset at code 36, each per reference period. The slow and fast files were made the same way from the slow and fast columns of the loop bench table and the block notes, in the build folder only (ta_gain 5.46 and 4.87, ta_range 896 and 464 ps, pump_offset −41.9 and −8.0 nA). Every run is N = 20 for 1.5 µs with a 5 ps largest step, and the transistor runs are the loop bench's settling runs (oscillator and divider as the fitted stand-in, every other block on transistors).

| corner, start | model ±100 ps | transistor ±100 ps | model 10% crossing | transistor 10% crossing | settling_error_pct, 10% crossing | undershoot, model and transistor |
|---|---|---|---|---|---|---|
| tt, 1 ns | 193.9 ns | 174.1 ns | 161.9 ns | 143.8 ns | 12.6 | −89.7 and −82.7 ps |
| tt, 964.3 ps (the transistor run's first error) | 173.9 ns | 174.1 ns | 159.7 ns | 143.8 ns | 11.1 | −85.4 and −82.7 ps |
| tt, 1 ns, against the transistor run at half its step | 193.9 ns | 154.1 ns | 161.9 ns | 138.0 ns | 17.4 | −89.7 and −69.2 ps |
| slow, 1 ns | 153.9 ns | 154.1 ns | 124.4 ns | 126.5 ns | 1.6 | −51.6 and −74.4 ps |
| slow, 986.3 ps | 153.9 ns | 154.1 ns | 124.1 ns | 126.5 ns | 1.9 | |
| fast, 1 ns | 713.9 ns | 414.1 ns | 207.6 ns | 143.6 ns | 44.6 | −146.1 and −118.0 ps |
| fast, 935.2 ps | 674.0 ns | 414.1 ns | 202.2 ns | 143.6 ns | 40.8 | |

The tt row with a 1 ns start is `make phase-step`, which runs `python3 model/behaviour.py tests/cases/behaviour_tt.params --band 9 --code 36 --ratio 20 --initial-error 1e-9 --stop 1.5e-6 --folder build/behaviour/tt --transistor tests/cases/behaviour_transistor_tt.txt`. The other rows are the same command with `--initial-error`, the slow file (band 13, code 41) or the fast file (band 4, code 33), and the transistor errors of the run named. The transistor runs are `signoff sim signoff/nunta.toml loop --corner tt` (tests/cases/behaviour_transistor_tt.txt holds its errors), `signoff sim benches/long.toml settling_half_step --corner tt`, and the loop bench at slow and fast through a configuration that includes signoff/nunta.toml. Each model run took about 10 s of CPU.

Halving the model's largest step to 2.5 ps (tt, 1 ns) moved the 10% crossing from 161.909 to 161.932 ns and left the ±100 ps measure at 193.9 ns. The margin of the 20% row at tt is 28.8 − 18.1 = 10.6 ns, so the step is converged.

With the delays (ta_delay 3.75 ns, divider_delay 508 ps and reset_pulse 421.5 ps in tests/cases/behaviour_tt.params) `make phase-step` reads a first error of 1001.1 ps, a 10% crossing of 161.7 ns against 143.8 ns (12.4%), an undershoot of −94.8 ps and a ±100 ps time of 194.4 ns, in 4.4 s of CPU (development run of the same command into a run folder of its own). The table above ran before the delays.

The model agrees within 20% at tt and slow and misses at fast by 41 to 45%. The cause is the first amplifier's gain curve. Its gain is 4.87 at fast near zero input (amplifier bench, ±20 ps), but the charge that the transistor run gave each cycle, counted on the measured capacitances, is 6.1 to 7.5 times the code current for differences of 100 to 600 ps. At tt it is 5.8 to 6.0 between 400 and 600 ps against 5.19 near zero, which is the 11 to 13% at tt, and at slow it follows 5.46 with the 896 ps range closely. A diagnostic run at fast with ta_gain 6.5 and ta_range 537 ps (the chord of the transistor run's first cycles, not a parameter of any file) gave 150.5 ns against 143.6 ns (4.8%) and an undershoot of −116.1 ps against −118.0 ps, so the loop equations hold and the miss lies in describing a non-linear amplifier by its gain near zero. With ta_range 763 ps, which the transistor run's first cycle implies at gain 4.87 (3.90 ns out for 945 ps in), the fast model reads 175.7 ns (22.3%).

## Calling it from the loop bench

```python
sys.path.insert(0, str(ROOT / "model"))
import behaviour

model = behaviour.phase_step(folder / "model", behaviour.read_params(parameter_file), fit["band"], fit["code"],
                             RATIO, errors[0], stop)
transistor = behaviour.crossing_time(errors, REFERENCE_PERIOD)
print(f"settling_error_pct = {behaviour.settling_error_pct(model['crossing'], transistor):.6g}")
```

Here errors are the settling run's phase errors and stop is its end, half a period after its last counted reference edge. Passing errors[0] as the initial error starts both runs from the same error. The bench's ±100 ps figure of the model is model["settle"], measured on reference edges placed as in the bench (first edge near 14 ns). settling_error_pct refuses a NaN, so a run that never falls to 10% fails the row.

## Limits of the model

The loop parameter file has no term for the amplifier's output offset. The offset moves the final error and the undershoot by about 25 ps at tt and, through the ±100 ps measure, the settling time from 194 to 534 ns. It enters the tt file above only through pump_offset. The amplifier's gain is constant up to the range of each side. The reset pulse is the fit's measure at the corner, which does not move the charge. The tables above ran before the model carried the delays.

The loop bench fits the parameter file at its corner with model/fit.py and runs phase_step itself (doc/notes/model.md).

## Failures

| failure | cause | fix |
|---|---|---|
| A first sketch of the pump in Python counted ta_range from each flop's own rising edge. During the reset overlap the leading side was past its range and the lagging side was not, so the overlap gave a net charge of (1 − A) times the code current for 420 ps. | The range must apply to the amplified difference, not to each pulse. | The range is counted from the start of the single-sided state (s_up, s_dn), and the overlap gives no current. |
| The first deck stopped with ngspice unable to open the OSDI file. | pre_osdi took a path relative to the repository while ngspice runs in the run folder. | The run folder is made absolute before the models are compiled. |
| With the reference placed at three quarters of the divided period, the first error was 907 ps against 1 ns asked. | The oscillator's operating point carries the start-up kick, and the quadrature pair settles from it about 219 ps ahead of phase zero. | phase_step finds the first divided edge in a run with the pump off and places the reference against it. |
| With the pump's own 2.5 nA as pump_offset the model's ±100 ps settling time at tt was 533.9 ns against 174.1 ns, while the 10% crossing differed by 7.1%. | The undershoot was −116 ps against −83 ps, and the ±100 ps measure reads whether it clears the window. | The amplifier's output offset went into pump_offset, and the comparison uses the 10% crossing. |
| A short phase step stopped on its own measures. | crossing_time raised when the error had not yet fallen to 10%. | It returns NaN as settling_time does, and settling_error_pct refuses NaN. |
| In the CI run of commit 656ca27 the model's 10% crossing came later than the transistors' at every corner (163.1 against 134.9 ns at tt, 150.6 against 120.9 ns at slow, 177.0 against 142.2 ns at fast), 20.9%, 24.6% and 24.5%. | The parameter file held one range, the smaller of the two sides (441.7, 572.7 and 380.5 ps), while the phase step starts near +950 ps with the divided edge late, where the replica amplifier stays linear further (638.3, 904.4 and 510.3 ps in the same fits). The model therefore saturated early and gave the first cycles too little charge. | The file holds ta_range_late and ta_range_early and the model's pump takes each side's own. The same CI run's fitted files with the late side's range read 140.5 ns (4.1%) at tt, 130.6 ns (8.1%) at slow and 156.5 ns (10.0%) at fast, by model/behaviour.py's phase_step on that run's settling errors. The loop bench at slow on commit 5217467 then printed 8.05% itself. |
