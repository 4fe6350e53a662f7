Error budget
============

We wrote this budget before sizing. Each section gives the estimate that the blocks were sized
against, then the simulated figure and the run that made it. "The sign-off run" means
`signoff run signoff/tubcell.toml` over the typical, slow and fast corners. Its figures come from
the extracted leaves: every leaf (bias, ctrl_ota, tia_core, cell_switch and supply_switch)
simulated from its drawn layout after extraction, capacitance only; the wires between the leaves
are not drawn yet. The noise breakdown alone runs on the schematic of every block, because it
groups devices by their schematic names.

Corner values of the feedback resistor
--------------------------------------

Rf is a rhigh resistor of 1 MOhm at typical. Its sheet resistance is 1360, 1700 and 1020 ohm/sq in
the typical, worst and best cases, and its temperature coefficient is -2300 ppm/K about 27 C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sheet and temperature
     - Rf
     - Transimpedance against nominal
   * - typical (tt, 1.2 V, 27 C)
     - 1.0 x 1.0
     - 1.00 MOhm
     - 0 %
   * - slow (ss, 1.08 V, 0 C)
     - 1.25 x 1.062
     - 1.33 MOhm
     - +33 %
   * - fast (ff, 1.32 V, 70 C)
     - 0.75 x 0.901
     - 0.68 MOhm
     - -32 %

The untrimmed gain therefore spans -32 % to +33 %. It is calibrated off chip with two known
currents, so it enters the readout only through the calibration (see Readout).

Cell potential error
--------------------

Limit: \|mean\| + 3 sigma at most 15 mV, untrimmed, over fixed-seed mismatch.

- Systematic, 3 mV at most: the control OTA's systematic offset and finite gain, and the TIA's
  systematic offset (at most 0.5 mV), which moves WE away from VWE.
- Mismatch, 1 mV sigma each for the control OTA's pair, its mirror, the TIA's pair and its mirror:
  2 mV sigma in all, 6 mV at 3 sigma.
- Total: 3 + 6 = 9 mV against 15 mV.

Simulated (offset bench, 30 fixed-seed samples a corner, the sign-off run, extracted leaves):
\|mean\| + 3 sigma is 1.39, 1.42 and 1.32 mV at typical, slow and fast, with a sigma near 0.38 mV.
The whole-circuit function bench, without mismatch, shows at most 0.36, 0.44 and 0.29 mV over its
plateaus. The control OTA's split pair has three times the gate area of the former 24/6 um pair,
which accounts for most of the fall from the 1.99, 2.01 and 2.36 mV of the sign-off run before
both OTAs were compensated through their pairs' middle nodes.

An earlier sign-off run, before the switch block was added, gave 1.20, 1.18 and 1.57 mV, with a sigma near
0.39 mV. The switch block does not cause the change. Each fixed seed gives each device its draw by
the device's place in the netlist, and the new instances moved the draws of the OTAs. With the
switch block placed after the OTAs in a scratch copy of the top level, fully connected, the
30 samples at typical gave the earlier draws to within 0.3 uV. Thirty samples pin the sigma
loosely: 300 samples at typical (scratch runs of the offset bench, with tia_core alone extracted) gave 0.51 mV
with the earlier order and 0.54 mV with the order of that run, between its two 30-sample figures.

Nonlinearity
------------

Limit: 0.5 % of full scale (1.5 nA of 300 nA) against the best-fit line at a 0 mV set point.

- TIA loop gain above 60 dB over the output range 0.15 to 0.95 V, so the gain error moves by less
  than 0.1 % across the range.
- rhigh voltage coefficient below 0.2 % over the largest swing across Rf (0.4 V at the slow corner).
- Total budget: 0.1 % of full scale from the amplifier, the rest left for the resistor.

Simulated (linearity bench, the sign-off run, extracted leaves): 0.0029, 0.0034 and 0.0035 % of
full scale at typical, slow and fast. The rhigh voltage coefficient is part of this figure, since the kit's
r3_cmc model carries it.

