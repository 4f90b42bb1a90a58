.subckt ta vdd vss ref_in div_in through ta_ref ta_div

* matched receivers
xreceive_ref vdd vss ref_in ref_edge ta_receiver
xreceive_div vdd vss div_in div_edge ta_receiver

* The mode is taken only while both sides are idle, their flags and clears
* low, so that the selectors never change while an edge or its reset is in
* either path.
xbusy_ref vdd vss ref_flag clear_ref ref_idle ref_busy ta_clear
xbusy_div vdd vss div_flag clear_div div_idle div_busy ta_clear
xbusy vdd vss ref_busy div_busy idle busy ta_clear
xmode vdd vss through busy mode mode_b ta_latch

* edge flags, each cleared on its own side
xflag_ref vdd vss ref_edge clear_ref clear_ref_b ref_flag ref_flag_b ta_flag
xflag_div vdd vss div_edge clear_div clear_div_b div_flag div_flag_b ta_flag

* chain starts, one fast cell pair on each flag
xstart_ref vdd vss ref_flag_b ref_start vss vdd ta_cell
xstart_ref_b vdd vss ref_flag ref_start_b vss vdd ta_cell
xstart_div vdd vss div_flag_b div_start vss vdd ta_cell
xstart_div_b vdd vss div_flag div_start_b vss vdd ta_cell

* reference chain, first half held fast, second half held slow
xchain_ref vdd vss ref_start ref_start_b ref_middle ref_middle_b ref_last ref_last_b vss vdd hold hold_b ta_chain
* second half fast while the reference side clears
xhold vdd vss clear_ref hold vss vdd ta_cell
xhold_b vdd vss hold hold_b vss vdd ta_cell

* switch buffers on the k-th node, one per polarity
xswitch vdd vss ref_middle slow ta_switch
xswitch_b vdd vss ref_middle_b slow_b ta_switch_b
* as the replicas carry the divided chain's first cells
xswitch_cell vdd vss slow switch_dummy vss vdd ta_cell
xswitch_cell_b vdd vss slow_b switch_dummy_b vss vdd ta_cell

* The divided edge enters its chain through replicas of the switch buffers.
* Their inputs carry a cell input as the k-th node carries the next cell.
xreplica vdd vss div_start div_chain ta_switch
xreplica_b vdd vss div_start_b div_chain_b ta_switch_b
xreplica_next vdd vss div_start replica_dummy vdd vss ta_cell
xreplica_next_b vdd vss div_start_b replica_dummy_b vdd vss ta_cell
xreplica_load vdd vss div_chain ta_load
xreplica_load_b vdd vss div_chain_b ta_load_b

* divided chain, every cell switched
xchain_div vdd vss div_chain div_chain_b div_middle div_middle_b div_last div_last_b slow slow_b slow slow_b ta_chain

* chain ends, fast cells like the k-th
xend_ref vdd vss ref_last_b ref_end vss vdd ta_cell
xend_ref_b vdd vss ref_last ref_end_b vss vdd ta_cell
xend_div vdd vss div_last_b div_end vss vdd ta_cell
xend_div_b vdd vss div_last div_end_b vss vdd ta_cell

* The reference end reaches its output through a third copy of the buffers,
* loaded as the switch nets.
xcopy vdd vss ref_end ref_out ta_switch
xcopy_b vdd vss ref_end_b ref_out_b ta_switch_b
xcopy_load vdd vss ref_out ta_load
xcopy_load_b vdd vss ref_out_b ta_load_b
xcopy_cell vdd vss ref_out copy_dummy vss vdd ta_cell
xcopy_cell_b vdd vss ref_out_b ref_wait1 vss vdd ta_cell

* end loads, each end carries a buffer input and what the other end drives
xend_ref_select vdd vss ref_end ta_select_load
xend_ref_clear vdd vss ref_end_b ta_clear_load
xend_div_input vdd vss div_end ta_input_load
xend_div_input_b vdd vss div_end_b ta_input_load

