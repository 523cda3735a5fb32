[unit]
side_um = 0.5

[stages]
count = 4
first_stage_units = 8
