# klaxon-hold

klaxon-hold is a fully differential 5 MS/s sample-and-hold front end for the 10-bit SAR converter of a SKY130 microcontroller. Each input is sampled onto its own 2 pF cap_mim_m3_1 capacitor through an Abo-Gray bootstrapped NMOS switch, and in hold the same capacitor is flipped around a two-stage Miller OTA, so the output reproduces the sample with unity gain and without capacitor matching. A switched-capacitor CMFB sets the output common mode to vcm and a beta-multiplier with start-up biases the OTA. The IP holds 66 dB SFDR at 1.2 Vpp differential while the CPU logic shares its 1.8 V rail. Every device is an nfet_01v8, pfet_01v8, cap_mim_m3_1 or res_high_po of the SKY130 PDK.

```
                 p1                      p1e (boosted)
vinp --Rs--[boot_switch]--botp--||Cs--topp---+--[OTA]--+-- voutp -- 2 pF
                            |              vr-+         |  (outputs shorted on p1e)
                            +--[boot_switch, p2]--------+
      (mirror image for vinn, botn, topn, voutn)       CMFB, bias (nbias, vbcm, vr)
```

The summing nodes are reset to vr and the two outputs are shorted together during p1e. The sample is taken when p1e opens, so the input switch's signal-dependent charge never reaches the summing nodes. vr is an internal level of 0.985 to 1.056 V from the bias cell that follows the input pair's Vgs plus the cascoded tail's saturation voltage, so in hold the summing nodes sit where the OTA's first stage has its headroom, whatever the converter's vcm. The outputs are never tied to vcm, so the CMFB keeps control of the output common mode in both phases and vcm carries no DC current from the OTA. An NMOS also shorts the OTA's first-stage outputs while p1e is high, so no hold starts from the previous sample. Those outputs sit one load Vsg below vdd, up to 1.2 V at 1.98 V and 85 C, so the NMOS takes its gate from a gate booster of the OTA's own that rides on vcm. A row of the project's own holds the first-stage difference left when p1e falls to at most 0.5% of the previous held sample, read from the sfdr testbench.

The OTA has an NMOS input pair on a short tail under a cascode, cascoded PMOS loads with their own common-mode sense, a PMOS second stage with NMOS sinks and Miller compensation with Rz. The CMFB node drives the sinks, so the common-mode path inverts once. The input switches and the sampling capacitors form the drawn core, sh_core, which `layout/sh_core.tcl` draws in Magic from the kit's devices: two mirrored bootstrap cells and a 2 by 4 common-centroid array of 0.5 pF units in a ring of dummies, with the summing nodes on metal4 over the array (doc/sh_core_layout.png, made by `python3 -m klaxon.plots`). It is 22,434 µm² in area. The OTA (`layout/ota.tcl`, 48,229 µm²) is drawn as rows of single fingers, each in a ring tied to its rail with contacts: the input pair as a common centroid of eleven fingers a side, loads, load cascodes, sinks and second stage interdigitated, the tail and its cascode beside the pair, every matched row ended with dummies, the reset's gate booster under the sinks, and the Miller capacitors, Rz, the sense resistors and the output loads mirrored on either side (doc/ota_layout.png). The flip switches (`layout/flip_switches.tcl`, 14,890 µm²) hold the two gate boosters with the summing-node resets and the output short above a bus channel and the two flip switches mirrored below it (doc/flip_switches_layout.png). Each drawn block has a configuration of its own with one row on the block alone: the OTA's open-loop gain at both ends of the summing-node span, at least 66 dB at the four corners and at ss with low passives and ff with high passives at 1.62 V and both ends of the temperature range, and the flip switch's on-resistance with the outputs at vcm ± 0.3 V, at most 200 Ω, which adds 1% to the hold loop's time constant. The CMFB and the bias are simulated from their schematics with estimated wire loads.

