# Test case: the default code 6, an integer 1 away from the base
default = 6

[[code]]
number = 0
strength_ratio = 14.7512
inside = ["ss_0"]
rise = {tt_25 = 0.774, fs_0 = nan}
fall = {tt_25 = 0.725, fs_0 = nan}

[code.bypassed]
st_not = {N0 = 0, P0 = 7}
