Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic unless a note
says otherwise. Where a note names the sign-off run, that is `signoff run signoff/tubcell.toml`; the other figures come from
scratch decks run while sizing a block, which are not kept in the project, and are said to be so.

Wide single fingers raise Vsg
-----------------------------

- Failure: the TIA's output PMOS drawn as one 80 um finger needed 0.468 V of Vsg at 1.3 uA, where
  the mirror sat near 0.31 V (scratch sweep of the kit device), so the output stage could not
  match the mirror's current density.
- Cause: the kit model gives single fingers wider than about 20 um about 0.15 V more Vgs at the
  same current density.
- Fix: every wide device in both OTAs is split into fingers of 8 to 12 um (ng); the 80 um device
  as ng=8 needs 0.312 V.

Local NMOS mirrors read high in weak inversion
----------------------------------------------

- Failure: the control OTA's tail and sink carry 7 to 15 % more than their drawn ratio, the TIA's 6
  to 11 % more (bias bench in the sign-off run, all three corners).
- Cause: a weak-inversion copy at 0.3 to 0.7 V of Vds draws more than its diode at 0.14 to 0.26 V;
  even at L = 16 um the kit's long NMOS have a low output resistance.
- Fix: none needed for the loops, whose crossover stays within 1.81 to 1.94 kHz over the corners.
  The project row bias_ratio holds the worst error at 30 % at most, well inside the rise that the
  control_unity_gain row could take. Giving the diode its copies' Vds would cost the bias cascode
  its 0.2 V of headroom at the slow corner.

Bias bench read before the control loop had settled
---------------------------------------------------

- Failure: the mirror ratios averaged from 150 to 200 us after the supply ramp moved between runs
  (scratch runs of the bias bench).
- Cause: after the ramp the control OTA slews its 32 pF Cc at about 0.8 V/ms, so RE is within 1 mV
  of VSET only after 0.55 to 0.72 ms.
- Fix: the bias bench averages from 1.0 to 1.2 ms.

TIA loop gain at the bottom of the output range
-----------------------------------------------

- Failure: with ten sink units the TIA's loop gain fell to about 57 dB at OUT = 0.15 V at the slow
  corner, against the 60 dB that the nonlinearity budget asks for over the output range (scratch
  loop-gain deck of the TIA with an ideal stand-in for the control loop).
- Cause: the NMOS sink leaves saturation near the rail, and the kit's NMOS intrinsic gain is low
  (gm ro of 58 to 78 at L = 10 um).
- Fix: thirteen sink units (1.3 uA), which gives 59.2 dB at 0.152 V and at least 61 dB from 0.28 V
  up. The 0.8 dB shortfall at the very end of the range is still open; the nonlinearity row is met
  with a margin of more than 70 times (0.0065 % at worst, fast corner, extracted core, sign-off
  run).

Step bench stepped before the cell had settled
----------------------------------------------

- Failure: the step bench stepped the set point 1 ms after the supply ramp, when the cell current
  at the fast corner with Rs of 10 kOhm was still about 10 nA from its resting value, so the
  settling time was read partly on the power-up transient (scratch runs of the step bench).
- Cause: the power-up transient of the control loop, which slews its 32 pF Miller capacitor for up
  to 0.7 ms, lasts past 1 ms in the cell current.
- Fix: the step comes at 2.5 ms and the run lasts 5.5 ms. The bench prints the largest move of the
  cell current over the 0.5 ms before the step (step.prestep_na), which the project row
  settling_start holds at 0.3 nA, a tenth of the settling band. The sign-off run gives at most
  0.0012 nA (fast, Rs 10 kOhm, extracted core). The deck uses the gear method, since the default
  method left a 0.15 nA swing between time steps at the slow corner that the new figure would
  have read.

Noise breakdown counted resistor noise twice
--------------------------------------------

- Failure: ``make noise-breakdown`` gave the bench cell and references 2.02 pA at the fast corner
  with Rs of 10 kOhm, where their resistors give 1.43 pA.
- Cause: ngspice lists each plain resistor's noise twice, as its own total and as its _thermal
  part, and the tool's filter of parts left _thermal and _1overf in. The check that the groups
  add up to the total allowed 2 %, which hid the 0.8 % excess.
- Fix: the tool reads the device totals with the model bench's parser (tubcell.characterise),
  which leaves every listed part out, and its sum check allows 0.1 %. The breakdown in the error
  budget is the corrected one.

Finite-gain term taken from a follower sweep
--------------------------------------------

- Failure: a first model bench took the control OTA's gain from a follower whose input was swept
  by +-10 mV. With the planted mirror fault the slope came out negative and the bench failed
  instead of reading the fault's offset (single-corner model runs at typical).
- Cause: sweeping a follower's input moves the common mode, so the slope mixes the common-mode
  rejection into the gain; the cell current, which is what moves RE in the circuit, was never
  drawn.
- Fix: the control OTA drives RE through Rs as in the cell, with INP held, and a source draws the
  cell current from RE over +-300 nA; the model takes the move of RE per unit current (the
  shift). The TIA's shift comes the same way from its transimpedance sweep.

Supply rejection
----------------

- Failure: output supply rejection at 100 Hz is 23 to 29 dB against the 60 dB stretch row (psrr
  bench in the sign-off run).
- Cause: the control OTA's Miller capacitor. In scratch copies of the psrr deck at typical, with
  only the control OTA's supply held clean the rejection is 56 dB, and with only the TIA's supply
  clean it stays at 26 dB. Supply ripple reaches RE at -27 dB, and the cell turns it into WE
  current through Cdl and Rct. The output stage is a PMOS common source, so to hold CE still its
  gate FIRST must follow VDD one for one. Cc (32 pF) then sits between a node that moves with
  VDD and a node held still, and carries jw Cc VDD, which only the input pair can supply. Referred
  to the input that is about f/f_u of the ripple, -26 dB at 100 Hz with f_u near 2 kHz, which is
  the figure the bench reads.
- Attempts, in scratch copies of the psrr and loop_control decks at typical with Rs of 10 kOhm:

  .. list-table::
     :header-rows: 1

     * - Change to ctrl_ota
       - Rejection at 100 Hz
       - Control loop phase margin
     * - none
       - 25.8 dB
       - 65.1 deg
     * - 5 pF from FIRST to VDD
       - 25.8 dB
       - 63.4 deg
     * - 30 pF from FIRST to VDD
       - 25.8 dB
       - 56.8 deg
     * - 100 pF from FIRST to VDD
       - 25.8 dB
       - 46.7 deg

  A capacitor from FIRST to VDD only makes FIRST follow VDD harder, which it already does; the
  current through Cc is unchanged, and the extra load costs phase margin.
- Fix: the path goes away only when the compensated node does not follow VDD. An NMOS output
  stage would need a PMOS pair, which does not fit the 0.35 to 0.75 V input window, so both OTAs
  return Cc to the middle node of a split-length input pair instead (indirect compensation; the
  control OTA in Indirect compensation of the control OTA, the TIA in the next note).
- The TIA's own path: with the split-length pair and Cc on its middle node (see the next note), the
  rejection with only ctrl_ota's supply held clean is 67.9, 69.6 and 71.3 dB at slow, typical and
  fast on the extracted core, against 54.6, 56.4 and 58.1 dB before on the schematic (scratch
  copies of the psrr deck, Rs of 1 and 10 kOhm). With the control OTA still unsplit, the whole
  circuit gave 25.6, 22.7 and 29.2 dB at typical, slow and fast, with Rs of 1 and 10 kOhm alike
  (psrr bench, extracted core).
- With both OTAs split and the control OTA of Both OTAs split, the rejection at 100 Hz is 64.8,
  60.35 and 66.7 dB at typical, slow and fast, Rs of 1 and 10 kOhm alike (psrr bench, signoff sim,
  extracted core), and the project row and the stretch row are met, the slow corner by 0.35 dB.

TIA loop with a split-length input pair
---------------------------------------

