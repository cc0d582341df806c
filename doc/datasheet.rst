dacyc datasheet
===============

dacyc is a 10-bit, 0.5 MS/s cyclic analog-to-digital converter on the sky130A process
for the I/Q baseband of a narrowband sub-GHz receiver. One fully differential
folded-cascode OTA serves two MIM capacitor banks that take turns, so that one bank
amplifies its held residue by two and subtracts the DAC level while the other samples
the OTA output. Two StrongARM comparators with differential-difference inputs compare
the residue with plus and minus Vref/4 from a resistor ladder. Each of nine steps
resolves a 1.5-bit code, and the control logic adds the codes with one bit of overlap,
so comparator errors up to Vref/4 are absorbed and the linearity rests on the
capacitors and the OTA gain.

Every figure below names its run: the bench, the corner and the netlist. "Extracted"
means the drawn core (OTA, CMFB, bias and both banks) was simulated from its Magic
extraction with the clock generator, ladder and comparators on their schematics.
"Model" means the real-number model with parameters from those block simulations at
the corner.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 44

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     - one supply domain
   * - inp, inn
     - input
     - vcm ± 0.4 V
     - differential input, full scale ±0.8 V
   * - vrefp, vrefn
     - input
     - vcm ± vref/2
     - reference, vref = 0.8 V, through at most 20 Ω with at least 100 pF at the pins
   * - vcm
     - input
     - vdd/2
     - common mode of input, output and reference
   * - clk
     - input
     - CMOS
     - 6 MHz step clock, duty cycle 47 % to 53 %
   * - rst_n
     - input
     - CMOS
     - asynchronous reset, active low
   * - test_force, test_code[1:0]
     - input
     - CMOS
     - test mode: force the first step's code
   * - data[9:0]
     - output
     - CMOS
     - conversion result
   * - valid
     - output
     - CMOS
     - one-cycle strobe of data
   * - step_codes[17:0]
     - output
     - CMOS
     - raw step codes, d1 in bits 17:16

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Corner
     - Process
     - Supply
     - Temperature
   * - tt
     - typical
     - 1.8 V
     - 27 °C
   * - ss
     - slow, resistors and capacitors high
     - 1.7 V
     - −40 °C
   * - ff
     - fast, resistors and capacitors low
     - 1.9 V
     - 85 °C

vcm is half the supply at each corner. The crossings of these ranges (fast and hot at
1.7 V, slow and cold at 1.9 V, the passives at the other extreme) were run outside the
sign-off with each block's shortest bench; the design notes, Crossings, hold the results.

Transfer function and timing
----------------------------

A conversion takes twelve cycles of ``clk`` (2 µs). Cycle 0 tracks the input on bank A,
the input is sampled at the fall of φ2e in cycle 1, cycles 2 to 10 run the nine steps,
and cycle 11 clears both banks and the OTA. Each logic cycle starts at the falling edge
of ``clk``, and every output changes only there. ``valid`` is high for one cycle from the
start of cycle 11, with ``data`` stable.

The output is the overlapped sum of the step codes, data = Σ dj·2^(9−j) for j = 1 to 9,
a mid-tread code from 0 to 1022 with 511 at zero input. One LSB is vref/512 = 1.5625 mV,
and the ideal code of a DC input v is 511 + round(v/LSB), clipped to 0 and 1022. Code
1023 never occurs.

In test mode (``test_force`` high) the first step takes ``test_code`` in place of the
comparators' decision d1, both for the DAC and for the addition. Converting one input
under both codes that keep the residue in range checks the redundancy, and
``step_codes`` brings out every step's decision.

Performance
-----------

.. list-table::
   :header-rows: 1
   :widths: 26 18 16 28 12

   * - Parameter
     - Limit
     - Figure
     - Run
     - Netlist
   * - DC code error, eight inputs across ±0.72 V
     - at most 4 LSB
     - 1 LSB
     - adc_dc, tt, ss and ff
     - extracted
   * - DC code error, sixteen inputs including the ends and the step thresholds
     - at most 4 LSB
     - 1 LSB
     - adc_typ, tt
     - extracted
   * - Disagreement of the two first-step codes at ±0.2 V
     - at most 3 LSB
     - 1 LSB
     - redundancy, tt and ss
     - extracted
   * - SNDR at −1 dBFS, 821/4096 of the sample rate
     - at least 54 dB
     - 59.05 dB
     - model, ss
     - model
   * - SFDR at −1 dBFS (stretch)
     - at least 66 dB
     - 68.18 dB
     - model, ss
     - model
   * - INL, code density of 65,536 samples (stretch)
     - at most 1 LSB
     - 0.70 LSB
     - model, ss
     - model
   * - DNL, same record
     -
     - −0.71 to +0.17 LSB
     - model, ss
     - model
   * - Model against transistors, eight DC inputs
     - at most 2 LSB
     - 1 LSB
     - model_dc, tt
     - model and extracted
   * - Input-referred noise, an estimate from .noise plus kT/C
     - at most 250 µV
     - 221.9 µV
     - noise, tt at 85 °C
     - extracted
   * - Comparator threshold error, 3σ of 30 samples
     - within ±80 mV
     - −31.9 to +36.7 mV
     - comp_threshold, tt
     - schematic
   * - Residue gain error after a 75 ns amplify window
     - within ±0.2 %
     - −0.314 to +0.203 %
     - mdac_gain, tt, ss and ff, both banks, bank A from the input and from the OTA
       output
     - extracted
   * - Offset of steps 1 to 3 after the offset storage, referred to the input (the
       later steps add about an eighth), 3σ of 30 samples
     - within ±1 LSB
     - −0.83 to +0.92 LSB
     - offset, tt
     - extracted
   * - Phase margin of the differential loop, worst network
     - at least 60°
     - 78.5°
     - ota_loop, tt, ss and ff (amplify network at ff)
     - extracted
   * - Phase margin of the common-mode loop, worst network
     - at least 45°
     - 72.3°
     - ota_loop, tt, ss and ff (clear network at ss)
     - extracted
   * - Output common-mode error 5 µs after a supply ramp
     - at most 20 mV
     - 9.2 mV
     - startup, tt, ss and ff
     - extracted

