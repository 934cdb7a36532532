switch_cell crossing, static current, transition charge and delay of every weight

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}

* VCAS from the bias tile on an ideal 20 uA reference; its VBIAS output serves only
* the tile's own replica here
Vpd pd 0 0
Iref 0 iref 20u
Xbias iref pd vbiastile vcas vdda 0 bias_tile

* one-unit bias replica at 2 uA, as in cell16
Xreplica vdda vbias vbias vdda unit_source
Ibias vbias 0 2u

* the array's decoupled VBIAS line (about 11 pF behind the bias tile) keeps VBIAS still
* through a transition; the replica alone would let each edge kick it for tens of ns
Cline vbias vdda 1n

* 50 MHz clock; D changes at the falling edges, so S falls at 25 and 65 ns and rises at 45 and 85 ns
Vclk clk 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Vd d 0 pulse(0 {vdd} 15n 200p 200p 19.8n 40n)

* one unit alone, swept for the hand estimate of the transition charge
Xprobe vdda vbias probe vdda unit_source
Vprobe vdda probe dc 1.7 pwl(0 0.5 2.8m 3.3)

* switch cells on their own units, outputs at the full-scale voltage; units are single
* instances because an instance multiplier does not reach the devices of an extracted cell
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
Xunits8_1 vdda vbias tail8 vdda unit_source
Xunits8_2 vdda vbias tail8 vdda unit_source
Xunits8_3 vdda vbias tail8 vdda unit_source
Xunits8_4 vdda vbias tail8 vdda unit_source
Xunits8_5 vdda vbias tail8 vdda unit_source
Xunits8_6 vdda vbias tail8 vdda unit_source
Xunits8_7 vdda vbias tail8 vdda unit_source
Xunits8_8 vdda vbias tail8 vdda unit_source
Xcell8 tail8 d clk vcas out8p out8n vddd 0 switch_cell_8
Vout8p out8p 0 0.51
Vout8n out8n 0 0.51
Xunits4_1 vdda vbias tail4 vdda unit_source
Xunits4_2 vdda vbias tail4 vdda unit_source
Xunits4_3 vdda vbias tail4 vdda unit_source
Xunits4_4 vdda vbias tail4 vdda unit_source
Xcell4 tail4 d clk vcas out4p out4n vddd 0 switch_cell_4
Vout4p out4p 0 0.51
Vout4n out4n 0 0.51
Xunits2_1 vdda vbias tail2 vdda unit_source
Xunits2_2 vdda vbias tail2 vdda unit_source
Xcell2 tail2 d clk vcas out2p out2n vddd 0 switch_cell_2
Vout2p out2p 0 0.51
Vout2n out2n 0 0.51
Xunits1_1 vdda vbias tail1 vdda unit_source
Xcell1 tail1 d clk vcas out1p out1n vddd 0 switch_cell_1
Vout1p out1p 0 0.51
Vout1n out1n 0 0.51

* switch pairs with their gates held, for the static current at the crossing voltage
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
Xheld_units8_1 vdda vbias held_tail8 vdda unit_source
Xheld_units8_2 vdda vbias held_tail8 vdda unit_source
Xheld_units8_3 vdda vbias held_tail8 vdda unit_source
Xheld_units8_4 vdda vbias held_tail8 vdda unit_source
Xheld_units8_5 vdda vbias held_tail8 vdda unit_source
Xheld_units8_6 vdda vbias held_tail8 vdda unit_source
Xheld_units8_7 vdda vbias held_tail8 vdda unit_source
Xheld_units8_8 vdda vbias held_tail8 vdda unit_source
Xheld8 held_tail8 held_s8 held_sb8 vcas held8p held8n switch_pair_8
Vheld_s8 held_s8 0 0
Vheld_sb8 held_sb8 0 {vdd}
Vheld8p held8p 0 0.51
Vheld8n held8n 0 0.51
Xheld_units4_1 vdda vbias held_tail4 vdda unit_source
Xheld_units4_2 vdda vbias held_tail4 vdda unit_source
Xheld_units4_3 vdda vbias held_tail4 vdda unit_source
Xheld_units4_4 vdda vbias held_tail4 vdda unit_source
Xheld4 held_tail4 held_s4 held_sb4 vcas held4p held4n switch_pair_4
Vheld_s4 held_s4 0 0
Vheld_sb4 held_sb4 0 {vdd}
Vheld4p held4p 0 0.51
Vheld4n held4n 0 0.51
Xheld_units2_1 vdda vbias held_tail2 vdda unit_source
Xheld_units2_2 vdda vbias held_tail2 vdda unit_source
Xheld2 held_tail2 held_s2 held_sb2 vcas held2p held2n switch_pair_2
Vheld_s2 held_s2 0 0
Vheld_sb2 held_sb2 0 {vdd}
Vheld2p held2p 0 0.51
Vheld2n held2n 0 0.51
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
.nodeset v(xcell8.x1.qm)=0 v(xcell8.x1.qmb)={vdd} v(xcell8.s)={vdd} v(xcell8.sb)=0
.nodeset v(xcell4.x1.qm)=0 v(xcell4.x1.qmb)={vdd} v(xcell4.s)={vdd} v(xcell4.sb)=0
.nodeset v(xcell2.x1.qm)=0 v(xcell2.x1.qmb)={vdd} v(xcell2.s)={vdd} v(xcell2.sb)=0
.nodeset v(xcell1.x1.qm)=0 v(xcell1.x1.qmb)={vdd} v(xcell1.s)={vdd} v(xcell1.sb)=0

