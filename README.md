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
transistor level on the sky130A kit, and the core (the OTA with its CMFB and bias, and
both banks around one common-centroid capacitor array) is drawn in Magic and signed off
on its extraction; the control logic is SystemVerilog.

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

The limits are the specification's. "Extracted" means the bench simulated the drawn
`mdac` (OTA, CMFB, bias and both banks) from its Magic extraction, with the clock
generator, ladder and comparators on their schematics; "schematic" means the bench
simulates no drawn cell. Rows marked open stand in `signoff/pending` with their reason.
Each figure is the worst over the corners that the row names, from one `make check` in a
fresh clone (`signoff run` on `signoff/dacyc.toml` and `signoff/mdac.toml`).

| Row | Limit | Figure | Run | Netlist | Status |
|---|---|---|---|---|---|
| dc_codes | at most 4 LSB | 1 LSB | adc_dc, tt, ss and ff | extracted | met |
| typical_codes | at most 4 LSB | 1 LSB | adc_typ, tt | extracted | met |
| redundancy | at most 3 LSB | 1 LSB | redundancy, tt and ss | extracted | met |
| power | at most 1.7 mW | 0.440 mW | adc_typ, tt | extracted | met |
| residue_gain | within ±0.2 % | −0.327 % to +0.210 % | mdac_gain, both banks, bank A from the input and from the OTA output, tt, ss and ff (mdac configuration; −0.314 % to +0.203 % in the converter configuration) | extracted | open |
| threshold_high | within ±80 mV, 3σ | −31.9 to +36.7 mV | comp_threshold, 30 samples, tt | schematic | met |
| threshold_low | within ±80 mV, 3σ | −31.2 to +28.2 mV | comp_threshold, 30 samples, tt | schematic | met |
| noise | at most 250 µV | 221.9 µV (an estimate from .noise plus kT/C) | noise, tt at 27 and 85 °C | extracted | met |
| loop_stability | at least 60° | 78.5° | ota_loop, the worst network's margin (amplify; storage 90.9° and more), ff; reset and clear have no differential loop | extracted | met |
| cmfb_stability | at least 45° | 72.3° | ota_loop, the worst network's margin (clear, with the clamps off), ss; amplify 86.9° and more | extracted | met in the converter configuration; open in the mdac configuration while the comparators and ladder on its outputs have no layout |
| startup | at most 20 mV | 9.2 mV | startup, tt, ss and ff | extracted | met |
| logic_failures | 0 | 0 | logic (Icarus) | none | met |
| logic_compared | at least 1000 | 1222 | logic (Icarus) | none | met |
| logic_reset | 0 | 0 | logic (Icarus) | none | met |
| model_sndr | at least 54 dB | 59.05 dB | model, ss, −1 dBFS at 821/4096 fs | model, parameters from the extracted core | met |
| model_agreement | at most 2 LSB | 1 LSB | model_dc, tt, ss and ff | model against extracted | met |
| model_inl (stretch) | at most 1 LSB | 0.70 LSB | model, ss, 65,536 samples 3 % past full scale | model | met |
| model_sfdr (stretch) | at least 66 dB | 68.18 dB | model, ss | model | met |
| flow_setup_slack | at least 0 | 0.456 ns | flow, ss_n40C_1v60 with a 5 % derate | routed logic | met |
| flow_hold_slack | at least 0 | 0.251 ns | flow, ff_n40C_1v95 with a 5 % derate | routed logic | met |
| flow_violations | 0 | 0 | flow, routing and antenna | routed logic | met |

The drawn core itself (`signoff/mdac.toml`): zero errors in Magic's and KLayout's DRC,
an LVS match with its schematic, 91,186 µm².

The project's own rows, which hold the plan's budgets:

| Own row | Limit | Figure | Run | Netlist | Status |
|---|---|---|---|---|---|
| residue_gain_low_supply_hot | within ±0.2 % | +0.190 % | mdac_gain, ff at 1.7 V, vcm 0.85 V (mdac configuration) | extracted | open: met on the extracted core, but the bench's clock generator, ladder and comparators have no layout |
| mdac_offset | within ±1 LSB, 3σ | −0.83 to +0.92 LSB, the offset of steps 1 to 3 after the offset storage, referred to the input (the later steps add about an eighth) | offset, 30 samples, tt | extracted | met |
| ota_gain_swing | at least 67 dB | 67.7 dB | ota_gain, ff | extracted | met |
| threshold errors without mismatch, both paths | within ±20 mV | −4.25 to +4.25 mV | comp_threshold, ss and ff | schematic | met |
| decision_time | at most 2.0 ns | 1.52 ns | comp_threshold, ss | schematic | met |
| ladder_tap_settling | at most 1 mV | 0.78 mV | comp_threshold, ff | schematic | met |
| cmp_reset | at least 0.39 ns, the constraints' minimum delay of `cmp_high` and `cmp_low` from the clk fall | 0.394 ns | clock_edges, clk fall to the first comparator output falling in input mode, ff (0.511 at tt, 0.700 at ss) | extracted | met |
| cmp_after_freeze | at least 0 ns | 0.54 ns | clock_edges, at the top-plate switch gates in the mdac, tt, ss and ff | extracted | met |
| amplify_time | at most 75.5 ns | 74.75 ns | mdac_gain, ff (74.63 at tt, 74.60 at ss) | extracted | met |
| amplify_window | at least 75 ns | 78.6 ns | clock_edges, 47 % and 53 % clk, tt, ss and ff | extracted | met |
| clock_window | at least 75 ns | 78.7 ns | clock_window, 53 % clk, first cycle, tt | extracted | met |
| switch_loop, switch_dac, switch_input | at most 1, 1 and 2 kΩ | 858, 858 and 1555 Ω | switch_ron, ss | extracted | met |

