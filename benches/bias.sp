bias start-up, enable toggle, tap drive and trim span over temperature
.include analog/bias.spice

* supply ramp
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias vdd 0 enable ibias vtrim_lo vtrim_mid vtrim_hi bias

* enable from the sequencer
venable enable_source 0 pwl(0 0 10u {vdd} 20u {vdd} 20.001u 0 25u 0 25.001u {vdd})
renable enable_source enable 2k
cw_enable enable 0 15f

* pump reference diode
vibias ibias ibias_pump 0
xpump_diode ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_ibias ibias 0 12f

* pump hold buffer inputs, gates only
xhold_n 0 vtrim_mid 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhold_p vdd vtrim_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* filter selector onto the oscillator control gate
vvctrl vctrl 0 1.25
xgate_vctrl vctrl sel_vctrl vctrl_b vtune vdd selector
xgate_lo vtrim_lo sel_lo lo_b vtune vdd selector
xgate_mid vtrim_mid sel_mid mid_b vtune vdd selector
xgate_hi vtrim_hi sel_hi hi_b vtune vdd selector
vsel_vctrl sel_vctrl 0 pwl(0 0 10u {vdd} 12u {vdd} 12.0005u 0)
vsel_mid sel_mid 0 pwl(0 0 12.001u 0 12.0015u {vdd} 13u {vdd} 13.0005u 0 15.001u 0 15.0015u {vdd})
vsel_lo sel_lo 0 pwl(0 0 13.001u 0 13.0015u {vdd} 14u {vdd} 14.0005u 0)
vsel_hi sel_hi 0 pwl(0 0 14.001u 0 14.0015u {vdd} 15u {vdd} 15.0005u 0)
cvtune vtune 0 50f
cw_vtrim_lo vtrim_lo 0 15f
cw_vtrim_mid vtrim_mid 0 21f
cw_vtrim_hi vtrim_hi 0 15f

.subckt selector in select select_b out vdd
xinverter_p select_b select vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinverter_n select_b select 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpass_n in select out 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass_p in select_b out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends selector

.control
set num_threads=1
option method=trap
tran 2n 30u 0 5n

* steady state before the toggle
meas tran ibias_a avg i(vibias) from=18u to=19u
meas tran steady_ibias_v avg v(ibias) from=18u to=19u
meas tran steady_lo avg v(vtrim_lo) from=18u to=19u
meas tran steady_mid avg v(vtrim_mid) from=18u to=19u
meas tran steady_hi avg v(vtrim_hi) from=18u to=19u
meas tran supply_a avg i(vdd) from=16u to=19u
let ibias_ua = ibias_a*1e6
let span_v = steady_hi-steady_lo
let ibias_per_span = ibias_ua/span_v
let supply_ua = -supply_a*1e6
let power_uw = supply_ua*v(vdd)[length(v(vdd))-1]

* disabled state
meas tran off_ibias_a avg i(vibias) from=24u to=25u
meas tran off_lo avg v(vtrim_lo) from=24u to=25u
meas tran off_mid avg v(vtrim_mid) from=24u to=25u
meas tran off_hi avg v(vtrim_hi) from=24u to=25u
meas tran off_supply_a avg i(vdd) from=24u to=25u
let off_ibias_na = abs(off_ibias_a)*1e9
let off_supply_na = abs(off_supply_a)*1e9
let off_tap_max_mv = 1000*max(max(abs(off_lo), abs(off_mid)), abs(off_hi))

* settling, 1% of ibias and 2 mV on every tap
* The ammeter current rings with trap integration, so ibias settling is judged on the diode voltage, 0.8 mV a percent.
let error_ibias = abs(v(ibias)-steady_ibias_v)/0.0008
let error_lo = abs(v(vtrim_lo)-steady_lo)/0.002
let error_mid = abs(v(vtrim_mid)-steady_mid)/0.002
let error_hi = abs(v(vtrim_hi)-steady_hi)/0.002
let error_taps = (error_lo+error_hi+abs(error_lo-error_hi))/2
let error_taps = (error_taps+error_mid+abs(error_taps-error_mid))/2
let error_all = (error_taps+error_ibias+abs(error_taps-error_ibias))/2
meas tran enable_settled when error_all=1 fall=last from=25.001u to=30u
meas tran ramp_settled when error_all=1 fall=last from=5u to=12u
meas tran error_end find error_all at=30u
meas tran error_ramp_end find error_all at=12u
if error_end < 1
  let startup_us = (enable_settled-25.001u)*1e6
else
  echo "error: outputs not settled 5 us after enable"
end
if error_ramp_end < 1
  let ramp_settle_us = (ramp_settled-10u)*1e6
else
  echo "error: outputs not settled 2 us after the supply ramp"
end

* tap recovery after each selector switch
let select_settle_ns = 0
let window_start = vector(4)
let window_start[0] = 12.0015u
let window_start[1] = 13.0015u
let window_start[2] = 14.0015u
let window_start[3] = 15.0015u
let window_error = vector(4)
meas tran peak_mid max error_mid from=12u to=13u
meas tran peak_lo max error_lo from=13u to=14u
meas tran peak_hi max error_hi from=14u to=15u
meas tran peak_mid_again max error_mid from=15u to=16u
if peak_mid > 1
  meas tran mid_settled when error_mid=1 fall=last from=12u to=13u
  let select_settle_ns = max(select_settle_ns, 1e9*(mid_settled-window_start[0]))
end
if peak_lo > 1
  meas tran lo_settled when error_lo=1 fall=last from=13u to=14u
  let select_settle_ns = max(select_settle_ns, 1e9*(lo_settled-window_start[1]))
end
if peak_hi > 1
  meas tran hi_settled when error_hi=1 fall=last from=14u to=15u
  let select_settle_ns = max(select_settle_ns, 1e9*(hi_settled-window_start[2]))
end
if peak_mid_again > 1
  meas tran mid_again_settled when error_mid=1 fall=last from=15u to=16u
  let select_settle_ns = max(select_settle_ns, 1e9*(mid_again_settled-window_start[3]))
end

echo "vtrim_lo = $&steady_lo"
echo "vtrim_mid = $&steady_mid"
echo "vtrim_hi = $&steady_hi"
print ibias_ua span_v ibias_per_span supply_ua power_uw
print startup_us ramp_settle_us select_settle_ns
print off_ibias_na off_tap_max_mv off_supply_na

* temperature ends at the same process
option temp=-40
tran 2n 20u 0 5n
meas tran cold_lo avg v(vtrim_lo) from=18u to=19u
meas tran cold_hi avg v(vtrim_hi) from=18u to=19u
meas tran cold_mid avg v(vtrim_mid) from=18u to=19u
meas tran cold_ibias_a avg i(vibias) from=18u to=19u
let span_v_cold = cold_hi-cold_lo
let vtrim_mid_cold = cold_mid
let ibias_ua_cold = cold_ibias_a*1e6
print span_v_cold vtrim_mid_cold ibias_ua_cold
option temp=125
tran 2n 20u 0 5n
meas tran hot_lo avg v(vtrim_lo) from=18u to=19u
meas tran hot_hi avg v(vtrim_hi) from=18u to=19u
meas tran hot_mid avg v(vtrim_mid) from=18u to=19u
meas tran hot_ibias_a avg i(vibias) from=18u to=19u
let span_v_hot = hot_hi-hot_lo
let vtrim_mid_hot = hot_mid
let ibias_ua_hot = hot_ibias_a*1e6
print span_v_hot vtrim_mid_hot ibias_ua_hot
.endc
.end
