noise: input-referred noise of the converter from .noise of the mdac plus kT/C
* Four sampled terms, each from the network that is open when its sample is taken:
* 1. the input sample on bank A, kT/C of Cs + Cf per side (both plates switch together);
* 2. each step's output as the sampling bank freezes it at the fall of phi2e: .noise of
*    the voltage across bank B in the amplify network (OTA, both banks' switches, the
*    comparators as load), integrated over all frequencies;
* 3. the reset sample: when phi1 ends, the OTA input net keeps its reset noise charge,
*    which joins the summing node in the next amplify phase and appears at the step
*    output as v_reset * C_in / Cf. v_reset is .noise of the OTA input net in the reset
*    network and C_in that net's capacitance from an ac run of the same network;
* 4. the stored offset: the ota stores its offset on the gates of its auxiliary pair in
*    the phi2 halves of the clear cycles, so one noise sample is held through all nine
*    steps of a conversion. It is .noise of the differential aux gate voltage in that
*    storage network, times the gain from the aux gates to the sampled step output from
*    an ac run of the amplify network, and it adds up coherently over the steps.
.include ../spice/mdac.spice
.options sparse

vsupply vdd 0 {vdd}
vcmsrc vcm_src 0 {vcm}
rcm vcm_src vcm 20
ccm vcm 0 100p
vrefp_source refp_source 0 {vcm+vref/2}
rrefp refp_source vrefp 20
crefp vrefp 0 100p
vrefn_source refn_source 0 {vcm-vref/2}
rrefn refn_source vrefn 20
crefn vrefn 0 100p

* phases at 6 MHz: phi2 first, phi2e falls 4 ns before phi2, then phi1
.param period=166.667n edge=1n
* twelve cycles of clear after power-up let the cmfb settle, so the offset is stored at
* the settled common mode; the conversion starts after them
.param lead={12*period}
vphi2 phi2_src 0 pulse(0 {vdd} 2.5n {edge} {edge} 78n {period})
vphi2b phi2b_src 0 pulse({vdd} 0 2.5n {edge} {edge} 78n {period})
vphi2e phi2e_src 0 pulse(0 {vdd} 2.5n {edge} {edge} 74n {period})
vphi2eb phi2eb_src 0 pulse({vdd} 0 2.5n {edge} {edge} 74n {period})
vphi1 phi1_src 0 pulse(0 {vdd} 85.3n {edge} {edge} 78n {period})
vphi1b phi1b_src 0 pulse({vdd} 0 85.3n {edge} {edge} 78n {period})
rphi2 phi2_src phi2 100
rphi2b phi2b_src phi2_b 100
rphi2e phi2e_src phi2e 100
rphi2eb phi2eb_src phi2e_b 100
rphi1 phi1_src phi1 100
rphi1b phi1b_src phi1_b 100

* logic levels as the converter runs them: bank A tracks and everything is cleared in
* cycles 0 and 1, then the banks take turns with code 01 (steps 1 to 9), so bank A
* amplifies in cycle 10 while bank B samples; the levels change 0.5 ns into each cycle
vselect_a select_a 0 pulse(0 {vdd} {lead+2*period+0.5n} 0.3n 0.3n {period-0.3n} {2*period})
vselect_b select_b 0 pulse(0 {vdd} {lead+3*period+0.5n} 0.3n 0.3n {period-0.3n} {2*period})
vtrack_a track_a 0 pulse({vdd} 0 {lead+2*period+0.5n} 0.3n 0.3n 1 2)
vclear clear 0 pulse({vdd} 0 {lead+2*period+0.5n} 0.3n 0.3n 1 2)
vcode1 code1 0 0
vcode0 code0 0 {vdd}
vinp inp 0 {vcm}
vinn inn 0 {vcm}

xcore inp inn outp outn vrefp vrefn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b
+ track_a select_a select_b clear code1 code0 vdd 0 mdac

* both comparators load the ota outputs, idle with cmp low
vcmp cmp 0 0
vlook look_input 0 0
xladder vrefp vrefn tap_hi tap_lo 0 ladder
xcmp_high inp inn outp outn look_input tap_hi tap_lo cmp cmp_high vdd 0 comparator
xcmp_low inp inn outp outn look_input tap_lo tap_hi cmp cmp_low vdd 0 comparator

