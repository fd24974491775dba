[[spec]]
name = "margin"
figure = "column.margin_mv"
min = 0
unit = "mV"
samples = 20
statistic = "3sigma"
about = "Sense margin, # not a comment"

[[spec]]
name = "decide"
figure = "latch.decide_margin_ns"
min = 0.2
unit = "ns"
samples = 2
corners = ["ss_cold"]
reason = "slowest at ss_cold"
about = "Latch decision margin"

[[spec]]
name = "low_level"
figure = "write_level.sn_low_mv"
min = -300
max = 100
unit = "mV"
corners = ["ss_cold", "ff_hot"]
reason = "the two ends of the drive"
about = "SN low level"

[[spec]]
name = "p_fail"
figure = "pfail.p_fail"
max = 1e-6
corners = ["ff_hot"]
reason = "the leakiest corner"
about = "Failure probability"
