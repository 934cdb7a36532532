name = "dac10"
bits = 10
unit_current_ua = 2.0

[unit]
fit = "unit_fit.toml"

[switch]
w_um = 6.0
switch_l_um = 0.5
cascode_l_um = 0.5