Input-referred noise
--------------------

Limit: 30 pA rms over 0.1 to 100 Hz at every corner. The fast corner binds, because Rf is lowest
there and flicker power rises with kT. An OTA's input voltage noise reaches WE through the
admittance that its input sees: 1/Rct + 1/Rf + jw(Cdl + Cf) for the TIA OTA and 1/Rct + jw Cdl for
the control OTA.

.. list-table::
   :header-rows: 1

   * - Source
     - Weight at fast
     - Budget at fast
   * - TIA OTA, 8 uV rms over 0.1 to 100 Hz
     - 2.5 uS
     - 20 pA
   * - Control OTA, 11 uV rms
     - 1.0 to 1.2 uS
     - 12 pA
   * - Rf thermal, 4kT/Rf
     -
     - 1.7 pA
   * - Bench Rct thermal, 4kT/Rct
     -
     - 1.4 pA
   * - Bias and second stages
     -
     - 5 pA
   * - Total (rss)
     -
     - 24 pA

Simulated (noise bench, the sign-off run, extracted leaves): 11.6, 10.6 and 14.0 pA rms at
typical, slow and fast, the same within 0.1 pA for Rs of 1 and 10 kOhm. The breakdown at the fast
corner with Rs of 10 kOhm, from `make noise-breakdown` (tools/noise_breakdown.py on the noise
bench, schematic of every block, rerun with the second range built, 14.03 pA in all against 14.03 pA
from the extracted leaves in the sign-off run):

.. list-table::
   :header-rows: 1

   * - Group
     - pA rms
     - Share of power
   * - TIA mirror
     - 11.2
     - 64 %
   * - Control OTA mirror
     - 6.2
     - 20 %
   * - TIA input pair
     - 3.9
     - 8 %
   * - Control OTA input pair
     - 3.6
     - 7 %
   * - Rf (rhigh)
     - 1.7
     - 1 %
   * - Bench cell and references
     - 1.4
     - 1 %
   * - Tails, sinks, diodes, drives, the TIA's nulling resistor and the bias block
     - 0.2
     - 0 %
   * - Total
     - 14.0
     -

The TIA OTA contributes 11.9 pA (about 4.8 uV rms against its 8 uV budget) and the control OTA
7.2 pA (about 7.0 uV against 11 uV); the control pair's share fell from 4.6 pA with its threefold
gate area. The PMOS mirrors dominate both, since the kit's PMOS flicker
noise is about 1.7 times the NMOS figure for the same gate area (gm/ID and flicker noise tables).

In range 2 the TIA's voltage noise, about 8 uV over the band, drives a current through
1/Rct + 1/Rf2 + jw(Cdl + Cf), near 90 pA, and Rf2's own thermal noise adds 4 pA, against a limit of
300 pA. Simulated (noise bench with RANGE high, the sign-off run, extracted leaves, both Rs): 51.5,
38.9 and 76.0 pA at typical, slow and fast.

Model of the noise
------------------

