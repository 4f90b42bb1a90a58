charge pump with its loop filter
.include analog/pump.spice
.include analog/filter.spice

.param code=58 boost_on=0 up_on=0 down_on=0 hold_on=0
.param vstart=0.85 rforce=1e12
vdd vdd 0 {vdd}

* inverter standing in for a detector output stage
.subckt driver vdd vss in out
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ edges under 100 ps into the pump
.ends driver

* detector outputs, equal 0.4 ns pulses every 20 ns
vup_in up_in 0 dc {vdd*(1-up_on)} pulse({vdd} 0 10n 0.1n 0.1n 0.3n 20n)
vupb_in upb_in 0 dc {vdd*up_on} pulse(0 {vdd} 10n 0.1n 0.1n 0.3n 20n)
vdn_in dn_in 0 dc {vdd*(1-down_on)} pulse({vdd} 0 10n 0.1n 0.1n 0.3n 20n)
vdnb_in dnb_in 0 dc {vdd*down_on} pulse(0 {vdd} 10n 0.1n 0.1n 0.3n 20n)
xup_driver vdd 0 up_in up driver
xupb_driver vdd 0 upb_in upb driver
xdn_driver vdd 0 dn_in dn driver
xdnb_driver vdd 0 dnb_in dnb driver
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f

* reference current and trim taps from the bias block
iref vdd ibias 2u
cw_ibias ibias 0 12f
vtrim_lo_source trim_lo_source 0 {0.6*vdd/1.8}
vtrim_mid_source trim_mid_source 0 {0.85*vdd/1.8}
vtrim_hi_source trim_hi_source 0 {1.1*vdd/1.8}
rtrim_lo trim_lo_source vtrim_lo 1k
rtrim_mid trim_mid_source vtrim_mid 1k
rtrim_hi trim_hi_source vtrim_hi 1k
cw_vtrim_lo vtrim_lo 0 15f
cw_vtrim_mid vtrim_mid 0 21f
cw_vtrim_hi vtrim_hi 0 15f

* codes and modes from the logic
vcode0 code0 0 {vdd*(code%2)}
vcode1 code1 0 {vdd*(floor(code/2)%2)}
vcode2 code2 0 {vdd*(floor(code/4)%2)}
vcode3 code3 0 {vdd*(floor(code/8)%2)}
vcode4 code4 0 {vdd*(floor(code/16)%2)}
vcode5 code5 0 {vdd*(floor(code/32)%2)}
vcode6 code6 0 {vdd*(floor(code/64)%2)}
vboost boost 0 {vdd*boost_on}
vhold hold 0 {vdd*hold_on}
vtune_sel0 tune_sel0 0 0
vtune_sel1 tune_sel1 0 {vdd*hold_on}
cw_code0 code0 0 15f
cw_code1 code1 0 15f
cw_code2 code2 0 15f
cw_code3 code3 0 15f
cw_code4 code4 0 15f
cw_code5 code5 0 15f
cw_code6 code6 0 15f
cw_boost boost 0 15f
cw_hold hold 0 15f
cw_tune_sel0 tune_sel0 0 15f
cw_tune_sel1 tune_sel1 0 15f

* pump into the filter through a current probe
xpump vdd 0 up upb dn dnb ibias code0 code1 code2 code3 code4 code5 code6 boost hold vtrim_mid pump_out pump
vprobe pump_out vctrl 0
cw_vctrl vctrl 0 15f
xfilter vdd 0 vctrl vtrim_lo vtrim_mid vtrim_hi tune_sel0 tune_sel1 vtune filter

* oscillator control input and its route
cvco_input vtune 0 35f
cw_vtune vtune 0 15f

* forces the control voltage in the dc runs only
rforce vctrl force {rforce}
vforce force 0 0.85

.ic v(vctrl)={vstart} v(xfilter.zero)={vstart}

.control
set num_threads=1
option method=trap reltol=1e-4

