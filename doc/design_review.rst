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
     - Not built yet: the layout and ``signoff/mdac.toml`` stand in the pending list
       under ``layout``.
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
     - Offset storage in the OTA during the φ1 reset, at most 0.5 mV at 3σ.
     - Not built yet: offset storage and ``make mismatch`` stand in the pending list
       under ``offset-storage``.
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
       passes it on. Offset storage will change the scale to 1/β and must bring its
       storage capacitor and reset bandwidth into the same term.
     - ``noise`` at tt, 27 and 85 °C; offset storage is in the pending list.
   * - S2
     - A constant-gm bias stuck in its zero-current state leaves the OTA outputs at
       vcm through the resets, so the startup row passes on a dead part.
     - major
     - ``startup`` ramps the supply from zero and prints no value unless the tail and
       both cascode currents are within 20 % of their settled values at the read
       time just before 5 µs.
     - ``startup`` at tt, ss and ff, and the dead-bias run recorded in the design
       notes.
   * - S3
     - No row holds the routed logic's clock-to-output delay, so a late bank select
       after the φ2 edge destroys a held residue while every row passes.
     - major
     - The flow must constrain every control output to the clock-to-output budget
       (3 ns from the clk pin, clock tree included) at the slow and fast corners,
       count those paths in ``setup_slack_ns`` and fail on any unconstrained output.
     - Not built yet: the flow stands in the pending list under ``flow``.