- Failure: with each pair device split in equal halves and Cc (5 pF) moved to the middle node of
  the output side, the TIA loop crossed 0 dB near 200 kHz with only 4.8 dB of gain margin. With a
  4 um lower half it crossed 0 dB three times, and its gain was above 0 dB where its phase passed
  -180 deg.
- Cause: at 150 nA the pair works in weak inversion. The upper half, which carries the current
  through Cc on to FIRST_OUT, has a gm of only 5 uS, and the lower half's channel conductance
  (2.4 to 3.4 uS at 30 um, several times more at 4 um) takes part of that current into the tail.
  Above gm_upper / (2 pi Cc) the middle node no longer holds Cc's far end, so Cc stops splitting
  the poles and the loop gain stays flat a few dB below 0 dB up to the output pole. A short lower
  half lifts that plateau above 0 dB.
- Attempts, in scratch copies of the loop_tia deck (a voltage injection only) and of the psrr deck
  with ctrl_ota on a clean supply, schematic, worst of the three corners and Rs of 1 and 10 kOhm.
  The rejection is the TIA's own path at the slow corner. Cc2 is a direct capacitor from OUT to
  FIRST_OUT, and the resistor is in series with Cc or with Cc2.

  .. list-table::
     :header-rows: 1

     * - Lower / upper half
       - Cc on the middle node
       - Cc2, resistor
       - Crossings
       - Gain margin
       - Phase margin
       - Rejection, TIA path
     * - not split (Cc 5 pF on FIRST_OUT)
       - none
       - none
       - 1
       - 15.9 dB
       - 88.1 deg
       - 54.6 dB
     * - 20 / 20 um
       - 5 pF
       - none
       - 1
       - 4.8 dB
       - 76.1 deg
       -
     * - 4 / 36 um
       - 5 pF
       - none
       - 3
       - below 0 dB
       - 56.4 deg
       -
     * - 4 / 36 um
       - 10 pF
       - none
       - 3
       - below 0 dB
       - 73.6 deg
       -
     * - 4 / 36 um
       - 10 pF
       - 1 pF, 0.5 MOhm
       - 3
       - 8.2 dB
       - 77.5 deg
       -
     * - 30 / 10 um
       - 10 pF
       - none
       - 1
       - 6.9 dB
       - 108.6 deg
       -
     * - 30 / 10 um
       - 10 pF
       - 0.3 MOhm in series with Cc, 1 pF
       - 1
       - 8.5 dB
       - 68.7 deg
       -
     * - 30 / 10 um
       - 10 pF
       - 1 pF
       - 1
       - 10.1 dB
       - 107.0 deg
       - 68.1 dB
     * - 30 / 10 um
       - 10 pF
       - 2 pF
       - 1
       - 11.8 dB
       - 109.7 deg
       - 62.2 dB
     * - 30 / 10 um
       - 10 pF
       - 1 pF, 0.5 MOhm
       - 1
       - 12.3 dB
       - 112.5 deg
       - 67.7 dB
     * - 30 / 10 um
       - 12 pF
       - 1 pF, 0.5 MOhm
       - 1
       - 12.5 dB
       - 119.6 deg
       - 67.7 dB

  Cc2 makes the feedback capacitive again above the plateau, but every picofarad of it on FIRST_OUT
  returns a fifth of the former supply path, and its zero with the resistor near 310 kHz lifts the
  phase where it passes -180 deg. A 1 MOhm resistor moved the zero too low and gave 9.8 dB.
  Cc at 12 pF keeps the mirror pole 3.2 times above the crossover at the four crossings of the
  specification's ranges as well, but it slows the TIA, and the cell potential then overshoots by
  20.8 mV after the release at -200 mV (hold bench, fast, Rs of 10 kOhm, extracted core), against
  the 20 mV of the release_overshoot row. 10 pF gives 19.8 mV there, and the former core 17.6 mV
  (scratch copy of the project, same bench).
- Fix: lower half 30 um, upper half 10 um, Cc 10 pF on the middle node, Cc2 1 pF with 0.5 MOhm of
  rhigh. On the extracted core (loop_tia bench, three corners, Rs of 1 and 10 kOhm) the loop
  crosses 0 dB once, at 52 to 72 kHz, with 110.4 to 121.4 deg of phase margin and 12.2 to 14.1 dB
  of gain margin. The mirror pole, 206 to 237 kHz over the corners with the extracted wiring of the
  mirror net, stays 3.3 times above the crossover.
- Open: at the crossing of slow MOS and fast passives the loop crosses 0 dB at 87.7 kHz, 2.7 times
  below the mirror pole, where we hold the mirror and output poles at three times the crossover
  (loop_tia bench of the crossings configuration, schematic, Rs of 10 kOhm). It still crosses once there, with 13.6 dB of
  gain margin and 105.9 deg of phase margin. A larger Cc would mend it only at the cost of the
  release overshoot above.
- The split also raises the gate current of INN at the fast corner from 63.3 to 86.1 pA
  (schematic, leakage bench at -200 mV), likely through the gate overlap that each half adds at
  its own source and drain. On the extracted core the gate current reads 90.9 pA at fast, and
  leakage_we, with S8's leakage of the other sign, -4.0 pA, against +-300 pA (leakage bench).

Release overshoot with the split-pair TIA
-----------------------------------------

- Failure: with the grounded hold cell, release_overshoot at fast is 21.4 and 23.3 mV at Rs of 1
  and 10 kOhm against 20 mV, where the former core gave 19.1 and 21.2 mV (hold bench, extracted
  core, the former core in a scratch copy of the project). The row at Rs of 1 kOhm, met before,
  is now missed.
- Cause: at the overshoot's peak, about 435 us after the release at -200 mV, RE sits where it sat
  before (0.3320 against 0.3322 V), but WE stands 5.3 mV above VWE instead of 3.3 mV. OUT falls at
  about 2.7 V/ms there, and the TIA's input error under such a ramp is the slope over
  2 pi gm1 / Cc_eff. With two thirds of Cc's 10 pF and Cc2, Cc_eff is near 7.7 pF, so that
  frequency is 91 kHz against 140 kHz with the former 5 pF on FIRST_OUT. The loop's crossover
  hardly moved, because the zero at gm_upper / (2 pi Cc) flattens the loop gain below it.
- Attempts, hold bench at fast (schematic) with the loop_tia bench and the TIA path's rejection at
  slow:

  .. list-table::
     :header-rows: 1

     * - Cc on the middle node, Cc2
       - Overshoot, Rs 1 and 10 kOhm
       - Crossover, three corners
       - Mirror pole over crossover
       - Rejection, TIA path
     * - 10 pF, 1 pF
       - 21.4, 23.3 mV
       - 52 to 72 kHz
       - 3.3
       - 67.9 dB
     * - 6 pF, 1.5 pF
       - 19.7, 21.7 mV
       - 75 to 95 kHz
       - 2.4
       - 64.7 dB

  Meeting 20 mV at Rs of 1 kOhm again needs nearly the former low-frequency gain, and with it a
  crossover that the mirror pole no longer clears by three times, and the rejection falls as well.
  At 10 kOhm not even the former core met the row.
- Fix: we keep 10 pF, since the mirror pole's margin guards the loop at every corner. The control
  OTA sized again for indirect compensation (see Both OTAs split) damps the release far more: the
  overshoot is at most 9.3 mV at every corner and Rs (hold bench, signoff sim, extracted core).

Function bench stopped during the supply ramp
----------------------------------------------

- Failure: with the split-pair TIA and the switch block with S8, the function bench at the slow
  corner stopped 29 us into the supply ramp ("timestep too small", trouble with node IREF). The
  former core ran the same bench (function bench, extracted core, the former core in a scratch
  copy of the project).
- Cause: not traced. The run stops while VDD is near 0.3 V, before any loop works, and a run of
  the same deck with gear integration or with reltol at 1e-4 goes through.
