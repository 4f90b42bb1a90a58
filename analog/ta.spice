.subckt ta vdd vss ref_in div_in through ta_ref ta_div

* matched receivers
xreceive_ref vdd vss ref_in ref_edge ta_receiver
xreceive_div vdd vss div_in div_edge ta_receiver

* mode, taken while the reference is low
xmode vdd vss through ref_edge mode mode_b ta_latch
* loads div_edge as the mode latch loads ref_edge
xmode_dummy vdd vss through div_edge dummy dummy_b ta_latch

* edge flags, cleared together
xflag_ref vdd vss ref_edge clear clear_b ref_flag ref_flag_b ta_flag
xflag_div vdd vss div_edge clear clear_b div_flag div_flag_b ta_flag

* One enable net per flag starts its own chains and slows the other path.
* enable_b leads enable by about 33 ps at tt, which balances the true and
* complement chains where the other path's cut overlaps a chain's start.
xenable_ref vdd vss ref_flag ref_enable ref_enable_b ta_enable
xenable_div vdd vss div_flag div_enable div_enable_b ta_enable

* amplifying paths
xpath_ref vdd vss ref_enable ref_enable_b div_enable div_enable_b ref_end ref_end_b ta_path
xpath_div vdd vss div_enable div_enable_b ref_enable ref_enable_b div_end div_end_b ta_path

xclear vdd vss ref_end_b div_end_b clear clear_b ta_clear

* output multiplexers, flags in pass-through
xselect_ref vdd vss ref_end ref_flag mode mode_b ta_ref ta_select
xselect_div vdd vss div_end div_flag mode mode_b ta_div ta_select
.ends

.subckt ta_cell vdd vss in out slow slow_b
xunit_n out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sets the slow delay
xunit_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet for equal edges
xdrive_n out in stack_n vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36 $ stack of two drives 5x the unit, gain 6
xdrive_p out in stack_p vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 $ stack of two drives 5x the unit, gain 6
xenable_n stack_n slow_b vss vss sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36 $ as wide as its input, least enable load
xenable_p stack_p slow vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=0.15 nf=2 ad=1.044 as=2.088 pd=7.78 ps=15.56 $ as wide as its input, least enable load
.ends

.subckt ta_path vdd vss start start_b slow slow_b out out_b
* true chain
xtop1 vdd vss start top1 slow slow_b ta_cell
xtop2 vdd vss top1 top2 slow slow_b ta_cell
xtop3 vdd vss top2 top3 slow slow_b ta_cell
xtop4 vdd vss top3 top4 slow slow_b ta_cell
xtop5 vdd vss top4 top5 slow slow_b ta_cell
xtop6 vdd vss top5 top6 slow slow_b ta_cell
xtop7 vdd vss top6 top7 slow slow_b ta_cell
xtop8 vdd vss top7 top8 slow slow_b ta_cell
xtop9 vdd vss top8 top9 slow slow_b ta_cell
xtop10 vdd vss top9 top10 slow slow_b ta_cell
xtop11 vdd vss top10 top11 slow slow_b ta_cell
xtop12 vdd vss top11 top12 slow slow_b ta_cell
xtop13 vdd vss top12 top13 slow slow_b ta_cell
xtop14 vdd vss top13 top14 slow slow_b ta_cell
xtop15 vdd vss top14 top15 slow slow_b ta_cell
xtop16 vdd vss top15 out slow slow_b ta_cell
* complement chain
xbottom1 vdd vss start_b bottom1 slow slow_b ta_cell
xbottom2 vdd vss bottom1 bottom2 slow slow_b ta_cell
xbottom3 vdd vss bottom2 bottom3 slow slow_b ta_cell
xbottom4 vdd vss bottom3 bottom4 slow slow_b ta_cell
xbottom5 vdd vss bottom4 bottom5 slow slow_b ta_cell
xbottom6 vdd vss bottom5 bottom6 slow slow_b ta_cell
xbottom7 vdd vss bottom6 bottom7 slow slow_b ta_cell
xbottom8 vdd vss bottom7 bottom8 slow slow_b ta_cell
xbottom9 vdd vss bottom8 bottom9 slow slow_b ta_cell
xbottom10 vdd vss bottom9 bottom10 slow slow_b ta_cell
xbottom11 vdd vss bottom10 bottom11 slow slow_b ta_cell
xbottom12 vdd vss bottom11 bottom12 slow slow_b ta_cell
xbottom13 vdd vss bottom12 bottom13 slow slow_b ta_cell
xbottom14 vdd vss bottom13 bottom14 slow slow_b ta_cell
xbottom15 vdd vss bottom14 bottom15 slow slow_b ta_cell
xbottom16 vdd vss bottom15 out_b slow slow_b ta_cell
* Averaging resistors cross each cell pair. The first pair is left out so that
* the strong start nets do not pull on the second cells.
xcross_top2 top2 bottom1 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom2 bottom2 top1 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top3 top3 bottom2 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom3 bottom3 top2 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top4 top4 bottom3 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom4 bottom4 top3 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top5 top5 bottom4 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom5 bottom5 top4 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top6 top6 bottom5 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom6 bottom6 top5 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top7 top7 bottom6 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom7 bottom7 top6 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top8 top8 bottom7 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom8 bottom8 top7 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top9 top9 bottom8 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom9 bottom9 top8 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top10 top10 bottom9 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom10 bottom10 top9 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top11 top11 bottom10 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom11 bottom11 top10 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top12 top12 bottom11 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom12 bottom12 top11 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top13 top13 bottom12 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom13 bottom13 top12 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top14 top14 bottom13 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom14 bottom14 top13 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top15 top15 bottom14 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom15 bottom15 top14 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_top16 out bottom15 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
xcross_bottom16 out_b top15 vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 6 kohm, averages without swamping the unit
.ends

