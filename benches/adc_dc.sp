dacyc eight dc conversions across plus and minus 0.72 V
.include ../spice/mdac.spice
.include ../spice/dacyc.spice
.include converter_sources.spice

.param v0=-0.72 v1=-0.5143 v2=-0.3086 v3=-0.1029
.param v4=0.1028 v5=0.3085 v6=0.5142 v7=0.7199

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
+ {tstart+83*tclk+20n} {vcm+v6/2} {tstart+83*tclk+21n} {vcm+v7/2})
vinn_source inn_source 0 pwl(0 {vcm-v0/2}
+ {tstart+11*tclk+20n} {vcm-v0/2} {tstart+11*tclk+21n} {vcm-v1/2}
+ {tstart+23*tclk+20n} {vcm-v1/2} {tstart+23*tclk+21n} {vcm-v2/2}
+ {tstart+35*tclk+20n} {vcm-v2/2} {tstart+35*tclk+21n} {vcm-v3/2}
+ {tstart+47*tclk+20n} {vcm-v3/2} {tstart+47*tclk+21n} {vcm-v4/2}
+ {tstart+59*tclk+20n} {vcm-v4/2} {tstart+59*tclk+21n} {vcm-v5/2}
+ {tstart+71*tclk+20n} {vcm-v5/2} {tstart+71*tclk+21n} {vcm-v6/2}
+ {tstart+83*tclk+20n} {vcm-v6/2} {tstart+83*tclk+21n} {vcm-v7/2})

.control
save v(inp_source) v(inn_source) v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1) v(data0)
tran 0.5n 16.97u

* one line a conversion: input, code
echo "* input code" > codes.txt
let tclk = 166.667e-9
let tstart = 5.5*tclk
let vin_diff = v(inp_source) - v(inn_source)
let k = 0
while k < 8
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
  echo "$&input $&code" >> codes.txt
  let k = k + 1
end
.endc
.end
