* converter testbench network: supply, references, clock, reset and the converter

.param tclk=166.667n warmup=5 settle=1
.param trelease={(warmup+0.5)*tclk}

* measuring starts after settle whole conversions, because the first one after
* reset runs with the output common mode about 60 mV below vcm at tt
.param tstart={trelease+12*settle*tclk}

* klu takes a quarter off the cpu time of a conversion with the same codes, and
* these benches run no .noise, which klu breaks
.options klu

vsupply vdd 0 {vdd}

* references through 20 ohm with 100 pF at the pins
vrefp_source refp_source 0 {vcm+vref/2}
rrefp refp_source vrefp 20
crefp vrefp 0 100p
vrefn_source refn_source 0 {vcm-vref/2}
rrefn refn_source vrefn 20
crefn vrefn 0 100p
vcm_source cm_source 0 {vcm}
rcm cm_source vcm 20
ccm vcm 0 100p

* 6 MHz clock, 1 ns edges, 50 ohm driver and 50 fF of pad and wire
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n {tclk/2-1n} {tclk})
rclock clock_source clk 50
cclock clk 0 50f

* reset released 10 ns after a falling clock edge, so cycle 0 is whole
vreset reset_source 0 pwl(0 0 {trelease+10n} 0 {trelease+11n} {vdd})
rreset reset_source rst_n 1k

* differential input through 50 ohm per side
rinp inp_source inp 50
rinn inn_source inn 50
cinp inp 0 200f
cinn inn 0 200f

xconverter inp inn vrefp vrefn vcm clk rst_n test_force test_code1 test_code0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ step17 step16 step15 step14 step13 step12 step11 step10 step9
+ step8 step7 step6 step5 step4 step3 step2 step1 step0 vdd 0 dacyc

* output pads
cdata9 data9 0 20f
cdata8 data8 0 20f
cdata7 data7 0 20f
cdata6 data6 0 20f
cdata5 data5 0 20f
cdata4 data4 0 20f
cdata3 data3 0 20f
cdata2 data2 0 20f
cdata1 data1 0 20f
cdata0 data0 0 20f
cvalid valid 0 20f
