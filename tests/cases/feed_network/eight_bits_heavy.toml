name = "dac8"
bits = 8
unary_bits = 4
unit_current_ua = 50.0

[matrix]
block = [2, 8]
lsb_slot = [1, 2]
rings = ["dummy_ring", "nwell_ring", "substrate_ring"]

[feed]
bus_w_um = 10.0
strap_w_um = 14.8
