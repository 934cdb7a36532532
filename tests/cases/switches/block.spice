* two cells and a dummy of a switch block, in the form of an "rc" extraction
.subckt dac10_switches TU0 TB0 T0 B0 CLK VCAS IOUTP IOUTN VDDD
+ VSS
X0 TU0__label1xt3 xs0_1_s xs0_1_x2_xp__a_1_2t0 TU0__label1xt2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.97 pd=7.01
+ as=1.0 ps=7.02 w=6.72 l=0.5
X1 xs0_1_x2_xn__a_1_3t0 xs0_1_sb TU0__label1xt1 TU0__label1xt0 sky130_fd_pr__pfet_g5v0d10v5 w=6.72 l=0.5
X2 xs0_1_x1_clkb__a_5_6t1 clkr1__a_7_8t22 VSS__label2xt1 VSS__label2xt0 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X3 xs0_1_x1_clkb__a_5_6t0 clkr1__a_7_8t36 VDDD__label3xt1 VDDD__label3xt0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X4 xs0_1_x1_db T0__label4xt0 VSS__label2xt3 VSS__label2xt2 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X11 xs0_1_x1_n3 clkr1__a_7_8t43 xs0_1_s__a_1_4t0 VSS__label2xt12 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X12 xs0_1_sb clkr1__a_7_8t42 xs0_1_x1_n4 VSS__label2xt13 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X5 TB0 xs1_1_s__a_9_9t0 xs1_1_x2_xp TB0 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X6 xs1_1_x2_xn xs1_1_sb TB0__label5xt1 TB0 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
X7 xs1_1_x1_clkb clkr1__a_7_8t40 VSS__label2xt5 VSS__label2xt4 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X13 xs1_1_s clkr1__a_7_8t50 xs1_1_x1_n3 VSS__label2xt14 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X14 xs1_1_x1_n4 clkr1__a_7_8t51 xs1_1_sb__a_9_8t1 VSS__label2xt15 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X10 xs1_1_s xs1_1_sb VSS__label2xt11 VSS__label2xt10 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X8 a_20_30 clkr0__a_1_1t3 VSS__label2xt7 VSS__label2xt6 sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
X9 a_22_32 a_21_31 VSS__label2xt9 VSS__label2xt8 sky130_fd_pr__pfet_g5v0d10v5 w=6.72 l=0.5
X15 VSS__label2xt16 a_23_33 a_24_34 VSS__label2xt17 sky130_fd_pr__pfet_g5v0d10v5 w=6.72 l=0.5
X16 VSS__label2xt18 VCAS__label6xt0 a_22_32 VSS__label2xt19 sky130_fd_pr__pfet_g5v0d10v5 w=6.72 l=0.5
X17 a_21_31 a_23_33 VSS__label2xt20 VSS__label2xt21 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X18 a_23_33__a_3_3t0 a_21_31 VSS__label2xt22 VSS__label2xt23 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
X19 a_21_31 clkr0__a_1_1t4 a_25_35 VSS__label2xt24 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
X20 a_26_36 clkr0__a_1_1t5 a_23_33 VSS__label2xt25 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
Rw0 clkr1 clkr1__a_7_8t22 3.9
Cw0 clkr1__a_7_8t22 VSS 1e-16
.ends
