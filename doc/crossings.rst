Crossings of the corners
========================

The specification's three corners tie supply, temperature and the passives' case to the process
corner. We ran each block's shortest bench once at the crossings that the specification's ranges
also allow, on the schematic of every block. The benches are bias (the bias block and the local
mirrors of both OTAs), loop_control (the control OTA in its loop, with S2 and S4 of the switch
block inside it), loop_tia (tia_core in its loop), kick (a current pulse into WE and a set-point
step, each closed loop's response dying out) and hold (the cell held through the supply ramp and
released at 0 and +-200 mV), and the rows judged are the same as in sign-off, the loop rows in
both current ranges, with the specification's limits and the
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

Every figure below is from the schematic, of one `make crossings` run with the second range built.
Figures are given at Rs of 1 and 10 kOhm where the bench runs both; the range-2 loop rows run
with RANGE high at 0 and +-3 uA, the source across the cell, and give the least figure over both
Rs and the three currents. The bias bench reads the TIA's tail and sink from the pin currents of a
second tia_core whose output stage is off.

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
     - ratio_error_max 11.43 % (control sink 1.114, TIA sink 1.093, TIA tail 1.012);
       tia_supply_error 0.19 %
     - met
     - schematic
   * - bias
     - fast_hot_low_supply
     - ratio_error_max 14.96 % (control sink 1.150, control tail 1.136, TIA sink 1.114);
       tia_supply_error 0.13 %
     - met
     - schematic
   * - bias
     - slow_mos_fast_passives
     - ratio_error_max 11.43 % (control sink 1.114, TIA sink 1.093, TIA tail 1.012);
       tia_supply_error 0.16 %
     - met
     - schematic
   * - bias
     - fast_mos_slow_passives
     - ratio_error_max 14.97 % (control sink 1.150, control tail 1.136, TIA sink 1.114);
       tia_supply_error 0.12 %
     - met
     - schematic
   * - loop_control
     - slow_cold
     - pm_deg 133.3 and 119.1; ugf_hz 4224 and 3514; one crossing; gain_margin_db 29.3 and 30.1
     - met
     - schematic
   * - loop_control
     - fast_hot_low_supply
     - pm_deg 130.8 and 116.3; ugf_hz 4334 and 3553; one crossing; gain_margin_db 23.6 and 27.7
     - met
     - schematic
   * - loop_control
     - slow_mos_fast_passives
     - pm_deg 130.8 and 114.2; ugf_hz 5092 and 4088; one crossing; gain_margin_db 27.6 and 29.3
     - met
     - schematic
   * - loop_control
     - fast_mos_slow_passives
     - pm_deg 132.0 and 120.6; ugf_hz 3243 and 2827; one crossing; gain_margin_db 22.2 and 27.0
     - met
     - schematic
   * - loop_tia
     - slow_cold
     - pm_deg 71.5 and 89.8; ugf_hz 10452 and 10464; one crossing; gain_margin_db 11.6 and 12.1
     - met
     - schematic
   * - loop_tia
     - fast_hot_low_supply
     - pm_deg 76.7 and 94.9; ugf_hz 10194 and 10088; one crossing; gain_margin_db 16.9 and 17.3
     - met
     - schematic
   * - loop_tia
     - slow_mos_fast_passives
     - pm_deg 65.6 and 85.2; ugf_hz 11045 and 10997; one crossing; gain_margin_db 12.9 and 13.5
     - met
     - schematic
   * - loop_tia
     - fast_mos_slow_passives
     - pm_deg 84.6 and 102.1; ugf_hz 9760 and 9752; one crossing; gain_margin_db 16.6 and 17.1
     - met
     - schematic
   * - loop_control, range 2
     - slow_cold
     - least pm_deg 118.7 (Rs 10 kOhm, -3 uA); one crossing; least gain_margin_db 24.8 (Rs 1 kOhm, +3 uA)
     - met
     - schematic
   * - loop_control, range 2
     - fast_hot_low_supply
     - least pm_deg 116.2 (Rs 10 kOhm, -3 uA); one crossing; least gain_margin_db 26.3 (Rs 1 kOhm, +3 uA)
     - met
     - schematic
   * - loop_control, range 2
     - slow_mos_fast_passives
     - least pm_deg 114.2 (Rs 10 kOhm, -3 uA); one crossing; least gain_margin_db 25.2 (Rs 1 kOhm, +3 uA)
     - met
     - schematic
   * - loop_control, range 2
     - fast_mos_slow_passives
     - least pm_deg 120.3 (Rs 10 kOhm, -3 uA); one crossing; least gain_margin_db 23.9 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - loop_tia, range 2
     - slow_cold
     - least pm_deg 67.9 (Rs 1 kOhm, +3 uA); one crossing; least gain_margin_db 11.5 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - loop_tia, range 2
     - fast_hot_low_supply
     - least pm_deg 50.9 (Rs 1 kOhm, +3 uA); one crossing; least gain_margin_db 14.4 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - loop_tia, range 2
     - slow_mos_fast_passives
     - least pm_deg 56.6 (Rs 1 kOhm, +3 uA); one crossing; least gain_margin_db 12.8 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - loop_tia, range 2
     - fast_mos_slow_passives
     - least pm_deg 63.0 (Rs 1 kOhm, +3 uA); one crossing; least gain_margin_db 12.4 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - kick
     - slow_cold
     - tia_ratio 0.0075 and 0.0072; control_ratio 0.00044 and 0.00016
     - met
     - schematic
   * - kick
     - fast_hot_low_supply
     - tia_ratio 0.000021 and 0.000020; control_ratio 0.00025 and 0.00012
     - met
     - schematic
   * - kick
     - slow_mos_fast_passives
     - tia_ratio 0.00010 and 0.00012; control_ratio 0.00011 and 0.00010
     - met
     - schematic
   * - kick
     - fast_mos_slow_passives
     - tia_ratio 0.0039 and 0.0039; control_ratio 0.00060 and 0.00022
     - met
     - schematic
   * - hold
     - slow_cold
     - powerup_mv 5.52 and 5.52; overshoot_mv 4.5 and 4.7; settle_ms 0.70 and 0.77
     - met
     - schematic
   * - hold
     - fast_hot_low_supply
     - powerup_mv 5.21 and 5.21; overshoot_mv 8.5 and 8.7; settle_ms 0.46 and 0.50
     - met
     - schematic
   * - hold
     - slow_mos_fast_passives
     - powerup_mv 5.09 and 5.09; overshoot_mv 7.4 and 7.8; settle_ms 0.53 and 0.54
     - met
     - schematic
   * - hold
     - fast_mos_slow_passives
     - powerup_mv 4.82 and 4.82; overshoot_mv 8.6 and 8.3; settle_ms 0.70 and 0.75
     - met
     - schematic

