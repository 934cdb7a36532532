* unit_source: 2 uA PMOS source, two devices in series with a common gate, n-well on its own tie

.subckt unit_source VDDA VBIAS D VWELL
XM1 N1 VBIAS VDDA VWELL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=3.05 nf=1 m=1
XM2 D VBIAS N1 VWELL sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=3.05 nf=1 m=1
.ends