* the charge of a transition is a few ps of cell current against excursions of hundreds,
* so the tolerance is tight and bypass stays off: with bypass=1 the unary cell read 17 ps
* instead of 2.3 ps; gear at 5 ps steps read within 0.14 ps of trapezoidal 1 ps runs at all
* three corners in an earlier study, where trapezoidal 5 ps steps were 0.6 ps off at ff_hot,
* but within 0.42 ps of gear at 2 ps in the last one
.options reltol=1e-4 method=gear

.control
* settled state from the held pairs, all steering to OUTP; with "c" parasitics a switch
* cell carries the same DC current
op
rusage time totiter
let settled_ua16 = (i(vheld16p) + i(vheld16n))*1e6
let tail_v16 = v(held_tail16)
let settled_ua8 = (i(vheld8p) + i(vheld8n))*1e6
let tail_v8 = v(held_tail8)
let settled_ua4 = (i(vheld4p) + i(vheld4n))*1e6
let tail_v4 = v(held_tail4)
let settled_ua2 = (i(vheld2p) + i(vheld2n))*1e6
let tail_v2 = v(held_tail2)
let settled_ua1 = (i(vheld1p) + i(vheld1n))*1e6
let tail_v1 = v(held_tail1)
print settled_ua16 tail_v16 settled_ua8 tail_v8 settled_ua4 tail_v4 settled_ua2 tail_v2 settled_ua1 tail_v1
set settled_ua16 = "$&settled_ua16"
set settled_ua8 = "$&settled_ua8"
set settled_ua4 = "$&settled_ua4"
set settled_ua2 = "$&settled_ua2"
set settled_ua1 = "$&settled_ua1"

tran 5p 85n
let half = v(vddd)[0]/2

* clock edges of the measured transitions; rise and fall name the edge of S
meas tran edge_rise when v(clk)=$&half rise=1 from=44n to=46n
meas tran edge_fall when v(clk)=$&half rise=1 from=64n to=66n

* weight 16
let gates16 = v(xcell16.s) - v(xcell16.sb)
meas tran cross_rise_t16 when gates16=0 cross=1 from=45n to=50n
meas tran cross_fall_t16 when gates16=0 cross=1 from=65n to=70n
meas tran cross_rise_v16 find v(xcell16.s) at=cross_rise_t16
meas tran cross_fall_v16 find v(xcell16.s) at=cross_fall_t16
let delay_rise_ps16 = (cross_rise_t16 - edge_rise)*1e12
let delay_fall_ps16 = (cross_fall_t16 - edge_fall)*1e12
let out16 = i(vout16p) + i(vout16n)
meas tran charge_rise16 integ out16 from=44.5n to=64.5n
meas tran charge_fall16 integ out16 from=64.5n to=84.5n
let transition_rise_ps16 = (charge_rise16/($settled_ua16*1e-6) - 20n)*1e12
let transition_fall_ps16 = (charge_fall16/($settled_ua16*1e-6) - 20n)*1e12
set cross_rise_v16 = "$&cross_rise_v16"
set cross_fall_v16 = "$&cross_fall_v16"
print delay_rise_ps16 delay_fall_ps16 transition_rise_ps16 transition_fall_ps16

