* two cells on VBIAS, 3.35 pF from VBIAS to other nets in all

.subckt unit_cell VBIAS VCAS VDDA OUT
C0 VBIAS VDDA 9p
.ends

.subckt dac10_sources VBIAS VCAS VDDA VSS IOUTP IOUTN
X0 TB0__label66xt0 VBIAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 ad=0.5p pd=2.2u as=0.5p ps=2.2u w=2u l=4u
Rw1 VBIAS VBIAS__label3xn1 12.5
Cw1 VBIAS VSS 1.2p
Cw2 VBIAS__label3xn1 VDDA 800f
Cw33 TB0__label66xt0 VBIAS__label67xn1991 2.5e-13
Cw4 VBIAS VBIAS__label3xn1 5p
Cw5 VCAS VSS 2p
Cw6 VBIAS_B VSS 1p
Cw7 VBIAS2 VDDA 1p
Cw8 vbias__label67xn1991
+ VSS 0.1p
.ends

.subckt bias_tile IREF PD VBIAS VCAS VDDA VSS
Cb1 VBIAS VSS 0.9p
Cb2 VDDA VBIAS__label9xn2 100fF
Cb3 VCAS VSS 0.7p
.ends

.subckt unit_source VDDA VBIAS D
.ends

.subckt mos_decap TOP BOTTOM
.ends
