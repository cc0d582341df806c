mdac switch on-resistance over the signal range
.include ../spice/mdac.spice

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

* static phases: phi2 and phi2e high, phi1 low
vphi1 phi1 0 0
vphi1b phi1_b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2_b 0 0
vphi2e phi2e 0 {vdd}
vphi2eb phi2e_b 0 0

* logic levels, each a gain of 0 or 1 from the supply, set for each state below
etrack_a track_a 0 vdd 0 0
eselect_a select_a 0 vdd 0 1
eselect_b select_b 0 vdd 0 0
eclear clear 0 vdd 0 0
ecode1 code1 0 vdd 0 1
ecode0 code0 0 vdd 0 0

xdut signal signal signal signal vrefp vrefn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b
+ track_a select_a select_b clear code1 code0 vdd vss mdac

* the summing nodes meet the ota inputs, which only gates and open switches reach
vsum_p xdut.ota_inp signal 0
vsum_n xdut.ota_inn signal 0

* test currents into the switched nodes; every one of them is connected in every state
itop_a_p 0 xdut.xbank_a.top_p 10u
itop_a_n 0 xdut.xbank_a.top_n 10u
icf_a_p 0 xdut.xbank_a.cf_bottom_p 10u
icf_a_n 0 xdut.xbank_a.cf_bottom_n 10u
ics_a_p 0 xdut.xbank_a.cs_bottom_p 10u
ics_a_n 0 xdut.xbank_a.cs_bottom_n 10u
itop_b_p 0 xdut.xbank_b.top_p 10u
itop_b_n 0 xdut.xbank_b.top_n 10u
icf_b_p 0 xdut.xbank_b.cf_bottom_p 10u
icf_b_n 0 xdut.xbank_b.cf_bottom_n 10u
ics_b_p 0 xdut.xbank_b.cs_bottom_p 10u
ics_b_n 0 xdut.xbank_b.cs_bottom_n 10u

.control
define larger(a, b) (a + b + abs(a - b)) / 2

* states, one a column: each bank amplifies at codes 10, 01 and 00 while the other
* samples, then bank A tracks with bank B cleared, as in cycle 1 of a conversion
compose select_a_levels values 1 0 1 0 1 0 0
compose select_b_levels values 0 1 0 1 0 1 0
compose code1_levels values 1 1 0 0 0 0 0
compose code0_levels values 0 0 1 1 0 0 1
compose track_levels values 0 0 0 0 0 0 1
set loop_drop = 0
set dac_drop = 0
set input_drop = 0

let k = 0
while k < 7
  let level = select_a_levels[k]
  alter @eselect_a[gain] = $&level
  let level = select_b_levels[k]
  alter @eselect_b[gain] = $&level
  let level = code1_levels[k]
  alter @ecode1[gain] = $&level
  let level = code0_levels[k]
  alter @ecode0[gain] = $&level
  let level = track_levels[k]
  alter @etrack_a[gain] = $&level
  alter @eclear[gain] = $&level
  dc vsig 0.45 1.25 0.005

  * drop across each switch over the forced current, the worse side of each pair
  let top_a = larger(v(xdut.xbank_a.top_p), v(xdut.xbank_a.top_n)) - v(signal)
  let top_b = larger(v(xdut.xbank_b.top_p), v(xdut.xbank_b.top_n)) - v(signal)
  let cf_a = larger(v(xdut.xbank_a.cf_bottom_p), v(xdut.xbank_a.cf_bottom_n)) - v(signal)
  let cf_b = larger(v(xdut.xbank_b.cf_bottom_p), v(xdut.xbank_b.cf_bottom_n)) - v(signal)
  let cs_a = larger(v(xdut.xbank_a.cs_bottom_p), v(xdut.xbank_a.cs_bottom_n)) - v(signal)
  let cs_b = larger(v(xdut.xbank_b.cs_bottom_p), v(xdut.xbank_b.cs_bottom_n)) - v(signal)

  * the dac switches of the amplifying bank, each side against the level its code selects
  let high = code1_levels[k]
  let mid = code0_levels[k]
  let low = (1 - high) * (1 - mid)
  let ref_p = high*v(vrefp) + mid*v(vcm) + low*v(vrefn)
  let ref_n = high*v(vrefn) + mid*v(vcm) + low*v(vrefp)
  let dac_a = larger(v(xdut.xbank_a.cs_bottom_p) - ref_p, v(xdut.xbank_a.cs_bottom_n) - ref_n)
  let dac_b = larger(v(xdut.xbank_b.cs_bottom_p) - ref_p, v(xdut.xbank_b.cs_bottom_n) - ref_n)

  if track_levels[k] > 0.5
    let value = vecmax(larger(cs_a, cf_a))
    if value > $input_drop
      set input_drop = "$&value"
    end
  else
    if select_a_levels[k] > 0.5
      let value = vecmax(larger(larger(top_a, cf_a), larger(cs_b, cf_b)))
      let dac_value = vecmax(dac_a)
    else
      let value = vecmax(larger(larger(top_b, cf_b), larger(cs_a, cf_a)))
      let dac_value = vecmax(dac_b)
    end
    if value > $loop_drop
      set loop_drop = "$&value"
    end
    if dac_value > $dac_drop
      set dac_drop = "$&dac_value"
    end
  end
  let k = k + 1
end

let loop_ohm = $loop_drop / 10u
let dac_ohm = $dac_drop / 10u
let input_ohm = $input_drop / 10u
print loop_ohm
print dac_ohm
print input_ohm
.endc

.end