.subckt ta_receiver vdd vss in out
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ strong, a low threshold meets the slow reference ramp early
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, keeps the input near 3 fF
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives flag and latch clocks
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 $ drives flag and latch clocks
.ends

.subckt ta_flag vdd vss clock clear clear_b flag flag_b
* armed while the clock is low
xarm_p arm clock arm_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes the weak keeper
xarm_block_p arm_stack clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ clear wins over arming
xdisarm_n arm clear vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ overcomes the weak keeper
xarm_keep_n arm_b arm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xarm_keep_p arm_b arm vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum keeper
xarm_hold_n arm arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak keeper
xarm_hold_p arm arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak keeper
* set on the rising clock
xset_n flag_b clock set_stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set through three
xset_arm_n set_stack arm set_block vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set through three
xset_block_n set_block clear_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no fight with clear
xreset_p flag_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overcomes the weak keeper
xflag_n flag flag_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives enable, bypass and keeper
xflag_p flag flag_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ drives enable, bypass and keeper
xflag_hold_n flag_b flag vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak keeper
xflag_hold_p flag_b flag vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, weak keeper
.ends

.subckt ta_enable vdd vss flag enable enable_b
xfirst_n first flag vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives rise1 and fall1
xfirst_p first flag vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ twice the nfet for equal edges
* 32 p enables of the other path and the true chain input
xrise1_n rise1 first vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ taper by about three
xrise1_p rise1 first vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ taper by about three
xrise2_n rise2 rise1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ taper by about three
xrise2_p rise2 rise1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ taper by about three
xrise3_n enable rise2 vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=12 ad=3.625 as=4.2292 pd=28.48 ps=33.2267 $ 32 p enables and a cell, about 0.3 pF
xrise3_p enable rise2 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=0.15 nf=24 ad=7.25 as=7.8542 pd=56.96 ps=61.7067 $ 32 p enables and a cell, about 0.3 pF
* 32 n enables of the other path and the complement chain input
xfall1_n fall1 first vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ sets the enable_b skew that flattens the gain near zero
xfall1_p fall1 first vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ sets the enable_b skew that flattens the gain near zero
xfall2_n enable_b fall1 vss vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=6 ad=1.885 as=2.5133 pd=14.74 ps=19.6533 $ 32 n enables and a cell, about 0.17 pF
xfall2_p enable_b fall1 vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=0.15 nf=12 ad=3.77 as=4.3983 pd=29.48 ps=34.3933 $ 32 n enables and a cell, about 0.17 pF
.ends

.subckt ta_clear vdd vss ref_end_b div_end_b clear clear_b
xref_done_n ref_done ref_end_b vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ loads the chain end as a selector input does
xref_done_p ref_done ref_end_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ loads the chain end as a selector input does
xdiv_done_n div_done div_end_b vss vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7 $ loads the chain end as a selector input does
xdiv_done_p div_done div_end_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82 $ loads the chain end as a selector input does
xboth_ref_n clear_b ref_done both_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xboth_div_n both_stack div_done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xboth_ref_p clear_b ref_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the nfet pair
xboth_div_p clear_b div_done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the nfet pair
xclear_n clear clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both flags
xclear_p clear clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both flags
.ends

.subckt ta_latch vdd vss data clock q q_b
xclock_n clock_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xclock_p clock_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
* open while the clock is low
xpass_data_p pass_p data vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, twice the nfet
xpass_clock_p store clock pass_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, twice the nfet
xpass_data_n pass_n data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpass_clock_n store clock_b pass_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* holds while the clock is high
xhold_q_p hold_p q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_clock_p store clock_b hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_q_n hold_n q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xhold_clock_n store clock hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xq_n q store vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xq_p q store vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xq_b_n q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two selector inputs
xq_b_p q_b q vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two selector inputs
.ends

.subckt ta_select vdd vss chain bypass mode mode_b out
xchain_n chain_pick chain chain_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair, small load on the chain end
xchain_mode_n chain_stack mode_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xchain_p chain_pick chain vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the nfet pair
xchain_mode_p chain_pick mode_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the nfet pair
xbypass_n bypass_pick bypass bypass_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the chain side
xbypass_mode_n bypass_stack mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the chain side
xbypass_p bypass_pick bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the chain side
xbypass_mode_p bypass_pick mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the chain side
xjoin_chain_n joined chain_pick join_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xjoin_bypass_n join_stack bypass_pick vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stacked pair
xjoin_chain_p joined chain_pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the nfet pair
xjoin_bypass_p joined bypass_pick vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the nfet pair
xbuffer_n buffered joined vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ taper by three
xbuffer_p buffered joined vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ taper by three
xdrive_n out buffered vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=3.08 ps=6.16 $ detector and tdc clocks, 20 to 30 fF
xdrive_p out buffered vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ detector and tdc clocks, 20 to 30 fF
.ends
