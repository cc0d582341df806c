dacyc redundancy, plus and minus 0.2 V under both first-step codes that keep the residue in range
.include ../spice/mdac.spice
.include ../spice/dacyc.spice
.include converter_sources.spice

.param v0=0.2 v1=0.2 v2=-0.2 v3=-0.2

* test mode forces d1: 10 then 01 at +0.2 V, 01 then 00 at -0.2 V
vtest_force force_source 0 {vdd}
rtest_force force_source test_force 1k
vtest_code1 test_code1_source 0 pwl(0 {1*vdd}
+ {tstart+11*tclk+20n} {1*vdd} {tstart+11*tclk+21n} {0*vdd}
+ {tstart+23*tclk+20n} {0*vdd} {tstart+23*tclk+21n} {0*vdd}
+ {tstart+35*tclk+20n} {0*vdd} {tstart+35*tclk+21n} {0*vdd})
rtest_code1 test_code1_source test_code1 1k
vtest_code0 test_code0_source 0 pwl(0 {0*vdd}
+ {tstart+11*tclk+20n} {0*vdd} {tstart+11*tclk+21n} {1*vdd}
+ {tstart+23*tclk+20n} {1*vdd} {tstart+23*tclk+21n} {1*vdd}
+ {tstart+35*tclk+20n} {1*vdd} {tstart+35*tclk+21n} {0*vdd})
rtest_code0 test_code0_source test_code0 1k

vinp_source inp_source 0 pwl(0 {vcm+v0/2}
+ {tstart+11*tclk+20n} {vcm+v0/2} {tstart+11*tclk+21n} {vcm+v1/2}
+ {tstart+23*tclk+20n} {vcm+v1/2} {tstart+23*tclk+21n} {vcm+v2/2}
+ {tstart+35*tclk+20n} {vcm+v2/2} {tstart+35*tclk+21n} {vcm+v3/2})
vinn_source inn_source 0 pwl(0 {vcm-v0/2}
+ {tstart+11*tclk+20n} {vcm-v0/2} {tstart+11*tclk+21n} {vcm-v1/2}
+ {tstart+23*tclk+20n} {vcm-v1/2} {tstart+23*tclk+21n} {vcm-v2/2}
+ {tstart+35*tclk+20n} {vcm-v2/2} {tstart+35*tclk+21n} {vcm-v3/2})

.control
save v(inp_source) v(inn_source) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
+ v(step17) v(step16) v(step15) v(step14) v(step13) v(step12) v(step11) v(step10) v(step9)
+ v(step8) v(step7) v(step6) v(step5) v(step4) v(step3) v(step2) v(step1) v(step0) v(test_code1) v(test_code0)
+ v(xconverter.outp) v(xconverter.outn) v(vcm) v(xconverter.phi2e) v(vdd)

* the step limit defaults to tstep (0.5 ns), and 2 ns takes another quarter off
* the cpu time with the same codes because every clock edge is a breakpoint
tran 0.5n 10.97u 0 2n

* one line a conversion: input, code, forced code, step codes, output common-mode error
echo "* input code forced steps cm_error_mv" > codes.txt
let tclk = 166.667e-9
let tstart = 17.5*tclk
let vin_diff = v(inp_source) - v(inn_source)
let out_cm_error = (v(xconverter.outp) + v(xconverter.outn))/2 - v(vcm)
meas tran supply find v(vdd) at=10n
let half = supply/2
let k = 0
while k < 4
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
  meas tran forced_high find v(test_code1) at=$&input_time
  meas tran forced_low find v(test_code0) at=$&input_time
  let forced = (forced_high gt 0.8)*2 + (forced_low gt 0.8)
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
    echo "$&input $&code $&forced $&steps $&cm_error_mv" >> codes.txt
  else
    echo "$&input $&code $&forced $&steps unmeasured" >> codes.txt
  end
  let k = k + 1
end
.endc
.end
