Design failures
===============

Each note gives a failure met while the circuit was designed, its cause and its fix. Figures come from the schematic with estimated wire loads.

Bias stuck at start-up at ss_cold
---------------------------------

The beta-multiplier held a stable state at 0.3 µA at ss_cold. The start-up device drained into the PMOS gate line and was switched off by a weak 1/1 device, so it clamped the gate line to nbias. The kick now goes from vdd into nbias, the switch-off device is a 2/1 mirror of nbias, and the PMOS mirror is 40/1. The bias starts at every corner from ramps of 1 µs and 100 µs.

Input pair gm twice its target
------------------------------

A weak-inversion input pair wide enough for the tail's headroom gave 1.3 to 2 mS and a 100 MHz crossover. Resistors in series with the tail would have cost 40 mV of headroom, so one res_high_po between the sources of a split tail set gm1 near 0.7 mS with no DC drop. The degeneration was later dropped for noise (see Noise of the OTA).

CMFB too slow to recover from a rail
------------------------------------

With 50 fF refresh capacitors the sense capacitors and the sink gates kept about 0.65 of the common-mode error each period, which left 14 mV after 10 periods from the low rail. The refresh capacitors were raised to 200 fF, and later to 1 pF (see Output common mode and start-up with long sinks).

Output common mode off by 9 to 15 mV
------------------------------------

The switched-capacitor CMFB is a pure level shift in steady state, so any error of vbcm appears one for one at the outputs. Switch charge and the Vds mismatch of the replica added to about -12 mV. The replica sink was widened from 2.0 to 2.6 µm.

Output common mode 70 to 130 mV high
------------------------------------

After the sinks became 10/1.5 and the tail 96/2, the replica in the bias no longer ran at the OTA's current densities, and the outputs sat 67 to 130 mV above vcm. That raised the flip switches' inputs and their stress. The replica now starts from one tail unit at the tail's own length and carries the load, second-stage and sink current densities of the OTA. The output common mode now returns to within -22 to +9 mV of vcm at the four corners (``make cmrecovery`` at tt, and copies of its deck with the model section, supply and temperature of each other corner).

Loop and noise operating points away from the hold state
--------------------------------------------------------

The first loop and noise decks tied the summing nodes and the CMFB node to fixed levels through 1 GΩ. Both loops are capacitive, so at DC the differential and the common-mode loop were open, and a fraction of a millivolt on the CMFB node moved the outputs by 99 mV. The guard against the transient stopped the run, as it must. The bench paths now follow the charge that the circuit keeps: each summing node follows its output as its sampling capacitor does, and the CMFB node is tied stiffly to the output common mode of the transient. The operating points now lie within 2 to 7 mV of the transient (loop testbench 2 to 5 mV, noise testbench 3 to 7 mV).

Settling read the clock edge
----------------------------

The first settling measurement ran to the midpoint of p2's fall. The flip switch begins to open half an edge earlier, and the kick it gives the output counted as a late excursion, so every hold read 397 ns. The window now ends 1 ns before the midpoint of the edge.

OTA memory through the track phase
----------------------------------

The outputs are shorted together in track, but the first stage of the OTA kept the previous hold's differential level. Its outputs see only the Miller capacitors and the 500 kΩ common-mode sense resistors, whose time constant is near 1 µs. When p1e opened, the second stage drove the outputs back toward the previous sample, so each hold started about 0.48 V on the wrong side and slewed about 1.07 V. Settling at ss_cold was 78 ns against 80 ns, and the gain error was -0.65%, the share of the previous sample that remained. An NMOS on p1e now shorts the two first-stage outputs in track. The gain error fell to -0.04% and settling at tt to 45 ns. Its plain gate later proved too weak at 85 C (see First-stage reset without overdrive).

Slow common-mode start in the settling bench
--------------------------------------------

With the larger Miller capacitors the output common mode took more than the two skipped periods to settle from the operating point, in which the CMFB node had no DC level of its own. The first hold at ss_cold sat at a common mode of 1.2 V and settled in 132 ns. The transient benches now tie the CMFB node, through 100 GΩ behind a 1 mHz filter, to the level that puts the outputs at vcm in the operating point. The first hold at ss_cold then settles in 69 ns like the others.

Input common mode reaching the outputs in hold
----------------------------------------------

In hold each summing node follows its output through its sampling capacitor, so the OTA's gain from input common mode to output common mode closes a second common-mode loop beside the CMFB. A rise of the input common mode raises the tail current through the tail's finite output resistance, pulls the first-stage outputs down and turns the second-stage PMOS on harder, so this loop is positive. Where its gain passes one, the CMFB loop measured at its own node turns positive at 1 kHz, although the clocked transient still recovers from both rails because the CMFB path is the stronger. The loop testbench then withholds cm_pm_deg. The attempts, each with the loop testbench at the four corners:

.. list-table::
   :header-rows: 1

   * - Tail halves
     - CMFB loop at 1 kHz
     - Other effect
   * - 48/1
     - positive at ss_cold (-172 degrees)
     - none
   * - 96/2
     - positive at every corner (-178 degrees at tt)
     - none; an earlier pass at ss_cold came from the gate-holding flaw below
   * - 192/4
     - negative at every corner, margin 80 to 87 degrees
     - tail current 200 µA at ss_cold squeezes the input pair, so settling at ss_cold reads 251 ns and SFDR at ss_hot 76.6 dB
   * - 168/4
     - negative at ss_cold with a phase that wraps, positive at ss_hot
     - none
   * - 144/4 (kept)
     - negative at tt and ff_cold, positive at ss_cold and ss_hot
     - none