* weight 8
let gates8 = v(xcell8.s) - v(xcell8.sb)
meas tran cross_rise_t8 when gates8=0 cross=1 from=45n to=50n
meas tran cross_fall_t8 when gates8=0 cross=1 from=65n to=70n
meas tran cross_rise_v8 find v(xcell8.s) at=cross_rise_t8
meas tran cross_fall_v8 find v(xcell8.s) at=cross_fall_t8
let delay_rise_ps8 = (cross_rise_t8 - edge_rise)*1e12
let delay_fall_ps8 = (cross_fall_t8 - edge_fall)*1e12
let out8 = i(vout8p) + i(vout8n)
meas tran charge_rise8 integ out8 from=44.5n to=64.5n
meas tran charge_fall8 integ out8 from=64.5n to=84.5n
let transition_rise_ps8 = (charge_rise8/($settled_ua8*1e-6) - 20n)*1e12
let transition_fall_ps8 = (charge_fall8/($settled_ua8*1e-6) - 20n)*1e12
set cross_rise_v8 = "$&cross_rise_v8"
set cross_fall_v8 = "$&cross_fall_v8"
print delay_rise_ps8 delay_fall_ps8 transition_rise_ps8 transition_fall_ps8

* weight 4
let gates4 = v(xcell4.s) - v(xcell4.sb)
meas tran cross_rise_t4 when gates4=0 cross=1 from=45n to=50n
meas tran cross_fall_t4 when gates4=0 cross=1 from=65n to=70n
meas tran cross_rise_v4 find v(xcell4.s) at=cross_rise_t4
meas tran cross_fall_v4 find v(xcell4.s) at=cross_fall_t4
let delay_rise_ps4 = (cross_rise_t4 - edge_rise)*1e12
let delay_fall_ps4 = (cross_fall_t4 - edge_fall)*1e12
let out4 = i(vout4p) + i(vout4n)
meas tran charge_rise4 integ out4 from=44.5n to=64.5n
meas tran charge_fall4 integ out4 from=64.5n to=84.5n
let transition_rise_ps4 = (charge_rise4/($settled_ua4*1e-6) - 20n)*1e12
let transition_fall_ps4 = (charge_fall4/($settled_ua4*1e-6) - 20n)*1e12
set cross_rise_v4 = "$&cross_rise_v4"
set cross_fall_v4 = "$&cross_fall_v4"
print delay_rise_ps4 delay_fall_ps4 transition_rise_ps4 transition_fall_ps4

* weight 2
let gates2 = v(xcell2.s) - v(xcell2.sb)
meas tran cross_rise_t2 when gates2=0 cross=1 from=45n to=50n
meas tran cross_fall_t2 when gates2=0 cross=1 from=65n to=70n
meas tran cross_rise_v2 find v(xcell2.s) at=cross_rise_t2
meas tran cross_fall_v2 find v(xcell2.s) at=cross_fall_t2
let delay_rise_ps2 = (cross_rise_t2 - edge_rise)*1e12
let delay_fall_ps2 = (cross_fall_t2 - edge_fall)*1e12
let out2 = i(vout2p) + i(vout2n)
meas tran charge_rise2 integ out2 from=44.5n to=64.5n
meas tran charge_fall2 integ out2 from=64.5n to=84.5n
let transition_rise_ps2 = (charge_rise2/($settled_ua2*1e-6) - 20n)*1e12
let transition_fall_ps2 = (charge_fall2/($settled_ua2*1e-6) - 20n)*1e12
set cross_rise_v2 = "$&cross_rise_v2"
set cross_fall_v2 = "$&cross_fall_v2"
print delay_rise_ps2 delay_fall_ps2 transition_rise_ps2 transition_fall_ps2

