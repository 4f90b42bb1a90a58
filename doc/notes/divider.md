# Divider

The divider gives one rising edge on div for every N cycles of osc, with N = 2 (8 + P) and P = p0 + 2 p1 + 4 p2. The loop uses P = 0 to 4 (N = 16 to 24), and N = 20 (p1 set) is the main case.

## Design

osc enters through a minimum inverter and a second inverter that drives the clock gates of a true single-phase clock (TSPC) flip-flop. The flip-flop's inverted output is fed back to its input, so it divides by two. Two inverters buffer this node into the half-rate clock (half). Only the input inverters and the TSPC stage run at the osc rate.

The half-rate clock drives a chain of three 2/3 cells, the usual modulus chain, which divides by 8 + P. Each cell holds two static positive-edge flip-flops clocked by the cell's input.

- The toggle flip-flop takes next = NOT(out OR (modulus_out AND program)) from an AOI21 gate. It divides by two, and a set program bit holds it low for one extra input cycle.
- The end-of-cycle flip-flop stores modulus_in AND out. Its output modulus_out is high for one input period in every output cycle and is the modulus_in of the cell before it.
- The output of each cell clocks the next cell. The last cell's modulus_in is tied to vdd.

A static flip-flop clocked by half retimes the first cell's modulus_out, and two inverters (a taper of about 2.5) drive div. The edges of div therefore follow one flip-flop delay after a half edge and carry none of the ripple delay of the chain.

The cells use static flip-flops because their clocks are slow and irregular. With swallowed cycles the last cell's clock can stay low for five half-rate periods (17 ns at 0.6 GHz), and a dynamic node would have to hold that long at 125 C. The TSPC stage is the only dynamic logic, and it holds its nodes for half an osc period.

The chain needs no reset. A logic-level model of the chain, run outside the project, reaches the right period from all 64 states of its six flip-flops for every P, and every testbench run starts from the operating point the simulator finds. The ratio follows a change of p0 to p2 within one output cycle with no intermediate period (a run of the testbench circuit at tt and 1 GHz, outside the testbench, with one change from N = 20 to 16 and one from 16 to 24, each in the middle of an output cycle).

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V |
| osc | input | full-swing clock from the oscillator's tap inverter, 1.6 fF (charge over swing at 1 GHz, tt) |
| p0, p1, p2 | input | static CMOS ratio bits, P = p0 + 2 p1 + 4 p2, each on two gates of the AOI21 in its cell |
| div | output | full-swing clock, rising edge every N osc cycles, high for 2 osc cycles |

div rises about 0.5 ns after the rising osc edge that causes it (table below), so the time amplifier and the counter see the osc phase shifted by that delay. The output stage (nfet 1.5 um, pfet 4.5 um) drives the amplifier's receiver, the counter's clock pin and the div wire.

## Testbench

benches/divider.sp drives osc from a pulse source through a two-inverter driver, which gives 60 to 85 ps edges. osc carries cw_osc (7.5 fF) and 4 fF for the output buffer's input. div carries cw_div (21 fF), an inverter of about 3 fF as the amplifier's receiver and 2 fF for the counter's clock pin. The ratio bits come from sources through 1 kOhm.

The first run is at 1 GHz with N = 20. divider_power_mw is the divider's supply current times vdd, averaged over three output periods from the second div edge. div_delay_ps runs from the osc rising edge that caused the second div edge (the last osc edge before the half edge that precedes div) to that div edge, at vdd/2. div_rise_ps, div_fall_ps and osc_rise_ps are 10 to 90% times.

Every N from 16 to 24 is then run at a high frequency and at 0.6 GHz for 5 N osc cycles. The high frequency is 1.7 GHz at tt and 1.4 GHz at the slow and fast corners, chosen by the supply, and is printed as f_high_ghz. The rising osc and div edges are counted at vdd/2, and ratio_ok_nN_high and ratio_ok_nN_low are 1 when the two output periods after the second div edge each hold exactly N osc edges. A run that gives too few div edges prints 0 and never voids the deck. A copy of the deck with p2 held low, run at tt for N = 20 and 24 only, printed 1 for both N = 20 cases and 0 for both N = 24 cases. The deck took 4 to 6 minutes a corner with the machine shared.

