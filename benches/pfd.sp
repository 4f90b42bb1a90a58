pfd bench
.include analog/pfd.spice

.param delta=0
.param div_period=20n
.options method=trap trtol=1 reltol=2e-4

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* amplifier output stand-ins, the divided edge delta after the reference
vref_source ref_source 0 pulse(0 {vdd} 4n 100p 100p 10n 20n)
vdiv_source div_source 0 pulse(0 {vdd} {4n+delta} 100p 100p 10n {div_period})
xref_driver ref_source ta_ref vdrive 0 bench_driver
xdiv_driver div_source ta_div vdrive 0 bench_driver

* input charge probes
vref_probe ta_ref ref_pin 0
vdiv_probe ta_div div_pin 0

xpfd vdd 0 ref_pin div_pin 0 up upb dn dnb pfd

* wire loads, 100 um to the amplifier and 30 um to the pump
cw_ta_ref ta_ref 0 15f
cw_ta_div ta_div 0 15f
cw_up up 0 4.5f
cw_upb upb 0 4.5f
cw_dn dn 0 4.5f
cw_dnb dnb 0 4.5f

* pump switch gates
cup_gate up 0 10f
cupb_gate upb 0 10f
cdn_gate dn 0 10f
cdnb_gate dnb 0 10f

* inverter pair sized like an output stage of the amplifier
.subckt bench_driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.control
set num_threads=1

* up minus dn width against the input difference
set labels = ( zero plus5 minus5 plus10 minus10 plus20 minus20 plus50 minus50 plus100 minus100 plus200 minus200 plus500 minus500 plus1000 minus1000 plus2000 minus2000 )
let deltas = 1e-12*vector(19)
let deltas[0] = 0
let step = 1
foreach size 5 10 20 50 100 200 500 1000 2000
  let deltas[step] = $size*1e-12
  let deltas[step+1] = -$size*1e-12
  let step = step + 2
