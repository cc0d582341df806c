offset: mdac output offset with a zero input, three steps with code 01
.include ../spice/mdac.spice
.options klu

.param tclk=166.667n warmup=12
.param tzero={(warmup+0.5)*tclk}

vsupply vdd 0 {vdd}
vrefp_source refp_source 0 {vcm+vref/2}
rrefp refp_source vrefp 20
crefp vrefp 0 100p
vrefn_source refn_source 0 {vcm-vref/2}
rrefn refn_source vrefn 20
crefn vrefn 0 100p
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 20
ccm vcm 0 100p

* zero differential input through 50 ohm per side
vin_source in_source 0 {vcm}
rinp in_source inp 50
rinn in_source inn 50
cinp inp 0 200f
cinn inn 0 200f

* 6 MHz clk through 50 ohm; cycle k starts at its falling edge, tzero + k*tclk
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclock clock_source clk 50
cclock clk 0 50f
xclock clk phi1 phi1_b phi2 phi2_b phi2e phi2e_b cmp vdd 0 clockgen

* logic levels 0.5 ns after each falling clk edge, 0.3 ns edges through 100 ohm
* clear and track_a through the warm-up and cycles 0 and 1, then steps 1 to 3
* on banks a, b, a with code 01
.param tl={tzero+0.5n} te=0.3n
vtrack track_source 0 pwl(0 {vdd} {tl+2*tclk} {vdd} {tl+2*tclk+te} 0)
vclear clear_source 0 pwl(0 {vdd} {tl+2*tclk} {vdd} {tl+2*tclk+te} 0)
vlook look_source 0 pwl(0 {vdd} {tl+2*tclk} {vdd} {tl+2*tclk+te} 0)
vselect_a select_a_source 0 pwl(0 0 {tl+2*tclk} 0 {tl+2*tclk+te} {vdd}
+ {tl+3*tclk} {vdd} {tl+3*tclk+te} 0 {tl+4*tclk} 0 {tl+4*tclk+te} {vdd})
vselect_b select_b_source 0 pwl(0 0 {tl+3*tclk} 0 {tl+3*tclk+te} {vdd}
+ {tl+4*tclk} {vdd} {tl+4*tclk+te} 0)
vcode1 code1_source 0 0
vcode0 code0_source 0 {vdd}
rtrack track_source track_a 100
rclear clear_source clear 100
rlook look_source look_input 100
rselect_a select_a_source select_a 100
rselect_b select_b_source select_b 100
rcode1 code1_source code1 100
rcode0 code0_source code0 100

xcore inp inn outp outn vrefp vrefn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b
+ track_a select_a select_b clear code1 code0 vdd 0 mdac

* both comparators on the residue, as in the converter
xladder vrefp vrefn tap_hi tap_lo 0 ladder
xcmp_high inp inn outp outn look_input tap_hi tap_lo cmp cmp_high vdd 0 comparator
xcmp_low inp inn outp outn look_input tap_lo tap_hi cmp cmp_low vdd 0 comparator

.control
let tclk = 166.667e-9
let tzero = 12.5*tclk
let t_end = tzero + 5*tclk
save v(outp) v(outn) v(phi2e) v(vdd) v(refp_source) v(refn_source)
tran 0.5n $&t_end
meas tran supply find v(vdd) at=10n
let reference = v(refp_source) - v(refn_source)
meas tran vref_v find reference at=10n
let half = supply/2
let out_diff = v(outp) - v(outn)

* each step's output as the sampling bank freezes it, read 1 ns ahead of the phi2e
* crossing so that no time step across the comparators' kick is interpolated
let step = 1
while step <= 3
  let t_from = tzero + (step + 1)*tclk
  meas tran freeze when v(phi2e)=$&half fall=1 td=$&t_from
  let t_read = freeze - 1e-9
  meas tran out find out_diff at=$&t_read
  let out_mv = 1000*out
  echo "step $&step output $&out_mv mV"
  if step = 3
    let lsb = vref_v/512
    let offset_lsb = out/8/lsb
  end
  let step = step + 1
end
print offset_lsb
.endc
.end