* up and down currents at code 58
alterparam rforce=1
alterparam up_on=1
reset
dc vforce 0.45 1.25 0.4
let up_current = i(vforce)*1e6
let up_low = up_current[0]
let up_mid = up_current[1]
let up_high = up_current[2]
set up_low = "$&up_low"
set up_mid = "$&up_mid"
set up_high = "$&up_high"
alterparam up_on=0
alterparam down_on=1
reset
dc vforce 0.45 1.25 0.4
let down_current = -i(vforce)*1e6
let up_current = vector(3)
let up_current[0] = $up_low
let up_current[1] = $up_mid
let up_current[2] = $up_high
let spread = 200*abs(up_current-down_current)/(up_current+down_current)
let mismatch = vecmax(spread)
let down_low = down_current[0]
let down_mid = down_current[1]
let down_high = down_current[2]
echo "up_ua = $up_mid"
echo "dn_ua = $&down_mid"
echo "up_ua_low = $up_low"
echo "dn_ua_low = $&down_low"
echo "up_ua_high = $up_high"
echo "dn_ua_high = $&down_high"
echo "mismatch_pct = $&mismatch"

* boost currents at mid window
alterparam boost_on=1
alterparam down_on=0
alterparam up_on=1
reset
op
let up_boost = i(vforce)*1e6
echo "up_boost_ua = $&up_boost"
alterparam up_on=0
alterparam down_on=1
reset
op
let down_boost = -i(vforce)*1e6
echo "dn_boost_ua = $&down_boost"
alterparam boost_on=0

* idle buffer over the control window, both switches parked
alterparam down_on=0
reset
dc vforce 0.45 1.25 0.05
let idle_error = abs(v(xpump.idle)-v(vctrl))*1000
let buffer_error = vecmax(idle_error)
echo "buffer_error_mv = $&buffer_error"

* supply power, amplify and boost
op
let supply = v(vdd)
let power = -i(vdd)*supply*1e6
set supply = "$&supply"
echo "power_uw = $&power"
alterparam boost_on=1
reset
op
let power_boost = -i(vdd)*$supply*1e6
echo "power_boost_uw = $&power_boost"

* hold precharge from both ends of the window
alterparam boost_on=0
alterparam rforce=1e12
alterparam hold_on=1
alterparam vstart=0.45
reset
tran 1n 1u
meas tran ctrl_low find v(vctrl) at=1u
meas tran zero_low find v(xfilter.zero) at=1u
meas tran target_low find v(vtrim_mid) at=1u
let hold_low = 1000*abs(ctrl_low-target_low)
if 1000*abs(zero_low-target_low) > hold_low
  let hold_low = 1000*abs(zero_low-target_low)
end
set hold_low = "$&hold_low"
alterparam vstart=1.25
reset
tran 1n 1u
meas tran ctrl_high find v(vctrl) at=1u
meas tran zero_high find v(xfilter.zero) at=1u
meas tran target_high find v(vtrim_mid) at=1u
let hold_high = 1000*abs(ctrl_high-target_high)
if 1000*abs(zero_high-target_high) > hold_high
  let hold_high = 1000*abs(zero_high-target_high)
end
let hold_low = $hold_low
let hold_error = hold_low
if hold_high > hold_low
  let hold_error = hold_high
end
echo "hold_error_mv = $&hold_error"
echo "hold_error_low_mv = $&hold_low"
echo "hold_error_high_mv = $&hold_high"

* net charge of equal up and down pulses over five cycles
alterparam hold_on=0
alterparam vstart=0.45
reset
tran 5p 130n
meas tran charge_low integ i(vprobe) from=30n to=130n
set charge_low = "$&charge_low"
alterparam vstart=0.85
reset
tran 5p 130n
meas tran charge_mid integ i(vprobe) from=30n to=130n
set charge_mid = "$&charge_mid"
alterparam vstart=1.25
reset
tran 5p 130n
meas tran charge_high integ i(vprobe) from=30n to=130n
let charge_fc_low = $charge_low*1e15/5
let charge_fc_mid = $charge_mid*1e15/5
let charge_fc_high = charge_high*1e15/5
echo "charge_fc = $&charge_fc_mid"
echo "charge_fc_low = $&charge_fc_low"
echo "charge_fc_high = $&charge_fc_high"
.endc
.end