The loop's gain stays near one at the slow corners whatever the tail length, so the cure is a better common-mode rejection of the first stage (for example a cascoded tail, which needs a lower input common mode, or loads with more gm) and stays open.

Switch gates held by 1 GΩ in the loop and noise testbenches
-----------------------------------------------------------

The bench paths that hold a bootstrapped gate at its transient level in the operating point were 1 GΩ. At DC the precharge device M3 and M8 pull the gate toward vdd - 2Vt, and 1 GΩ loses to them, so the flip switches sat half off in the hold operating point. The output guard did not see it because the outputs are held by the other bench paths. Noise read 253 µV at tt and 1813 µV at ff_cold from the open loop. The gates are now held through 100 kΩ and the guard includes them. A switch at zero Vds has no gm, so the gate's AC level does not enter the loop or the noise.

Noise of the OTA
----------------

The first OTA set gm1 near 0.7 mS by degeneration, which left the loads, the tail halves and the sinks with too much gm relative to the input pair. In a block testbench its own hold noise was 205 µV. The second OTA drops the degeneration, shares one source node between the tail halves so their noise stays common mode, makes the input pair 0.6 µm long, the sinks 10/1.5 and the Miller capacitors 6 pF per side. Its own noise fell to 133 µV in the block testbench. The second-stage PMOS and Rz remain at about 45 µV per side each, close to kT/C of the output load, and did not fall with any size tried. With this OTA the whole IP gives 140 to 148 µV at tt and ss and 158 µV at ff_cold (85 C), so the row still misses at ff_cold. A compensation without a series Rz (for example cascode compensation) or more output capacitance is the next step. The error budget (``python3 -m klaxon.budget``) counts the input pair alone in its OTA terms, 2kT/(β·Cc) and 2kT/Cout, so it reads 123 µV in total and does not predict this miss.

The OTA was then redesigned with a cascoded tail and cascoded loads for the common-mode loop (see the design review, C1). Three more attempts at ff_cold and 85 C followed. Sinks of 2/1 units with Rz 1 µm wide gave 179.1 µV (sinks 54 µV and Rz 56 µV a side). Sinks of 2/2 with Rz 2 µm wide gave 154.6 µV. Sinks of 2/3 with Rz 4 µm wide gave 151.5 µV, and the smaller Rz left less phase margin, which raised the input pair's share from 53 to 57 µV. The sinks then became 1/1.5 units for the common-mode loop (see below), and the noise read 149.4 µV at ff_cold. That figure came from a noise testbench that did not hold the input switches on (see Input switch gates not held in the noise testbench); with the gates held it read 150.5 µV. The Miller capacitors then grew from 6.0 to 6.4 pF a side, which gives 148.8 µV at ff_cold and slows settling at ss_cold from 64.8 to 69.9 ns.

Bootstrap stress in the first hold from an all-zero start
---------------------------------------------------------

With the first bootstrap cells the flip switches' M5 saw 1.97 V gate to source at tt at 101 ns, the first p2 edge after a start with every capacitor at 0 V. C3 had only reached 0.84 V by then because the clock doubler needs one cycle to prime M3, and when M8 shared C3's charge with the gate, C3's bottom plate was pulled to -0.2 V after M12 had opened. M6 now connects the bottom plate to the input while clk is high, so it is held up before M9 conducts, and the excess at tt fell to 13 mV. A strong M13 latched M8 on at turn-off, so M13 is a weak 0.42/0.5 device.

Stress on M7 when the outputs overshoot at start-up
---------------------------------------------------

After an all-zero start the outputs rise above the input range for two periods, and the flip switches' gates follow them to 2.7 V. M7, whose gate is at vdd, then sees the boosted gate less vdd - Vt across its channel, 1.90 V at ss_cold. M14, a PMOS that holds M7's source at vdd while the switch is on, limits M7 to the boosted gate less vdd. The excess at ss_cold fell from 285 to 187 mV, and the worst device is now a CMFB switch.

Stress on the CMFB switches at the first track
----------------------------------------------

In the first track after an all-zero start the CMFB node sits at 0.5 V while the booster's gate line is already at vcm + k·vdd, 2.31 V at ss_cold, so the refresh switch on that node sees 1.81 V gate to drain. In steady state the same switch sees 1.30 V. Three attempts were recorded:

1. A MIM load on each booster gate line, sized for k = 0.78, moved the excess into the booster's own M5 (200 mV at ss_cold, 146 mV at ss_hot) and was taken out again.
2. C3 of the CMFB boosters at 11 by 11 µm with the booster's M6 at 2 µm gave 129 mV at ss_cold. With so wide an M6, ctop rose to vdd + vcm before M8 conducted, and M8 and M4 of the summing-node booster reached 1.75 V.
3. C3 at 11 µm on the CMFB boosters, 15 µm on the others, and M6 at 1 µm gave 69.6 mV at ss_cold with the first OTA. At 0.6 µm cbot dipped 180 mV below vss, at 1 µm 90 mV.

