# klaxon-hold datasheet

klaxon-hold is the fully differential sample-and-hold in front of the 10-bit SAR converter of a SKY130 microcontroller. It samples at 5 MS/s and holds 66 dB SFDR at 1.2 Vpp differential while the CPU logic shares its 1.8 V rail. Each input is sampled onto a 2 pF cap_mim_m3_1 capacitor through an Abo-Gray bootstrapped NMOS switch. In hold the same capacitor is flipped around a two-stage Miller OTA, so the output repeats the sample with unity gain and does not depend on capacitor matching. A switched-capacitor CMFB holds the output common mode at vcm, and a beta-multiplier with start-up biases the OTA. Every device is an nfet_01v8, pfet_01v8, cap_mim_m3_1 or res_high_po of the SKY130 PDK.

```
                 p1 (bootstrapped)                  p1e: topp to vr
vinp --[input switch]-- botp --||-- topp --+--[two-stage Miller OTA]--+-- voutp (2 pF)
                          |    Cs 2 pF                                 |
                          +-----------[flip switch, p2]----------------+

      mirror image for vinn, botn, topn and voutn
      bias (nbias, vbcm, vr) and CMFB (voutp and voutn against vcm)
```

The summing nodes are reset to vr, an internal level of 0.985 to 1.056 V that follows the input pair's headroom, and the outputs are shorted together while p1e is high. The sample is taken when p1e falls, 2 ns before the input switches open, so the switches' signal-dependent charge never reaches the summing nodes. The outputs are never tied to vcm, so vcm carries no DC current from the OTA.

## Features

- 5 MS/s, 1.2 Vpp differential full scale, 2 pF load per side
- Abo-Gray bootstrapped input switches with no device stressed more than 100 mV above vdd
- flip-around sampling on 2 pF MIM capacitors, unity gain without capacitor matching
- two-stage Miller OTA with a switched-capacitor CMFB and its own reference level vr
- beta-multiplier bias with start-up, up within 1 µs of the end of a 1 µs supply ramp
- drawn core (input switches and sampling capacitors) of 22,434 µm², capacitors in a 2 by 4 common-centroid array with dummies
- drawn OTA of 48,229 µm², input pair in a common centroid, every ring tied to its rail and every matched row ended with dummies, and drawn flip switches of 14,890 µm²

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | shared with the CPU logic |
| vinp, vinn | input | vcm ± 0.3 V each side, common mode vcm ± 50 mV | 1.2 Vpp differential full scale |
| voutp, voutn | output | vcm ± 0.3 V each side | held sample, 2 pF per side |
| vcm | input | 0.9 V | common-mode reference |
| p1, p1b | input | 0 / vdd | track: input switches on |
| p1e, p1eb | input | 0 / vdd | early track: summing nodes to vr and outputs shorted |
| p2, p2b | input | 0 / vdd | hold: flip switches on |

## Timing

The period is 200 ns. Every phase has 1 ns edges and a high level of vdd, and each complement is the inverse of its phase.

| Phase | High from | High until |
|---|---|---|
| p1 | 0 ns | 97 ns |
| p1e | 0 ns | 95 ns |
| p2 | 100 ns | 197 ns |

The sample is taken on the fall of p1e. The converter must take the output at 195 ns, 95 ns after the rise of p2.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Sample rate | | 5 | | MS/s |
| vcm | | 0.9 | | V |
| Source resistance of vcm, with at least 10 pF to vss | | | 1 | kΩ |
| Input common mode | 0.85 | 0.9 | 0.95 | V |
| Load per output | | 2 | | pF |

