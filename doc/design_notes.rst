Design notes
============

Each entry records a failure met while the first circuit was built, its cause and
the fix. Figures name the bench, the corner and the netlist that gave them.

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
   the first comparator as load). With the present comparator the error reads
   −0.047 % to −0.085 %, worst at ff (``mdac_gain`` at tt, ss and ff, schematic, in
   the fresh-clone ``make check``). The small-signal gain at ff is short of the
   plan's 67 dB and stands in the pending list.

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
   The thresholds now read within ±31 mV at three sigma at tt, ss and ff, with a
   systematic error under 1 mV (``comp_threshold``, 30 samples, schematic).

Native devices in ``.noise``
   ``nfet_03v3_nvt`` gives less thermal noise than kT/C predicts (48 uV against
   70 uV at ff, 85 °C). In the noise bench it sits only on the comparator inputs and
   moves the figure by 0.1 uV.

Ladder tap settling
   The ladder taps are one time constant of 20.7 ns. After a decision the tap dips by
   about 13 mV and keeps 7 mV of it 20 ns later, so the plan's 20 ns settling budget
   is not met on a strict reading. The tap is back within 1.2 mV by the next
   decision, 166 ns later, which is the time that matters for the thresholds.

Switches
--------

Transmission gates at the slow corner
   A 5 um lvt gate pair measured about 3 kΩ at 0.95 V at ss, −40 °C, 1.7 V, where the
   body effect raises both thresholds. The pfet of every gate is twice the width of
   its nfet, and the widths were set from the on-resistance at that corner
   (``switch_ron`` at ss, schematic: 873 Ω loop, 873 Ω DAC, 1581 Ω input).

Benches
-------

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

Simulation time of a conversion
   One conversion with all five blocks and the logic took about 73 s of CPU time with
   ``reltol=1e-4 method=gear`` and about 49 s with ``reltol=1e-3`` and the default
   trapezoidal method (tt, schematic, 2.9 us of transient holding one conversion).
   The plan allows 30 s. Most of the time is device evaluation of 644 transistors,
   and 27 % of the time points are rejected around the clock edges. The benches use
   ``reltol=1e-3``, which moved ``mdac_gain`` at tt by 0.005 % (−0.2655 % against
   −0.2707 %). After the OTA and comparator were reduced to about 590 transistors,
   ``adc_typ`` at tt took 907 s for 33 us of transient, about 57 s a conversion.
