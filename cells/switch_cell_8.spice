* switch_cell_8: latch_driver and the 8-unit switch_pair, with a dummy gate load on S and SB

.subckt switch_cell_8 TAIL D CLK VCAS OUTP OUTN VDDD VSS
X1 D CLK S SB VDDD VSS latch_driver
X2 TAIL S SB VCAS OUTP OUTN switch_pair_8
XC1 VDDD S VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=0.5 nf=1 m=2
XC2 VDDD SB VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=2.2 L=0.5 nf=1 m=2
.ends
