# Photodiode parameters with cj left out of the low table
[low]
drift_share = 0.1634
drift_tau = 6.4e-12
tail1_share = 0.1673
tail1_tau = 25e-12
tail2_share = 0.2928
tail2_tau = 145e-12
tail3_share = 0.3765
tail3_tau = 800e-12
lbond = 0.3e-9
cpad = 150e-15

[high]
drift_share = 0.4474
drift_tau = 6.4e-12
tail1_share = 0.1105
tail1_tau = 25e-12
tail2_share = 0.1934
tail2_tau = 145e-12
tail3_share = 0.2487
tail3_tau = 800e-12
cj = 100e-15
lbond = 0.3e-9
cpad = 150e-15