* The reference side clears after its end and a wait of slow cells, so that
* a divided edge inside the range leaves its chain before the reset reaches
* the switch nets. The clear ends when the end itself returns.
xwait2 vdd vss ref_wait1 ref_wait2 vdd vss ta_cell
xwait3 vdd vss ref_wait2 ref_wait3 vdd vss ta_cell
xwait4 vdd vss ref_wait3 ref_wait4 vdd vss ta_cell
xwait5 vdd vss ref_wait4 ref_wait5 vdd vss ta_cell
xwait6 vdd vss ref_wait5 ref_wait_b vdd vss ta_cell
xclear_ref vdd vss ref_wait_b ref_out_b clear_ref clear_ref_b ta_clear
xclear_div vdd vss vss div_end_b clear_div clear_div_b ta_clear

* output multiplexers, flags in pass-through
xselect_ref vdd vss ref_out ref_flag mode mode_b ta_ref ta_select
xselect_div vdd vss div_end div_flag mode mode_b ta_div ta_select
.ends

.subckt ta_cell vdd vss in out slow slow_b
* always-on stacked unit
xunit_n out in unit_n vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ one unit, sets the slow delay; 0.5 um keeps fingers off the kit's 0.42 um bin edge
xunit_on_n unit_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.21 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ longer than a switched unit, offsets the averaging resistors for a gain of 6
xunit_p out in unit_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ twice the nfet for near equal edges
xunit_on_p unit_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.21 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ longer than a switched unit, offsets the averaging resistors for a gain of 6
* five switched stacked units as fingers
xdrive_n out in drive_n vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=5 ad=0.435 as=0.435 pd=4.74 ps=4.74 $ five units beside the weaker always-on unit
xenable_n drive_n slow_b vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=5 ad=0.435 as=0.435 pd=4.74 ps=4.74 $ five units, at the rail away from the output
xdrive_p out in drive_p vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five units beside the weaker always-on unit
xenable_p drive_p slow vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five units, at the rail away from the output
.ends

