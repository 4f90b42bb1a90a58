Logic
=====

The logic is synthesisable SystemVerilog in rtl/, one module a file, clocked by the 50 MHz reference (ref_in). It runs the start-up sequence, band search, bandwidth trim, lock and loss-of-lock detection, the frequency and phase monitor and the register block. Only a 10-bit Gray counter runs on the divided clock. The reference domain reads it through a two-flop synchroniser and works from the per-cycle step of the count, which every counting function shares. Every code into the analog blocks comes from a register on the falling reference edge, when the detector is idle. Every flop has an asynchronous active-low reset (reset_n), so all outputs are known from the first instant of reset.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - module
     - function
   * - gray_counter
     - 10-bit Gray counter on the rising divided edge
   * - synchroniser
     - two flops on the falling reference edge
   * - divided_count
     - Gray to binary and the per-cycle step, modulo 1024
   * - band_search
     - binary search on the four band bits, then the neighbouring band
   * - bandwidth_trim
     - gain counts at vtrim_lo and vtrim_hi with the divider at ÷16, reach test, sequential division for the pump code
   * - lock_detect
     - TDC sampling and decoding, acquisition and track tests, running mean, loss of lock
   * - frequency_monitor
     - 12-bit signed accumulator of the per-cycle steps over 1024 cycles
   * - registers
     - register file, write checks, sticky flags, read multiplexer
   * - sequencer
     - start-up and calibration state machine, retries and time limits
   * - output_register
     - falling-edge register of every analog code
   * - nunta_logic
     - top level

The synchroniser and the TDC sampling both take the falling reference edge. In lock the divided edge and the TDC's lagging edge arrive at the rising reference edge, so sampling half a period later never meets a changing count or code, and the per-cycle step reads exactly 1 in lock. The TDC sample is registered again on the rising edge before use.

Ports
-----

