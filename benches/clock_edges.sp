clock generator edge order and amplify window at 47 % and 53 % clk duty
.include ../spice/mdac.spice

.param period = 166.667n
.param start = 20n


* supplies and references through 20 ohm with 100 pF at the pins
vdd vdd 0 {vdd}
vrefp_source refp_source 0 {vcm+vref/2}
rrefp refp_source vrefp 20
crefp vrefp 0 100p
vrefn_source refn_source 0 {vcm-vref/2}
rrefn refn_source vrefn 20
crefn vrefn 0 100p
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 20
ccm vcm 0 100p

* clk from a logic buffer, 47 % and 53 % high
vclk_short clk_short_src 0 pulse(0 {vdd} {start} 1n 1n {0.47*period-1n} {period})
vclk_long clk_long_src 0 pulse(0 {vdd} {start} 1n 1n {0.53*period-1n} {period})
rclk_short clk_short_src clk_short 50
rclk_long clk_long_src clk_long 50
cclk_short clk_short 0 50f
cclk_long clk_long 0 50f

* two clock generators, each loaded as in the converter: the mdac core, the ladder and
* both comparators; bank a samples the ota output every cycle and bank b amplifies. The
* cores sit at the top level, so that their inner nets keep one name on the schematic
* and on the extracted netlist
xclock_s clk_short s_phi1 s_phi1_b s_phi2 s_phi2_b s_phi2e s_phi2e_b s_cmp vdd_clock_s 0 clockgen
vclock_supply_s vdd vdd_clock_s 0
xcore_s s_inp s_inn s_outp s_outn vrefp vrefn vcm s_phi1 s_phi1_b s_phi2 s_phi2_b s_phi2e s_phi2e_b
+ 0 0 vdd 0 0 vdd vdd 0 mdac
xladder_s vrefp vrefn s_tap_hi s_tap_lo 0 ladder
xcmp_high_s s_inp s_inn s_outp s_outn 0 s_tap_hi s_tap_lo s_cmp s_cmp_high vdd 0 comparator
xcmp_low_s s_inp s_inn s_outp s_outn 0 s_tap_lo s_tap_hi s_cmp s_cmp_low vdd 0 comparator
rinp_s vcm s_inp 50
rinn_s vcm s_inn 50
cinp_s s_inp 0 200f
cinn_s s_inn 0 200f
ccmp_high_s s_cmp_high 0 20f
ccmp_low_s s_cmp_low 0 20f
xclock_l clk_long l_phi1 l_phi1_b l_phi2 l_phi2_b l_phi2e l_phi2e_b l_cmp vdd_clock_l 0 clockgen
vclock_supply_l vdd vdd_clock_l 0
xcore_l l_inp l_inn l_outp l_outn vrefp vrefn vcm l_phi1 l_phi1_b l_phi2 l_phi2_b l_phi2e l_phi2e_b
+ 0 0 vdd 0 0 vdd vdd 0 mdac
xladder_l vrefp vrefn l_tap_hi l_tap_lo 0 ladder
* the second pair of comparators looks at the input, as in the first step, with 0.4 V
* differential on it, above both thresholds, so both outputs are high after each
* decision and are cleared in the reset half that starts at the clk fall
xcmp_high_l l_inp l_inn l_outp l_outn vdd l_tap_hi l_tap_lo l_cmp l_cmp_high vdd 0 comparator
xcmp_low_l l_inp l_inn l_outp l_outn vdd l_tap_lo l_tap_hi l_cmp l_cmp_low vdd 0 comparator
vinp_l inp_l_source 0 {vcm+0.2}
vinn_l inn_l_source 0 {vcm-0.2}
rinp_l inp_l_source l_inp 50
rinn_l inn_l_source l_inn 50
cinp_l l_inp 0 200f
cinn_l l_inn 0 200f
ccmp_high_l l_cmp_high 0 20f
ccmp_low_l l_cmp_low 0 20f

.control
set num_threads=1
save clk_short clk_long s_phi1 s_phi2 s_phi2e s_cmp l_phi1 l_phi2 l_phi2e l_cmp vdd
save l_cmp_high l_cmp_low
save xcore_s.xbank_a.top_vcm_on xcore_s.xbank_a.top_vcm_on_b
save xcore_l.xbank_a.top_vcm_on xcore_l.xbank_a.top_vcm_on_b
save i(vclock_supply_s) i(vclock_supply_l)
tran 20p 400n

meas tran supply find v(vdd) at=1n
let half = supply/2

* each cycle is measured from 30 ns before its clk fall
let t_short = 20n + 1.47*166.667n - 30n
let t_long = 20n + 1.53*166.667n - 30n