.subckt ta_chain vdd vss in in_b middle middle_b out out_b first first_b second second_b
* true chain
xtop1 vdd vss in top1 first first_b ta_cell
xtop2 vdd vss top1 top2 first first_b ta_cell
xtop3 vdd vss top2 top3 first first_b ta_cell
xtop4 vdd vss top3 top4 first first_b ta_cell
xtop5 vdd vss top4 top5 first first_b ta_cell
xtop6 vdd vss top5 top6 first first_b ta_cell
xtop7 vdd vss top6 top7 first first_b ta_cell
xtop8 vdd vss top7 top8 first first_b ta_cell
xtop9 vdd vss top8 top9 first first_b ta_cell
xtop10 vdd vss top9 top10 first first_b ta_cell
xtop11 vdd vss top10 top11 first first_b ta_cell
xtop12 vdd vss top11 middle first first_b ta_cell
xtop13 vdd vss middle top13 second second_b ta_cell
xtop14 vdd vss top13 top14 second second_b ta_cell
xtop15 vdd vss top14 top15 second second_b ta_cell
xtop16 vdd vss top15 top16 second second_b ta_cell
xtop17 vdd vss top16 top17 second second_b ta_cell
xtop18 vdd vss top17 top18 second second_b ta_cell
xtop19 vdd vss top18 top19 second second_b ta_cell
xtop20 vdd vss top19 top20 second second_b ta_cell
xtop21 vdd vss top20 top21 second second_b ta_cell
xtop22 vdd vss top21 top22 second second_b ta_cell
xtop23 vdd vss top22 top23 second second_b ta_cell
xtop24 vdd vss top23 out second second_b ta_cell
* complement chain
xbottom1 vdd vss in_b bottom1 first first_b ta_cell
xbottom2 vdd vss bottom1 bottom2 first first_b ta_cell
xbottom3 vdd vss bottom2 bottom3 first first_b ta_cell
xbottom4 vdd vss bottom3 bottom4 first first_b ta_cell
xbottom5 vdd vss bottom4 bottom5 first first_b ta_cell
xbottom6 vdd vss bottom5 bottom6 first first_b ta_cell
xbottom7 vdd vss bottom6 bottom7 first first_b ta_cell
xbottom8 vdd vss bottom7 bottom8 first first_b ta_cell
xbottom9 vdd vss bottom8 bottom9 first first_b ta_cell
xbottom10 vdd vss bottom9 bottom10 first first_b ta_cell
xbottom11 vdd vss bottom10 bottom11 first first_b ta_cell
xbottom12 vdd vss bottom11 middle_b first first_b ta_cell
xbottom13 vdd vss middle_b bottom13 second second_b ta_cell
xbottom14 vdd vss bottom13 bottom14 second second_b ta_cell
xbottom15 vdd vss bottom14 bottom15 second second_b ta_cell
xbottom16 vdd vss bottom15 bottom16 second second_b ta_cell
xbottom17 vdd vss bottom16 bottom17 second second_b ta_cell
xbottom18 vdd vss bottom17 bottom18 second second_b ta_cell
xbottom19 vdd vss bottom18 bottom19 second second_b ta_cell
xbottom20 vdd vss bottom19 bottom20 second second_b ta_cell
xbottom21 vdd vss bottom20 bottom21 second second_b ta_cell
xbottom22 vdd vss bottom21 bottom22 second second_b ta_cell
xbottom23 vdd vss bottom22 bottom23 second second_b ta_cell
xbottom24 vdd vss bottom23 out_b second second_b ta_cell
* Averaging resistors cross each cell pair. The first pair is left out so that
* the driven chain inputs do not pull on the second cells.
* about 6 kohm, averages without swamping the unit
xcross_top2 top2 bottom1 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom2 bottom2 top1 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top3 top3 bottom2 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom3 bottom3 top2 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top4 top4 bottom3 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom4 bottom4 top3 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top5 top5 bottom4 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom5 bottom5 top4 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top6 top6 bottom5 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom6 bottom6 top5 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top7 top7 bottom6 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom7 bottom7 top6 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top8 top8 bottom7 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom8 bottom8 top7 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top9 top9 bottom8 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom9 bottom9 top8 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top10 top10 bottom9 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom10 bottom10 top9 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top11 top11 bottom10 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom11 bottom11 top10 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top12 middle bottom11 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom12 middle_b top11 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top13 top13 middle_b vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom13 bottom13 middle vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top14 top14 bottom13 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom14 bottom14 top13 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top15 top15 bottom14 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom15 bottom15 top14 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top16 top16 bottom15 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom16 bottom16 top15 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top17 top17 bottom16 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom17 bottom17 top16 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top18 top18 bottom17 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom18 bottom18 top17 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top19 top19 bottom18 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom19 bottom19 top18 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top20 top20 bottom19 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom20 bottom20 top19 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top21 top21 bottom20 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom21 bottom21 top20 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top22 top22 bottom21 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom22 bottom22 top21 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top23 top23 bottom22 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom23 bottom23 top22 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_top24 out bottom23 vss sky130_fd_pr__res_high_po_0p35 l=5
xcross_bottom24 out_b top23 vss sky130_fd_pr__res_high_po_0p35 l=5
.ends

.subckt ta_switch vdd vss in out
xfirst_n first in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on a chain node
xfirst_p first in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
* taper by about three and a half
xsecond_n second first vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 nf=2 ad=0.261 as=0.522 pd=2.38 ps=4.76
xsecond_p second first vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xthird_n third second vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
xthird_p third second vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xout_n out third vss vss sky130_fd_pr__nfet_01v8 w=21 l=0.15 nf=8 ad=3.045 as=3.80625 pd=23.32 ps=29.15 $ 48 pfet enables, about 0.4 pF
xout_p out third vdd vdd sky130_fd_pr__pfet_01v8 w=42 l=0.15 nf=16 ad=6.09 as=6.85125 pd=46.64 ps=52.47 $ 48 pfet enables, about 0.4 pF, rises sharply
.ends

.subckt ta_switch_b vdd vss in out
xfirst_n first in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on a chain node
xfirst_p first in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
* taper by about three
xsecond_n second first vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xsecond_p second first vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
xthird_n third second vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=2 ad=0.5075 as=1.015 pd=4.08 ps=8.16
xthird_p third second vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xout_n out third vss vss sky130_fd_pr__nfet_01v8 w=11 l=0.15 nf=4 ad=1.595 as=2.3925 pd=12.16 ps=18.24 $ 48 nfet enables, about 0.2 pF, falls sharply
xout_p out third vdd vdd sky130_fd_pr__pfet_01v8 w=22 l=0.15 nf=8 ad=3.19 as=3.9875 pd=24.32 ps=30.4 $ 48 nfet enables, about 0.2 pF
.ends

