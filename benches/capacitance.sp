caparray csp capacitance from the current of a 1 MHz source
* models.spice and cell.spice are placed beside this deck by capacitance.py
.include models.spice
.include cell.spice
xarray sump sumn csp cfp csn cfn vss CELL
vsump sump 0 0
vsumn sumn 0 0
vcsp csp 0 dc 0 ac 1
vcfp cfp 0 0
vcsn csn 0 0
vcfn cfn 0 0
vvss vss 0 0
.control
set num_threads=1
ac lin 1 1meg 1meg
let ff = -imag(i(vcsp)) / (2 * pi * 1e6) * 1e15
echo csp_ff = $&ff
.endc
.end
