Design review
=============

The plan was reviewed once before design work by reviewers who had no part in it and were given
only the requirements and the plan. A second reading of the plan added one case (S1). The plan of
the drawn core and the model was reviewed the same way before the layout and the model were built
(L1 to L5), and the plan of the hold and sleep modes and of the whole drawn macro before either was
built (M1 to M6), and the
plan of the supply rejection and of the second current range before either was built (P1 to P7,
of which P5 to P7 are lesser remarks). Each case
below held for the plan, and the plan, the benches or the layout now carry its fix, except R4,
whose rows are missed at the slow corner and stand as pending. No limit was eased. The figures in the failing cases are hand calculations on the plan, except those that a
case names as simulated: R1's diode voltage comes from an ngspice sweep of the kit's device, L5's
noise shares from the whole circuit's .noise, M4's excursion from the function bench, M6's
overshoot from a scratch deck with ideal switches, P1's and P2's figures from scratch copies of
the landed cells with the pairs split, and P3's and P4's from scratch decks of the kit's devices and
of the loop bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fast corner: a local NMOS bias diode sized like its copies sits at Vgs = Vds = 9 mV (kit
       sweep in ngspice), out of
       saturation, so tails and sinks run 2 to 4 times their drawn ratio and the control loop's
       crossover passes 5305 Hz.
     - serious
     - Each local diode is long and narrow (Vgs of at least 4 Ut at the fast corner) and its copies
       are repeated units of it.
     - bias bench (every mirror ratio at every corner, project row ``bias_ratio``);
       control_unity_gain at the fast corner
   * - R2
     - Fast corner, both Rs: Rf is 0.68 MOhm, so the TIA OTA's noise weight is 2.5 uS and the
       plan's 10 uV budget summed to 29 to 32 pA against 30 pA.
     - serious
     - Noise budgeted at the fast corner: TIA OTA 8 uV rms, control OTA 11 uV rms, bench Rct noise
       counted, 24 pA in all; larger input pair and mirror areas.
     - noise row at every corner and both Rs; noise breakdown in the error budget
   * - R3
     - function_readout: a TIA offset reads as Vos/Rf (1.48 nA per mV at fast), and the rhigh
       spread (-32 % to +33 %) read with the nominal 1 MOhm is a 32 % error.
     - serious
     - A readout line in the error budget; the function bench calibrates gain and offset from two
       plateaus at a 0 mV set point in the same run and reads each judged plateau against the
       WE-lead current of a 0 V probe.
     - function_readout at every corner; error budget, gain and readout lines
   * - R4
     - +-200 mV with a same-sign 300 nA source gives I_WE of 500 nA; OUT would need -0.11 or
       1.21 V at slow.
     - serious
     - None within a fixed VWE and this control OTA; missed at slow and listed as pending.
     - ends and ends_offset rows
   * - R5
     - Above the control loop's crossover RE is no longer held, so the TIA's loop gain levels off
       and crosses unity at 30 to 50 kHz, where a slow mirror pole of a large PMOS load would sit.
     - minor
     - TIA mirror and output poles at least three times the crossover measured with the control
       loop closed.
     - tia_phase_margin at every corner and both Rs; loop_tia prints its crossover
   * - S1
     - A part with +4 mV of potential error, calibrated against the commanded source currents at
       0 mV, reads every later plateau 4 nA low (1.3 % of full scale), because the WE lead also
       carries 4 mV / Rct. The function bench has no mismatch, so it would not show this.
     - serious
     - The function bench calibrates against the WE-lead current that its probe measures. The
       datasheet tells the user to inject the calibration currents into WE with the cell
       disconnected, so that the lead carries exactly the injected current.
     - function_readout (calibration in tubcell.measure, tested with a potential error present)
   * - L1
     - With tia_core simulated from its flat extracted netlist, whose devices are renumbered, the
       bias bench's probes of the TIA's tail units by name void every run and fail the met
       bias_ratio row, and the noise breakdown's TIA groups match nothing and read 0 pA.
     - serious
     - The bias bench takes the TIA's tail and sink ratios from pin currents alone. The noise
       breakdown runs on the schematic, says so, and fails on an empty group.
     - bias_ratio and bias_tia_state at every corner on the extracted leaves (the sign-off run of
       the whole circuit); ``make noise-breakdown``
   * - L2
     - The cmim PCell has its bottom plate on Metal5 and its top plate on TopMetal1, so no wire on
       Metal1 to Metal3 reaches SUM, OUT or the first-stage output, and sixteen 65.7 um Metal5
       plates side by side fall under the 0.6 um wide-line spacing.
     - serious
     - Via stacks up to TopMetal1. Cf's top plates are joined by one TopMetal1 sheet (SUM) and its
       bottom plates abut and merge on Metal5 (OUT). Cc's top plate reaches the first-stage
       output through a via stack.
     - DRC and LVS of tia_core (the sign-off run of tia_core); ``tools/rules.py`` on the drawn
       core (Metal5 wide-line spacing)
   * - L3
     - The extracted tia_core has no tia_ota inside, so a model run that instantiates tia_ota
       fails, and one that includes the schematic tia_ota compares a schematic OTA with an
       extracted whole circuit.
     - serious
     - The model bench measures the TIA's input noise on tia_core through its pins: INN joined to
       SUM, a follower through Rf || Cf, with Rf's own 4kT Re(Z) taken out using the
       transimpedance of the same run. The bench fails if the netlist holds no tia_core.
     - model_noise_agreement at every corner (the sign-off run of the whole circuit)
   * - L4
     - Once drawn, tia_core is simulated from its layout, so a fault planted in a tia_core file
       moves no model figure; it crashes or is caught by LVS, the wrong reason.
     - serious
     - The model's fault goes into ctrl_ota, which was still a schematic then: the output side of
       its PMOS mirror drawn at 8 um, not 16 um. It moved the model's potential error to 19.5 to
       23.9 mV. Since ctrl_ota is drawn, the patch changes its layout script as well (M1).
     - fault control_mirror_length, caught by the project row model_potential (15 mV, the
       specification's limit)
   * - L5
     - At the fast corner the TIA gives 11.8 pA and the control OTA 7.7 pA of 14.3 pA (whole-circuit
       .noise). A model
       that drops the control term entirely gives 12.0 pA, -1.5 dB, and passes the 1.5 dB row.
     - serious
     - The model bench also sets the model's control OTA share against the transistors' own
       contributions of the xcontrol devices in the same .noise run, and the model's density
       against the transistors' at 0.1, 1, 10 and 100 Hz.
     - project rows model_control_share and model_density_0_1hz, _1hz, _10hz and _100hz, each at
       most 0.2 dB, at every corner and Rs of 1 and 10 kOhm
   * - M1
     - Once ctrl_ota is drawn and its layout key lands, every row simulates its extraction, so the
       two circuit faults that patch cells/ctrl_ota.spice move no figure, and the bias bench's
       probe of the tail device finds nothing in the renumbered extraction.
     - serious
     - Each fault patch changes the schematic and the layout script alike, a slip made in the
       design that LVS still matches, and the fault rebuilds the layout before its row runs. The
       bias bench reads ctrl_ota's tail through the supply pin of a second ctrl_ota whose output is
       held at VDDA, so that its drive carries nothing, and the sink from the first one's supply
       less that tail and its CE current, all through pins, as it does for the TIA.
     - faults miller_cap_to_ground (spec:control_phase_margin) and control_mirror_length
       (spec:model_potential) on the extracted ctrl_ota; project row bias_ratio
   * - M2
     - The benches that open the top level (loop_control, loop_tia, leakage, bias) build the circuit
       from bias, ctrl_ota and tia_core by hand, so S2 inside the control loop, S4, S1's leakage and
       the header never reach the phase-margin, leakage and ratio rows, and the leakage row reads
       only the TIA's gate current at a 0 mV set point, where S1 has nothing across it.
     - serious
     - Those benches include cell_switch and supply_switch with HOLD and SLEEP low. The control loop
       is broken between SENSE and ctrl_ota's INN, so that S2 and S4 sit inside it. The leakage
       bench measures the current into WE from the TIA's INN and from S1 at set points of 0 and
       +-200 mV.
     - control_phase_margin, control_unity_gain and tia_phase_margin at every corner and both Rs;
       leakage_we at three set points; bias_ratio; project row drive_switch_resistance (S2 at most
       500 Ohm) and hold_switch_off (S1's channel at most 10 pA)
   * - M3
     - At the release to -200 mV at the slow corner, Cdl's 200 pC must pass through Rf with OUT at
       its rail, about 0.32 uA; with I_WE already at -300 nA the potential would need about 2.4 ms,
       against a 2 ms release row.
     - serious
     - The settling and overshoot rows run with the bench source at 0. The hold bench also
       releases at -200 mV with I_WE at -300 nA and at +200 mV with I_WE at +300 nA, and prints each
       release time beside an exponential estimate with OUT at its rail (see the README's Hold and
       sleep). The simulated release takes at most 0.82 ms (hold bench at slow, sign-off run, extracted leaves).
     - project rows release_settling and release_overshoot, and release_full_scale on the worse
       sign of the full-scale release (at most 2 ms), at every corner and both Rs
   * - M4
     - The SoC raises SLEEP with HOLD low and later drops it: the cell goes straight into run while
       VDDA and IREF restart, which is the power-up excursion of 113 to 278 mV (function bench).
     - serious
     - SLEEP holds the cell by itself while high, and the datasheet gives the sequence: HOLD high,
       SLEEP high, IREF off; IREF on, SLEEP low, 2 ms, HOLD low. The sleep bench runs it twice,
       from power-up and from run.
     - project rows sleep_potential at every corner and both Rs, and sleep_current at typical
   * - M5
     - The bias block's mirror devices and cascodes were single 8 um fingers; in one row the copies'
       centroids sit a finger pitch, about 9 um, from the reference's, against 0.5 um.
     - serious
     - Each device and each cascode is two 4 um units, placed CTRL R TIA TIA R CTRL with dummies
       at the ends. Nothing in DRC or LVS sees matching, so a script of ours measures the distance
       between the gate centroids of the halves of every input pair and PMOS mirror on the built
       GDS, held to the extracted netlist.
     - project row centroid_distance (at most 0.5 um) in the configurations of bias, ctrl_ota and
       tia_core; fault pair_drawn_aabb (tia_core's pair drawn AABB)
   * - M6
     - In a scratch deck with ideal switches around the blocks, a release at -200 mV with ctrl_ota
       following VSET while held reaches -252 mV at the fast corner, because S2 puts the whole step on CE at once and
       Rs Cdl (10 us) is far faster than the loop.
     - serious
     - S5 and S6 switch ctrl_ota's INP to VWE while held and to VSET in run, so that CE starts where
       the held cell is and the release behaves as a set-point step.
     - project row release_overshoot (at most 20 mV) at every corner and both Rs
   * - P1
     - Both input pairs split in equal halves, Cc moved to the middle nodes, currents and Cc
       unchanged, slow, Rs 10 kOhm: the TIA loop gain crosses 0 dB three times and a 10 nA, 1 us
       kick into WE rings at 182 mV peak to peak, while loop_tia, reading the first crossing only,
       prints 75 deg.
     - serious
     - Before any compensation changed, loop_control and loop_tia read the loop gain by double
       injection up to 1 GHz, where it must stay below -20 dB, count every 0 dB crossing and read
       the gain margin, and a kick bench checks that a current pulse into WE and a set-point step
       die out. Replayed on the new benches (scratch copy, slow, schematic), the review's circuit
       fails them: three and five crossings, -3.7 dB of gain margin, kick ratios of 1.24 to 1.27
       (TIA) and 0.92 to 0.99 (control). The TIA's Cc was then sized afresh for its middle node.
     - project rows control_crossings, tia_crossings, control_gain_margin, tia_gain_margin,
       tia_kick and control_kick at every corner and both Rs
   * - P2
     - With ctrl_ota split alone, the control loop's crossover is 6.0 kHz at slow against the
       locked 5305 Hz; with both split it is 6.9 kHz, and the rejection at 100 Hz is 50.4 to
       55.8 dB on the oscillating circuit of P1, so 60 dB was unproven.
     - serious
     - ctrl_ota was sized again: Cc of 48 pF in six units on the middle node, longer pair halves
       and a smaller output PMOS. The attempts and their figures are in the design failures,
       under Indirect compensation of the control OTA and Both OTAs split.
     - control_unity_gain at every corner and both Rs; project row supply_rejection (60 dB at
       100 Hz, both Rs) beside the stretch row
   * - P3
     - A transmission gate sized like S2 (180 um) for S7, off, with F2 behind 111 kOhm to SUM at
       0.55 V, leaks 475 pA into SUM over OUT from 0.25 to 0.95 V at the fast corner and 2.4 nA at
       0.15 V, against 10 pA, and the leakage bench reads only the TIA's INN gate and the switch
       block's WE pin, so the current would go unseen.
     - serious
     - S7 moved to the SUM end of Rf2 as a T-switch whose middle node is held at VWE in range 1 (the
       design failures, under S7 at the OUT end of Rf2, give the figures of a 4 um gate at the OUT
       end). The leakage bench adds the current that the feedback network draws out of SUM other
       than Rf's own, read against a copy of Rf at the same node voltages.
     - project row leakage_we (RANGE low, set points 0 and +-200 mV, every corner), now with S7;
       range2_nonlinearity at every corner and both Rs
   * - P4
     - With a 100 nF double layer the control loop has 16 to 19 deg of phase margin at every
       corner and both Rs, because the cell pole falls to 159 Hz. Replayed on the built circuit
       (loop_control with Cdl of 100 nF, scratch copy of the deck, schematic): 26.0 to 27.2 deg in
       range 2 at Rs of 10 kOhm, and three 0 dB crossings at several other corners and Rs.
     - serious
     - Range 2 is specified on the bench cell (Cdl 1 nF), and the datasheet says so; a control
       compensation for large double layers is later work.
     - the datasheet's operating range; no row, since no bench cell of 100 nF is specified
   * - P5
     - The plan gave ctrl_ota's pair as 40 um long; it is 6 um long, and its split halves carry
       12.5 nA each.
     - lesser
     - The control OTA was sized again for the split (24/9 um halves, 25 nA tail); cells/ctrl_ota.spice
       gives each size with its reason.
     - control rows at every corner and both Rs
   * - P6
     - tia_core runs on VDDA and has no VDD pin, so S7's drive cannot sit in the VDD domain.
     - lesser
     - S7's drive sits in tia_feedback on tia_core's own supply, and tia_core gains the RANGE pin
       only; S7 matters only while the TIA runs.
     - tia_core's LVS (8 ports); sleep_current at every corner
   * - P7
     - The range-1 bench source sits on the WE lead, so CE never carries it, and range-2 rows
       written the same way would not exercise the control OTA's sink.
     - lesser
     - In range 2 the benches put the source across the cell, from RE to WE, so that CE carries the
       full 3 uA and both output stages work at both signs.
     - range2 loop rows at 0 and +-3 uA; range2_nonlinearity over +-3 uA