gate_booster now takes the side of C3 as an instance parameter (c3_width, 15 by default), so each booster's k is set where it is used. Once the bias gained its vr and cascode loads it came up more slowly, and the CMFB switch on the CMFB node reached 1.82 V at ss_cold again. C3 of the track booster of the CMFB is therefore 9.5 µm.

False stress with the trapezoidal method
----------------------------------------

With ngspice's default trapezoidal integration and a 0.2 ns step, the stress bench showed a false 2.2 to 2.4 V on M10. Gear integration at 0.2 ns agrees with a 20 ps trapezoidal run within 3 mV, so the signoff benches, the switch testbenches and the common-mode recovery run use method=gear.

Start-up pull-up outside the model's range
------------------------------------------

The bias start-up pull-up at 0.42/20 made the BSIM4 card fail its parameter check at ss and 85 C (Pclm negative), so every ss_hot deck aborted. At 0.5/20 the check passes and the pull-up still draws 0.375 µA.

Design rule errors in the first drawing of the core
---------------------------------------------------

The first drawing of sh_core from ``layout/sh_core.tcl`` failed DRC in three places. The unused upper gate contacts left metal1 pieces under the minimum area, so each now carries a metal1 patch. The metal2 pads of two vias on the same net stood 0.1 µm apart at the columns where the two routing channels join, so the columns were moved out to 1.2 µm. The vss bus passed 1.30 µm from the doubler capacitors C1 and C2, under the 1.34 µm that metal3 must keep from a MIM (capm.11), so both bootstrap cells were lifted by 0.5 µm. Magic also took the script's helper procedures named ``snap``, ``wire`` and ``route`` for its own commands, and reused stale subcells from an earlier build, so the helpers were renamed and ``make layout`` empties ``build/layout`` first.

Cascode compensation with a zero inside the loop's band
--------------------------------------------------------

To take Rz out of the noise, the Miller capacitors were moved to the sources of the first-stage load cascodes. The cascode carries the input pair's current, so its gm is close to gm1 and the zero at gm/Cc fell near 35 MHz. Above it the loop gain levelled off at about β·gm1/gm of the cascode, 1.3, from 30 to 100 MHz, and first crossed unity at 295 MHz with 10.8 degrees of margin at tt. The OTA went back to Miller compensation with Rz.

Loop testbench operating point at ss_cold
-----------------------------------------

With the open-loop copy of the OTA that measures the gain at both ends of the summing-node span, the ss_cold run of the loop testbench fell back to a transient operating point with the summing nodes at -0.28 V, and the guard stopped it at 2370 mV. The failure showed only under the ngbehavior=hsa that signoff sets. More gmin and source steps made ss_cold converge but broke ff_cold, and itl1=500 alone, rshunt or more source steps did not help. Operating-point guesses on the open-loop copy's nodes and on the bias nodes, with itl1=500, converge at every corner, 1.9 to 2.6 mV from the transient.

Open-loop gain at the top of the summing-node span
--------------------------------------------------

With the cascoded tail and an input pair 0.6 µm long, the open-loop gain at vr + 90 mV was 66.45 dB at ss_cold, limited by the pair's output conductance. The pair is 0.9 µm long, which gives 67.95 dB there.

Output common mode and start-up with long sinks
-----------------------------------------------

The second-stage sinks became twenty 2/3 units per side to lower their noise, which put about 2 pF of gate on the CMFB node against 100 fF sense and 200 fF refresh capacitors. The refresh capacitors then moved the CMFB node by about a tenth of its error each period. With a full-scale tone the output common mode at the sample read 82 mV at tt and 50 mV at ss_cold (the output common-mode row allows 30 mV), and from an all-zero start the summing nodes followed the railing outputs to 1.97 V in hold, so the summing-node switch saw 174 mV of excess stress at tt. The refresh capacitors are 22 by 22 µm (about 1 pF), which gives 4.2 mV at tt and 5.2 mV at ss_cold and brings the stress at tt to 51 mV. The average vcm current stays at 3.3 µA at tt.

Common-mode loop gain near one with long sinks
----------------------------------------------

With the sinks at twenty 2/3 units per side their gates, about 1.3 pF, took the CMFB node against 0.1 pF sense capacitors, so in hold the common-mode loop at the OTA outputs had a gain of 1.009 at 1 kHz at ff_cold (1.28 at tt) and crossed unity near 0.16 MHz, far too slow for a 100 ns hold. Its 169 degrees of margin was a loop that hardly acted. Sinks of 1/1.5 units keep the W/L and take a quarter of the gate area, which gives a gain of 2.8 to 4.7 at 1 kHz and a single crossing at 1.3 to 2.0 MHz. The noise rose from 148.8 to 149.3 µV.

Output common mode at the first counted sample
----------------------------------------------

The output common mode at the first sample after the two skipped periods stood 25 to 54 mV from vcm, against 1 to 7 mV in steady state, because the CMFB refresh capacitors started empty in the operating point. start.inc now sets their plates near vcm and vbcm, and the worst sample lies 4.1 to 11.4 mV from vcm.

Error budget with textbook noise factors
----------------------------------------

