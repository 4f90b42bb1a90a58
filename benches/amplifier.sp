time amplifier bench
.include analog/ta.spice
.include analog/pfd.spice

.options method=trap reltol=1e-3 klu

* divided edges move by shift, set from the first edge pair
.param shift=0

vdd vdd 0 {vdd}
* supply meter of the amplifier alone
vmeter vdd vdd_ta 0

* One reference edge every 20 ns, the reference period, for 23 cycles. At
* slow the extracted amplifier needs about 14 ns to be armed again.
vref ref_source 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n 23)
* reference, 50 ohm with 0.5 ns edges into the pad
rref_source ref_source ref_in 50
cref_pad ref_in 0 1p

* Divided pulse trains in series, each alone in its own cycles, step against
* the reference by the difference of the periods. A delay of 145 ps after the
* reference's pulse start puts the divided edge near the reference crossing
* at tt through the driver below, and shift corrects it at each corner.
* start: 2 cycles from 0, -300 ps for warm-up, then -2 ns, the negative end
* of saturation.
* negative knee: 2 cycles from 2, -1 ns and -500 ps.
* grid: 14 cycles from 4, -260 to +260 ps in 40 ps, whose spans between
* neighbours give the gain (-20 to +20 ps) and the range.
* pass: 2 cycles from 18, -40 and +40 ps, in pass-through.
* positive knee: 2 cycles from 20, +500 ps and +1 ns.
* positive: 1 cycle, the last, +2 ns, the positive end of saturation.
* At slow the extracted amplifier is not ready again 20 ns after a +2 ns
* edge, so no cycle follows it. The positive inputs rise from cycle to cycle,
* so that each divided edge comes later after the one before.
vdiv_start div_source div_negative pulse(0 {vdd} {2.845n + shift} 100p 100p 5n 18.3n 2)
vdiv_negative div_negative div_grid pulse(0 {vdd} {42.145n + shift} 100p 100p 5n 20.5n 2)
vdiv_grid div_grid div_pass pulse(0 {vdd} {82.885n + shift} 100p 100p 5n 20.04n 14)
vdiv_pass div_pass div_knee pulse(0 {vdd} {363.105n + shift} 100p 100p 5n 20.08n 2)
vdiv_knee div_knee div_positive pulse(0 {vdd} {403.645n + shift} 100p 100p 5n 20.5n 2)
vdiv_positive div_positive 0 pulse(0 {vdd} {445.145n + shift} 100p 100p 5n 20n 1)

* divider output stage
xdriver1_n div_pre div_source 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdriver1_p div_pre div_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdriver2_n div_in div_pre 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdriver2_p div_in div_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* counter clock pin of the logic
cdiv_counter div_in 0 2f

* pass-through for the pass train, set while the reference is low
vthrough through 0 pwl(0 0 360n 0 360.1n {vdd} 400n {vdd} 400.1n 0)

xta vdd_ta 0 ref_in div_in through ta_ref ta_div ta

* next stages
xpfd vdd 0 ta_ref ta_div 0 up upb dn dnb pfd
* The tdc's input stage, as drawn in the tdc: a minimum inverter into one of
* twice its size. The whole tdc triples the run time for the same load.
xtdc_ref1_n tdc_ref1 ta_ref 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtdc_ref1_p tdc_ref1 ta_ref vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtdc_ref2_n tdc_ref2 tdc_ref1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtdc_ref2_p tdc_ref2 tdc_ref1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtdc_div1_n tdc_div1 ta_div 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtdc_div1_p tdc_div1 ta_div vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtdc_div2_n tdc_div2 tdc_div1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtdc_div2_p tdc_div2 tdc_div1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* pump switch gates
cup_gate up 0 10f
cupb_gate upb 0 10f
cdn_gate dn 0 10f
cdnb_gate dnb 0 10f

* wire loads as in the top netlist
cw_ref_in ref_in 0 15f
cw_div_in div_in 0 21f
cw_through through 0 15f
cw_ta_ref ta_ref 0 9f
cw_ta_div ta_div 0 9f
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref_in) v(div_in) v(ta_ref) v(ta_div) i(vmeter)
let half = @vdd[dc] / 2

* The first edge pair sets shift, so that the sweeps are centred on zero at
* the pins at every corner. The first divided edge is programmed at -300 ps.
tran 10p 5n 0 20p
meas tran ref_first when v(ref_in)=$&half rise=1
meas tran div_first when v(div_in)=$&half rise=1
if length(ref_first) = 0 or length(div_first) = 0
  echo "amplifier: the first edge pair was not found"
  quit 1
end
let shift_new = -300e-12 - (div_first - ref_first)
print shift_new
alterparam shift = $&shift_new
reset

* reltol 1e-3 and a 10 ps maximum step (the amplifier's design note, solver
* step). 23 cycles of 20 ns from 3 ns, the last cut to 17 ns, which holds
* its output edges (14.4 ns after the reference edge at slow, extracted).
tran 10p 460n 0 10p

* supply power over the grid's two cycles at -20 and +20 ps
meas tran ta_current avg i(vmeter) from=203n to=243n
let ta_power_uw = 1e6 * ta_current * @vdd[dc]
print ta_power_uw

wrdata amplifier_waves.txt v(ref_in) v(div_in) v(ta_ref) v(ta_div)
* run's own cpu for the time plan
rusage time
.endc
.end
