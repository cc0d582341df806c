# dacyc

dacyc is a 10-bit, 0.5 MS/s cyclic ADC on sky130A for the I/Q baseband of a narrowband
sub-GHz receiver. One fully differential folded-cascode OTA serves two MIM capacitor
banks that take turns: while one bank amplifies its held residue by two and subtracts
the DAC level, the other samples the OTA output. Two StrongARM comparators with
differential-difference inputs compare the residue with plus and minus Vref/4 taken
straight from a resistor ladder, so no threshold is sampled and no clock phase is spent
on it. Each of the nine steps resolves a 1.5-bit code, and the logic adds the codes with
one bit of overlap. The OTA stores its own offset on an auxiliary input pair in the
clear cycles of every conversion and holds it through the nine steps. The circuit is
transistor level on the sky130A kit; the control logic is SystemVerilog.

```
            inp/inn ──┬───────────────────────────┐
                      │                           │ look_input
                 ┌────▼─────┐   ┌─────┐      ┌────▼──────────┐
 vrefp/vrefn ───►│ bank A   ├──►│     │      │ comparator hi ├──► cmp_high
 vcm ───────────►│ bank B   │◄──┤ OTA ├─out─►│ comparator lo ├──► cmp_low
                 └────▲─────┘   │CMFB │      └────▲───▲──────┘
                      │         └─────┘           │   │ taps vcm ± vref/8
                      │ phases, selects      ladder (res_high_po)
 clk ──► clockgen ────┤                           │
                      │         ┌─────────────────┴──┐
                      └─────────┤ dacyc_ctrl (SV)    ├──► data[9:0], valid, step_codes[17:0]
              rst_n, test_* ───►│ sequence, addition │
                                └────────────────────┘
```

## Results

Every figure is from the schematic netlists (junction areas and estimated wire loads,
no layout yet). The limits are the specification's; rows marked open stand in
`signoff/pending` with their reason.

| Row | Limit | Figure | Run (schematic netlists) | Status |
|---|---|---|---|---|
| dc_codes | at most 4 LSB | 1 LSB | adc_dc, tt, ss and ff | met |
| typical_codes | at most 4 LSB | 1 LSB | adc_typ, tt | met |
| redundancy | at most 3 LSB | 0 LSB | redundancy, tt and ss | met |
| power | at most 1.7 mW | 0.399 mW | adc_typ, tt | met |
| residue_gain | within ±0.2 % | −0.167 % (−0.122 % to −0.167 %) | mdac_gain, both banks, worst ss | met |
| threshold_high | within ±80 mV, 3σ | −31.9 to +36.7 mV | comp_threshold, 30 samples, tt | met |
| threshold_low | within ±80 mV, 3σ | −31.2 to +28.2 mV | comp_threshold, 30 samples, tt | met |
| noise | at most 250 µV | 228.7 µV (207.3 µV at 27 °C) | noise, tt at 85 °C | met |
| loop_stability | at least 60° | 72.3° | ota_loop, amplify, reset and storage networks, worst ff | met |
| cmfb_stability | at least 45° | 83.0° | ota_loop, worst ss | met |
| startup | at most 20 mV | 10.9 mV | startup, worst ff | met |
| logic_failures | 0 | 0 | logic (Icarus) | met |
| logic_compared | at least 1000 | 1222 | logic (Icarus) | met |
| logic_reset | 0 | 0 | logic (Icarus) | met |
| model_sndr | at least 54 dB |  | model not built | open |
| model_agreement | at most 2 LSB |  | model not built | open |
| model_inl (stretch) | at most 1 LSB |  | model not built | not measured |
| model_sfdr (stretch) | at least 66 dB |  | model not built | not measured |
| flow_setup_slack, flow_hold_slack, flow_violations | 0 or better |  | flow not built | open |

The project's own rows, which hold the plan's budgets, are met in the same run:

| Own row | Limit | Figure | Run (schematic netlists) |
|---|---|---|---|
| residue_gain_low_supply_hot | within ±0.2 % | −0.197 % | mdac_gain, ff at 1.7 V, vcm 0.85 V |
| mdac_offset | within ±1 LSB, 3σ | −0.70 to +0.76 LSB | offset, 30 samples, tt |
| ota_gain_swing | at least 67 dB | 68.0 dB | ota_gain, ff |
| threshold errors without mismatch, both paths | within ±20 mV | −4.25 to +4.25 mV | comp_threshold, worst ss |
| decision_time | at most 2.0 ns | 1.52 ns | comp_threshold, ss |
| ladder_tap_settling | at most 1 mV | 0.78 mV | comp_threshold, worst ff |
| cmp_after_freeze | at least 0 ns | 0.64 ns | clock_edges, at the top-plate switch gates in the mdac, worst ff |
| amplify_window | at least 75 ns | 79.2 ns | clock_edges, 47 % and 53 % clk, worst ff |
| switch_loop, switch_dac, switch_input | at most 1, 1 and 2 kΩ | 873, 873 and 1581 Ω | switch_ron, ss |

The figures come from one `make check` in a fresh clone (`signoff run signoff/dacyc.toml`,
corners tt, ss and ff as the rows require), which took 17 minutes 46 seconds on 8 cores
(137 minutes of CPU time). One conversion takes 36.7 s of CPU time (adc_typ at tt, 641.8 s
for 35 µs of transient on an idle machine), against the plan's 30 s. Outside CI,
`make mismatch` (30 samples of adc_dc at tt) and `make crossings` (each block's shortest
bench at the four crossings of the ranges) are recorded in the design notes, under
Mismatch and Crossings.

## Building and checking

The project needs these tools on the path: `signoff` (the sign-off command, which judges
every row), xschem, ngspice 45 with `vlnggen` and Verilator, Icarus Verilog, tclsh and
GNU make, and the sky130A kit under `$PDK_ROOT` (default `/opt/pdk`).

```
make          # netlists, logic, and the typical conversion (adc_typ at tt)
make check    # the above, the own tests, signoff run on each configuration, the pending list
make mismatch # outside CI: 30 mismatch samples of adc_dc at tt and their table of errors
make crossings # outside CI: the shortest benches at the crossings of the ranges
```

Only a run whose last line is `SIGNOFF PASS` is signed off. While rows or parts stand in
`signoff/pending`, `signoff run` ends with `SIGNOFF OPEN`, which `make check` accepts and
prints with the list.

The plan runs the logic in the converter benches as a d_cosim instance of Icarus. Under
ngspice 45 that instance hung at random points of long transients, so the converter
benches run the same SystemVerilog compiled by Verilator (`ngspice vlnggen`), and the
self-checking logic bench runs in Icarus.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics: ota, mdac_bank, comparator, ladder, clockgen |
| `spice/` | the levels above the leaves: mdac (two banks and the OTA) and dacyc |
| `logic/` | the control logic, its Verilator wrapper and its self-checking bench |
| `benches/` | ngspice decks of every row |
| `scripts/` | code-error and mismatch measurements in Tcl |
| `signoff/` | the configuration, the locked limits and the pending list; `signoff/extra/` holds the configurations of `make mismatch` and `make crossings` |
| `tests/` | own tests of the measurements, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review and design notes |