Every drawn block is simulated from its extraction with its identical parallel fingers joined. `make layout` draws each block, writes Magic's capacitance-only extraction with `signoff extract` from the block's own configuration, and joins the devices that share their model, nets, width and length into one device with m and mult equal (`python3 -m klaxon.join`, build/joined/). The kit's mismatch scales with 1/sqrt(l·w·mult), so a joined device keeps the area of its fingers. Every wiring capacitor is kept, and where the fingers' junction areas differ each takes the mean, which keeps their sum. signoff simulates this netlist through its `extracted` key and checks that it matches the schematic. The OTA's transistors and MIM units fall from 244 to 39 devices, and the sfdr testbench at tt from 3.9 to 1.6 minutes. `make joincheck` runs the joined and Magic's own netlists side by side at tt. With mismatch off they gave 37.035 ns of settling both, a spur of -83.17 and -83.14 dBFS, and 104.38 and 105.06 dB of SFDR at the sign-off tolerances, 105.00 and 105.03 dB with reltol 1e-5 and half the time step, so the 0.7 dB is the simulator's own error (revision d8a7af4, the circuit of 1ad6927). A joined device takes one mismatch draw where its fingers took several, so the five samples cannot agree one by one. Their spreads agree in size: spur -83.27 to -82.48 dBFS (sigma 0.31 dB) joined against -83.29 to -82.90 dBFS (0.15 dB), offset -1.98 to 2.86 mV (sigma 1.86 mV) against -3.27 to 2.33 mV (2.03 mV).

## Results

Every figure below comes from the whole sign-off run of revision b1858ae on a clean clone, `taskset -c 0-1 bash .ci/run` on two cores, in which all four configurations gave SIGNOFF PASS. sh_core, the OTA and the flip switches are simulated from their extractions (Magic, capacitance only, identical parallel fingers joined), and the CMFB and the bias from their schematics with estimated wire loads. The model rows come from the real-number model that the same run fitted at each corner (see Model). The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with the resistor and capacitor corners of the limits file. Noise is taken at 85 C and at both ends of the supply range at every corner, and the column gives the worse of the two. In parentheses is the figure of the previous signed-off revision, 1ad6927, from the whole run of revision 279beab, whose circuit and testbenches 1ad6927 keeps unchanged. Every row is met at every corner. doc/datasheet.md is the reference manual, with Min/Typ/Max, the view of every figure and the curves.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| SFDR, 1.2 Vpp at 2.383 MHz (dB) | ≥ 66 | 105.6 (105.1) | 102.4 (102.5) | 101.1 (88.1) | 108.7 (108.9) |
| SFDR, input common mode 0.85 V / 0.95 V (dB), the project's own row | ≥ 66 | 105.4 / 105.4 (104.9 / 104.2) | 102.9 / 104.4 (100.2 / 104.6) | 100.4 / 103.2 (88.6 / 88.0) | 108.3 / 108.3 (108.8 / 108.6) |
| Settling to 0.6 mV after the hold edge, both ends of the input common mode (ns) | ≤ 80 | 34.1 (37.0) | 52.5 (56.4) | 48.1 (43.5) | 33.7 (35.0) |
| Supply spur, 50 mVpp at 1.1 MHz, worst of 5 mismatch samples (dBFS) | ≤ -60 | -83.4 (-82.9) | -75.6 (-74.7) | -74.3 (-74.8) | -89.0 (-84.6) |
| Sampled noise at 85 C, 1.62 V and 1.98 V, estimate from .noise (µV rms) | ≤ 150 | 122.6 (123.9) | 115.7 (117.0) | 115.7 (117.0) | 130.4 (131.7) |
| Supply current (mA) | ≤ 1.1 at tt | 0.872 (0.889) | | | |
| Phase margin of the hold loop (degrees) | ≥ 55 | 73.1 (73.9) | 73.1 (74.0) | 69.5 (70.4) | 79.6 (80.3) |
| Phase margin of the common-mode loop (degrees) | ≥ 55 | 89.1 (89.8) | 91.1 (88.4) | 91.5 (91.9) | 86.3 (87.8) |
| Bootstrap stress above vdd, all-zero start (mV) | ≤ 100 | 16.2 (15.7) | 84.2 (86.9) | 57.9 (60.2) | 12.0 (11.4) |
| Bias current after a supply ramp, 1 µs and 100 µs (µA) | 3 to 30 | 12.0 (12.0) | 8.5 (8.5) | 11.2 (11.2) | 12.8 (12.8) |
| Bias up after the end of a 1 µs ramp (µs), the project's own row | ≤ 1 | 0.17 (0.17) | 0.52 (0.52) | 0.29 (0.29) | 0.08 (0.08) |
| Output common mode at the sample against vcm (mV), the project's own row | ≤ 30 | 2.2 (8.5) | 4.5 (8.3) | 3.7 (13.8) | 1.1 (5.9) |
| Output common mode at the end of a 1.1 µs hold against vcm (mV), the project's own row | ≤ 30 | 1.6 | 6.3 | 1.7 | 0.2 |
| First-stage difference left when p1e falls, share of the previous sample (%), the project's own row | ≤ 0.5 | 0.022 | 0.015 | 0.049 | 0.010 |
| Average vcm current (µA), the project's own row | ≤ 5 | 4.24 (3.2) | 3.55 (2.7) | 3.72 (2.8) | 4.71 (3.5) |
| Offset, 3 sigma about the mean of 5 mismatch samples (mV) | reported | -3.4 to 2.8 (-6.7 to 5.5) | | | |
| Gain error (%) | reported | -0.109 (-0.110) | -0.112 (-0.127) | -0.108 (-0.177) | -0.126 (-0.126) |
| Model against transistor SFDR, bin 61 of 128, model noise off (dB) | ≤ 3 | 1.18 (1.07) | 1.98 (1.81) | 1.89 (1.06) | 0.14 (0.61) |
| Model SFDR, 4096 points at bin 1951, with noise (dB) | ≥ 72 at tt, stretch | 94.2 (94.1) | 94.6 (94.5) | 94.6 (87.1) | 93.6 (93.5) |
| Model SFDR at tt (dB), the project's own row | ≥ 66 | 94.2 (94.1) | | | |
| Core alone: SFDR of the sample held on Cs, extracted (dB) | ≥ 66 | 72.2 (72.5) | 72.8 (72.7) | 74.8 (74.8) | 76.2 (76.8) |
| OTA alone: open-loop gain at vr ± 90 mV, extracted (dB), the project's own row | ≥ 66 | 72.1 (71.8) | 69.8 (68.9) | 70.2 (69.5) | 72.1 (72.0) |
| Flip switch alone: on-resistance at vcm ± 0.3 V, extracted (Ω), the project's own row | ≤ 200 | 80.7 (80.7) | 96.7 (96.7) | 127.0 (126.9) | 41.0 (41.0) |

