ls_channel sizing, 1.62 V in, 3.0 V out, 200 fF on each output
* models.spice holds the kit's .lib line of one corner, as `make size-shifter` writes it
.include models.spice
.param pulldown=1.5 load_w=0.42 load_l=0.5 first_n=1.13 first_p=0.87 first_complement_n=1.22 first_complement_p=1.04 last_n=1.5 last_p=3.5
* Each source and drain is 0.29 um long as drawn, and in the last stage two columns serve three
* fingers. The wiring capacitance of each node is that of ls_channel as extracted by signoff.
.param side=0.29 shared={2/3}
.subckt channel in out outb vdd vddh vss
xinverter_n inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad={side} as={side} pd={2+2*side} ps={2+2*side}
xinverter_p inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad={2*side} as={2*side} pd={4+2*side} ps={4+2*side}
xpull_a latch_a in vss vss sky130_fd_pr__nfet_g5v0d10v5 w={pulldown} l=0.5 ad={pulldown*side} as={pulldown*side} pd={2*(pulldown+side)} ps={2*(pulldown+side)}
xpull_b latch_b inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w={pulldown} l=0.5 ad={pulldown*side} as={pulldown*side} pd={2*(pulldown+side)} ps={2*(pulldown+side)}
xload_a latch_a latch_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={load_w} l={load_l} ad={load_w*side} as={load_w*side} pd={2*(load_w+side)} ps={2*(load_w+side)}
xload_b latch_b latch_a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={load_w} l={load_l} ad={load_w*side} as={load_w*side} pd={2*(load_w+side)} ps={2*(load_w+side)}
xfirst_a_n stage_a latch_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={first_complement_n} l=0.5 ad={first_complement_n*side} as={first_complement_n*side} pd={2*(first_complement_n+side)} ps={2*(first_complement_n+side)}
xfirst_a_p stage_a latch_a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={first_complement_p} l=0.5 ad={first_complement_p*side} as={first_complement_p*side} pd={2*(first_complement_p+side)} ps={2*(first_complement_p+side)}
xfirst_b_n stage_b latch_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={first_n} l=0.5 ad={first_n*side} as={first_n*side} pd={2*(first_n+side)} ps={2*(first_n+side)}
xfirst_b_p stage_b latch_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={first_p} l=0.5 ad={first_p*side} as={first_p*side} pd={2*(first_p+side)} ps={2*(first_p+side)}
xlast_a_n outb stage_a vss vss sky130_fd_pr__nfet_g5v0d10v5 w={last_n} l=0.5 m=3 ad={shared*last_n*side} as={shared*last_n*side} pd={shared*2*(last_n+side)} ps={shared*2*(last_n+side)}
xlast_a_p outb stage_a vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={last_p} l=0.5 m=3 ad={shared*last_p*side} as={shared*last_p*side} pd={shared*2*(last_p+side)} ps={shared*2*(last_p+side)}
xlast_b_n out stage_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={last_n} l=0.5 m=3 ad={shared*last_n*side} as={shared*last_n*side} pd={shared*2*(last_n+side)} ps={shared*2*(last_n+side)}
xlast_b_p out stage_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={last_p} l=0.5 m=3 ad={shared*last_p*side} as={shared*last_p*side} pd={shared*2*(last_p+side)} ps={shared*2*(last_p+side)}
cwire_in in vss 2.9f
cwire_inb inb vss 3.8f
cwire_latch_a latch_a vss 3.3f
cwire_latch_b latch_b vss 3.3f
cwire_stage_a stage_a vss 5.5f
cwire_stage_b stage_b vss 5.5f
cwire_out out vss 4.3f
cwire_outb outb vss 4.3f
.ends channel
xdut in out outb vdd vddh 0 channel
vvdd vdd 0 1.62
vvddh vddh 0 3.0
vin in 0 pulse(0 1.62 5n 0.2n 0.2n 24.8n 50n)
cout out 0 200f
coutb outb 0 200f
.tran 10p 55n 0 50p
.control
set num_threads=1
* one candidate a column: pull-down, latch pfet width and length, first stage n and p of side B
* and of side A, last-stage finger n and p. Candidate 5 has the equal first stages of the former design.
compose pulldown values 1.5 2 1 0.75 1.5 1.5 1.5 1.5 1.5 0.84
compose load_w values 0.42 0.42 0.42 0.42 0.5 0.42 0.42 0.42 0.42 0.5
compose load_l values 0.5 0.5 0.5 0.5 1 0.5 0.5 0.5 0.5 1
compose first_n values 1.13 1.13 1.13 1.13 1.13 0.75 1.13 1.13 1.13 1.13
compose first_p values 0.87 0.87 0.87 0.87 0.87 1.5 0.87 0.87 0.87 0.87
compose first_complement_n values 1.22 1.22 1.22 1.22 1.22 0.75 1.22 1.22 1.22 1.22
compose first_complement_p values 1.04 1.04 1.04 1.04 1.04 1.5 1.04 1.04 1.04 1.04
compose last_n values 1.5 1.5 1.5 1.5 1.5 1.5 1.5 0.5 2 1.5
compose last_p values 3.5 3.5 3.5 3.5 3.5 3.5 3 1 4 3.5
let k = 0
while k < length(pulldown)
  let value = pulldown[k]
  alterparam pulldown = $&value
  let value = load_w[k]
  alterparam load_w = $&value
  let value = load_l[k]
  alterparam load_l = $&value
  let value = first_n[k]
  alterparam first_n = $&value
  let value = first_p[k]
  alterparam first_p = $&value
  let value = first_complement_n[k]
  alterparam first_complement_n = $&value
  let value = first_complement_p[k]
  alterparam first_complement_p = $&value
  let value = last_n[k]
  alterparam last_n = $&value
  let value = last_p[k]
  alterparam last_p = $&value
  reset
  foreach temperature -40 125
    option temp = $temperature
    run
    * an output that does not cross keeps the window of half a period as its delay
    let out_rise = 25e-9
    let outb_fall = 25e-9
    let out_fall = 25e-9
    let outb_rise = 25e-9
    let edge_rise = 25e-9
    let edge_fall = 25e-9
    meas tran out_rise trig v(in) val=0.81 rise=1 targ v(out) val=1.5 rise=1
    meas tran outb_fall trig v(in) val=0.81 rise=1 targ v(outb) val=1.5 fall=1
    meas tran out_fall trig v(in) val=0.81 fall=1 targ v(out) val=1.5 fall=1
    meas tran outb_rise trig v(in) val=0.81 fall=1 targ v(outb) val=1.5 rise=1
    meas tran edge_rise trig v(out) val=0.3 rise=1 targ v(out) val=2.7 rise=1
    meas tran edge_fall trig v(out) val=2.7 fall=1 targ v(out) val=0.3 fall=1
    meas tran charge_vddh integ i(vvddh) from=2n to=52n
    meas tran charge_vdd integ i(vvdd) from=2n to=52n
    meas tran charge_in integ i(vin) from=2n to=52n
    let delay = max(max(out_rise, outb_fall), max(out_fall, outb_rise)) * 1e9
    let edge = max(edge_rise, edge_fall) * 1e9
    * the energy of one period that the supplies and the input deliver
    let energy = -(charge_vddh * 3.0 + charge_vdd * 1.62 + charge_in * 1.62) * 1e12
    echo "candidate $&k at $temperature C: delay_ns = $&delay edge_ns = $&edge energy_pj = $&energy"
    destroy
  end
  let k = k + 1
end
.endc
.end
