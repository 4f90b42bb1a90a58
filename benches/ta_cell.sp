time amplifier switch edge terms
.include analog/ta.spice

.options method=trap reltol=1e-4 klu

* The real chain's switch starts at when and its nets cross mid-supply about
* delay later. The other two chains are switched by 1 ps steps that far
* before and after.
.param when=0.95n delay=0.2n step=20p

vdd vdd 0 {vdd}
vlaunch launch 0 pulse(0 {vdd} 0.2n 50p 50p 20n 40n)
elaunch_b launch_b 0 vdd launch 1

* three divided chains as in the amplifier, and the reference chain's start
xreal vdd 0 launch launch_b real_slow real_slow_b divided
xreference vdd 0 launch launch_b reference
xearly vdd 0 launch launch_b early_slow early_slow_b divided
xlate vdd 0 launch launch_b late_slow late_slow_b divided

* real switch, a fast cell like the k-th into the switch buffers
vswitch switch_source 0 pulse(0 {vdd} {when} 50p 50p 20n 40n)
eswitch_b switch_source_b 0 vdd switch_source 1
xswitch_cell vdd 0 switch_source_b switch_node 0 vdd ta_cell
xswitch_cell_b vdd 0 switch_source switch_node_b 0 vdd ta_cell
xswitch_next vdd 0 switch_node next_dummy vdd 0 ta_cell
xswitch_next_b vdd 0 switch_node_b next_dummy_b vdd 0 ta_cell
xswitch vdd 0 switch_node real_slow ta_switch
xswitch_b vdd 0 switch_node_b real_slow_b ta_switch_b
xswitch_load vdd 0 real_slow switch_dummy 0 vdd ta_cell
xswitch_load_b vdd 0 real_slow_b switch_dummy_b 0 vdd ta_cell

* ideal switches, 1 ps steps
vearly early_slow 0 pulse(0 {vdd} {when + delay - step - 0.5p} 1p 1p 20n 40n)
vearly_b early_slow_b 0 pulse({vdd} 0 {when + delay - step - 0.5p} 1p 1p 20n 40n)
vlate late_slow 0 pulse(0 {vdd} {when + delay + step - 0.5p} 1p 1p 20n 40n)
vlate_b late_slow_b 0 pulse({vdd} 0 {when + delay + step - 0.5p} 1p 1p 20n 40n)

* the reference chain with its start cells and switch buffers
.subckt reference vdd vss launch launch_b
xstart vdd vss launch_b start vss vdd ta_cell
xstart_b vdd vss launch start_b vss vdd ta_cell
xchain vdd vss start start_b middle middle_b last last_b vss vdd vdd vss ta_chain
xswitch vdd vss middle switch ta_switch
xswitch_b vdd vss middle_b switch_b ta_switch_b
xswitch_load vdd vss switch ta_load
xswitch_load_b vdd vss switch_b ta_load_b
.ends

* start cells, replicas with their loads, the divided chain and its end cells
.subckt divided vdd vss launch launch_b slow slow_b
xstart vdd vss launch_b start vss vdd ta_cell
xstart_b vdd vss launch start_b vss vdd ta_cell
xreplica vdd vss start chain ta_switch
xreplica_b vdd vss start_b chain_b ta_switch_b
xreplica_next vdd vss start replica_dummy vdd vss ta_cell
xreplica_next_b vdd vss start_b replica_dummy_b vdd vss ta_cell
xreplica_load vdd vss chain ta_load
xreplica_load_b vdd vss chain_b ta_load_b
xchain vdd vss chain chain_b middle middle_b last last_b slow slow_b slow slow_b ta_chain
xend vdd vss last_b end vss vdd ta_cell
xend_b vdd vss last end_b vss vdd ta_cell
xend_input vdd vss end ta_input_load
xend_input_b vdd vss end_b ta_input_load
.ends

.control
set num_threads=1
let half = @vdd[dc] / 2

* the switch nets' delay from when, for the ideal steps
tran 1p 1.6n 0 2p
meas tran slow_rise when v(real_slow)=$&half rise=1
meas tran slow_fall when v(real_slow_b)=$&half fall=1
let delay_value = (slow_rise + slow_fall) / 2 - 0.95e-9
set delay_text = "$&delay_value"
alterparam delay = $delay_text
echo "switch delay from when $delay_text"

* Three switch times a third of a fast cell apart, at the k-th cell. The
* switch term is where on the switch nets' edges the cells slow, against
* their mid-supply crossing. The first cell term is the divided chain's
* first cell behind the replicas against the reference chain's first cell
* behind the start cells. Both are also given as the input difference at
* which the outputs would meet, gain times input less (gain - 1) times the
* switch term.
foreach when_value 0.95e-9 0.97e-9 0.99e-9
  alterparam when = $when_value
  reset
  tran 1p 6n 0 2p
  meas tran chain_rise when v(xreal.chain)=$&half rise=1
  meas tran chain_fall when v(xreal.chain_b)=$&half fall=1
  meas tran slow_rise when v(real_slow)=$&half rise=1
  meas tran slow_fall when v(real_slow_b)=$&half fall=1
  meas tran real_out when v(xreal.end)=$&half rise=1
  meas tran early_out when v(xearly.end)=$&half rise=1
  meas tran late_out when v(xlate.end)=$&half rise=1
  meas tran first_top when v(xreal.xchain.top1)=$&half fall=1
  meas tran first_bottom when v(xreal.xchain.bottom1)=$&half rise=1
  meas tran start_top when v(xreference.start)=$&half rise=1
  meas tran start_bottom when v(xreference.start_b)=$&half fall=1
  meas tran reference_top when v(xreference.xchain.top1)=$&half fall=1
  meas tran reference_bottom when v(xreference.xchain.bottom1)=$&half rise=1
  meas tran fourth_top when v(xreal.xchain.top4)=$&half rise=1
  meas tran fourth_bottom when v(xreal.xchain.bottom4)=$&half fall=1
  meas tran tenth_top when v(xreal.xchain.top10)=$&half rise=1
  meas tran tenth_bottom when v(xreal.xchain.bottom10)=$&half fall=1
  meas tran slow_first when v(xreal.xchain.top14)=$&half rise=1
  meas tran slow_last when v(xreal.xchain.top22)=$&half rise=1
  let switch_at = (slow_rise + slow_fall) / 2
  let early_at = $when_value + $delay_text - 20e-12
  let late_at = $when_value + $delay_text + 20e-12
  let effective = early_at + (real_out - early_out) * (late_at - early_at) / (late_out - early_out)
  let fast_cell = (tenth_top - fourth_top + tenth_bottom - fourth_bottom) / 12
  let slow_cell = (slow_last - slow_first) / 8
  let gain = slow_cell / fast_cell
  let cells_at_switch = (switch_at - (chain_rise + chain_fall) / 2) / fast_cell
  let first_cell = (first_top - chain_rise + first_bottom - chain_fall) / 2
  let reference_cell = (reference_top - start_top + reference_bottom - start_bottom) / 2
  let switch_term_ps = 1e12 * (effective - switch_at)
  let first_cell_term_ps = 1e12 * (first_cell - reference_cell)
  let switch_input_ps = switch_term_ps * (gain - 1) / gain
  let first_cell_input_ps = -first_cell_term_ps
  let fast_cell_ps = 1e12 * fast_cell
  echo "switch at $when_value"
  print cells_at_switch fast_cell_ps gain switch_term_ps first_cell_term_ps switch_input_ps first_cell_input_ps
end
.endc
.end
