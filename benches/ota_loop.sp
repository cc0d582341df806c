ota_loop: dm and cm loop gain of the mdac's ota in the amplify, reset and storage networks
.include ../spice/mdac.spice
* the sparse solver: with KLU the first time steps of the transient fail on the extracted core
.options sparse

* supplies, common mode and references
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
vinp inp 0 {vcm}
vinn inn 0 {vcm}

* phases, 6 MHz with a two-phase non-overlap; phi2e falls 4 ns ahead of phi2
.param period=166.667n edge=1n
vphi1 phi1_src 0 pulse(0 {vdd} 85.3n {edge} {edge} 80n {period})
vphi1b phi1b_src 0 pulse({vdd} 0 85.3n {edge} {edge} 80n {period})
vphi2 phi2_src 0 pulse(0 {vdd} 2.5n {edge} {edge} 80n {period})
vphi2b phi2b_src 0 pulse({vdd} 0 2.5n {edge} {edge} 80n {period})
vphi2e phi2e_src 0 pulse(0 {vdd} 2.5n {edge} {edge} 76n {period})
vphi2eb phi2eb_src 0 pulse({vdd} 0 2.5n {edge} {edge} 76n {period})
rphi1 phi1_src phi1 100
rphi1b phi1b_src phi1_b 100
rphi2 phi2_src phi2 100
rphi2b phi2b_src phi2_b 100
rphi2e phi2e_src phi2e 100
rphi2eb phi2eb_src phi2e_b 100

* logic levels 0.5 ns into each cycle: clear and track_a high for the first sixteen
* cycles, so the cmfb settles and the ota stores its offset at the settled common mode,
* then the banks take turns with code 01 and bank A amplifies in the last cycle
.param lead={16*period}
vclear clear_src 0 pulse({vdd} 0 {lead+0.5n} 0.3n 0.3n 1 2)
vtrack_a track_src 0 pulse({vdd} 0 {lead+0.5n} 0.3n 0.3n 1 2)
vselect_a select_a_src 0 pulse(0 {vdd} {lead+period+0.5n} 0.3n 0.3n {period-0.3n} {2*period})
vselect_b select_b_src 0 pulse(0 {vdd} {lead+0.5n} 0.3n 0.3n {period-0.3n} {2*period})
rclear clear_src clear 100
rtrack_a track_src track_a 100
rselect_a select_a_src select_a 100
rselect_b select_b_src select_b 100
vcode1 code1 0 0
vcode0 code0 0 {vdd}

xdut inp inn outp outn vrefp vrefn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b
+ track_a select_a select_b clear code1 code0 vdd 0 mdac

* comparators and wiring; the sampling bank loads the outputs through its own switches
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* loop break: Blackman's impedance method at the capacitive nodes
* ac-shorted outputs give the open-loop impedance, so T = Z_open / Z_closed - 1
cshortp outp vcm 1e-18
cshortn outn vcm 1e-18
iinjp 0 xdut.ota_inp dc 0 ac 0.5
iinjn 0 xdut.ota_inn dc 0 ac -0.5
* in the storage network the differential loop runs through the auxiliary pair, broken
* at its gates
iauxp 0 xdut.xamp.aux_p dc 0 ac 0
iauxn 0 xdut.xamp.aux_n dc 0 ac 0
* the dead network of that loop cancels the aux pair's gm with an equal and opposite
* transconductance; it sees only the ac part of the gate voltages, so it leaves the
* operating point alone
eauxp auxp_buf 0 xdut.xamp.aux_p xdut.xamp.aux_tail 1
eauxn auxn_buf 0 xdut.xamp.aux_n xdut.xamp.aux_tail 1
cauxp auxp_buf auxp_ac 1
cauxn auxn_buf auxn_ac 1
rauxp auxp_ac 0 1 noisy=0
rauxn auxn_ac 0 1 noisy=0
gkillp xdut.xamp.aux_tail xdut.xamp.fold_n auxp_ac 0 0
gkilln xdut.xamp.aux_tail xdut.xamp.fold_p auxn_ac 0 0
iinjc 0 xdut.xamp.cmfb dc 0 ac 1
* ac shorts of the fold nodes, closed only to read the aux pair's gm from the current
* that its drains take
cfoldp xdut.xamp.fold_p foldp_ac 1e-18
cfoldn xdut.xamp.fold_n foldn_ac 1e-18
vfoldp foldp_ac 0 0
vfoldn foldn_ac 0 0

