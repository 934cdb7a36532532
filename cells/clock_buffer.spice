* clock_buffer: two inverters in series, the second of six fingers, for the switch block's clock tree

.subckt clock_buffer A Z VDDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=0.5 nf=1 m=1
XM2 Y A VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=1
XM3 Z Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=3.5 L=0.5 nf=1 m=6
XM4 Z Y VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=5 L=0.5 nf=1 m=6
.ends
