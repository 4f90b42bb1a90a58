* nfet loads 5.1% apart, the third copy largest
.subckt ta vdd vss
C0 slow vdd 100f
C1 div_chain vdd 100f
C2 ref_out vdd 100f
C3 slow_b vss 94.9f
C4 div_chain_b vss 97f
C5 ref_out_b vss 100f
.ends
