Review of the tile plan, finding T1: the x2 residue of stage1_core with the complement of phi1 displaced
* models.spice holds the kit's .lib line for the tt corner, as `make review-skew` writes it, and stage1_core.spice is
* the core that the last sign-off extracted
.include models.spice
.include stage1_core.spice
.temp 27
.param vddh=3.3
.param vrefp=2.15 vcm=1.65 vrefn=1.15 step=0.4
* ns that phi1_b lags phi1 at both of its edges, negative where it leads, set for each case by the control block
.param skew=0
vvss vss 0 0
vvddh vddh 0 {vddh}
vvrefp vrefp 0 {vrefp}
vvcm vcm 0 {vcm}
vvrefn vrefn 0 {vrefn}
* the input steps in the gap before each phase 1, to 0 V, +0.4 V and -0.4 V differential
vvinp vinp 0 pwl(0 {vcm} 49.75n {vcm} 50.25n {vcm+step/2} 99.75n {vcm+step/2} 100.25n {vcm-step/2})
vvinn vinn 0 pwl(0 {vcm} 49.75n {vcm} 50.25n {vcm-step/2} 99.75n {vcm-step/2} 100.25n {vcm+step/2})
* the phases of the core's residue bench, with phi1_b moved as a whole, so that it rises skew after phi1 falls and
* falls skew after phi1 rises
vphi1 phi1 0 pulse({vddh} 0 23n 0.5n 0.5n 27.5n 50n)
vphi1_b phi1_b 0 pulse(0 {vddh} {23n+skew*1n} 0.5n 0.5n 27.5n 50n)
vphi1d phi1d 0 pulse({vddh} 0 24n 0.5n 0.5n 26.5n 50n)
vphi1d_b phi1d_b 0 pulse(0 {vddh} 24n 0.5n 0.5n 26.5n 50n)
vphi2 phi2 0 pulse(0 {vddh} 26n 0.5n 0.5n 21.5n 50n)
vphi2_b phi2_b 0 pulse({vddh} 0 26n 0.5n 0.5n 21.5n 50n)
vphi2d phi2d 0 pulse(0 {vddh} 26n 0.5n 0.5n 22.5n 50n)
vphi2d_b phi2d_b 0 pulse({vddh} 0 26n 0.5n 0.5n 22.5n 50n)
* ampin held at vcm and the amplifier reset during phase 1, by the true phi1 alone
.model hold sw vt={vddh/2} vh=0 ron=10 roff=1e12
.param gain=1e5 bandwidth=1e9
xstage1 vinp vinn vrefp vrefn vcm sump sumn ampinp ampinn voutp voutn
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ phi1 phi1_b phi2 phi2_b phi1d phi1d_b phi2d phi2d_b phi1d phi1d_b phi2d phi2d_b vss vddh vss vddh
+ vddh vss stage1_core
sholdp ampinp vcm phi1 0 hold
sholdn ampinn vcm phi1 0 hold
sreset amp 0 phi1 0 hold
gamp amp 0 ampinp ampinn 1
ramp amp 0 {gain}
camp amp 0 {1/(2*3.141592653589793*bandwidth)}
eoutp voutp vcm amp 0 0.5
eoutn voutn vcm amp 0 -0.5
.tran 50p 150n 0 50p
.control
set num_threads=1
set numdgt=12
* the skew of each case in the order of the names below, which residue.py takes as its cores. The negative value
* stands in parentheses, since compose would subtract it from the one before.
compose skews values 0 0.1 0.2 0.38 (-0.2)
let k = 0
foreach case ideal late_100ps late_200ps late_380ps early_200ps
  let value = skews[k]
  alterparam skew = $&value
  reset
  run
  * the lag as the run drew it, between the crossings of vddh/2
  let half = v(vddh)[0] / 2
  meas tran phi1_off when v(phi1)=$&half fall=1 > /dev/null
  meas tran phi1_b_off when v(phi1_b)=$&half rise=1 > /dev/null
  meas tran phi1_on when v(phi1)=$&half rise=1 > /dev/null
  meas tran phi1_b_on when v(phi1_b)=$&half fall=1 > /dev/null
  let lag_off = (phi1_b_off - phi1_off) * 1e9
  let lag_on = (phi1_b_on - phi1_on) * 1e9
  echo "$case: skew $&value ns, phi1_b lags phi1 by $&lag_off ns as phi1 falls and $&lag_on ns as it rises"
  * each conversion is read at the end of its phase 2, as in the core's residue bench
  let vin = v(vinp) - v(vinn)
  let vout = v(voutp) - v(voutn)
  meas tran vin_zero find vin at=48n > /dev/null
  meas tran vin_plus find vin at=98n > /dev/null
  meas tran vin_minus find vin at=148n > /dev/null
  meas tran vout_{$case}_zero find vout at=48n > /dev/null
  meas tran vout_{$case}_plus find vout at=98n > /dev/null
  meas tran vout_{$case}_minus find vout at=148n > /dev/null
  if k = 0
    print vin_zero vin_plus vin_minus > residue.txt
  end
  print vout_{$case}_zero vout_{$case}_plus vout_{$case}_minus >> residue.txt
  destroy
  let k = k + 1
end
.endc
.end
