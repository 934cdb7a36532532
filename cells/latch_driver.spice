* latch_driver: master-slave latch of two clocked cross-coupled latches, S falls after D rises

.subckt latch_driver D CLK S SB VDDD VSS
XM1 DB D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 m=1
XM2 DB D VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 m=1
XM3 CLKB CLK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.5 L=0.5 nf=1 m=1
XM4 CLKB CLK VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 m=1
XM5 QMB CLKB N1 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
XM6 N1 D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
XM7 QM CLKB N2 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
XM8 N2 DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
XM9 QMB QM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=1
XM10 QM QMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=1
XM11 QMB QM VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1
XM12 QM QMB VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1
XM13 S CLK N3 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
XM14 N3 QM VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
XM15 SB CLK N4 VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
XM16 N4 QMB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 m=1
XM17 S SB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=1
XM18 SB S VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 m=1
XM19 S SB VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1
XM20 SB S VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=0.5 nf=1 m=1
.ends
