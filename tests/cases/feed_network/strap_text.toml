name = "dac10"
bits = 10
unary_bits = 6
unit_current_ua = 2.0

[matrix]
block = [2, 8]
lsb_slot = [3, 4]
rings = ["dummy_ring", "nwell_ring", "substrate_ring"]

[feed]
bus_w_um = 10.0
strap_w_um = "wide"
