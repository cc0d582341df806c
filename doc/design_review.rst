Design review
=============

The plan was reviewed against the specification and the locked limits before the
circuits were designed. Each finding below names the failing case, its severity, the
change made to the plan and the test or run that covers it. Where that test is not
built yet, the covering entry says so and the part stands in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The configurations listed only the leaves, so a drawn ``mdac`` would never be
       checked by DRC, LVS or extraction, and ``residue_gain`` would pass on schematic
       leaves where 1 fF of routing onto a summing node moves Cs/Cf by 0.2 %.
     - blocker
     - ``signoff/mdac.toml`` lists ``mdac`` alone with its layout, and
       ``signoff/dacyc.toml`` lists ``mdac`` in place of its leaves once it is drawn.
     - ``signoff/mdac.toml`` (DRC in Magic and KLayout, LVS, ``residue_gain`` and the
       crossing row on the extracted netlist); ``signoff/dacyc.toml`` simulates the
       extracted ``mdac`` in every bench that instantiates it.
   * - R2
     - In ``ota_loop`` and ``noise`` the summing nodes and the CMFB node reach only
       capacitors and open switches, so the operating point is undefined and a railed
       output can still print a passing margin or noise figure.
     - major
     - Both benches settle the switched network in a transient, hold the
       capacitor-only nets through bench-only noiseless paths, and print no value when
       the output common mode of the held operating point is more than 20 mV from vcm.
     - ``ota_loop`` (``loop_stability``, ``cmfb_stability``) at tt, ss and ff;
       ``noise`` at tt, 27 and 85 °C; the planted CMFB fault in ``tests/faults/``.
   * - R3
     - With ``test_force`` unwired or ``test_code`` stuck, both forced runs use the
       same d1 and ``redundancy`` passes without testing anything.
     - major
     - ``redundancy`` prints no value unless ``step_codes`` holds the forced d1 and the
       d2 it implies, and each code is within 4 LSB of ideal (639 and 383).
     - ``redundancy`` at tt and ss; the redundancy cases of the own tests.
   * - R4
     - The OTA offset divided by β adds up to about 2.5 LSB of converter offset
       (σ), which ``dc_codes`` without mismatch never shows.
     - major
     - Offset storage in the OTA, at most 0.5 mV at 3σ. It is stored in the clear
       cycles rather than in every φ1 reset (R11, R17).
     - The own row ``mdac_offset`` (steps 1 to 3, 30 samples at tt) and ``make
       mismatch``.
   * - R5
     - The ladder current through 100 Ω of reference source moves the DAC level by
       2.3 LSB.
     - major
     - References reach the pins through 20 Ω with 100 pF.
     - ``adc_dc``, ``adc_typ``, ``redundancy``, ``mdac_gain``, ``comp_threshold`` and
       ``noise`` all use that network.
   * - R6
     - At ss, −40 °C, 1.7 V the body effect lifts both thresholds of a transmission
       gate near vcm, so minimum-width gates miss the 1 kΩ and 2 kΩ budgets.
     - major
     - Every MDAC switch is an lvt transmission gate sized from its on-resistance at
       that corner. The comparators' input-selection switches are native nfets, which
       match better near the thresholds (see the design notes).
     - ``switch_ron`` (the project's own rows ``switch_loop``, ``switch_dac`` and
       ``switch_input`` at ss) and ``residue_gain`` at ss.
   * - R7
     - The 75 ns of ``residue_gain`` was neither the window the circuit gets nor the
       one measured.
     - major
     - The amplify window is φ2 rising to φ2e falling. ``mdac_gain`` sets the clk
       duty so that the window is 75 ns at each corner and prints ``amplify_ns``.
     - ``mdac_gain`` at tt, ss and ff; ``clock_edges`` (the project's own row
       ``amplify_window``) at 47 % and 53 % duty.
   * - R8
     - Stability was shown only with the amplify-phase load, while the reset and
       clear cycles drop the load to about 0.4 pF.
     - major
     - ``ota_loop`` prints the worse margin of the amplify and reset networks.
     - ``loop_stability`` and ``cmfb_stability`` at tt, ss and ff.
   * - R9
     - The OTA power line disagreed with its own current limit.
     - minor
     - Power budget corrected to at most 0.75 mW.
     - ``power`` at tt.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every φ1 reset freezes noise on the OTA input side, and a bench that runs
       ``.noise`` in the amplify phase alone misses it. With offset storage on about
       0.4 pF the term alone reaches about 280 µV at the input.
     - major
     - The ``noise`` bench adds the reset sample. It takes ``.noise`` of the OTA input
       net in the reset network and scales it to the step output by that net's
       capacitance over Cf, which is how the present OTA (without offset storage)
       passes it on. The stored offset adds its own term (R17).
     - ``noise`` at tt, 27 and 85 °C.
   * - S2
     - A constant-gm bias stuck in its zero-current state leaves the OTA outputs at
       vcm through the resets, so the startup row passes on a dead part.
     - major
     - ``startup`` ramps the supply from zero and prints no value unless both mirror
       gates of the bias (the nmos gate voltage and the pmos source-gate voltage) lie
       within 20 mV of a settled reference run at the read time just before 5 µs,
       which is a tenth to a quarter of the mirror current.
     - ``startup`` at tt, ss and ff, and the dead-bias run recorded in the design
       notes.
   * - S3
     - No row holds the routed logic's clock-to-output delay, so a late bank select
       after the φ2 edge destroys a held residue while every row passes.
     - major
     - The flow must constrain every control output to the clock-to-output budget
       (3 ns from the clk pin, clock tree included) at the slow and fast corners,
       count those paths in ``setup_slack_ns`` and fail on any unconstrained output.
     - ``flow``: every output is constrained in ``flow/dacyc_ctrl.sdc`` and counted
       in ``setup_slack_ns``; ``tests/test_flow.tcl`` runs the constraint check on an
       SDC with one output unconstrained and expects it to fail.

