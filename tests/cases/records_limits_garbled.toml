[[spec]]
name = "ramp_fall"
figure = "ramp.fall_v"
min = one point one
