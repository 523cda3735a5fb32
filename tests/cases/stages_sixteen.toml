[budget]
resolution_bits = 12
full_scale_v = 1.5
temperature_k = 300

[unit]
side_um = 5.44

[stages]
count = 4
