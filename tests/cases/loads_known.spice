* six switch loads with known sums, suffixes of every kind
.subckt ta vdd vss
C0 slow vdd 100f
C1 slow slow_b 2f
C2 div_chain vdd 1e-13
C3 vss div_chain 0.5f
C4 ref_out vdd 0.1p
C5 ref_out x1_in 1.5e-15
C6 slow_b vss 148f
C7 div_chain_b vss 150f
C8 ref_out_b vss 0.149p
C9 ref_out_b vdd 1f
C10 other vdd 50f
.ends
