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

slow_cold is the specification's slow corner itself, which already sits at 1.08 V. Its figures here
are of the schematic, while the sign-off run at that corner simulates the extracted leaves, so the
two differ by the extracted parasitics: the control loop's crossover with Rs of 1 kOhm is 4215 Hz
here and 4236 Hz in the sign-off run.

Results
-------

Every figure below but the scratch run's, which the notes name, is from the schematic of every
block, of one `make crossings` run with the second range built. The schematics hold no estimated
wire loads: every leaf is drawn, and the sign-off run simulates each from its extracted layout, so
the crossings see less wiring than the sign-off run. Figures are given at Rs of 1 and 10 kOhm where
the bench runs both; the range-2 loop rows run with RANGE high at 0 and +-3 uA, the source across
the cell, and give the least figure over both Rs and the three currents. The bias bench reads the
TIA's tail and sink from the pin currents of a second tia_core whose output stage is off. It reads
ctrl_ota's tail from the supply pin of a second ctrl_ota whose output is held at VDDA, and its sink
as the first one's supply current less that tail and its CE current. The bias rows give the bench's
ratios as it prints them.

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
     - ratio_error_max 11.447 % (control_output_ratio 1.1145, tia_output_ratio 1.093,
       control_tail_ratio 1.0506); tia_supply_error 0.19417 %
     - met
     - schematic
   * - bias
     - fast_hot_low_supply
     - ratio_error_max 14.975 % (control_output_ratio 1.1498, control_tail_ratio 1.131,
       tia_output_ratio 1.1139); tia_supply_error 0.13502 %
     - met
     - schematic
   * - bias
     - slow_mos_fast_passives
     - ratio_error_max 11.448 % (control_output_ratio 1.1145, tia_output_ratio 1.093,
       control_tail_ratio 1.0506); tia_supply_error 0.15573 %
     - met
     - schematic
   * - bias
     - fast_mos_slow_passives
     - ratio_error_max 14.97 % (control_output_ratio 1.1497, control_tail_ratio 1.1355,
       tia_output_ratio 1.1138); tia_supply_error 0.11594 %
     - met
     - schematic
   * - loop_control
     - slow_cold
     - pm_deg 133.3 and 119.1; ugf_hz 4215 and 3511; one crossing; gain_margin_db 28.9 and 30.1
     - met
     - schematic
   * - loop_control
     - fast_hot_low_supply
     - pm_deg 130.8 and 116.3; ugf_hz 4325 and 3551; one crossing; gain_margin_db 23.6 and 27.8
     - met
     - schematic
   * - loop_control
     - slow_mos_fast_passives
     - pm_deg 130.8 and 114.2; ugf_hz 5081 and 4085; one crossing; gain_margin_db 27.3 and 29.3
     - met
     - schematic
   * - loop_control
     - fast_mos_slow_passives
     - pm_deg 131.9 and 120.5; ugf_hz 3238 and 2825; one crossing; gain_margin_db 22.3 and 27.2
     - met
     - schematic
   * - loop_tia
     - slow_cold
     - pm_deg 71.5 and 89.8; ugf_hz 10471 and 10482; one crossing; gain_margin_db 12.1 and 12.8
     - met
     - schematic
   * - loop_tia
     - fast_hot_low_supply
     - pm_deg 76.7 and 94.9; ugf_hz 10218 and 10110; one crossing; gain_margin_db 17.3 and 17.8
     - met
     - schematic
   * - loop_tia
     - slow_mos_fast_passives
     - pm_deg 65.6 and 85.2; ugf_hz 11062 and 11011; one crossing; gain_margin_db 13.3 and 14.1
     - met
     - schematic
   * - loop_tia
     - fast_mos_slow_passives
     - pm_deg 84.6 and 102.1; ugf_hz 9790 and 9779; one crossing; gain_margin_db 17.1 and 17.6
     - met
     - schematic
   * - loop_control, range 2
     - slow_cold
     - least pm_deg 118.7 (Rs 10 kOhm, -3 uA); one crossing; least gain_margin_db 25.2 (Rs 1 kOhm, +3 uA)
     - met
     - schematic
   * - loop_control, range 2
     - fast_hot_low_supply
     - least pm_deg 116.2 (Rs 10 kOhm, -3 uA); one crossing; least gain_margin_db 26.4 (Rs 1 kOhm, +3 uA)
     - met
     - schematic
   * - loop_control, range 2
     - slow_mos_fast_passives
     - least pm_deg 114.2 (Rs 10 kOhm, -3 uA); one crossing; least gain_margin_db 25.4 (Rs 1 kOhm, +3 uA)
     - met
     - schematic
   * - loop_control, range 2
     - fast_mos_slow_passives
     - least pm_deg 120.2 (Rs 10 kOhm, -3 uA); one crossing; least gain_margin_db 24.6 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - loop_tia, range 2
     - slow_cold
     - least pm_deg 67.9 (Rs 1 kOhm, +3 uA); one crossing; least gain_margin_db 11.8 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - loop_tia, range 2
     - fast_hot_low_supply
     - least pm_deg 50.9 (Rs 1 kOhm, +3 uA); one crossing; least gain_margin_db 14.7 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - loop_tia, range 2
     - slow_mos_fast_passives
     - least pm_deg 56.6 (Rs 1 kOhm, +3 uA); one crossing; least gain_margin_db 13.1 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - loop_tia, range 2
     - fast_mos_slow_passives
     - least pm_deg 63.0 (Rs 1 kOhm, +3 uA); one crossing; least gain_margin_db 12.7 (Rs 1 kOhm, -3 uA)
     - met
     - schematic
   * - kick
     - slow_cold
     - tia_ratio 0.0076 and 0.0073; control_ratio 0.00027 and 0.000089
     - met
     - schematic
   * - kick
     - fast_hot_low_supply
     - tia_ratio 0.000025 and 0.000068; control_ratio 0.00020 and 0.000054
     - met
     - schematic
   * - kick
     - slow_mos_fast_passives
     - tia_ratio 0.000092 and 0.00010; control_ratio 0.00010 and 0.000038
     - met
     - schematic
   * - kick
     - fast_mos_slow_passives
     - tia_ratio 0.0039 and 0.0039; control_ratio 0.00049 and 0.00029
     - met
     - schematic
   * - hold
     - slow_cold
     - powerup_mv 5.53 and 5.53; overshoot_mv 4.5 and 4.8; settle_ms 0.70 and 0.77
     - met
     - schematic
   * - hold
     - fast_hot_low_supply
     - powerup_mv 5.20 and 5.20; overshoot_mv 8.5 and 8.7; settle_ms 0.46 and 0.50
     - met
     - schematic
   * - hold
     - slow_mos_fast_passives
     - Rs 1 kOhm stopped ("Timestep too small" at node iref, 3.00002 ms); Rs 10 kOhm
       powerup_mv 5.09, overshoot_mv 7.8, settle_ms 0.54
     - not measured
     - schematic
   * - hold
     - fast_mos_slow_passives
     - powerup_mv 4.81 and 4.81; overshoot_mv 8.5 and 8.2; settle_ms 0.70 and 0.75
     - met
     - schematic

