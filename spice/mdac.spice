* mdac: two capacitor banks taking turns around one ota

.subckt mdac inp inn outp outn vrefp vrefn vcm phi1 phi1_b phi2 phi2_b phi2e phi2e_b
+ track_a select_a select_b clear code1 code0 vdd vss

* p-side summing nodes meet the inverting input
xbank_a inp inn outp outn ota_inn ota_inp vrefp vrefn vcm phi2 phi2_b phi2e phi2e_b
+ track_a select_a select_b clear code1 code0 vdd vss mdac_bank

* bank b never tracks the input
xbank_b inp inn outp outn ota_inn ota_inp vrefp vrefn vcm phi2 phi2_b phi2e phi2e_b
+ vss select_b select_a clear code1 code0 vdd vss mdac_bank

xamp ota_inp ota_inn outp outn vcm phi1 phi1_b phi2 phi2_b clear vdd vss ota

.ends mdac
