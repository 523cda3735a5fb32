stage1_core sampling settling with an ideal top switch
* signoff places each corner's .param vddh after this default, and the last one wins
.param vddh=3.3
* the top switches stay open and an ideal switch on phi1 stands in for each
xdut vinp vinn vrefp vrefn vcm sump sumn ampinp ampinn voutp voutn
+ vss vddh vss vddh phi1d phi1db vss vddh phi1d phi1db vss vddh vss vddh vss vddh
+ vss vddh vss vddh phi1d phi1db vss vddh phi1d phi1db vss vddh vss vddh vss vddh
+ vddh vss stage1_core
vvss vss 0 0
stop_p sump vcm phi1 0 ideal
stop_n sumn vcm phi1 0 ideal
.model ideal sw vt=1.5 vh=0 ron=1 roff=1e12
vvddh vddh 0 {vddh}
vvrefp vrefp 0 2.15
vvcm vcm 0 1.65
vvrefn vrefn 0 1.15
vampinp ampinp 0 1.65
vampinn ampinn 0 1.65
voutp voutp 0 1.65
voutn voutn 0 1.65
* the switches are on from the operating point, the input steps at 5 ns with a 10 ps edge,
* top opens at 55 ns and the sample switches 1 ns later, each with a 0.5 ns edge
vinp vinp 0 pwl(0 1.4 5n 1.4 5.01n 1.9)
vinn vinn 0 pwl(0 1.9 5n 1.9 5.01n 1.4)
vphi1 phi1 0 pwl(0 {vddh} 55n {vddh} 55.5n 0)
vphi1b phi1b 0 pwl(0 0 55n 0 55.5n {vddh})
vphi1d phi1d 0 pwl(0 {vddh} 56n {vddh} 56.5n 0)
vphi1db phi1db 0 pwl(0 0 56n 0 56.5n {vddh})
.tran 50p 60n 0 50p
.control
set num_threads=1
* one time column with a header of vector names, which settling.py checks
set wr_singlescale
set wr_vecnames
run
wrdata settling.txt v(vinp) v(vinn) v(phi1) v(phi1d) v(vddh) v(xdut.csp) v(xdut.cfp) v(xdut.csn) v(xdut.cfn) v(sump) v(sumn)
.endc
.end
