Design notes
============

Each entry records a failure met while the circuit was built, its cause and the
fix. Figures name the bench, the corner and the netlist that gave them.

Logic in the converter benches
------------------------------

Icarus under d_cosim hangs
   The converter deck with the logic as a d_cosim instance running Icarus (``ivlng``)
   stopped making progress at random points of the transient, with no error. The
   hang did not repeat at a fixed time, which points at the thread hand-over in the
   Icarus shim. The converter benches now run the same register-transfer source
   compiled by Verilator through ``ngspice vlnggen``. The self-checking logic bench
   still runs in Icarus.

Verilator ports wider than 32 bits read wrong
   A wrapper with the 36 logic outputs on one vector port gave wrong bits above bit
   31. The wrapper (``logic/dacyc_ctrl_cosim.sv``) splits the outputs into vectors of
   at most 32 bits.

vlnggen names its library after the first ``.v`` file
   With SystemVerilog sources only, the library came out as ``.so``. The Makefile
   builds in its own folder and renames the result.

Control logic
-------------

Capture of the first step's code
   The constraints timed ``cmp_high`` and ``cmp_low`` from the rising clk edge alone,
   on the view that the comparators resolve after clk rises and hold the decision
   through the fall that samples it. Their latches hold it in steps 2 to 9, but in the
   first step the comparators look at the input and clear both outputs in the reset
   half that starts at the clk fall at which the logic captures d1. A block routed with
   a deeper clock tree could therefore pass the constraints and capture d1 as 00. The
   outputs fall 0.394 ns after clk at ff, 0.511 ns at tt and 0.700 ns at ss
   (``clock_edges``, ``cmp_reset_ns``, extracted core with the clock generator and
   comparators on their schematics), and 0.423 ns at ff with −40 °C on the same
   netlists (``signoff sim signoff/dacyc.toml clock_edges --corner ff --at
   temp=-40``), so the hot fast corner is the fastest. The constraints now give both inputs a minimum delay of 0.39 ns from
   the falling edge, and the own row ``cmp_reset`` holds the comparators to it. The
   flow still reads a hold slack of 0.251 ns and a setup slack of 0.456 ns (``flow``).

OTA
---

Residue gain short of two
   The first OTA gave a residue gain error of −0.27 % at tt (``mdac_gain``,
   schematic), against 0.2 %. The output at the fall of φ2e equalled the output
   10 ns earlier, so the error was static. The gain fell from 64.6 dB at zero output
   to about 53 dB at 0.3 V per side because the pmos cascode entered triode at the
   1.2 V output while the current source above it had 0.4 V to spare, and the
   cascode bias tracked the corners poorly (0.57 % at ff). The current sources got
   wider devices, the nmos mirrors L = 2 um, and the cascode bias was rebalanced.
   The large-signal gain at 0.32 V per side then rose above 70 dB, and the error read
   −0.043 % at tt, −0.073 % at ss and −0.067 % at ff (``mdac_gain``, schematic, with
   the first comparator as load). The later reviews widened the bench to both banks,
   ±0.3 and ±0.4 V per side, codes 00, 01 and 10 and the DAC path; the results are in
   the entries below.

Replica bias after merging devices
   Repeated unit devices were merged into single devices with fingers. A tenth-scale
   replica then set ``bias_cm`` 27 mV off at ss, because the kit's corner threshold
   shift depends on total width, and ``startup`` read 22 to 27 mV at ss and ff. The
   replica is now a quarter scale with the core's finger widths (±3.6 mV).

Slow common-mode loop
   A 4.5 um CMFB control device left the common-mode loop at about 7 MHz and the
   held common-mode error of ``ota_loop`` at 37 to 528 mV. The control device now
   carries about half the sink current, which restores 13 to 17 MHz.

False common-mode error in ``ota_loop``
   The bench held the CMFB node through 10 MΩ, and the simulator's gmin currents
   on the switch junctions (a few pA) moved that node by tens of µV, which the OTA's
   gain of about 2000 from the CMFB node to the outputs turned into 10 to 20 mV of
   held common-mode error. The CMFB node is now held by the same DC-only servo as in
   ``noise`` (held error under 4 mV at tt, ss and ff).

Dead bias
   With the start-up device disabled in a copy of the netlist, the bias stayed at
   zero current after the supply ramp (tail 17 pA) while the output common mode read
   0.3 mV from vcm, because the resets tie the outputs to vcm. ``startup`` printed no
   value, as its current check requires (tt, schematic).

Cascodes at the full-scale residue
   At ±0.4 V per side the output cascodes of the first OTA left saturation at ff,
   worst at 1.7 V and 85 °C, while the current sources above and below them kept
   about 0.2 V to spare. The cascode gates now come from self-cascode stacks (MB6A
   and MB6B, MB8A and MB8B): the upper device matches the cascode's current density
   and the lower one runs in triode, so the source nodes sit a fixed fraction of
   vdsat above the current sources at every corner. The mirrors run at about half
   the former current density (MB1 to MB4, MTAIL, MTOPP and MTOPN twice as wide, RB
   shortened to keep the current), the sinks carry less of the branch current, and
   MPCP and MPCN are 200/1 in place of 136/1.5, which keeps their gate area and lowers
   their vdsat. The small-signal gain at 0.32 V per side reads 67.0 dB at tt, 64.4 dB
   at ss and 68.0 dB at ff (``ota_gain``, schematic). The worst residue gain error of
   ``mdac_gain`` over both banks, ±0.3 and ±0.4 V per side, codes 00, 01 and 10 and
   the DAC path reads as follows (schematic):

   .. list-table::
      :header-rows: 1

      * - Circuit
        - tt
        - ss
        - ff
        - ff, 1.7 V, 85 °C
      * - first OTA and clock generator
        - −0.155 %
        - −0.185 %
        - −0.300 %
        - −0.514 %
      * - rebiased OTA, first clock generator
        - −0.202 %
        - −0.231 %
        - −0.278 %
        - −0.303 %
      * - rebiased OTA with MPCP and MPCN 300/1 and a higher fold node
        - not run
        - −0.174 %
        - −0.273 %
        - −0.292 %
      * - rebiased OTA, ``cmp`` behind the bank freeze, reference at the pins
        - −0.130 %
        - −0.167 %
        - −0.122 %
        - −0.197 %

   The first two rows read the reference at its ideal sources, which adds about
   0.07 % to the DAC path, and at ff their worst case is bank B holding the
   comparator kick (see the clock generator). The third row reads the reference at
   the pins but still holds the kick. Its bank A at 0.4 V per side reads −0.205 % at
   the crossing against −0.211 % for the second row, and it loses 0.007 % at ss, so it
   was not kept. In the last row bank A at 0.4 V per side reads −0.179 % at the
   crossing, where the p cascode keeps about 40 mV above its vdsat.