With γ = 2/3 for the saturated devices, shot noise for the weak-inversion pair and a noise bandwidth of ωu/4, the budget read 97 to 100 µV of hold noise against 134.7 µV simulated. The kit's noise model gives the input pair about 2.3 times 4kT·gm and the sinks about 3.5 times, and a two-pole estimate had put the second stage's bandwidth too low. The loop testbench now prints each kind of device's drain noise from a single copy at the OTA's bias and the loop gain itself, and the budget integrates the measured closed-loop response. Its hold total lies within 0.4% of the simulation, although single terms differ by up to 47%.

Input bootstrap stress on the extracted core
--------------------------------------------

On the extracted core the input bootstraps' M4 and M8 saw 1.81 V at ss_cold at every turn-on, 189 mV over the limit, against 69 mV with the schematic core. As p1 rises, M5 dumps pgate's charge into cbot and M6 pulls cbot toward the input before M8 conducts, because pgate must first fall by the PMOS threshold of about 1.05 V at ss_cold, so ctop rose about 0.15 V above vdd while the gate node was still off. The falling p1b also kicked the gate node 60 mV below ground through 2.8 fF of wiring and through gdis. The extraction gave cbot only 19 fF to vss against the 30 fF estimate. A narrower or longer M6 changed nothing. The attempts, each simulated at ss_cold:

1. M14 at 3, 4 and 5 µm, which pulls gdis and the gate node up as p1b falls, brought M4 and M8 to 1.75, 1.72 and 1.71 V, but at 5 µm M9 and M13 became the worst devices at turn-off.
2. Moving the gate track away from p1b and pgate, behind vdd, took 22 mV off on its own.
3. A 4.5 by 4.5 µm MIM on cbot brought the core to 1.68 V but raised the flip switches' M7, which use the same cell, from 1.73 to 1.81 V at start-up, so it was withdrawn. M10 at 2.5 µm and M7 or M12 changed alone each moved the excess between the core and the flip switches.

M14 at 4 µm, M7 at 10 µm and M12 at 12 µm with the rerouted gate track give 88.1 mV at ss_cold for the whole stress testbench (sign-off run of revision fd53942), with the input bootstraps' M9 and M13 at turn-off the worst devices.

Start of the sfdr record from the operating point
-------------------------------------------------

With two periods skipped, the first sample of the sfdr record at ss_cold stood 0.8 mV from a fitted sine and the second 0.2 mV, while the rest lay within 30 µV. The boosters' capacitors and the CMFB start from the operating point, and at ss_cold they take a few periods to reach their steady charge. That one sample held the SFDR at ss_cold to 89.9 dB, where a run with ten periods skipped read 104 to 105 dB. The sfdr and spur testbenches now skip six periods, and the SFDR at ss_cold reads 104.3 dB.

Input switch gates not held in the noise testbench
--------------------------------------------------

Once the models configuration simulated sh_core from its extraction, the noise testbench still held the input switches' gates by their schematic names (xdut.xcore.xbootp.gate). The extraction names those nets xbootp_gate, so the holding resistors and the guard reached two floating nodes of their own, which read exactly the 2.4 V of their sources, and in the operating point the input switches sat wherever the precharge path left them. The track noise read 64.4 µV instead of 67.5 µV, and the total at ff_cold 149.4 µV instead of 150.5 µV. The testbench now names the extracted nets, keeps every gate hold open (1 PΩ) in the transient and closes it to 100 kΩ for the operating points, and refuses a run whose input switch gate is not boosted in track, which a misnamed net (reading 0 V) would be. The committed case of the error budget was taken before this repair.

Output common mode 10 to 15 mV high at the fast corners
-------------------------------------------------------

After 10 periods from every start, the whole IP's output common mode stood 10.3 mV above vcm at ff_cold (``make cmrecovery``) and the CMFB testbench's 15.1 mV above it at the crossing of ff, 1.62 V and 85 C, against a 10 mV criterion, while ss_cold sat at -1.3 mV. The error is the static offset of the switched-capacitor CMFB's level shift, vbcm from a replica of one sink unit, and it moves with process. A replica sink 10% wider (1.1 µm, on revision 9e7acb3) raised the output common mode by 16 mV at ff_cold and 15 mV at ss_cold, so the replica sink was narrowed by 4% instead, to 0.96 µm (revision 7dbf12b). These runs use the schematics of every cell. The output common mode after 10 periods is now -2.2 to 3.0 mV at the four corners for the whole IP, and within 5.7 mV at every corner and crossing for the CMFB testbench.

Track noise of the error budget
-------------------------------

The budget's track term was the kT/C of Cs alone, 75 µV at ff_cold and 85 C, against 64.4 µV from the committed .noise case. In track the input switch holds the bottom plate near its source, so the summing-node switch's noise charges Cs together with the summing node's own capacitance (the OTA's input pair, the switches and wiring), which the budget already carries as Cp for the feedback factor. The term is now 2kT/(Cs + Cp), 69.3 µV, within the 10% of its test.

Slew rate read from the hold's first nanosecond
-----------------------------------------------

The model testbench first took the slew rate as the largest slope of the held output in any hold, 461 V/µs at tt in a run of the fit on the circuit of revision fd53942. That slope belongs to the spike of about 70 mV in 0.2 ns when the flip switches close and share the sampled charge with the loads, not to the OTA, whose output then ramps at about 20 V/µs. The fit now reads the ramp from 20% to 60% of the largest holds after their first 2 ns.

Model noise stuck at one value
------------------------------

