startup: output common mode of the mdac's ota 5 us after a supply ramp from zero
.include ../spice/mdac.spice

* supply, common mode and references ramp together from zero in the transient, the op
* takes the dc values
.param ramp=1u
vsupply vdd 0 dc {vdd} pulse(0 {vdd} 0 {ramp} {ramp} 1 2)
vcmsrc vcm_src 0 dc {vcm} pulse(0 {vcm} 0 {ramp} {ramp} 1 2)
rcm vcm_src vcm 20
ccm vcm 0 100p
vrefp_source refp_source 0 dc {vcm+vref/2} pulse(0 {vcm+vref/2} 0 {ramp} {ramp} 1 2)
rrefp refp_source vrefp 20
crefp vrefp 0 100p
vrefn_source refn_source 0 dc {vcm-vref/2} pulse(0 {vcm-vref/2} 0 {ramp} {ramp} 1 2)
rrefn refn_source vrefn 20
crefn vrefn 0 100p

* 6 MHz clk, low half first so a phi2 half ends just after 4.92 us
.param period=166.667n edge=1n
vclk clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 100
* clear as the logic runs it, high in cycles 11, 0 and 1 of every conversion
vclear clear_src 0 pulse({vdd} 0 {2*period+0.5n} 0.3n 0.3n {9*period-0.3n} {12*period})
rclear clear_src clear 100

xclock clk phi1 phi1_b phi2 phi2_b phi2e phi2e_b cmp vdd 0 clockgen
ccmp cmp 0 20f

* no bank selected and bank A not tracking, code 01: the ota sees the banks' open
* switches, and both banks are cleared to vcm while clear is high
xdut vcm vcm outp outn vrefp vrefn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b
+ 0 0 0 clear 0 vdd vdd 0 mdac

* comparators and wiring
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* bench-only hold of the cmfb node for the reference operating point, open in the transient
rholdc xdut.xamp.cmfb xdut.xamp.bias_cm 1e7 noisy=0

.control
* reference bias levels from a normal operating point at full supply: the gate of the
* nmos mirrors (tail and sinks) and the source-gate voltage of the pmos mirrors
op
let bias_n_ref = v(xdut.xamp.bias_n)
let bias_p_ref = v(vdd) - v(xdut.xamp.bias_p)
set bias_n_ref = "$&bias_n_ref"
set bias_p_ref = "$&bias_p_ref"
set vcm_v = "$&v(vcm)"
echo "reference bias: nmos gate $bias_n_ref V, pmos source-gate $bias_p_ref V"

* supply ramp with every node at zero
alter rholdc = 1e15
save v(outp) v(outn) v(vcm) v(phi2) v(vdd) v(xdut.xamp.bias_n) v(xdut.xamp.bias_p)
tran 1n 5u uic

* read at the end of the last phi2 half before 5 us, where the reset does not clamp the outputs
let half = $vcm_v
meas tran phi2_end when v(phi2)=half fall=last from=4.5u
let t_read = phi2_end - 2n
let out_cm = (v(outp) + v(outn)) / 2
let bias_p_vsg = v(vdd) - v(xdut.xamp.bias_p)
meas tran cm_read find out_cm at=$&t_read
meas tran vcm_read find v(vcm) at=$&t_read
meas tran bias_n_read find v(xdut.xamp.bias_n) at=$&t_read
meas tran bias_p_read find bias_p_vsg at=$&t_read
let bias_n_dev = abs(bias_n_read - $bias_n_ref)
let bias_p_dev = abs(bias_p_read - $bias_p_ref)
let cm_error = 1000 * abs(cm_read - vcm_read)
echo "bias deviation from the reference: nmos gate $&bias_n_dev V, pmos source-gate $&bias_p_dev V"

* no figure unless both mirror gates sit within 20 mV of the reference (a tenth to a
* quarter of the mirror current), so a core stuck at zero current cannot pass
if bias_n_dev < 0.02
  if bias_p_dev < 0.02
    echo "cm_error_mv = $&cm_error"
  end
end
.endc
.end
