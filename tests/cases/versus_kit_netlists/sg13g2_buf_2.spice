* sg13g2_buf_2, ports only, for checks that run before any simulation
.subckt sg13g2_buf_2 X A VDD VSS
.ends sg13g2_buf_2
