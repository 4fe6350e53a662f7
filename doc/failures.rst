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
  with a margin of more than 70 times (0.0069 % at worst).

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

Supply rejection (stretch row, open)
------------------------------------

- Failure: output supply rejection at 100 Hz is 23 to 29 dB against the 60 dB stretch row (psrr
  bench in the sign-off run).
- Cause: the control OTA. In scratch copies of the psrr deck at typical, with only its supply held
  clean the rejection is 56 dB, and
  with only the TIA's supply clean it stays at 26 dB. Supply ripple reaches RE at -27 dB, and the
  cell turns it into WE current through Cdl and Rct. The likely path inside the OTA is its PMOS
  output stage, whose gate the Miller capacitor holds to CE above the dominant pole, against a
  control loop with only about 26 dB of gain at 100 Hz; no run has isolated that path yet.
- Fix: not made yet. Candidates are a Miller capacitor returned through a cascode node (indirect
  compensation) or a control OTA with a PMOS pair and an NMOS output stage. The row is a stretch
  row and gates nothing.

Cell potential excursion at power-up (open)
-------------------------------------------

- Failure: in the function bench the cell potential V(RE) - V(WE) rises to about 180, 110 and
  280 mV at typical, slow and fast during the first 0.5 ms after the 100 us supply ramp, before the
  control loop takes hold (function bench in the sign-off run, doc/function.png). No row of the
  specification covers it, but a real cell would see that potential.
- Cause: not isolated yet. The control OTA's output stage comes up before its first stage has
  charged the 32 pF Miller capacitor, and the OTA then slews at about 0.8 V/ms.
- Fix: not made yet. A start-up clamp of CE to RE, or a power-up sequence that holds CE until the
  bias has settled, would be added with a row that bounds the excursion.
