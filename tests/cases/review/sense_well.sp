second review case 2: a sense pfet with its source on vdd and its n-well on vddh
* models.spice holds the kit's .lib line for the tt corner, as `make review-sense-well` writes it
.include models.spice
xp out in vdd well sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
vdd vdd 0 1.8
vin in 0 1.8
vwell well 0 0
rout out 0 1meg
.control
set num_threads=1
dc vwell 0 3.3 0.3
print -i(vwell)
.endc
.end