The OTA's own row also runs at the passives crossings at 1.62 V, where it reads 67.6 and 68.3 dB at ss with low passives (-40 and 85 C) and 68.0 and 67.6 dB at ff with high passives, against 65.7 dB at its worst before vr's I·R term was shortened (doc/design_review.rst, F10). The noise row carries 13% of margin at its worst case (ff, 1.62 V, 85 C), the settling 34% at ss_cold and 40% at ss_hot, and the SFDR, the stress and both output common-mode rows more than 15%. The vcm current has 6% of margin at ff_cold, below the 10% aimed at, because the OTA's reset booster draws about 1.2 µA from vcm as the three other boosters on vcm do (doc/failures.rst). Every figure that moved by more than 3 dB or 10% from revision 1ad6927 has its cause in doc/failures.rst. The error budget (`python3 -m klaxon.budget --hold` on the loop testbench run at ff, 1.62 V and 85 C with the OTA and the flip switches extracted, `signoff sim signoff/klaxon_hold.toml loop --corner ff_cold --at temp=85 --at vdd=1.62`, revision 279beab) gave 132.8 µV of noise against 131.7 µV from the noise testbench of that revision, and 62.8 ns of settling at ss_cold against 56.4 ns.

The core's own row comes from `signoff run signoff/sh_core.toml` in the same run, which also passes DRC (Magic and KLayout) with no error and LVS with a match. Its figure is the voltage across each sampling capacitor, which includes the share of the input switch's turn-off charge that the floating bottom plate passes to the top plate's parasitic, so it reads well below the whole circuit, where the summing node's charge is what reaches the output.

The extraction moves the SFDR by at most 6 dB, far above the limit, and the other figures less. The table compares revision 20404ad, whose Miller capacitors were 6.0 pF a side and whose gate net still ran on two tracks, with sh_core from its schematic (`signoff sim signoff/klaxon_hold.toml sfdr --schematic --at incm=0.9`, and `stress spur --schematic --samples 0`) and from its extraction (the whole sign-off run of that revision, and `spur --samples 0` for the spur without mismatch).

| Figure | View of sh_core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| SFDR (dB) | schematic | 107.6 | 110.5 | 98.5 | 112.7 |
| SFDR (dB) | extracted | 108.7 | 104.3 | 99.6 | 115.0 |
| Bootstrap stress above vdd (mV) | schematic | 15.0 | 63.6 | 60.0 | 10.9 |
| Bootstrap stress above vdd (mV) | extracted | 14.1 | 87.1 | 50.5 | 11.2 |
| Supply spur, nominal (dBFS) | schematic | -86.4 | -78.4 | -77.6 | -93.3 |
| Supply spur, nominal (dBFS) | extracted | -85.1 | -77.1 | -76.4 | -93.2 |