* weight 1
let gates1 = v(xcell1.s) - v(xcell1.sb)
meas tran cross_rise_t1 when gates1=0 cross=1 from=45n to=50n
meas tran cross_fall_t1 when gates1=0 cross=1 from=65n to=70n
meas tran cross_rise_v1 find v(xcell1.s) at=cross_rise_t1
meas tran cross_fall_v1 find v(xcell1.s) at=cross_fall_t1
let delay_rise_ps1 = (cross_rise_t1 - edge_rise)*1e12
let delay_fall_ps1 = (cross_fall_t1 - edge_fall)*1e12
let out1 = i(vout1p) + i(vout1n)
meas tran charge_rise1 integ out1 from=44.5n to=64.5n
meas tran charge_fall1 integ out1 from=64.5n to=84.5n
let transition_rise_ps1 = (charge_rise1/($settled_ua1*1e-6) - 20n)*1e12
let transition_fall_ps1 = (charge_fall1/($settled_ua1*1e-6) - 20n)*1e12
set cross_rise_v1 = "$&cross_rise_v1"
set cross_fall_v1 = "$&cross_fall_v1"
print delay_rise_ps1 delay_fall_ps1 transition_rise_ps1 transition_fall_ps1

* unary tail and one unit's current against its Vsd, for the hand estimate of the charge
wrdata tail16.txt v(tail16)
* the unit's sweep is a slow ramp of the probe with the clock and the data held low: every
* point of a dc sweep needs gmin stepping once the bias tile is in the circuit, while a
* transient steps from point to point
alter @vclk[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vd[pulse] = [ 0 0 0 1n 1n 1 2 ]
tran 20u 2.8m 0 20u
linearize
let unit = -i(vprobe)
let sweep = v(vdda) - v(probe)
setscale sweep
wrdata unit.txt unit

* held pairs: every gate at the crossing voltage of each edge in turn
alter vheld_s16 dc = $cross_rise_v16
alter vheld_sb16 dc = $cross_rise_v16
alter vheld_s8 dc = $cross_rise_v8
alter vheld_sb8 dc = $cross_rise_v8
alter vheld_s4 dc = $cross_rise_v4
alter vheld_sb4 dc = $cross_rise_v4
alter vheld_s2 dc = $cross_rise_v2
alter vheld_sb2 dc = $cross_rise_v2
alter vheld_s1 dc = $cross_rise_v1
alter vheld_sb1 dc = $cross_rise_v1
op
let static_rise_pct16 = (i(vheld16p) + i(vheld16n))*1e6/$settled_ua16*100
let static_rise_pct8 = (i(vheld8p) + i(vheld8n))*1e6/$settled_ua8*100
let static_rise_pct4 = (i(vheld4p) + i(vheld4n))*1e6/$settled_ua4*100
let static_rise_pct2 = (i(vheld2p) + i(vheld2n))*1e6/$settled_ua2*100
let static_rise_pct1 = (i(vheld1p) + i(vheld1n))*1e6/$settled_ua1*100
print static_rise_pct16 static_rise_pct8 static_rise_pct4 static_rise_pct2 static_rise_pct1

alter vheld_s16 dc = $cross_fall_v16
alter vheld_sb16 dc = $cross_fall_v16
alter vheld_s8 dc = $cross_fall_v8
alter vheld_sb8 dc = $cross_fall_v8
alter vheld_s4 dc = $cross_fall_v4
alter vheld_sb4 dc = $cross_fall_v4
alter vheld_s2 dc = $cross_fall_v2
alter vheld_sb2 dc = $cross_fall_v2
alter vheld_s1 dc = $cross_fall_v1
alter vheld_sb1 dc = $cross_fall_v1
op
let static_fall_pct16 = (i(vheld16p) + i(vheld16n))*1e6/$settled_ua16*100
let static_fall_pct8 = (i(vheld8p) + i(vheld8n))*1e6/$settled_ua8*100
let static_fall_pct4 = (i(vheld4p) + i(vheld4n))*1e6/$settled_ua4*100
let static_fall_pct2 = (i(vheld2p) + i(vheld2n))*1e6/$settled_ua2*100
let static_fall_pct1 = (i(vheld1p) + i(vheld1n))*1e6/$settled_ua1*100
print static_fall_pct16 static_fall_pct8 static_fall_pct4 static_fall_pct2 static_fall_pct1

* run cost for characterisation/bench_cost.py
rusage netloadtime netpreptime netparsetime time totiter trantime tranpoints
.endc

.end
