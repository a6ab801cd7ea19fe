kind = "analog"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27
params = {cdet = 5e-12, cload = 5e-12, tshape = 1e-6}

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 3.3
temp = [85
res = "wcs"
cap = "wcs"
params = {cdet = 5e-12, cload = 5e-12, tshape = 1e-6}

[[corner]]
name = "fast_cold"
process = "fx"
vdd = 3.3
temp = -40
params = {cdet = 5e-12, cload = 5e-12, tshape = 1e-6}