The extraction added 24 mV of stress at ss_cold in that revision, on the input bootstraps' M9 and M13 at turn-off, and about 1.3 dB to the spur at the slow corners.

The OTA and the flip switches were compared in the same way, each drawn block extracted alone with the other from its schematic, by `signoff sim signoff/klaxon_hold.toml BENCH --corner CORNER` at one corner each (settling with `--samples 0`). The schematic column is revision 7418a91, where both were schematics, except the stress, which is revision e4545f5 with the flip switches from their schematic. The OTA column is revision bc0078c and the flip-switch column revision b9707e4, before the two were joined. The flip switch's own row comes from `signoff sim signoff/flip_switches.toml flip` with and without `--schematic` at revision b9707e4.

| Figure | Corner | Schematic | OTA extracted | Flip switches extracted |
|---|---|---|---|---|
| Noise at 85 C and 1.62 V (µV) | ff_cold | 134.8 | 132.0 | 134.5 |
| Settling (ns) | ss_cold | 51.7 | 54.2 | 54.0 |
| Settling (ns) | ss_hot | 41.5 | 43.3 | |
| Phase margin of the hold loop (degrees) | ss_cold | 75.0 | 74.0 | 75.0 |
| Phase margin of the common-mode loop (degrees) | ss_cold | 94.0 | 88.4 | 94.0 |
| Supply current (mA) | tt | 0.886 | 0.888 | |
| Bootstrap stress above vdd (mV) | ss_cold | 88.4 | | 84.3 |
| Flip switch on-resistance (Ω) | tt / ss_cold / ss_hot / ff_cold | 81.8 / 90.1 / 119.2 / 46.9 | | 80.7 / 96.7 / 126.9 / 41.0 |

Magic counts the metal4 over metal3 inside every cap_mim_m3_1 unit as capacitance between its plates (about 77 fF on a 30 µm unit, 4.4% of the device), because capm sits on a plane of its own in the tech file. In silicon capm lies between the two metals and shields them, so this capacitance is not physical, and the extracted view reads every MIM-loaded node about 4% high. `make mimcheck` takes it out of a copy of the three extracted netlists (`python3 -m klaxon.mimoverlap`, 759 fF in the OTA, 213 fF in sh_core and 84 fF in the flip switches) and runs the noise and loop testbenches on both. On the circuit of revision 1ad6927 (extracted netlists of revision bcde554) the noise at ff, 1.62 V and 85 C rises from 131.7 to 134.4 µV without the overlap, the hold loop's crossover at ss_cold from 22.3 to 22.9 MHz, and its phase margin falls from 73.95 to 73.62 degrees (common-mode loop 88.4 to 87.7 degrees). The signed-off figures are therefore about 2% optimistic in noise, inside the row's margin. The flip switches first read 163.7 mV of stress at ss_cold once drawn, from pgate's wiring in the bootstrap cell, which the layout now keeps to 2.5 fF (doc/failures.rst). The whole sign-off run above joins all three extractions.

The stress row's figure is the worst peak of the whole 2 µs run from an all-zero start. In the run of revision b1858ae the peak at the slow corners lies in the extracted flip switches during start-up (84.2 mV at ss_cold, on the extracted device x54, M9 of a flip switch), and after the first microsecond the worst is 78.7 mV (x10). At tt and ff_cold the peak recurs in steady state on M7 of the OTA's reset booster (x65, 16.2 and 12.0 mV). The input bootstraps' gate net runs on one metal3 track, which gives it 12.6 fF of wiring in the extraction, about 54 fF in all with the devices' own, and a charge-sharing ratio k of about 0.87 at ff_cold with the MIM low, inside the 55 fF that the plan allows (doc/failures.rst). vr at the sample is 1.031, 0.985, 1.056 and 1.008 V at the four corners, and the reset booster pulls it 0.22 to 0.53 mV below its mean. The loop testbench of revision fd53942 also gave the open-loop gain at vr - 90 mV and vr + 90 mV, 68.4 dB at the least (ss_cold, top of the span), and the inner common-mode loop gain, 0.137 at the most (ss_cold, bottom of the span) against 0.5.

Each block's testbench was run, on revision 7f1da8e with 6.0 pF Miller capacitors, at the four crossings of the specification's ranges (ss at 1.98 V and -40 C, ff at 1.62 V and 85 C, and each process with the opposite passives), as doc/crossings.rst records with every figure. Every block works there. With the replica sink of the bias narrowed to 0.96 µm the CMFB testbench settles within 5.7 mV of vcm at every corner and crossing, and `make cmrecovery` returns the whole IP to within 3.0 mV at ff_cold and 7.3 mV at ss_cold (both from the schematics of revision 7dbf12b).