## Results

From benches/divider.sp, schematic, at each corner.

| figure | tt | slow | fast |
|---|---|---|---|
| ratio_ok, N = 16 to 24, at f_high_ghz and at 0.6 GHz | 1 (all 10) | 1 (all 10) | 1 (all 10) |
| f_high_ghz | 1.7 | 1.4 | 1.4 |
| divider_power_mw at 1 GHz, N = 20 | 0.174 | 0.163 | 0.188 |
| div_delay_ps at 1 GHz | 508 | 680 | 395 |
| div_rise_ps | 83 | 102 | 69 |
| div_fall_ps | 77 | 109 | 61 |
| osc_rise_ps (testbench driver) | 70 | 84 | 61 |

The block has 197 transistors: 21 in the input stage, divide-by-two and output stage, 52 in each 2/3 cell and 20 in the retiming flip-flop.

## Frequency range

The circuit of benches/divider.sp was run at single frequencies (schematic, 6 N osc cycles, the same count of osc edges between the second and fifth div edges). These runs are not part of the testbench. Above 1.5 GHz the pulse source's edges were shortened to 0.15 of a period. A frequency passes when all three periods hold exactly N edges. The points of the table were run with the present testbench loads, except the 3 GHz point of the crossing. The grid points between them (1.4, 2, 2.5, 3 and 3.5 GHz, 0.3, 0.1 and 0.03 GHz) passed with an earlier load of cw_div 30 fF and 5 fF for the output buffer, which changes only the div edges and, a little, the osc edges. The high end of the tested grid was 4 or 5 GHz and the low end 10 MHz, with 3 and 1 MHz at the slow corner.

| corner | N | lowest passing | first failing below | highest passing | first failing above |
|---|---|---|---|---|---|
| tt | 20 | 10 MHz | not reached | 5 GHz | not reached |
| tt | 24 | 10 MHz | not reached | 4 GHz | not reached |
| slow | 20 | 3 MHz | 1 MHz | 3.4 GHz | 3.45 GHz |
| slow | 24 | 10 MHz | not run | 3.45 GHz | 3.5 GHz |
| fast | 20 | 10 MHz | not reached | 4 GHz | not reached |
| fast | 24 | 10 MHz | not reached | 4 GHz | not reached |
| ff, 1.71 V, 125 C | 20 | 100 MHz | 30 MHz | 3 GHz | not reached |

At 1 MHz slow and at 30 MHz in the fast and hot crossing the TSPC stage loses its state through leakage and half toggles on extra edges. From 3.45 GHz (N = 20) and 3.5 GHz (N = 24) at the slow corner, div gives a second edge 4 osc cycles after the right one. A pass above the first failure (slow, N = 24, 3.6 GHz) is not counted. Both limits lie far outside the oscillator's 0.55 to 1.7 GHz.

## Not yet run

Mismatch samples, the crossing corners beyond the one row above, an extracted layout, the divider's jitter contribution and the power over temperature have not been run.

## Design notes

- The first netlist had the gate and drain of two pfets of the AOI21 swapped. The toggle flip-flop of the first cell stayed low and div gave a single edge at tt. The pull-up was rewired (series pfet on out, parallel pfets on modulus_out and program) and the chain divided by 20.
- The first count in the testbench compared running sums of edges with eq. Rounding left them a little off integers, and 3 of 10 ratio cases read 0 at tt while the waveforms held exactly N edges a period. The sums are rounded before the comparison.
- The first output stage (pfet 3 um) gave a 150 ps rise into 30 fF of wire and 5 fF of gates at tt. The pfet was widened to 4.5 um and the predriver to 0.65 and 1.68 um.