- Fix: the function bench integrates by the gear method, as the step, kick and hold benches do.
  Its figures at typical and fast moved by less than 1 % of themselves (readout error 0.00275 to
  0.00273 % at typical).

Operating point lost with the nulling resistor on FIRST_OUT
-----------------------------------------------------------

- Failure: with the nulling resistor between FIRST_OUT and Cc2, the loop_tia bench at the typical
  corner with Rs of 10 kOhm found no operating point by gmin or source stepping. The transient
  operating point that ngspice fell back on left WE at 0.87 V with FIRST_OUT at the rail, and the
  bench failed on a loop gain near zero at 1 Hz. The other five runs converged (loop_tia bench,
  schematic).
- Cause: not found. The same deck converged with the rhigh replaced by an ideal resistor, or with
  Cc2 removed, so we suspect the node between the resistor and Cc2, which has no DC path but the
  rhigh.
- Fix: the resistor sits on the OUT side of the branch and Cc2 on FIRST_OUT, the same series branch.
  No run of any bench since then has fallen back on a transient operating point, which we check in
  each run's log; it is not proven that none will.

Indirect compensation of the control OTA
----------------------------------------

- Failure: with each pair device of ctrl_ota drawn as two series halves on one gate and Cc
  returned from OUT to the middle node of the output side, today's Cc of 32 pF put the control
  loop's crossover above the 5305 Hz row, and a larger Cc that mended it gave the TIA loop three
  0 dB crossings and 9.9 dB of gain margin.
- Cause: in weak inversion only the share L_source / L of Cc's current reaches FIRST (half for
  equal halves); the rest enters the tail as common mode. Above gm/Cc of the split node (a few kHz)
  the current through Cc stops rising with frequency, so the control loop gain levels off near
  gm1/gm_split = 1/n (about -2.5 dB) instead of falling, whatever the ratio of the halves. The same
  flat feedback makes CE look inductive to the cell, L = C(FIRST) / (gm6 gm_split), about 70 mH with
  the 192/2 um output PMOS: in series with Cdl it notches the TIA loop near 20 kHz, and the TIA's
  loop gain rises again behind it.
- Attempts, numbered on from the review's trial. "Scratch" means scratch copies of the
  loop_control, loop_tia and psrr decks with ctrl_ota as a schematic and tia_core extracted; the
  control OTA alone is a scratch psrr deck with the TIA's supply held clean. Crossovers are the
  largest over the corners, at Rs of 1 kOhm.

  .. list-table::
     :header-rows: 1

     * - Attempt
       - Control crossover, margins
       - Supply rejection at 100 Hz, typical, slow, fast
       - Result
     * - 1. Split pair in both OTAs, today's currents and Cc (design review P2, scratch, schematic)
       - 6.7 to 6.9 kHz; ctrl_ota split alone 6.0 kHz at slow
       - 55.8, 50.4, 53.2 dB; ctrl_ota split alone 36.0 dB at slow
       - crossover over the row; the TIA loop oscillates
     * - 2. ctrl_ota split alone, halves 24/3 and 24/3 um, Cc 32 pF (scratch)
       - 6.0, 6.1, 5.8 kHz; phase margin 102 deg or more
       - 63.6, 63.6, 59.7 dB; control OTA alone 61.3, 58.4, 58.2 dB
       - crossover over the row; our slow figure differs from the review's 36.0 dB, not traced
     * - 3. As 2, source and drain halves 2/4, 4/2, 4.5/1.5 and 5/1 um (scratch)
       - 6.1 to 6.9 kHz at slow for every ratio
       - not run
       - the ratio does not move the level-off, as the cause says
     * - 4. As 2, Cc 48 pF in six units (loop_control, loop_tia and psrr benches by signoff sim, extracted core)
       - 4.09 kHz, phase margin 112.6 deg, gain margin 22.3 dB
       - 69.8, 73.5, 60.6 dB; control OTA alone 58.5, 55.4, 57.4 dB (scratch)
       - loop_tia: three crossings at every corner and Rs, gain margin 9.9 to 11.1 dB
     * - 5. As 4 with Cc 16 pF, the output PMOS at 96/1 um and a lead from FIRST to VDD (2 MOhm rhigh, 24 pF) (same benches and hold bench)
       - 4.11 kHz, phase margin 54.6 deg; TIA one crossing, 12.2 dB
       - 63.2, 62.8, 62.9 dB; control OTA alone 59.0, 61.7, 61.7 dB (scratch)
       - release overshoot 73.9 mV at fast, Rs 10 kOhm: the lead capacitor discharges while FIRST sits at VDD and the 25 nA tail must recharge it
     * - 6. As 4 with the output PMOS at 48/0.5 um (scratch, hold bench at slow)
       - 3.9 kHz; TIA one crossing, 14.9 to 17.4 dB
       - 67.6, 67.4, 65.2 dB
       - the hold bench stopped at slow, Rs 1 kOhm (timestep too small at node iref in the supply ramp)
     * - 7. As 4 with the output PMOS at 96/1 um (settled)
       - see below
       - see below
       - every row met

  The lead of attempt 5 carries no ripple, since both its ends follow VDD, but the rhigh body's
  capacitance to VSS cost 2 dB of the control OTA's own rejection (scratch, typical). A capacitor at FIRST also
  holds the wrong voltage after FIRST has slewed to a rail, which is what the release overshoot
  measures.
- Fix, changed again once the TIA was split (see Both OTAs split): attempt 7. The pair keeps its gate area and current (halves of 24/3 um, 25 nA tail), Cc is
  48 pF in six 8 pF units from OUT to the middle node, and the output PMOS is drawn at 96/1 um
  instead of 192/2 um, which quarters the gate load on FIRST and with it the inductance. The TIA
  loop then crosses once, at 9.9 to 11.5 kHz instead of near 60 to 70 kHz, and behind the notch
  its gain stays at least 4.3 dB below 0 dB (fast, Rs 1 kOhm, scratch). Figures from signoff sim
  of each bench at the three corners and both Rs, schematic ctrl_ota with the extracted core, on
  the switch block with S8 and the 10/0.5 um header:

  .. list-table::
     :header-rows: 1

     * - Figure
       - Worst
       - Range
     * - Control loop crossover
       - 3881 Hz (slow, Rs 1 kOhm)
       - 3170 to 3881 Hz
     * - Control loop phase margin, gain margin, crossings
       - 114.5 deg, 19.7 dB, one
       - 114.5 to 131.1 deg, 19.7 to 21.9 dB
     * - TIA loop phase margin, gain margin, crossings
       - 69.7 deg, 11.7 dB (fast, Rs 1 kOhm), one
       - 69.7 to 98.9 deg, 11.7 to 13.4 dB
     * - Kick ratio, TIA and control
       - 0.0049 and 0.00033
       -
     * - Supply rejection at 100 Hz (psrr bench)
       - 63.0 dB (fast)
       - 68.5, 74.8, 63.0 dB at typical, slow, fast, both Rs alike
     * - Control OTA alone, TIA supply held clean (scratch psrr deck)
       - 55.5 dB (slow)
       - 58.8, 55.5, 60.1 dB
     * - TIA alone, control OTA supply held clean (scratch psrr deck)
       - 54.7 dB (slow)
       - 56.4, 54.7, 57.7 dB
     * - Input noise, settling, potential error (30 samples)
       - 14.5 pA, 0.22 ms, 1.66 mV
       - noise 14.3 pA with the unsplit pair (fast, Rs 10 kOhm)
     * - Release overshoot, release settling, hold and sleep potentials
       - 13.9 mV, 0.79 ms, 10.6 mV, 7.2 mV
       -

  The whole circuit's rejection is higher than either OTA's alone because the two residual paths
  partly cancel at OUT, so the 60 dB row is met here by that cancellation and is not yet proven:
  with a TIA that no longer passes ripple, the figure falls toward the control OTA's own 55.5 dB at
  slow. What is left in the control OTA is the split node's own motion: FIRST follows VDD, and the
  drain half's output conductance moves the middle node by about -33 dB of the ripple, which Cc
  then carries as before. A drain half of 6 um instead of 3 um gained 1.4 to 1.6 dB at slow
  (scratch).

  The planted fault miller_cap_to_ground now returns the Cc units to VSS instead of the middle
  node; loop_control reads 25.8 to 40.4 deg with it, and 21.5 to 31.7 deg with the split-pair TIA
  (signoff sim on a patched copy). The planted mirror fault still reads 19.3 to 24.0 mV in
  model_potential.