Every block works at every crossing and every row is met, so no block was changed.

- The mirror ratios are set by the MOS corner. The passives' case leaves them unchanged, and
  1.08 V in place of 1.32 V at fast and hot moves the worst error from 14.97 to 14.96 %. The worst
  ratio error, 14.97 % against 30 %, is that of the fast corner.
- The control loop's highest crossover, 5092 Hz against 5305 Hz, comes with slow MOS and the
  best-case cmim, whose smaller Cc raises gm1/Cc, at Rs of 1 kOhm. It is the row with the least
  margin at the crossings, 4 %, against 20 % at the specification's slow corner. Before the second
  range it was 4986 Hz; Cf2, which loads OUT toward VWE in range 1, moved it. Its phase margin
  stays above 114 deg, and its loop gain crosses 0 dB once everywhere.
- The TIA's loop crosses once everywhere and keeps at least 65.6 deg and 11.6 dB of gain margin in
  range 1. In range 2 its least phase margin, 50.9 deg, comes at fast_hot_low_supply with Rs of
  1 kOhm and +3 uA, where the output stage carries the least current, and its least gain margin,
  11.5 dB, at slow_cold.
- Every kick dies out, at ratios of 0.0075 or less.
- The held potential stays within 5.6 mV with 100 pF from RE to VSS, the release overshoot within
  8.8 mV, and every release settles within 0.77 ms.
- The hold bench runs at reltol 1e-5: at reltol 1e-4 an earlier `make crossings` run stopped it
  with Rs of 10 kOhm at fast_hot_low_supply and slow_mos_fast_passives, "timestep too small" at
  IREF; the note on transient runs in the design failures gives the case.

Before the switch block was added, the loop benches were also run with tia_core's estimated wire
loads in place. The TIA's phase
margin moved by at most 0.2 deg and the control loop's figures by less than 0.1 %.

The crossings leave out the noise, linearity, offset, step, function, sleep, switches, psrr,
leakage, range and model benches, the range-2 figures of every bench but the loop benches, the
extracted core, and mismatch.
