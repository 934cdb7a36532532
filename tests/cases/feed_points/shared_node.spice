* matrix.spice with two upper devices on one inner node
.subckt dac10_sources VDDA VBIAS VSS TU0 TB0
X0 net_14_565_6_495 VBIAS__label2xt0 VDDA__label1xt10 VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=3.05
X1 TU0__label3xt0 VBIAS__label2xt1 net_14_565_6_495__a_2913_1299t0 VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=3.05
X2 net_14_565_6_495__a_2913_1299t1 VBIAS__label2xt2 VDDA__label1xt11 VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=3.05
X3 TU0__label3xt1 VBIAS__label2xt3 net_22_205_6_495 VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=3.05
X4 xb0_0_n1__a_2913_1734t0 VBIAS__label2xt4 VDDA__label1xt12 VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=3.05
X5 TB0__label4xt0 VBIAS__label2xt5 xb0_0_n1 VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=3.05
X6 net_22_205_8_67 VBIAS__label2xt6 VDDA__label1xt13 VDDA__label1xt0
+ sky130_fd_pr__pfet_g5v0d10v5 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=3.05
X7 VDDA__label1xt14 VBIAS__label2xt7 net_22_205_8_67 VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=3.05
X8 net_6_925_6_495 VDDA__label1xt15 VDDA__label1xt16 VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.063 pd=0.72 as=0.1218 ps=1.42 w=0.42 l=3.05
X9 VDDA__label1xt17 VDDA__label1xt18 net_6_925_6_495 VDDA__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.063 ps=0.72 w=0.42 l=3.05
Rw0 VDDA VDDA__label1xn1 0.441
Rw1 VDDA__label1xn1 VDDA__label1xt10 620.5
Rw2 VDDA__label1xn1 VDDA__label1xt11 621.0
Rw3 VDDA__label1xn1 VDDA__label1xt12 620.8
Rw4 VDDA__label1xn1 VDDA__label1xt13 620.9
Rw5 net_14_565_6_495 net_14_565_6_495__a_2913_1299t0 136.4
Rw6 net_22_205_6_495 net_22_205_6_495__a_4441_1299t0 136.4
Rw7 xb0_0_n1 xb0_0_n1__a_2913_1734t0 136.4
Cw0 VBIAS__label2xt0 VDDA__label1xt10
+ 1.2e-18
.ends dac10_sources