Both OTAs split
---------------

- Failure: with the split-pair TIA (10 pF on its middle node and Cc2) and the control OTA of
  attempt 7 above, the TIA loop crosses 0 dB three times at Rs of 1 kOhm at every corner (near
  7.4, 87 and 135 kHz at typical), its gain margin is 9.5 dB at slow, and the supply rejection at
  100 Hz is 61.7, 57.8 and 62.3 dB at typical, slow and fast (loop_tia and psrr benches, signoff
  sim, extracted core). The hold bench stopped at typical with Rs of 1 kOhm at 9.0 ms ("timestep
  too small", node iref).
- Cause: the TIA loop behind its first crossing is the notch of the control OTA's inductive
  output with Cdl (see Indirect compensation of the control OTA); with the new TIA its gain comes
  back to +2.6 dB near 110 kHz. The rejection is now the control OTA's own path, 55.5 dB at slow,
  which the former TIA's path had partly cancelled. The control loop gain itself levels off just
  below 0 dB from a few kHz to about 20 kHz, so a change that lifts that level by 1 or 2 dB moves
  the control crossover from 4 kHz to past 10 kHz at once.
- Attempts, numbered on from those above, in scratch copies of the project with ctrl_ota changed
  (loop_tia, loop_control and psrr benches by signoff sim, extracted core; the TIA figures are the
  worst over the three corners and both Rs, the control crossover the worst over slow and fast at
  both Rs, the rejection at slow):

  .. list-table::
     :header-rows: 1

     * - Attempt
       - TIA crossings, gain margin
       - Control crossover
       - Rejection at slow
     * - 8. A direct 1 pF Cc from FIRST to OUT beside the 48 pF
       - three at every corner, 11.8 dB
       - 3.6 kHz (slow only)
       - 48.9 dB
     * - 9. As 8 with 2 pF
       - three at every corner, 12.0 dB
       - 3.4 kHz (slow only)
       - 44.6 dB
     * - 10. 3 kOhm (and 10 kOhm) between the output stage and OUT
       - three at Rs of 1 kOhm, 9.5 dB
       - 3.8 kHz (slow only)
       - 57.8 dB
     * - 11. 50 kOhm in series with Cc
       - three at Rs of 1 kOhm, 9.5 dB
       - 4.1 kHz (slow only)
       - 57.8 dB
     * - 12. Output PMOS 48/0.5 um
       - one, 10.6 dB
       - 3.8 kHz (slow only)
       - 57.2 dB
     * - 13. Output PMOS 32/0.33 um
       - one, 11.4 dB
       - 3.8 kHz (slow only)
       - 56.0 dB
     * - 14. Output PMOS 24/0.25 um
       - one, 11.9 dB
       - 3.9 kHz (slow only)
       - 54.5 dB
     * - 15. As 12, drain halves 24/6 um
       - one, 10.4 dB
       - 4.2 kHz (slow only)
       - 59.6 dB
     * - 16. As 13, drain halves 24/6 um
       - one, 11.2 dB
       - 4.2 kHz (slow only)
       - 58.3 dB
     * - 17. As 12, source halves 24/1.5 um and drain halves 24/4.5 um
       - one, 10.5 dB
       - 3.6 kHz (slow only)
       - 58.2 dB
     * - 18. As 12, drain halves 24/12 um
       - one, 10.0 dB
       - 13.9 kHz (fast, Rs 1 kOhm)
       - 62.4 dB
     * - 19. As 12, drain halves 24/9 um
       - one, 10.3 dB
       - 9.6 kHz (fast, Rs 1 kOhm)
       - 61.2 dB
     * - 20. As 12, source halves 24/6 um
       - one, 10.5 dB
       - 3.7 kHz
       - 57.1 dB
     * - 21. As 12, source halves 24/9 um
       - one, 10.5 dB
       - 3.5 kHz
       - 56.9 dB
     * - 22. As 12, both halves 24/9 um
       - one, 10.2 dB
       - 4.2 kHz
       - 60.8 dB
     * - 23. As 22 with the output PMOS at 40/0.42 um
       - one, 10.5 dB
       - 4.2 kHz
       - 60.4 dB
     * - 24. As 23 with both halves 24/12 um
       - one, 10.2 dB
       - 4.2 kHz
       - 61.3 dB

  A direct Cc gives CE a resistive output but brings back the supply path, and a resistor in
  series with the output or with Cc leaves the notch as it is. A smaller output PMOS lowers the
  inductance and keeps one crossing, but its output conductance costs rejection. A longer drain
  half raises its gain, which holds the middle node still against FIRST, but lifts the control
  loop's level-off above 0 dB; a longer source half lowers the level-off again, and with both
  halves long the two effects balance.
- Fix: attempt 23. Both halves of each pair device are 24/9 um (24/18 um in all, three times the
  former area), Cc stays at 48 pF on the middle node, and the output PMOS is 40/0.42 um, W/L 96 as
  before. Every row is met at every corner and Rs (signoff sim of every bench, extracted core;
  the figures are in the README). The margins are thin where the trade sits: 10.5 dB of TIA gain
  margin against 10 dB (slow, Rs 1 kOhm), 60.35 dB of rejection against 60 dB (slow), and a
  control crossover of 4.17 kHz against 5305 Hz.

Transient runs stopped with the split pair at the slow corner
-------------------------------------------------------------

- Failure: with the split pair, 2 of the 30 mismatch samples of the offset bench at slow stopped
  in the supply ramp ("timestep too small", node iref, the first at 6.8 us), and so did the sleep
  bench at slow with Rs of 1 kOhm at 6.02 ms (node vwe), in signoff sim of each bench. With the
  unsplit pair the sleep bench runs there, and the offset bench runs all its samples in the
  sign-off run. After the switch block gained S8 and the header went to 10/0.5 um, 4 of the 90
  samples of the offset bench and 3 of the 30 of the function bench stopped at slow in the same
  way, and on the unsplit pair 1 of 30 offset samples at slow stopped as well.
- Cause: not proven. The middle node of the mirror side had only the halves' junctions on it, and
  while the supply ramps or sleeps, both halves are off, so it is nearly undriven.
- Fix: each middle node carries the estimated wire load of the route between the interleaved
  halves (30 fF, as the layout of a common-centroid split pair needs), and the offset and function
  benches run with the gear method at reltol 1e-4, as the hold bench does. With both, every sample
  of the offset and function benches runs at every corner; the potential error is 1.66 mV at its
  worst (slow). We read the stops as a numerical hazard that a small change can bring back.
- With the control OTA of Both OTAs split, a small change brought them back, at slow: the hold
  bench with Rs of 10 kOhm stopped at the rise of HOLD at 5.0 ms (node iref), the sleep bench with
  Rs of 10 kOhm at the rise of HOLD at 4.0 ms and, with the first mend below, in the supply ramp
  (node vwe), and mismatch sample 9 of the function bench in the supply ramp (signoff sim of each
  bench). Edges of HOLD ten times slower also let the hold bench run, but they would soften the
  test of the switches' charge. The hold, sleep and function benches now add a 1 TOhm shunt from
  every node (rshunt), and the sleep bench runs at reltol 1e-4 as the others do; every run then
  goes through at every corner and Rs. The shunts add under 1.4 pA at any node, and about 26 pA to
  the sleep current at typical (0.738 against 0.712 nA).
- The whole CI run then caught the planted phase-drive fault at five of its six runs, but at slow
  with Rs of 10 kOhm the faulty circuit stopped the hold bench at the rise of HOLD at 5.0 ms (node
  iref), so the fault was not caught there, and `make crossings` stopped the hold bench with Rs of
  10 kOhm at fast_hot_low_supply (6.0 ms) and slow_mos_fast_passives (17 ms). Edges of HOLD ten
  times slower did not cure the faulty run (it stopped at 9.0 ms instead). The hold bench now runs
  at reltol 1e-5 with the shunt: the fault then reads 86 mV at typical and 453 mV at fast with Rs
  of 1 kOhm, and 116 mV at slow with Rs of 10 kOhm, and both crossings run (signoff sim of the hold bench on patched and plain
  copies). A shunt of 100 GOhm instead of 1 TOhm cured both as well, at 10 pA a node.
- With every leaf drawn, the estimated wire loads left the schematics, since the extraction now
  gives each middle node its own wiring (94 fF on ctrl_ota's). The sign-off runs, on the extracted
  leaves, all go through, but `make crossings`, on the schematics, stopped the hold bench at
  slow_mos_fast_passives with Rs of 1 kOhm at the release edge (3.00002 ms, node iref). Not traced
  further; in a scratch copy of the project at reltol 1e-6 that run finishes and meets its rows
  (doc/crossings.rst gives its figures). The hold bench keeps reltol 1e-5, and the crossings note
  lists the stopped run as not measured.

A second operating point with the cell near VDD
-----------------------------------------------

- Failure: in a scratch psrr deck with the output PMOS at 72/0.75 um, the operating point at
  typical with Rs of 1 kOhm came out with RE at 1.146 V, WE at 1.137 V and OUT at 1.08 V, and the
  rejection read 27.6 dB; with Rs of 10 kOhm the same deck found the right point.
- Cause: with RE far above the 0.35 to 0.75 V window, the control pair's tail (0.98 V) sits above
  its drain FIRST (0.88 V), so the pair no longer gives gain of the right sign, and a state with
  the whole cell near VDD holds. The .op solver can land in it; the transient benches, which start
  from a supply ramp, did not in any run we made.
- Fix: none in this change; the settled design's operating points are the right ones at every
  corner and Rs of the benches. A start-up check of the cell's common mode belongs with the modes.

Cell potential excursion at power-up (closed by the hold mode)
--------------------------------------------------------------

- Failure: in the function bench the cell potential V(RE) - V(WE) rises to about 180, 110 and
  280 mV at typical, slow and fast during the first 0.5 ms after the 100 us supply ramp, before the
  control loop takes hold (function bench in the sign-off run, doc/function.png). No row of the
  specification covers it, but a real cell would see that potential.
- Cause: the control OTA cannot follow the ramp. Its 25 nA input pair cannot change the voltage
  across the 32 pF Cc as fast as the supply rises, so CE rises with VDD and drives the cell up;
  at the end of the ramp RE is near 0.84 V and WE near 0.77 V against 0.55 V wanted, with the
  TIA's output at the bottom rail. The control loop then pulls RE back at its slew rate of about
  0.8 V/ms while the TIA restores WE faster, and the difference is the excursion. 50 mV across the
  1 nF double layer is only 50 pC, so a fix must keep the output stage from carrying current until
  Cc holds its operating voltage.
- Attempts, in scratch copies of the function deck (the first row is the function bench at each
  corner, the others are scratch decks of the same circuit cut to 3 ms):

  .. list-table::
     :header-rows: 1

     * - Change to ctrl_ota
       - Largest excursion, typical
       - Largest excursion, fast
       - Lowest excursion, typical and fast
     * - none
       - 183 mV
       - 278 mV
       - -12.8 and -15.6 mV
     * - 30 pF from FIRST to VDD
       - 75 mV
       - 197 mV
       - -34.8 and -24.5 mV
     * - 60 pF from FIRST to VDD
       - 10.5 mV
       - 117 mV
       - -67 and -27 mV
     * - start-up hold, fast edges
       - 17.8 mV
       - 23.5 mV
       - -1.7 and -2.3 mV
     * - start-up hold, edges four times slower
       - 39.7 mV
       - 32.6 mV
       - -4.1 and -3.0 mV

  A capacitor from FIRST to VDD holds the output PMOS off during the ramp, but the fast corner
  still rises above 100 mV, the excursion turns negative after the ramp, and the capacitor costs
  control loop phase margin (56.8 deg at 30 pF, see above).

  The start-up hold cuts the output stage off at its source (a PMOS in series with the output PMOS
  and an NMOS under the 42 sink units) and ties FIRST to MIRROR, so that Cc charges to its
  operating voltage, until a 2.2 pF timer drained by four bias units releases it about 0.25 ms
  after the bias feed arrives. With fast edges it keeps the excursion within 24 mV, but ngspice
  stopped ("timestep too small") at the release in 2 of the 30 fixed-seed mismatch samples of the
  offset bench at typical, and which sample stopped changed with the order of the deck's lines. We
  read it as the switches' gate charge landing on the nanoampere bias and mirror nodes within one
  time step; this is not proven. Edges four times slower ran all 30 samples of the offset bench at
  each corner (offset 1.20, 1.25 and 1.59 mV), but raised the excursion to 40 mV and leave no
  margin: a switch four times wider brought the stops back. The hold also costs about 1.2 deg of
  control loop phase margin with fast edges (63.9 against 65.1 deg at typical, Rs 10 kOhm), and
  it is timed from the bias feed rather than the supply, so slower ramps and supply dips need
  their own runs, which were not made.
- Fix: no change inside ctrl_ota. The cell is held from outside the OTAs instead: the pin HOLD
  closes S1 across RE and WE, opens CE with S2, and makes ctrl_ota a follower of VWE with S3 and
  S5, so that nothing switches on a nanoampere bias node. With HOLD high through the supply ramp and
  released at 3 ms, the potential stays within 0.07 to 0.45 mV over the three corners and both Rs
  (hold bench of the sign-off run, project row hold_powerup, 20 mV), with the bench cell floating;
  with 100 pF from RE to VSS see Held cell's common mode at a wake. The function bench ties HOLD low
  and still prints the excursion with the sequence ignored as powerup_excursion_mv: 183, 112 and
  279 mV at typical, slow and fast.

Ideal reference sink drove IREF below VSS at power-up
------------------------------------------------------

- Failure: the hold bench at the slow corner with Rs of 10 kOhm stopped 26 us into the supply ramp
  ("timestep too small", trouble with node iref), while the same bench ran at every other corner
  and Rs (scratch runs of the hold bench).
- Cause: the bench drew its 100 nA from IREF with an ideal current source. With the supply at
  0 V, nothing behind the header can give that current, so the operating point at the start already
  had IREF at -1.59 V and the cell nodes at -0.41 V, and during the ramp the header, still off at
  0.27 V of supply and 0 C, left IREF to be pulled further down.
- Fix: every bench draws IREF through bench_current_sink, which needs a few tens of mV across it as
  the output of a mirror does (100 nA (1 - exp(-V/10 mV))). At its operating point IREF sits 0.2 V
  or more above VSS, where the sink gives its full current to within 2e-9, so no other figure moved.

Hold figures lost with a faulty release
---------------------------------------

- Failure: with the planted phase-drive fault (S4 on the hold phase), the hold bench's measurement
  failed as a whole, because the releases at +-200 mV never settle, so the run gave no figure and
  the fault could not be caught by the hold_powerup row (scratch run of the hold bench on a patched
  copy).
- Cause: the measurement raised one error for a record it could not read and for a circuit that
  never reached the state a figure is read in, alike. A first mend still failed 2 of the 6 runs of
  the fault in CI (slow corner), where the open loop also drove the held cell, and the check that the
  held cell passes only the source current, made to read Rf, stopped the run.
- Fix: a settling time or a full-scale release that the circuit never reaches, or whose held
  plateau the circuit disturbs, is now left out with its reason on stderr (tubcell.waveform.NotReached), the hold bench lists those figures as may_fail,
  and every other figure is printed. The row of a missing figure fails for want of it, and a broken
  record still fails the whole run. With the fault, hold_powerup reads 81 mV at typical.

Held cell's common mode at a wake
---------------------------------

- Failure: with 100 pF from RE to VSS in the hold and sleep benches, for the electrolyte's coupling
  to the body and the patch ground, the potential of the held cell reached 26.1 mV at fast in the
  sleep bench, against the 20 mV of sleep_potential, and 14.0 mV through the held power-up in the
  hold bench (`signoff sim` of both benches at fast, extracted core, the landed switch block).
- Cause: the held cell floats at CE, so nothing sets its common mode. In sleep it sinks with OUT
  toward VSS through Rf. At the wake the TIA's output goes to its rail within a fraction of a
  microsecond and throws WE up through Cf (100 pF from OUT to WE). RE follows WE through Cdl and
  S1, but the capacitance from RE to VSS takes a share of any fast move, about a tenth of it, and
  that share appears across the cell until S1 equalises it. While the supply ramps, the same
  happens more slowly, in proportion to S1's resistance, which is high at low gate drive.
- Attempts, in runs of the sleep and hold benches (`signoff sim`, and scratch copies of their
  decks for the widths not kept) at Rs of 10 kOhm, extracted core, largest potential:

  .. list-table::
     :header-rows: 1

     * - Change to cell_switch
       - Sleep bench, slow
       - Sleep bench, fast
       - Hold bench power-up, slow
     * - none
       - not run
       - 26.1 mV
       - not run
     * - S8 (WE to VWE while held), 4 um
       - 17.5 mV (supply ramp)
       - 14.4 mV (wake)
       - not run
     * - S8 at 1 um by 4 um long, weaker
       - 20.8 mV
       - 16.4 mV
       - not run
     * - S8 at 4 um, S1 from 4 to 16 um
       - 8.7 mV
       - 8.0 mV
       - 16.1 mV
     * - S8 at 4 um, S1 at 32 um
       - 7.1 mV
       - 4.9 mV
       - 10.6 mV
     * - S8 at 4 um, S1 at 64 um
       - not run
       - not run
       - 3.6 mV

  S8 alone holds the level in sleep, but the wake's edge still moves WE: S8 joins WE to the VWE
  pin, which the bench drives through 10 kOhm, so Cf's charge moves VWE as well (WE within 14 mV of
  VWE while both rose by 0.22 V at fast). The weaker S8 lets the cell lag the supply ramp further.
  A wider S1 keeps RE with WE. Making the TIA a follower while held (a switch from OUT to WE) would
  keep OUT from throwing WE, but needs an OUT pin on cell_switch, whose ports the loop benches
  instantiate; it was not tried.
- Fix: S8, a 4 um transmission gate from WE to VWE on the hold phase, and S1 at 32 um. The rows
  with the capacitor, over the three corners and both Rs (mode runs, that is `signoff sim` of each
  bench at each corner, extracted core): hold_powerup 5.6 to 10.6 mV, sleep_potential 4.9 to
  7.1 mV. S8 has only the TIA's offset across it in run, and the junctions of S1 and S8 leak out of
  WE, so leakage_we moved from 57.8 pA to -26.6 pA at fast. The noise at fast stayed at 14.3 pA.

Sleep current at the fast corner
--------------------------------

- Failure: the sleep current was 36.6 nA at fast against 20 nA (sleep bench of the sign-off run),
  judged until then at typical alone.
- Cause: minimum-length devices on VDD. In a scratch operating-point deck of the header and the
  switch block in sleep at fast, the 10/0.13 um header leaked 20.0 nA with VDDA at VSS, and the
  switch block 16.8 nA, most of it in its logic PMOS.
- Attempts, in the same deck: logic PMOS at 0.3 um, 9.2 nA in the switch block; at 0.5 um,
  9.3 nA; the logic NMOS at 0.5 um as well, 38.7 nA, since long sg13_lv NMOS sit close to zero
  threshold; NMOS at 0.18 um, 14.6 nA; the header at 10/0.5 um, 1.39 nA.
- Fix: the header at 10/0.5 um (823 Ohm at slow against 1500 Ohm, 1.39 nA off at fast against
  5 nA, switches bench of the mode runs) and every logic PMOS of the switch block at 0.5 um. In a
  scratch transient of the switch block alone the gaps between the phases grew from 0.12 to 1.2 ns
  to 0.42 to 2.7 ns over slow and fast, and a gate edge of S2 from 0.5 to 0.8 ns to 1.8 to 2.0 ns.
  The sleep current is 0.82, 0.11 and 10.6 nA at typical, slow and fast (mode runs), and the row
  now holds at every corner, with min = 0 so that a swapped sign fails.

Full-scale estimate read Rf from the held plateau
-------------------------------------------------

- Failure: once S8 closed while held, the estimate of the full-scale release at fast rose from
  0.32 to 0.55 ms while the release itself stayed at 0.34 ms (hold bench, `signoff sim` at fast,
  Rs 10 kOhm).
- Cause: the estimate read Rf on the held plateau before the release, as OUT's offset from VWE over
  the source current. S8 joins WE to VWE while held, so the TIA's offset drives a current of its own
  through S8 and Rf, and OUT no longer gives Rf.
- Fix: Rf is read at the settled end of the run, where WE carries the whole I_WE through Rf, and the
  estimate became an exponential that counts E/Rct as it rises (see the README's Hold and sleep).

Phase-drive fault stopped the hold bench at slow
------------------------------------------------

- Failure: with the planted phase-drive fault and the new switch block, the hold bench stopped at
  slow with Rs of 10 kOhm ("timestep too small" at 9.00003 ms, trouble with node iref), so
  hold_powerup had no figure there (hold bench on a patched copy, `signoff sim` at slow).
- Cause: not traced. The faulty circuit runs with the control loop open after each release, and
  the run stopped at the next rise of HOLD.
- Fix: the hold bench runs at reltol 1e-4, as the tool notes suggest for such stops. The fault then
  gives 73.0 to 488 mV on hold_powerup at every corner and Rs, and the figures of the correct
  circuit moved by at most 0.4 mV.

Release overshoot with the electrolyte's capacitance
----------------------------------------------------

- Failure: release_overshoot is 21.2 mV at fast with Rs of 10 kOhm against 20 mV, and 19.1 mV at
  Rs of 1 kOhm (mode runs). Without the capacitor from RE to VSS it was 17.6 mV (sign-off run).
- Cause: the control loop's response to the 200 mV step of the release. In a scratch run of the
  hold deck at fast, RE passes VSET by 17.9 mV and WE sags by 3.3 mV the other way while the TIA's
  output nears its rail; with 1 pF in place of the 100 pF the overshoot is 17.7 mV in the same deck.
  The capacitor loads RE directly, outside the path through WE that the TIA limits.
- Attempts: the changes to S1 and S8 left it where it was (21.15 mV before, 21.18 mV after, hold
  bench at fast, Rs 10 kOhm). The switch block reaches the control loop only through S2 in series
  with Rs and through S4 and S6 in series with gates, none of which sets the loop's damping.
- Fix: the damping is set by the control OTA's compensation. With the control OTA of Both OTAs
  split the overshoot is at most 9.3 mV at every corner and Rs with the capacitor in place (hold
  bench, signoff sim, extracted core).

S7 at the OUT end of Rf2
------------------------

- Failure: with Rf2 from SUM to F2 and S7 from F2 to OUT, as first planned, a transmission gate of
  2 um NMOS and 2 um PMOS at minimum length, off, with F2 at 0.55 V, took 19 pA through the NMOS
  at OUT = 0.15 V and 6 pA through the PMOS drain junction at the fast corner, all of it into SUM
  through Rf2, against 10 pA. Longer devices leaked more (84 pA at 0.5 um), because long sg13_lv
  NMOS are close to zero threshold. On, the same gate peaked at 32 kOhm at the slow corner with
  OUT at 0.55 V (81 kOhm with 1 um devices), where neither device is well on at 1.08 V, so its
  resistance would swing by tens of kOhm over range 2's output swing (scratch decks of the kit
  devices, not kept).
- Cause: S7 saw the whole output swing on one side, both across it when off and as its common
  mode when on.
- Fix: Rf2 runs from OUT to F2 and S7 from F2 to SUM, so that both sides of S7 stay within a few
  tens of mV of VWE in range 2 and its resistance adds gain, not nonlinearity. S7 is a T-switch of
  two halves (16 um NMOS, 32 um PMOS each); in range 1 a small NMOS holds the middle node at VWE,
  so the inner half has no voltage across it, and the inner PMOS sits in a well on the middle node,
  so that no well junction leaks into SUM. Both halves together are 2.75 to 3.16 kOhm at slow over
  +-40 mV about VWE, 0.38 to 0.43 kOhm at typical and 0.16 kOhm at fast (scratch deck). Range 2's
  nonlinearity is 0.029 to 0.038 % of 3 uA at the three corners (linearity bench, signoff sim,
  schematic).

Range 2's TIA loop with Cf alone
--------------------------------

- Failure: in range 2 the TIA loop's phase margin was 39.2 deg at fast with Rs of 1 kOhm (47.1 deg
  at typical, 55.8 deg at slow), against 45 deg (loop_tia, signoff sim, schematic, no source).