Every hold of the first model record carried the same 0.68 mV of noise. The harness's first evaluation had the tick already high, so the model never saw a rising tick with its reset asserted and the noise generator's state stayed at zero. The harness now settles once with the tick low, and a test checks that the sequence repeats with its seed and changes with another.

Switch resistance fit below zero
--------------------------------

With the planted bootstrap fault the input switch's resistance runs from 0.4 to 17 kΩ over the input range, and the fourth-order polynomial that the model first used for Ron fell below zero between 0.55 and 1.25 V, so the model build refused it and the model testbench failed instead of reporting the fault. Ron is now RON_0 times the exponential of a fourth-order polynomial, fitted to ln Ron, which is positive for any coefficients and fits the healthy switch as closely (9.4 mΩ against 9.3 mΩ worst residual on the switch testbench's record at tt of revision e507f74).

Input bootstrap gate node over its allowance
--------------------------------------------

The plan allows the input bootstraps' gate node 55 fF in all, so that the charge-sharing ratio k stays at 0.86 or more with the MIM low. The extracted core carried about 62 fF, 41 fF of the devices' own and 21.4 fF of wiring, so k was 0.85 at ff_cold. The gate net ran on two metal3 tracks, one in each routing channel of the bootstrap cell, each between two other tracks. Spacing the tracks one pitch from their neighbours took only 1.8 fF off (19.7 fF). The gate net now has a single track in the lower channel, and the drains of M7 and M8 drop to it, which brings the wiring to 12.6 fF (sum of the extraction's capacitances on xbootp_gate), the node to about 54 fF and k to about 0.87. The core still passes DRC and LVS, its own SFDR is 73.0 to 76.8 dB, and the bootstrap stress testbench reads 88.6 mV at ss_cold (sign-off run of revision 43014c8, core extracted).

Noise operating point at ss_cold and -40 C
------------------------------------------

The model testbench first ran the noise testbench at each corner's own temperature. At ss_cold and -40 C its hold operating point came out 2266 mV away from the transient at 195 ns, which its guard refuses, so the whole model testbench failed there in a sign-off run (revision 07d56d4). The noise row itself runs at 85 C at every corner. The model testbench now takes the noise, and the supply coupling from the same deck, at 85 C as well, as the specification states the noise.

Noise margin from the Miller capacitors alone
---------------------------------------------

After the re-size to the kit's cells (30 µm Miller units, Rz on the 5.73 µm width) the noise row still read 150.9 µV at ff, 1.62 V and 85 C. Raising the Miller capacitance to 7.3 pF a side with the tail unchanged brought it to 145.8 µV, but the settling at ss_cold rose to 80.5 ns, over its 80 ns limit, because the slew into the larger Cc took longer. A Miller capacitance of 9.2 pF gave 94.6 ns. The tail now grows with the pair (22 units of the reference, pair and loads 11 units), which keeps the slew rate and raises gm1, and a 1.5 pF MIM load on each output lowers the second stage's noise bandwidth. With four 30 µm units a side (7.4 pF) the row reads 134.8 µV and the settling at ss_cold 51.7 ns (schematics of revision 7418a91, `signoff sim` at ff_cold and ss_cold).

Rz away from 300 Ω
------------------

With 7.4 pF of Miller capacitance the hold noise was lowest with Rz near 300 Ω (5.73/4.2). A smaller Rz left the zero low in frequency and the loop peaked, and 500 to 800 Ω raised the noise again through Rz's own thermal noise, which reaches the output through the second stage's band.

Long sinks out of headroom at ss_hot
------------------------------------

Sinks 3 µm long (twenty 1/3 units, with the CMFB replica as long) lowered gm8 against gm6 and took the noise to 135.1 µV, but at ss_hot they needed 1.2 V of gate drive, the CMFB ran out of range and the settling took 116 ns. The output common mode in hold also moved 24 mV from vcm at tt. The sinks stay 1.5 µm long, and the output load carries the second stage's share instead.

Open-loop copy without a solution at ff_cold
--------------------------------------------

With the larger first stage the loop testbench's open-loop copy of the OTA found no operating point at ff_cold with its inputs at vr + 90 mV, and ngspice fell back to a transient operating point, which the post refuses. Its first-stage outputs were guessed at 0.55 V, their level at ss_cold, while at ff_cold they sit at 0.94 V. The copy now gets no guess at those nodes, and the loop testbench solves at all four corners.

Bootstrap stress with the flip switches drawn
---------------------------------------------

With the flip switches first drawn, the stress testbench read 163.7 mV over vdd at ss_cold against the 100 mV limit. pgate of each bootstrap carried 8.2 fF of wiring to ground, on two tracks and a join that the schematic does not have, and that slowed M8 at both edges. The flip switch's M13 and M9 were overstressed at turn-off while the outputs sat at 1.56 V during start-up, and the booster's M4 and M8 at turn-on. Moving pgate's drains into the lower channel first shorted pgate to boostb through C2's wiring, which LVS caught, and with C2 moved under M12 it still gave 152.5 mV. pgate now runs on one short track beside its devices, and M8 is reached through its upper gate contact, so pgate's wiring falls to 2.5 fF and the stress to 84.3 mV at ss_cold. The same bootstrap drawing serves the input switches of sh_core, which passes its own sign-off with it.

Slow first hold from the doubler's wiring
-----------------------------------------

The drawn flip switches first settled in 190 ns at ss_cold. The clock doubler's nodes carried 16 fF of wiring against the 41 fF of C1 and C2, so C3 had charged only to 1.11 V of 1.62 V by the second hold after start-up, the flip switches were still weak there, and the first measured hold crept by 12 mV. The doubler's nodes now run in the lower channel only, each beside the clock that pumps it, with 7 fF of wiring, and the settling is 54.0 ns.

Output-short booster on the reset line's battery
------------------------------------------------

The output-short booster kept the 15 µm C3 of the summing-node reset line, though its line carries 6 µm of gate, so its k read 0.892 at ss_cold against the rule k ≤ 1 - 0.2 V/vdd (0.877 at 1.62 V). It now has its own 13 µm C3, and k is 0.860 at ss_cold.

Whole-IP testbenches slower on the drawn blocks
-----------------------------------------------

With the OTA and the flip switches extracted, the whole sign-off run of revision 279beab took about 165 CPU minutes against 126 with sh_core alone extracted, and the sfdr testbench at tt 4.3 minutes against 3.2 to 3.8. Every finger of the drawn blocks sits in its own ring, so the extraction lists each as a device of its own: 364 transistor lines in that run's netlist against 152 when the identical parallel fingers of the OTA and the flip switches are joined into one device with m. A copy of the sfdr deck of that run at tt with the fingers joined (identical nets, sizes and areas, so the join is exact for the models) ran in 2.2 minutes instead of 4.3 and gave 104.87 dB against 105.06 dB and the same output common mode. On two cores ``.ci/run`` of revision 2d425ce spent 75.8 minutes on the rows of klaxon_hold alone, over the 75-minute aim for the whole run, and the joined fingers were not yet the signed-off view.

Every drawn block's extraction now goes through one step, ``make layout``, which writes Magic's extraction with ``signoff extract`` and joins identical parallel devices (same model, nets, width and length) into one device with m and mult equal (``python3 -m klaxon.join``), so the kit's mismatch sees the whole area. The joined netlist is what signoff simulates, through its ``extracted`` key. It keeps every wiring capacitor, and where the fingers' junction areas differ it gives each the mean, which keeps their sum. The OTA falls from 244 devices to 39 and the sfdr testbench at tt from 3.9 to 1.6 minutes. With mismatch off at tt (``make joincheck`` on revision d8a7af4, whose circuit is that of 1ad6927) the joined and Magic's own netlists give 37.035 ns of settling both, a spur of -83.17 and -83.14 dBFS, and 104.38 and 105.06 dB of SFDR. With reltol 1e-5 and half the time step the two SFDR figures are 105.00 and 105.03 dB, so the 0.7 dB at the sign-off tolerances is the simulator's own error. Over the five mismatch samples the joined netlist gives a spur of -83.27 to -82.48 dBFS (sigma 0.31 dB) against -83.29 to -82.90 dBFS (0.15 dB), and an offset of -1.98 to 2.86 mV (sigma 1.86 mV) against -3.27 to 2.33 mV (2.03 mV). A joined device takes one draw where its fingers took several, so the samples cannot agree one by one, and the spreads agree in size.

Output common mode away from vcm in a long hold
-----------------------------------------------

In a hold longer than the 5 MS/s one the output common mode settled away from vcm. The hold_cm testbench, which runs four 5 MS/s periods and then holds a full-scale sample for 1.1 µs, read -14.0, -11.3, -41.0 and -3.8 mV against vcm at the end of the hold at tt, ss_cold, ss_hot and ff_cold, and -15.5 mV at ff, 1.62 V and 85 C (revision 8aa2265, with sh_core, the OTA and the flip switches extracted). The level is reached within about 1 µs and then stays. At ss_hot it moved by less than 0.01 mV between 1.9 and 4.9 µs into the hold, so leakage onto the CMFB node or the refresh capacitors plays no part.

The CMFB node floats in hold and keeps the charge that the track phase leaves on it. At the start of each track the first-stage outputs are up to 70 mV apart at ss_hot, because the first-stage reset M12 conducts weakly there (design review, F9), and the second stage draws more current until M12 closes them. The CMFB node rises to balance that current and ends the track at 1.032 V, while the sinks need 1.004 V in hold. In hold the node settles to that level through the sense capacitors, and the outputs move by its step times 1 + Cg/Cs, with about 0.3 pF of sink gates as Cg. With 100 fF sense capacitors the CMFB node fell 27 mV and the output common mode 69 mV. Copies of the ss_hot deck with one element changed each gave the common mode at the end of the hold:

.. list-table::
   :header-rows: 1

   * - Copy of the ss_hot deck of revision 8aa2265
     - Common mode (mV)
   * - as run
     - -41.0
   * - CMFB switches as ideal 1 kΩ switches, with no channel charge
     - -39.0
   * - vbcm from an ideal source at its own level, 1.0026 V
     - -42.1
   * - first-stage reset M12 16 µm wide in place of 4 µm
     - -7.9
   * - ideal 100 Ω switch across the first-stage outputs on p1e
     - -3.2
   * - sense capacitors of 200, 400, 600 and 800 fF
     - -24.0, -13.0, -8.4, -5.6

The ideal first-stage reset also takes the figure from -14.0 to -2.4 mV at tt and from -11.3 to -6.9 mV at ss_cold. The sense capacitors are now 14.14 µm MIM units (400 fF), which lowers Cg/Cs from about 1.5 to 0.4, and the testbench reads -5.1, -7.4, -13.0 and -1.5 mV at the four corners and -2.5 mV at ff, 1.62 V and 85 C (revision 6a74590). They add 300 fF to each output's load in hold. At ss_cold the phase margin went from 74.0 to 73.2 degrees, the common-mode margin from 88.4 to 91.0 degrees and the settling from 56.4 to 54.9 ns, and the noise at ff, 1.62 V and 85 C from 131.7 to 130.3 µV. The refresh capacitors correct a smaller share of a large error each period, so from a rail the output common mode is 114 mV from vcm after five periods at ss_cold (4.5 mV before) and after ten it lies within 1.3 mV of the level that a 20-period copy of the run reaches (``make cmrecovery``). What remains at ss_hot comes from the first-stage reset, and with M12 16 µm wide in the OTA the testbench reads -2.3 mV there.

First-stage reset without overdrive
-----------------------------------

The first-stage outputs sit one load Vsg below vdd, from 0.53 V at ss, 1.62 V and -40 C to 1.20 V at ff, 1.98 V and 85 C, so the reset's plain gate on p1e had 19 mV of overdrive over its body-raised threshold at ss_hot and at most 12 mV at 1.98 V and 85 C at any process (a twin of M12 at the OTA testbench's operating point, schematic of revision 6f60b8c). At ss_hot 4.6% of the previous sample stayed in the first stage when p1e fell, and the SFDR was 88.1 dB. A wider M12 lowers its resistance but not its overdrive, a body tied to the source in its own well still left 127 to 181 mV at 85 C, and a lower first-stage level would take the input pair's headroom. M12 now has a gate_booster of its own on vcm (C3 10.5 µm). Drawn and extracted, its overdrive is 291 to 691 mV and its gate stays 1.57 V or less above the first stage over every process, passives, supply end and temperature end (``make resetgrid RESET_VIEW=extracted``, revision c72addc). In the sfdr testbench at ss_hot the share left is 0.05% and the SFDR 98.6 dB (revision a2f224b), and 101.1 dB with the shorter vr resistor of revision b1858ae. The booster draws about 1.2 µA from vcm, which raises the vcm current at ff_cold from 3.5 to 4.71 µA against 5 µA (current testbench, revision b1858ae).