Findings of the third review
----------------------------

The first build was run at tt, ss and ff with added probes. R10 to R16 are faults of
the circuit or of a bench that every row passed over.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - At ±0.4 V per side the output cascodes left saturation at ff, worst at 1.7 V
       and 85 °C, while ``mdac_gain`` drove only ±0.3 V with code 01 and passed.
     - blocker
     - The cascode gates come from self-cascode stacks that track the vdsat of the
       current sources, the mirrors run at half their former density and MPCP and
       MPCN are 200/1. ``mdac_gain`` prints the worst error of ±0.3 and ±0.4 V per
       side, of codes 00, 01 and 10 and of the DAC path.
     - ``residue_gain`` at tt, ss and ff; the own row ``residue_gain_low_supply_hot``
       (ff, 1.7 V, vcm 0.85 V) of the mdac configuration; the own row
       ``ota_gain_swing`` at ff.
   * - R11
     - The OTA offset divided by β gave a converter offset of about 7 LSB at 3σ.
     - blocker
     - An auxiliary input pair stores the offset in the φ2 halves of the clear
       cycles and holds it through the nine steps.
     - The own row ``mdac_offset`` (steps 1 to 3, 30 samples at tt) in CI; ``make mismatch``
       (30 samples of ``adc_dc`` at tt) recorded in the design notes.
   * - R12
     - The comparators kicked the OTA output before the sampling bank's top-plate
       switches were off, and the kick was held as a gain error.
     - major
     - ``cmp`` starts from a copy of the bank's top-switch driver.
     - ``cmp_after_freeze`` measured at both gates of the switch inside a loaded
       ``mdac``, the worse of a 47 % and a 53 % clk, at tt, ss and ff.
   * - R13
     - A stuck or swapped low data bit passed every converter row.
     - major
     - The converter benches save the step codes, and the code scripts refuse a
       conversion whose data is not the overlapped sum of its step codes.
     - ``adc_dc``, ``adc_typ`` and ``redundancy``; the own tests with stuck and
       swapped bits.
   * - R14
     - The comparator thresholds ran only as mismatch samples at tt, with no decision
       time and no first-step path.
     - major
     - Own rows on both thresholds without mismatch and on the first-step path, and
       on the decision time at ss.
     - ``threshold_high_nominal``, ``threshold_low_nominal``,
       ``threshold_high_input``, ``threshold_low_input`` at tt, ss and ff and
       ``decision_time`` at ss (``comp_threshold``).
   * - R15
     - The output clamps of the reset lost to the CMFB, and conversion 0 ran with the
       output common mode 21 to 36 mV low.
     - major
     - The output clamps no longer act in the clear cycles, so nothing fights the
       CMFB there. The preset of the CMFB node that the review proposed was tried as
       larger refresh capacitors switched in during clear, which reset the stored
       offset level (see the design notes), and a preset through the output clamps
       in clear would do the same, so no preset is built. The converter benches
       discard the first conversion after reset and refuse a conversion whose output
       common mode is more than 20 mV from vcm.
     - ``startup`` at tt, ss and ff; the common-mode column of the converter benches
       and its own tests.
   * - R16
     - The ``noise`` bench read the frozen sample at the OTA output instead of the
       bottom plates.
     - minor
     - The bench reads the voltage across the sampling bank.
     - ``noise`` at tt, 27 and 85 °C.