- Cause: with Rf || Rf2 = R and the cell's Cdl at SUM, the feedback factor has a pole at
  1/(2 pi R (Cf + Cdl)) and a zero at 1/(2 pi R Cf). In range 1 they sit at 145 Hz and 1.6 kHz,
  below the loop's crossover of 7 kHz. In range 2 they move up tenfold, to 1.45 and 16 kHz, the
  loop gain is 12 dB higher in between, and the loop crossed at 13 to 14 kHz, inside the dip, at
  -141 deg.
- Fix: Cf2 across Rf2, in units of Cf's 6.25 pF, moves the zero down. 50 pF gave 49.8 deg at
  fast, Rs 1 kOhm, too thin for the output current and the extracted core; 75 pF gives 54.5 deg
  without source and 50.7 deg at +3 uA (loop_tia, signoff sim, schematic). Range 2's bandwidth
  becomes 1/(2 pi 100 kOhm 175 pF) = 9.1 kHz. In range 1 Cf2 hangs on F2, which floats behind the
  open S7.

False operating point of the loop benches at 3 uA
-------------------------------------------------

- Failure: loop_control in range 2 with 3 uA across the cell printed a loop gain of 0.013 at 1 Hz
  at typical with Rs of 1 kOhm, and 0.0009 at slow with -3 uA (signoff sim, schematic).
