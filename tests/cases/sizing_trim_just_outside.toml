# Test case: rise at tt_25 0.0016 away from the base, outside the tolerance of 0.0015
default = 5

[[code]]
number = 0
strength_ratio = 14.7512
inside = ["ss_0"]
rise = {tt_25 = 0.7756, fs_0 = nan}
fall = {tt_25 = 0.725, fs_0 = nan}

[code.bypassed]
st_not = {N0 = 0, P0 = 7}