The analog-side ports carry the names of the top netlist's subcircuit nunta.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 58

   * - port
     - direction
     - width
     - function
   * - ref_in
     - input
     - 1
     - reference clock, 50 MHz
   * - reset_n
     - input
     - 1
     - asynchronous reset, low active
   * - write
     - input
     - 1
     - register write, sampled on the rising reference edge
   * - address
     - input
     - 3
     - register address
   * - write_data
     - input
     - 8
     - write data
   * - read_data
     - output
     - 32
     - register at address, registered on the rising edge
   * - locked, loss_of_lock, cal_fail
     - output
     - 1 each
     - the status flags of the same names
   * - div
     - input
     - 1
     - divided clock
   * - tdc0 to tdc47
     - input
     - 1 each
     - TDC taps as sampled: an even tap reads 0 once passed and an odd tap 1 (the TDC's code convention, doc/notes/pfdtdc.md); nunta_logic inverts the even taps into a thermometer code
   * - tdc_sign
     - input
     - 1
     - 1 when ta_ref leads
   * - enable
     - output
     - 1
     - bias enable
   * - clear
     - output
     - 1
     - holds the detector reset while the loop is open
   * - through
     - output
     - 1
     - amplifier in pass-through
   * - boost
     - output
     - 1
     - pump current ×6
   * - hold
     - output
     - 1
     - pump buffer drives vctrl to vtrim_mid
   * - tune_sel0, tune_sel1
     - output
     - 1 each
     - oscillator control input, 00 vctrl, 01 vtrim_lo, 10 vtrim_mid, 11 vtrim_hi (tune_sel1 tune_sel0)
   * - band0 to band3
     - output
     - 1 each
     - oscillator band
   * - p0 to p2
     - output
     - 1 each
     - divider code, ratio 2·(8 + p)
   * - pump0 to pump6
     - output
     - 1 each
     - pump code

Registers
---------

A write is taken on the rising reference edge while write is high. An accepted write of the divide ratio or of either override clears locked and restarts calibration at band search. A refused write changes nothing and sets the sticky bad_write flag.

.. list-table::
   :header-rows: 1
   :widths: 8 18 18 8 48

   * - address
     - register
     - bits
     - reset
     - rule
   * - 0
     - divide ratio N
     - 4:0
     - 20
     - even, 16 to 24, bits 7:5 zero; any other write is refused
   * - 1
     - band override
     - 4 enable, 3:0 band
     - off
     - skips band search
   * - 2
     - pump override
     - 7 enable, 6:0 code
     - off
     - skips the trim; enable with code 0 is refused
   * - 3
     - monitor mode
     - 1:0
     - 0
     - bit 0 updates the frequency field, bit 1 the phase field
   * - 4
     - status
     - see below
     -
     - read; a write of 1 to bit 1 clears loss_of_lock and to bit 3 clears bad_write
   * - 5
     - monitor
     - see below
     -
     - read only, a write is refused
   * - 6, 7
     - none
     -
     -
     - a write is refused

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - status bits
     - field
     - meaning
   * - 0
     - locked
     - in the locked state
   * - 1
     - loss_of_lock
     - sticky, set when lock is lost
   * - 2
     - cal_fail
     - calibration failed, held until reset or an accepted write
   * - 3
     - bad_write
     - sticky, a write was refused
   * - 7:4
     - state
     - 0 reset, 1 band search, 2 gain and trim, 3 acquire, 4 track, 5 locked, 6 failed
   * - 11:8
     - band
     - band in use
   * - 18:12
     - pump code
     - pump code in use
   * - 28:19
     - gain count
     - Δcount of the last trim

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - monitor bits
     - field
   * - 11:0
     - frequency error over the last 1024 cycles in units of 1/1024, signed, −1024 with the divided clock stopped
   * - 21:12
     - running mean TDC code in quarter codes, signed, positive when the reference leads

Start-up and calibration
------------------------

After reset the sequencer holds the reset step and then calibrates. The outputs in each state are registered on the following falling edge. Cycle counts are reference cycles of 20 ns.

.. list-table::
   :header-rows: 1
   :widths: 14 46 16 24

   * - state
     - analog codes
     - cycles
     - leaves on
   * - reset
     - enable, hold, clear, through, tune_sel vtrim_mid, divider at N
     - 100
     - count
   * - band search
     - as reset, band from the search
     - 5 × (8 + 32) + 3
     - search done
   * - gain and trim
     - as reset, divider code 0 (÷16), tune_sel vtrim_lo for 8 + 256 cycles, then vtrim_hi for 8 + 256
     - 528 + 10
     - trim done
   * - acquire
     - tune_sel vctrl, hold and clear off, through, boost
     - at most 200
     - 16 cycles in the acquisition window
   * - track
     - tune_sel vctrl, amplify, boost off
     - at least 32, at most 200
     - 32 cycles with the running mean in the track window
   * - locked
     - as track
     -
     - loss of lock
   * - failed
     - as reset, cal_fail
     -
     - reset or an accepted write

The reset step covers the bias start-up, because band search counts from its first cycle and an oscillator that starts inside a count reads slow. The fit measured the bias start-up from enable at 1.279 µs at tt, 1.488 µs at slow and 1.061 µs at fast (1.327 µs at tt and 125 °C). The reset step of 100 cycles (2 µs) leaves a third over the slow figure, and band search adds its 8 settling cycles.

In the bench's cold start at N = 20 on model/params/tt.params the reset step took 100 cycles, band search 203, gain and trim 538, acquisition 51 and tracking 33, so locked rose 925 cycles (18.50 µs) after the release of reset.

Band search holds vtune at vtrim_mid and sets the divider to N, so a band at the target gives 32 divided edges in a 32-cycle count. Each of the four bits, from the top, is set and counted after 8 settling cycles, and kept when the count is 32 or less. The last kept trial is the resulting band b and the last refused trial is b + 1, so after the search the counts of both are known except where no bit was kept. One more band is then counted (b + 1, or band 0 when no bit was kept), and the band whose count lies nearer 32 is kept. A search that keeps every bit ends at band 15 without the extra count.

The gain is counted with the divider forced to ÷16, 256 cycles at vtrim_lo and 256 at vtrim_hi, each after 8 settling cycles. The reach test needs the target count 16·N between the two counts. When it fails the band steps once toward the target (up when the target lies above the vtrim_hi count) and the gain is counted again, and a second failure sets cal_fail. With the band override on, the band is never stepped and a failed reach test sets cal_fail. When the reach test passes, Δcount under 16 sets cal_fail, and otherwise the pump code is ⌊K·N/Δcount⌋, clamped to 1 to 127, computed by a restoring division of seven quotient bits. With the pump override on, the override code is used and Δcount is not judged. With both overrides on, band search and the gain count are skipped and the sequencer goes straight to acquisition.

Acquisition that has not passed its test within 200 cycles (4 µs), or tracking that has not locked within 200 cycles, reruns band search and trim, and a second such failure sets cal_fail. Reaching lock clears the retry. A loss of lock sets loss_of_lock and restarts acquisition with the present band and code.

Lock and loss of lock
---------------------

The TDC code is the number of taps set (so a bubble costs one tap) with the sign of tdc_sign, from −48 to +48. A reading is out of range when tap 47 is set. A missing lagging edge leaves the TDC's samplers unclocked, so the logic detects it from the counter instead, as a per-cycle step of 0. In lock the step is exactly 1.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - test
     - threshold
     - rule
   * - acquisition window
     - code within ±12
     - 16 consecutive cycles inside, with a divided edge in each, end acquisition
   * - track window
     - running mean within ±44
     - 32 consecutive cycles with the running mean inside and the reading in range set locked
   * - loss of lock
     - tap 47 or no edge
     - 4 consecutive cycles out of range or without an edge, or a frequency window beyond ±10/1024 that lay wholly in lock

The running mean is a first-order running average with a time constant of 64 cycles, sum ← sum + code − sum/64, with the mean taken as sum/64. It needs one 13-bit register where a 64-cycle boxcar would need 64 stored codes.

The thresholds are in codes, set at the fast corner's tap of about 19 ps, where a given error spans the most codes. In pass-through the amplifier's chains, its switch buffer and its switch-edge terms are bypassed, and the terms that the budget divides by A are not divided. The static phase error stack then reads 6 × 8 ps of pump mismatch, 6 × 10 ps of idle-branch buffer error, 10 ps of receivers and flags, 36 ps of edge-rate difference and 10 ps of path asymmetry, 164 ps in all. That is 8.6 codes at 19 ps, and the acquisition window of 12 codes leaves a third more for the loop's residual ringing. In amplify mode the static error may reach the specification's 120 ps at the amplifier input, which at the highest gain that the specification allows (6.9) is 828 ps at the TDC, or 43.6 codes at 19 ps. The track window is therefore 44 codes about the running mean, so that a static error within the specification does not hold the loop out of lock. Loss of lock is the TDC at full scale (48 taps, 912 ps at the fast corner's TDC, about 150 ps at the amplifier input), which a locked loop with a static error inside the specification does not reach.

From the first missing divided edge to loss_of_lock takes ten cycles in the logic bench. Half a cycle to the falling-edge synchroniser and one more flop, one cycle for the step register, four cycles of the loss count, one for the sequencer and one for the sticky flag make up the rest, with the first cycle spent on the last edge seen.

Frequency monitor
-----------------

The divided clock runs a 10-bit Gray counter, which the reference domain reads through a two-flop synchroniser. The monitor does not subtract two readings taken 1024 reference cycles apart, because a locked count of 1024 wraps to 0 and a stopped divided clock also reads 0. It adds the counter's per-cycle step into a 12-bit signed accumulator that starts every window at −1024, so that 1024 cycles read 0 in lock and −1024 with the clock stopped. The sum saturates at +2047. An error beyond ±10 (±1%) in a window that lay wholly in the locked state is a loss of lock. The logic bench stops the divided clock in lock and expects loss_of_lock within 12 cycles, locked cleared, and a monitor reading of −1024 after a whole window.

Bandwidth trim
--------------

The gain count sees Δcount = 256·(f(vtrim_hi) − f(vtrim_lo))/(16·50 MHz), which is Kvco × 1.6·10⁻⁷ s/V over the 0.5 V span of the trim taps. In amplify mode the open-loop gain is A·code·I_unit·Kvco·Z(s)/(N·s), where Z(s) = (1 + sRC1)/(s(C1 + C2)(1 + sRC1C2/(C1 + C2))) and Kvco is in Hz/V. With code = K·N/Δcount the gain becomes A·K·I_unit·Z(s)/(1.6·10⁻⁷ s/V · s), free of N and Kvco, and a crossover at f_c needs::

   K = 1.6e-7 s/V * 2*pi*f_c / (A * I_unit * abs(Z(j*2*pi*f_c)))

At the plan's tt figures (A = 6, I_unit = 0.1 µA, R = 18 kΩ, C1 = 32.7 pF, C2 = 1.15 pF) and the target crossover of 1.91 MHz, the magnitude of Z is 17.08 kΩ and K is 187.4. As a check against the plan's budget, Kvco = 400 MHz/V at N = 20 gives Δcount = 64 and code 58, which is the plan's 5.8 µA.

The fitted loop sets K at 190. The model bench at tt (``signoff sim`` of the model bench with ``--corner tt``) found that K = 186.9 puts the crossover on 1.91 MHz at N = 20 in band 9 with the unrounded code 34.93 (trim_k_centre and trim_code_centre). The floor of ⌊K·N/Δcount⌋ loses half a code on average, 1.4% of the loop gain at code 35. Between the zero and the pole the crossover moves in proportion to the gain, so K rises by the same 1.4%, from 186.9 to 189.6, and rounds to 190. The same bench found 170.9 at slow and 210.0 at fast, so K = 190 sits 11% above the slow centre and 10% below the fast one. Scaled by those ratios alone, without a run, the crossover at N = 20 lands near 2.1 MHz at slow and 1.7 MHz at fast, inside the specification's 1.3 to 2.8 MHz. With model/params/tt.params the cold starts trim to the codes of the table below, and the loop formula of this section with the fitted A, I_unit, R, C1, C2 and the Kvco of each band at its lock point gives these crossovers (a calculation from the parameter file, not a model bench run).

.. list-table::
   :header-rows: 1
   :widths: 10 10 12 14 14 20 20

   * - N
     - band
     - code
     - K·N/Δ
     - vctrl (V)
     - Kvco (MHz/V)
     - crossover (MHz)
   * - 16
     - 4
     - 33
     - 33.85
     - 0.840
     - 586.3
     - 1.846
   * - 18
     - 6
     - 35
     - 35.31
     - 0.888
     - 635.2
     - 1.883
   * - 20
     - 9
     - 35
     - 35.41
     - 0.849
     - 718.1
     - 1.913
   * - 22
     - 11
     - 34
     - 34.98
     - 0.834
     - 797.7
     - 1.880
   * - 24
     - 12
     - 37
     - 37.06
     - 0.879
     - 833.2
     - 1.953

K·N/Δ takes Δ from the band's fitted curve at the trim taps, where the logic counts whole edges. The same cold starts with K = 187 trimmed to 33, 35, 34, 34 and 36, one code lower at N = 20 and 24, where the same formula gives 1.862 and 1.904 MHz.

Loop model
----------

tb/loop_model.sv is a behavioural, non-synthesisable loop that stands for the analog blocks in the logic bench. It reads the loop parameter file named by +params=FILE, refuses an unknown or missing name, and steps in time by 100 ps (200 steps a reference period, +step_ps=X sets another step). The bias runs bias_start after enable rises, and the trim taps and the oscillator are off before that. While hold is set both filter plates relax to vtrim_mid with hold_tau. The oscillator runs at the band's cubic fit at vtune, held linear beyond 0.45 to 1.25 V, and the divider gives an edge at the exact crossing time of every 2·(8 + p) oscillator cycles, with a new ratio taken at each edge. The edges pair as in the tri-state detector. The pump runs from the leading edge for the amplified lead, which in amplify mode is A·w for a lead w up to the range r of its side (ta_range_late when the divided edge lags, ta_range_early when it leads) and A·r + (w − r) beyond it and in pass-through is w, with a current of pump_unit·code, times pump_boost with boost on. Each pair adds pump_offset over a 0.5 ns reset overlap, the reset pulse of the budget's pump mismatch line. The filter is integrated exactly over each step with the step's mean current. The TDC shows ⌊amplified lead/tdc_tap⌋ taps, clipped to 48, with the sign, at the end of each pair, in the transistor TDC's convention (even taps 0 once passed), and holds its last reading when no lagging edge comes. An input of the bench stops the divider.

The bench runs on the fitted model/params/tt.params unless --params names another file. tests/cases/logic_params.py writes the two cases that need their own file from it, with every band's four fit terms multiplied by one factor, so that each band keeps its fitted shape. logic_params_boundary.txt scales the bands so that 1 GHz lies at the geometric middle of bands 7 and 8 at vtrim_mid (978.2 and 1022.3 MHz there). logic_params_unreachable.txt puts every band at 0.55 of its frequency, so that band 15 reaches 1.000 GHz at 1.25 V, short of the 1.2 GHz at N = 24. The script is rerun after each new fit.

Logic bench
-----------

``python3 benches/logic.py`` (or ``make logic``) compiles tb/logic_tb.sv with the loop model and the RTL, and tb/reset_tb.sv with the RTL, each holding the logic through tb/logic_pins.sv, which gathers its flat pins into the benches' vectors, in Icarus (iverilog -g2012), in $SIGNOFF_DIR or else build/logic. Each case runs in its own vvp process, ends on its own cycle limit (2500 cycles for each lock) and prints a verdict line, which the script counts. It prints one line a case, then failures, cases and reset_unknowns. A compile failure, a crash, a missing or garbled verdict line, a missing reset figure or a process that overruns 900 s ends the script with a non-zero exit and no summary. Throughout every case the bench also checks that no analog code changes except on a falling reference edge.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - case
     - checks
     - last result
   * - cold16
     - cold start at N = 16 locks within 2500 cycles and 25 µs, the band reaches the target over 0.45 to 1.25 V, vctrl inside that window, trim code within 2 of K·N/Δcount of the model's own band, the band b or b + 1 where b is the highest band at or below the target at vtrim_mid, frequency within 0.1%, lock held 2100 cycles, monitor frequency error within ±1
     - PASS, 18.66 µs, band 4, code 33
   * - cold20
     - as cold16 at N = 20
     - PASS, 18.50 µs, band 9, code 35
   * - cold24
     - as cold16 at N = 24
     - PASS, 18.90 µs, band 12, code 37
   * - rewrite
     - N written from 20 to 24 in lock clears locked within 3 cycles and relocks at N = 24 with the same checks
     - PASS, relock 16.48 µs, band 12, code 37
   * - boundary
     - 1 GHz midway between bands 7 and 8 locks in band 7 or 8 with the same checks
     - PASS, 18.42 µs, band 8, code 34
   * - unreachable
     - no band reaches 1.2 GHz at N = 24, cal_fail set, never locked, cal_fail held
     - PASS, cal_fail at 26.78 µs
   * - stopped
     - divided clock stopped in lock, loss_of_lock within 12 cycles, locked cleared and stays clear, monitor reads −1024 after a whole window
     - PASS, loss_of_lock after 10 cycles
   * - bad_writes
     - N = 21, 26 and 14 and the pump override with code 0 refused, bad_write set and cleared, lock kept
     - PASS
   * - overrides
     - band and pump overrides clear locked, relock with the override codes driven
     - PASS

The last results come from the run ``python3 benches/logic.py`` with model/params/tt.params, which printed failures = 0, cases = 9 and reset_unknowns = 0. A ``signoff sim`` run of the logic bench, through a configuration that includes signoff/nunta.toml under its own name, met the rows logic_failures, logic_cases and logic_reset with the same three figures. The lock times were checked against the model's step. The runs ``python3 benches/logic.py --case cold --params model/params/tt.params --ratio N --step-ps 50`` at N = 16, 18 and 24 gave the same lock times, bands and codes as at 100 ps, against a tenth of the 5.96 µs margin of the slowest lock (19.04 µs at N = 18) to the specification's 25 µs.

The single cold starts on model/params/tt.params (``python3 benches/logic.py --params model/params/tt.params --ratio N --case cold``) gave these figures. No slow or fast parameter file existed, so those corners were not run.

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 16 16

   * - N
     - band
     - code
     - vctrl (V)
     - lock time (µs)
   * - 16
     - 4
     - 33
     - 0.840
     - 18.66
   * - 18
     - 6
     - 35
     - 0.888
     - 19.04
   * - 20
     - 9
     - 35
     - 0.849
     - 18.50
   * - 22
     - 11
     - 34
     - 0.834
     - 18.34
   * - 24
     - 12
     - 37
     - 0.879
     - 18.90

At N = 18 the target of 900 MHz lies between band 6 (875.0 MHz at vtrim_mid) and band 7 (922.4 MHz). Their counts read 31 and 33, equally far from 32, and the tie keeps the lower band. A 32-cycle count resolves 3% of frequency, so the search does not split bands that lie within a count of each other about the target.

The planted fault tests/faults/logic_gray_bit_order.patch reverses the bit order of the Gray-to-binary conversion. Applied to a copy of the tree (build/logic_fault2), it made the same run with model/params/tt.params print failures = 8, with only the unreachable case still passing.

The reset test holds reset with no clock running, clocks eight cycles in reset, then releases it with the divided clock stopped and reads every address for 400 cycles, sampling all 57 output bits on both edges. Any bit at x or z counts as an unknown. The last run took 817 samples and found 0 unknowns.

For a single cold start, the model's bench runs

``python3 benches/logic.py --params FILE --ratio N --case cold``

which prints lock_time_us (only when locked), locked, band, trim_code and cal_fail as ``name = value`` lines. It exits non-zero on a compile failure, a crash, a missing figure or a ratio that is not even from 16 to 24, and with zero when the simulation ran, locked or not.

``make lint-logic`` reads the RTL into yosys with read_slang, synthesises nunta_logic and fails on a latch, on a problem that ``check -assert`` finds, or on any warning except abc's note that a network is purely combinational. The last run synthesised 479 flops (89 on the falling edge for the codes, the synchroniser and the TDC sample, 20 on the divided clock, with hold and clear merged into one flop because they are equal) and reported no warning.

Design attempts
---------------

The first run of cold20 failed its frequency check with an error of 69/1024, because the bench read the monitor 1100 cycles after lock, when the last complete window still began before lock. The bench now holds lock for 2100 cycles before it reads the monitor. The first stopped case failed its loss_of_lock bound of 8 cycles at 10 cycles, and the bound is now 12 cycles after the latency was counted through (section Lock and loss of lock). The bench first released reset on the falling reference edge itself, so whether the falling-edge codes left reset on that edge depended on the simulator's order of events, and the N = 20 lock time read 17.36 µs or 17.00 µs with no change to the logic. Reset is now released 1 ns after the falling edge.

The fitted tt parameter file made the cold start at N = 16 keep band 7 at vctrl 0.66 V and lock in 29.42 µs, over the specification's 25 µs, and N = 18 keep band 9 at 0.70 V (model bench at tt and ``python3 benches/logic.py --params model/params/tt.params --ratio 16 --case cold``). The reset step was 50 cycles (1 µs), and the fitted bias starts 1.279 µs after enable, so the oscillator was off for the first part of the first count. Band 8 read 27 edges at N = 16 against 38.6 when running, its bit was kept, and the reach test then stepped the band down to 7. At N = 20 the first bit is right either way, which hid the fault. The provisional parameter file had put the bias start at exactly 1 µs. The reset step is now 100 cycles, which covers the slow corner's 1.488 µs, and every cold start now keeps the band next to the target at vtrim_mid. The bench gained that band check, which fails the 50-cycle reset step at N = 16 (run of the cold16 case on a copy of the RTL).

The logic first summed the TDC's sampled taps as thermometer bits, and the loop model gave it thermometer bits, so the logic bench passed. The transistor TDC's even taps read 0 once passed (its code convention, doc/notes/pfdtdc.md), so with the real TDC the logic would have read 24 taps at zero error and a wrong code everywhere else. This was found while building the monitor bench, by reading the RTL against the TDC's note. nunta_logic now inverts the even taps, and the loop model gives the transistor TDC's convention. ``make logic`` then printed failures = 0, cases = 9 and reset_unknowns = 0, and ``make lint-logic`` passed.