- Cause: the .op converged to a state with RE, WE and CE near VDD, where the ideal bench source
  pushes its current into the top of both OTAs' input ranges. It is a solution of the deck, not a
  state that the circuit reaches: transients of the same decks from a supply ramp (scratch copies)
  settle with RE at 0.549 V and OUT at 0.251 V (typical, Rs 1 kOhm, +3 uA) and with RE at
  0.550 V and OUT at 0.954 V (slow, Rs 1 kOhm, -3 uA).
- Fix: the loop benches give a .nodeset near the working values of RE, WE, CE and OUT, and of
  DRIVE, SENSE and the node where the loop is broken: with the first four alone, loop_tia still
  settled with RE near VDD at typical with +3 uA. The linearity bench's first point at -3 uA (slow,
  Rs 1 kOhm) was false in the same way and printed 180 %; a .nodeset at that point mends it.

Cell potential at a range change
--------------------------------

- Failure: with Cf2 across Rf2, from OUT to F2, the potential moved by up to 30.0 mV after a
  switch into range 2 at +-300 nA (slow, Rs 1 kOhm; 24.5 mV at typical), against 20 mV (range
  bench, signoff sim, schematic).
- Cause: in range 1 F2 follows OUT through Rf2, so Cf2 has no voltage across it. At the switch S7
  joins F2 to SUM while OUT is still 0.3 V away, and Cf2's charge, about 0.3 V x 75 pF, is shared
  with Cdl and Cf (about 19 mV).
