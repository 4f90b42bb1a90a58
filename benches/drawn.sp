drawn amplifier bench
.include analog/ta.spice
.include analog/pfd.spice

.options method=trap reltol=1e-3 klu

* divided edges move by shift, set from the first edge pair
.param shift=0

vdd vdd 0 {vdd}
vmeter vdd vdd_ta 0

* 28 cycles of the 20 ns reference period. At 12 ns the extracted amplifier
* at slow missed every other edge.
vref ref_source 0 pulse(0 {vdd} 3n 0.5n 0.5n 9.5n 20n 28)
rref_source ref_source ref_in 50
cref_pad ref_in 0 1p

* gain sweep, 7 cycles with the divided edge 10 ps later each cycle
vdiv div_source div_period pulse(0 {vdd} {3.119n + shift} 100p 100p 9n 20.01n 7)
* Full period from cycle 7, one divided edge a cycle at 8.75 to -8.75 ns in
* 2.5 ns steps in amplify, one cycle at +150 ps that enters pass-through, the
* same steps in pass-through, one cycle at -150 ps that leaves it, and three
* cycles at +2 ns that enter, leave and follow. The sweep's points keep
* 1.25 ns from zero and from half the period, where the sign is undefined,
* and the near-lock points lie beyond the amplifier's offset. Each divided
* edge starts 159 ps plus shift after its lag, as the sweep's -40 ps does.
vdiv_period div_period 0 pwl(0 0
+ {151.909n + shift} 0 {152.009n + shift} {vdd} {161.009n + shift} {vdd} {161.109n + shift} 0
+ {169.409n + shift} 0 {169.509n + shift} {vdd} {178.509n + shift} {vdd} {178.609n + shift} 0
+ {186.909n + shift} 0 {187.009n + shift} {vdd} {196.009n + shift} {vdd} {196.109n + shift} 0
+ {204.409n + shift} 0 {204.509n + shift} {vdd} {213.509n + shift} {vdd} {213.609n + shift} 0
+ {221.909n + shift} 0 {222.009n + shift} {vdd} {231.009n + shift} {vdd} {231.109n + shift} 0
+ {239.409n + shift} 0 {239.509n + shift} {vdd} {248.509n + shift} {vdd} {248.609n + shift} 0
+ {256.909n + shift} 0 {257.009n + shift} {vdd} {266.009n + shift} {vdd} {266.109n + shift} 0
+ {274.409n + shift} 0 {274.509n + shift} {vdd} {283.509n + shift} {vdd} {283.609n + shift} 0
+ {303.309n + shift} 0 {303.409n + shift} {vdd} {312.409n + shift} {vdd} {312.509n + shift} 0
+ {331.909n + shift} 0 {332.009n + shift} {vdd} {341.009n + shift} {vdd} {341.109n + shift} 0
+ {349.409n + shift} 0 {349.509n + shift} {vdd} {358.509n + shift} {vdd} {358.609n + shift} 0
+ {366.909n + shift} 0 {367.009n + shift} {vdd} {376.009n + shift} {vdd} {376.109n + shift} 0
+ {384.409n + shift} 0 {384.509n + shift} {vdd} {393.509n + shift} {vdd} {393.609n + shift} 0
+ {401.909n + shift} 0 {402.009n + shift} {vdd} {411.009n + shift} {vdd} {411.109n + shift} 0
+ {419.409n + shift} 0 {419.509n + shift} {vdd} {428.509n + shift} {vdd} {428.609n + shift} 0
+ {436.909n + shift} 0 {437.009n + shift} {vdd} {446.009n + shift} {vdd} {446.109n + shift} 0
+ {454.409n + shift} 0 {454.509n + shift} {vdd} {463.509n + shift} {vdd} {463.609n + shift} 0
+ {483.009n + shift} 0 {483.109n + shift} {vdd} {492.109n + shift} {vdd} {492.209n + shift} 0
+ {505.159n + shift} 0 {505.259n + shift} {vdd} {514.259n + shift} {vdd} {514.359n + shift} 0
+ {525.159n + shift} 0 {525.259n + shift} {vdd} {534.259n + shift} {vdd} {534.359n + shift} 0
+ {545.159n + shift} 0 {545.259n + shift} {vdd} {554.259n + shift} {vdd} {554.359n + shift} 0)

* divider output stage
xdriver1_n div_pre div_source 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdriver1_p div_pre div_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdriver2_n div_in div_pre 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdriver2_p div_in div_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* counter clock pin of the logic
cdiv_counter div_in 0 2f

* through as the logic's falling-edge register drives it, crossing mid-supply
* about 300 ps after ref_in falls with a 150 ps ramp, into pass-through in
* cycles 15 and 25 and out of it in cycles 24 and 26. Its corners lie on the
* 10 ps step grid: at 5 ps off it the step collapsed at the next reference
* edge, at slow on the extraction and on the schematic.
vthrough through 0 pwl(0 0 313.53n 0 313.68n {vdd} 493.53n {vdd} 493.68n 0
+ 513.53n 0 513.68n {vdd} 533.53n {vdd} 533.68n 0)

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
save v(ref_in) v(div_in) v(through) v(ta_ref) v(ta_div)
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
tran 10p 562n 0 10p
wrdata drawn_waves.txt v(ref_in) v(div_in) v(through) v(ta_ref) v(ta_div)
* run's own cpu for the time plan
rusage time
.endc
.end
