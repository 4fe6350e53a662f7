Crossings of the corners
========================

The specification's three corners tie supply, temperature and the passives' case to the process
corner. We ran each block's shortest bench once at the crossings that the specification's ranges
also allow, on the schematic of every block. The benches are bias (the bias block and the local
mirrors of both OTAs), loop_control (the control OTA in its loop, with S2 and S4 of the switch
block inside it), loop_tia (tia_core in its loop) and hold (the cell held through the supply ramp
and released at 0 and +-200 mV), and the rows judged are the same as in sign-off, with the specification's limits and the
project's limits for the mirror ratios and for the state of the second tia_core from which the
bias bench reads the TIA's ratios (bias_tia_state, within +-2 %).

The crossings are corners of their own in a configuration outside the sign-off folder, because CI
runs every configuration there. `make crossings` runs the sixteen pairs with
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

Every figure below is from the schematic, made by one `make crossings` run. Phase margins,
unity-gain frequencies and the hold figures are given at Rs of 1 and 10 kOhm. The bias bench reads
the TIA's tail and sink from the pin currents of a second tia_core whose output stage is off.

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
       tia_supply_error -0.58 %
     - met
     - schematic
   * - loop_control
     - slow_cold
     - pm_deg 71.2 and 67.2; ugf_hz 1883 and 1808
     - met
     - schematic
   * - loop_control
     - fast_hot_low_supply
     - pm_deg 66.6 and 62.8; ugf_hz 1927 and 1849
     - met
     - schematic
   * - loop_control
     - slow_mos_fast_passives
     - pm_deg 67.4 and 62.9; ugf_hz 2239 and 2134
     - met
     - schematic
   * - loop_control
     - fast_mos_slow_passives
     - pm_deg 70.4 and 67.0; ugf_hz 1629 and 1572
     - met
     - schematic
   * - loop_tia
     - slow_cold
     - pm_deg 97.6 and 89.7; ugf_hz 57596 and 68334
     - met
     - schematic
   * - loop_tia
     - fast_hot_low_supply
     - pm_deg 95.2 and 88.1; ugf_hz 58426 and 67612
     - met
     - schematic
   * - loop_tia
     - slow_mos_fast_passives
     - pm_deg 95.9 and 87.5; ugf_hz 68413 and 81055
     - met
     - schematic
   * - loop_tia
     - fast_mos_slow_passives
     - pm_deg 96.7 and 90.2; ugf_hz 49689 and 57463
     - met
     - schematic
   * - hold
     - slow_cold
     - powerup_mv 0.063 and 0.063; overshoot_mv 8.4 and 8.8; settle_ms 0.92 and 0.95
     - met
     - schematic
   * - hold
     - fast_hot_low_supply
     - powerup_mv 0.38 and 0.38; overshoot_mv 16.7 and 18.6; settle_ms 0.85 and 0.90
     - met
     - schematic
   * - hold
     - slow_mos_fast_passives
     - powerup_mv 0.055 and 0.055; overshoot_mv 14.3 and 15.9; settle_ms 0.81 and 0.87
     - met
     - schematic
   * - hold
     - fast_mos_slow_passives
     - powerup_mv 0.42 and 0.43; overshoot_mv 8.7 and 10.8; settle_ms 0.80 and 0.97
     - met
     - schematic

Every block works at every crossing and every row is met, so no block was changed.

- The mirror ratios are set by the MOS corner. The passives' case leaves them unchanged, and
  1.08 V in place of 1.32 V at fast and hot moves the worst error from 15.43 to 15.34 %. The bias
  block holds its outputs within 0.06 % of the reference, and the worst ratio error, 15.43 %
  against 30 %, is that of the fast corner.
- The control loop's highest crossover, 2239 Hz against 5305 Hz, comes with slow MOS and the
  best-case cmim, whose smaller Miller capacitor raises gm1/Cc. Its lowest phase margin, 62.8 deg,
  is at fast and hot at 1.08 V with Rs of 10 kOhm, within 0.3 deg of the fast corner's.
- The TIA's loop keeps at least 87.5 deg.
- The release overshoot is the row with the least margin: 18.6 mV against 20 mV at fast MOS and
  hot at 1.08 V with Rs of 10 kOhm, against 17.6 mV at the fast corner. The held potential stays
  under 0.5 mV and every release settles within 0.97 ms.

Before the switch block was added, the loop benches were also run with tia_core's estimated wire
loads in place. The TIA's phase
margin moved by at most 0.2 deg and the control loop's figures by less than 0.1 %.

The crossings leave out the noise, linearity, offset, step, function, sleep, switches and leakage
benches, and mismatch.
