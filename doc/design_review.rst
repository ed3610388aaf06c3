Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each finding below is a failing case that they worked through by hand, and the plan carries its fix. A second reading of the plan and the specification raised two more cases (V1 and V2), which were checked against the first transistor-level circuit. The last column names the run that covers each case and its result. Rows F2 to F8 come from a later review of the circuit with the hold loop still undrawn, and each names its own run. Rows F9 to F14 come from the review of the drawn hold loop and F20 from the review of the work plan that followed it, and they name their own runs, most of them the whole sign-off run of revision b1858ae on a clean clone (``taskset -c 0-1 bash .ci/run``), in which sh_core, the OTA and the flip switches are simulated from their joined extractions. Unless a row names another run, every figure comes from the whole sign-off run of revision fd53942 (``signoff run signoff/klaxon_hold.toml``), in which sh_core is simulated from its extraction and every other cell from its schematic with estimated wire loads. Block figures come from the make target named, on schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - R1
     - The CMFB drove the first-stage PMOS loads, so the common-mode path from the CMFB node to the outputs inverted twice and the loop latched to a rail in the first hold.
     - breaks function
     - The CMFB node drives the second-stage NMOS sinks (one inversion). The first stage sets its own common mode at its load gates through 500 kΩ res_high_po sense resistors.
     - The loop testbench fails unless each loop is negative at 1 kHz, crosses unity once and stays below it above the crossing. The common-mode loop, broken at the OTA outputs, has 96.1 to 99.2 degrees of margin at the four corners. ``make cmrecovery CORNER=...`` on revision e7d20b4 starts the whole IP from a 50 mV common-mode offset and from both rails. After 10 periods the output common mode stood 5.8, -1.3, 2.6 and 10.3 mV from vcm at tt, ss_cold, ss_hot and ff_cold, the same from all three starts, so the loop recovers and what remains is the static offset of the CMFB's level shift, 0.3 mV outside the 10 mV criterion at ff_cold. With the replica sink narrowed from 1 to 0.96 µm (revision 7dbf12b) the same command gives -2.2, -7.3, -5.5 and 3.0 mV, again the same from all three starts.
   * - R2
     - At ss_cold (1.62 V, -40 C) no plain gate or transmission gate conducts between about 0.7 and 1.05 V, so summing-node, flip and CMFB switches would stall.
     - breaks function at ss_cold
     - The flip switches are tracking bootstraps on p2. The summing-node switches hang on a gate_booster riding on vr's own copy (vrb), and the output short and every CMFB switch on gate_boosters riding on vcm.
     - ``make switches CORNER=ss_cold``: input and flip bootstraps at most 98.5 Ω over 0.6 to 1.2 V (limits 150 and 500 Ω), summing-node switch 138 Ω with its terminals at 1.1 V (200 Ω), output short 309 Ω (500 Ω). sfdr and settling at ss_cold: 103.3 dB and 69.9 ns.
   * - R3
     - The summing-node switch carries Cs·dv/dt when p1e opens, and a gate drive that follows the rippled clock level modulates its resistance, giving products near -55 dBFS.
     - misses supply_spur
     - Boosted summing-node switches of at most 200 Ω, with the resistance change under 50 mVpp of ripple at most 20 Ω. The spur bench keeps the clock high levels on the rippled vdd.
     - ``make switches CORNER=ss_cold``: the summing-node switch changes by 9.7 Ω over 50 mVpp of ripple (limit 20 Ω). spur testbench: -75.6 dBFS worst over five mismatch samples at four corners (ss_hot). The repeat on revision 20404ad with the summing-node switches twice as wide (``signoff sim signoff/klaxon_hold.toml spur --samples 0`` on a copy with Mtopp and Mtopn at 20 µm) moved the spur from -85.1 to -86.7 dBFS at tt and from -77.1 to -78.3 dBFS at ss_cold, about 1.3 dB, not 6 dB, so this path does not dominate. The largest spur lies at bin 22, the tone plus the ripple folded, a modulation of the signal path by the supply.
   * - R4
     - M3's gate is doubled to VDD·(1 + kd) while C3 holds only k·VDD - (1 - k)·vin, and from a DC start the first clock edge overstresses the doubler.
     - overstresses a device
     - kd is kept below k by the doubler's capacitor ratio, and the stress bench starts from every capacitor at 0 V with no skip.
     - stress testbench from an all-zero start: 14.0, 88.1, 50.7 and 11.1 mV above vdd at tt, ss_cold, ss_hot and ff_cold.
   * - R5
     - In hold the summing nodes and the CMFB node see only capacitors and off switches, so the operating point of .ac and .noise is undefined and the OTA rails.
     - misses phase_margin, cm_phase_margin, noise
     - Bench-only noiseless paths that act below 100 Hz. Each summing node follows its output as its sampling capacitor does, and the CMFB node is tied stiffly, behind a 0.2 mHz filter, to the output common mode that the transient reached. The bootstrapped gates are held at their transient level through 100 kΩ, because 1 GΩ loses to the precharge path at DC. The loop and noise decks stop with an error when the operating point lies more than 20 mV from the transient at the same phase, and the post script fails when ngspice fell back to a transient operating point.
     - Plain 1 GΩ paths to fixed levels left the common mode open at DC and the guard stopped the run at 99 mV (see the design failures). With the charge-following paths the operating points lie within 1.9 to 2.6 mV of the transient in the loop testbench and within 2.6 to 7.0 mV in the noise testbench, the gates of the switches that are on included.
   * - R6
     - An output stuck at a rail never leaves its band and reads as settled at once.
     - false pass
     - The settling measurement raises unless the final value matches the sample within 2% of the step and the output crossed half the step after the hold edge.
     - Tests on a flat record and on an output that never reaches its sample, both of which raise. A patch that swaps the flip switches' p2 and p2b made the measurement refuse every run (at tt the output settled to 1.79 V against a 0.44 V sample). signoff counts a refused run as no value rather than as a caught fault, so that patch was not kept as a planted fault, and the planted circuit fault is the bias start-up slip that the startup row catches.
   * - R7
     - The noise budget left out the OTA second stage and the flip switches inside the loop.
     - misses noise
     - Miller capacitors of 6.4 pF per side, flip switches under 100 Ω, and every OTA device in the error budget (see C3).
     - noise testbench at 85 C: 141.9, 135.7, 135.7 and 148.8 µV at tt, ss_cold, ss_hot and ff_cold.
   * - R8
     - The first run plan overran CI's time.
     - overruns CI
     - Start from an operating point and skip a few periods (six in the sfdr and spur testbenches, see C9), five mismatch samples, a 180 CPU-minute budget.
     - Whole sign-off of both configurations with the model testbench: about 126 CPU minutes, and about 25 minutes for ``.ci/run`` on 8 cores (README, CPU time)
   * - R9
     - Slew and the second pole were sized at tt only.
     - loses margin
     - Tail current and second stage sized at ss_cold, Rz on the second pole.
     - settling at ss_cold: 69.9 ns with both ends of the input common-mode range. loop at ss_cold: 73.8 degrees
   * - V1
     - vcm was specified with no DC load, but the plan tied the live OTA outputs to vcm in every track phase. A sink-to-load imbalance of 10% then draws about 14 µA from vcm, and a vcm from a 10 kΩ divider falls far enough to starve the OTA tail.
     - breaks function with a weak vcm source
     - The outputs are shorted to each other in track instead of to vcm, so the CMFB keeps control of the common mode and no DC current flows into vcm. The datasheet now gives the vcm current and the source it needs (at most 1 kΩ with at least 10 pF), and every testbench drives vcm through that network. The project's own row vcm_current holds the average current to 5 µA.
     - current testbench: 2.8 to 3.6 µA average over the corners, within the project's 5 µA row
   * - V2
     - The port table set no limit on the input common mode. An input common mode of 1.05 V puts the summing nodes at 0.75 V in hold, which shuts off the OTA tail at ss_cold.
     - misses settling and sfdr off-centre
     - The input common mode is limited to vcm ± 50 mV in the port table, and the settling bench applies both ends of that range.
     - settling at both ends of the range: 41.6 to 69.9 ns. The project's row sfdr_off_centre runs the sfdr testbench at 0.85 and 0.95 V: 98.2 dB at the least (ss_hot).

