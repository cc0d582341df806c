clock generator edge order and amplify window at 47 % and 53 % clk duty

.param period = 166.667n
.param start = 20n

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* clk from a logic buffer, 47 % and 53 % high
vclk_short clk_short_src 0 pulse(0 {vdd} {start} 1n 1n {0.47*period-1n} {period})
vclk_long clk_long_src 0 pulse(0 {vdd} {start} 1n 1n {0.53*period-1n} {period})
rclk_short clk_short_src clk_short 200
rclk_long clk_long_src clk_long 200

xshort clk_short s_phi1 s_phi1_b s_phi2 s_phi2_b s_phi2e s_phi2e_b s_cmp vdd vss clockgen
xlong clk_long l_phi1 l_phi1_b l_phi2 l_phi2_b l_phi2e l_phi2e_b l_cmp vdd vss clockgen

* loads of two banks and the ota switches, and of two comparators
cs1 s_phi1 0 150f
cs2 s_phi1_b 0 150f
cs3 s_phi2 0 150f
cs4 s_phi2_b 0 150f
cs5 s_phi2e 0 150f
cs6 s_phi2e_b 0 150f
cs7 s_cmp 0 50f
cl1 l_phi1 0 150f
cl2 l_phi1_b 0 150f
cl3 l_phi2 0 150f
cl4 l_phi2_b 0 150f
cl5 l_phi2e 0 150f
cl6 l_phi2e_b 0 150f
cl7 l_cmp 0 50f

.control
set num_threads=1
save clk_short clk_long s_phi1 s_phi2 s_phi2e s_cmp l_phi1 l_phi2 l_phi2e l_cmp vdd i(vdd)
tran 10p 460n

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
meas tran s_cmp_late trig v(s_phi2e) val=$&half fall=1 td=$&t_short targ v(s_cmp) val=$&half rise=1 td=$&t_short
meas tran s_cmp_hold trig v(clk_short) val=$&half fall=1 td=$&t_short targ v(s_cmp) val=$&half fall=1 td=$&t_short

meas tran l_delay trig v(clk_long) val=$&half fall=1 td=$&t_long targ v(l_phi2) val=$&half rise=1 td=$&t_long
meas tran l_window trig v(l_phi2) val=$&half rise=1 td=$&t_long targ v(l_phi2e) val=$&half fall=1 td=$&t_long
meas tran l_gap12 trig v(l_phi1) val=$&half fall=1 td=$&t_long targ v(l_phi2) val=$&half rise=1 td=$&t_long
meas tran l_gap21 trig v(l_phi2) val=$&half fall=1 td=$&t_long targ v(l_phi1) val=$&half rise=1 td=$&t_long
meas tran l_lead trig v(l_cmp) val=$&half rise=1 td=$&t_long targ v(l_phi2) val=$&half fall=1 td=$&t_long

* supply power of both instances over one period, halved
meas tran i_avg avg i(vdd) from=186.667n to=353.333n

define smaller(a, b) (a + b - abs(a - b)) / 2
define larger(a, b) (a + b + abs(a - b)) / 2
let window_min_ns = 1e9*smaller(s_window, l_window)
let nonoverlap_min_ns = 1e9*smaller(smaller(s_gap12, s_gap21), smaller(l_gap12, l_gap21))
let nonoverlap_max_ns = 1e9*larger(larger(s_gap12, s_gap21), larger(l_gap12, l_gap21))
let phi2_delay_ns = 1e9*smaller(s_delay, l_delay)
let cmp_lead_ns = 1e9*smaller(s_lead, l_lead)
let cmp_after_phi2e_ns = 1e9*s_cmp_late
let cmp_after_clk_ns = 1e9*s_cmp_hold
let power_uw = -1e6*i_avg*supply/2

echo "window_min_ns = $&window_min_ns"
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "phi2_delay_ns = $&phi2_delay_ns"
echo "cmp_lead_ns = $&cmp_lead_ns"
echo "cmp_after_phi2e_ns = $&cmp_after_phi2e_ns"
echo "cmp_after_clk_ns = $&cmp_after_clk_ns"
echo "power_uw = $&power_uw"
.endc

.end