- Fix: Cf2 runs from OUT to S7's middle node, which the tie holds at VWE in range 1, so that S7
  closes onto plates that already hold the range-1 voltage. The excursion is now 12.8 to 15.9 mV at
  every corner and Rs; what remains is Rf2's current while OUT moves to its range-2 level (range
  bench, signoff sim, schematic).

Gate leakage of S7 into SUM
---------------------------

- Failure: the leakage bench read 50 pA out of SUM into the feedback network at fast, RANGE low,
  against S7's budget of 10 pA (leakage bench, signoff sim, schematic). A scratch copy with
  ammeters inside tia_feedback put 57.3 pA on the inner half's 32 um PMOS and 7.2 pA on its NMOS.
- Cause: the inner half's channel has no voltage across it, but its PMOS gate sits at VDDA, 0.77 V
  above SUM at fast, and its gate overlap tunnels into SUM.
- Fix: the inner PMOS is 4 um. Each inner device now passes about 7 pA at fast, of opposite sign,
  and the bench reads 0.03 pA or less (leakage bench, signoff sim, schematic). S7 with both halves
  is 4.2 to 5.5 kOhm at slow, where it was 2.75 to 3.16 kOhm; the range-2 nonlinearity at slow
  rises from 0.038 to 0.111 % of 3 uA (linearity bench, signoff sim, schematic).

Range-2 transients stopped in the supply ramp
---------------------------------------------

- Failure: the range bench, and the supply bench with RANGE high at Rs of 1 kOhm, stopped with
  "timestep too small" at IREF during the supply ramp (typical and slow), with the trapezoidal rule
  and, for the supply bench at slow, with gear alone (signoff sim, schematic).
- Cause: not found; it is the same stop that the hold and function benches met at the supply ramp
  (Transient runs stopped with the split pair at the slow corner).
- Fix: the range bench runs as the hold bench does (gear, reltol 1e-5, 1 TOhm shunt), and the
  supply bench at gear and reltol 1e-4; each deck says why.

Leakage bench printed a fallback state
--------------------------------------

- Failure: with reltol 1e-7, or 1e-6 with abstol of 1 fA, the leakage bench's operating point
  failed at fast, and ngspice fell back to a transient without an error and printed hundreds of nA
  (signoff sim, schematic).
- Cause: the tolerances asked for more than the Newton iteration could reach, and ngspice's
  fallback hid the failure.
- Fix: reltol 1e-6, enough for picoamperes of a 200 nA current through Rf and its copy, with the
  fallback turned off (optran), so that a failed operating point fails the run.

Bench source moved the range-1 figures
--------------------------------------

- Failure: when the function and kick benches' sources became a PWL current source placed by range,
  the range-1 readout error moved in its third digit and the kick ratios in their second (signoff
  sim, schematic, typical).
- Cause: the new element changed the time steps, and in the kick bench the operating point that the
  solver found.
- Fix: the benches keep their voltage command and drive the source through a VCCS placed just before
  the ammeter and the two copies; the range-1 figures are then the same as before to the last digit.

Two layout builds at once
-------------------------

- Failure: two layout builds at once, as a fault's rebuild beside a working build, share the files
  that the kit's PCell library writes in the temporary folder (via_stack_code_pre.py and the like),
  so one build can load the other's half-written module.
- Cause: the library names those files after the module alone.
- Fix: layout/draw.py points the temporary folder at a fresh one of its own before it loads the
  PCells, and removes it at exit.

Control OTA's tail read through a leaking drive
-----------------------------------------------

