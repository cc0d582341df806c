mdac_gain: residue gain from two after a 75 ns amplify window, mdac in the converter
* The mdac runs inside the whole converter: the clock generator drives it, both
* comparators load its outputs, and the logic in test mode forces d1 = 01, so step 1
* amplifies the held input by two with the DAC at vcm. The output is read when phi2e
* falls, the instant the sampling bank freezes it. Two conversions at plus and minus
* 0.3 V give the gain from their difference, so offset and common charge cancel.
.include ../spice/mdac.spice
.include ../spice/dacyc.spice
.include converter_sources.spice

.param vin=0.3

vtest_force test_force 0 {vdd}
vtest_code1 test_code1 0 0
vtest_code0 test_code0 0 {vdd}

* plus vin in conversion 0, minus vin in conversion 1
vinp_source inp_source 0 pwl(0 {vcm+vin/2}
+ {tstart+11*tclk+20n} {vcm+vin/2} {tstart+11*tclk+21n} {vcm-vin/2})
vinn_source inn_source 0 pwl(0 {vcm-vin/2}
+ {tstart+11*tclk+20n} {vcm-vin/2} {tstart+11*tclk+21n} {vcm+vin/2})

.control
let tclk = 166.667e-9
let tstart = 5.5*tclk
let target = 75e-9
save v(clk) v(xconverter.phi2) v(xconverter.phi2e) v(xconverter.outp) v(xconverter.outn) v(inp_source) v(inn_source) v(vdd)

* first run: the window that a 50 % clk gives in the step of conversion 0
tran 0.5n 1.5u
meas tran supply find v(vdd) at=10n
let half = supply/2
set half_s = "$&half"
let t_from = tstart + 2*tclk - 10n
meas tran window50 trig v(xconverter.phi2) val=$&half rise=1 td=$&t_from targ v(xconverter.phi2e) val=$&half fall=1 td=$&t_from
meas tran clk_low50 trig v(clk) val=$&half fall=1 td=$&t_from targ v(clk) val=$&half rise=1 td=$&t_from

* the window follows the clk low time one for one: move the rising edge by the excess,
* keeping the falling edges (the logic's cycle starts) where they were
let high_width = tclk - (clk_low50 - (window50 - target)) - 1n
let delay = tclk/2 - 1n - high_width
let vdd_v = supply
alter @vclock[pulse] = [ 0 $&vdd_v $&delay 1n 1n $&high_width $&tclk ]
echo "clk high width set to $&high_width s after a 50 % window of $&window50 s"

* second run: two test-mode conversions at that duty
tran 0.5n 4.3u
let tclk = 166.667e-9
let tstart = 5.5*tclk
let half = $half_s
let vin_diff = v(inp_source) - v(inn_source)
let vout_diff = v(xconverter.outp) - v(xconverter.outn)
let t_amp0 = tstart + 2*tclk - 10n
let t_amp1 = tstart + 14*tclk - 10n
meas tran clk_low trig v(clk) val=$&half fall=1 td=$&t_amp0 targ v(clk) val=$&half rise=1 td=$&t_amp0
meas tran window0 trig v(xconverter.phi2) val=$&half rise=1 td=$&t_amp0 targ v(xconverter.phi2e) val=$&half fall=1 td=$&t_amp0
meas tran window1 trig v(xconverter.phi2) val=$&half rise=1 td=$&t_amp1 targ v(xconverter.phi2e) val=$&half fall=1 td=$&t_amp1
meas tran freeze0 when v(xconverter.phi2e)=$&half fall=1 td=$&t_amp0
meas tran freeze1 when v(xconverter.phi2e)=$&half fall=1 td=$&t_amp1
meas tran out0 find vout_diff at=$&freeze0
meas tran out1 find vout_diff at=$&freeze1
let t_in0 = tstart + 0.5*tclk
let t_in1 = tstart + 12.5*tclk
meas tran in0 find vin_diff at=$&t_in0
meas tran in1 find vin_diff at=$&t_in1
let gain = (out0 - out1)/(in0 - in1)
let gain_error_pct = 100*(gain/2 - 1)
define smaller(a, b) (a + b - abs(a - b)) / 2
let amplify_ns = 1e9*smaller(window0, window1)
let clk_duty_low_pct = 100*clk_low/tclk
print clk_duty_low_pct gain
print gain_error_pct amplify_ns
.endc
.end