* bench-only holds of the nodes that only capacitors and open switches reach
* they stay open (1e15) through the transient and are set to the settled values for the ac runs
vholdp holdp 0 {vcm}
vholdn holdn 0 {vcm}
vholdc holdc 0 0.7
vholdap holdap 0 {vcm}
vholdan holdan 0 {vcm}
rholdap xdut.xamp.aux_p holdap 1e15 noisy=0
rholdan xdut.xamp.aux_n holdan 1e15 noisy=0

* the ota inputs are held by a dc-only servo that keeps the differential output where
* the transient left it, so a mismatched ota cannot rail on its own gain
vdm_target dm_target 0 0
bservo_p servo_p 0 v = v(holdp) - 5*((v(outp) - v(outn)) - v(dm_target))
bservo_n servo_n 0 v = v(holdn) + 5*((v(outp) - v(outn)) - v(dm_target))
lservo_p servo_p servo_pl 1e9
lservo_n servo_n servo_nl 1e9
rholdp xdut.ota_inp servo_pl 1e15 noisy=0
rholdn xdut.ota_inn servo_nl 1e15 noisy=0

* the cmfb node is held by a dc-only servo (a 1 GH choke from a noiseless source) that
* keeps the output common mode where the transient left it; a fixed voltage through a
* resistor lets gmin currents into the node, which the ota's gain of thousands from
* cmfb to the outputs turns into a false common-mode error
vcm_target cm_target 0 {vcm}
bservo servo 0 v = v(holdc) + 10*((v(outp) + v(outn))/2 - v(cm_target))
lservo servo servo_l 1e9
rholdc xdut.xamp.cmfb servo_l 1e15 noisy=0

.control
let period = 166.667e-9
let cycles = 24
let t_end = cycles * period
let t_amp = t_end - period + 76e-9
let t_rst = t_end - 2e-9

* settle the switched network with the phases running
save v(outp) v(outn) v(xdut.ota_inp) v(xdut.ota_inn) v(xdut.xamp.cmfb) v(xdut.xamp.aux_p)
+ v(xdut.xamp.aux_n) v(xdut.xamp.aux_tail) v(vcm) v(vdd) i(vfoldp) i(vfoldn)
tran 0.5n $&t_end
let out_cm = (v(outp) + v(outn)) / 2
meas tran vcm_v find v(vcm) at=$&t_end
meas tran vdd_v find v(vdd) at=$&t_end
meas tran amp_inp find v(xdut.ota_inp) at=$&t_amp
meas tran amp_inn find v(xdut.ota_inn) at=$&t_amp
meas tran amp_cmfb find v(xdut.xamp.cmfb) at=$&t_amp
meas tran amp_cm find out_cm at=$&t_amp
let out_dm = v(outp) - v(outn)
meas tran amp_dm find out_dm at=$&t_amp
meas tran amp_auxp find v(xdut.xamp.aux_p) at=$&t_amp
meas tran amp_auxn find v(xdut.xamp.aux_n) at=$&t_amp
meas tran rst_cmfb find v(xdut.xamp.cmfb) at=$&t_rst
meas tran rst_cm find out_cm at=$&t_rst
set amp_cm = "$&amp_cm"
set amp_dm = "$&amp_dm"
set amp_auxp = "$&amp_auxp"
set amp_auxn = "$&amp_auxn"
set rst_cm = "$&rst_cm"
set vcm_v = "$&vcm_v"
set vdd_v = "$&vdd_v"
set amp_inp = "$&amp_inp"
set amp_inn = "$&amp_inn"
set amp_cmfb = "$&amp_cmfb"
set rst_cmfb = "$&rst_cmfb"
let amp_cm_tran_error = abs(amp_cm - vcm_v)
echo "settled output common-mode error in the transient: $&amp_cm_tran_error V"