## Model

model/ holds a real-number SystemVerilog model of the whole sample-and-hold for the converter's designers, with one module a block: the input switch of each side (klaxon_hold_track), the flip-around hold loop (klaxon_hold_loop), the output noise (klaxon_hold_noise) and the top level klaxon_hold, which has the IP's pins plus an integration tick, a reset and noise_on. It runs in Verilator 5. model/harness.cpp drives the phases of the timing table on a tick of 10 ps, a coherent tone and an optional supply ripple, and writes the differential output at 195.5 ns of each period after six skipped periods, as the transistor testbench samples it. `python3 -m klaxon.model` builds it from a file of parameters and runs it.

| Block | Equation |
|---|---|
| Track, while p1 is high | dvc/dt = (vin - vc) / (Ron(vin) Cs), Ron(v) = RON_0 exp(RON_1 x + RON_2 x² + RON_3 x³ + RON_4 x⁴), x = v - 0.9 V |
| Sample | vs = vcp - vcn when p1e falls |
| Hold, while p2 is high | du/dt = clamp(ωi (vs - vo) - ωi u / T(vo), ±SLEW_RATE), dvo/dt = ω2 (u - vo), 1/T(vo) = INVERSE_GAIN_0 + ... + INVERSE_GAIN_4 vo⁴ |
| Reset, while p1e is high | u and vo decay with RESET_TAU |
| Output | vo + SUPPLY_GAIN (vdd - SUPPLY_NOMINAL), plus OFFSET and a Gaussian sample of NOISE_RMS drawn at each hold while p2 is high |

ω2 is 2π SECOND_POLE and ωi is 2π CROSSOVER (1 + (CROSSOVER / SECOND_POLE)²)^½, so that the loop gain crosses unity at CROSSOVER. In steady state vo = vs T / (1 + T).

No parameter value is written in the model or committed. The model testbench (bench model, `python3 -m klaxon.fit`) fits every one at each corner from block testbenches of the same sign-off run, which it runs through signoff's header and netlist, and then builds and runs the model in its run folder (params.json, ron.txt, model_128.txt, model_4096.txt).

| Parameter | Testbench | Fit |
|---|---|---|
| RON_P_k, RON_N_k | benches/model/switch.sp: one boot_switch from its schematic, whose fit both sides take, its input on a staircase of 25 levels from 0.6 to 1.2 V, 20 µA drawn in track | ln Ron against input, fourth order, read 2 ns before p1e falls |
| SAMPLING_CAP | the same deck, one side of sample_caps with its bottom plate ramped by 0.6 V in 100 ns | current times time over voltage |
| OFFSET, INVERSE_GAIN_k | benches/model/hold.sp: the whole IP, sh_core extracted, on a staircase of 25 input levels, each after one of the other sign as a tone near half the sample rate steps | held output at 195.5 ns, 1/T = vs / vo - 1 fitted against vo, fourth order |
| SLEW_RATE | the same run | the output's ramp from 20% to 60% of the largest holds, after their first 2 ns, which hold the flip switches' charge-sharing spike |
| RESET_TAU | the same run | share of the previous sample left when p1e falls |
| CROSSOVER, SECOND_POLE | benches/loop.sp | crossover of the hold loop, second pole from its phase margin as a two-pole loop |
| NOISE_RMS | benches/noise.sp | the .noise estimate of the sample, track and hold, at 85 C as the specification states the noise |
| SUPPLY_GAIN | benches/noise.sp | ac from vdd to the differential output in the hold operating point at 1.1 MHz, from the same deck at 85 C |

The model's fitted figures of the sign-off run of revision b1858ae:

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Ron at 0.9 V (Ω) and its span over 0.6 to 1.2 V (Ω) | 82.2, 6.2 | 90.2, 11.4 | 119.1, 13.4 | 47.3, 2.4 |
| SAMPLING_CAP (pF) | 2.000 | 2.256 | 2.256 | 1.758 |
| Loop gain at zero output, 1/INVERSE_GAIN_0 (dB) | 59.6 | 60.7 | 60.0 | 58.3 |
| CROSSOVER, SECOND_POLE (MHz) | 28.5, 93.6 | 22.2, 73.2 | 22.6, 60.5 | 36.8, 199.5 |
| SLEW_RATE, differential (V/µs) | 26.2 | 16.7 | 22.3 | 30.8 |
| RESET_TAU (ns) | 6.4 | 7.7 | 8.9 | 5.9 |
| NOISE_RMS at 85 C (µV) | 122.0 | 115.7 | 115.7 | 129.6 |
| SUPPLY_GAIN (dB) | -103.1 | -107.4 | -107.4 | -106.1 |
| Transistor SFDR, bin 61 of 128, reltol 1e-5 (dB) | 105.2 | 103.5 | 100.5 | 108.8 |
| Model SFDR, bin 61 of 128, noise off (dB) | 106.4 | 105.5 | 102.4 | 108.9 |
| model_agreement, the gap (dB) | 1.18 | 1.98 | 1.89 | 0.14 |
| Model SFDR, SNDR (dB) and ENOB, 4096 points at bin 1951, noise on | 94.2, 70.8, 11.46 | 94.6, 71.2, 11.54 | 94.6, 71.2, 11.54 | 93.6, 70.2, 11.38 |

SUPPLY_GAIN reads -103 to -107 dB. Without mismatch the two halves of the schematic's hold operating point are equal and it had read below 1e-12 (revision 43014c8). The extracted OTA and flip switches are not exactly symmetric, so a small coupling remains, which follows the layout (-108.2 dB at tt in revision 1ad6927, design failures). The spur testbench's mismatch samples still carry most of the supply spur, which the model does not reproduce.

model_agreement compares like with like. The model testbench runs the sfdr testbench's own deck at the same corner in the same sign-off run (sh_core, the OTA and the flip switches extracted, tone at bin 61 of 128, six periods skipped) with reltol 1e-5, ten times tighter than the sign-off runs, and the model at the same tone and record length, sampled at the same instant (195.5 ns, 95 ns after the p2 edge), with its noise off. At the sign-off reltol the simulator's own error read the third harmonic at ss_cold 1.1 dB high (below), and the gap had reached 3.08 dB there. The model reads 0.1 to 2.0 dB above the transistors in the run of revision b1858ae, so it leaves out a share of the distortion. The largest gap is 1.98 dB at ss_cold. In the transistor record the third harmonic sets the SFDR at every corner. A Python copy of the model's equations, run on a fit of the circuit of revision fd53942 at tt, gave -111.5 dBc from the hold transfer alone and -118.9 dBc from the switch resistance alone, so the model's third harmonic comes mostly from the hold. The held output after a step also depended on the previous sample, because the OTA's first stage, whose reset then had a plain gate, kept part of it at the end of track (RESET_TAU was 20 ns at ss_hot, and 8.9 ns with the boosted reset). A staircase that held each level for two periods, run outside signoff at ss_hot on the circuit of revision fd53942, read up to 0.26 mV between the first and second sample of a level, and its second samples gave a third harmonic 5 dB higher than the first. The hold staircase therefore steps between levels of opposite sign, as the tone at bin 61 of 128 does, and the fitted loop gain holds that memory for tones near half the sample rate. At low input frequencies the model keeps the same transfer, so its SFDR there is an estimate. Ron is fitted from boot_switch's schematic while the transistor run uses the extracted core, whose switch has the same devices.

### Numerical floor of the sfdr testbench

`make sfdrfloor` runs the sfdr testbench at tt twice, once as signed off (reltol 1e-4, 0.5 ns step, 1 ns largest step) and once with reltol ten times tighter and half the step, and prints the SFDR of both and the largest bin of the difference of the two records apart from DC and the tone. On the circuit of revision 43014c8 it gives 107.61 dB and 108.83 dB, and the difference's largest bin (bin 27) lies at -121.6 dBFS, 14.0 dB below the third harmonic of the signed-off record, so the transistor figure lies above the simulator's own error and the sfdr testbench keeps its tolerances. The same comparison at ss_cold on the circuit of revision fd53942 (the decks that signoff wrote, run with plain ngspice) gave 103.33 against 103.18 dB, with the difference's largest bin at -115.0 dBFS, 11.7 dB below the spur. A margin of 12 dB still lets the simulator's error move the third harmonic by up to about 2 dB, which is the size of the difference between the tied and untied sfdr decks at ss_cold in the design review (C9). On the circuit of revision b118e5f the sfdr testbench at ss_cold gives 102.39 dB as signed off, 103.49 dB with reltol 1e-5 and 103.73 dB with half the step as well, and at tt 105.59, 105.20 and 105.34 dB, so the model testbench takes its transistor record at reltol 1e-5, which lies within 0.24 dB of the tightest run and takes about twice as long.

### Records from the model

The records too long for CI come from the model fitted at tt. `make modelsweeps MODEL_FIT=FOLDER` builds the model from a model testbench's params.json (by default the one that `make modelfit` writes) and runs the 4096-point record with noise and the two sweeps, each without and with noise. From the model fitted in the sign-off run of revision 43014c8 at tt:

| Input level (dBFS) | SFDR, noise off (dB) | SFDR, noise on (dB) | SNDR, noise on (dB) | ENOB |
|---|---|---|---|---|
| -40 | 180.29 | 52.85 | 29.46 | 4.60 |
| -30 | 170.29 | 62.86 | 39.47 | 6.26 |
| -20 | 156.63 | 72.86 | 49.47 | 7.92 |
| -12 | 140.22 | 80.86 | 57.47 | 9.25 |
| -6 | 126.82 | 86.86 | 63.47 | 10.25 |
| -3 | 119.11 | 89.86 | 66.47 | 10.75 |
| -1 | 113.36 | 91.86 | 68.47 | 11.08 |
| 0 | 110.28 | 92.86 | 69.47 | 11.25 |

The tone is at bin 1951 (2.3816 MHz) for the level sweep, and at 0 dBFS for the frequency sweep.

| Input frequency (MHz) | SFDR, noise off (dB) | SFDR, noise on (dB) | SNDR, noise on (dB) | ENOB |
|---|---|---|---|---|
| 0.0378 | 110.93 | 92.86 | 69.47 | 11.25 |
| 0.1550 | 110.93 | 92.86 | 69.47 | 11.25 |
| 0.3113 | 110.92 | 92.86 | 69.47 | 11.25 |
| 0.6238 | 110.88 | 92.86 | 69.46 | 11.25 |
| 1.2488 | 110.74 | 92.86 | 69.47 | 11.25 |
| 1.8689 | 110.52 | 92.86 | 69.46 | 11.25 |
| 2.3816 | 110.28 | 92.86 | 69.47 | 11.25 |
| 2.4988 | 110.22 | 92.86 | 69.46 | 11.25 |

Without noise the SFDR falls by 2 dB for each dB of level, as a third harmonic does, and by 0.7 dB from 38 kHz to Nyquist, where the switch's share grows. With noise the largest spur of 4096 bins is a noise bin about 93 dB below the tone at every frequency. The 4096-point record with noise at 0 dBFS gives 92.86 dB of SFDR, 69.47 dB of SNDR and 11.25 bits of ENOB.

## CPU time

`taskset -c 0-1 bash .ci/run` on a clean clone of revision b1858ae, pinned to two cores, took 37.0 minutes of wall time, with the 253 tests, every netlist and layout, and all four configurations with their planted faults. The CPU time of each run below was read from its run folder (the time from its deck to its last file). signoff ran two at a time on the two cores, so each had a core of its own. The testbenches take about 67 CPU minutes and the planted faults about 3. Before the fingers were joined, the same run took 81.6 minutes on two cores (revision 1ad6927), and the same testbenches about 118 CPU minutes.

| Testbench | Runs in a whole sign-off | CPU minutes in all |
|---|---|---|
| sfdr (centre and both ends of the input common mode) | 12 | 23.4 |
| model (block fits, transistor sfdr deck at reltol 1e-5, model build and runs) | 4 | 17.8 |
| spur (5 mismatch samples) | 20 | 15.9 |
| settling (and 5 mismatch samples at tt) | 9 | 2.7 |
| core (sh_core alone) | 4 | 2.6 |
| planted faults of klaxon_hold (bootstrap plate, caught by the stress row at every corner, and startup) | 8 | 2.2 |
| noise (both ends of the supply) | 8 | 1.4 |
| loop | 4 | 1.2 |
| stress | 4 | 1.1 |
| current | 4 | 0.4 |
| hold_cm | 4 | 0.4 |
| OTA gain at eight corners and flip switch resistance | 12 | 0.5 |
| startup | 4 | 0.1 |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | shared with the CPU logic |
| vinp, vinn | input | vcm ± 0.3 V each side, common mode vcm ± 50 mV | 1.2 Vpp differential full scale |
| voutp, voutn | output | vcm ± 0.3 V each side, common mode at the sample within vcm ± 30 mV | held sample, 2 pF per side |
| vcm | input | 0.9 V | common-mode reference, see below |
| p1, p1b | input | 0 / vdd | track: input switches on |
| p1e, p1eb | input | 0 / vdd | early track: summing nodes to vr and outputs shorted, opens 2 ns before p1 |
| p2, p2b | input | 0 / vdd | hold: flip switches on |

