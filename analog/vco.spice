.subckt vco vdd vss vtune band0 band1 band2 band3 osc

* control voltage to current
Xtune sum vtune tune_source vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ wide, so it conducts at 0.45 v in every corner
Xtune_resistor tune_source vss vss sky130_fd_pr__res_high_po_0p69 l=15 $ sets the control slope
Xfloor sum vdd floor_source vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ same type and length as the tune device
Xfloor_resistor floor_source vss vss sky130_fd_pr__res_high_po_0p69 l=30 $ twice the tune resistor
Xsum sum sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ 1 um for flicker, low drop keeps the tune device saturated
Xsum_copy nbias sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=216 l=1 nf=16 ad=31.32 as=35.235 pd=220.64 ps=248.22 $ 2.25 times the sum keeps the starved current

* starver bias
Xndiode nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ lvt for flicker, 1:10 to the nfet starvers
Xncopy pbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ unity copy, 2.25 times the sum settles pbias
Xpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1:10 to the pfet starvers

* stage 1
Xpstarve1 top1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ twice the inverter, low drop
Xpring1 ring2 ring1 top1 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 6 mw at 1 ghz, lvt for speed
Xnring1 ring2 ring1 bottom1 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ longest l the top band allows
Xnstarve1 bottom1 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ twice the inverter, lvt as its diode

* stage 2
Xpstarve2 top2 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ twice the inverter, low drop
Xpring2 ring3 ring2 top2 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 6 mw at 1 ghz, lvt for speed
Xnring2 ring3 ring2 bottom2 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ longest l the top band allows
Xnstarve2 bottom2 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ twice the inverter, lvt as its diode

* stage 3
Xpstarve3 top3 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ twice the inverter, low drop
Xpring3 ring1 ring3 top3 vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 6 mw at 1 ghz, lvt for speed
Xnring3 ring1 ring3 bottom3 vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.2 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ longest l the top band allows
Xnstarve3 bottom3 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ twice the inverter, lvt as its diode

* band bank on ring1, a set bit takes its capacitor out
Xcap1_0 ring1 bank1_0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 1 unit of 20 ff
Xswitch1_0 bank1_0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, about 10 ps with its capacitor
Xcap1_1 ring1 bank1_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=6.4 $ 2 units of 20 ff
Xswitch1_1 bank1_1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, about 10 ps with its capacitor
Xcap1_2 ring1 bank1_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=12.8 $ 4 units of 20 ff
Xswitch1_2 bank1_2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, about 10 ps with its capacitor
Xcap1_3 ring1 bank1_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=25.6 $ 8 units of 20 ff
Xswitch1_3 bank1_3 connect3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 units, about 10 ps with its capacitor

* band bank on ring2, a set bit takes its capacitor out
Xcap2_0 ring2 bank2_0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 1 unit of 20 ff
Xswitch2_0 bank2_0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, about 10 ps with its capacitor
Xcap2_1 ring2 bank2_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=6.4 $ 2 units of 20 ff
Xswitch2_1 bank2_1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, about 10 ps with its capacitor
Xcap2_2 ring2 bank2_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=12.8 $ 4 units of 20 ff
Xswitch2_2 bank2_2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, about 10 ps with its capacitor
Xcap2_3 ring2 bank2_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=25.6 $ 8 units of 20 ff
Xswitch2_3 bank2_3 connect3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 units, about 10 ps with its capacitor

* band bank on ring3, a set bit takes its capacitor out
Xcap3_0 ring3 bank3_0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 $ 1 unit of 20 ff
Xswitch3_0 bank3_0 connect0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 unit, about 10 ps with its capacitor
Xcap3_1 ring3 bank3_1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=6.4 $ 2 units of 20 ff
Xswitch3_1 bank3_1 connect1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ 2 units, about 10 ps with its capacitor
Xcap3_2 ring3 bank3_2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=12.8 $ 4 units of 20 ff
Xswitch3_2 bank3_2 connect2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 4 units, about 10 ps with its capacitor
Xcap3_3 ring3 bank3_3 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=25.6 $ 8 units of 20 ff
Xswitch3_3 bank3_3 connect3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 $ 8 units, about 10 ps with its capacitor

* band decode
* static
Xpband0 connect0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnband0 connect0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpband1 connect1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnband1 connect1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpband2 connect2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnband2 connect2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpband3 connect3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xnband3 connect3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* taps, one per node so the stages stay equally loaded
* small load on the ring
Xptap1 tap1 ring1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xntap1 tap1 ring1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* divider, output buffer and wire
Xpout1 osc tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnout1 osc tap1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy, same as the real tap
Xptap2 tap2 ring2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xntap2 tap2 ring2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummy, same load on its tap
Xpout2 dummy2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnout2 dummy2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* dummy, same as the real tap
Xptap3 tap3 ring3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xntap3 tap3 ring3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummy, same load on its tap
Xpout3 dummy3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xnout3 dummy3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
