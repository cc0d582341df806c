mdac_bank switch on-resistance over the signal range

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* one swept signal feeds every analog pin
vsig signal 0 {vcm}
rrefp signal vrefp 20
crefp vrefp 0 100p
rrefn signal vrefn 20
crefn vrefn 0 100p
rvcm signal vcm 20
cvcm vcm 0 100p

* banks with static controls
* pins: inp inn outp outn sump sumn vrefp vrefn vcm phi2 phi2_b phi2e phi2e_b track amp samp clear code1 code0
xhigh signal signal signal signal signal signal vrefp vrefn vcm vdd 0 vdd 0 0 vdd 0 0 vdd 0 vdd vss mdac_bank
xmid signal signal signal signal signal signal vrefp vrefn vcm vdd 0 vdd 0 0 vdd 0 0 0 vdd vdd vss mdac_bank
xlow signal signal signal signal signal signal vrefp vrefn vcm vdd 0 vdd 0 0 vdd 0 0 0 0 vdd vss mdac_bank
xsample signal signal signal signal signal signal vrefp vrefn vcm vdd 0 vdd 0 0 0 vdd 0 0 0 vdd vss mdac_bank
xtrack signal signal signal signal signal signal vrefp vrefn vcm vdd 0 vdd 0 vdd 0 0 0 0 0 vdd vss mdac_bank

* test currents into the switched nodes
itop_p 0 xhigh.top_p 10u
itop_n 0 xhigh.top_n 10u
ifeedback_p 0 xhigh.cf_bottom_p 10u
ifeedback_n 0 xhigh.cf_bottom_n 10u
ihigh_p 0 xhigh.cs_bottom_p 10u
ihigh_n 0 xhigh.cs_bottom_n 10u
imid_p 0 xmid.cs_bottom_p 10u
imid_n 0 xmid.cs_bottom_n 10u
ilow_p 0 xlow.cs_bottom_p 10u
ilow_n 0 xlow.cs_bottom_n 10u
isample_p 0 xsample.cs_bottom_p 10u
isample_n 0 xsample.cs_bottom_n 10u
itrack_cs_p 0 xtrack.cs_bottom_p 10u
itrack_cs_n 0 xtrack.cs_bottom_n 10u
itrack_cf_p 0 xtrack.cf_bottom_p 10u
itrack_cf_n 0 xtrack.cf_bottom_n 10u

.control
dc vsig 0.45 1.25 0.005

* drop across each switch over the forced current
define larger(a, b) (a + b + abs(a - b)) / 2
let drop_top = larger(v(xhigh.top_p) - v(signal), v(xhigh.top_n) - v(signal))
let drop_feedback = larger(v(xhigh.cf_bottom_p) - v(signal), v(xhigh.cf_bottom_n) - v(signal))
let drop_sample = larger(v(xsample.cs_bottom_p) - v(signal), v(xsample.cs_bottom_n) - v(signal))
let drop_loop = larger(drop_top, larger(drop_feedback, drop_sample))

let drop_high = larger(v(xhigh.cs_bottom_p) - v(vrefp), v(xhigh.cs_bottom_n) - v(vrefn))
let drop_mid = larger(v(xmid.cs_bottom_p) - v(vcm), v(xmid.cs_bottom_n) - v(vcm))
let drop_low = larger(v(xlow.cs_bottom_p) - v(vrefn), v(xlow.cs_bottom_n) - v(vrefp))
let drop_dac = larger(drop_high, larger(drop_mid, drop_low))

let drop_cs_input = larger(v(xtrack.cs_bottom_p) - v(signal), v(xtrack.cs_bottom_n) - v(signal))
let drop_cf_input = larger(v(xtrack.cf_bottom_p) - v(signal), v(xtrack.cf_bottom_n) - v(signal))
let drop_input = larger(drop_cs_input, drop_cf_input)

let loop_ohm = vecmax(drop_loop) / 10u
let dac_ohm = vecmax(drop_dac) / 10u
let input_ohm = vecmax(drop_input) / 10u
print loop_ohm
print dac_ohm
print input_ohm
.endc

.end
