name = "dac6"
bits = 6
unary_bits = 2
unit_current_ua = 2.0

[matrix]
block = [2, 8]
lsb_slot = [0, 1]
rings = ["dummy_ring", "nwell_ring", "substrate_ring"]

[feed]
bus_w_um = 10.0
strap_w_um = 14.8
