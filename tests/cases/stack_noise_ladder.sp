rc ladder whose resistor noise .noise reads directly, and the admittance and transimpedance that give it again

.param r_near=1e9
.param r_far=4e9
.param c_middle=100e-12
.param c_node=20e-12
.param temperature=70
.temp {temperature}

* ladder from x to ground, with a capacitor on x standing for the rest of the circuit
r1 x m {r_near}
r2 m 0 {r_far}
cm m 0 {c_middle}
cx x 0 {c_node}
iin 0 x dc 0 ac 1

* copy of the ladder alone, driven from x's side with its far end grounded
vy xc 0 dc 0 ac 1
r1c xc mc {r_near}
r2c mc 0 {r_far}
cmc mc 0 {c_middle}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

ac dec 20 1 1000
let z = v(x)
let y = -i(vy)
let temperature = 0*real(z) + $temp
wrdata stack.txt z y temperature

noise v(x) iin dec 20 1 1000
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
