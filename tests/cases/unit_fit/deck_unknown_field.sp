unit source deck with a field the script does not fill
.lib @library@ @corner@
.option seed=@seed@
.param vsd_v=@vsd_v@ gate_v=@gate_v@ spare=@spare@
@stacks@
.control
@analysis@
.endc
.end