* noiseless probes: the differential voltage across bank B's capacitors, the
* differential ota input, and the bench temperature
bsample sample 0 v = (v(outp) - v(xcore.xbank_b.top_p)) - (v(outn) - v(xcore.xbank_b.top_n))
bdiffin diffin 0 v = v(xcore.ota_inp) - v(xcore.ota_inn)
bdiffaux diffaux 0 v = v(xcore.xamp.aux_p) - v(xcore.xamp.aux_n)
btemp celsius 0 v = temper
* the source that .noise needs for its gain; the output noise does not depend on it
vnoise_ref noise_ref 0 dc 0 ac 1
rnoise_ref noise_ref 0 1k noisy=0

* ac current into the ota inputs, for the capacitance of their net
iinjp 0 xcore.ota_inp dc 0 ac 0
iinjn 0 xcore.ota_inn dc 0 ac 0

* bench-only holds of the nets that only capacitors and open switches reach,
* open (1e15) in the transient, set to the settled values for the small-signal runs
vh1 h1 0 {vcm}
vh2 h2 0 {vcm}
vh3 h3 0 0.7
vh4 h4 0 {vcm}
vh5 h5 0 {vcm}
vh6 h6 0 {vcm}
vh7 h7 0 {vcm}
vh8 h8 0 {vcm}
vh9 h9 0 {vcm}
vh10 h10 0 {vcm} ac 0
vh11 h11 0 {vcm} ac 0
* the ota inputs are held in the amplify network by a dc-only servo that keeps the
* differential output where the transient left it (the loop is closed only through
* capacitors, so fixed input voltages would rail the output on the ota's own gain)
vdm_target dm_target 0 0
bservo_p servo_p 0 v = v(h1) - 5*((v(outp) - v(outn)) - v(dm_target))
bservo_n servo_n 0 v = v(h2) + 5*((v(outp) - v(outn)) - v(dm_target))
lservo_p servo_p servo_pl 1e9
lservo_n servo_n servo_nl 1e9
rh1 xcore.ota_inp servo_pl 1e15 noisy=0
rh2 xcore.ota_inn servo_nl 1e15 noisy=0
* the cmfb node is held by a dc-only servo (a 1 GH choke from a noiseless source) that keeps
* the output common mode where the transient left it: a held voltage alone would need
* sub-millivolt accuracy, since the cmfb gate reaches the outputs with a gain of hundreds
vcm_target cm_target 0 {vcm}
bservo servo 0 v = v(h3) + 10*((v(outp) + v(outn))/2 - v(cm_target))
lservo servo servo_l 1e9
rh3 xcore.xamp.cmfb servo_l 1e15 noisy=0
rh4 xcore.xbank_a.top_p h4 1e15 noisy=0
rh5 xcore.xbank_a.top_n h5 1e15 noisy=0
rh6 xcore.xbank_a.cf_bottom_p h6 1e15 noisy=0
rh7 xcore.xbank_a.cf_bottom_n h7 1e15 noisy=0
rh8 xcore.xbank_b.top_p h8 1e15 noisy=0
rh9 xcore.xbank_b.top_n h9 1e15 noisy=0
rh10 xcore.xamp.aux_p h10 1e15 noisy=0
rh11 xcore.xamp.aux_n h11 1e15 noisy=0

.control
let period = 166.667e-9
let t_end = 22 * period + 74e-9
let t_amp = 22 * period + 72e-9
let t_rst = 22 * period - 2e-9
let t_store = 13 * period + 72e-9
save v(vdd) v(outp) v(outn) v(vcm) v(celsius) v(xcore.ota_inp) v(xcore.ota_inn) v(xcore.xamp.cmfb)
+ v(xcore.xbank_a.top_p) v(xcore.xbank_a.top_n) v(xcore.xbank_a.cf_bottom_p) v(xcore.xbank_a.cf_bottom_n)
+ v(xcore.xbank_b.top_p) v(xcore.xbank_b.top_n) v(xcore.xamp.aux_p) v(xcore.xamp.aux_n)
tran 0.5n $&t_end
meas tran vcm_v find v(vcm) at=$&t_end
let out_cm = (v(outp) + v(outn))/2
meas tran amp_out_cm find out_cm at=$&t_amp
meas tran rst_out_cm find out_cm at=$&t_rst
set amp_out_cm = "$&amp_out_cm"
let out_dm = v(outp) - v(outn)
meas tran amp_out_dm find out_dm at=$&t_amp
set amp_out_dm = "$&amp_out_dm"
set rst_out_cm = "$&rst_out_cm"
meas tran celsius find v(celsius) at=$&t_end
meas tran vdd_meas find v(vdd) at=$&t_end
set vdd_v = "$&vdd_meas"
* the settled values of the held nets, in the amplify phase and at the end of the reset
meas tran amp_h1 find v(xcore.ota_inp) at=$&t_amp
set amp_h1 = "$&amp_h1"
meas tran amp_h2 find v(xcore.ota_inn) at=$&t_amp
set amp_h2 = "$&amp_h2"
meas tran amp_h3 find v(xcore.xamp.cmfb) at=$&t_amp
meas tran amp_h10 find v(xcore.xamp.aux_p) at=$&t_amp
set amp_h10 = "$&amp_h10"
meas tran amp_h11 find v(xcore.xamp.aux_n) at=$&t_amp
set amp_h11 = "$&amp_h11"
meas tran rst_h3 find v(xcore.xamp.cmfb) at=$&t_rst
meas tran store_h3 find v(xcore.xamp.cmfb) at=$&t_store
set store_h3 = "$&store_h3"
meas tran store_out_cm find out_cm at=$&t_store
set store_out_cm = "$&store_out_cm"
meas tran rst_h10 find v(xcore.xamp.aux_p) at=$&t_rst
set rst_h10 = "$&rst_h10"
meas tran rst_h11 find v(xcore.xamp.aux_n) at=$&t_rst
set rst_h11 = "$&rst_h11"
set amp_h3 = "$&amp_h3"
set rst_h3 = "$&rst_h3"
meas tran rst_h4 find v(xcore.xbank_a.top_p) at=$&t_rst
set rst_h4 = "$&rst_h4"
meas tran rst_h5 find v(xcore.xbank_a.top_n) at=$&t_rst
set rst_h5 = "$&rst_h5"
meas tran rst_h6 find v(xcore.xbank_a.cf_bottom_p) at=$&t_rst
set rst_h6 = "$&rst_h6"
meas tran rst_h7 find v(xcore.xbank_a.cf_bottom_n) at=$&t_rst
set rst_h7 = "$&rst_h7"
meas tran rst_h8 find v(xcore.xbank_b.top_p) at=$&t_rst
set rst_h8 = "$&rst_h8"
meas tran rst_h9 find v(xcore.xbank_b.top_n) at=$&t_rst
set rst_h9 = "$&rst_h9"
let kt = 1.380649e-23 * (celsius + 273.15)
* values that later plots need travel as variables
set vcm_s = "$&vcm_v"
set celsius_s = "$&celsius"
set kt_s = "$&kt"

* the small-signal runs keep all their vectors
delete all

* amplify network: phi2 and phi2e high, phi1 low; bank A amplifies, bank B samples
alter @vphi1[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vphi1b[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vphi2[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vphi2b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vphi2e[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vphi2eb[pulse] = [ 0 0 0 1n 1n 1u 2u ]
* the ota inputs and the cmfb node are held, and bank A reaches them through its closed
* switches; bank B's tops sit on vcm through phi2e
alter vh1 dc = $amp_h1
alter vh2 dc = $amp_h2
alter vh3 dc = $amp_h3
alter vcm_target dc = $amp_out_cm
alter vdm_target dc = $amp_out_dm
alter @vselect_a[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vselect_b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vtrack_a[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vclear[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter vh10 dc = $amp_h10
alter vh11 dc = $amp_h11
alter rh1 = 1
alter rh2 = 1
alter rh3 = 1
alter rh10 = 1
alter rh11 = 1
op
let amp_cm_error = abs((v(outp) + v(outn))/2 - $vcm_s)
let held_error = abs((v(outp) + v(outn))/2 - $amp_out_cm)
echo "amplify network: output common mode held within $&held_error V of the transient"
set amp_cm_error_s = "$&amp_cm_error"
noise v(sample) vnoise_ref dec 20 1k 20g
let step_noise = onoise_total
set step_noise_s = "$&step_noise"
* gain from the held aux gates to the sampled output
alter @vh10[acmag] = 0.5
alter @vh11[acmag] = 0.5
alter @vh11[acphase] = 180
ac lin 1 100k 100k
let aux_gain = mag(v(sample))
set aux_gain_s = "$&aux_gain"
alter @vh10[acmag] = 0
alter @vh11[acmag] = 0

* reset network: phi1 high, phi2 and phi2e low; bank A's nets are held at their values
alter @vphi1[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vphi1b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vphi2[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vphi2b[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vphi2e[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vphi2eb[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter rh1 = 1e15
alter rh2 = 1e15
alter vh10 dc = $rst_h10
alter vh11 dc = $rst_h11
alter rh10 = 1e9
alter rh11 = 1e9
alter vh3 dc = $rst_h3
alter vcm_target dc = $rst_out_cm
alter vh4 dc = $rst_h4
alter vh5 dc = $rst_h5
alter vh6 dc = $rst_h6
alter vh7 dc = $rst_h7
alter vh8 dc = $rst_h8
alter vh9 dc = $rst_h9
alter rh4 = 1e9
alter rh5 = 1e9
alter rh6 = 1e9
alter rh7 = 1e9
alter rh8 = 1e9
alter rh9 = 1e9
op
let rst_cm_error = abs((v(outp) + v(outn))/2 - $vcm_s)
let held_error = abs((v(outp) + v(outn))/2 - $rst_out_cm)
echo "reset network: output common mode held within $&held_error V of the transient"
set rst_cm_error_s = "$&rst_cm_error"
noise v(diffin) vnoise_ref dec 20 1k 20g
let reset_noise = onoise_total
set reset_noise_s = "$&reset_noise"
* capacitance of one side of the ota input net: Y = 1/v_diff for plus and minus 0.5 A
alter iinjp ac = 0.5
alter iinjn ac = -0.5
ac lin 1 10meg 10meg
let c_in = imag(1/(v(xcore.ota_inp) - v(xcore.ota_inn))) / (2*pi*10e6)
let c_in_ff = 1e15 * c_in
set c_in_s = "$&c_in"
alter iinjp ac = 0
alter iinjn ac = 0

* storage network, as in cycle 1: phi2, phi2e and clear high, bank A tracking the input,
* bank B cleared to vcm, no bank on the ota; the ota inputs sit on their clamps
alter @vphi1[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vphi1b[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vphi2[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vphi2b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vphi2e[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vphi2eb[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vselect_a[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vtrack_a[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter @vclear[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
alter rh4 = 1e15
alter rh5 = 1e15
alter rh6 = 1e15
alter rh7 = 1e15
alter rh8 = 1e15
alter rh9 = 1e15
alter rh10 = 1e15
alter rh11 = 1e15
alter vh3 dc = $store_h3
alter vcm_target dc = $store_out_cm
op
let store_cm_error = abs((v(outp) + v(outn))/2 - $vcm_s)
let held_error = abs((v(outp) + v(outn))/2 - $store_out_cm)
echo "storage network: output common mode held within $&held_error V of the transient"
set store_cm_error_s = "$&store_cm_error"
noise v(diffaux) vnoise_ref dec 20 1k 20g
let storage_noise = onoise_total
set storage_noise_s = "$&storage_noise"

let c_in = $c_in_s
let c_in_ff = 1e15 * c_in
let celsius = $celsius_s
let kt = $kt_s
let step_noise = $step_noise_s
let reset_noise = $reset_noise_s
let storage_noise = $storage_noise_s
let aux_gain = $aux_gain_s
let amp_cm_error = $amp_cm_error_s
let rst_cm_error = $rst_cm_error_s
let store_cm_error = $store_cm_error_s
let cf = 0.5e-12
let cs_total = 1e-12

* sum over the steps: input sample, then each step's sampled output and reset charge,
* and the stored offset, which is the same in every step of a conversion
let input_sample = sqrt(2*kt/cs_total)
let step_uv = 1e6 * step_noise
let reset_at_ota_uv = 1e6 * reset_noise
let reset_at_output_uv = reset_at_ota_uv * c_in / cf
let storage_uv = 1e6 * storage_noise
let storage_at_output_uv = storage_uv * aux_gain
let steps_var = 0
let storage_sum = 0
let j = 1
while j <= 8
  let steps_var = steps_var + (step_noise^2 + (reset_noise * c_in/cf)^2) / 4^j
  let storage_sum = storage_sum + storage_noise * aux_gain / 2^j
  let j = j + 1
end
let steps_var = steps_var + storage_sum^2
let input_sample_uv = 1e6 * input_sample
let steps_uv = 1e6 * sqrt(steps_var)
let total_uv = 1e6 * sqrt(input_sample^2 + steps_var)
let amp_cm_error_mv = 1000 * amp_cm_error
let rst_cm_error_mv = 1000 * rst_cm_error
let store_cm_error_mv = 1000 * store_cm_error
print celsius amp_cm_error_mv rst_cm_error_mv store_cm_error_mv
print input_sample_uv step_uv reset_at_ota_uv c_in_ff reset_at_output_uv
print storage_uv aux_gain storage_at_output_uv steps_uv
* no figure unless every held operating point sits within 20 mV of vcm
if amp_cm_error < 0.02
  if rst_cm_error < 0.02
    if store_cm_error < 0.02
      let input_noise_uv = total_uv
      print input_noise_uv
    end
  end
end
.endc
.end