Reset booster weaker once drawn
-------------------------------

With a 9.5 µm C3 the schematic gave k of 0.70 to 0.77, but the drawn gate line carries 17 fF of wiring against the 10 fF estimate, and k fell to 0.64 with the MIM low. The overdrive at tt, 1.98 V and 85 C was 192 mV. C3 is now 10.5 µm, and k is 0.69 to 0.76 in the extraction. The line first ran beside nbias in the tail row's channel (1.4 fF), so a vss track now lies between them (0.1 fF). These figures come from the OTA's reset testbench (benches/cells/ota_reset.sp) run while the booster was being drawn, before revision a2f224b, and those runs were not kept. The drawn booster's k in revision c72addc is 0.685 to 0.765 (``make resetgrid RESET_VIEW=extracted``).

Reset booster across the supply risers
--------------------------------------

The booster was first placed under the sinks across the OTA's left risers, and LVS found boostb shorted to vdd, where the vdd riser crossed the booster's drops. It now lies inside the risers. The vias that tie the input pair's, the tail cascode's and the reset's rings from their top sides first sat 0.13 µm from the upper gate contacts (met1.2), and now sit 0.05 µm higher.

Gain at the passives crossings
------------------------------

At ss, 1.62 V, -40 C with res and cap low the OTA's own gain row read 65.7 dB at the top of the span (revision a2f224b), because vr's I·R term grows with the low resistors and leaves the input pair 0.16 V of drain headroom. The first-stage outputs cannot rise, since they sit one Vsg below vdd of the loads that the second stage mirrors. The attempts, each from the OTA testbench with the OTA extracted or from its schematic, were run on the OTA of revision a2f224b while the fix was sought, and their runs were not kept:

