[budget]
resolution_bits = 12
full_scale_v = 2.0
temperature_k = 300

[unit]
side_um = 2.0

[stages]
count = 4