Smaller items of the same review: ``ota_loop`` holds the differential operating point
with the servo of ``noise``; the comparator latches are cleared while ``look_input`` is
high, and ``comp_threshold`` prints no value unless they start low; ``code_error.tcl``
refuses repeated rows, ``nan`` and ``inf`` (own tests); the ladder's comment gives the
time constant, and the own row ``ladder_tap_settling`` holds the kick left after 20 ns.

Findings of the review of the corners, the drawn core and the model
-------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - Plain offset storage freezes the OTA's wideband noise on the storage
       capacitor at every step.
     - blocker
     - The auxiliary pair has about a 25th of the main gm (W = 2 µm, L = 4 µm since
       the core was drawn), and 1 pF per side joins the outputs while the offset is
       stored, which narrows the storage loop.
       ``noise`` adds the stored term from ``.noise`` of the storage network, scaled
       by the gain from the auxiliary gates to the step output and summed coherently
       over the steps. ``ota_loop`` adds the storage network, broken at the
       auxiliary gates.
     - ``noise`` at tt, 27 and 85 °C; ``loop_stability`` in the amplify, reset and
       storage networks; ``mdac_offset``.
   * - R18
     - ``mdac_gain`` read only bank A.
     - major
     - ``mdac_gain`` reads bank B at steps 2 and 4 in the same transient and prints
       the worse bank.
     - ``residue_gain`` and ``residue_gain_low_supply_hot``.
   * - R19
     - Once ``mdac`` is drawn, the benches that instantiate ``ota`` or ``mdac_bank``
       alone lose their cells.
     - major
     - Those benches instantiate ``mdac`` with static selects.
     - ``ota_loop``, ``startup``, ``switch_ron`` and ``ota_gain`` instantiate ``mdac``
       and run on its extracted netlist: ``loop_stability``, ``cmfb_stability``,
       ``startup``, ``switch_loop``, ``switch_dac``, ``switch_input`` and
       ``ota_gain_swing``.
   * - R20
     - A fault patched into a drawn cell's schematic no longer reaches the simulated
       netlist.
     - major
     - The CMFB slip moves to a copy of the layout script, and the circuit faults to
       blocks that stay schematic.
     - The fault ``cmfb_refresh_stub_layout`` (the refresh switch's source stub on
       the vcm track of the layout script) fails ``cmfb_stability``, through the
       20 mV guard of ``ota_loop`` rather than a margin; the fault
       ``phi1_late_delay_long`` (one delay device of the clock generator drawn 10 µm
       long) fails ``clock_window``.
   * - R21
     - The converter benches of both issues would take about 157 CPU minutes.
     - major
     - ``mdac_gain`` is an ``mdac``-only deck that steps through its cases in
       10.35 µs (about 140 s of CPU time a corner), and the converter benches run
       with KLU and a 2 ns step limit.
     - The wall time of ``make check`` recorded in the README.

