.include ta.spice
.include pfd.spice
.include pump.spice
.include filter.spice
.include vco.spice
.include bias.spice
.include divider.spice
.include outbuf.spice
.include tdc.spice

.subckt nunta vdd vss ref_in clk_out div enable clear through boost hold tune_sel0 tune_sel1 band0 band1
+ band2 band3 p0 p1 p2 pump0 pump1 pump2 pump3 pump4 pump5 pump6 tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6
+ tdc7 tdc8 tdc9 tdc10 tdc11 tdc12 tdc13 tdc14 tdc15 tdc16 tdc17 tdc18 tdc19 tdc20 tdc21 tdc22 tdc23
+ tdc24 tdc25 tdc26 tdc27 tdc28 tdc29 tdc30 tdc31 tdc32 tdc33 tdc34 tdc35 tdc36 tdc37 tdc38 tdc39
+ tdc40 tdc41 tdc42 tdc43 tdc44 tdc45 tdc46 tdc47 tdc_sign
xta vdd vss ref_in div through ta_ref ta_div ta
xpfd vdd vss ta_ref ta_div clear up upb dn dnb pfd
xpump vdd vss up upb dn dnb ibias pump0 pump1 pump2 pump3 pump4 pump5 pump6 boost hold vtrim_mid vctrl pump
xfilter vdd vss vctrl vtrim_lo vtrim_mid vtrim_hi tune_sel0 tune_sel1 vtune filter
xvco vdd vss vtune band0 band1 band2 band3 osc vco
xbias vdd vss enable ibias vtrim_lo vtrim_mid vtrim_hi bias
xdivider vdd vss osc p0 p1 p2 div divider
xoutbuf vdd vss osc clk_out outbuf
xtdc vdd vss ta_ref ta_div tdc0 tdc1 tdc2 tdc3 tdc4 tdc5 tdc6 tdc7 tdc8 tdc9 tdc10 tdc11 tdc12 tdc13
+ tdc14 tdc15 tdc16 tdc17 tdc18 tdc19 tdc20 tdc21 tdc22 tdc23 tdc24 tdc25 tdc26 tdc27 tdc28 tdc29
+ tdc30 tdc31 tdc32 tdc33 tdc34 tdc35 tdc36 tdc37 tdc38 tdc39 tdc40 tdc41 tdc42 tdc43 tdc44 tdc45
+ tdc46 tdc47 tdc_sign tdc

* wire loads, 0.15 fF/um over the estimated route
cw_ref_in ref_in vss 15f $ 100 um
* divider to amplifier and counter
cw_div div vss 21f $ 140 um
* amplifier to detector and tdc, kept equal
* 60 um each
cw_ta_ref ta_ref vss 9f
cw_ta_div ta_div vss 9f
* 40 um each
cw_up up vss 6f
cw_upb upb vss 6f
cw_dn dn vss 6f
cw_dnb dnb vss 6f
* across the filter capacitor
* 100 um each
cw_vctrl vctrl vss 15f
cw_vtune vtune vss 15f
cw_ibias ibias vss 12f $ 80 um
cw_vtrim_lo vtrim_lo vss 15f $ 100 um
cw_vtrim_mid vtrim_mid vss 21f $ 140 um
cw_vtrim_hi vtrim_hi vss 15f $ 100 um
cw_osc osc vss 7.5f $ 50 um
cw_clk_out clk_out vss 3f $ 20 um
* 100 um each
cw_enable enable vss 15f
cw_clear clear vss 15f
cw_through through vss 15f
cw_boost boost vss 15f
cw_hold hold vss 15f
cw_tune_sel0 tune_sel0 vss 15f
cw_tune_sel1 tune_sel1 vss 15f
cw_band0 band0 vss 15f
cw_band1 band1 vss 15f
cw_band2 band2 vss 15f
cw_band3 band3 vss 15f
cw_p0 p0 vss 15f
cw_p1 p1 vss 15f
cw_p2 p2 vss 15f
cw_pump0 pump0 vss 15f
cw_pump1 pump1 vss 15f
cw_pump2 pump2 vss 15f
cw_pump3 pump3 vss 15f
cw_pump4 pump4 vss 15f
cw_pump5 pump5 vss 15f
cw_pump6 pump6 vss 15f
* tdc to monitor logic
* 20 um each
cw_tdc0 tdc0 vss 3f
cw_tdc1 tdc1 vss 3f
cw_tdc2 tdc2 vss 3f
cw_tdc3 tdc3 vss 3f
cw_tdc4 tdc4 vss 3f
cw_tdc5 tdc5 vss 3f
cw_tdc6 tdc6 vss 3f
cw_tdc7 tdc7 vss 3f
cw_tdc8 tdc8 vss 3f
cw_tdc9 tdc9 vss 3f
cw_tdc10 tdc10 vss 3f
cw_tdc11 tdc11 vss 3f
cw_tdc12 tdc12 vss 3f
cw_tdc13 tdc13 vss 3f
cw_tdc14 tdc14 vss 3f
cw_tdc15 tdc15 vss 3f
cw_tdc16 tdc16 vss 3f
cw_tdc17 tdc17 vss 3f
cw_tdc18 tdc18 vss 3f
cw_tdc19 tdc19 vss 3f
cw_tdc20 tdc20 vss 3f
cw_tdc21 tdc21 vss 3f
cw_tdc22 tdc22 vss 3f
cw_tdc23 tdc23 vss 3f
cw_tdc24 tdc24 vss 3f
cw_tdc25 tdc25 vss 3f
cw_tdc26 tdc26 vss 3f
cw_tdc27 tdc27 vss 3f
cw_tdc28 tdc28 vss 3f
cw_tdc29 tdc29 vss 3f
cw_tdc30 tdc30 vss 3f
cw_tdc31 tdc31 vss 3f
cw_tdc32 tdc32 vss 3f
cw_tdc33 tdc33 vss 3f
cw_tdc34 tdc34 vss 3f
cw_tdc35 tdc35 vss 3f
cw_tdc36 tdc36 vss 3f
cw_tdc37 tdc37 vss 3f
cw_tdc38 tdc38 vss 3f
cw_tdc39 tdc39 vss 3f
cw_tdc40 tdc40 vss 3f
cw_tdc41 tdc41 vss 3f
cw_tdc42 tdc42 vss 3f
cw_tdc43 tdc43 vss 3f
cw_tdc44 tdc44 vss 3f
cw_tdc45 tdc45 vss 3f
cw_tdc46 tdc46 vss 3f
cw_tdc47 tdc47 vss 3f
cw_tdc_sign tdc_sign vss 3f
.ends
