Crossings of the corners
========================

The specification's three corners tie supply, temperature and the passives' case to the process
corner. We ran each block's shortest bench once at the crossings that the specification's ranges
also allow, on the schematic of every block. The benches are bias (the bias block and the local
mirrors of both OTAs), loop_control (the control OTA in its loop) and loop_tia (tia_core in its
loop), and the rows judged are the same as in sign-off, with the specification's limits and the
project's limits for the mirror ratios and for the state of the second tia_core from which the
bias bench reads the TIA's ratios (bias_tia_state, within +-2 %).

The crossings are corners of their own in a configuration outside the sign-off folder, because CI
runs every configuration there. `make crossings` runs the twelve pairs with
`signoff sim crossings/crossings.toml BENCH --corner NAME --schematic`, prints every figure and
fails when a row is missed. It is not part of CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply
     - Temperature
     - rhigh and cmim
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - worst case (wcs)
   * - fast_hot_low_supply
     - ff
     - 1.08 V
     - 70 C
     - best case (bcs)
   * - slow_mos_fast_passives
     - ss
     - 1.08 V
     - 0 C
     - best case (bcs)
   * - fast_mos_slow_passives
     - ff
     - 1.32 V
     - 70 C
     - worst case (wcs)

slow_cold is the specification's slow corner itself, which already sits at 1.08 V, and its figures
equal those of the sign-off run at that corner.

Results
-------

Every figure below is from the schematic, made by one `make crossings` run. Phase margins and
unity-gain frequencies are given at Rs of 1 and 10 kOhm. The bias bench reads the TIA's tail and
sink from the pin currents of a second tia_core whose output stage is off.

.. list-table::
   :header-rows: 1
   :widths: 12 20 46 10 12

   * - Bench
     - Crossing
     - Figures
     - Rows
     - Source
   * - bias
     - slow_cold
     - ratio_error_max 11.50 % (control sink 1.115, TIA sink 1.093, TIA tail 1.018);
       tia_supply_error 0.16 %
     - met
     - schematic
   * - bias
     - fast_hot_low_supply
     - ratio_error_max 15.34 % (control tail 1.153, control sink 1.153, TIA sink 1.117);
       tia_supply_error 0.08 %
     - met
     - schematic
   * - bias
     - slow_mos_fast_passives
     - ratio_error_max 11.50 % (control sink 1.115, TIA sink 1.093, TIA tail 1.018);
       tia_supply_error 0.14 %
     - met
     - schematic
   * - bias
     - fast_mos_slow_passives
     - ratio_error_max 15.43 % (control tail 1.154, control sink 1.154, TIA sink 1.117);
       tia_supply_error -0.54 %
     - met
     - schematic
   * - loop_control
     - slow_cold
     - pm_deg 71.3 and 67.3; ugf_hz 1884 and 1809
     - met
     - schematic
   * - loop_control
     - fast_hot_low_supply
     - pm_deg 66.6 and 62.8; ugf_hz 1927 and 1850
     - met
     - schematic
   * - loop_control
     - slow_mos_fast_passives
     - pm_deg 67.5 and 63.0; ugf_hz 2240 and 2135
     - met
     - schematic
   * - loop_control
     - fast_mos_slow_passives
     - pm_deg 70.4 and 67.0; ugf_hz 1630 and 1573
     - met
     - schematic
   * - loop_tia
     - slow_cold
     - pm_deg 98.0 and 90.0; ugf_hz 57455 and 68294
     - met
     - schematic
   * - loop_tia
     - fast_hot_low_supply
     - pm_deg 95.5 and 88.3; ugf_hz 58557 and 67752
     - met
     - schematic
   * - loop_tia
     - slow_mos_fast_passives
     - pm_deg 96.3 and 87.8; ugf_hz 68276 and 81036
     - met
     - schematic
   * - loop_tia
     - fast_mos_slow_passives
     - pm_deg 97.0 and 90.4; ugf_hz 49745 and 57536
     - met
     - schematic

Every block works at every crossing and every row is met, so no block was changed.

- The mirror ratios are set by the MOS corner. The passives' case leaves them unchanged, and
  1.08 V in place of 1.32 V at fast and hot moves the worst error from 15.43 to 15.34 %. The bias
  block holds its outputs within 0.06 % of the reference, and the worst ratio error, 15.43 %
  against 30 %, is that of the fast corner.
- The control loop's highest crossover, 2240 Hz against 5305 Hz, comes with slow MOS and the
  best-case cmim, whose smaller Miller capacitor raises gm1/Cc. Its lowest phase margin, 62.8 deg,
  is at fast and hot at 1.08 V with Rs of 10 kOhm, within 0.3 deg of the fast corner's.
- The TIA's loop keeps at least 87.8 deg.

The loop benches were also run with tia_core's estimated wire loads in place. The TIA's phase
margin moved by at most 0.2 deg and the control loop's figures by less than 0.1 %.

The crossings leave out the noise, linearity, offset, step and function benches, and mismatch.