* an output common mode that the transient left more than 20 mV from vcm gives no figure,
* and the held analyses are not run
if amp_cm_tran_error < 0.02

  * hold paths for the ac runs; the aux gates sit on their storage capacitors in the
  * amplify network, so their hold is weak
  alter rholdp = 1
  alter rholdn = 1
  alter rholdc = 1
  alter rholdap = 1e7
  alter rholdan = 1e7

  * amplify network: phi2 and phi2e high, phi1 low, code 01; bank A amplifies through its
  * closed switches and bank B samples the outputs
  alter @vclear[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vtrack_a[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vselect_a[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vselect_b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vphi1[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vphi1b[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vphi2[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vphi2b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vphi2e[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vphi2eb[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter vholdp dc = $amp_inp
  alter vholdn dc = $amp_inn
  alter vholdc dc = $amp_cmfb
  alter vcm_target dc = $amp_cm
  alter vdm_target dc = $amp_dm
  alter vholdap dc = $amp_auxp
  alter vholdan dc = $amp_auxn
  op
  let cm_error = abs((v(outp) + v(outn)) / 2 - $vcm_v)
  set amp_cm_error = "$&cm_error"
  ac dec 20 1k 10g
  let zdm_closed = v(xdut.ota_inp) - v(xdut.ota_inn)
  let zcm_closed = v(xdut.xamp.cmfb)
  set closed = $curplot
  alter cshortp = 1
  alter cshortn = 1
  ac dec 20 1k 10g
  let tdm = (v(xdut.ota_inp) - v(xdut.ota_inn)) / {$closed}.zdm_closed - 1
  let tcm = v(xdut.xamp.cmfb) / {$closed}.zcm_closed - 1
  set amp_plot = $curplot
  alter cshortp = 1e-18
  alter cshortn = 1e-18

  * reset network: phi1 high, phi2 and phi2e low, so every bank switch is open and the
  * ota sees only their junctions; reset switches closed, cmfb refreshing
  alter @vphi1[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vphi1b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vphi2[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vphi2b[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vphi2e[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vphi2eb[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter rholdp = 1e15
  alter rholdn = 1e15
  alter vholdc dc = $rst_cmfb
  alter vcm_target dc = $rst_cm
  op
  let cm_error = abs((v(outp) + v(outn)) / 2 - $vcm_v)
  set rst_cm_error = "$&cm_error"
  ac dec 20 1k 10g
  let zdm_closed = v(xdut.ota_inp) - v(xdut.ota_inn)
  let zcm_closed = v(xdut.xamp.cmfb)
  set closed = $curplot
  alter cshortp = 1
  alter cshortn = 1
  ac dec 20 1k 10g
  let tdm = (v(xdut.ota_inp) - v(xdut.ota_inn)) / {$closed}.zdm_closed - 1
  let tcm = v(xdut.xamp.cmfb) / {$closed}.zcm_closed - 1
  set rst_plot = $curplot
  alter cshortp = 1e-18
  alter cshortn = 1e-18

  * storage network, as in cycle 1 of a conversion: phi2, phi2e, clear and track_a high,
  * no bank on the ota, the ota inputs on their clamps and the aux gates on the outputs
  alter @vphi1[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vphi1b[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vphi2[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vphi2b[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vphi2e[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vphi2eb[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vselect_a[pulse] = [ 0 0 0 1n 1n 1u 2u ]
  alter @vtrack_a[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter @vclear[pulse] = [ $vdd_v $vdd_v 0 1n 1n 1u 2u ]
  alter rholdap = 1e15
  alter rholdan = 1e15
  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @iauxp[acmag] = 0.5
  alter @iauxn[acmag] = -0.5
  alter vholdc dc = $amp_cmfb
  alter vcm_target dc = $amp_cm
  op
  let cm_error = abs((v(outp) + v(outn)) / 2 - $vcm_v)
  set store_cm_error = "$&cm_error"

  * gm of each aux device at 1 kHz: its drain current into an ac-shorted fold node over
  * its vgs, with the outputs shorted so that no other path reaches the fold nodes
  alter cfoldp = 1
  alter cfoldn = 1
  alter cshortp = 1
  alter cshortn = 1
  alter @iinjc[acmag] = 0
  ac lin 1 1k 1k
  let gm_auxp = -real(i(vfoldn)) / real(v(xdut.xamp.aux_p) - v(xdut.xamp.aux_tail))
  let gm_auxn = -real(i(vfoldp)) / real(v(xdut.xamp.aux_n) - v(xdut.xamp.aux_tail))
  set gm_auxp = "$&gm_auxp"
  set gm_auxn = "$&gm_auxn"
  echo "aux pair gm: $gm_auxp, $gm_auxn S"
  alter cfoldp = 1e-18
  alter cfoldn = 1e-18
  alter cshortp = 1e-18
  alter cshortn = 1e-18
  alter @iinjc[acmag] = 1

  ac dec 20 1k 10g
  let zdm_closed = v(xdut.xamp.aux_p) - v(xdut.xamp.aux_n)
  let zcm_closed = v(xdut.xamp.cmfb)
  set closed = $curplot
  alter @gkillp[gain] = $gm_auxp
  alter @gkilln[gain] = $gm_auxn
  ac dec 20 1k 10g
  let zdm_dead = v(xdut.xamp.aux_p) - v(xdut.xamp.aux_n)
  set dead = $curplot
  alter @gkillp[gain] = 0
  alter @gkilln[gain] = 0
  alter cshortp = 1
  alter cshortn = 1
  ac dec 20 1k 10g
  let tdm = {$dead}.zdm_dead / {$closed}.zdm_closed - 1
  let tcm = v(xdut.xamp.cmfb) / {$closed}.zcm_closed - 1
  set store_plot = $curplot

  * margins at the last unity crossing, because the holds pull T down again below about 10 kHz
  * a loop with no unity crossing in one network takes the other network's figure (999 marks it)
  * phase margin from a phase in (-180, 180] degrees
  define margin(ph) 180 + ph - 360*(ph gt 0)
  set dm_margin = 999
  set cm_margin = 999
  foreach net $amp_plot $rst_plot $store_plot
    setplot $net
    let tdm_mag = mag(tdm)
    let tcm_mag = mag(tcm)
    let tdm_ph = 180 / pi * ph(tdm)
    let tcm_ph = 180 / pi * ph(tcm)
    if vecmax(tdm_mag) > 1
      meas ac dm_f when tdm_mag=1 fall=last
      meas ac dm_ph find tdm_ph at=$&dm_f
      let pm = margin(dm_ph)
      if pm < $dm_margin
        set dm_margin = "$&pm"
      end
    else
      echo "$net: no dm unity crossing"
    end
    if vecmax(tcm_mag) > 1
      meas ac cm_f when tcm_mag=1 fall=last
      meas ac cm_ph find tcm_ph at=$&cm_f
      let pm = margin(cm_ph)
      if pm < $cm_margin
        set cm_margin = "$&pm"
      end
    else
      echo "$net: no cm unity crossing"
    end
  end
  echo "held output common-mode error: amplify $amp_cm_error V, reset $rst_cm_error V, storage $store_cm_error V"

  * no figure unless every held operating point sits within 20 mV of vcm
  if $amp_cm_error < 0.02
    if $rst_cm_error < 0.02
      if $store_cm_error < 0.02
        if $dm_margin < 900
          echo "dm_phase_margin_deg = $dm_margin"
        end
        if $cm_margin < 900
          echo "cm_phase_margin_deg = $cm_margin"
        end
      end
    end
  end
else
  echo "no figure: the transient left the output common mode $&amp_cm_tran_error V from vcm"
end
.endc
.end