vcm carries the switched charge of the four gate boosters that ride on it (the output short, the two CMFB lines and the OTA's first-stage reset) and of the CMFB capacitors, so it must be driven from at most 1 kΩ with at least 10 pF to vss.

Every figure below is given at four corners. The resistor and capacitor corners move with the transistors.

| Corner | Transistors | vdd (V) | Temperature (C) | res_high_po and cap_mim_m3_1 |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal |
| ss_cold | ss | 1.62 | -40 | high |
| ss_hot | ss | 1.62 | 85 | high |
| ff_cold | ff | 1.98 | -40 | low |

## Characteristics

Min, Typ and Max are taken over the four corners, and Typ is the tt corner. The View column says what was simulated: extracted means that the core (input switches and sampling capacitors), the OTA and the flip switches are the capacitance-only Magic extractions of their layouts with identical parallel fingers joined, and the CMFB and the bias are their schematics with estimated wire loads, and schematic means that every cell is its schematic. The Run column gives the revision and the testbench of the sign-off run. The input tone is coherent at bin 61 of 128 (2.383 MHz) and the input common mode is 0.9 V unless the conditions say otherwise.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View | Run |
|---|---|---|---|---|---|---|---|---|
| SFDR | 1.2 Vpp differential | 101.1 | 105.6 | 108.7 | dB | ≥ 66 | extracted | b1858ae, sfdr |
| SFDR | input common mode 0.85 V | 100.4 | 105.4 | 108.3 | dB | ≥ 66 | extracted | b1858ae, sfdr |
| SFDR | input common mode 0.95 V | 103.2 | 105.4 | 108.3 | dB | ≥ 66 | extracted | b1858ae, sfdr |
| Settling time | full-scale hold, to ± 0.6 mV (0.05% of full scale), input common mode 0.85 V and 0.95 V | 33.7 | 34.1 | 52.5 | ns | ≤ 80 | extracted | b1858ae, settling |
| Supply spur | 50 mVpp ripple at 1.1 MHz on vdd, worst of 5 mismatch samples | -89.0 | -83.4 | -74.3 | dBFS | ≤ -60 | extracted | b1858ae, spur |
| Sampled output noise | differential, rms, at 85 C, vdd 1.62 V and 1.98 V, an estimate from .noise | 114.7 | 122.6 | 130.4 | µV | ≤ 150 | extracted | b1858ae, noise |
| Supply current | average at 5 MS/s, tt only | | 0.872 | | mA | ≤ 1.1 at tt | extracted | b1858ae, current |
| vcm current | average, vcm from 1 kΩ with 10 pF to vss | 3.55 | 4.24 | 4.71 | µA | ≤ 5 | extracted | b1858ae, current |
| Output common mode | at the sample, against vcm, full-scale tone | 1.1 | 2.2 | 4.5 | mV | ≤ 30 | extracted | b1858ae, sfdr |
| Output common mode in a long hold | against vcm at the end of a 1.1 µs hold of a full-scale sample, magnitude | 0.2 | 1.6 | 6.3 | mV | ≤ 30 | extracted | b1858ae, hold_cm |
| First-stage reset | first-stage difference left when p1e falls, share of the previous held sample | 0.010 | 0.022 | 0.049 | % | ≤ 0.5 | extracted | b1858ae, sfdr |
| Phase margin, hold loop | by loop-breaking | 69.5 | 73.1 | 79.6 | degrees | ≥ 55 | extracted | b1858ae, loop |
| Phase margin, common-mode loop | by loop-breaking, in hold | 86.3 | 89.1 | 91.5 | degrees | ≥ 55 | extracted | b1858ae, loop |
| Bootstrap stress | peak \|vgs\|, \|vgd\| or \|vds\| above vdd, 1 ns edges, from an all-zero start | 12.0 | 16.2 | 84.2 | mV | ≤ 100 | extracted | b1858ae, stress |
| Bias current | after a supply ramp of 1 µs and of 100 µs | 8.5 | 12.0 | 12.8 | µA | 3 to 30 | schematic | b1858ae, startup |
| Bias start-up time | from the end of a 1 µs supply ramp to 90% of the final bias current | 0.08 | 0.17 | 0.52 | µs | ≤ 1 | schematic | b1858ae, startup |
| Offset | differential, untrimmed, 3 sigma about the mean of 5 mismatch samples, tt only | -3.4 | | 2.8 | mV | reported | extracted | b1858ae, settling |
| Gain error | against unity, untrimmed | -0.126 | -0.109 | -0.108 | % | reported | extracted | b1858ae, settling |
| Core SFDR | sample across each sampling capacitor of the core alone, 1.2 Vpp differential | 72.2 | 72.2 | 76.2 | dB | ≥ 66 | extracted | b1858ae, core |
| OTA open-loop gain | differential, 1 kHz, inputs at vr - 90 mV and vr + 90 mV, the lesser | 69.8 | 72.1 | 72.1 | dB | ≥ 66 | extracted | b1858ae, gain |
| OTA open-loop gain | as above, at 1.62 V and -40 C or 85 C, ss with low passives and ff with high passives | 67.6 | | 68.3 | dB | ≥ 66 | extracted | b1858ae, gain |
| Flip switch on-resistance | in hold, outputs at vcm - 0.3 V and vcm + 0.3 V, the greater | 41.0 | 80.7 | 127.0 | Ω | ≤ 200 | extracted | b1858ae, flip |
| Core area | drawn core | | 22,434 | | µm² | | layout | b1858ae, make layout |
| OTA area | | | 48,229 | | µm² | | layout | b1858ae, make layout |
| Flip switches area | | | 14,890 | | µm² | | layout | b1858ae, make layout |

### Model

The real-number SystemVerilog model in model/ is fitted at each corner from block testbenches of the same sign-off run (README, Model). Its SFDR figures below are the model's own, and the gap compares it with the transistor run at the same corner, tone, record length and sampling instant, with the model's noise off. SNDR and ENOB include the model's noise, a seeded Gaussian sequence of the .noise estimate at 85 C.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | View | Run |
|---|---|---|---|---|---|---|---|---|
| Model against transistor SFDR | bin 61 of 128, magnitude of the difference, transistors at reltol 1e-5 | 0.14 | 1.18 | 1.98 | dB | ≤ 3 | model and extracted | b1858ae, model |
| Model SFDR | 4096 points, bin 1951, with noise | 93.6 | 94.2 | 94.6 | dB | ≥ 72 at tt, stretch | model | b1858ae, model |
| Model SNDR | 4096 points, bin 1951, with noise | 70.2 | 70.8 | 71.2 | dB | | model | b1858ae, model |
| Model ENOB | 4096 points, bin 1951, with noise | 11.38 | 11.46 | 11.54 | bits | | model | b1858ae, model |

SFDR, SNDR and ENOB against input level and against input frequency at tt, 4096 points, from the model fitted at tt in the run of revision 43014c8 (`make modelsweeps`):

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

The noise testbench runs at 85 C and at both ends of the supply range at every corner, so ss_cold and ss_hot give the same figure. The core's own SFDR reads below that of the whole circuit because it includes the share of the input switch's turn-off charge that the floating bottom plate passes to the top plate's parasitic, which the flip-around hold keeps away from the output. The core, the OTA and the flip switches each pass DRC in Magic and KLayout with no error and LVS with a match.

## Curves

![Output spectrum](spectrum.png)

Output spectrum at tt from the transistors (128 points) and the model (4096 points), drawn by `python3 -m klaxon.plots` from the sfdr and model runs of revision b1858ae.

![Settling](settling.png)

Slowest full-scale hold edge at tt with the ± 0.6 mV band, drawn by `python3 -m klaxon.plots` from the settling run of revision b1858ae.

![Switch resistance](switch_resistance.png)

On-resistance of the input switches against input voltage at the four corners, drawn by `python3 -m klaxon.plots` from the model runs of revision b1858ae, with the resistance from one boot_switch's schematic, which both sides take, so one line is drawn a corner.

![Bootstrap stress](stress.png)

Peak stress above vdd of the 40 most stressed devices of the input switches and the flip switches at the four corners, drawn by `python3 -m klaxon.plots` from the stress runs of revision b1858ae. The flip switches' devices set the row's figure at ss_cold and ss_hot. The bootstrap stress row also covers the gate boosters of the CMFB and of the OTA's first-stage reset, which are not drawn here, and the reset booster's M7 sets the row's figure at tt and ff_cold (16.2 and 12.0 mV).

![Core layout](sh_core_layout.png)

Layout of the drawn core, drawn by `python3 -m klaxon.plots` from the GDS that `make layout` writes at revision b1858ae.

![OTA layout](ota_layout.png)

Layout of the drawn OTA, with the input pair as a common centroid in the middle of the rows of fingers and the Miller capacitors, Rz, the sense resistors and the output loads mirrored on either side, the first-stage reset's gate booster under the sinks, drawn by `python3 -m klaxon.plots` from the GDS that `make layout` writes at revision b1858ae.

![Flip switches layout](flip_switches_layout.png)

Layout of the drawn flip switches, with the gate boosters, the summing-node resets and the output short above a bus channel and the two flip switches mirrored below it, drawn by `python3 -m klaxon.plots` from the GDS that `make layout` writes at revision b1858ae.