The period is 200 ns. p1 is high from 0 to 97 ns, p1e from 0 to 95 ns and p2 from 100 to 197 ns, with 1 ns edges whose high level is vdd. The converter takes the output at 195 ns.

vcm carries no DC load from the OTA. It does carry the switched charge of the summing-node switches, the gate boosters and the CMFB refresh capacitors, so it must be driven from at most 1 kΩ with at least 10 pF to vss, as every testbench drives it. The current testbench reports its average and peak current.

## Use

The project needs the SKY130 PDK under PDK_ROOT, ngspice, xschem, Magic, KLayout, Verilator 5 with a C++ compiler, GNU make, Python 3 with numpy, pytest and matplotlib, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification from the testbenches in benches/ and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason.

Set up and run the main job, the SFDR testbench at the typical corner, on a fresh machine:

```
python3 -m pip install numpy pytest && make netlists layout && signoff sim signoff/klaxon_hold.toml sfdr --corner tt
```

Run the tests of the measurement code, the model and its fit, the plots and the error budget (the target installs numpy, pytest and matplotlib itself):

```
make test
```

`make signoff` runs the whole sign-off of the four configurations and `.ci/run` runs everything that CI runs. The block testbenches take their corner from make's CORNER (tt, ss_cold, ss_hot, ff_cold and the crossings below): `make checks CORNER=ss_cold` runs each block's testbench, `make switches CORNER=ss_cold` prints each switch's resistance against its limit, `make cmrecovery CORNER=ss_cold` starts the whole IP from a 50 mV common-mode offset and from both rails, and `make crossings` runs the block testbenches at the four crossings. `make modelfit` runs the model testbench at tt, `make modelsweeps` the model's long records, `make sfdrfloor` the numerical floor of the sfdr testbench, `make joincheck` the joined extraction against Magic's own at tt, `make mimcheck` the noise and loop without the MIM plate overlap, `make resetgrid` the first-stage reset's overdrive over every process, passives, supply end and temperature end, and `make plots REVISION=... RUNS=...` draws the datasheet's curves from a whole sign-off run (`python3 -m klaxon.plots`).

Four faults are planted by signoff in a copy of the project, each a patch under tests/faults/ whose first lines say that it is a deliberate test bug. The bias start-up pull-up with its gate on vdd leaves the bias off, which the startup row catches at every corner. The bootstrap capacitor C3 of boot_switch with its bottom plate returned to the switch input instead of cbot, patched in the schematic and in the drawn cell together (`make netlists layout`), leaves the switch's gate drive to follow the input and cbot to the small devices on it, so the flip switches' M9 and M5 see more than vdd. The stress row catches it on the faulted extraction at every corner (140.7 to 269.5 mV against 100 mV in the run of revision b1858ae). With the flip switches faulted too the hold no longer works, so the model testbench refuses to fit it, which signoff would count as no catch. A circuit fault in a drawn block always patches its schematic and its layout script together, and a layout fault rebuilds only the block's GDS, since the join step refuses an extraction that does not match. A unit capacitor of the core whose bottom plate is drawn on the far track lands on botn, which LVS of sh_core catches. In the OTA's layout the outermost A finger of the input pair and its centroid partner take each other's gate, which LVS of the OTA catches.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (boot_switch, gate_booster, sample_caps, flip_switches, ota, cmfb, bias) |
| spice/ | sh_core and klaxon_hold, the levels above the leaves |
| layout/ | the Magic Tcl scripts that draw sh_core, the OTA and the flip switches, and their shared procedures |
| benches/ | one ngspice testbench per row group, shared clock, supply and start-up includes |
| benches/cells/ | block testbenches, at the corner that make's CORNER names |
| benches/checks/ | whole-IP runs outside signoff |
| benches/model/ | the block testbenches of the model fit (input switch, hold transfer) |
| model/ | the real-number SystemVerilog model and its Verilator harness |
| klaxon/ | Python measurements run after the testbenches (SFDR, first-stage reset, spur, settling, hold common mode, flip switch resistance, stress, noise, loop gain), the error budget, the finger join of the extractions (join), the model fit (fit), the model's runner (model) and the datasheet's curves (plots) |
| signoff/ | the configurations (klaxon_hold, the whole IP, and sh_core, ota and flip_switches, the drawn blocks), the copies of the locked limits and the pending list |
| tests/ | pytest files, tests/cases/ (inputs the project writes), tests/faults/ (planted faults) |
| doc/ | datasheet and its curves, design review, design failures, crossings |