OTA slew at the slow corner
   The plan asks for 40 V/µs into about 1.9 pF, a tail current of about 76 µA. The
   tail reads 57 µA at ss in the first OTA (30 V/µs) and 62.6 µA in the rebiased one
   (33 V/µs, ``startup`` at ss, schematic). A tail of W = 200 µm in place of 160 µm
   read 78.1 µA at ss (41 V/µs) and raised the gain at 0.32 V per side to 67.7 dB at
   ss, but the cascode branches fell to 13.7 µA at ss. ``mdac_gain`` at ss then read
   −0.128 % at 0.3 V per side and +0.019 % on the DAC path at 0.4 V per side, so the
   large steps no longer settle alike, and it was not kept. The kept OTA holds
   ``residue_gain`` at ss (−0.167 %) with the 75 ns window, and the budget stands in
   the pending list at 33 V/µs.

Offset stored in φ1 took the comparator kick
   The first offset storage ran its loop in every φ1. The residue gain error at tt
   rose to −0.85 % at 0.4 V per side (``mdac_gain``, converter deck of the time,
   schematic). At the start of cycle 2 ``look_input`` falls while φ1 is still high, and
   the comparators' selection switches dump the held input onto the OTA outputs
   (40 mV for 0.4 V of input). The storage switches were still closed, so the
   auxiliary pair stored a residue-dependent step. The offset is now stored only in
   the φ2 halves of the clear cycles (``store`` = ``clear`` and φ2), which end before
   any logic output changes, and the stored level is held through the nine steps.

Noise of the storage loop
   With an auxiliary pair of 0.18 times the main gm, the storage loop closed at about
   29 MHz and froze the OTA's wideband noise on the auxiliary gates. ``noise`` read
   424 µV at 85 °C (tt, schematic), of which the stored term was 366 µV, because the
   stored level is the same in every step of a conversion and adds up coherently.
   The referred noise falls with the loop bandwidth, not with the gm ratio alone. The
   auxiliary pair became lvt devices of W = 1 µm and L = 4 µm at about a fortieth of
   the main gm, and 1 pF per side (CLOADP, CLOADN) joins the outputs while the offset
   is stored. ``noise`` then read 228.7 µV at 85 °C (tt, schematic). The drawn core
   widened the pair to W = 2 µm (Drawn core, Offset storage on the extracted core).

Refresh capacitors in the clear cycles undid the stored level
   The slow storage loop needs the outputs to keep their stored difference between
   the three φ2 halves of the clear cycles. Larger refresh capacitors switched in
   during the clear cycles, tried as a preset of the CMFB, were charged to vcm in each
   φ1 and pulled the output difference toward zero in each φ2, and ``offset`` read
   1.30 LSB at three sigma (tt, 30 samples, schematic). They were taken out. The
   output clamps would reset the difference in the same way in every φ1, so they act
   only in the conversion cycles (``clamp`` = φ1 and not ``clear``), and the CMFB runs
   undisturbed through the clear cycles. ``offset`` then read 0.90 LSB, and 0.76 LSB
   once ``cmp`` moved behind the bank freeze (tt, 30 samples, schematic).

Stored level at power-up
   The offset stored right after power-up follows an output common mode that the
   switched-capacitor CMFB has not yet brought to vcm (0.17 V in cycle 0 of the noise
   bench). The auxiliary gates then sat at 0.51 V, the auxiliary tail left saturation,
   and the held common mode of ``ota_loop`` at ff read 22 mV from vcm. In the converter
   the level is stored again in every conversion. ``ota_loop``, ``noise`` and
   ``offset`` now keep ``clear`` high for twelve to sixteen cycles after power-up
   before they measure.

