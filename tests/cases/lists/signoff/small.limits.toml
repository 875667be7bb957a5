kind = "analog"

[[corner]]
name = "tt"

[[spec]]
name = "function"
figure = "pattern.bit_errors"
max = 0

[[spec]]
name = "power"
figure = "power.p_avg_uw"
max = 500

[[spec]]
name = "speed_stretch"
figure = "read.t_access_ns"
max = 3.0
stretch = true