end
let worst_error = 0
let wrong_sign = 0
let run = 0
while run lt 19
  let value = deltas[run]
  alterparam delta = $&value
  alterparam div_period = 20n
  reset
  tran 10p 24n
  meas tran supply_level find v(vdd) at=1n
  let half = supply_level/2
  let low = 0.2*supply_level
  let high = 0.8*supply_level
  meas tran up_rise when v(up)=half rise=1
  meas tran up_fall when v(up)=half fall=1
  meas tran dn_rise when v(dn)=half rise=1
  meas tran dn_fall when v(dn)=half fall=1
  let updn = 1e12*((up_fall - up_rise) - (dn_fall - dn_rise))
  let index = run + 1
  echo "updn_$labels[$&index]_ps = $&updn"
  let updn_error = abs(updn - 1e12*value)
  if run gt 0
    if updn_error gt worst_error
      let worst_error = updn_error
    end
    if updn*value le 0
      let wrong_sign = wrong_sign + 1
    end
  end

  if run eq 0
    let ends = vector(2)
    let ends[0] = up_fall
    let ends[1] = dn_fall
    let starts = vector(2)
    let starts[0] = up_rise
    let starts[1] = dn_rise
    let reset_ps = 1e12*(vecmin(ends) - vecmax(starts))
    echo "reset_ps = $&reset_ps"
    let updn_rise_ps = 1e12*(up_rise - dn_rise)
    echo "updn_rise_mismatch_ps = $&updn_rise_ps"

    meas tran upb_fall when v(upb)=half fall=1
    meas tran upb_rise when v(upb)=half rise=1
    meas tran dnb_fall when v(dnb)=half fall=1
    meas tran dnb_rise when v(dnb)=half rise=1
    let skew_up_rise = 1e12*(upb_fall - up_rise)
    let skew_up_fall = 1e12*(upb_rise - up_fall)
    let skew_dn_rise = 1e12*(dnb_fall - dn_rise)
    let skew_dn_fall = 1e12*(dnb_rise - dn_fall)
    echo "skew_up_rise_ps = $&skew_up_rise"
    echo "skew_up_fall_ps = $&skew_up_fall"
    echo "skew_dn_rise_ps = $&skew_dn_rise"
    echo "skew_dn_fall_ps = $&skew_dn_fall"
    let skews = vector(4)
    let skews[0] = skew_up_rise
    let skews[1] = skew_up_fall
    let skews[2] = skew_dn_rise
    let skews[3] = skew_dn_fall
    let skew_ps = vecmax(abs(skews))
    echo "skew_ps = $&skew_ps"

    meas tran up_cross when v(up)=v(upb) cross=1
    meas tran up_cross_v find v(up) at=up_cross
    meas tran dn_cross when v(dn)=v(dnb) cross=1
    meas tran dn_cross_v find v(dn) at=dn_cross
    echo "cross_up_v = $&up_cross_v"
    echo "cross_dn_v = $&dn_cross_v"

    meas tran up_rise_low when v(up)=low rise=1
    meas tran up_rise_high when v(up)=high rise=1
    meas tran dn_rise_low when v(dn)=low rise=1
    meas tran dn_rise_high when v(dn)=high rise=1
    meas tran up_fall_high when v(up)=high fall=1
    meas tran up_fall_low when v(up)=low fall=1
    meas tran dn_fall_high when v(dn)=high fall=1
    meas tran dn_fall_low when v(dn)=low fall=1
    let up_rise_ps = 1e12*(up_rise_high - up_rise_low)
    let dn_rise_ps = 1e12*(dn_rise_high - dn_rise_low)
    let up_fall_ps = 1e12*(up_fall_low - up_fall_high)
    let dn_fall_ps = 1e12*(dn_fall_low - dn_fall_high)
    echo "up_rise_time_ps = $&up_rise_ps"
    echo "dn_rise_time_ps = $&dn_rise_ps"
    echo "up_fall_time_ps = $&up_fall_ps"
    echo "dn_fall_time_ps = $&dn_fall_ps"

    meas tran ref_charge integ i(vref_probe) from=3.5n to=5.5n
    meas tran ref_discharge integ i(vref_probe) from=13.5n to=15.5n
    meas tran div_charge integ i(vdiv_probe) from=3.5n to=5.5n
    meas tran div_discharge integ i(vdiv_probe) from=13.5n to=15.5n
    let ref_cin = 1e15*(ref_charge - ref_discharge)/(2*supply_level)
    let div_cin = 1e15*(div_charge - div_discharge)/(2*supply_level)
    echo "cin_ref_ff = $&ref_cin"
    echo "cin_div_ff = $&div_cin"

    meas tran supply_charge integ i(vdd) from=3n to=23n
    let power_uw = -1e6*supply_charge*supply_level/20n
    echo "power_uw = $&power_uw"
  end
  let run = run + 1
end
echo "linearity_error_ps = $&worst_error"
echo "wrong_sign = $&wrong_sign"

* frequency detection, divided clock 10% slow and then 10% fast
alterparam delta = 0
alterparam div_period = 22.222n
reset
tran 20p 444n
meas tran supply_level find v(vdd) at=1n
meas tran up_mean avg v(up) from=4n to=444n
meas tran dn_mean avg v(dn) from=4n to=444n
let up_duty = up_mean/supply_level
let dn_duty = dn_mean/supply_level
echo "slow_div_up_duty = $&up_duty"
echo "slow_div_dn_duty = $&dn_duty"

alterparam div_period = 18.182n
reset
tran 20p 444n
meas tran supply_level find v(vdd) at=1n
meas tran up_mean avg v(up) from=4n to=444n
meas tran dn_mean avg v(dn) from=4n to=444n
let up_duty = up_mean/supply_level
let dn_duty = dn_mean/supply_level
echo "fast_div_up_duty = $&up_duty"
echo "fast_div_dn_duty = $&dn_duty"
.endc

.end