Findings of the review of the drawn core and the first model
------------------------------------------------------------

The landed project was read and measured on copies of the extracted core. R22 to R26,
R29, R35 and R36 concern the second core and the drawn leaves, which are built in part;
R27, R28 and R30 to R34 are mended in this release.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The outputs couple about 4.8 fF into the auxiliary offset-storage gates, a loss
       of loop gain of 0.15 % at tt and ss.
     - blocker
     - At most 0.3 fF from each auxiliary gate to either output.
     - Not in the product: a second layout read 0.291 and 0.299 fF (``coupling``,
       Magic's extraction) but waits for the boosted OTA (design notes, Drawn core, Second core layout held back). ``residue_gain``
       stands in the pending list.
   * - R23
     - Bank A settles 0.03 to 0.13 % short at 75 ns at ss on the extracted core,
       with the tail at 62.6 µA against 89 µA at tt.
     - blocker
     - A bias that holds gm and slew at ss.
     - In part: ``ota_boost`` slews 44.0 V/µs at ss and leaves 0.00038 % of
       settling error at 75 ns in an ideal amplify network (``ota_boost_step``, ss,
       schematic, outside the sign-off). It is not in the core yet, so ``ota-slew``
       and ``residue_gain`` stand in the pending list.
   * - R24
     - Finite gain costs −0.09 to −0.20 % (64 dB chord gain at ±0.4 V per side at ss).
     - blocker
     - Gain-boosted cascodes, chord gain at least 80 dB at ±0.4 V per side.
     - In part: ``ota_boost`` reads 96.6, 94.2, 96.6 and 90.7 dB of chord gain at
       ±0.4 V per side at tt, ss, ff and ff, 1.7 V, 85 °C (``ota_boost_gain``,
       schematic, outside the sign-off). It is not in the core yet, so
       ``ota_gain_swing`` still holds 67 dB.
   * - R25
     - The trim fingers cancel terms that do not scale with metal.
     - major
     - Remove them once R22 to R24 and R26 are cured.
     - Not in the product: the trim stays in ``layout/mdac.tcl`` until the second
       layout, which has none, returns with the boosted OTA (design notes, Drawn core, Second core layout held back).
   * - R26
     - The banks are not mirror images, and the couplings cost −0.41 % (bank A) and
       −0.30 % (bank B) at tt.
     - major
     - Mirrored banks, vss tracks and a plane over the summing nodes.
     - Not in the product: the second layout mirrors the banks and read +0.25 and
       +0.23 fF (``coupling``, Magic's extraction) (design notes, Drawn core, Second core layout held back).
   * - R27
     - ``mdac_gain`` read bank A only on fresh samples, and its bank B pair at 400 mV
       followed codes 10 and 00.
     - major
     - Twelve cases read bank A from the OTA output at step 3, and every pair follows
       the same codes. The model takes three gains.
     - ``residue_gain``; the model's parameters. At tt bank A reads +0.06 to
       +0.10 % from the output against −0.01 to −0.09 % from the input, and the bank
       B pair fell from +0.225 to +0.114 % (design notes, Benches).
   * - R28
     - ``ota_loop`` could pass with no loop in its reset network.
     - major
     - A margin for each network, none borrowed; the reset network with ``clear``
       high as in cycle 11; the clear network of cycles 0 and 1 with the clamps off;
       both comparators and the ladder on the outputs. No figure unless the amplify
       network has a bank in feedback (feedback factor at least 0.2) and both
       crossings.
     - ``loop_stability`` and ``cmfb_stability`` at tt, ss and ff; a copy with no bank
       in feedback gives no figure (design notes, Benches, Loop margins of
       ``ota_loop`` by network).
   * - R29
     - Capacitor mismatch is never judged (3σ of the gain 0.38 % with two 11 µm
       units).
     - major
     - Capacitors for 3σ at most 0.3 %, a ``gain_mismatch`` row and the model's SNDR
       at the 3σ gains.
     - In part: ``gain_mismatch`` runs outside the sign-off (``make gain-mismatch``,
       30 samples at tt on the extracted first core) and reads 3σ of 0.090 % (bank A)
       and 0.072 % (bank B) with the kit's combined models that signoff loads, whose
       MIM coefficient is 0.47 %/√A, and 0.253 % and 0.320 % with the 2.8 %/√A of
       the kit's ngspice models. The differential gain averages two half circuits, so
       two 11 µm units give 3σ of 0.27 %, not 0.38 %, on the larger coefficient
       (design notes, Capacitor mismatch of the residue gain). No row in CI judges it
       yet, and ``model-gain-spread`` stands in the pending list.
   * - R30
     - The model counted the loop gain twice in the DAC term.
     - blocker
     - r' = 2·(1 + e)·r − d·(1 + δ)·Vref + 2·Vos.
     - ``tests/test_model.tcl`` (one step with a known residue, which the old form
       misses by 8 mV); ``model_sndr`` and ``model_agreement``.
   * - R31
     - Verilator's ``$dist_normal`` repeats one draw, so the noise became an offset.
     - major
     - The model's own xorshift64* generator and Box–Muller transform.
     - ``tests/test_model.tcl``: a DC input with 1 LSB of noise gives a code σ
       within 10 % in Icarus and in Verilator, and both give the same codes.
   * - R32
     - ``inl_lsb`` could not come from the −1 dBFS record, and every parameter
       defaulted to zero.
     - major
     - An overdriven sine of 65,536 samples for the histogram; no defaults.
     - ``model_inl``; ``tests/test_model.tcl`` stops on each missing parameter.
   * - R33
     - ``sine_fit.tcl`` checked coherence only for power-of-two lengths.
     - major
     - gcd(cycles, samples) = 1 at every length.
     - ``tests/test_sine_fit.tcl`` refuses 4000 samples of 800 cycles.
   * - R34
     - The flow's constraint check ran in no test, ``violations`` left out antenna
       violations, and hold was timed at ff_100C_1v95.
     - minor
     - A test of the check; antenna violations counted with the routing ones; hold
       at ff_n40C_1v95.
     - ``flow``; ``tests/test_flow.tcl``.
   * - R35
     - In kind analog a row fails while a simulated cell has no layout, so
       ``signoff/mdac.toml`` cannot pass while the clock generator, ladder and
       comparators stay schematic.
     - major
     - Draw them.
     - Not built: the ``/schematic`` items stand in the pending list.
   * - R36
     - Layout hygiene: cell names, absolute placement tables, no guard ring, no
       dummies on the CMFB capacitors, supplies from one side.
     - minor
     - Plain names, relative placement, guard ring, supplies from both sides.
     - Not in the product: the second layout has plain cell names, parts placed
       beside each other, a guard ring and supplies from both sides, but its bank
       still places from tables and the CMFB capacitors have no dummies (design notes, Drawn core, Second core layout held back).

Findings of the review of the constraints
-----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R37
     - d1 is captured at the clk fall where input-mode comparators start to reset;
       the constraints timed them from the rise alone.
     - major
     - A minimum input delay from the fall, the comparators' reset delay.
     - ``flow``; the own row ``cmp_reset``.