Every row that was measured is met, and no block was changed. At slow_mos_fast_passives the three
hold rows were not measured, because the run with Rs of 1 kOhm stopped (below).

- The mirror ratios are set by the MOS corner. The passives' case leaves them unchanged, and
  1.08 V in place of 1.32 V at fast and hot moves the worst error from 14.97 to 14.975 %. The worst
  ratio error, 14.975 % against 30 %, is that of fast_hot_low_supply, the control OTA's sink.
- The control loop's highest crossover, 5081 Hz against 5305 Hz, comes with slow MOS and the
  best-case cmim, whose smaller Cc raises gm1/Cc, at Rs of 1 kOhm. It is the row with the least
  margin at the crossings, 4 %, against 20 % at the specification's slow corner (4236 Hz in the
  sign-off run, extracted leaves). The previous crossings run, on schematics that still held
  estimated wire loads, gave 5092 Hz, and 4986 Hz before the second range, whose Cf2 loads OUT
  toward VWE in range 1. Its phase margin stays above 114 deg, and its loop gain crosses 0 dB once
  everywhere.
- The TIA's loop crosses once everywhere and keeps at least 65.6 deg and 12.1 dB of gain margin in
  range 1. In range 2 its least phase margin, 50.9 deg, comes at fast_hot_low_supply with Rs of
  1 kOhm and +3 uA, where the output stage carries the least current, and its least gain margin,
  11.8 dB, at slow_cold.
- Every kick dies out, at ratios of 0.0076 or less.
- In every hold run that finished, the held potential stays within 5.6 mV with 100 pF from RE to
  VSS, the release overshoot within 8.8 mV, and every release settles within 0.77 ms.
- The hold bench runs at reltol 1e-5, with which every sign-off run finishes. In this
  `make crossings` run it stopped at slow_mos_fast_passives with Rs of 1 kOhm: "Timestep too
  small" at node iref at t = 3.00002 ms, the release edge. hold_powerup, release_settling and
  release_overshoot were therefore not measured at that crossing, and `make crossings` failed on
  it. The run with Rs of 10 kOhm there finished (figures in the table).
- In a scratch copy of the project with the hold bench at reltol 1e-6, which was not kept and is
  not part of the crossings run, the same run (slow_mos_fast_passives, Rs 1 kOhm, schematic)
  finished and met its rows: powerup_mv 5.09, overshoot_mv 7.4 and settle_ms 0.53. The project's
  hold bench keeps reltol 1e-5.
- At reltol 1e-4 an earlier `make crossings` run stopped the hold bench with Rs of 10 kOhm at
  fast_hot_low_supply and slow_mos_fast_passives, "timestep too small" at IREF; the note
  Transient runs stopped with the split pair at the slow corner, in the design failures, gives the
  case.

Before the switch block was added, the loop benches were also run with tia_core's estimated wire
loads in place. The TIA's phase margin moved by at most 0.2 deg and the control loop's figures by
less than 0.1 %. No schematic holds estimated wire loads now.

The crossings leave out the noise, linearity, offset, step, function, sleep, switches, psrr,
leakage, range and model benches, the range-2 figures of every bench but the loop benches, the
extracted leaves, and mismatch.
