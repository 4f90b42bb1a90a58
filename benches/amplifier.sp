time amplifier bench
.include analog/ta.spice
.include analog/pfd.spice

.options method=trap reltol=1e-3 klu

vdd vdd 0 {vdd}
* supply meter of the amplifier alone
vmeter vdd vdd_ta 0

* Pulse trains in series give one reference edge a cycle, each train alone in
* its own time. fine: 65 cycles of 12 ns from 0. mid: 85 cycles of 12 ns from
* 780 ns. coarse: 32 cycles of 14 ns from 1800 ns. pass: 17 cycles of 12 ns
* from 2248 ns, in pass-through.
vref_fine ref_source ref_mid pulse(0 {vdd} 3n 0.5n 0.5n 5.5n 12n 65)
vref_mid ref_mid ref_coarse pulse(0 {vdd} 783n 0.5n 0.5n 5.5n 12n 85)
vref_coarse ref_coarse ref_pass pulse(0 {vdd} 1804n 0.5n 0.5n 5.5n 14n 32)
vref_pass ref_pass 0 pulse(0 {vdd} 2251n 0.5n 0.5n 5.5n 12n 17)
* reference, 50 ohm with 0.5 ns edges into the pad
rref_source ref_source ref_in 50
cref_pad ref_in 0 1p

* The divided edge steps against the reference by the difference of the
* periods. A delay of 145 ps after the reference's pulse start puts it on the
* reference crossing at tt, through the driver below. Programmed steps are 2 ps
* from -64 ps (two warm-up cycles), 10 ps from -420 ps, 100 ps over -2 to
* -0.5 ns and 0.5 to 2 ns, and 10 ps from -80 ps in pass-through.
vdiv_fine div_source div_mid pulse(0 {vdd} 3.081n 100p 100p 5n 12.002n 65)
vdiv_mid div_mid div_negative pulse(0 {vdd} 782.725n 100p 100p 5n 12.01n 85)
vdiv_negative div_negative div_positive pulse(0 {vdd} 1802.145n 100p 100p 5n 14.1n 16)
vdiv_positive div_positive div_pass pulse(0 {vdd} 2028.645n 100p 100p 5n 14.1n 16)
vdiv_pass div_pass 0 pulse(0 {vdd} 2251.065n 100p 100p 5n 12.01n 17)

* divider output stage
xdriver1_n div_pre div_source 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xdriver1_p div_pre div_source vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdriver2_n div_in div_pre 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdriver2_p div_in div_pre vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
* counter clock pin of the logic
cdiv_counter div_in 0 2f

* pass-through from the last train on, set while the reference is low
vthrough through 0 pwl(0 0 2248n 0 2248.1n {vdd})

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
* The 20 ps maximum step holds the output scatter near 2.5 ps rms at tt.
* A 100 ps step took half the CPU time but scattered by several ps.
tran 10p 2452n 0 20p

* Supply energy of ten fine cycles around zero input, given as the power of
* one edge pair every 20 ns of the 50 MHz reference.
meas tran ta_current avg i(vmeter) from=327n to=447n
let ta_power_uw = 1e6 * ta_current * @vdd[dc] * 12 / 20
print ta_power_uw

wrdata amplifier_waves.txt v(ref_in) v(div_in) v(ta_ref) v(ta_div)
.endc
.end
