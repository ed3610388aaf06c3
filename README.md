# klaxon-hold

klaxon-hold is a fully differential 5 MS/s sample-and-hold front end for the 10-bit SAR converter of a SKY130 microcontroller. Each input is sampled onto its own 2 pF cap_mim_m3_1 capacitor through an Abo-Gray bootstrapped NMOS switch, and in hold the same capacitor is flipped around a two-stage Miller OTA, so the output reproduces the sample with unity gain and without capacitor matching. A switched-capacitor CMFB sets the output common mode to vcm and a beta-multiplier with start-up biases the OTA. The IP holds 66 dB SFDR at 1.2 Vpp differential while the CPU logic shares its 1.8 V rail. Every device is an nfet_01v8, pfet_01v8, cap_mim_m3_1 or res_high_po of the SKY130 PDK.

```
                 p1                      p1e (boosted)
vinp --Rs--[boot_switch]--botp--||Cs--topp---+--[OTA]--+-- voutp -- 2 pF
                            |              vr-+         |  (outputs shorted on p1e)
                            +--[boot_switch, p2]--------+
      (mirror image for vinn, botn, topn, voutn)       CMFB, bias (nbias, vbcm, vr)
```

The summing nodes are reset to vr and the two outputs are shorted together during p1e. The sample is taken when p1e opens, so the input switch's signal-dependent charge never reaches the summing nodes. vr is an internal level of 1.01 to 1.09 V from the bias cell that follows the input pair's Vgs plus the cascoded tail's saturation voltage, so in hold the summing nodes sit where the OTA's first stage has its headroom, whatever the converter's vcm. The outputs are never tied to vcm, so the CMFB keeps control of the output common mode in both phases and vcm carries no DC current from the OTA. An NMOS on p1e also shorts the OTA's first-stage outputs in track, so no hold starts from the previous sample.

The OTA has an NMOS input pair on a short tail under a cascode, cascoded PMOS loads with their own common-mode sense, a PMOS second stage with NMOS sinks and Miller compensation with Rz. The CMFB node drives the sinks, so the common-mode path inverts once. The input switches and the sampling capacitors form the drawn core, sh_core, which `layout/sh_core.tcl` draws in Magic from the kit's devices: two mirrored bootstrap cells and a 2 by 4 common-centroid array of 0.5 pF units in a ring of dummies, with the summing nodes on metal4 over the array (doc/sh_core_layout.png, made by `layout/render.py`). It is 22,833 µm² in area.

## Results

Every figure below comes from the whole sign-off run of revision fd53942 (`signoff run signoff/klaxon_hold.toml`). sh_core is simulated from its extraction (Magic, capacitance only) and every other cell from its schematic with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C) and ff_cold (1.98 V, -40 C), with the resistor and capacitor corners of the limits file. Noise is taken at 85 C at every corner, so ss_cold and ss_hot give the same figure. Every binding row is met at every corner. The model rows are not built yet.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| SFDR, 1.2 Vpp at 2.383 MHz (dB) | ≥ 66 | 108.9 | 103.3 | 99.0 | 115.7 | met |
| SFDR, input common mode 0.85 V / 0.95 V (dB), the project's own row | ≥ 66 | 108.3 / 107.7 | 102.1 / 103.1 | 99.0 / 98.2 | 114.2 / 114.7 | met |
| Settling to 0.6 mV after the hold edge, both ends of the input common mode (ns) | ≤ 80 | 47.7 | 69.9 | 57.0 | 41.6 | met |
| Supply spur, 50 mVpp at 1.1 MHz, worst of 5 mismatch samples (dBFS) | ≤ -60 | -84.7 | -75.8 | -75.6 | -89.3 | met |
| Sampled noise at 85 C, estimate from .noise (µV rms) | ≤ 150 | 141.9 | 135.7 | 135.7 | 148.8 | met |
| Supply current (mA) | ≤ 1.1 at tt | 0.802 | | | | met |
| Phase margin of the hold loop (degrees) | ≥ 55 | 73.2 | 73.8 | 70.8 | 77.7 | met |
| Phase margin of the common-mode loop (degrees) | ≥ 55 | 98.6 | 96.1 | 99.2 | 99.2 | met |
| Bootstrap stress above vdd, all-zero start (mV) | ≤ 100 | 14.0 | 88.1 | 50.7 | 11.1 | met |
| Bias current after a supply ramp, 1 µs and 100 µs (µA) | 3 to 30 | 12.0 | 8.5 | 11.3 | 12.8 | met |
| Bias up after the end of a 1 µs ramp (µs), the project's own row | ≤ 1 | 0.15 | 0.48 | 0.25 | 0.06 | met |
| Output common mode at the sample against vcm (mV), the project's own row | ≤ 30 | 7.5 | 1.2 | 4.8 | 11.4 | met |
| Average vcm current (µA), the project's own row | ≤ 5 | 3.2 | 2.8 | 2.9 | 3.6 | met |
| Offset, 3 sigma about the mean of 5 mismatch samples (mV) | reported | -2.5 to 1.2 | | | | |
| Gain error (%) | reported | -0.073 | -0.073 | -0.093 | -0.081 | |
| Core alone: SFDR of the sample held on Cs, extracted (dB) | ≥ 66 | 72.0 | 72.6 | 74.8 | 74.0 | met |

