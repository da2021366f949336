# Codes file in which tt and ss share code 4, and ff and fs code 6
[process.tt]
code = 4
inside = true
rise_ratio = 0.574
fall_ratio = 0.455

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
code = 6
inside = false
rise_ratio = 0.818
fall_ratio = 0.779
