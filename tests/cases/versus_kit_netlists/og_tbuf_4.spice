* og_tbuf_4, ports only, for checks that run before any simulation
.subckt og_tbuf_4 A TE_B Z VDD VSS
.ends og_tbuf_4