.. list-table::
   :header-rows: 1

   * - Change
     - Least gain over the eight corners
     - Why it was dropped
   * - second stage 840/0.35 (20 units of 42/0.35)
     - 68.9 dB
     - the second stage no longer mirrors the loads, and the output common mode sat 68 mV off vcm at ff, 1.62 V and 85 C
   * - loads 330/0.3 and second stage 640/0.3
     - 68.1 dB
     - the bias's replica of the load and second-stage units stays 14/0.25, so the output common mode moved by up to 20 mV, and at start-up the outputs stayed at vdd longer, the first stage fell to 0.25 V and the boosted reset saw 1.84 V at ss_cold
   * - input pair 308/0.9 or 154/2, or sense resistors twice as long with load cascodes 0.5 µm long (schematic)
     - 64.8 to 65.5 dB at the crossing
     - a wider pair loses headroom, a longer one gains little, and the longer cascodes put the CMFB node up to 30 mV from vbcm, which the outputs follow
   * - input pair 66/0.9 with the 0.3 µm loads (schematic)
     - 68.0 dB
     - 37 mV more drain headroom at the crossing, but the narrower pair lost as much gm

The OTA keeps its sizes. The headroom came from vr instead. At the bottom of the span the tail cascode had about 0.1 V across it against a Vdsat of 0.06 V at the cold corners, so vr could give up some of its I·R term, which grows as the resistors fall. vr's resistor R3 is now 42 µm long in place of 45.57 µm (vrb's copy R4 123.9 µm in place of 134.43), which lowers vr by 25 to 37 mV and gives the pair 0.18 V at the crossing. The OTA testbench then reads 67.6 dB at ss, 1.62 V, -40 C with the passives low, 67.6 dB at ff, 1.62 V, 85 C with them high and 69.8 dB or more at the four locked corners, while the tail cascode keeps 0.078 V against a Vdsat of 0.056 V at the bottom of the span at its worst (ff, 1.62 V, -40 C, passives high). These figures come from ``signoff sim signoff/ota.toml gain`` on revision b118e5f, the OTA extracted.

