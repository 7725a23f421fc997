[[spec]]
name = "hysteresis"
figure = "hysteresis.width_mv"
min = 10
max = 25

[[spec]]
name = "hysteresis_off"
figure = "hysteresis.width_code0_mv"
max = 2

[[spec]]
name = "idle_hold"
figure = "hysteresis.idle_toggles"
max = 0

[[spec]]
name = "slow_only"
figure = "hysteresis.trip_up_code2_mv"
max = 5
corners = ["ss_hot"]

[[spec]]
name = "doubled_wires"
figure = "hysteresis.trip_down_code2_mv"
min = 0
at = {wire_scale = 2}

[[spec]]
name = "printed_only"
figure = "hysteresis.width_code3_mv"
max = 1
stretch = true

[[spec]]
name = "other_bench"
figure = "offset.width_mv"
min = 100
