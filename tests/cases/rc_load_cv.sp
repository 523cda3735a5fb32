rc_load gate capacitance against its gate voltage, small signal at 1 MHz, tt and 27 C
.include models.spice
.include rc_load.spice
.temp 27
xc gate 0 0 rc_load
vgate gate 0 dc 0 ac 1
.control
set num_threads=1
* the gate from 0 V to 1.8 V in 50 mV steps, one ac point at each
let step = 0
while step le 36
  let bias = step * 0.05
  alter vgate dc = $&bias
  ac lin 1 1meg 1meg
  let farads = imag(i(vgate)) / (2 * pi * 1e6)
  let femtofarads = -farads * 1e15
  echo "cv $&bias $&femtofarads"
  let step = step + 1
end
.endc
.end
