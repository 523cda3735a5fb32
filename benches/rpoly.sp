rpoly_s1 resistance with 0.1 V across it
.include models.spice
.include rpoly_s1.spice
.temp 27
xdut a 0 0 rpoly_s1
va a 0 0.1
.control
set num_threads=1
op
let ohm = 0.1/(-i(va))
echo "ohm = $&ohm"
.endc
.end
