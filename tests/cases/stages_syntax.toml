[unit]
side_um = 5.44

[stages]
count = 4 4
first_stage_units = 8
