[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 120
unit = "mV"

[[spec]]
name = "pi_inl_wire2x"
figure = "pi.inl_deg"
max = 15
unit = "deg"
at = {wire_scale = 2}

[[spec]]
name = "jtol_errors"
figure = "model.jtol_bit_errors"
max = 0
unit = "bits"

[[spec]]
name = "energy"
figure = "lane.energy_pj_per_bit"
max = 0.6
unit = "pJ/bit"
stretch = true
