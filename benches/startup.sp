startup: ota output common mode 5 us after a supply ramp from zero

* supply and common mode ramp together from zero in the transient, the op takes the dc values
.param ramp=1u
vsupply vdd 0 dc {vdd} pulse(0 {vdd} 0 {ramp} {ramp} 1 2)
vcmsrc vcm_src 0 dc {vcm} pulse(0 {vcm} 0 {ramp} {ramp} 1 2)
rcm vcm_src vcm 20
ccm vcm 0 100p

* 6 MHz clk, low half first so a phi2 half ends just after 4.92 us
.param period=166.667n edge=1n
vclk clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclk clk_src clk 100
* clear as the logic runs it, high in cycles 11, 0 and 1 of every conversion
vclear clear_src 0 pulse({vdd} 0 {2*period+0.5n} 0.3n 0.3n {9*period-0.3n} {12*period})
rclear clear_src clear 100

xclock clk phi1 phi1_b phi2 phi2_b phi2e phi2e_b cmp vdd 0 clockgen
* comparator clock and early phase loads
cphi2e phi2e 0 20f
cphi2eb phi2e_b 0 20f
ccmp cmp 0 20f

* ota with no bank, comparators and wiring on the outputs
xdut inp inn outp outn vcm phi1 phi1_b phi2 phi2_b clear vdd 0 ota
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* bench-only hold of the cmfb node for the reference operating point, open in the transient
rholdc xdut.cmfb xdut.bias_cm 1e7 noisy=0

.control
* reference currents from a normal operating point at full supply
op
let tail_ref = @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id]
let pcasc_ref = @m.xdut.xmpcp.msky130_fd_pr__pfet_01v8_lvt[id]
let ncasc_ref = @m.xdut.xmncp.msky130_fd_pr__nfet_01v8[id]
set tail_ref = "$&tail_ref"
set pcasc_ref = "$&pcasc_ref"
set ncasc_ref = "$&ncasc_ref"
set vcm_v = "$&v(vcm)"
echo "reference currents: tail $tail_ref, pmos cascode $pcasc_ref, nmos cascode $ncasc_ref A"

* supply ramp with every node at zero
alter rholdc = 1e15
save v(outp) v(outn) v(vcm) v(phi2) v(vdd) @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmpcp.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xmncp.msky130_fd_pr__nfet_01v8[id]
tran 1n 5u uic

* read at the end of the last phi2 half before 5 us, where the reset does not clamp the outputs
let half = $vcm_v
meas tran phi2_end when v(phi2)=half fall=last from=4.5u
let t_read = phi2_end - 2n
let out_cm = (v(outp) + v(outn)) / 2
meas tran cm_read find out_cm at=$&t_read
meas tran vcm_read find v(vcm) at=$&t_read
meas tran tail_read find @m.xdut.xmtail.msky130_fd_pr__nfet_01v8[id] at=$&t_read
meas tran pcasc_read find @m.xdut.xmpcp.msky130_fd_pr__pfet_01v8_lvt[id] at=$&t_read
meas tran ncasc_read find @m.xdut.xmncp.msky130_fd_pr__nfet_01v8[id] at=$&t_read
let tail_dev = abs(tail_read / $tail_ref - 1)
let pcasc_dev = abs(pcasc_read / $pcasc_ref - 1)
let ncasc_dev = abs(ncasc_read / $ncasc_ref - 1)
let cm_error = 1000 * abs(cm_read - vcm_read)
echo "current deviation from the reference: tail $&tail_dev, pmos cascode $&pcasc_dev, nmos cascode $&ncasc_dev"

* no figure unless the bias has started, so a core stuck at zero current cannot pass
if tail_dev < 0.2
  if pcasc_dev < 0.2
    if ncasc_dev < 0.2
      echo "cm_error_mv = $&cm_error"
    end
  end
end
.endc
.end
