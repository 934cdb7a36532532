bias quiescent current and power-down states of the bias tile

* the tile draws VDDA through its own source; the reference is ideal
Vdda vdda 0 {vdd}
Vpd pd 0 0
Iref 0 iref 20u
Xdut iref pd vbias vcas vdda 0 bias_tile

* one unary cell at full scale on the tile's VBIAS and VCAS, a second simulation of the
* sources deck's reference cell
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
Vs s 0 0
Vsb sb 0 {vdd}
Xcell tail s sb vcas outp outn switch_pair_16
Voutp outp 0 0.51
Voutn outn 0 0.51

.control
* running
op
rusage time totiter
let cell_ua = i(voutp)*1e6
let iq_ua = -i(vdda)*1e6 - cell_ua
let vbias_v = v(vbias)
let vcas_v = v(vcas)
let iref_v = v(iref)
print iq_ua vbias_v vcas_v iref_v cell_ua

* power-down; the reference still drives 20 uA
let supply = v(vdda)
alter vpd dc = $&supply
op
let iq_pd_ua = -i(vdda)*1e6 - i(voutp)*1e6
let vbias_pd_v = v(vbias)
let vcas_pd_v = v(vcas)
let iref_pd_v = v(iref)
print iq_pd_ua vbias_pd_v vcas_pd_v iref_pd_v
* run cost for characterisation/bench_cost.py
rusage netloadtime netpreptime netparsetime time totiter trantime tranpoints
.endc

.end
