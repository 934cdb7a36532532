* switch_pair_16: PMOS switches with a cascode after each, one n-well on TAIL, 16-unit weight

.subckt switch_pair_16 TAIL S SB VCAS OUTP OUTN
XM1 XP S TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=6.72 L=0.5 nf=1 m=1
XM2 XN SB TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 W=6.72 L=0.5 nf=1 m=1
XM3 OUTP VCAS XP TAIL sky130_fd_pr__pfet_g5v0d10v5 W=6.72 L=0.5 nf=1 m=1
XM4 OUTN VCAS XN TAIL sky130_fd_pr__pfet_g5v0d10v5 W=6.72 L=0.5 nf=1 m=1
.ends
