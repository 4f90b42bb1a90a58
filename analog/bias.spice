.subckt bias vdd vss enable ibias vtrim_lo vtrim_mid vtrim_hi

* enable
* minimum inverter
xdisable_p disable enable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdisable_n disable enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpower_on_p power_on disable vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpower_on_n power_on disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier
* long, equal branch currents
xbeta_mirror_p beta_pbias beta_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbeta_mirror_n beta_nbias beta_pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbeta_diode beta_nbias beta_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, about 3 ua
xbeta_wide beta_pbias beta_nbias beta_source vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units for the vgs step
xbeta_resistor1 beta_source vss vss sky130_fd_pr__res_high_po_0p69 l=52 $ one unit, about 3 ua
* switch
xbeta_off_p beta_pbias power_on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbeta_off_n beta_nbias disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
xstart_pull start disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest bin, under 1 ua
xstart_sense start beta_nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ beta copy, trips near a third of the current
xstart_kick beta_pbias start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small kick
xstart_clear start disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* supply divider
xdivider_switch divider_top disable vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, ron under 0.1% of the string
xdivider1 divider_top divider1 vss sky130_fd_pr__res_high_po_0p69 l=52 $ unit, 8 of 17 below the tap
* unit
xdivider2 divider1 divider2 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider3 divider2 divider3 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider4 divider3 divider4 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider5 divider4 divider5 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider6 divider5 divider6 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider7 divider6 divider7 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider8 divider7 divider8 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider9 divider8 reference vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider10 reference divider10 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider11 divider10 divider11 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider12 divider11 divider12 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider13 divider12 divider13 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider14 divider13 divider14 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider15 divider14 divider15 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider16 divider15 divider16 vss sky130_fd_pr__res_high_po_0p69 l=52
xdivider17 divider16 vss vss sky130_fd_pr__res_high_po_0p69 l=52

* voltage to current
xconverter_plus converter_diode sense converter_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for tail headroom cold
xconverter_minus mirror_gate reference converter_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched pair
* as the mirror, output sits at its gate
xconverter_load_diode converter_diode converter_diode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xconverter_load mirror_gate converter_diode vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xconverter_tail converter_tail beta_nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the beta unit
xconverter_miller mirror_gate converter_zero sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 0.35 pf, splits the poles
xconverter_zero1 converter_zero converter_zero1 vss sky130_fd_pr__res_high_po_0p69 l=52 $ six units, above 1/gm for a left half plane zero
* unit
xconverter_zero2 converter_zero1 converter_zero2 vss sky130_fd_pr__res_high_po_0p69 l=52
xconverter_zero3 converter_zero2 converter_zero3 vss sky130_fd_pr__res_high_po_0p69 l=52
xconverter_zero4 converter_zero3 converter_zero4 vss sky130_fd_pr__res_high_po_0p69 l=52
xconverter_zero5 converter_zero4 converter_zero5 vss sky130_fd_pr__res_high_po_0p69 l=52
xconverter_zero6 converter_zero5 sense vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor1 sense sense_resistor1 vss sky130_fd_pr__res_high_po_0p69 l=52 $ unit, 17 units for 2 ua
* unit
xsense_resistor2 sense_resistor1 sense_resistor2 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor3 sense_resistor2 sense_resistor3 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor4 sense_resistor3 sense_resistor4 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor5 sense_resistor4 sense_resistor5 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor6 sense_resistor5 sense_resistor6 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor7 sense_resistor6 sense_resistor7 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor8 sense_resistor7 sense_resistor8 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor9 sense_resistor8 sense_resistor9 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor10 sense_resistor9 sense_resistor10 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor11 sense_resistor10 sense_resistor11 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor12 sense_resistor11 sense_resistor12 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor13 sense_resistor12 sense_resistor13 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor14 sense_resistor13 sense_resistor14 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor15 sense_resistor14 sense_resistor15 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor16 sense_resistor15 sense_resistor16 vss sky130_fd_pr__res_high_po_0p69 l=52
xsense_resistor17 sense_resistor16 vss vss sky130_fd_pr__res_high_po_0p69 l=52

* mirror
xmirror_master sense mirror_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 1% sigma, low output conductance
xgate_filter1 mirror_gate gate_filter1 vss sky130_fd_pr__res_high_po_0p69 l=52 $ three units keep the copy gates off the loop
* unit
xgate_filter2 gate_filter1 gate_filter2 vss sky130_fd_pr__res_high_po_0p69 l=52
xgate_filter3 gate_filter2 copy_gate vss sky130_fd_pr__res_high_po_0p69 l=52
* one to one
xmirror_ibias ibias copy_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_trim vtrim_hi copy_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmirror_sink sink_gate copy_gate vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* An nmos follower parks the mirror gate a threshold below vdd while disabled, so the
* miller capacitor has less to slew at enable.
xmirror_park vdd disable mirror_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch
xsink_diode sink_gate sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion for matching
xsink vtrim_lo sink_gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one to one
xsink_off sink_gate disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch

* trim string
xtrim_high1 vtrim_hi trim_high1 vss sky130_fd_pr__res_high_po_0p69 l=52 $ unit, 5 units half the span
* unit
xtrim_high2 trim_high1 trim_high2 vss sky130_fd_pr__res_high_po_0p69 l=52
xtrim_high3 trim_high2 trim_high3 vss sky130_fd_pr__res_high_po_0p69 l=52
xtrim_high4 trim_high3 trim_high4 vss sky130_fd_pr__res_high_po_0p69 l=52
xtrim_high5 trim_high4 vtrim_mid vss sky130_fd_pr__res_high_po_0p69 l=52
xtrim_low1 vtrim_mid trim_low1 vss sky130_fd_pr__res_high_po_0p69 l=52 $ unit, 5 units half the span
* unit
xtrim_low2 trim_low1 trim_low2 vss sky130_fd_pr__res_high_po_0p69 l=52
xtrim_low3 trim_low2 trim_low3 vss sky130_fd_pr__res_high_po_0p69 l=52
xtrim_low4 trim_low3 trim_low4 vss sky130_fd_pr__res_high_po_0p69 l=52
xtrim_low5 trim_low4 vtrim_lo vss sky130_fd_pr__res_high_po_0p69 l=52

* mid buffer
* matched pair
xmid_plus mid_diode reference mid_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_minus vtrim_mid vtrim_mid mid_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt for headroom
xmid_load_diode mid_diode mid_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_load vtrim_mid mid_diode vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmid_tail mid_tail beta_nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the beta unit

* safe state
* long for low leakage
xibias_off ibias disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvtrim_lo_off vtrim_lo disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvtrim_mid_off vtrim_mid disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xvtrim_hi_off vtrim_hi disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias
