* dacyc: the converter with its control logic co-simulated

.subckt dacyc inp inn vrefp vrefn vcm clk rst_n test_force test_code1 test_code0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ step17 step16 step15 step14 step13 step12 step11 step10 step9
+ step8 step7 step6 step5 step4 step3 step2 step1 step0 vdd vss

xclock clk phi1 phi1_b phi2 phi2_b phi2e phi2e_b cmp vdd vss clockgen

xcore inp inn outp outn vrefp vrefn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b
+ track_a select_a select_b clear code1 code0 vdd vss mdac

xladder vrefp vrefn tap_hi tap_lo vss ladder
xcmp_high inp inn outp outn look_input tap_hi tap_lo cmp cmp_high vdd vss comparator
xcmp_low inp inn outp outn look_input tap_lo tap_hi cmp cmp_low vdd vss comparator

* the logic runs as verilator-compiled rtl; its inputs switch at half the supply
ain [clk rst_n cmp_high cmp_low test_force test_code1 test_code0]
+ [d_clk d_rst_n d_cmp_high d_cmp_low d_test_force d_test_code1 d_test_code0] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

acontrol [d_clk d_rst_n d_cmp_high d_cmp_low d_test_force d_test_code1 d_test_code0]
+ [d_track_a d_select_a d_select_b d_look_input d_clear d_code1 d_code0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid
+ d_step17 d_step16 d_step15 d_step14 d_step13 d_step12 d_step11 d_step10 d_step9
+ d_step8 d_step7 d_step6 d_step5 d_step4 d_step3 d_step2 d_step1 d_step0] control
.model control d_cosim simulation="$ROOT/build/logic/dacyc_ctrl.so"

aout [d_track_a d_select_a d_select_b d_look_input d_clear d_code1 d_code0
+ d_data9 d_data8 d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_valid
+ d_step17 d_step16 d_step15 d_step14 d_step13 d_step12 d_step11 d_step10 d_step9
+ d_step8 d_step7 d_step6 d_step5 d_step4 d_step3 d_step2 d_step1 d_step0]
+ [track_a select_a select_b look_input clear code1 code0
+ data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 valid
+ step17 step16 step15 step14 step13 step12 step11 step10 step9
+ step8 step7 step6 step5 step4 step3 step2 step1 step0] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n

.ends dacyc
