Crossings of the corners
========================

The specification's three corners tie supply, temperature and the passives' case to the process
corner. We ran each block's shortest bench once at the crossings that the specification's ranges
also allow, on the schematic of every block. The benches are bias (the bias block and the local
mirrors of both OTAs), loop_control (the control OTA in its loop, with S2 and S4 of the switch
block inside it), loop_tia (tia_core in its loop), kick (a current pulse into WE and a set-point
step, each closed loop's response dying out) and hold (the cell held through the supply ramp and
released at 0 and +-200 mV), and the rows judged are the same as in sign-off, with the specification's limits and the
project's limits for the mirror ratios and for the state of the second tia_core from which the
bias bench reads the TIA's ratios (bias_tia_state, within +-2 %).

The crossings are corners of their own in a configuration outside the sign-off folder, because CI
runs every configuration there. `make crossings` runs the twenty pairs with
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

Every figure below is from the schematic. The bias, loop and kick figures come from one
`make crossings` run, and the hold figures from `signoff sim crossings/crossings.toml hold
--corner NAME --schematic` of the hold bench at reltol 1e-5, after that run had stopped it at two
crossings (see below). Figures are given at Rs of 1 and 10 kOhm where the bench runs both. The
bias bench reads the TIA's tail and sink from the pin currents of a second tia_core whose output
stage is off.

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
     - ratio_error_max 11.50 % (control sink 1.115, TIA sink 1.093, TIA tail 1.013);
       tia_supply_error 0.11 %
     - met
     - schematic
   * - bias
     - fast_hot_low_supply
     - ratio_error_max 15.33 % (control sink 1.153, control tail 1.143, TIA sink 1.117);
       tia_supply_error 0.14 %
     - met
     - schematic
   * - bias
     - slow_mos_fast_passives
     - ratio_error_max 11.50 % (control sink 1.115, TIA sink 1.093, TIA tail 1.013);
       tia_supply_error 0.15 %
     - met
     - schematic
   * - bias
     - fast_mos_slow_passives
     - ratio_error_max 15.34 % (control sink 1.153, control tail 1.143, TIA sink 1.117);
       tia_supply_error 0.13 %
     - met
     - schematic
   * - loop_control
     - slow_cold
     - pm_deg 133.5 and 120.2; ugf_hz 4169 and 3401; one crossing; gain_margin_db 29.1 and 29.6
     - met
     - schematic
   * - loop_control
     - fast_hot_low_supply
     - pm_deg 130.7 and 116.4; ugf_hz 4256 and 3404; one crossing; gain_margin_db 27.8 and 29.1
     - met
     - schematic
   * - loop_control
     - slow_mos_fast_passives
     - pm_deg 131.1 and 115.5; ugf_hz 4986 and 3900; one crossing; gain_margin_db 27.6 and 29.0
     - met
     - schematic
   * - loop_control
     - fast_mos_slow_passives
     - pm_deg 131.9 and 120.6; ugf_hz 3225 and 2750; one crossing; gain_margin_db 29.8 and 30.5
     - met
     - schematic
   * - loop_tia
     - slow_cold
     - pm_deg 86.2 and 100.5; ugf_hz 8556 and 8439; one crossing; gain_margin_db 10.7 and 11.3
     - met
     - schematic
   * - loop_tia
     - fast_hot_low_supply
     - pm_deg 74.2 and 85.5; ugf_hz 7078 and 6883; one crossing; gain_margin_db 12.8 and 13.4
     - met
     - schematic
   * - loop_tia
     - slow_mos_fast_passives
     - pm_deg 79.6 and 94.3; ugf_hz 8840 and 8634; one crossing; gain_margin_db 12.2 and 12.8
     - met
     - schematic
   * - loop_tia
     - fast_mos_slow_passives
     - pm_deg 82.8 and 93.7; ugf_hz 6604 and 6473; one crossing; gain_margin_db 11.8 and 12.2
     - met
     - schematic
   * - kick
     - slow_cold
     - tia_ratio 0.0070 and 0.0062; control_ratio 0.00036 and 0.00013
     - met
     - schematic
   * - kick
     - fast_hot_low_supply
     - tia_ratio 0.000019 and 0.000098; control_ratio 0.00031 and 0.00010
     - met
     - schematic
   * - kick
     - slow_mos_fast_passives
     - tia_ratio 0.000038 and 0.000036; control_ratio 0.000083 and 0.000055
     - met
     - schematic
   * - kick
     - fast_mos_slow_passives
     - tia_ratio 0.0019 and 0.0018; control_ratio 0.00060 and 0.00040
     - met
     - schematic
   * - hold
     - slow_cold
     - powerup_mv 5.52 and 5.52; overshoot_mv 4.6 and 4.9; settle_ms 0.81 and 0.84
     - met
     - schematic
   * - hold
     - fast_hot_low_supply
     - powerup_mv 5.13 and 5.13; overshoot_mv 8.7 and 9.4; settle_ms 0.47 and 0.49
     - met
     - schematic
   * - hold
     - slow_mos_fast_passives
     - powerup_mv 5.09 and 5.09; overshoot_mv 7.5 and 8.1; settle_ms 0.52 and 0.55
     - met
     - schematic
   * - hold
     - fast_mos_slow_passives
     - powerup_mv 4.77 and 4.78; overshoot_mv 8.5 and 8.4; settle_ms 0.74 and 0.77
     - met
     - schematic

Every block works at every crossing and every row is met, so no block was changed.

- The mirror ratios are set by the MOS corner. The passives' case leaves them unchanged, and
  1.08 V in place of 1.32 V at fast and hot moves the worst error from 15.34 to 15.33 %. The worst
  ratio error, 15.34 % against 30 %, is that of the fast corner.
- The control loop's highest crossover, 4986 Hz against 5305 Hz, comes with slow MOS and the
  best-case cmim, whose smaller Cc raises gm1/Cc, at Rs of 1 kOhm. It is the row with the least
  margin at the crossings, 6 %, against 21 % at the specification's slow corner. Its phase margin
  stays above 115 deg, and its loop gain crosses 0 dB once everywhere.
- The TIA's loop crosses once everywhere and keeps at least 74.2 deg and 10.7 dB of gain margin,
  the least at slow_cold, which is the slow corner itself.
- Every kick dies out, at ratios of 0.007 or less.
- The held potential stays within 5.6 mV with 100 pF from RE to VSS, the release overshoot within
  9.4 mV, and every release settles within 0.85 ms.
- The first `make crossings` run stopped the hold bench with Rs of 10 kOhm at fast_hot_low_supply
  (6.0 ms) and slow_mos_fast_passives (17 ms), "timestep too small" at IREF, with the bench at
  reltol 1e-4. At reltol 1e-5, as the hold bench now runs, both go through; the note on transient
  runs in the design failures gives the case.

Before the switch block was added, the loop benches were also run with tia_core's estimated wire
loads in place. The TIA's phase
margin moved by at most 0.2 deg and the control loop's figures by less than 0.1 %.

The crossings leave out the noise, linearity, offset, step, function, sleep, switches, psrr,
leakage and model benches, the extracted core, and mismatch.