The residue gain error is not met: it stands open in the sign-off with three recorded
attempts (the design notes, Drawn core). The model's SNDR carries that error, because
its gain and DAC parameters come from the same ``mdac_gain`` run at ss.

.. figure:: residue_gain_swing.png

   Residue gain error against output swing at tt, ss and ff (mdac_gain, converter
   configuration, nominal, extracted core with the clock generator, ladder and
   comparators on their schematics). Each pair of outputs at one code gives one point;
   the DAC step error of each bank is in the panel's title, and the red lines are the
   specification's limit of ±0.2 %. The error moves by at most 0.03 % between 0.3 and
   0.4 V per side; the spread between corners and between the two readings of bank A
   is what misses the limit.

.. figure:: model_spectrum.png

   Output spectrum of the model at ss with a −1 dBFS input at 821/4096 of the sample
   rate (model, ss, parameters from the extracted core).

.. figure:: model_dnl_inl.png

   DNL and INL of the model at ss from the code density of a sine 3 % past full scale.
   The steps at codes 380 and 642 are the major transitions of the first step, where
   bank A's DAC error of −0.31 % (mdac_gain, ss, extracted) shows.

Power
-----

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Power
     - Run
   * - Analog: OTA, banks, comparators, ladder, clock generator, references
     - 0.440 mW
     - adc_typ, tt, extracted, converting
   * - Control logic, routed
     - 0.030 mW
     - flow, typical Liberty view at 1.8 V and 25 °C, an estimate with the
       default activity of OpenSTA
   * - Total
     - 0.470 mW
     - against the specification's 1.7 mW

The converter benches run the control logic as a co-simulated digital model that draws
no current, so the logic's figure comes from the flow's power report alone.

Control logic
-------------

The control logic is routed with the stock OpenROAD flow on the sky130hd library. Every
output is constrained to 3 ns from the ``clk`` pin, clock tree included, with a 5 %
derate. Setup is timed at ss_n40C_1v60 and hold at ff_n40C_1v95.

The logic captures d1 at the clk fall at which the comparators, looking at the input,
start to reset, so the clock insertion to the capturing flops plus their hold time must
stay below the comparators' reset delay from ``clk`` to the first comparator output,
both at half supply, of 0.394 ns at ff (0.511 ns at tt, 0.700 ns at ss; ``clock_edges``,
extracted core with the clock generator and comparators on their schematics), which the
constraints give ``cmp_high`` and ``cmp_low`` as a minimum delay of 0.39 ns from the
falling edge.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - Setup slack
     - 0.456 ns
     - at least 0
   * - Hold slack
     - 0.251 ns
     - at least 0
   * - Routing and antenna violations
     - 0
     - 0

The self-checking bench of the logic (``logic``, Icarus) compares 1222 conversions with
an integer reference and finds no difference, and no output bit is unknown after reset.
The specification asks for at least 1000 conversions and no failure.

Layout
------

The drawn core measures 91,186 µm². The clock generator, the ladder and the comparators
are not drawn yet.

.. figure:: mdac_layout.png

   The drawn core: the OTA above its channel and the common-centroid capacitor array
   between the two banks.

Sign-off status
---------------

dacyc is not signed off. ``signoff run signoff/dacyc.toml --release``, which counts
every pending row as a failure, was run once on the product sources of commit 3c25fdd,
the first drawn core with its trim fingers, and ended with this line:

.. code-block:: text

   SIGNOFF FAIL dacyc (not signed off): 2 passed; failed: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals

Of the 37 items of its ``spec`` check, 36 passed and the three planted faults were
caught. The one failure was ``residue_gain``: −0.314 % against ±0.2 % (bank A's DAC
step, ss, extracted first core), with +0.203 % at ff as the other value outside. The
second core's layout is not in the product yet (design notes, Drawn core).
