switch_cell held transitions: each side turns on after 400 ns off

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* a fixed 0.2 V stands in for VCAS: the bias tile's "rc" netlist made this long transient
* run about twenty minutes, and cell16 and the switch_cell bench hold the tile's VCAS
Vcas vcas 0 0.2

* bias as in the switch_cell bench
Xreplica vdda vbias vbias vdda unit_source
Ibias vbias 0 2u
Cline vbias vdda 1n

* 50 MHz clock; D is high for the edge at 25 ns, low from 45 to 425 ns and high again from
* 445 to 845 ns, so OUTP turns on at 445 ns after 400 ns off and OUTN at 865 ns after 420 ns
Vclk clk 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Vd d 0 pwl(0 0 15n 0 15.2n {vdd} 35n {vdd} 35.2n 0 435n 0 435.2n {vdd} 855n {vdd} 855.2n 0)

* 16-unit cell on its own units, and its held pair for the settled current
Xunits16_1 vdda vbias tail16 vdda unit_source
Xunits16_2 vdda vbias tail16 vdda unit_source
Xunits16_3 vdda vbias tail16 vdda unit_source
Xunits16_4 vdda vbias tail16 vdda unit_source
Xunits16_5 vdda vbias tail16 vdda unit_source
Xunits16_6 vdda vbias tail16 vdda unit_source
Xunits16_7 vdda vbias tail16 vdda unit_source
Xunits16_8 vdda vbias tail16 vdda unit_source
Xunits16_9 vdda vbias tail16 vdda unit_source
Xunits16_10 vdda vbias tail16 vdda unit_source
Xunits16_11 vdda vbias tail16 vdda unit_source
Xunits16_12 vdda vbias tail16 vdda unit_source
Xunits16_13 vdda vbias tail16 vdda unit_source
Xunits16_14 vdda vbias tail16 vdda unit_source
Xunits16_15 vdda vbias tail16 vdda unit_source
Xunits16_16 vdda vbias tail16 vdda unit_source
Xcell16 tail16 d clk vcas out16p out16n vddd 0 switch_cell_16
Vout16p out16p 0 0.51
Vout16n out16n 0 0.51
Xheld_units16_1 vdda vbias held_tail16 vdda unit_source
Xheld_units16_2 vdda vbias held_tail16 vdda unit_source
Xheld_units16_3 vdda vbias held_tail16 vdda unit_source
Xheld_units16_4 vdda vbias held_tail16 vdda unit_source
Xheld_units16_5 vdda vbias held_tail16 vdda unit_source
Xheld_units16_6 vdda vbias held_tail16 vdda unit_source
Xheld_units16_7 vdda vbias held_tail16 vdda unit_source
Xheld_units16_8 vdda vbias held_tail16 vdda unit_source
Xheld_units16_9 vdda vbias held_tail16 vdda unit_source
Xheld_units16_10 vdda vbias held_tail16 vdda unit_source
Xheld_units16_11 vdda vbias held_tail16 vdda unit_source
Xheld_units16_12 vdda vbias held_tail16 vdda unit_source
Xheld_units16_13 vdda vbias held_tail16 vdda unit_source
Xheld_units16_14 vdda vbias held_tail16 vdda unit_source
Xheld_units16_15 vdda vbias held_tail16 vdda unit_source
Xheld_units16_16 vdda vbias held_tail16 vdda unit_source
Xheld16 held_tail16 held_s16 held_sb16 vcas held16p held16n switch_pair_16
Vheld_s16 held_s16 0 0
Vheld_sb16 held_sb16 0 {vdd}
Vheld16p held16p 0 0.51
Vheld16n held16n 0 0.51

* 1-unit cell on its own units, and its held pair for the settled current
Xunits1_1 vdda vbias tail1 vdda unit_source
Xcell1 tail1 d clk vcas out1p out1n vddd 0 switch_cell_1
Vout1p out1p 0 0.51
Vout1n out1n 0 0.51
Xheld_units1_1 vdda vbias held_tail1 vdda unit_source
Xheld1 held_tail1 held_s1 held_sb1 vcas held1p held1n switch_pair_1
Vheld_s1 held_s1 0 0
Vheld_sb1 held_sb1 0 {vdd}
Vheld1p held1p 0 0.51
Vheld1n held1n 0 0.51

* every latch starts where D = 0 leaves it after a clock edge, master QM low and slave S
* high, so that the operating point converges directly and the first clock edge, with
* D still low, changes nothing
.nodeset v(xcell16.x1.qm)=0 v(xcell16.x1.qmb)={vdd} v(xcell16.s)={vdd} v(xcell16.sb)=0
.nodeset v(xcell1.x1.qm)=0 v(xcell1.x1.qmb)={vdd} v(xcell1.s)={vdd} v(xcell1.sb)=0

* as in the switch_cell bench; 10 ps steps read up to 1.0 ps off 4 ps ones, and 20 ps steps
* up to 2.5 ps off, so the figures carry about 1 ps of step error
.options reltol=1e-4 method=gear

.control
op
rusage time totiter
let settled_ua16 = (i(vheld16p) + i(vheld16n))*1e6
set settled_ua16 = "$&settled_ua16"
let settled_ua1 = (i(vheld1p) + i(vheld1n))*1e6
set settled_ua1 = "$&settled_ua1"
print settled_ua16 settled_ua1

tran 10p 885n

* 16-unit cell; each figure is printed under one name, so that the row holds both
let out16 = i(vout16p) + i(vout16n)
meas tran held_on_p16 integ out16 from=444.5n to=464.5n
meas tran held_on_n16 integ out16 from=864.5n to=884.5n
let held_transition_ps = (held_on_p16/($settled_ua16*1e-6) - 20n)*1e12
print held_transition_ps
let held_transition_ps = (held_on_n16/($settled_ua16*1e-6) - 20n)*1e12
print held_transition_ps

* 1-unit cell; each figure is printed under one name, so that the row holds both
let out1 = i(vout1p) + i(vout1n)
meas tran held_on_p1 integ out1 from=444.5n to=464.5n
meas tran held_on_n1 integ out1 from=864.5n to=884.5n
let held_transition_ps = (held_on_p1/($settled_ua1*1e-6) - 20n)*1e12
print held_transition_ps
let held_transition_ps = (held_on_n1/($settled_ua1*1e-6) - 20n)*1e12
print held_transition_ps
* run cost for characterisation/bench_cost.py
rusage netloadtime netpreptime netparsetime time totiter trantime tranpoints
.endc

.end
