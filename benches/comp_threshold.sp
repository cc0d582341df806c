comparator trip points against plus and minus vref/4 from the ladder

* staircase of the differential input, one level per decision
.param period = 60n
.param first = 80n
.param low_high = 0.08
.param low_low = -0.32
.param step = 5m

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* references through 20 ohm with 100 pF at the pins
vrefp vrefp_src 0 {vcm+vref/2}
vrefn vrefn_src 0 {vcm-vref/2}
rrefp vrefp_src vrefp 20
rrefn vrefn_src vrefn 20
crefp vrefp 0 100p
crefn vrefn 0 100p
xladder vrefp vrefn tap_hi tap_lo vss ladder

* comparator clock with 1 ns edges, high for 20 ns
vcmp cmp_src 0 pulse(0 {vdd} {first-0.5n} 1n 1n 20n {period})
rcmp cmp_src cmp 100
ccmp cmp 0 20f

* ota outputs, each level applied 20 ns before its decision
.func level(low) {low + step*max(0, floor((time - first + 20n)/period))}
bhigh_p high_p_src 0 v = {vcm} + 0.5*level(low_high)
bhigh_n high_n_src 0 v = {vcm} - 0.5*level(low_high)
blow_p low_p_src 0 v = {vcm} + 0.5*level(low_low)
blow_n low_n_src 0 v = {vcm} - 0.5*level(low_low)
rhigh_p high_p_src high_p 1k
rhigh_n high_n_src high_n 1k
rlow_p low_p_src low_p 1k
rlow_n low_n_src low_n 1k
chigh_p high_p 0 1p
chigh_n high_n 0 1p
clow_p low_p 0 1p
clow_n low_n 0 1p

* adc input, deselected
vin in_src 0 {vcm}
rinp in_src in_p 1k
rinn in_src in_n 1k
vlook look_input 0 0

xhigh in_p in_n high_p high_n look_input tap_hi tap_lo cmp out_high vdd vss comparator
xlow in_p in_n low_p low_n look_input tap_lo tap_hi cmp out_low vdd vss comparator
cout_high out_high 0 5f
cout_low out_low 0 5f

.control
set num_threads=1
save out_high out_low vdd i(vrefp)

* coarse pass, 5 mV steps over 240 mV
tran 50p 3.02u
meas tran supply find v(vdd) at=1n
let half = supply/2
set half = $&half
meas tran ladder_current avg i(vrefp) from=1u to=3u
set ladder_ua = $&ladder_current
meas tran coarse_high when v(out_high)=$half rise=1 td=80n
meas tran coarse_low when v(out_low)=$half rise=1 td=80n

* fine pass, 0.5 mV steps from 6 mV below the coarse crossing
let start_high = 0.08 + 5m*floor((coarse_high - 80n)/60n) - 6m
let start_low = -0.32 + 5m*floor((coarse_low - 80n)/60n) - 6m
set start_high = $&start_high
set start_low = $&start_low
alterparam low_high = $start_high
alterparam low_low = $start_low
alterparam step = 0.5m
reset
tran 50p 1.1u
meas tran fine_high when v(out_high)=$half rise=1 td=80n
meas tran fine_low when v(out_low)=$half rise=1 td=80n
let index_high = floor((fine_high - 80n)/60n)
let index_low = floor((fine_low - 80n)/60n)

* trip point halfway between the last low and the first high decision
let error_high_mv = 1e3*($start_high + 0.5m*index_high - 0.25m - 0.2)
let error_low_mv = 1e3*($start_low + 0.5m*index_low - 0.25m + 0.2)
let decision_high = fine_high - 80n - 60n*index_high
let decision_low = fine_low - 80n - 60n*index_low
define larger(a, b) (a + b + abs(a - b)) / 2
let decision_ns = 1e9*larger(decision_high, decision_low)
let ladder_ua = -1e6*$ladder_ua

echo "error_high_mv = $&error_high_mv"
echo "error_low_mv = $&error_low_mv"
echo "decision_ns = $&decision_ns"
echo "ladder_ua = $&ladder_ua"
.endc

.end
