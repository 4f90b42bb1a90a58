drawn amplifier bench
.include analog/ta.spice
.include analog/pfd.spice

.options method=trap reltol=1e-3 klu

* divided edges move by shift, set from the first edge pair
.param shift=0

vdd vdd 0 {vdd}
vmeter vdd vdd_ta 0

* 25 cycles of the 20 ns reference period. At 12 ns the extracted amplifier
* at slow missed every other edge.
vref ref_source 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n 25)
rref_source ref_source ref_in 50
cref_pad ref_in 0 1p

* gain sweep, 7 cycles with the divided edge 10 ps later each cycle
vdiv div_source div_period pulse(0 {vdd} {3.119n + shift} 100p 100p 9n 20.01n 7)
* Full period from cycle 7, one divided edge a cycle at 8.75 to -8.75 ns in
* 2.5 ns steps in amplify, two cycles at -8.75 ns for the mode change, then
* the same in pass-through. The points keep 1.25 ns from zero and from half
* the period, where the sign is undefined. The steps fall, so that each lag is
* followed by a checked cycle and the divided edges come 17.5 to 37.5 ns apart.
vdiv_period div_period 0 pwl(0 0
+ 151.869n 0 151.969n {vdd} 160.969n {vdd} 161.069n 0
+ 169.369n 0 169.469n {vdd} 178.469n {vdd} 178.569n 0
+ 186.869n 0 186.969n {vdd} 195.969n {vdd} 196.069n 0
+ 204.369n 0 204.469n {vdd} 213.469n {vdd} 213.569n 0
+ 221.869n 0 221.969n {vdd} 230.969n {vdd} 231.069n 0
+ 239.369n 0 239.469n {vdd} 248.469n {vdd} 248.569n 0
+ 256.869n 0 256.969n {vdd} 265.969n {vdd} 266.069n 0
+ 274.369n 0 274.469n {vdd} 283.469n {vdd} 283.569n 0
+ 294.369n 0 294.469n {vdd} 303.469n {vdd} 303.569n 0
+ 314.369n 0 314.469n {vdd} 323.469n {vdd} 323.569n 0
+ 351.869n 0 351.969n {vdd} 360.969n {vdd} 361.069n 0
+ 369.369n 0 369.469n {vdd} 378.469n {vdd} 378.569n 0
+ 386.869n 0 386.969n {vdd} 395.969n {vdd} 396.069n 0
+ 404.369n 0 404.469n {vdd} 413.469n {vdd} 413.569n 0
+ 421.869n 0 421.969n {vdd} 430.969n {vdd} 431.069n 0
+ 439.369n 0 439.469n {vdd} 448.469n {vdd} 448.569n 0
+ 456.869n 0 456.969n {vdd} 465.969n {vdd} 466.069n 0
+ 474.369n 0 474.469n {vdd} 483.469n {vdd} 483.569n 0)

* divider output stage
xdriver1_n div_pre div_source 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdriver1_p div_pre div_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdriver2_n div_in div_pre 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdriver2_p div_in div_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* counter clock pin of the logic
cdiv_counter div_in 0 2f

* pass-through from cycle 15, taken after the reference falls
vthrough through 0 pwl(0 0 293.9n 0 294n {vdd})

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
save v(ref_in) v(div_in) v(ta_ref) v(ta_div)
let half = @vdd[dc] / 2

* The first edge pair sets shift, so that the sweep starts at -40 ps at the
* pins at every corner; two warm-up cycles, then -20 to +20 ps.
tran 10p 5n 0 20p
meas tran ref_first when v(ref_in)=$&half rise=1
meas tran div_first when v(div_in)=$&half rise=1
if length(ref_first) = 0 or length(div_first) = 0
  echo "drawn: the first edge pair was not found"
  quit 1
end
let shift_new = -40e-12 - (div_first - ref_first)
print shift_new
alterparam shift = $&shift_new
reset

* the amplifier bench's step, converged to 1% (the amplifier's design note)
tran 10p 502n 0 10p
wrdata drawn_waves.txt v(ref_in) v(div_in) v(ta_ref) v(ta_div)
* run's own cpu for the time plan
rusage time
.endc
.end
