unit source mismatch: stacks of two pfet_g5v0d10v5 in series with a common gate
.lib @library@ @corner@
.option seed=@seed@
.temp 27

.param supply_v=3.3 vsd_v=@vsd_v@ gate_v=@gate_v@

.subckt stack vdda vbias d w=1 l=1
xtop mid vbias vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
xbottom d vbias mid vdda sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l}
.ends

vdda vdda 0 {supply_v}
vbias vbias 0 {gate_v}
vdrain drain 0 {supply_v-vsd_v}

* stacks with one ammeter each
* the kit draws AGAUSS once for every device instance, so each stack is a sample
@stacks@

.control
set numdgt=12
@analysis@
.endc
.end