The model (tubcell/model.py) weights each OTA's input voltage noise S_X = K_X/f + N_X by the
admittance that its input sees, Y_T = 1/Rct + 1/Rf + jw(Cdl + Cf) for the TIA and
Y_C = 1/Rct + jw Cdl for the control OTA, and adds 4kT/Rf, 4kT/Rct and the references' 4kT Rs.
The model bench fits K and N of the TIA on tia_core through its pins (INN joined to SUM, a
follower through Rf || Cf, Rf's own 4kT Re(Z) taken out) and those of the control OTA on ctrl_ota
driving RE through Rs, each at the corner, and runs the whole circuit's .noise in the same
command. From the model bench of the sign-off run at each corner (extracted leaves):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model
     - Transistors
     - Difference
     - Control OTA share, model / transistors
     - Worst density difference at 0.1, 1, 10, 100 Hz
   * - typical
     - 11.65 pA
     - 11.64 pA
     - 0.001 dB
     - 6.80 / 6.80 pA
     - 0.002 dB
   * - slow
     - 10.58 pA
     - 10.58 pA
     - 0.005 dB
     - 6.63 / 6.63 pA
     - 0.018 dB
   * - fast
     - 14.03 pA
     - 14.03 pA
     - 0.002 dB
     - 7.17 / 7.16 pA
     - 0.004 dB

The table is at Rs of 10 kOhm. The agreement is close because each block run loads its OTA as the
whole circuit does, with the bench cell, its sources and the Rs of the run. They leave out the
switch block, whose S4 and S6, in series with the control OTA's inputs, add their channel noise
in the whole circuit (0.28 pA each at slow, Rs of 10 kOhm, from the device list of the same .noise
run). It shows most at 100 Hz at slow, where the OTAs' own noise is lowest: 0.018 dB. The locked row
model_noise_agreement holds the difference to 1.5 dB at Rs of 10 kOhm. The project rows
model_control_share and model_density_* hold the control OTA's share and the density at each
decade to 0.2 dB at Rs of 1 and 10 kOhm, so that an error in the smaller share cannot hide in the
total. At 0.2 dB they also catch Rf's own noise left in the TIA block's spectrum, which moves the
density at 100 Hz by 0.5 to 0.6 dB (scratch run of the model bench with the subtraction removed).

Input leakage at 70 C
---------------------

WE carries the TIA's input gate, one end of Rf and Cf, one side of each of S1, the hold switch
from RE to WE, and S8, the hold switch from WE to VWE, and, with RANGE low, the open S7 of the
second range. The budget is 300 pA at 70 C at most for all
of them together. S1 is off in run with its gates driven beyond the cell nodes, so its channel
passes far below a picoampere even with the set point across it, and S8 has only the TIA's offset
across it. Their junctions at WE leak out of WE and take off part of the gate current.

Simulated (leakage bench, the sign-off run, extracted leaves): the DC current into WE from the TIA's INN and from the switch
block's WE pin (S1 and S8), each taken through a 0 V source with the whole circuit at its operating
point, at set points of -200, 0 and +200 mV, and the current that the feedback network draws out
of SUM besides Rf's own: SUM joins WE through a 0 V source, and Rf's current is read on a copy of
Rf driven to the same node voltages. The control OTA's figure comes from the control block
run of the model bench of the sign-off run, through a 0 V source at its INN.

.. list-table::
   :header-rows: 1

   * - Corner
     - TIA's INN
     - S1 and S8
     - Feedback network (S7)
     - WE in all, worst set point
     - Control OTA's INN (RE)
   * - typical, 27 C
     - 26.2 pA
     - -5.0 pA
     - 0.08 pA
     - 21.2 pA
     - 0.09 pA
   * - slow, 0 C
     - 8.0 pA
     - -0.67 pA
     - -0.02 pA
     - 7.3 pA
     - 0.15 pA
   * - fast, 70 C
     - 90.4 pA
     - -75.6 pA
     - 0.43 pA
     - 15.2 pA
     - -8.0 pA

The set point moves each figure by under 1.4 pA. S7's inner devices each pass about 7 pA of
gate-overlap leakage at fast, of opposite sign, so the feedback network's figure stays under 1 pA;
a 32 um inner PMOS gave 57 pA (design failures, Gate leakage of S7 into SUM). The TIA's gate current at fast was 68.3 pA before
its pair was split. The project row leakage_we holds the WE
figure within +-300 pA at every corner and set point. The worst, 21.2 pA at typical, reads as 0.01 % of full
scale before calibration and is taken out with the offset by the two-point calibration. The model
carries the TIA's gate current as I_leak, from its TIA block run, which does not hold S1 or S8. The RE figure is drawn through
the reference electrode; 8 pA through a few kOhm of electrode impedance moves RE by well under
1 uV.

Readout
-------

The current read at OUT is (VWE - OUT)/Rf. A user calibrates gain and offset with two known
currents at a 0 mV set point. Calibration must use the current that the WE lead really carries:
injected into WE with the cell disconnected, or, on the bench, measured by a 0 V probe in the WE
lead. Against the commanded source current instead, a potential error E adds E/Rct to every later
reading (4 nA, 1.3 % of full scale, at E = 4 mV). The line that remains after calibration, at the
fast corner where Rf is lowest:

.. list-table::
   :header-rows: 1

   * - Term
     - Budget
   * - TIA systematic offset 0.5 mV, read as Vos/Rf
     - 0.74 nA
   * - Leakage at WE (21.2 pA at most in the sign-off run, leakage bench)
     - 0.3 nA
   * - Nonlinearity, 0.1 % of full scale
     - 0.3 nA
   * - Total, against 1.5 nA (0.5 % of full scale)
     - 1.3 nA

Simulated (function bench, the sign-off run, extracted leaves): the largest readout error over the
judged plateaus is 0.0028, 0.0093 and 0.0032 % of full scale at typical, slow and fast, and at most
0.010 % over ten mismatch samples at each of the three corners (project row readout_mismatch). In
range 2 the same bench gives 0.031, 0.111 and 0.037 % of 3 uA.

Supply current
--------------

Limit: 8 uA at 1.2 V and 27 C (stretch 4 uA).

.. list-table::
   :header-rows: 1

   * - Branch
     - Budget
   * - IREF and its cascode branch
     - 0.2 uA
   * - Control OTA: bias feed, tail, output stage
     - 0.1 + 0.1 + 1.2 uA
   * - TIA: bias feed, tail, output stage
     - 0.1 + 0.3 + 1.0 uA
   * - Total
     - 3.0 uA

Simulated (supply bench, the sign-off run, typical, extracted leaves): 3.27 uA. The TIA draws 1.75 uA, over its
1.4 uA line, because its sink was raised to thirteen units for loop gain at the bottom of the
output range. The control OTA draws 1.21 uA, and the bias block 0.3 uA (IREF and both feeds); the
shares are the bias bench's pin currents at typical in the same run.
The switch block's gates sit at the rails in either mode and draw only leakage, and the supply
header drops under 3 mV at this current (823 Ohm at the slow corner, switches bench of the mode
runs, after the header was lengthened to 0.5 um for its off current). The supply bench of the mode
runs still gives 3.27 uA.

In range 2 each OTA switches in 2.8 uA of further sink units, so that the TIA can sink +3 uA and
the control OTA -3 uA at the slow corner with margin. The budget was 12 uA, with 9 uA estimated.
Simulated (supply bench with RANGE high, the sign-off run, typical, extracted leaves): 9.52 uA.

Sleep current
-------------

Limit (project row sleep_current): 20 nA from VDD at every corner, in sleep with IREF off.

In sleep the header cuts VDDA from VDD, and every node behind it falls toward VSS. What is left
from VDD is the header's own off current and the leakage of the switch block's gates, whose
inputs sit at the rails. We budgeted the header at 5 nA, a quarter of the row, because VDDA need
not collapse fully: it settles where the header's leakage meets that of the blocks behind it.

With the header and the switch block's logic PMOS at minimum length, the sleep bench of the sign-off
run drew 1.30, 0.12 and 36.6 nA at typical, slow and fast, and the header alone 20.0 nA at fast
with VDDA at VSS. Both are now 0.5 um long (doc/failures.rst, Sleep current at the fast corner).
Simulated (the sign-off run, extracted leaves; the hold, sleep and function benches shunt every
node by 1 TOhm for the solver's sake, which adds a few tens of pA in sleep):

.. list-table::
   :header-rows: 1

   * - Corner
     - Header alone, VDDA at VSS (switches bench)
     - Whole front end in sleep (sleep bench)
   * - typical
     - 0.041 nA
     - 0.71 nA
   * - slow
     - 0.002 nA
     - 0.15 nA
   * - fast
     - 1.37 nA
     - 9.1 nA