The core's own row comes from `signoff run signoff/sh_core.toml` of revision 7f1da8e, whose core and next stage are the same, which also passes DRC (Magic and KLayout) with no error and LVS with a match. Its figure is the voltage across each sampling capacitor, which includes the share of the input switch's turn-off charge that the floating bottom plate passes to the top plate's parasitic, so it reads well below the whole circuit, where the summing node's charge is what reaches the output.

The extraction moves the SFDR by at most 6 dB, far above the limit, and the other figures less. The table compares revision 20404ad, whose Miller capacitors were 6.0 pF a side, with sh_core from its schematic (`signoff sim signoff/klaxon_hold.toml sfdr --schematic --at incm=0.9`, and `stress spur --schematic --samples 0`) and from its extraction (the whole sign-off run of that revision, and `spur --samples 0` for the spur without mismatch).

| Figure | View of sh_core | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| SFDR (dB) | schematic | 107.6 | 110.5 | 98.5 | 112.7 |
| SFDR (dB) | extracted | 108.7 | 104.3 | 99.6 | 115.0 |
| Bootstrap stress above vdd (mV) | schematic | 15.0 | 63.6 | 60.0 | 10.9 |
| Bootstrap stress above vdd (mV) | extracted | 14.1 | 87.1 | 50.5 | 11.2 |
| Supply spur, nominal (dBFS) | schematic | -86.4 | -78.4 | -77.6 | -93.3 |
| Supply spur, nominal (dBFS) | extracted | -85.1 | -77.1 | -76.4 | -93.2 |

The extraction adds 24 mV of stress at ss_cold, on the input bootstraps' M9 and M13 at turn-off, and about 1.3 dB to the spur at the slow corners.

The stress row's figure is the worst peak of the whole 2 µs run from an all-zero start. At every corner that peak recurs in steady state, so the figure after the first microsecond is the same within 0.7 mV (14.0, 87.4, 50.6 and 11.1 mV), on the input bootstraps' M13 at the slow corners and on M7 of a CMFB booster at tt and ff_cold. The input bootstraps' gate node carries about 62 fF on the extraction (21 fF of wiring, read from the charge-sharing ratio k of 0.85 at ff_cold), more than the 55 fF the plan allows, and this stands in the pending list. vr at the sample is 1.062, 1.010, 1.091 and 1.035 V at the four corners, and the reset booster pulls it 0.25 to 0.56 mV below its mean. The loop testbench also gives the open-loop gain at vr - 90 mV and vr + 90 mV, 68.4 dB at the least (ss_cold, top of the span), and the inner common-mode loop gain, 0.137 at the most (ss_cold, bottom of the span) against 0.5.

