divider ratio, delay and power
.include analog/divider.spice

.param fin=1g
.param select0=0 select1=1 select2=0
.param edge=100p

vdd vdd 0 {vdd}
vsense vdd vdd_divider 0

* oscillator tap stand-in
vstimulus stimulus 0 pulse(0 {vdd} 0 {edge} {edge} {0.5/fin-edge} {1/fin})
* predriver
Xd1n stimulusb stimulus 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Xd1p stimulusb stimulus vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
* tap inverter edges
Xd2n osc stimulusb 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xd2p osc stimulusb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* osc wire and output buffer input
cw_osc osc 0 7.5f
cbuffer osc 0 4f

* ratio select from the register block
vselect0 select0 0 {select0*vdd}
vselect1 select1 0 {select1*vdd}
vselect2 select2 0 {select2*vdd}
rselect0 select0 p0 1k
rselect1 select1 p1 1k
rselect2 select2 p2 1k

Xdut vdd_divider 0 osc p0 p1 p2 div divider

* amplifier receiver and counter clock
cw_div div 0 21f
* about 3 ff input
Xr1n receiver div 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xr1p receiver div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
ccounter div 0 2f

.options method=trap

.control
set num_threads=1
set noaskquit
save v(osc) v(div) v(xdut.half) v(vdd) i(vsense)

* power and delay at 1 ghz, n = 20
tran 1p 100n 0 20p
let half = mean(v(vdd)) / 2
let low = mean(v(vdd)) * 0.1
let high = mean(v(vdd)) * 0.9
meas tran t2 when v(div)=half rise=2
meas tran t5 when v(div)=half rise=5
meas tran tclock when v(xdut.half)=half rise=last to=t2
meas tran tosc when v(osc)=half rise=last to=tclock
meas tran current avg i(vsense) from=t2 to=t5
meas tran rise_start when v(div)=low rise=2
meas tran rise_end when v(div)=high rise=2
meas tran fall_start when v(div)=high fall=2
meas tran fall_end when v(div)=low fall=2
meas tran osc_start when v(osc)=low rise=60
meas tran osc_end when v(osc)=high rise=60
let divider_power_mw = current * mean(v(vdd)) * 1e3
let div_delay_ps = (t2 - tosc) * 1e12
let div_rise_ps = (rise_end - rise_start) * 1e12
let div_fall_ps = (fall_end - fall_start) * 1e12
let osc_rise_ps = (osc_end - osc_start) * 1e12
echo "divider_power_mw = $&divider_power_mw"
echo "div_delay_ps = $&div_delay_ps"
echo "div_rise_ps = $&div_rise_ps"
echo "div_fall_ps = $&div_fall_ps"
echo "osc_rise_ps = $&osc_rise_ps"

* the typical corner, told by its 1.8 v supply, is run at 1.7 ghz and the others at 1.4 ghz
let f_high_ghz = 1.4
if abs(mean(v(vdd)) - 1.8) < 0.01
  let f_high_ghz = 1.7
end
echo "f_high_ghz = $&f_high_ghz"
set fhigh = "$&f_high_ghz"
destroy all

* ratio by counting osc edges between div edges
foreach ratio 16 18 20 22 24
  let program = $ratio / 2 - 8
  let bit2 = floor(program / 4)
  let bit1 = floor((program - 4 * bit2) / 2)
  let bit0 = program - 4 * bit2 - 2 * bit1
  alterparam select0 = $&bit0
  alterparam select1 = $&bit1
  alterparam select2 = $&bit2
  foreach band 1 0
    if $band = 1
      let frequency = $fhigh * 1e9
      set suffix = _high
    else
      let frequency = 0.6e9
      set suffix = _low
    end
    let stop = 5 * $ratio / frequency
    let step = 1 / (50 * frequency)
    alterparam fin = $&frequency
    reset
    tran 1p $&stop 0 $&step
    let half = mean(v(vdd)) / 2
    let points = length(time)
    let index = vector(points - 1) + 1
    let osc_high = v(osc) gt half
    let div_high = v(div) gt half
    let osc_edge = osc_high[1, points - 1] * (1 - osc_high[0, points - 2])
    let div_edge = div_high[1, points - 1] * (1 - div_high[0, points - 2])
    let osc_count = floor(avg(osc_edge) * index + 0.5)
    let div_count = floor(avg(div_edge) * index + 0.5)
    let ok = 1
    let edge_number = 2
    while edge_number < 4
      let first = mean(div_edge * (div_count eq edge_number) * osc_count) * (points - 1)
      let second = mean(div_edge * (div_count eq edge_number + 1) * osc_count) * (points - 1)
      if abs(second - first - $ratio) > 0.5
        let ok = 0
      end
      if first < 1
        let ok = 0
      end
      let edge_number = edge_number + 1
    end
    echo "ratio_ok_n$ratio$suffix = $&ok"
    destroy all
  end
end
.endc

.end