.subckt ta_load vdd vss net
xenables vdd net vdd vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 nf=240 ad=34.8 as=35.09 pd=309.6 ps=312.18 $ the 48 cells' pfet enables, 240 fingers of 1 um
.ends

.subckt ta_load_b vdd vss net
xenables vss net vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=240 ad=17.4 as=17.545 pd=189.6 ps=191.18 $ the 48 cells' nfet enables, 240 fingers of 0.5 um
.ends

.subckt ta_select_load vdd vss in
* a selector's chain input
xdummy_n dummy in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdummy_p dummy in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt ta_clear_load vdd vss in
* the clear stage's input
xdummy_n dummy in vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xdummy_p dummy in vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
.ends

.subckt ta_input_load vdd vss in
* a buffer's first stage
xdummy_n dummy in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummy_p dummy in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

.subckt ta_receiver vdd vss in out
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ strong, a low threshold meets the slow reference ramp early
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the input near 3 fF
* drives flag and latch clocks
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
.ends

.subckt ta_flag vdd vss clock clear clear_b flag flag_b
* armed while the clock is low
xarm_p arm clock arm_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes the weak keeper
xarm_block_p arm_stack clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear wins over arming
xdisarm_n arm clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes the weak keeper
* minimum keeper
xarm_keep_n arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_keep_p arm_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xarm_hold_n arm arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longer than its pfet, the arm pull-up wins when cold
xarm_hold_p arm arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak keeper
* set on the rising clock
* fast set through three
xset_n flag_b clock set_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_arm_n set_stack arm set_block vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xset_block_n set_block clear_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no fight with clear
xreset_p flag_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overcomes the weak keeper
* drives a start cell, bypass and keeper
xflag_n flag flag_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflag_p flag flag_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* long, weak keeper
xflag_hold_n flag_b flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xflag_hold_p flag_b flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt ta_clear vdd vss ref_end_b div_end_b clear clear_b
* as the dummy on the reference end
xref_done_n ref_done ref_end_b vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xref_done_p ref_done ref_end_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
xdiv_done_n div_done div_end_b vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xdiv_done_p div_done div_end_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
* stacked pair
xboth_ref_n clear_b ref_done both_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xboth_div_n both_stack div_done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matches the nfet pair
xboth_ref_p clear_b ref_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xboth_div_p clear_b div_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives both flags
xclear_n clear clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_p clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt ta_latch vdd vss data clock q q_b
* minimum
xclock_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclock_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* open while the clock is low
* minimum, twice the nfet
xpass_data_p pass_p data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_clock_p store clock pass_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum
xpass_data_n pass_n data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpass_clock_n store clock_b pass_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* holds while the clock is high
* minimum
xhold_q_p hold_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_clock_p store clock_b hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_q_n hold_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhold_clock_n store clock hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_n q store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xq_p q store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives two selector inputs
xq_b_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_b_p q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt ta_select vdd vss chain bypass mode mode_b out
xchain_n chain_pick chain chain_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, small load on the chain end
xchain_mode_n chain_stack mode_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
* matches the nfet pair
xchain_p chain_pick chain vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xchain_mode_p chain_pick mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* as the chain side
xbypass_n bypass_pick bypass bypass_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbypass_mode_n bypass_stack mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbypass_p bypass_pick bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbypass_mode_p bypass_pick mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pair
xjoin_chain_n joined chain_pick join_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin_bypass_n join_stack bypass_pick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matches the nfet pair
xjoin_chain_p joined chain_pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xjoin_bypass_p joined bypass_pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* taper by three
xbuffer_n buffered joined vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbuffer_p buffered joined vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* detector and tdc clocks, 20 to 30 fF
xdrive_n out buffered vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16
xdrive_p out buffered vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
.ends
