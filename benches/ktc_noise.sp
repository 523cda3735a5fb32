kT/C noise of a resistor into a capacitor, integrated from 1 Hz to 100 GHz
* ktc_noise.py places its .param line after these defaults, and the last one wins
.param r=1k c=1p temperature=26.85
.options temp={temperature}
vin in 0 dc 0 ac 1
rswitch in out {r}
csample out 0 {c}
.control
set num_threads=1
* sqrnoise makes onoise_total V^2, where ngspice would give V rms
set sqrnoise
noise v(out) vin dec 100 1 100g
setplot noise2
echo output_noise_v2 = $&onoise_total
.endc
.end
