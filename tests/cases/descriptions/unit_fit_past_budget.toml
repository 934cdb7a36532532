# a fit result just past the 10-bit budget of 2.087 %
[chosen]
w_um = 0.5
l_um = 3.0
devices = 2
sigma_pct = 2.089
