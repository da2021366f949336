# Codes file in which fs carries code 9, which the trim table lacks
[process.tt]
code = 6
inside = true
rise_ratio = 0.584
fall_ratio = 0.475

[process.ss]
code = 3
inside = true
rise_ratio = 0.595
fall_ratio = 0.506

[process.ff]
code = 7
inside = true
rise_ratio = 0.553
fall_ratio = 0.505

[process.sf]
code = 0
inside = false
rise_ratio = 0.385
fall_ratio = 0.266

[process.fs]
code = 9
inside = false
rise_ratio = 0.792
fall_ratio = 0.763
