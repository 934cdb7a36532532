cell16 headroom of one unary cell at full scale

* supply and gates
Vdda vdda 0 {vdd}
Vs s 0 0
Vsb sb 0 {vdd}

* VCAS from the bias tile on an ideal 20 uA reference; its VBIAS output serves only
* the tile's own replica here
Vpd pd 0 0
Iref 0 iref 20u
Xbias iref pd vbiastile vcas vdda 0 bias_tile

* one-unit bias replica at 2 uA
Xreplica vdda vbias vbias vdda unit_source
Ibias vbias 0 2u

* sixteen units on one tail
Xunit1 vdda vbias tail vdda unit_source
Xunit2 vdda vbias tail vdda unit_source
Xunit3 vdda vbias tail vdda unit_source
Xunit4 vdda vbias tail vdda unit_source
Xunit5 vdda vbias tail vdda unit_source
Xunit6 vdda vbias tail vdda unit_source
Xunit7 vdda vbias tail vdda unit_source
Xunit8 vdda vbias tail vdda unit_source
Xunit9 vdda vbias tail vdda unit_source
Xunit10 vdda vbias tail vdda unit_source
Xunit11 vdda vbias tail vdda unit_source
Xunit12 vdda vbias tail vdda unit_source
Xunit13 vdda vbias tail vdda unit_source
Xunit14 vdda vbias tail vdda unit_source
Xunit15 vdda vbias tail vdda unit_source
Xunit16 vdda vbias tail vdda unit_source

* switch pair, full-scale voltage on both outputs
Xdut tail s sb vcas outp outn switch_pair_16
Voutp outp 0 0.51
Voutn outn 0 0.51

* knee probe, outside the cell; the source reads as the probe's vsd, and ramps at 1 V/ms
* in the transient that stands in for a dc sweep
Xprobe vdda vbias probe vdda unit_source
Vprobe vdda probe dc 2.0 pwl(0 0 2.4m 2.4)

.control
* cell operating point
op
rusage time totiter
let tail_v = v(tail)
let unit_vsd_v = v(vdda) - v(tail)
let cascode_vsd_v = v(xdut.xp) - v(outp)
let cell_ua = i(voutp)*1e6
print tail_v unit_vsd_v cascode_vsd_v cell_ua
set unit_vsd = "$&unit_vsd_v"
let full = i(voutp)
set full = "$&full"

* probe sweep as a slow ramp: a dc sweep converges, but the switch pair's parked side and
* the tile's parked aid rows hold each point to about 56 Newton iterations (481 points took
* 116 s at tt against 6 s for the ramp); the probe's own capacitance draws about 10 pA
tran 5u 2.4m 0 5u
linearize
let step = 5m
let near = 2.0
let far = 2.2
let vsd = v(vdda) - v(probe)
let unit = -i(vprobe)
let unit_near = unit[floor(near/step + 0.5)]
let unit_far = unit[floor(far/step + 0.5)]

* knee, 1 % under the saturation line; the ramp's time in ms is the vsd in V
let line = unit_near + (unit_far - unit_near)*(vsd - near)/(far - near)
let ratio = unit/line
let near_time = near*1e-3
meas tran knee_time when ratio=0.99 cross=last to=$&near_time
let knee_v = knee_time*1e3
let unit_margin_v = $unit_vsd - knee_v
print knee_v unit_margin_v

* cascode saturation: the cell current barely moves when the output falls 100 mV below full scale
alter voutp dc=0.41
op
let output_step_pct = (1 - i(voutp)/$full)*100
print output_step_pct

* run cost for characterisation/bench_cost.py
rusage netloadtime netpreptime netparsetime time totiter trantime tranpoints
.endc

.end