meas tran s_delay trig v(clk_short) val=$&half fall=1 td=$&t_short targ v(s_phi2) val=$&half rise=1 td=$&t_short
meas tran s_window trig v(s_phi2) val=$&half rise=1 td=$&t_short targ v(s_phi2e) val=$&half fall=1 td=$&t_short
meas tran s_gap12 trig v(s_phi1) val=$&half fall=1 td=$&t_short targ v(s_phi2) val=$&half rise=1 td=$&t_short
meas tran s_gap21 trig v(s_phi2) val=$&half fall=1 td=$&t_short targ v(s_phi1) val=$&half rise=1 td=$&t_short
meas tran s_lead trig v(s_cmp) val=$&half rise=1 td=$&t_short targ v(s_phi2) val=$&half fall=1 td=$&t_short
meas tran s_cmp_hold trig v(clk_short) val=$&half fall=1 td=$&t_short targ v(s_cmp) val=$&half fall=1 td=$&t_short

meas tran l_delay trig v(clk_long) val=$&half fall=1 td=$&t_long targ v(l_phi2) val=$&half rise=1 td=$&t_long
meas tran l_window trig v(l_phi2) val=$&half rise=1 td=$&t_long targ v(l_phi2e) val=$&half fall=1 td=$&t_long
meas tran l_gap12 trig v(l_phi1) val=$&half fall=1 td=$&t_long targ v(l_phi2) val=$&half rise=1 td=$&t_long
meas tran l_gap21 trig v(l_phi2) val=$&half fall=1 td=$&t_long targ v(l_phi1) val=$&half rise=1 td=$&t_long
meas tran l_lead trig v(l_cmp) val=$&half rise=1 td=$&t_long targ v(l_phi2) val=$&half fall=1 td=$&t_long

* the logic captures the first step's code at this clk fall, and the comparators in input
* mode clear their outputs in the reset half that it starts; both outputs must be high
* before the fall, or no value is printed
meas tran l_high_before find v(l_cmp_high) at=$&t_long
meas tran l_low_before find v(l_cmp_low) at=$&t_long
meas tran l_high_reset trig v(clk_long) val=$&half fall=1 td=$&t_long targ v(l_cmp_high) val=$&half fall=1 td=$&t_long
meas tran l_low_reset trig v(clk_long) val=$&half fall=1 td=$&t_long targ v(l_cmp_low) val=$&half fall=1 td=$&t_long

* the sampling bank's top-plate switch is off once both of its gates are past half supply
meas tran s_pfet_off trig v(xcore_s.xbank_a.top_vcm_on_b) val=$&half rise=1 td=$&t_short targ v(s_cmp) val=$&half rise=1 td=$&t_short
meas tran s_nfet_off trig v(xcore_s.xbank_a.top_vcm_on) val=$&half fall=1 td=$&t_short targ v(s_cmp) val=$&half rise=1 td=$&t_short
meas tran l_pfet_off trig v(xcore_l.xbank_a.top_vcm_on_b) val=$&half rise=1 td=$&t_long targ v(l_cmp) val=$&half rise=1 td=$&t_long
meas tran l_nfet_off trig v(xcore_l.xbank_a.top_vcm_on) val=$&half fall=1 td=$&t_long targ v(l_cmp) val=$&half rise=1 td=$&t_long

* supply power of the two clock generators over one period, halved
let i_clock = i(vclock_supply_s) + i(vclock_supply_l)
meas tran i_avg avg i_clock from=186.667n to=353.333n

define smaller(a, b) (a + b - abs(a - b)) / 2
define larger(a, b) (a + b + abs(a - b)) / 2
let window_min_ns = 1e9*smaller(s_window, l_window)
let nonoverlap_min_ns = 1e9*smaller(smaller(s_gap12, s_gap21), smaller(l_gap12, l_gap21))
let nonoverlap_max_ns = 1e9*larger(larger(s_gap12, s_gap21), larger(l_gap12, l_gap21))
let phi2_delay_ns = 1e9*smaller(s_delay, l_delay)
let cmp_lead_ns = 1e9*smaller(s_lead, l_lead)
let cmp_after_phi2e_ns = 1e9*smaller(smaller(s_pfet_off, s_nfet_off), smaller(l_pfet_off, l_nfet_off))
let cmp_after_clk_ns = 1e9*s_cmp_hold
let cmp_reset_ns = 1e9*smaller(l_high_reset, l_low_reset)
let power_uw = 1e6*i_avg*supply/2

echo "window_min_ns = $&window_min_ns"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "phi2_delay_ns = $&phi2_delay_ns"
echo "cmp_lead_ns = $&cmp_lead_ns"
echo "cmp_after_phi2e_ns = $&cmp_after_phi2e_ns"
echo "cmp_after_clk_ns = $&cmp_after_clk_ns"
if l_high_before > half and l_low_before > half
  echo "cmp_reset_ns = $&cmp_reset_ns"
else
  echo "clock_edges: a comparator output in input mode was low before the clk fall, no reset delay"
end
echo "power_uw = $&power_uw"
.endc

.end