Repeated instants in the sfdr record
------------------------------------

With the reset boosted, ngspice took steps under 1 fs after a clock breakpoint, and the record written with 10 digits repeated an instant, which the reader refuses. The record decks now write 12 digits.

Reset clock counted as a booster line
-------------------------------------

The stress census first found the gate line of the OTA's booster, which extraction leaves flat, from each booster device that touches the cell's gate port and has the right inner nets. M6 and M5 have the same nets as M9 and M13 but for their gate, so p1e counted as a second line and the census read 11 line devices, not 9. A line is now the net that every such device of the cell gives.

Settling at ss_hot slower with the reset boosted
------------------------------------------------

With the first-stage reset boosted, the settling at ss_hot went from 43.5 ns (revision 1ad6927) to 48.1 ns, while tt and ss_cold became faster. The weak reset had left about 5% of the previous sample in the first stage, so each hold started 30 mV on the far side of zero and approached its final value from below. Every hold now starts within 1 mV of zero, slews sooner and overshoots by 1.8 mV at 40 ns, and the overshoot decays with about 5 ns to within 0.6 mV at 48 ns (settling testbench at ss_hot with ``--samples 0``, revision c07c020, against the same run on revision 1ad6927). The old vr gave the same 48.0 ns, so the change comes from the reset alone.

Supply coupling without mismatch
--------------------------------

The model's SUPPLY_GAIN, the .ac gain from vdd to the differential output in the hold operating point without mismatch, rose from -108.2 to -103.1 dB at tt. Without mismatch it comes only from the small differences between the two extracted halves. A copy of the noise testbench with the OTA's reset gate tied to vss gave the same 6.96e-6, and the CMFB's former 100 fF sense capacitors gave 6.28e-6, so most of the move follows the OTA's redrawn layout (revision c07c020, noise testbench at tt, 85 C and 1.8 V). The supply spur row, which carries mismatch, lies far above this coupling.

Figures moved by the repaired hold loop
---------------------------------------

The whole sign-off run of revision b1858ae moved several figures by more than 3 dB or 10% from revision 1ad6927 (README, Results), each for a cause named here.

- SFDR at ss_hot rose from 88.1 to 101.1 dB, and from 88.6 and 88.0 to 100.4 and 103.2 dB at the ends of the input common mode, because the boosted first-stage reset leaves 0.05% of the previous sample instead of 4.6% (First-stage reset without overdrive). The gain error at ss_hot went from -0.177 to -0.108% for the same cause, and the model fitted there follows it: RESET_TAU from 23.5 to 8.9 ns, the loop gain at zero output from 55.2 to 60.0 dB, and the model's 4096-point SFDR from 87.1 to 94.6 dB. RESET_TAU at tt went from 9.9 to 6.4 ns.
- The output common mode at the sample fell from 8.5, 8.3, 13.8 and 5.9 mV to 2.2, 4.5, 3.7 and 1.1 mV at the four corners. The 400 fF sense capacitors took tt to 5.4 mV alone (revision 6a74590), and the boosted reset removes the extra second-stage current of each track, which had set the CMFB node's level (Output common mode away from vcm in a long hold).
- The vcm current rose by about 1 µA at every corner, to 4.71 µA at ff_cold, from the charge that the OTA's reset booster draws from vcm.
- model_agreement moved from 1.06 to 1.89 dB at ss_hot and from 0.61 to 0.14 dB at ff_cold. The transistor SFDR that the model is held to is now taken at reltol 1e-5 (README, Numerical floor), and at ss_hot both the transistors and the model moved with the reset.
- SUPPLY_GAIN moved by 4 to 5 dB (Supply coupling without mismatch).
- The settling at ss_hot grew from 43.5 to 48.1 ns (Settling at ss_hot slower with the reset boosted).
- The supply spur at ff_cold, worst of five mismatch samples, read -89.0 dBFS against -84.6 dBFS. The reset booster's devices take draws of their own, so every sample differs from the previous run's, and the worst of five is a loose statistic: 20 samples at ff_cold gave -91.8 to -84.3 dBFS with a sigma of 1.96 dB (``signoff sim signoff/klaxon_hold.toml spur --corner ff_cold --samples 20``, revision b1858ae).
- The offset, three sigma about the mean of five samples at tt, went from -6.7 to 5.5 mV to -3.4 to 2.8 mV for the same reason. 20 samples gave -4.7 to 4.0 mV, a sigma of 1.45 mV (``settling --corner tt --samples 20``, revision b1858ae).