Gain boosting
   ``cells/ota_boost.sch`` is the second core's OTA, with the ports of
   ``cells/ota.sch`` so that it can replace it; nothing instantiates it yet (review
   R23, R24). It is today's folded cascode with each main cascode regulated by a
   booster of its own. A p booster (nmos pair folded into lvt pmos cascodes and an
   nmos mirror, 10 µA tail) holds fold_x at ref_p and drives the gate of MPCx; an n
   booster (regular-threshold pmos pair with an nmos mirror, 5 µA tail) holds sink_x at
   ref_n and drives the gate of MNCx. ref_n and ref_p are the drains of the triode
   devices of the self-cascode stacks (MB6A, MB8A), which sat at the sink and fold
   levels of today's OTA, so the headroom of the swing is unchanged; bias_nc and
   bias_pc now bias only the replica and the p boosters' cascodes. The main cascodes
   are L = 0.5 µm, since the boosters supply the gain and their gates load the
   boosters. The tail is 272 µm (151 µA at tt, 104 µA at ss) and the fold sources
   640 µm, so that each source carries the tail's half plus a branch of half the tail
   (the sinks and the quarter-scale replica grew with them). Each device's reason
   stands beside it in the schematic.

   Benches, in ``signoff/extra/ota_boost.toml`` (it includes ``signoff/dacyc.toml``
   and adds ff, 1.7 V, 85 °C as in ``crossings.toml``, and its own rows):
   ``ota_boost_gain`` is ``ota_gain``'s 20 mV chord centred at ±0.4 V per side, on an
   mdac of its own with ota_boost; ``ota_boost_step`` steps the outputs from vcm to
   ±0.4 V per side in an ideal amplify network (Cs = Cf = 0.5 pF, 50 fF of wiring,
   β = 0.44, 1.9 pF on each output) and reads the error 75 ns after φ2 rises against
   600 ns; ``ota_boost_loop`` is a command that cuts the gate of each main cascode in
   a copy of the netlist and takes each booster's loop gain from a voltage and a
   current injection at the cut (the y parameters seen there, as in Tian's method),
   in the amplify and the reset networks, and the main loop's gain the same way at
   the summing nodes. Run with
   ``signoff sim signoff/extra/ota_boost.toml ota_boost_gain ota_boost_step
   ota_boost_loop --corner tt,ss,ff,ff_low_hot --schematic --samples 0``:

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss
        - ff
        - ff, 1.7 V, 85 °C
      * - chord gain at ±0.4 V per side (at zero)
        - 96.6 dB (98.6)
        - 94.2 dB (95.7)
        - 96.6 dB (99.4)
        - 90.7 dB (97.5)
      * - supply current, boosters and bias included
        - 443 µA
        - 311 µA
        - 617 µA
        - 604 µA
      * - tail current; slew, 20 to 70 % of the step
        - 151 µA; 62.5 V/µs
        - 104 µA; 44.0 V/µs
        - 212 µA; 86.0 V/µs
        - 205 µA; 84.0 V/µs
      * - settling error at 75 ns
        - 0.00013 %
        - 0.00038 %
        - 0.00009 %
        - 0.00018 %
      * - worst booster margin (which)
        - 61.9° (n)
        - 60.5° (n)
        - 60.3° (p)
        - 61.2° (p)
      * - unity gain of the p and n boosters
        - 68, 99 MHz
        - 54, 83 MHz
        - 84, 123 MHz
        - 80, 119 MHz
      * - closed-loop bandwidth; first non-dominant pole
        - 43; 175 MHz
        - 36; 153 MHz
        - 51; 183 MHz
        - 50; 181 MHz
      * - main loop unity gain, margin
        - 37 MHz, 85°
        - 32 MHz, 86°
        - 44 MHz, 85°
        - 43 MHz, 85°

   The slower (p) boosters cross unity at 1.52 to 1.63 times the closed-loop
   bandwidth, and the faster (n) boosters at least 1.49 times below the main loop's
   first non-dominant pole (read where its phase falls past −135°). The 443 µA at tt is 0.80 mW against the plan's
   0.9 mW for the OTA; with the 0.07 mW that the first drawn core spends outside its
   OTA (0.44 mW in all, 0.37 mW of it in today's OTA at 207 µA), the core comes to
   about 0.87 mW against 1.2 mW. ``signoff sim`` judges every row at every corner it
   runs, so ``boost_supply`` (held at tt only) prints ff and the crossing as missed.
   The auxiliary tail sits 14 mV inside triode at zero output at the crossing, as in
   today's OTA.

   Checks as a drop-in, with temporary copies of ``ota_loop``, ``startup`` and
   ``mdac_gain`` whose mdac holds ota_boost (schematic, tt, ss, ff and the crossing):
   differential margins 83.5°, 88.9°, 81.9° and 82.6°, common-mode margins 88.7°,
   78.9°, 89.2° and 91.8°; start-up common-mode error 2.4, 5.7, 1.2 and 2.0 mV; worst
   residue gain error +0.020 %, +0.004 %, +0.025 % and +0.033 %, against −0.130 %,
   −0.167 %, −0.122 % and −0.197 % with today's OTA (the last row of the table in
   Cascodes at the full-scale residue).

   Failures met on the way:

   An n booster folded like the p booster (pmos pair into nmos cascodes and a pmos
   mirror) crossed unity at 110 to 140 MHz with 20° of margin at tt and 42° at ss, and
   a 2 µA step into sink_n rang at about 150 MHz for 30 ns. Its fold and mirror nodes
   sat at 100 to 300 MHz, too close to its unity gain, and the gate capacitance of
   the main cascode, which ties the booster's output to its own input, took more of
   the margin; a shorter MNCx did not help, and 0.1 pF on the booster's output still
   left 43° at ss. A plain pair with a mirror has one inner node: its regular-threshold
   pmos pair (source at 1.22 to 1.32 V) leaves the output (0.88 to 0.94 V, the gate
   of MNCx) room below it at every corner, and a 5 µA tail puts its unity gain at 83 to
   123 MHz with 60.5° to 63.3°.

   The p booster's first cascodes (lvt 28/1) and mirror (4/2) put its fold and mirror
   poles near 100 MHz, and its margin read 44° at tt and 48° at ss. The same W/L at
   about a quarter of the gate area (cascodes 14/0.5, mirror 2/1, sources 26/1) gives
   60.3° to 65.9°.

   A tail scaled to 248 µm read 37.9 V/µs at ss: the step bench loads each output with
   1.9 pF, the feedback network and the OTA's own capacitance, about 2.4 pF in all.
   And the fold sources must carry at least the tail: when the pair steers the whole
   tail into one fold node, that side's cascode cuts off and the differential slew
   falls to the source current (today's OTA steers 89 µA against 79.5 µA sources).
   The tail of 272 µm with sources of 640 µm reads 44.0 V/µs at ss.

   Three faults of the first benches: a dc servo on the summing nodes with the wrong
   sign (the p summing node is the inverting input) let the operating point at the
   crossing latch with the outputs at the rails, while tt and ss found the balanced
   solution by symmetry; a differential current injection of ±0.5 in place of ±1 read
   the main loop's margin as 107° (85°); and a step transient that began from a failed
   operating point (the CMFB node is reached only through capacitors) ran 8 minutes
   with the output common mode 136 mV low. The step bench now starts in the reset
   phase, with the inputs and outputs clamped, and the CMFB node and the auxiliary
   gates start from dc-only servos through 1 GH chokes; it runs in seconds.

Comparator
----------

Threshold mismatch from the selection switches
   The first comparator read 91.7 mV at three sigma on the lower threshold
   (``comp_threshold``, tt, 30 samples, schematic) against 80 mV. Offsetting each
   device by 10 mV in turn showed that the input-selection switch and its replica on
   the reference side gave about 12 mV each. When ``cmp`` rises, the tail falls by
   about 0.85 V and pulls the input gates down through Cgs, and at vcm + vref/8 the
   nfet of an lvt gate is almost off, so the mismatch of the switch resistances sets
   how far each gate has recovered at the decision. The selection switches and
   replicas are now single native nfets (``nfet_03v3_nvt``, 1/0.5), 2.0 to 2.9 kΩ
   near both thresholds at every corner. This departs from the lvt transmission-gate
   rule of the MDAC switches, which was set for their on-resistance budget. An lvt
   gate that matches as well would load each OTA output with about 26 fF instead of
   9 fF.

Input pair that counted twice
   The four 4/0.3 input devices were starved by the tail, so at the trip point only
   the two with the higher gate voltage conducted and each contributed double. The
   pair is now 2/1.5, which keeps both devices of each pair on at vref/8 apart.
   With 30 samples at tt the thresholds read −31.9 to +36.7 mV (upper) and −31.2 to
   +28.2 mV (lower) at three sigma (``comp_threshold``, schematic).

Native devices in ``.noise``
   ``nfet_03v3_nvt`` gives less thermal noise than kT/C predicts (48 uV against
   70 uV at ff, 85 °C). In the noise bench it sits only on the comparator inputs and
   moves the figure by 0.1 uV.

Ladder tap settling
   The first taps had a time constant of 20.7 ns (1.6 pF against 12.9 kΩ) and kept
   8.6 mV of a 14 mV kickback dip 20 ns after a decision, against the plan's 20 ns
   settling. The own row ``ladder_tap_settling`` holds the kick left after 20 ns to
   1 mV. Attempts at tt (``comp_threshold``, schematic):

   .. list-table::
      :header-rows: 1

      * - Change
        - Kick left after 20 ns
      * - unit resistors of L = 17 µm (16.9 µA)
        - 7.9 mV
      * - 6.3 pF on each tap
        - 3.3 mV
      * - a half-size lvt dummy driven from ``cmp`` on each reference input
        - 4.1 mV, threshold error +8.25 mV
      * - 25 pF on each tap
        - 0.91 mV (1.20 mV at ff)
      * - 39 pF on each tap (kept)
        - 0.59 mV, 0.44 mV at ss, 0.78 mV at ff

   The two 140 µm square capacitors take about 0.04 mm² of MIM, and the taps settle
   with about 0.5 µs at power-up. With the small taps the dip during each decision
   had cancelled part of the comparator's offset, so the systematic threshold error
   grew from ±0.25 mV to about ±4 mV.

Latch start state
   The SR latches had no defined state at the operating point and started anywhere
   between the rails. A ``.nodeset`` in the cell does not reach the simulated
   netlist, so ``out`` is now cleared through ``look_input`` and the inverted ``cmp``
   in every reset half while ``look_input`` is high, which the logic holds from reset
   through the first step. ``comp_threshold`` prints no value unless all four latches
   start low. With the first-build comparator put back it printed none (the latches
   started at 1.64 to 1.78 V).

Trip point and kickback cadence
   The first fine decision read more than a step off until the taps reached their
   periodic state, so ``comp_threshold`` skips two decisions. The 1 mV decision pass
   keeps a 60 ns cadence, because at the converter's 166 ns the trip point moved by
   more than 1 mV.

Clock generator
---------------

Comparator clock ahead of the bank freeze
   The pfet gate of the sampling bank's top-plate switch turned off 0.36 ns after
   ``cmp`` rose at tt, because the bank drives it through its gating gate into two
   12 µm pfets, while ``cmp`` came three gates after φ2e. The comparators' kick, about
   3 % of the residue and toward zero, was then held as a gain error. ``cmp`` now
   starts from a copy of that driver and load, followed by an inverter. Measured at
   the switch gates inside a loaded ``mdac``, ``cmp`` rises 1.01 ns, 1.82 ns and
   0.64 ns after them at tt, ss and ff (``clock_edges``, schematic).

Switches
--------

Transmission gates at the slow corner
   A 5 um lvt gate pair measured about 3 kΩ at 0.95 V at ss, −40 °C, 1.7 V, where the
   body effect raises both thresholds. The pfet of every gate is twice the width of
   its nfet, and the widths were set from the on-resistance at that corner
   (``switch_ron`` at ss, schematic: 873 Ω loop, 873 Ω DAC, 1581 Ω input).

Mismatch
--------

Thirty fixed-seed samples of ``adc_dc`` at tt (schematic, ``make mismatch``) gave the
signed code errors below, tabulated by ``scripts/mismatch.tcl``. The worst \|mean\| + 3σ
is 1.90 LSB, against the 4 LSB of ``dc_codes``. Every sample's worst error was 1 LSB.
The mean signed error of the eight inputs, which follows the converter offset, reads
+0.16 LSB with σ = 0.29 LSB. The first build read about 2.3 LSB of σ on eight samples.

.. list-table::
   :header-rows: 1

   * - Input
     - Mean
     - σ
     - \|mean\| + 3σ
   * - −0.7200 V
     - +0.20 LSB
     - 0.41 LSB
     - 1.42 LSB
   * - −0.5143 V
     - −0.40 LSB
     - 0.50 LSB
     - 1.89 LSB
   * - −0.3086 V
     - +0.20 LSB
     - 0.41 LSB
     - 1.42 LSB
   * - −0.1029 V
     - +0.23 LSB
     - 0.43 LSB
     - 1.52 LSB
   * - +0.1028 V
     - −0.03 LSB
     - 0.18 LSB
     - 0.58 LSB
   * - +0.3085 V
     - +0.87 LSB
     - 0.35 LSB
     - 1.90 LSB
   * - +0.5142 V
     - +0.30 LSB
     - 0.47 LSB
     - 1.70 LSB
   * - +0.7199 V
     - −0.07 LSB
     - 0.37 LSB
     - 1.16 LSB

``signoff`` refused the first form of the target's row, which judged the worst
error of each sample, as not measured, because all thirty samples gave the same
count. The row now judges the mean signed error of each sample (``mean_error_lsb``
of ``scripts/mismatch.tcl -mean``), which reads −0.70 to +1.03 LSB at three sigma
(``make mismatch`` run again, tt, schematic), with the same table as above.

Crossings
---------

``make crossings`` ran each block's shortest bench once at the crossings that the
ranges allow and the locked corners leave out: ff at 1.7 V and 85 °C (vcm 0.85 V),
ss at 1.9 V and −40 °C (vcm 0.95 V), ff at 1.9 V and 85 °C with res and cap high,
and ss at 1.7 V and −40 °C with res and cap low. Every row was met (schematic,
``signoff/extra/crossings.toml``, no mismatch samples).

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - ff, 1.7 V, 85 °C
     - ss, 1.9 V, −40 °C
     - ff, passives high
     - ss, passives low
   * - residue_gain (``mdac_gain``)
     - −0.197 %
     - −0.148 %
     - −0.115 %
     - −0.155 %
   * - loop_stability (``ota_loop``)
     - 72.7°
     - 75.2°
     - 73.4°
     - 75.2°
   * - cmfb_stability (``ota_loop``)
     - 86.1°
     - 82.7°
     - 83.5°
     - 85.3°
   * - startup (``startup``)
     - 13.6 mV
     - 1.1 mV
     - 6.5 mV
     - 3.6 mV
   * - switch_loop, switch_input (``switch_ron``)
     - 388 Ω, 636 Ω
     - 478 Ω, 826 Ω
     - 307 Ω, 507 Ω
     - 873 Ω, 1581 Ω
   * - amplify_window (``clock_edges``)
     - 79.4 ns
     - 79.1 ns
     - 79.2 ns
     - 79.4 ns
   * - nonoverlap_min, nonoverlap_max (``clock_edges``)
     - 2.33, 2.46 ns
     - 2.02, 2.14 ns
     - 1.92, 2.03 ns
     - 2.70, 2.85 ns
   * - cmp_lead, cmp_after_freeze (``clock_edges``)
     - 1.90, 0.79 ns
     - 1.57, 1.32 ns
     - 1.56, 0.64 ns
     - 2.10, 1.82 ns
   * - threshold errors, both paths (``comp_threshold``)
     - +3.25, −3.25 mV
     - +3.75, −3.75 mV
     - +3.25, −3.25 mV
     - +4.25, −3.75 mV
   * - decision_time (``comp_threshold``)
     - 0.97 ns
     - 0.99 ns
     - 0.77 ns
     - 1.47 ns
   * - ladder_tap_settling (``comp_threshold``)
     - 0.67 mV
     - 0.52 mV
     - 0.63 mV
     - 0.54 mV

The crossing ff, 1.7 V, 85 °C is the own row ``residue_gain_low_supply_hot`` of the mdac
configuration in CI, on Magic's extraction of the drawn core.

Drawn core
----------

Estimated wire loads
   The schematic leaves carried estimated wire loads (seven in the OTA, 22 in each
   bank) until the core was drawn. They are gone from ``cells/ota.sch`` and
   ``cells/mdac_bank.sch``; the wire loads now come from Magic's extraction of
   ``layout/mdac.tcl``. The OTA schematic took the finger counts of its layout, and
   its bias resistor, drawn 1.41 µm wide, was shortened to L = 25.85 µm to keep the
   89.4 µA tail at tt (``startup``, schematic).

Adjacent output and summing tracks
   The first channel under the OTA ran outp, sump, sumn and outn side by side on m4.
   About 16 fF from each output to its own summing node added to Cf, and the residue
   gain read −3.3 % (``mdac_gain``, tt, extracted). The outputs and the summing nodes
   now lie apart, with a vss track between them.

Residue gain on the extracted core
   With the channel mended the extracted core still read −0.77 % (bank A) and
   −0.61 % (bank B) at tt, against −0.13 % on the schematic (``mdac_gain``, tt).
   Diagnosis on copies of the extracted deck at tt: without any extracted capacitor
   the core reads −0.132 %, so the devices are right; without the ten couplings from
   the summing nodes and the banks' top plates to the outputs it reads −0.41 % and
   −0.24 %. Those couplings are 1.59 fF from ota_inn to outp and 1.38 fF from
   ota_inp to outn, of which 0.36 fF lie in each bank and the rest in the core's
   wiring, and 0.67 fF from each bank's top plates to its own output. A 110 ns
   window in place of 75 ns moved the figures by less than 0.02 % at tt and ff, and
   by 0.11 to 0.14 % in bank A at ss, so the remainder is mostly static: many small
   couplings of the bottom and top plates (removing groups of them moved each bank
   by up to 0.17 %, not always in one direction).

   Attempt 1, a vss shield track in the channel between the outputs and the summing
   nodes: −0.77 % and −0.61 % at tt, no change, because the couplings that remain
   are not in the channel.

   Attempt 2, trim fingers: an outn track under sump and an outp track over sumn,
   each 35 µm long, which add about 3.5 fF of coupling from each summing node to the
   other output and so take from Cf what the parasitics add. The core then read
   −0.27 % (bank A, ss) to +0.41 % (bank B, ff) (``mdac_gain`` on tt, ss, ff and the
   crossing, mdac configuration, extracted). Bank B reads about 0.2 % above bank A
   at every corner, ss reads about 0.2 % below tt and ff about 0.1 % above it, and
   within a bank the codes spread by up to 0.2 %.

   Attempt 3, fingers 31 µm long, to centre that spread: −0.331 % (bank A, DAC path,
   ss) to +0.327 % (bank B, code 01, ff), +0.268 % at the crossing ff, 1.7 V, 85 °C,
   and −0.150 % to +0.232 % at tt (same runs). The spread of 0.66 % is wider than the
   ±0.2 % window, so no trim alone meets ``residue_gain``; it stays in the pending
   list with these figures. The next steps are the asymmetry between the banks and
   the settling at ss.

Second core layout held back
   A second layout of the core, split into one script a block (the OTA, a bank, the
   capacitor array and the core that places them), took out the trim fingers, drew
   the two banks as mirror images with vss shields beside every top-plate track and a
   vss plane over the summing nodes, kept the auxiliary gates behind vss, split the
   OTA's current sources and cascodes into common-centroid halves and put a guard ring
   around the input pair. It met the couplings that the second core is held to
   (``coupling``, tt, Magic's extraction): +0.25 fF (p) and +0.23 fF (n) from each
   summing node toward its own output, against 0.5 fF, and 0.291 fF and 0.299 fF from
   the auxiliary gates, against 0.3 fF. DRC and LVS passed.

   A whole check of the converter with that layout and today's OTA read a residue
   gain of −0.389 % to −0.289 % (``mdac_gain``, tt, ss and ff, converter
   configuration, extracted), −0.361 % at ff, 1.7 V, 85 °C (mdac configuration), an
   offset of steps 1 to 3, referred to the input, of −0.70 to +1.17 LSB at three sigma
   against ±1 LSB (``offset``, 30 samples, tt, extracted), and a model SFDR of
   62.95 dB and INL of 1.13 LSB at ss.
   Without the trim fingers the whole finite-gain error of today's OTA shows, so the
   spread is narrower but the mean lies near −0.34 %, and the offset row no longer
   holds. The layout therefore waits for the boosted OTA (``ota_boost``), which
   reads +0.004 % to +0.033 % of residue gain error on the schematic core, and the
   cause of the offset change is not yet traced. The layout was merged and then
   reverted on the main line, so it stands in the history as the merge of the branch
   ``layout2`` (commit 8292032), and the ``coupling`` bench runs outside the sign-off
   until it returns.

Probes of inner nets under a layout fault
   Where the drawn core does not match its schematic, as under a planted layout
   fault, the extracted netlist keeps only the names of labels, and the benches'
   probes of the OTA's inner nets (cmfb, the bias and auxiliary nodes) found no
   vector. The layout script labels those nets in the core with the schematic's
   flattened names (``xamp_cmfb`` and so on), and the OTA instance is ``xamp`` as in
   the schematic.

Inner nets of a core inside a bench subcircuit
   ``clock_edges`` placed each loaded clock generator and its core in a bench
   subcircuit, and the probes of the top-plate switch gates
   (``xshort.xcore.xbank_a.top_vcm_on``) found no vector on the extracted core. The
   two cores now sit at the deck's top level.

Simulation time of the extracted core
   Signoff's extraction has 804 transistors (every finger a device) and about 3,000
   capacitors, and ``mdac_gain`` at tt took 382 s of CPU time against about 150 s on
   the schematic; ``adc_typ`` at tt took 1370 s, 78 s a conversion. Merging the
   fingers into devices of nf fingers took it to 280 s, and taking the 1,100
   couplings under 0.1 fF (0.8 % of the capacitance) to ground on both of their nets
   to 256 s, with the figures within 0.006 % (bank A code 01 at 400 mV +0.068 %
   against +0.072 %, bank B +0.3075 % against +0.3087 %, trim fingers 35 µm). Taking
   every coupling to ground gave 194 s but moved bank A by 0.09 %, so it was not
   kept. ``make extracted`` writes that view (``scripts/reduce_extracted.tcl``) for
   the converter configuration; the mdac configuration judges Magic's extraction as
   it is.

Time of the whole check
   ``make check`` took 41 to 45 minutes on 8 cores against the 30 allowed (fresh
   clones; 45 min 6 s with both configurations at once, of which the converter
   configuration's rows took 2339 s). Summed over its runs, ``mdac_gain`` (eight
   runs, four in each configuration) took 5896 s of wall time, ``comp_threshold``
   (33 runs) 3863 s, ``adc_dc`` 3564 s, ``ota_loop`` with the layout fault 2812 s,
   ``offset`` (30 samples) 2200 s, ``redundancy``, ``adc_typ`` and ``clock_edges``
   about 1660 s each. The machine is busy throughout, so the time follows the sum of
   the CPU time, most of it in the converter transients and ``mdac_gain`` on the
   extracted core. The reduced view of ``make extracted`` (Simulation time of the
   extracted core) was the first attempt.

   Attempt 2:

   * the KLU solver for every deck: ``mdac_gain`` at tt took 537 s in place of
     720 s (both at once on the same machine) and ``clock_window`` 61 s in place of
     87 s, with the same figures to 0.005 %. With KLU the first time steps of
     ``ota_loop`` failed on the extracted core (time step too small), so that deck
     and ``noise`` keep the older solver;
   * ``ota_loop`` gives no figure, and runs no held analysis, when its transient
     leaves the output common mode more than 20 mV from vcm. Under the layout fault
     the transient leaves it 0.21 V away at tt, and the held operating points that
     followed fell back to a pseudo-transient (1043 s for the fault's three runs);
     the fault's tt run now takes 179 s. In the fault-free runs the transient leaves
     at most 7.9 mV (ss);
   * a coarse pass of ``comp_threshold`` with steps up to 250 ps found the same
     crossings as with 50 ps at tt in half the time, but at ff and in 14 of the 30
     mismatch samples it found false crossings, so the fine pass missed its trip
     points and the thresholds gave no value. The coarse pass keeps 50 ps.

   ``make check`` then took 38 min 49 s (fresh clone, with the 250 ps pass). The
   faults of the mdac configuration took 303 s in place of 1043 s, and ``adc_typ``
   ran about 2100 s of wall time while the machine was full.

   Attempt 3, no run made twice: the crossing ff, 1.7 V, 85 °C is held only by the
   mdac configuration, on Magic's extraction, and that configuration runs
   ``cmfb_stability`` at tt for its layout fault, while the converter configuration
   holds the row at every corner. ``make check`` then took 38 min 52 s (fresh clone,
   294 minutes of CPU time), so the saving went into the other runs' share of the
   machine. A second fresh clone of the same sources, with the two measurement
   scripts' tests added, took 30 min 17 s and 215 minutes of CPU time, so the
   machine's own speed moves the figure by a third. ``adc_typ`` ran 2032 s of wall time, and the 30 samples of ``offset``
   came last. The converter transients on the extracted core (``adc_dc`` at three
   corners, ``redundancy`` at three, ``adc_typ``) hold most of the CPU time, so the
   check stays over 30 minutes on this machine until a conversion costs less, and
   the overrun stands in the pending list.

   With the model's two benches, the routed logic and the longer ``mdac_gain`` of
   R27, ``make check`` took 50 min 24 s in a fresh clone (353 minutes of CPU time).
   Summed over the runs (wall time on the full machine): ``mdac_gain`` of the mdac
   configuration 66 minutes (four runs on Magic's unmerged extraction), ``comp_threshold``
   65, ``adc_dc`` 52, ``model_dc`` 51 (the eight transistor conversions and three block
   decks at each corner), ``offset`` 33, ``mdac_gain`` of the converter configuration
   27, ``clock_edges`` 27, ``adc_typ`` 26, ``redundancy`` 21, ``model`` 12.5 and its
   fault 6. Most of the new cost is ``model_dc``, which converts on the transistors at
   every corner as ``adc_dc`` does. The next fresh clone, with only the datasheet's
   plot script added, took 67 min 35 s while up to four single-thread simulations of
   other work shared the machine.
   With ``ota_loop``'s four networks and the real comparator load, a fresh clone with
   the machine to itself took 54 min 21 s.

Offset storage on the extracted core
   The extracted core read −0.98 to +1.03 LSB at three sigma (``offset``, tt,
   30 samples) against −0.70 to +0.76 LSB on the schematic. On copies of the
   extracted deck at tt, a source in series with one gate at a time gave each
   device's weight: 2 mV on one input device moved the figure by 0.19 LSB, where
   the step equations without storage give about 2.4 LSB, so the storage loop took
   the OTA offset down only about twelve times. The aux pair (18.9 µS, about a fortieth of
   the main gm) has to make up both the OTA's output conductance and the charge that
   the CMFB's refresh capacitors take from the outputs in each cycle. Weighted by
   the kit's mismatch coefficients, the largest terms at one sigma are the pfet
   halves of bank A's loop switches (lvt, 20/0.35, 0.21 LSB each), the input devices
   (0.13 LSB each), bank A's top-plate pfet (0.07 LSB), and about 0.03 LSB each from
   the CMFB sinks, the folded current sources and the nfet halves of the loop
   switches.

   Attempt 1, the aux pair at W = 2 µm in place of 1 µm (30.6 µS, ``ota_loop`` at
   tt): a 2 mV step on one input device then moves the figure by 0.11 LSB, and
   ``offset`` reads −0.83 to +0.92 LSB at three sigma (tt, 30 samples, extracted
   copy with the wider pair). ``noise`` reads 221.8 µV at 85 °C (tt, extracted)
   against 213.6 µV, within the 250 µV. The residue gain moved by about −0.06 %
   in both banks (``mdac_gain``, tt, extracted), and trim fingers of 34 µm in place
   of 31 µm centre it again: −0.315 % (bank A, ss) to +0.328 % (bank B, ff)
   (``mdac_gain`` at tt, ss and ff, converter configuration, extracted).

Capacitor mismatch of the residue gain
   The kit has two forms of ``cap_mim_m3_1``. The one under
   ``libs.tech/ngspice`` (from ``libs.ref``) draws 2.8 %/√(area in µm²) per
   instance, the plan's figure. ``signoff`` loads ``libs.tech/combined``, whose
   ``tt_mm`` section (``MC_MM_SWITCH=1`` in every sample's header) draws
   ``sw_mm_cmim`` = 0.47 %/√(w_c·l_c·mult), with w_c = w + 0.15 µm: six times less.
   200 units of 11.03 µm in one deck read σ = 0.043 % with signoff's header of a sample
   and 0.248 % with the ``libs.tech/ngspice`` ``tt_mm`` section. The extracted core
   keeps each of its 16 bank units as its own instance, so with ``--samples`` each unit
   draws its own value.

   The differential gain is the mean of the two half circuits' 1 + Cs/Cf, so for
   Cs = Cf of effective area A each (n units), σ = k/(2√A), with k the coefficient.
   That is 1.40 %/√A for the plan's k, not the half circuit's 1.98 %/√A of R29. For
   today's two 11.03 µm units (A = 250 µm²) 3σ is 0.045 % with signoff's models and
   0.266 % with the plan's, not 0.38 %.

   ``benches/gain_mismatch.sp`` runs the two code-01 pairs at 400 mV per side of
   ``mdac_gain`` (bank A from the input, bank B) in ten cycles after the warm-up. At tt
   without mismatch (first core, extracted) it reads −0.0080 % (bank A) and +0.1200 % (bank B),
   against −0.0107 % and +0.1138 % from ``mdac_gain`` (``build/runs/gm_tt`` and
   ``build/runs/gain_tt``), in 56 s of wall time against 304 s. The input steps at the
   start of each track cycle. One cycle earlier, as in ``mdac_gain``, it stepped during
   bank A's amplify phase and bank A read −0.029 %. Thirty samples at tt on the
   extracted first core, with its trim fingers (seeds 1 to 30, one at a time, about 25 minutes):

   .. list-table::
      :header-rows: 1

      * - Run
        - Bank A mean, 3σ
        - Bank B mean, 3σ
      * - ``make gain-mismatch``, signoff's models (``build/gain_mismatch``)
        - −0.004 %, 0.090 %
        - +0.124 %, 0.072 %
      * - MIM mismatch off, ``sw_mm_cmim`` = 0 (``build/runs/gm_no_mim``)
        - −0.005 %, 0.083 %
        - +0.123 %, 0.032 %
      * - the plan's 2.8 %, ``sw_mm_cmim`` = 0.028 (``build/runs/gm_plan_sigma``)
        - −0.005 %, 0.253 %
        - +0.129 %, 0.320 %

   The last two runs add ``.param sw_mm_cmim=...`` through ``[spice] include`` in a
   configuration under ``build/`` that includes ``signoff/extra/gain_mismatch.toml``.
   The seeds are the same in all three runs, so the transistors draw alike, and each
   sample's difference from the run without MIM mismatch is the capacitors' part. That
   part has σ = 0.0158 % and 0.0169 % (signoff's models) against 0.0149 % expected, and
   0.082 % and 0.101 % (the plan's k) against 0.089 %. The rest (transistors and
   numerics) is 0.083 % at 3σ in bank A and 0.032 % in bank B, correlated between the
   banks. Its source was not traced here. With the plan's k, bank B misses 0.3 %; with
   signoff's models both banks meet it three times over.

   Sizing for the plan's k, with bank A's other part added in quadrature, and 3σ at
   most 0.25 % (0.3 % with a 20 % margin): two units of 13.5 µm per capacitor
   (A = 363 µm² by the ``libs.tech/ngspice`` area, 373 µm² by signoff's). The
   capacitors then give 3σ = 0.220 %, and the totals are 0.235 % in bank A and 0.223 %
   in bank B. Scaled from the seeds above, where bank B's draws run 14 % high, bank B
   reads 0.250 %. Two units of 13 µm give 0.243 % by expectation but 0.260 % on these
   seeds. So Cs = Cf ≈ 0.75 pF in place of 0.50 pF, and the 16-unit array and its
   dummy ring keep their arrangement at a 2.5 µm larger pitch.

   For the OTA, per side in the amplify phase, the sampling bank goes from 1.00 to
   1.49 pF. The feedback network Cf·(Cs + Cp)/(Cs + Cf + Cp), with Cp taken as about
   0.1 pF, goes from about 0.27 to 0.40 pF. The rest (comparators, CMFB capacitors,
   wiring), about 0.4 pF, is fixed, so the load rises from about 1.67 to 2.29 pF
   (+0.61 pF, +37 %). β rises from 0.455 to 0.469. For the same settling, gm must rise
   by about a third, and for the same slew the current by 37 %: the tail goes from
   89 µA at tt to about 120 µA, and 40 V/µs at ss into about 2.5 pF asks 100 µA in place
   of 76 µA. There is power for it (0.44 mW of 1.7 mW). The input sample's kT/C falls
   from 99 to 81 µV, and the fixed couplings' share of the gain error falls by a
   third. With signoff's models the capacitors need no change for matching; their size
   is then set by noise.

   ``make model-mismatch`` runs the model with the parameters of a ``model`` run at ss
   and each bank's gain moved to the ends of that spread, its DAC step twice as far
   (Cs/Cf = 1 + 2e), in the four combinations. With the parameters of the first core
   (``model``, ss, extracted) the worst SNDR is 56.60 dB (bank A low, bank B high) for
   the spread of signoff's models, and 51.70 dB for the spread with the plan's 2.8 %,
   below the 54 dB that the model's SNDR must keep. On that coefficient the capacitors
   must grow as above.

Benches
-------

Bank A from the OTA output
   ``mdac_gain`` read bank A only on fresh input samples, and its 400 mV pair of bank
   B at code 01 paired an output that followed code 10 with one that followed code 00.
   That pair read +0.225 % at tt (extracted), a step of the preceding code rather than
   a gain. The bench now runs twelve more cases in which bank A amplifies the OTA
   output at step 3, each pair following the codes a 01, b 01, and the bank B pair
   follows a 01 on both sides. At tt bank A reads −0.01 to −0.09 % from the input and
   +0.06 to +0.10 % from the output, and the bank B pair +0.114 % (``mdac_gain``, tt,
   converter configuration, extracted). The deck grew from 54 to 98 cycles, and
   ``signoff sim`` of it at tt took 5 min 38 s against 3 min 3 s, both on a shared
   machine.

Reach of the threshold search
   ``comp_threshold`` searched 120 mV either side of each nominal threshold, less than
   the 200 mV that the redundancy absorbs, so a threshold slip large enough to matter
   gave no figure at all. The coarse pass now takes 24 mV steps over 960 mV, a 2 mV
   pass follows, then the 0.5 mV pass. The figures at tt without mismatch are
   unchanged (+3.75 and −3.25 mV, schematic), and ``signoff sim`` took 96 s against
   92 s. With the upper ladder tap's lower resistor drawn ten times long (the model's
   planted fault), the search reads both thresholds 319.75 mV out, and the model's
   SNDR falls to 25.27 dB (``model``, ss). In the first check with this search, one of the 30
   mismatch samples at tt gave no threshold: its trip point in the 2 mV pass lay
   0.25 mV below the coarse bracket, inside the two decisions that each pass skips,
   so that pass found no crossing. Each pass now starts 4 mV (2 mV pass) and 1.5 mV
   (0.5 mV pass) below the bracket of the pass before.

Measures on a differential voltage
   ``meas ... find v(a,b)`` failed with "no such vector" in a deck that saves the two
   nets separately. The benches form the difference as a vector first.

Vectors lost between analyses
   Control-language vectors belong to the plot of the analysis that made them, so a
   later ``op`` or ``ac`` could not see the transient's results. Values that cross
   analyses are passed as variables.

Held operating point of the noise bench railed
   The first ``noise`` run held the OTA inputs and the CMFB node at their settled
   transient voltages and read a 394 mV output common-mode error at tt, because both
   reach the outputs with a gain of hundreds. The R2 guard printed no value. The
   bench now closes each hold through a 1 GH choke from a noiseless servo source that
   keeps the output where the transient left it (within 5 mV of vcm at tt).

Summing node drift in a bench that never resampled
   With bank A amplifying every cycle for 4 us and never sampling, its summing nodes
   drifted to 0.63 V at 85 °C. The noise bench now runs the converter's own sequence
   (track and clear, then the banks in turn) before the small-signal runs.

Integrated noise is in volts
   ngspice's ``onoise_total`` is the rms value, not its square. The first noise
   figure took its square root once more.

Comparator kick in the residue-gain reads
   The ``mdac``-only ``mdac_gain`` first read bank A −1.2 % and bank B −0.27 % at tt
   (schematic). At the default tolerances one time step of about 0.4 ns spanned the
   fall of φ2e, the opening of the sampling bank's top-plate switch and the rise of
   ``cmp``, so values interpolated at the crossing, and the held charge itself, took
   in part of the comparator kick. Outputs are now read 1 ns ahead of the φ2e
   crossing, and a bench-only marker source places time-step breakpoints every 0.2 ns
   from 0.3 ns before each fall of φ2e. The figures then match a run with 0.02 ns
   steps at the same CPU time.

Reference of the DAC path
   ``mdac_gain`` first took the reference from the ideal sources behind the 20 Ω
   source resistance, so the drop of the ladder current there (about 0.07 %) read as
   a DAC gain error of the MDAC. That drop has its own share of the code-error budget
   (the architecture, Budgets), and the bench now reads the reference at the MDAC's
   pins.

First conversion after reset
   The first conversion after reset ran with the output common mode 63 mV below vcm
   when step 1 was frozen, and every later one within +3.9 to +4.7 mV (``adc_dc`` at
   tt, schematic). The converter benches convert and discard one conversion after
   reset and record the common-mode error of each measured conversion, and the code
   scripts refuse any conversion more than 20 mV from vcm.

Stuck data bits
   A stuck or swapped low data bit moved a code by 1 to 4 LSB, inside the 4 LSB of
   ``dc_codes``. The converter benches save the nine step codes, and the code scripts
   refuse a conversion whose data is not the overlapped sum of its step codes.

Simulation time of a conversion
   One conversion with all five blocks and the logic took about 73 s of CPU time with
   ``reltol=1e-4 method=gear`` and about 49 s with ``reltol=1e-3`` and the default
   trapezoidal method (tt, schematic, 2.9 us of transient holding one conversion).
   The plan allows 30 s. Most of the time is device evaluation of 644 transistors,
   and 27 % of the time points are rejected around the clock edges. The benches use
   ``reltol=1e-3``, which moved ``mdac_gain`` at tt by 0.005 % (−0.2655 % against
   −0.2707 %). After the OTA and comparator were reduced to about 590 transistors,
   ``adc_typ`` at tt took 907 s for 33 us of transient, about 57 s a conversion.
   The KLU solver and a 2 ns step limit in place of 0.5 ns brought ``adc_typ`` at tt
   to 490 s for 35 µs, about 28 s for the 2 µs of a conversion, with the codes of
   ``adc_dc`` unchanged. A 5 ns limit saved at most 7 % more and was not kept, and
   input steps placed on clock edges saved 2 to 3.5 %, within the spread of the
   machine. With the offset storage, the replica driver of the clock generator and
   the latch clear of the comparator, ``adc_typ`` at tt took 641.8 s (36.7 s a
   conversion) on an idle machine. ``mdac_gain`` runs 0.35 µs and then 10.0 µs in
   about 140 s of CPU time for each corner.

Loop margins of ``ota_loop`` by network
   ``ota_loop`` folded its amplify, reset and storage networks into one worst margin,
   and a network with no unity crossing simply took the others' figure. Its reset
   network was φ1 with ``clear`` low, where the clamps tie the outputs to vcm and the
   input resets tie the inputs, so neither loop crossed unity ("no dm unity crossing"
   and "no cm unity crossing" at tt, extracted). The storage network's differential
   margin reads 91.8° at tt, the figure that a copy with no bank in feedback printed
   (design review, R28). The φ1
   halves of the clear cycles, where the clamps are off and the load is lightest, were
   never run, and 0.3 pF per side stood in for the comparators.

   The bench now prints a margin for each network and loop, and the worst of each loop
   under the old names. Each network takes the levels that the logic and the clock
   generator give in one kind of cycle:

   .. list-table::
      :header-rows: 1

      * - Network
        - Cycle and phase
        - Levels
        - On the outputs
      * - amplify
        - a bank A step, φ2
        - ``select_a`` high, ``clear`` low
        - bank B sampling, comparators
      * - reset
        - cycle 11, φ1
        - ``clear`` high, ``track_a`` and ``look_input`` low
        - CMFB sense capacitors, comparators
      * - storage
        - cycles 0 and 1, φ2
        - ``clear``, ``track_a`` and ``look_input`` high
        - 1 pF storage capacitors, auxiliary gates
      * - clear
        - cycles 0 and 1, φ1
        - ``clear``, ``track_a`` and ``look_input`` high
        - CMFB sense capacitors only

   With ``clear`` high the clamps are off (``clamp`` = φ1 and not ``clear``), the inputs
   stay on vcm and the aux gates hold, so the reset and clear networks have a
   common-mode loop but no differential one. The logic changes its outputs at the fall
   of ``clk``, a little before φ1 falls, so the end of φ1 in cycle 10 already runs with
   ``clear`` high, as the reset network does. The φ1 reset of cycles 2 to 10 is left out.
   On a copy of the deck with it added, its largest loop gain read 0.0023 (dm) and
   0.18 (cm) at tt. Both comparators and the ladder now load the outputs as in
   ``mdac_gain``, with ``cmp`` low. In φ1 the converter's comparators have decided, and a
   copy with ``cmp`` high read 75.5° in the reset network against 74.2° (cm, tt), so
   their reset state is the lighter load.

   The first cut gave a figure only when the amplify network had both crossings, but a
   copy with no bank in feedback still printed −83.0°. Its amplify network crossed unity
   at 1.9 MHz. Without a bank, the couplings of the extracted wiring from the outputs to
   the inputs give a feedback factor of −0.008 (positive feedback), and with the light
   load of the comparators that loop reaches unity. A crossing alone does not show a bank
   in feedback. The bench therefore reads the differential feedback factor of the amplify
   network at 1 MHz (0.371 at tt, 0.389 at ss, 0.358 at ff) and gives no figure below
   0.2. It also gives none without both crossings in the amplify network, and none when
   any network's held or settled common mode is more than 20 mV from vcm. The copy with
   no bank now prints "no figure: no bank in feedback in the amplify network" (tt,
   extracted).

   The margins in degrees read as follows (``signoff sim`` of ``ota_loop``; the
   converter configuration at tt, ss and ff, and the mdac configuration at tt on Magic's
   extraction; comparators and ladder on their schematics):

   .. list-table::
      :header-rows: 1

      * - Network
        - Loop
        - tt
        - ss
        - ff
        - tt, mdac configuration
      * - amplify
        - dm
        - 79.9
        - 82.9
        - 78.5
        - 80.0
      * - amplify
        - cm
        - 86.9
        - 87.7
        - 87.4
        - 86.9
      * - reset
        - cm
        - 74.2
        - 72.9
        - 76.0
        - 74.2
      * - storage
        - dm
        - 91.8
        - 98.0
        - 90.9
        - 91.8
      * - storage
        - cm
        - 103.7
        - 99.7
        - 99.1
        - 103.7
      * - clear
        - cm
        - 73.6
        - 72.3
        - 75.4
        - 73.6

   The reset and clear networks have no differential crossing at any corner. The clear
   network sets ``cm_phase_margin_deg`` at every corner, with its crossing at 43 to
   56 MHz, and the amplify network sets ``dm_phase_margin_deg``. Under the mdac
   configuration's layout fault (``cmfb_refresh_stub_layout``) the transient leaves
   the output common mode 0.22 to 0.23 V from vcm in every network at tt, and the bench
   gives no figure, so ``cmfb_stability`` still fails (``signoff run
   signoff/mdac.toml --only faults -j 1``: faults passed, 1 of 1 items).

Model
-----

Decks of the model's blocks
   The model's bench runs the block decks itself, on the header and netlist that
   signoff hands a command. The first ``noise`` run at ss read a 744 mV output
   common-mode error and printed no value, because its holds named inner nets of
   ``mdac`` by their schematic path (``xcore.xbank_a.top_p``), which the extracted
   core does not have, so they landed on new, unconnected nodes. Signoff names those
   nets by the path joined with underscores in the decks it runs, and the model's
   bench now does the same for a cell that the netlist holds flat.

Parameters from the block runs
   Each gain is the mean of its three codes at 0.3 and at 0.4 V per side, from
   ``mdac_gain``. The offset bench prints the output of three code-01 steps from a
   zero input divided by eight, which is 14·Vos/8 in the residue equation, so
   Vos = offset_lsb · LSB · 8/14. The noise is ``input_noise_uv`` at the corner.
   ``model_dc`` runs the model without noise, because the transient that it is
   compared with has none.
