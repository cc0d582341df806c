clock_window: amplify window of the clock generator in its first cycle at a 53 % clk
* the short guard of the clock generator: one loaded core and one cycle, where
* clock_edges runs two cores over two cycles at both duties
.include ../spice/mdac.spice

.param period = 166.667n
.param start = 20n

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

* clk from a logic buffer, 53 % high, the duty that gives the shorter window: it falls at
* start + 0.53 period and rises again at start + period
vclk clk_src 0 pulse(0 {vdd} {start} 1n 1n {0.53*period-1n} {period})
rclk clk_src clk 50
cclk clk 0 50f

* the clock generator loaded as in the converter: the mdac core, the ladder and both
* comparators; bank a samples the ota output and bank b amplifies
xclock clk phi1 phi1_b phi2 phi2_b phi2e phi2e_b cmp vdd 0 clockgen
xcore inp inn outp outn vrefp vrefn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b
+ 0 0 vdd 0 0 vdd vdd 0 mdac
xladder vrefp vrefn tap_hi tap_lo 0 ladder
xcmp_high inp inn outp outn 0 tap_hi tap_lo cmp cmp_high vdd 0 comparator
xcmp_low inp inn outp outn 0 tap_lo tap_hi cmp cmp_low vdd 0 comparator
rinp vcm inp 50
rinn vcm inn 50
cinp inp 0 200f
cinn inn 0 200f
ccmp_high cmp_high 0 20f
ccmp_low cmp_low 0 20f

.control
set num_threads=1
save clk phi1 phi2 phi2e cmp vdd
tran 20p 200n
meas tran supply find v(vdd) at=1n
let half = supply/2
* from phi2 rising after the clk fall to phi2e falling after the next clk rise
let t_from = 20n + 0.53*166.667n - 10n
meas tran window trig v(phi2) val=$&half rise=1 td=$&t_from targ v(phi2e) val=$&half fall=1 td=$&t_from
let window_ns = 1e9*window
echo "window_ns = $&window_ns"
.endc

.end
