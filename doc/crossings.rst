Corner crossings
================

Each block's testbench was run once at the four crossings that the specification's ranges allow, outside CI, with ``make crossings`` (which runs ``make checks CORNER=NAME`` for each crossing and writes ``build/crossings_NAME.log``) on revision 7f1da8e, whose Miller capacitors were 6.0 pF a side (6.4 pF since revision fd53942). Every figure below comes from the schematics of the blocks with estimated wire loads. The crossings are:

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_vmax
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_vmin
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_cold_passives_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_cold_passives_high
     - ff
     - 1.98 V
     - -40 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Testbench, figure
     - Limit
     - ss_cold_vmax
     - ff_hot_vmin
     - ss_cold_passives_low
     - ff_cold_passives_high
   * - switches_ron, input switch over 0.6 to 1.2 V (Ω)
     - 150
     - 70.8
     - 110.4
     - 110.5
     - 46.9
   * - switches_ron, flip switch (Ω)
     - 500
     - 70.8
     - 110.4
     - 110.5
     - 46.9
   * - switches_ron, summing-node switch at 1.1 V (Ω)
     - 200
     - 98.4
     - 179.3
     - 154.5
     - 77.3
   * - switches_ron, output short (Ω)
     - 500
     - 221.5
     - 337.5
     - 328.4
     - 175.2
   * - boot_switch_stress, excess over vdd (mV)
     - 100
     - 93
     - 75
     - 85
     - 76
   * - ota_loop, open-loop gain at 0.3 V of swing (dB)
     - 66
     - 74.3
     - 66.9
     - 70.8
     - 71.1
   * - ota_loop, differential phase margin (degrees)
     - 55
     - 75.3
     - 70.7
     - 72.1
     - 77.3
   * - ota_loop, common-mode phase margin (degrees)
     - 55
     - 94.9
     - 107.0
     - 94.6
     - 98.7
   * - ota_step, settling of a 0.6 V step (ns)
     - 80
     - 64.2
     - 33.0
     - 38.7
     - 70.1
   * - ota_noise, OTA hold noise at 85 C (µV)
     - none, a share of 150
     - 97.2
     - 138.5
     - 110.4
     - 95.7
   * - bias_startup, reference current after 1 µs and 100 µs ramps (µA)
     - 3 to 30
     - 9.37
     - 15.37
     - 12.00
     - 9.11
   * - cmfb_tran, output common mode after 10 periods from three starts (mV)
     - 10
     - 4.1
     - 15.1
     - 6.2
     - 7.1

Every block works at every crossing. On revision 7f1da8e the CMFB testbench missed its 10 mV recovery criterion at ff_hot_vmin, where the output common mode settled 15.1 mV from vcm from all three starts, a steady offset of the level shift rather than a slow recovery. The replica sink of the bias, which sets vbcm, was then narrowed from 1 to 0.96 µm, which moves the output common mode down by about 7 mV at every corner. ``make checks CHECKS=cmfb_tran`` on revision 7dbf12b, with that replica, gives -2.74, 5.65, -1.20 and 0.73 mV after 10 periods at ss_cold_vmax, ff_hot_vmin, ss_cold_passives_low and ff_cold_passives_high, the same from all three starts, and 0.54, -3.56, -2.65 and 4.85 mV at tt, ss_cold, ss_hot and ff_cold. The table above keeps the figures of revision 7f1da8e.

The OTA's open-loop gain at ff_hot_vmin, 66.9 dB at full swing, is the lowest of the crossings and of the corners. The settling of the OTA's block step is slowest at ff_cold_passives_high (70.1 ns), where the high resistors lower the constant-gm reference current to 9.1 µA. The sampling capacitors have no block testbench of their own and the core testbench runs at the four corners of the limits file only, so the core was not run at the crossings.
