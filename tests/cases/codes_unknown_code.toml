# Codes file in which fs carries code 11, one past the trim table's last code
[process.tt]
code = 5
inside = true
rise_ratio = 0.547
fall_ratio = 0.500

[process.ss]
code = 4
inside = true
rise_ratio = 0.565
fall_ratio = 0.542

[process.ff]
code = 6
inside = true
rise_ratio = 0.563
fall_ratio = 0.508

[process.sf]
code = 0
inside = false
rise_ratio = 0.421
fall_ratio = 0.398

[process.fs]
code = 11
inside = false
rise_ratio = 0.818
fall_ratio = 0.779
