# a fit result for the description tests
[chosen]
w_um = 0.5
l_um = 3.0
devices = 2
sigma_pct = 1.03
