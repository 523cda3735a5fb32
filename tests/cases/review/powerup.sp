Fourth review power-up case: stage1_core with its references and input up while vddh is low
* models.spice holds the kit's .lib line for the tt corner, as `make review-powerup` writes it
.include models.spice
.include stage1_core.spice
* every nfet gate at vss and every pfet gate at vddh, as the channels on a low vddh hold them
xcore vinp vinn vrefp vrefn vcm sump sumn ampinp ampinn voutp voutn
+ gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high
+ gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high gate_low gate_high
+ vddh vss stage1_core
vvss vss 0 0
vvrefp vrefp 0 2.15
vvcm vcm 0 1.65
vvrefn vrefn 0 1.15
vvinp vinp 0 2.15
vvinn vinn 0 1.15
vvoutp voutp 0 1.65
vvoutn voutn 0 1.65
vampinp ampinp 0 1.65
vampinn ampinn 0 1.65
vvddh vddh 0 1.0
vgate gate_low 0 0
egate gate_high 0 vddh 0 1
.control
set num_threads=1
dc vvddh 0 3.3 0.1
print -i(vvddh)
.endc
.end
