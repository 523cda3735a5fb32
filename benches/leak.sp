ls_channel static supply current with the input low, with it high, and before vdd is up
* signoff places each corner's .param vdd and vddh after these defaults, and the last ones win
.param vdd=1.8 vddh=3.3
vvss vss 0 0
xlow vss out_low outb_low vdd_low vddh_low vss ls_channel
vlow_vdd vdd_low 0 {vdd}
vlow_vddh vddh_low 0 {vddh}
xhigh vdd_high out_high outb_high vdd_high vddh_high vss ls_channel
vhigh_vdd vdd_high 0 {vdd}
vhigh_vddh vddh_high 0 {vddh}
xoff vss out_off outb_off vdd_off vddh_off vss ls_channel
voff_vdd vdd_off 0 0
voff_vddh vddh_off 0 {vddh}
.control
set num_threads=1
op
* a supply's current is negative, as it leaves the source's + node
echo "low vdd $&i(vlow_vdd)" > leak.txt
echo "low vddh $&i(vlow_vddh)" >> leak.txt
echo "high vdd $&i(vhigh_vdd)" >> leak.txt
echo "high vddh $&i(vhigh_vddh)" >> leak.txt
echo "off vdd $&i(voff_vdd)" >> leak.txt
echo "off vddh $&i(voff_vddh)" >> leak.txt
.endc
.end
