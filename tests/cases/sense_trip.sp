sense_inv trip point, the input swept across a switch gate's swing with vdd at 1.62 V, ss
.include models.spice
.include sense_inv.spice
xsense a out vdd 0 sense_inv
* a wider nfet and a narrower pfet than the cell's, which barely move the trip
xn wide a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xp wide a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.2 l=0.5
vvdd vdd 0 1.62
va a 0 0
.control
set num_threads=1
* the input where the output crosses vdd/2, at each temperature of the specification
foreach celsius -40 27 125
  option temp=$celsius
  dc va 0 3.3 1m
  meas dc trip when v(out)=0.81 fall=1
  meas dc wide_trip when v(wide)=0.81 fall=1
  echo "trip $celsius $&trip"
  echo "wide_trip $celsius $&wide_trip"
end
.endc
.end
