dacyc sixteen dc conversions over the whole range, near the first thresholds and the ends
.include ../spice/mdac.spice
.include ../spice/dacyc.spice
.include converter_sources.spice

.param v0=-0.79 v1=-0.6 v2=-0.41 v3=-0.202
.param v4=-0.2 v5=-0.198 v6=-0.1 v7=0.0
.param v8=0.05 v9=0.1 v10=0.198 v11=0.2
.param v12=0.202 v13=0.4 v14=0.6 v15=0.79

vtest_force test_force 0 0
vtest_code1 test_code1 0 0
vtest_code0 test_code0 0 0

* each input is held from cycle 11 of the conversion before
vinp_source inp_source 0 pwl(0 {vcm+v0/2}
+ {tstart+11*tclk+20n} {vcm+v0/2} {tstart+11*tclk+21n} {vcm+v1/2}
+ {tstart+23*tclk+20n} {vcm+v1/2} {tstart+23*tclk+21n} {vcm+v2/2}
+ {tstart+35*tclk+20n} {vcm+v2/2} {tstart+35*tclk+21n} {vcm+v3/2}
+ {tstart+47*tclk+20n} {vcm+v3/2} {tstart+47*tclk+21n} {vcm+v4/2}
+ {tstart+59*tclk+20n} {vcm+v4/2} {tstart+59*tclk+21n} {vcm+v5/2}
+ {tstart+71*tclk+20n} {vcm+v5/2} {tstart+71*tclk+21n} {vcm+v6/2}
+ {tstart+83*tclk+20n} {vcm+v6/2} {tstart+83*tclk+21n} {vcm+v7/2}
+ {tstart+95*tclk+20n} {vcm+v7/2} {tstart+95*tclk+21n} {vcm+v8/2}
+ {tstart+107*tclk+20n} {vcm+v8/2} {tstart+107*tclk+21n} {vcm+v9/2}
+ {tstart+119*tclk+20n} {vcm+v9/2} {tstart+119*tclk+21n} {vcm+v10/2}
+ {tstart+131*tclk+20n} {vcm+v10/2} {tstart+131*tclk+21n} {vcm+v11/2}
+ {tstart+143*tclk+20n} {vcm+v11/2} {tstart+143*tclk+21n} {vcm+v12/2}
+ {tstart+155*tclk+20n} {vcm+v12/2} {tstart+155*tclk+21n} {vcm+v13/2}
+ {tstart+167*tclk+20n} {vcm+v13/2} {tstart+167*tclk+21n} {vcm+v14/2}
+ {tstart+179*tclk+20n} {vcm+v14/2} {tstart+179*tclk+21n} {vcm+v15/2})
vinn_source inn_source 0 pwl(0 {vcm-v0/2}
+ {tstart+11*tclk+20n} {vcm-v0/2} {tstart+11*tclk+21n} {vcm-v1/2}
+ {tstart+23*tclk+20n} {vcm-v1/2} {tstart+23*tclk+21n} {vcm-v2/2}
+ {tstart+35*tclk+20n} {vcm-v2/2} {tstart+35*tclk+21n} {vcm-v3/2}
+ {tstart+47*tclk+20n} {vcm-v3/2} {tstart+47*tclk+21n} {vcm-v4/2}
+ {tstart+59*tclk+20n} {vcm-v4/2} {tstart+59*tclk+21n} {vcm-v5/2}
+ {tstart+71*tclk+20n} {vcm-v5/2} {tstart+71*tclk+21n} {vcm-v6/2}
+ {tstart+83*tclk+20n} {vcm-v6/2} {tstart+83*tclk+21n} {vcm-v7/2}
+ {tstart+95*tclk+20n} {vcm-v7/2} {tstart+95*tclk+21n} {vcm-v8/2}
+ {tstart+107*tclk+20n} {vcm-v8/2} {tstart+107*tclk+21n} {vcm-v9/2}
+ {tstart+119*tclk+20n} {vcm-v9/2} {tstart+119*tclk+21n} {vcm-v10/2}
+ {tstart+131*tclk+20n} {vcm-v10/2} {tstart+131*tclk+21n} {vcm-v11/2}
+ {tstart+143*tclk+20n} {vcm-v11/2} {tstart+143*tclk+21n} {vcm-v12/2}
+ {tstart+155*tclk+20n} {vcm-v12/2} {tstart+155*tclk+21n} {vcm-v13/2}
+ {tstart+167*tclk+20n} {vcm-v13/2} {tstart+167*tclk+21n} {vcm-v14/2}
+ {tstart+179*tclk+20n} {vcm-v14/2} {tstart+179*tclk+21n} {vcm-v15/2})

.control
save v(inp_source) v(inn_source) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(step17) v(step16) v(step15) v(step14) v(step13) v(step12) v(step11) v(step10) v(step9)
+ v(step8) v(step7) v(step6) v(step5) v(step4) v(step3) v(step2) v(step1) v(step0)
+ v(xconverter.outp) v(xconverter.outn) v(vcm) v(xconverter.phi2e)
+ v(vdd) v(refp_source) v(refn_source) v(cm_source) i(vsupply) i(vrefp_source) i(vrefn_source) i(vcm_source)

* the step limit defaults to tstep (0.5 ns), and 2 ns takes another quarter off
* the cpu time with the same codes because every clock edge is a breakpoint
tran 0.5n 34.97u 0 2n

* one line a conversion: input, code, step codes, output common-mode error
echo "* input code steps cm_error_mv" > codes.txt
let tclk = 166.667e-9
let tstart = 17.5*tclk
let vin_diff = v(inp_source) - v(inn_source)
let out_cm_error = (v(xconverter.outp) + v(xconverter.outn))/2 - v(vcm)
meas tran supply find v(vdd) at=10n
let half = supply/2
let k = 0
while k < 16
  let input_time = tstart + (12*k + 0.5)*tclk
  let output_time = tstart + (12*k + 11.5)*tclk
  meas tran input find vin_diff at=$&input_time
  let code = 0
  let bit_index = 0
  while bit_index < 10
    meas tran level find v(data$&bit_index) at=$&output_time
    let code = code + (level gt 0.8)*2^bit_index
    let bit_index = bit_index + 1
  end
  let steps = 0
  let bit_index = 0
  while bit_index < 18
    meas tran level find v(step$&bit_index) at=$&output_time
    let steps = steps + (level gt 0.8)*2^bit_index
    let bit_index = bit_index + 1
  end

  * output common mode as step 1 is frozen (phi2e falls in cycle 2)
  let amplify_start = tstart + (12*k + 2)*tclk

  * a failed meas keeps its last value, so a marker that the code scripts refuse
  * is written instead
  let amplify_cm = 1e3
  meas tran amplify_cm find out_cm_error when v(xconverter.phi2e)=$&half fall=1 td=$&amplify_start
  let cm_error_mv = amplify_cm*1000
  if amplify_cm < 1e3
    echo "$&input $&code $&steps $&cm_error_mv" >> codes.txt
  else
    echo "$&input $&code $&steps unmeasured" >> codes.txt
  end
  let k = k + 1
end

* average power while converting, from the supply and the three references
let power = -v(vdd)*i(vsupply) - v(refp_source)*i(vrefp_source) - v(refn_source)*i(vrefn_source) - v(cm_source)*i(vcm_source)
let from_time = tstart
let to_time = tstart + 192*tclk
meas tran power_w avg power from=$&from_time to=$&to_time
let power_mw = power_w*1000
print power_mw
.endc
.end
