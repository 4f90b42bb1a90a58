.subckt pfd vdd vss ta_ref ta_div clear up upb dn dnb

* state, kit flip-flops with one clock pin on each input
xup_state ta_ref vdd reset_b vss vss vdd vdd up_q sky130_fd_sc_hd__dfrtp_1
xdn_state ta_div vdd reset_b vss vss vdd vdd dn_q sky130_fd_sc_hd__dfrtp_1

* reset and its delay
* minimum, keeps the gate's miller load off the output path
xup_sense up_q up_sense vdd vss pfd_inverter wn=0.42 wp=0.84 l=0.15
xdn_sense dn_q dn_sense vdd vss pfd_inverter wn=0.42 wp=0.84 l=0.15
* halves with swapped inputs load both sides alike
xboth_up up_sense dn_sense both vdd vss pfd_nor wn=0.42 wp=0.84 l=0.15
xboth_dn dn_sense up_sense both vdd vss pfd_nor wn=0.42 wp=0.84 l=0.15
* long channels set the reset width
xdelay1 both delay1 vdd vss pfd_inverter wn=0.42 wp=0.84 l=0.25
xdelay2 delay1 delay2 vdd vss pfd_inverter wn=0.42 wp=0.84 l=0.2
* drives both reset pins, and holds them while clear is set so that the loop closes from a known state
xdelay3 delay2 clear reset_b vdd vss pfd_nor wn=0.84 wp=3.36 l=0.15

* up pair
* wide pfet matches the pass path on falling edges
xup_true up_q up_mid vdd vss pfd_inverter wn=0.42 wp=1.4 l=0.15
* always on, stands in for one inverter delay
xup_pass up_q up_bar_mid vdd vss pfd_pass wn=0.42 wp=0.84 l=0.15
* pump gate and wire, about 15 fF
xup_driver up_mid up vdd vss pfd_inverter wn=1 wp=2.6 l=0.15
xupb_driver up_bar_mid upb vdd vss pfd_inverter wn=1 wp=2.6 l=0.15

* dn pair, a copy of the up pair
xdn_true dn_q dn_mid vdd vss pfd_inverter wn=0.42 wp=1.4 l=0.15
xdn_pass dn_q dn_bar_mid vdd vss pfd_pass wn=0.42 wp=0.84 l=0.15
xdn_driver dn_mid dn vdd vss pfd_inverter wn=1 wp=2.6 l=0.15
xdnb_driver dn_bar_mid dnb vdd vss pfd_inverter wn=1 wp=2.6 l=0.15

.ends

* gates take their sizes from the instance
.subckt pfd_inverter in out vdd vss wn=0.42 wp=0.84 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt pfd_nor a b out vdd vss wn=0.42 wp=0.84 l=0.15
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a stack vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb stack b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt pfd_pass in out vdd vss wn=0.42 wp=0.84 l=0.15
xn in vdd out vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp in vss out vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
