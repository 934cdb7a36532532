* switch_cell_16: latch_driver and the 16-unit switch_pair

.subckt switch_cell_16 TAIL D CLK VCAS OUTP OUTN VDDD VSS
X1 D CLK S SB VDDD VSS latch_driver
X2 TAIL S SB VCAS OUTP OUTN switch_pair_16
.ends
