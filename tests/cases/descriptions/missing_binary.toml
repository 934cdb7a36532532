name = "dac10"
bits = 10
unary_bits = 6
unit_current_ua = 2.0

[unit]
fit = "unit_fit.toml"

[switch]
unit_w_um = 0.42
l_um = 0.5

[cascode]
unit_w_um = 0.42
l_um = 0.5

[latch]
l_um = 0.5
stack_w_um = 4.0
keeper_n_w_um = 2.0
keeper_p_w_um = 0.42
keeper_p_l_um = 0.5
inverter_n_w_um = 0.5
inverter_p_w_um = 1.0
load_unit_w_um = 0.42
load_finger_w_um = 4.2

[matrix]
block = [2, 8]
lsb_slot = [3, 4]
rings = ["dummy_ring", "nwell_ring", "substrate_ring"]

[sequence]
file = "../../../descriptions/dac10.sequence"
seed = 1
trials = 200000

[feed]
bus_w_um = 10.0
strap_w_um = 14.4

# the switch block: columns of switch cells under the matrix, and where the binary cells go
[switches]
columns = 8
binary_columns = [3, 4, 2]

# clock buffer: one input finger, then an output stage of this many fingers
[clock]
l_um = 0.5
n_w_um = 2.0
p_w_um = 4.0
fingers = 4
