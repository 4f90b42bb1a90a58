oscillator tuning over band and control voltage
.include analog/vco.spice
.include analog/outbuf.spice
.include analog/divider.spice

vdd vdd 0 {vdd}
vvco_supply vdd vdd_vco 0
voutbuf_supply vdd vdd_outbuf 0

* control voltage through the selector's transmission gate
vcontrol control 0 0.85
rcontrol control vtune 3k
cw_vtune vtune 0 15f

* band code from the register block
vband0 band0_drive 0 0
vband1 band1_drive 0 0
vband2 band2_drive 0 0
vband3 band3_drive 0 0
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
rband2 band2_drive band2 1k
rband3 band3_drive band3 1k
cw_band0 band0 0 15f
cw_band1 band1 0 15f
cw_band2 band2 0 15f
cw_band3 band3 0 15f

* divide by 20
vselect_low select_low_drive 0 0
vselect_high select_high_drive 0 {vdd}
rselect0 select_low_drive p0 1k
rselect1 select_high_drive p1 1k
rselect2 select_low_drive p2 1k

xvco vdd_vco 0 vtune band0 band1 band2 band3 osc vco
xoutbuf vdd_outbuf 0 osc clk_out outbuf
xdivider vdd 0 osc p0 p1 p2 div divider

* loads
cw_osc osc 0 7.5f
cw_clk_out clk_out 0 3f
cspine clk_out 0 100f
cdiv div 0 5f

* the ring would otherwise start from its balanced operating point
.ic v(xvco.ring1)=0

.options method=trap

.control
set num_threads=1
set noaskquit

op
let supply = v(vdd)
let half = supply / 2
set supply_level = "$&supply"
set half_level = "$&half"
destroy all
echo "# band vtune_v frequency_hz vco_power_w outbuf_power_w" > tuning_table.txt

* a run settles for 3 ns or 3 periods of the previous, slower point, then averages 4 periods
set period_first = 4e-9
set osc_swing_least = 10
set clk_out_swing_least = 10
let measured = 0
set measured_runs = 0
* every frequency of the sweep, band * 5 + control index, kept in const across destroy
setplot const
let sweep = vector(80) * 0
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($band / 8)
  let bit2 = floor($band / 4) - 2 * bit3
  let bit1 = floor($band / 2) - 4 * bit3 - 2 * bit2
  let bit0 = $band - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level = bit0 * $supply_level
  alter vband0 dc = level
  let level = bit1 * $supply_level
  alter vband1 dc = level
  let level = bit2 * $supply_level
  alter vband2 dc = level
  let level = bit3 * $supply_level
  alter vband3 dc = level
  set period = $period_first
  foreach control 0.45 0.65 0.85 1.05 1.25
    alter vcontrol dc = $control
    let settle = 3 * $period
    if settle < 3e-9
      let settle = 3e-9
    end
    let stop = settle + 7 * $period
    let step = $period / 50
    tran $&step $&stop 0 $&step
    let start_time = -1
    let end_time = -1
    * ngspice can misplace the first crossing after td, so the count starts at the second
    meas tran start_time when v(osc)=$half_level rise=2 td=$&settle
    meas tran end_time when v(osc)=$half_level rise=6 td=$&settle
    if start_time > 0 and end_time > start_time
      meas tran vco_current avg i(vvco_supply) from=start_time to=end_time
      meas tran outbuf_current avg i(voutbuf_supply) from=start_time to=end_time
      meas tran osc_high max v(osc) from=start_time to=end_time
      meas tran osc_low min v(osc) from=start_time to=end_time
      meas tran clk_out_high max v(clk_out) from=start_time to=end_time
      meas tran clk_out_low min v(clk_out) from=start_time to=end_time
      let period_now = (end_time - start_time) / 4
      let frequency = 1 / period_now
      let vco_power = vco_current * $supply_level
      let outbuf_power = outbuf_current * $supply_level
      echo "$band $control $&frequency $&vco_power $&outbuf_power" >> tuning_table.txt
      let index = $band * 5 + floor(($control - 0.45) / 0.2 + 0.5)
      let const.sweep[index] = frequency
      let swing = (osc_high - osc_low) / $supply_level
      if swing < $osc_swing_least
        set osc_swing_least = "$&swing"
      end
      let swing = (clk_out_high - clk_out_low) / $supply_level
      if swing < $clk_out_swing_least
        set clk_out_swing_least = "$&swing"
      end
      let measured = $measured_runs + 1
      set measured_runs = "$&measured"
      set period = "$&period_now"
      if $control = 0.45
        set period_first = "$&period_now"
      end
    else
      echo "$band $control nan nan nan" >> tuning_table.txt
    end
    destroy all
  end
end

* smallest swing over all runs, as a share of the supply
if $measured_runs = 80
  echo "osc_swing_min = $osc_swing_least"
  echo "clk_out_swing_min = $clk_out_swing_least"
else
  echo "only $measured_runs of 80 runs measured, no swing given"
end
* Supply pushing at 1 GHz: the band whose mid-window frequency lies nearest
* 1 GHz among those that cross it, as the post picks it, at the control
* voltage interpolated between its bracketing points, with vdd 50 mV low
* and high. The band bits and the divider's select follow the supply.
setplot const
let best = -1
let best_distance = 1e30
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let index = $band * 5
  let low = sweep[index]
  let index = $band * 5 + 2
  let middle = sweep[index]
  let index = $band * 5 + 4
  let high = sweep[index]
  let distance = abs(middle - 1e9)
  if low > 0 and low <= 1e9 and high >= 1e9 and distance < best_distance
    let best = $band
    let best_distance = distance
  end
end
echo "# band vtune_v supply_v frequency_hz" > pushing_table.txt
if best >= 0
  let lock_tune = -1
  foreach point 0 1 2 3
    let index = best * 5 + $point
    let below = sweep[index]
    let index = best * 5 + $point + 1
    let above = sweep[index]
    if lock_tune < 0 and below > 0 and below <= 1e9 and above >= 1e9
      let lock_tune = 0.45 + 0.2 * ($point + (1e9 - below) / (above - below))
    end
  end
  let bit3 = floor(best / 8)
  let bit2 = floor(best / 4) - 2 * bit3
  let bit1 = floor(best / 2) - 4 * bit3 - 2 * bit2
  let bit0 = best - 8 * bit3 - 4 * bit2 - 2 * bit1
  set lock_band = "$&best"
  set lock_level = "$&lock_tune"
  alter vcontrol dc = $lock_level
  foreach offset -0.05 0.05
    let level = $supply_level + $offset
    set pushed = "$&level"
    alter vdd dc = $pushed
    alter vselect_high dc = $pushed
    let level = bit0 * $pushed
    alter vband0 dc = level
    let level = bit1 * $pushed
    alter vband1 dc = level
    let level = bit2 * $pushed
    alter vband2 dc = level
    let level = bit3 * $pushed
    alter vband3 dc = level
    let crossing = $pushed / 2
    set pushed_half = "$&crossing"
    tran 20p 10n 0 20p
    let start_time = -1
    let end_time = -1
    meas tran start_time when v(osc)=$pushed_half rise=2 td=3n
    meas tran end_time when v(osc)=$pushed_half rise=6 td=3n
    if start_time > 0 and end_time > start_time
      let frequency = 4 / (end_time - start_time)
      echo "$lock_band $lock_level $pushed $&frequency" >> pushing_table.txt
    else
      echo "supply pushing: no oscillation at $pushed V"
    end
    destroy all
    setplot const
  end
else
  echo "supply pushing: no band crosses 1 GHz in the sweep"
end
* run's own cpu for the time plan
rusage time
.endc

.end