Each block's testbench was also run, on revision 7f1da8e with 6.0 pF Miller capacitors, at the four crossings of the specification's ranges (ss at 1.98 V and -40 C, ff at 1.62 V and 85 C, and each process with the opposite passives), as doc/crossings.rst records with every figure. Every block works there. The CMFB testbench misses its 10 mV recovery criterion at ff, 1.62 V and 85 C (15.1 mV), while the whole circuit at that crossing holds its output common mode 15.6 mV from vcm with 102.5 dB of SFDR, and this stands in the pending list.

## CPU time

The CPU time of each run was read from its run folder in the whole sign-off run above, where every run had a core of its own. The two configurations make 69 runs and take about 115 CPU minutes in all (107 for klaxon_hold, 7.5 for the core testbench), 14 and 2 minutes of wall time on 8 cores, against a budget of 180 CPU minutes. The same runs took 78 CPU minutes for klaxon_hold in the run of revision 20404ad, so the figures vary by a third with the machine's load.

| Testbench | Runs in a whole sign-off | CPU minutes of one run at tt | CPU minutes in all |
|---|---|---|---|
| sfdr (centre and both ends of the input common mode) | 12 | 4.2 to 4.9 | 55.4 |
| spur (5 mismatch samples) | 20 | 1.6 to 2.0 | 37.2 |
| settling (and 5 mismatch samples at tt) | 9 | 0.7 to 0.8 | 6.5 |
| core (sh_core alone, revision 7f1da8e) | 4 | 1.8 | 7.5 |
| stress | 4 | 0.6 | 2.8 |
| loop | 4 | 0.6 | 2.6 |
| noise | 4 | 0.4 | 1.6 |
| current | 4 | 0.3 | 1.2 |
| startup | 4 | 0.02 | 0.1 |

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

The project needs the SKY130 PDK under PDK_ROOT, ngspice, xschem, Magic, KLayout, GNU make, Python 3 with numpy and pytest, and `signoff`, the sign-off command of this machine. signoff judges every row of the specification from the testbenches in benches/ and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending with its reason.

Set up and run the main job, the SFDR testbench at the typical corner, on a fresh machine:

```
python3 -m pip install numpy pytest && make netlists layout && signoff sim signoff/klaxon_hold.toml sfdr --corner tt
```

Run the tests of the measurement code and the error budget (the target installs numpy and pytest itself):

```
make test
```

`make signoff` runs the whole sign-off of both configurations and `.ci/run` runs everything that CI runs. The block testbenches take their corner from make's CORNER (tt, ss_cold, ss_hot, ff_cold and the crossings below): `make checks CORNER=ss_cold` runs each block's testbench, `make switches CORNER=ss_cold` prints each switch's resistance against its limit, `make cmrecovery CORNER=ss_cold` starts the whole IP from a 50 mV common-mode offset and from both rails, and `make crossings` runs the block testbenches at the four crossings.

Two faults are planted by signoff in a copy of the project, each a patch under tests/faults/ whose first lines say that it is a deliberate test bug. The bias start-up pull-up with its gate on vdd leaves the bias off, which the startup row catches at every corner. A unit capacitor of the core whose bottom plate is drawn on the far track lands on botn, which LVS of sh_core catches.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols (boot_switch, gate_booster, sample_caps, flip_switches, ota, cmfb, bias) |
| spice/ | sh_core and klaxon_hold, the levels above the leaves |
| layout/ | the Magic Tcl script that draws sh_core, and the script that renders its picture |
| benches/ | one ngspice testbench per row group, shared clock, supply and start-up includes |
| benches/cells/ | block testbenches, at the corner that make's CORNER names |
| benches/checks/ | whole-IP runs outside signoff |
| klaxon/ | Python measurements run after the testbenches (SFDR, spur, settling, stress, noise, loop gain) and the error budget |
| signoff/ | the two configurations (klaxon_hold, the whole IP, and sh_core, the drawn core), the copies of the locked limits and the pending list |
| tests/ | pytest files, tests/cases/ (inputs the project writes), tests/faults/ (planted faults) |
| doc/ | design review, design failures, crossings, the layout picture |
