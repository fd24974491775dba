kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"

[[spec]]
name = "access_fast"
figure = "access.t_access_ns"
max = 4
unit = "ns"
about = "Read access, word line to latched data | fast mode"

[[spec]]
name = "pattern"
figure = "pattern.errors"
max = 0
unit = "bits"
about = "Checkerboard and inverse"

[[spec]]
name = "hold"
figure = "hold.hold_us"
min = 8
unit = "us"
at = {temp = 70}
about = "Hold at 70 C"

[[spec]]
name = "leak"
figure = "standby.leak_pa_per_bit"
max = 20
unit = "pA"
stretch = true
about = "Standby leakage a bit, stretch"