Review of the first circuit
---------------------------

The first transistor-level circuit was read and simulated at single corners by two reviews, one of the circuit and one of the testbenches and measurements, each finding reproduced in a run or from the netlist. A further review of the change to a separate summing-node level (A1 to A4) followed. Every figure below comes from the whole sign-off run of revision fd53942 unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run, result
   * - C1
     - In hold the CMFB and the loop through Cs and the first stage's common-mode gain share the outputs. With the probe at the OTA outputs ss_cold had 45.7 degrees of common-mode margin, because the tail sat in its knee with the summing nodes at 0.9 V and the OTA's input-to-output common-mode gain reached 1.64.
     - misses cm_phase_margin
     - Summing nodes reset to vr from the bias cell, a short tail under a cascode, and the loop testbench's common-mode probe at the OTA outputs, where both loops are broken.
     - loop testbench: common-mode margin 96.1 to 99.2 degrees at the four corners, inner common-mode loop gain 0.023 to 0.137 at vr ± 90 mV (limit 0.5). Settling with the input common mode at both ends: 41.6 to 69.9 ns.
   * - C2
     - The stress peak at ss_cold came in the second period, before the bias was up, on the CMFB and output-short switches (1.80 V).
     - misses bootstrap_stress
     - C3 of each gate_booster set per instance (9.5 µm on the CMFB's track booster, 11 µm on its hold booster, 15 µm elsewhere), the booster's M6 at 1 µm, CMFB refresh capacitors of 1 pF so the CMFB node follows vbcm within a few periods, and a bias that is up within 0.48 µs of the ramp.
     - stress testbench from an all-zero start: 14.0, 88.1, 50.7 and 11.1 mV at tt, ss_cold, ss_hot and ff_cold, and the same within 0.7 mV after the first microsecond.
   * - C3
     - Noise at ff_cold and 85 C was 157 µV, with the output stage carrying 62% of the hold noise, and the error budget counted the input pair alone.
     - misses noise
     - Sinks of twenty 1/1.5 units per side, Rz 4 µm wide, cascoded loads, Miller capacitors of 6.4 pF per side. The budget counts every OTA device from the loop testbench's own single-device noise and its measured closed-loop bandwidth.
     - noise testbench: 148.8 µV at ff_cold, 141.9 at tt. ``tests/test_budget.py`` holds the budget (151.0 µV) within 10% of a committed .noise case (149.3 µV), taken with 6.0 pF Miller capacitors and before the noise testbench held the input switch gates on the extracted core (design failures). Its track term, 2kT/(Cs + Cp) with the summing node's own 0.3 pF beside Cs, reads 69.3 µV against the case's 64.4 µV, within its test's 10%. With Cs alone it had read 75 µV, 16% high.
   * - C4
     - At ff, 1.98 V and 85 C the output common mode stood 74 mV above vcm, because the vbcm replica was no unit of the OTA's sinks.
     - output leaves its range
     - vbcm from a stack of the OTA's own units into one sink unit, and the project's row output_common_mode (at most 30 mV at the sample).
     - sfdr testbench: 7.5, 1.2, 4.8 and 11.4 mV at the four corners.
   * - C5
     - The SFDR measurement judged dBc only, and sampled a record with p2 inverted without an error.
     - false pass
     - An error unless the fundamental lies within 0.5 dB of 0 dBFS and every sample instant lies inside p2 of its period.
     - ``tests/test_spectrum.py``: an attenuated record and a record with p2 inverted both raise.
   * - C6
     - The spur measurement read a few bins only, and with the tone at bin 21 of 50 the ninth harmonic folded onto the ripple's bin 11.
     - false pass and false fail
     - The largest bin apart from DC, the tone and its harmonics, with the ripple's bin and amplitude read from the recorded vdd, and the tone at bin 17.
     - ``tests/test_spectrum.py``: a spur at bin 22 is found, a ninth harmonic with no ripple is not read as a spur, and a record without vdd raises.
   * - C7
     - The stress measurement found bootstrap devices by hierarchy, so a flat extracted sh_core lost its 28 input-switch devices and still passed.
     - false pass on the extracted core
     - A fixed count of devices in each role, with parallel fingers counted once (input 28, bootstrap 28, booster 48 and line 11 when it was written; since the flip switches and the OTA's reset booster, input 28, flip 55, bootstrap 0, booster 36 and line 9, as the sign-off configuration expects), and an error on any shortfall or excess.
     - ``tests/test_stress.py`` on a flat sh_core case in tests/cases/stress/: complete it passes, with one device removed it raises. The stress testbench on the extracted core counts 28 input devices.
   * - C8
     - The phase margin was read at the first falling unity crossing, so a second crossing would go unseen.
     - false pass
     - klaxon.loop raises unless each loop is negative at its first frequency, crosses unity once and stays below unity above the crossing.
     - ``tests/test_loop.py``: a synthetic loop that crosses unity twice raises, and two-pole loops read their known margins within 0.02 degrees.
   * - C9
     - The transient testbenches tie the CMFB node in the operating point, which could hide the bias's slow start.
     - hides start-up behaviour
     - The tie stays an operating-point aid, and the IP's own start is shown.
     - The sfdr testbench's deck as signoff wrote it for revision 7f1da8e (the same circuit) was run with plain ngspice at tt and ss_cold without the tie (its five lines taken out) and with ten periods skipped, and compared with the tied sign-off figures of revision 20404ad, which skip six. tt: 109.05 dB untied against 108.65 dB tied, within 0.4 dB. ss_cold: 105.40 dB untied against 104.27 dB tied, 1.1 dB apart, just outside the 1 dB asked, at a level 38 dB above the limit. The same ss_cold deck with the tie and ten periods skipped gave 103.54 dB. On revision fd53942 the untied ss_cold deck gives 101.63 dB with ten periods skipped and 101.46 dB with thirty, against 103.33 dB tied, 1.7 dB apart. With reltol ten times tighter (1e-5) and half the time step both decks were run again: 103.18 dB tied and 102.87 dB untied, 0.3 dB apart. The difference at the sign-off tolerances is therefore the simulator's own error, whose largest bin in the difference of the two tied records lies at -115.0 dBFS, 11.7 dB below the spur (``python3 -m klaxon.spectrum floor``), and the tie does not move the figure by more than 0.3 dB. The first such run, with two periods skipped, had found the third period's sample 0.8 mV off at ss_cold, which held the tied figure to 89.9 dB, so the sfdr and spur testbenches now skip six periods.
   * - C10
     - The startup testbench loaded the bias with one device instead of its next stage.
     - breaks the loading rule
     - The startup testbench loads the bias with the OTA, the sampling and load capacitors, the CMFB refresh capacitors on vbcm and the reset booster's capacitor on vrb, and prints the time from the end of the ramp until the bias is up.
     - startup testbench: 8.5 to 12.8 µA after ramps of 1 µs and 100 µs, up 0.06 to 0.48 µs after the 1 µs ramp (the project's row bias_up_time, at most 1 µs).
   * - A1
     - The summing-node common mode in hold spans vr ± 80 mV, and at ss_cold the first cut's first-stage outputs at 0.41 V left the tail 110 mV against 160 mV needed.
     - misses settling and sfdr at the ends of the input range
     - Short PMOS loads that put the first-stage outputs at 0.544 V at ss_cold, an input pair 0.9 µm long, every device saturated over vr ± 90 mV.
     - loop testbench: open-loop gain 68.4 to 72.0 dB at vr ± 90 mV over the corners. sfdr at input common modes of 0.85 and 0.95 V: 98.2 dB at the least.
   * - A2
     - The tail's Vdsat grows from ss_cold to ss_hot, so a fixed offset in vr would leave the tail in its knee at ss_hot.
     - misses cm_phase_margin at ss_hot
     - vr is three input-pair units on three times the reference current above an I·R term of the constant-gm current, so it follows the pair's Vgs and the tail's Vdsat.
     - vr is 1.062, 1.010, 1.091 and 1.035 V at the four corners. The inner common-mode loop gain at ss_hot is 0.072 and 0.027 at the two ends of the span.
   * - A3
     - The booster riding on vr draws a 0.7 mA peak at the p1e fall, which pulls a weak vr low at the sample.
     - narrows A1 and A2
     - The reset booster rides on its own copy of vr (vrb), and vr carries a 1.8 pF MIM.
     - sfdr testbench: vr at the sample lies 0.25 to 0.56 mV below its mean.
   * - A4
     - A MIM load on a booster's gate line lowered k but moved the excess stress into the booster's own M5.
     - misses bootstrap_stress
     - k is set by a smaller C3, and the booster's own devices are in the stress row.
     - stress testbench: all 48 booster devices within the limit at every corner (see C2).
   * - F2
     - The noise was 148.7 µV at ff_cold and 85 C against 150 µV, a margin of 0.9%, with the OTA from its schematic. Drawing the OTA adds summing-node capacitance, which raises the noise gain, and first-stage capacitance, which lowers the crossover.
     - misses noise, and settling, once drawn
     - Four 30 µm Miller units a side (7.4 pF), Rz near 300 Ω, pair and loads of 11 units on a tail of 22 units, and a 1.5 pF MIM load on each output, which lowers the second stage's noise bandwidth. In the layout the summing nodes cross under the centre dummy of the pair on narrow metal3, so each carries about 41.5 fF.
     - noise row with sh_core, the OTA and the flip switches extracted, whole sign-off run of revision 279beab: 131.7 µV at ff, 1.62 V and 85 C, 123.9 µV at tt, 117.0 µV at ss, a margin of 12%. Settling at ss_cold 56.4 ns against 80 ns. The error budget on the extracted loop at ff, 1.62 V and 85 C (``python3 -m klaxon.budget --hold``) gives 132.8 µV. The OTA extracted alone moved the noise from 134.8 to 132.0 µV and the settling at ss_cold from 51.7 to 54.2 ns (README, Results).
   * - F6
     - The noise row ran at 85 C at each corner's own supply, so ff was run at 1.98 V only. At ff, 1.62 V and 85 C the noise read 150.9 µV on the schematics of revision 3cd2441, a miss inside the specified supply range.
     - misses a binding row off the locked corners
     - The locked noise row runs at both ends of the supply range at 85 C. The margin comes from the OTA of F2.
     - the locked noise row at 1.62 V and 1.98 V and 85 C at every corner, whole sign-off run of revision 279beab: 131.7 and 131.1 µV at ff, 123.9 and 123.0 µV at tt, 117.0 and 116.1 µV at ss, all met.
   * - F7
     - The output-short booster kept the 15 µm C3 of the reset line, though its line carries 6 µm of gate, so its k read 0.892 at ss_cold against the rule k ≤ 1 - 0.2 V/vdd (0.877 at 1.62 V), and the comment beside gate_booster claimed the width for 26 µm of gate.
     - latent overstress, and a comment that misstates the sizing
     - xshort has its own 13 µm C3. The comments beside gate_booster (two summing-node resets, 20 µm of gate) and beside the CMFB's track line (c3_width 9.5, k 0.73 at ss_cold) now give the sizes used.
     - ``make boosters CORNER=...`` on the schematics of revision e4545f5 gives k of 0.834, 0.853, 0.848 and 0.808 on the reset line, 0.842, 0.860, 0.855 and 0.814 on the short line, 0.697, 0.727, 0.718 and 0.652 on the CMFB track line and 0.761, 0.786, 0.779 and 0.725 on its hold line at tt, ss_cold, ss_hot and ff_cold, against 0.889, 0.877, 0.877 and 0.899. The stress row in the whole sign-off run of revision 279beab, with the flip switches extracted: 15.7, 86.9, 60.2 and 11.4 mV above vdd at the four corners, limit 100 mV.
   * - F8
     - The OTA's sense resistors were res_high_po 0.5 µm wide and Rz 4 µm, the bias's resistors 1 µm, and the Miller units cap_mim_m3_1 of 40 × 40 µm, sizes the kit's cells do not draw (widths 0.35, 0.69, 1.41, 2.85 and 5.73 µm, MIM at most 30 µm a side). The models take any size, so every testbench ran.
     - the OTA and the bias cannot be drawn as simulated
     - The sense resistors are 0.35 µm wide and 403 µm long (13 drawn segments), Rz 5.73/4.2, the bias's resistors 1.41 µm wide at the same resistance, and the Miller capacitors 30 µm units.
     - LVS of the drawn OTA matches its re-sized schematic (``signoff run signoff/ota.toml``, revision 279beab). On the re-sized schematics of revision 7418a91: phase margin 74.8, 75.0, 71.5 and 80.8 degrees at tt, ss_cold, ss_hot and ff_cold, noise 134.8 µV at ff, 1.62 V and 85 C, bias current 8.5 µA and bias up in 0.51 µs at ss_cold (``signoff sim`` loop, noise and startup).
   * - F4
     - A whole .ci/run took 11.6 minutes on 8 cores and 61.6 minutes on two (revision 3cd2441), and 81.6 minutes on two once the OTA and the flip switches were drawn (revision 1ad6927), because every finger of a drawn block was a device of its own in the extraction.
     - CI fails to land on a small machine
     - One step in ``make layout`` joins the identical parallel fingers of every drawn block's extraction into one device with m and mult equal (``python3 -m klaxon.join``), and signoff simulates that netlist through its ``extracted`` key. The drawn blocks' own testbenches are one operating point and one .ac at each corner, and the bootstrap fault is caught by the short stress testbench.
     - ``make joincheck`` at tt with mismatch off: settling 37.035 ns joined and unjoined, spur -83.17 and -83.14 dBFS, SFDR 104.38 and 105.06 dB at the sign-off tolerances and 105.00 and 105.03 dB at reltol 1e-5 (design failures, Whole-IP testbenches slower on the drawn blocks). ``taskset -c 0-1 bash .ci/run`` on a clean clone of revision b1858ae: 37.0 minutes in all, against 81.6 for revision 1ad6927 (README, CPU time).
   * - F9
     - The re-size for noise raised the OTA's first-stage outputs to 0.78 V at ss_hot, where the first-stage reset M12 (4/0.15, plain gate on p1e) had 19 mV of overdrive, and at most 12 mV at 1.98 V and 85 C. 4.6% of the previous sample stayed in the first stage when p1e fell, and the SFDR at ss_hot was 88.1 dB (revision 1ad6927).
     - loses 11 dB of SFDR
     - M12 takes its gate from a gate booster of the OTA's own riding on vcm (C3 10.5 µm), drawn under the sinks in layout/ota.tcl. The design failure note that called a plain gate enough and the README's account of the memory are corrected.
     - ``make resetgrid RESET_VIEW=extracted`` over every process, passives, supply end and temperature end (revision c72addc): overdrive 291 to 691 mV, 131 to 602 Ω, gate at most 1.573 V above the first stage at 1.62 V. The project's own row first_stage_reset, the first-stage difference left when p1e falls as a share of the previous held sample, at most 0.5%: 0.022, 0.015, 0.049 and 0.010% at tt, ss_cold, ss_hot and ff_cold (4.59% at ss_hot before). SFDR at ss_hot 88.1 dB before and 101.1 dB after.
   * - F10
     - The OTA's own gain row was not run at the crossings: 65.70 dB at ss, 1.62 V, -40 C with res and cap low, inputs at vr + 90 mV, where the input pair had 0.16 V of drain headroom.
     - the project's own row misses inside the specified range
     - vr's I·R resistor is 42 µm long in place of 45.57 µm, which lowers vr by 25 to 37 mV and gives the pair 0.18 V, since the tail cascode had headroom to spare at the bottom of the span. The crossings are corners of signoff/ota.toml.
     - ``signoff run signoff/ota.toml``: 72.1, 69.8, 70.2 and 72.1 dB at tt, ss_cold, ss_hot and ff_cold, 67.6 and 68.3 dB at ss with low passives (-40 and 85 C), 68.0 and 67.6 dB at ff with high passives, all at 1.62 V. The inner common-mode loop gain rose to 0.228 at ss_cold at the bottom of the span against 0.5 (loop testbench).
   * - F11
     - In a hold longer than the 5 MS/s one the output common mode settled away from vcm, -41.0 mV at ss_hot after 1.1 µs with a full-scale sample (hold_cm testbench, revision 8aa2265), while the output common-mode row reads it 95 ns into the hold.
     - output leaves its range at lower sample rates
     - The CMFB node floats in hold and carries the level that the track phase leaves on it, which the weak first-stage reset raised (F9). The sense capacitors are 400 fF, which lowers the sink gates' share of that step from about 1.5 to 0.4 (design failures, Output common mode away from vcm in a long hold), and the boosted reset removes most of the step.
     - the project's own row hold_common_mode, at most 30 mV at the end of a 1.1 µs hold, with the drift over its last 300 ns beside it: 1.6, 6.3, 1.7 and 0.2 mV at tt, ss_cold, ss_hot and ff_cold, drifting at most 0.04 mV/µs.
   * - F12
     - Magic counts metal4 over metal3 inside every MIM unit, about 77 fF on a 30 µm unit, and the README said that this added 318 fF to each side's Miller capacitance in silicon. capm lies between the two metals, so it is not physical.
     - extracted noise and crossover slightly optimistic
     - The README states it as an extraction artefact, the kit notes cover it, and its pending row is gone. ``make mimcheck`` runs copies of the extracted netlists without it (``python3 -m klaxon.mimoverlap``).
     - On the circuit of revision 1ad6927: noise at ff, 1.62 V and 85 C 131.7 µV with the overlap and 134.4 µV without, crossover at ss_cold 22.3 and 22.9 MHz, phase margin 73.95 and 73.62 degrees.
   * - F13
     - The flip measurement read a near-zero resistance where a flip switch was wired to the other output. The stress row's role counts in C7 (28, 28, 48, 11) no longer matched the configuration.
     - false pass, and a stale record
     - klaxon.flip refuses a run whose four readings lie more than a factor of two apart, as well as a current from the output into the bottom plate. C7 now gives the counts of the configuration.
     - ``tests/test_flip.py``: the flip testbench's record with xflipp between botp and outn (schematic, tt) raises, and so does the same record with only its near-zero end. The stress testbench counts input 28, flip 55, bootstrap 0, booster 36 and line 9 devices.
   * - F14
     - The input pair's own rings carried no contact, and the tail and tail-cascode rows had no end dummies.
     - substrate pickup and edge mismatch in the most sensitive devices
     - Every ring of the OTA is tied with contacts to its rail, and every matched row ends with dummies.
     - ``signoff run signoff/ota.toml``: DRC (Magic and KLayout) clean, LVS match, open_loop_gain met at all eight corners, the planted pair fault caught by LVS.
   * - F20
     - A planted circuit fault that patches a drawn block's schematic alone leaves the extraction that the rows simulate unchanged, so it is either not seen or breaks the extraction's match.
     - a fault that no longer earns its catch
     - The bootstrap plate fault patches boot_switch's schematic and its drawn cell together and is rebuilt with ``make netlists layout``. Layout faults rebuild only their block's GDS, because the join step refuses an extraction that does not match. The start-up fault patches the bias schematic, which is not drawn yet.
     - Whole sign-off run of revision b1858ae: the bootstrap plate fault fails bootstrap_stress at every corner (140.7 to 269.5 mV against 100 mV), the start-up fault fails startup at every corner, and LVS catches the core's unit on the far track and the OTA's swapped pair fingers.
