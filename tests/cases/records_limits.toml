# limits for a test
kind = "models"

[[corner]]
name = "typ"
process = "tt"

[[spec]]
name = "ramp_fall"
figure = "ramp.fall_v"
min = 1.1
unit = "V"
corners = ["slow"]
at = {temp = [-20, 85]}
about = "fall of the buffered ramp"

[[spec]]
name = "span_stretch"
figure = "slice.span_codes"
min = 254
max = 258
stretch = true
about = "span within 2 codes"

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"
