ota_gain: small-signal gain of the ota alone at zero and at 0.32 V per side
* the gain is the slope between two differential outputs 20 mV apart

vsupply vdd 0 {vdd}
vcm vcm 0 {vcm}
vphi1 phi1 0 0
vphi1b phi1_b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2_b 0 0
vclear clear 0 0
xdut inp inn outp outn vcm phi1 phi1_b phi2 phi2_b clear vdd 0 ota

* bench-only servos: the differential input follows the output error, and the cmfb node
* follows the common-mode error, both at dc
vtarget target 0 0
binp inp 0 v = v(vcm) + 0.5*(v(target) - (v(outp) - v(outn)))
binn inn 0 v = v(vcm) - 0.5*(v(target) - (v(outp) - v(outn)))
bcmfb xdut.cmfb 0 v = 0.7 + 10*((v(outp) + v(outn))/2 - v(vcm))
* the aux gates sit at vcm, as the offset storage leaves them without mismatch
rauxp xdut.aux_p vcm 1k
rauxn xdut.aux_n vcm 1k

.control
define smaller(a, b) (a + b - abs(a - b)) / 2
let gains = vector(3)
let centres = vector(3)
let centres[0] = -0.64
let centres[1] = 0
let centres[2] = 0.64
let k = 0
while k < 3
  let low = centres[k] - 0.01
  let high = centres[k] + 0.01
  alter vtarget dc = $&low
  op
  let in_low = v(inp) - v(inn)
  let out_low = v(outp) - v(outn)
  set in_low = "$&in_low"
  set out_low = "$&out_low"
  alter vtarget dc = $&high
  op
  let in_high = v(inp) - v(inn)
  let out_high = v(outp) - v(outn)
  let gains[k] = 20*log10((out_high - $out_low)/(in_high - $in_low))
  let k = k + 1
end
let zero_db = gains[1]
let swing_db = smaller(gains[0], gains[2])
print zero_db swing_db
let gain_db = swing_db
print gain_db
.endc
.end