- Failure: with ctrl_ota's tail read from the supply pin of a second ctrl_ota whose output was held
  at 0.55 V, the tail ratio read 1.36 and bias_ratio 36.2 % at fast against 30 % (bias bench, signoff
  sim, schematic and extracted alike).
- Cause: that instance's drive, 40/0.42 um with Vsg = 0, leaked about 6 nA from VDD into its output,
  a fifth of the 28 nA tail.
- Fix: the second instance's output is held at VDDA, so the drive has no voltage across it; the
  ratio reads 1.1355 and bias_ratio 14.97 % at fast, the figure of the former probe of the tail
  device.

Fault patches lost with the drawing primitives
----------------------------------------------

- Failure: once tia_core.py's primitives moved into layout/draw.py, the trunk fault's patch no
  longer applied, since its context named constants that had moved, and the range-switch fault's
  layout part applied only 157 lines away from its place.
- Cause: a layout fault is a patch to the script, so it follows every edit of that script.
- Fix: each layout fault was written again against the redrawn script and checked to apply before
  its commit; a fault whose patch does not apply fails its run.

Notch on the joined plate of Cc
-------------------------------

- Failure: ctrl_ota's six Cc units joined by a TopMetal1 plate inset by 0.02 um, as tia_core's are,
  gave six TM1.b errors (kit DRC of the ctrl_ota run while drawing).
- Cause: the cmim PCell's TopMetal1 plate reaches 0.04 um beyond the MIM, so the inset joining
  plate left 0.06 um notches at the gaps between units along the array's outer edge.
- Fix: the joining plate is drawn flush with the units' own plates, 0.04 um beyond the MIM.

Bias block's mirror row beyond its well tie
-------------------------------------------

- Failure: with one ntap strip above the cascode row, the kit's LU.a flagged eight places of the
  mirror row's P+ (kit DRC of the bias run while drawing).
- Cause: the mirror row's P+ sat about 20 um from the only tie of its well.
- Fix: a second ntap strip under the mirror row, inside the same well.

S2's wiring resistance
----------------------

- Failure: with S2's PMOS half at the top of the switch block, about 160 um of 0.4 um Metal3 from
  the ports with single Via2 cuts, S2 read 269.6 Ohm at slow with resistive extraction, against
  229.7 Ohm for the devices alone and the 250 Ohm of drive_switch_resistance (cell_switch run while
  drawing).
- Cause: capacitance-only extraction hides the wiring's resistance, which the first floor plan
  made long.
- Fix: S2's halves sit side by side next to the ports, CE and DRIVE take the trunks nearest the
  devices, each S2 junction has three Via2 cuts, and the row extracts resistance: 237.7 Ohm at
  slow.

Sleep bench stopped in the supply ramp with the leaves extracted
----------------------------------------------------------------

- Failure: with every leaf extracted, the sleep bench stopped with "timestep too small" at node VWE
  33 us into the supply ramp, at slow and Rs 10 kOhm in both ranges (sign-off run while drawing
  the leaves).
- Cause: not found beyond the supply ramp, where the hold and function benches met the same stop
  before.
- Fix: the sleep bench runs at reltol 1e-5, as the hold bench does; all twelve runs (three
  corners, two Rs, both ranges) then finish and meet their rows (signoff sim, extracted leaves).

Ends bench stopped when the second end was a run of its own
-----------------------------------------------------------

- Failure: ends_offset first ran each end as its own transient from a supply ramp, the second
  after alterparam and reset. At slow the second transient stopped with "timestep too small" at
  node IREF in its supply ramp at 200, 230, 250 and 260 nA with a 20 us ramp, with and without a
  1 TOhm shunt on every node, and at 200 and 230 nA with a 100 us ramp (signoff sim, extracted
  leaves).
- Cause: not traced; the same deck's first transient finished in every case.
- Fix: one transient, the second end reached from the first by a 0.5 ms move of the set point and
  the source. Every level then finishes, and at 300 nA it gives the figures of the two separate
  runs within 0.3 mV.

Set-point ends with a same-sign full-scale source
-------------------------------------------------

- Failure: at the slow corner, +200 mV with +300 nA on the WE lead and -200 mV with -300 nA give a
  cell potential error of -60.6 and 62.6 mV (|mean| + 3 sigma over 30 samples, ends_offset, both
  Rs) and, held from a supply ramp and released, 61.8 mV with the readout 15.4 % of full scale off
  after the calibration at 0 mV (ends), against 15 mV and 0.5 %. Typical and fast meet both rows
  with 0.6 mV and 0.05 % at most (signoff sim at every corner and both Rs, extracted leaves).
- Cause: I_WE is the source plus E/Rct, 500 nA. Rf is 1.328 MOhm at slow (the calibration
  plateaus of the ends run), so OUT would have to sit 0.664 V from VWE: at -0.114 V at +200 mV and
  at 1.214 V at -200 mV. OUT stops at 0.017 and 1.076 V, WE leaves VWE by the rest (to 0.608 and
  0.488 V), and ctrl_ota holds RE at VSET, not at V(WE) plus the set point, so the potential
  collapses by as much. With a fixed VWE the two ends together need 1.33 V of swing at OUT from a
  1.08 V supply.
- Analysis: any arrangement must place the cell higher at +200 mV and lower at -200 mV. At +200 mV
  RE must then sit at least E + Rf I_WE = 0.864 V above OUT's lowest level, at 0.881 V or more. In
  ctrl_ota the output-side drain of the NMOS pair, first, is held at VDD less the Vsg of the PMOS
  output device, 0.70 V at slow, so the pair leaves saturation as its input nears 0.86 V. An NMOS
  pair with a PMOS common-source output is what puts the 0.35 to 0.75 V RE window inside 1.08 V,
  and a PMOS pair stops lower still. The negative end is not bound by the control OTA: RE at 0.19 V
  holds within 0.2 mV.
- Attempts, at slow, nominal matching, Rs 10 kOhm, the ends_offset deck in scratch copies with
  VWE (and VSET = VWE + E) moved as said (signoff sim; extracted leaves in 1 and 2, schematic in 3,
  where the schematic of 2 gives the same figures within 0.01 mV):

  .. list-table::
     :header-rows: 1

     * - Attempt
       - +200 mV, +300 nA
       - -200 mV, -300 nA
     * - 1. VWE at either end of its headroom band, 0.50 V and 0.60 V
       - -79.1 mV (0.50 V), -37.7 mV (0.60 V), OUT at its rail
       - 39.6 mV (0.50 V), 82.0 mV (0.60 V), OUT at its rail
     * - 2. The cell's level following the set point, VWE = 0.55 V + alpha E, alpha 0.6, 0.7, 0.8,
         0.9
       - -11.1, -12.7, -21.5, -33.8 mV; RE stops at 0.863 to 0.896 V; OUT at 0.020 V (its rail)
         for alpha 0.6
       - 9.9, 1.7, 0.2, 0.1 mV
     * - 3. As 2 with ctrl_ota's PMOS mirror at 64/4 um in place of 16/16 um (same area, 16 times
         the W/L), to lift the pair's drain
       - -11.8, -15.5, -25.4 mV for alpha 0.6, 0.7, 0.8; the mirror node rises by 21 mV, first
         stays at 0.70 V
       - 9.7, 1.6, 0.1 mV

- Result: no attempt holds the positive end within 15 mV with OUT off its rail. Attempt 2 is a
  bench condition, not a circuit; an on-chip version would need a level shift of both loops'
  references that follows the set point, and the readout would then be read against the shifted
  WE level. The four ends rows stay in signoff/pending as unmet at slow with the figures above.
- Reach: with the source swept at slow (ends, signoff sim at slow with --at source, extracted
  leaves, both Rs), a same-sign source of 190 nA reads within 0.21 % and 195 nA within 0.47 % of
  full scale (potential 0.9 and 2.8 mV); 200 nA reads 1.20 % off, and the potential passes 15 mV
  between 210 nA (11.1 mV) and 220 nA (16.7 mV).