`make check` took 50 minutes 24 seconds on 8 cores in a fresh clone that had the machine
to itself (353 minutes of CPU time), against the 30 minutes allowed, 67 min 35 s in
a clone while up to four single-thread simulations of other work shared the machine,
and 54 min 21 s in the latest fresh clone, which had the machine to itself; earlier clones with fewer benches took 38 min 52 s and 30 min 17 s. The overrun stands in `signoff/pending` under `ci-time`, with three
attempts and the time of each bench in the design notes. One conversion takes about 76 s of CPU
time on the extracted core (adc_typ at tt, 1328 s for 35 µs with seven other runs on the
machine) and 36.7 s on the schematic, against the plan's 30 s. The converter benches
simulate the view that `make extracted` writes, which merges the extracted fingers and
takes couplings under 0.1 fF to ground; it cut `mdac_gain` at tt from 382 s to 256 s of
CPU time and moved its figures by at most 0.006 %. The KLU solver cut it by a further
quarter. Outside CI, `make mismatch` (30 samples of adc_dc at tt) and `make crossings`
(each block's shortest bench at the four crossings of the ranges) are recorded in the
design notes, under Mismatch and Crossings, from the schematic before the core was drawn.

![The drawn mdac: the OTA above its channel, the capacitor array between the two banks](doc/mdac_layout.png)

## Building and checking

The project needs these tools on the path: `signoff` (the sign-off command, which judges
every row and runs Magic, Netgen and KLayout for the drawn core), xschem, ngspice 45 with
`vlnggen` and Verilator, Icarus Verilog, Magic, Yosys, OpenROAD, tclsh and GNU make, the
sky130A kit under `$PDK_ROOT` (default `/opt/pdk`) and the OpenROAD flow scripts under
`$FLOW_HOME` (default `/opt/orfs/flow`). `make layout-png` needs KLayout's Python module
in `$PYTHON_EXE`, and `make datasheet-plots` needs matplotlib in `python3`.

```
make          # netlists, logic, the drawn core, its simulation view, and the typical conversion (adc_typ at tt)
make check    # the above, the own tests, signoff run on both configurations at once, the pending list
make model    # the model's testbench for Icarus and Verilator, into build/model/
make tests    # the own tests, the model's included
make flow     # the control logic through the OpenROAD flow, with its slack, violations and power
make datasheet-plots # doc/model_spectrum.png and doc/model_dnl_inl.png from a model run at ss, and
                     # doc/residue_gain_swing.png from mdac_gain at tt, ss and ff (committed)
make layout-png # doc/mdac_layout.png from the drawn core (committed, made again by hand)
make mismatch # outside CI: 30 mismatch samples of adc_dc at tt and their table of errors
make crossings # outside CI: the shortest benches at the crossings of the ranges
make gain-mismatch # outside CI: 30 mismatch samples of the short gain deck at tt, each bank's mean and 3 sigma
make model-mismatch # outside CI, after make gain-mismatch: the model at ss with each bank's gain at the ends of that spread
```

Only a run whose last line is `SIGNOFF PASS` is signed off. While rows or parts stand in
`signoff/pending`, `signoff run` ends with `SIGNOFF OPEN`, which `make check` accepts and
prints with the list.

The release bars (`signoff run signoff/dacyc.toml --release`, where nothing may be open)
last ended with `SIGNOFF FAIL dacyc (not signed off): 2 passed; failed: spec; not
applicable: logic, liberty, arcs, reference, rebuilt, goals`, on the product sources of
commit 3c25fdd, the first drawn core with its trim fingers. Its one failing item was
`residue_gain` (−0.314 % at ss, extracted), so dacyc is not signed off. The second core's
layout is not in the product yet.

The plan runs the logic in the converter benches as a d_cosim instance of Icarus. Under
ngspice 45 that instance hung at random points of long transients, so the converter
benches run the same SystemVerilog compiled by Verilator (`ngspice vlnggen`), and the
self-checking logic bench runs in Icarus.

The datasheet is `doc/datasheet.rst`.

## The real-number model

`model/dacyc_model.sv` holds the control logic as built and replaces the analog blocks by
the residue equation of each step,
r' = 2·(1 + e)·r − d·(1 + δ)·Vref + 2·Vos, where d is +1, 0 or −1 for the codes 10, 01
and 00. The gain error e belongs to the bank and source of the step (bank A from the input
at step 1, bank A from the OTA output at steps 3, 5, 7 and 9, bank B at the even steps). It
is flat up to 0.3 V per side at the output and follows the line through the 0.3 V and 0.4 V
figures above that, extrapolated beyond 0.4 V. The noise is added once to each input
sample, from the model's own xorshift64* generator and a Box–Muller transform, so both
simulators draw the same sequence. Every parameter is a plusarg in SI units with no
default, and a missing or malformed one stops the run.

| Plusarg | Unit | Meaning |
|---|---|---|
| `+vref` | V | differential reference at the pins (the model has no reference ports) |
| `+gain_a_input_300`, `+gain_a_input_400` | fraction | gain error of bank A on the input sample at 0.3 and 0.4 V per side |
| `+gain_a_output_300`, `+gain_a_output_400` | fraction | the same for bank A on the OTA output |
| `+gain_b_300`, `+gain_b_400` | fraction | the same for bank B |
| `+dac_a`, `+dac_b` | fraction | DAC step error δ of each bank, measured at the pins |
| `+threshold_high`, `+threshold_low` | V | comparator errors from +Vref/4 and −Vref/4 on the residue path |
| `+threshold_high_input`, `+threshold_low_input` | V | the same on the input path (step 1) |
| `+offset` | V | Vos of the equation |
| `+noise` | V rms | input-referred noise |
| `+seed` | integer | seed of the generator, from 1 to 18 digits |

The testbench `model/dacyc_model_tb.sv` converts the inputs of `+inputs=FILE` (one
differential input in V a line, each held through its own conversion) and writes one
decimal code a line to `+codes=FILE`. With `+residues=FILE` it also writes, for each
conversion, the step-code word, the held sample and the nine residues. An input file
that holds anything but plain decimal numbers stops the run. In Icarus, 65,536
conversions take about 11 s.

The `model` and `model_dc` benches are one command, `benches/model.tcl`. At the corner
that signoff gives it, it runs `mdac_gain`, `comp_threshold`, `offset` and (for `model`)
`noise` on signoff's header and netlist, so the core is the extracted one, and writes the
model's plusargs from what they print (the design notes, Model). `model` then converts a
−1 dBFS sine of 821 cycles in 4096 samples for `sndr_db` and `sfdr_db`
(`scripts/sine_fit.tcl`), and a sine 3 % past full scale of 65,536 samples for `inl_lsb`
(`scripts/dnl_inl.tcl -top 1022`). `model_dc` runs `adc_dc` on the transistors at the same
time and converts the same eight inputs with the model, without noise, for
`max_diff_lsb`. The bench exits non-zero when a simulation fails or a figure is missing.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf schematics: ota, ota_boost (the second core's OTA with regulated cascodes, not yet instantiated), mdac_bank, comparator, ladder, clockgen |
| `spice/` | the levels above the leaves: mdac (two banks and the OTA) and dacyc |
| `layout/` | `mdac.tcl`, the Magic script that draws the core from the kit's device generators |
| `logic/` | the control logic, its Verilator wrapper and its self-checking bench |
| `model/` | the real-number model, its testbench and their number parsing, built for Icarus and Verilator |
| `flow/` | the OpenROAD flow of the control logic on sky130hd, its SDC and its timing report |
| `benches/` | ngspice decks of every row, `model.tcl`, the command of the `model` and `model_dc` benches, `coupling.tcl`, the command of the `coupling` bench, and the benches of ota_boost |
| `scripts/` | code-error, mismatch, gain-spread, three-parameter sine-fit and histogram DNL/INL measurements in Tcl, the reduction of the extracted core, the reader of an extraction's couplings, the layout picture |
| `signoff/` | the configurations of the converter (`dacyc.toml`) and the drawn core (`mdac.toml`), the locked limits and the pending list; `signoff/extra/` holds the configurations of `make mismatch`, `make gain-mismatch` and `make crossings`, `coupling.toml`, which runs the `coupling` bench on Magic's extraction of the core until its rows come with the second core, and `ota_boost.toml`, the benches of ota_boost outside the sign-off |
| `tests/` | own tests of the measurements, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots, the design review and the design notes |
