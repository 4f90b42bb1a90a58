* pfet loads 4.9% apart, the switch net largest
.subckt ta vdd vss
C0 slow vdd 100f
C1 div_chain vdd 95.1f
C2 ref_out vdd 97f
C3 slow_b vss 100f
C4 div_chain_b vss 100f
C5 ref_out_b vss 100f
.ends
