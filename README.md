# tubcell-readout

tubcell-readout is the potentiostat and transimpedance front end of a wearable amperometric patch,
in IHP SG13G2 (sg13_lv MOS, rhigh and cap_cmim). A control OTA drives the counter electrode (CE)
so that the reference electrode (RE) sits at a set point, and a transimpedance amplifier holds the
working electrode (WE) at VWE and turns its current into a voltage at OUT. Two logic pins hold the
cell and put the front end to sleep: HOLD shorts RE to WE and lets CE float, and SLEEP also cuts
the analog supply. A third, RANGE, selects a second current range of +-3 uA beside the first of
+-300 nA. Both OTAs are compensated through the middle node of a split-length input pair, so that
the supply reaches OUT 60 dB down at 100 Hz with no current at OUT and at nominal matching; with
full-scale current at the slow corner, and on some mismatch samples, the rejection at 100 Hz is
below 60 dB, so the stretch row is missed there. It runs from 1.08 to 1.32 V and 0 to 70 C and draws
3.3 uA at 1.2 V in range 1, 9.5 uA in range 2, and 0.71 nA in sleep at typical and 9.1 nA at fast
(supply and sleep benches of the sign-off run, extracted leaves, see Results).

```
 VDD --[supply_switch]-- VDDA, the supply of bias, ctrl_ota and tia_core
          SLEEP

 IREF <-- [bias] -+- bias_control --> [ctrl_ota]
                  +- bias_tia ------> [tia_core]                  bench cell

 VSET --S6--+                                                CE --Rs--+ RE
 VWE ---S5--+-- PLUS  INP [ctrl_ota] OUT  DRIVE --S2-- CE             |
 RE ----S4--+-- SENSE INN                   |                  Cdl || Rct
            +-------------S3----------------+                         |
 RE ----S1---- WE ----S8---- VWE                                      + WE <-- source
 VWE ------------------------- INP [tia_core] OUT --- OUT             |
 WE -------------------------- INN, SUM <-----------------------------+

 HOLD, SLEEP --> [cell_switch]: S1, S3, S5, S8 closed while held; S2, S4, S6 in run
 RANGE --> [tia_core]: S7 joins Rf2 and Cf2 across Rf and Cf; RANGE --> both OTAs: range sink units
```

## Results

Every leaf is drawn (see Drawn blocks). Every bench of the whole circuit simulates all five,
bias, ctrl_ota, tia_core, cell_switch and supply_switch, from their extracted layouts, capacitance
only; the wires between the leaves are not drawn yet. Every row of the specification is judged
with HOLD, SLEEP and RANGE low; the range-2 rows (see Second current range) with RANGE high. The
source "extracted leaves" below means exactly that mix. The whole-circuit figures are made by
`signoff run signoff/tubcell.toml` (the sign-off run) over the typical (tt, 1.2 V, 27 C), slow
(ss, 1.08 V, 0 C, rhigh and cmim worst case) and fast (ff, 1.32 V, 70 C, best case) corners, with
Rs of 1 and 10 kOhm where the row names it. Each drawn block's own checks come from its own
configuration, `signoff run signoff/NAME.toml` (the NAME run), over the same three corners. The
datasheet, doc/datasheet.rst, gives every row with its source and run, the area, and the corners
not run.

| Figure | Limit | Worst | Corner | Source | Run |
|---|---|---|---|---|---|
| Input-referred current noise, 0.1 to 100 Hz | at most 30 pA | 14.0 pA | fast, Rs 10 kOhm | extracted leaves | sign-off run |
| Nonlinearity, full scale +-300 nA | at most 0.5 % | 0.0035 % | fast | extracted leaves | sign-off run |
| Transimpedance bandwidth | at least 500 Hz | 1153 Hz | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Cell potential error, \|mean\| + 3 sigma, 30 samples | at most 15 mV | 1.42 mV | slow | extracted leaves | sign-off run |
| Supply current at 1.2 V, 27 C | at most 8 uA | 3.27 uA | typical | extracted leaves | sign-off run |
| Control loop phase margin | at least 45 deg | 115.8 deg | fast, Rs 10 kOhm | extracted leaves | sign-off run |
| Control loop unity-gain frequency | at most 5305 Hz | 4236 Hz | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Transimpedance loop phase margin | at least 45 deg | 71.0 deg | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Settling after a 20 mV step, to 3 nA | at most 2 ms | 0.226 ms | fast, Rs 10 kOhm | extracted leaves | sign-off run |
| Whole circuit, cell potential error | at most 15 mV | 0.44 mV | slow | extracted leaves | sign-off run |
| Whole circuit, readout error after calibration | at most 0.5 % | 0.0093 % | slow | extracted leaves | sign-off run |
| 0 dB crossings of the control loop gain, 1 Hz to 1 GHz (project row) | exactly one | one | every corner and Rs | extracted leaves | sign-off run |
| Control loop gain margin (project row) | at least 10 dB | 19.9 dB | fast, Rs 1 kOhm | extracted leaves | sign-off run |
| 0 dB crossings of the transimpedance loop gain (project row) | exactly one | one | every corner and Rs | extracted leaves | sign-off run |
| Transimpedance loop gain margin (project row) | at least 10 dB | 11.6 dB | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Kick ratio, current pulse into WE (project row) | at most 0.1 | 0.0074 | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Kick ratio, set-point step (project row) | at most 0.1 | 0.00052 | fast, Rs 10 kOhm | extracted leaves | sign-off run |
| Supply rejection at 100 Hz, Rs 1 and 10 kOhm, no current at OUT, nominal matching (project row) | at least 60 dB | 60.61 dB | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Mirror ratio error (project row) | at most 30 % | 14.9 % | fast | extracted leaves | sign-off run |
| TIA ratio bench state (project row) | within +-2 % | 0.20 % | slow | extracted leaves | sign-off run |
| Cell current move before the step (project row) | at most 0.3 nA | 0.0083 nA | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Readout error, 10 mismatch samples a corner (project row) | at most 0.5 % | 0.010 % | slow | extracted leaves | sign-off run |
| Set-point ends, +200 mV with +300 nA: cell potential error, \|mean\| + 3 sigma, 30 samples (project row) | at most 15 mV | -60.6 mV, missed | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Set-point ends, -200 mV with -300 nA: cell potential error, \|mean\| + 3 sigma, 30 samples (project row) | at most 15 mV | 62.6 mV, missed | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Set-point ends, whole circuit: cell potential error (project row) | at most 15 mV | 61.8 mV, missed | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Set-point ends, whole circuit: readout error after calibration (project row) | at most 0.5 % | 15.4 %, missed | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Current into WE other than the cell's, S7 included, set points 0 and +-200 mV (project row) | within +-300 pA | 21.2 pA | typical, 0 mV | extracted leaves | sign-off run |
| Potential through power-up held and the release at 0 mV (project row) | at most 20 mV | 5.5 mV | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Cell current within 3 nA after the release at +-200 mV (project row) | at most 2 ms | 0.77 ms | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Overshoot past the set point after the release (project row) | at most 20 mV | 9.0 mV | typical, Rs 10 kOhm | extracted leaves | sign-off run |
| Potential within 2 mV of the set point after the release at full scale, both signs (project row) | at most 2 ms | 0.82 ms | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Excursion beyond 0 mV away from the set point after the release (project row) | at most 20 mV | 0.045 mV | fast, Rs 1 kOhm | extracted leaves | sign-off run |
| Potential through sleep, waking and the release (project row) | at most 20 mV | 7.0 mV | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Supply current in sleep, IREF off (project row) | at most 20 nA | 9.1 nA | fast, Rs 1 kOhm | extracted leaves | sign-off run |
| S2 resistance, 0.35 to 0.75 V (project row) | at most 500 Ohm | 224 Ohm | slow | extracted leaves | sign-off run |
| S1 channel leakage in run, 200 mV across (project row) | within +-10 pA | 0.012 pA | fast | extracted leaves | sign-off run |
| S1 discharge of Cdl to 1 % (project row) | at most 100 us | 6.2 us | slow | extracted leaves | sign-off run |
| Header resistance (project row) | at most 1500 Ohm | 823 Ohm | slow | extracted leaves | sign-off run |
| Header off current (project row) | at most 5 nA | 1.37 nA | fast | extracted leaves | sign-off run |
| Supply current, stretch | at most 4 uA | 3.27 uA | typical | extracted leaves | sign-off run |
| Supply rejection at 100 Hz, stretch | at least 60 dB | 60.61 dB with no current at OUT and at nominal matching; below 60 dB with full-scale current at slow and on some mismatch samples, so missed there | slow | extracted leaves | sign-off run |
| Model noise agreement, 0.1 to 100 Hz | at most 1.5 dB | 0.005 dB | slow | model and extracted leaves | sign-off run |
| Model's control OTA share against its devices' own (project row) | at most 0.2 dB | 0.006 dB | fast, Rs 1 kOhm | model and extracted leaves | sign-off run |
| Model density at 0.1, 1, 10 and 100 Hz (project rows) | at most 0.2 dB | 0.018 dB | slow, 100 Hz, Rs 10 kOhm | model and extracted leaves | sign-off run |
| Model's cell potential error (project row) | at most 15 mV | 0.37 mV | slow, Rs 10 kOhm | model | sign-off run |
| Range 2: input-referred current noise | at most 300 pA | 76.0 pA | fast, Rs 1 kOhm | extracted leaves | sign-off run |
| Range 2: nonlinearity over +-3 uA, source across the cell | at most 0.5 % of 3 uA | 0.111 % | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Range 2: transimpedance bandwidth | at least 500 Hz | 7319 Hz | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Range 2: control loop phase margin at 0 and +-3 uA | at least 45 deg | 116.1 deg | fast, Rs 10 kOhm, -3 uA | extracted leaves | sign-off run |
| Range 2: transimpedance loop phase margin at 0 and +-3 uA | at least 45 deg | 49.9 deg | fast, Rs 1 kOhm, +3 uA | extracted leaves | sign-off run |
| Range 2: 0 dB crossings of either loop | exactly one | one | every corner, Rs and current | extracted leaves | sign-off run |
| Range 2: control loop gain margin | at least 10 dB | 24.1 dB | slow, Rs 1 kOhm, +3 uA | extracted leaves | sign-off run |
| Range 2: transimpedance loop gain margin | at least 10 dB | 11.8 dB | slow, Rs 1 kOhm, -3 uA | extracted leaves | sign-off run |
| Range 2: settling after a 20 mV step, to 30 nA | at most 2 ms | 0.104 ms | fast, Rs 1 kOhm | extracted leaves | sign-off run |
| Range 2: readout error after calibration, % of 3 uA | at most 0.5 % | 0.111 % | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Range 2: supply current at 1.2 V, 27 C | at most 12 uA | 9.52 uA | typical | extracted leaves | sign-off run |
| Range change at +-300 nA: cell potential | within +-20 mV | 16.4 mV | typical, Rs 1 kOhm | extracted leaves | sign-off run |
| Range change at +-300 nA: readout within 1 % of the new full scale | at most 1 ms | 0.635 ms | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Range 2: model noise agreement | at most 0.2 dB | 0.0011 dB | typical, Rs 10 kOhm | model and extracted leaves | sign-off run |
| Range 2: cell potential error, \|mean\| + 3 sigma, 30 samples | at most 15 mV | 1.48 mV | typical | extracted leaves | sign-off run |
| Range 2: whole circuit, cell potential error | at most 15 mV | 1.30 mV | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Range 2: supply rejection at 100 Hz, no current at OUT, nominal matching | at least 60 dB | 64.7 dB | slow | extracted leaves | sign-off run |
| Range 2: kick ratios, current pulse and set-point step | at most 0.1 | 0.00049 | fast, Rs 1 kOhm | extracted leaves | sign-off run |
| Range 2: potential through power-up held and the release at 0 mV | at most 20 mV | 9.5 mV | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Range 2: cell current within 3 nA after the release at +-200 mV | at most 2 ms | 0.434 ms | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Range 2: overshoot past the set point after the release | at most 20 mV | 18.7 mV | fast, Rs 1 kOhm | extracted leaves | sign-off run |
| Range 2: release at +-200 mV with I_WE at +-300 nA, to 2 mV | at most 2 ms | 0.061 ms | slow, Rs 10 kOhm | extracted leaves | sign-off run |
| Range 2: excursion beyond 0 mV after the release | at most 20 mV | 0.15 mV | fast, Rs 1 kOhm | extracted leaves | sign-off run |
| Range 2: potential through sleep, waking and the release | at most 20 mV | 7.7 mV | slow, Rs 1 kOhm | extracted leaves | sign-off run |
| Range 2: supply current in sleep, IREF off | at most 20 nA | 9.3 nA | fast, Rs 1 kOhm | extracted leaves | sign-off run |
| tia_core alone, bandwidth with 1 nF \|\| 1 MOhm at SUM (project row) | at least 500 Hz | 1146 Hz | slow | drawn layout | tia_core run |
| tia_core, centroid distance of its pair and mirror (project row) | at most 0.5 um | 0 um | | drawn layout | tia_core run |
| tia_core DRC (kit's KLayout deck) | zero errors | 0 | | drawn layout | tia_core run |
| tia_core LVS (netgen) | match | 67 devices and 8 ports match | | drawn layout | tia_core run |
| ctrl_ota alone into the bench cell, loop crossover (project row) | at most 5305 Hz | 4411 Hz | slow, Rs 1 kOhm | drawn layout | ctrl_ota run |
| ctrl_ota, centroid distance of its pair and mirror (project row) | at most 0.5 um | 0 um | | drawn layout | ctrl_ota run |
| ctrl_ota DRC (kit's KLayout deck) | zero errors | 0 | | drawn layout | ctrl_ota run |
| ctrl_ota LVS (netgen) | match | 62 devices and 7 ports match | | drawn layout | ctrl_ota run |
| bias, IB_CTRL and IB_TIA against IREF (project row) | at most 5 % | 0.035 % | fast | drawn layout | bias run |
| bias, centroid distance of its mirrors (project row) | at most 0.5 um | 0 um | | drawn layout | bias run |
| bias DRC (kit's KLayout deck) | zero errors | 0 | | drawn layout | bias run |
| bias LVS (netgen) | match | 12 devices and 5 ports match | | drawn layout | bias run |
| cell_switch, S2 from DRIVE to CE, 0.35 to 0.75 V, wiring with its resistance (project row) | at most 250 Ohm | 238 Ohm | slow | drawn layout | cell_switch run |
| cell_switch DRC (kit's KLayout deck) | zero errors | 0 | | drawn layout | cell_switch run |
| cell_switch LVS (netgen) | match | 36 devices and 12 ports match | | drawn layout | cell_switch run |
| supply_switch, drop from VDD to VDDA at 3.3 uA, wiring with its resistance (project row) | 0 to 5 mV | 2.85 mV | slow | drawn layout | supply_switch run |
| supply_switch, drop from VDD to VDDA at 9.5 uA, wiring with its resistance (project row) | 0 to 14 mV | 8.22 mV | slow | drawn layout | supply_switch run |
| supply_switch DRC (kit's KLayout deck) | zero errors | 0 | | drawn layout | supply_switch run |
| supply_switch LVS (netgen) | match | 1 device and 3 ports match | | drawn layout | supply_switch run |

The range-2 and range-change rows are project rows, from the table of rows for range 2 in the
tubcell-readout architecture, section Second current range. The model's rows compare the model (tubcell/model.py), fitted by the model bench from block runs at
the same corner and Rs, with the whole circuit's .noise in the same command; doc/error_budget.rst
gives the figures at each corner. signoff/pending lists every row, cell or fault of the
specification that is not built or not met, each with its reason, and CI prints it after the
sign-off run; it holds the four set-point-ends rows, which typical and fast meet and slow misses
(see Ports), so the sign-off run of tubcell ends in SIGNOFF OPEN. `signoff sim` prints a row as met or missed "on the schematic"
where some leaf runs from its schematic (with --schematic) and names those leaves; with every leaf
extracted it prints the verdict alone and calls the netlists configured.

With HOLD tied low and the sequence ignored, the cell potential still swings by 33.4, 50.6 and
13.8 mV at typical, slow and fast after the supply ramp (function bench of the sign-off run,
powerup_excursion_mv, extracted leaves; 183, 112 and 279 mV with the former direct compensation),
because the two loops wake at different times. Held through the ramp, it stays within 5.5 mV with 100 pF from RE to VSS (hold bench,
above), so the datasheet asks for the sequence below.

## Compensation and supply rejection

Both OTAs are two-stage Miller OTAs with an NMOS input pair and a PMOS common-source output, and
both are compensated indirectly: each pair device is drawn as two series halves on one gate, and
Cc runs from the output to the middle node of the output-side device. A Miller capacitor on the
output device's gate, which must follow VDD to hold the output still, made the input pair supply
jw Cc v_dd, and the rejection was 23 to 29 dB at 100 Hz. The middle node sits behind the upper
half, whose gain holds it nearly still.

| Block | Pair halves | Cc | Output PMOS |
|---|---|---|---|
| ctrl_ota | 24/9 um and 24/9 um, 25 nA tail | 48 pF in six units, to the middle node | 40/0.42 um |
| tia_ota | 40/30 um toward the tail, 40/10 um toward the drain, 300 nA tail | 10 pF in two units to the middle node, and 1 pF in series with 0.5 MOhm from the output to the output PMOS gate | 80/2 um |

Indirect compensation brings two hazards, both in doc/failures.rst with their attempts. In weak
inversion the middle node's conductance equals the pair's, so the control loop gain levels off
near 0 dB above a few kHz instead of falling, and the control OTA's output looks inductive to the
cell, which notches the TIA loop gain with Cdl and can lift it above 0 dB again near 100 kHz. A
phase margin read at the first crossing does not see either, so both loop benches read the loop
gain by double injection up to 1 GHz, count every 0 dB crossing and read the gain margin, and a
kick bench checks that a current pulse into WE and a set-point step die out (windows 0 to 100 us
and 600 to 800 us after each). The review's first trial of the split pairs, replayed on these
benches, fails them with three and five crossings and kick ratios near 1.

The rejection at 100 Hz is 65.2, 60.61 and 68.7 dB at typical, slow and fast, with Rs of 1 and
10 kOhm alike (psrr bench of the sign-off run, extracted leaves). The psrr bench runs with no
current at OUT and at nominal matching, and these figures are for that condition: with full-scale
current at the slow corner, and on some mismatch samples, the rejection at 100 Hz is below 60 dB,
so the stretch row is missed there. It falls with frequency, as the
picture shows, since the remaining paths are capacitive, to 30 to 37 dB at 1 kHz and 16 to 18 dB
at 10 kHz. What is left at slow is the middle node's own motion through the upper half's output
conductance.

![Supply rejection](doc/supply_rejection.png)

The picture is drawn by `make plots` from the psrr bench at the three corners and both Rs.

Each planted fault is a patch in tests/faults/ that its run applies to a copy, where it must turn
a passing row or check into a failing one. Since every leaf is extracted, every circuit fault
patches the schematic and the layout script alike, a slip that LVS still matches, and rebuilds
the layouts (`build = "make layout"`) before its row runs. Each circuit fault failed its row at all
six of its runs in the sign-off run (three corners, two Rs); the layout faults are planted in the
tia_core run, where the trunk fault failed DRC and the pair fault failed its row at all three
corners:

| Fault | Slip | Caught by | Figures |
|---|---|---|---|
| miller_cap_to_ground | ctrl_ota's Cc units returned to VSS instead of the middle node, in the schematic and the layout alike | control_phase_margin | 16.0 to 29.8 deg |
| control_mirror_length | the output side of ctrl_ota's PMOS mirror at 8 um, not 16 um, in the schematic and the layout alike | model_potential | 19.5 to 24.1 mV |
| phase_drive_open_loop | S4 driven on the hold phase, so the control loop is open after the release, in the schematic and the layout alike | hold_powerup | 136 to 432 mV |
| range_switch_inverted | S7's four gates on the inverted RANGE, in the schematic and the layout alike, so range 1 reads through Rf and Rf2 with SUM tied toward VWE | noise | 65.2 to 2626 pA |
| channel_trunks_too_close | tia_core's Metal3 trunks at half pitch | DRC of the tia_core run | 18 Metal3 spacing errors (M3.b) |
| pair_drawn_aabb | tia_core's input pair drawn AABB in both rows, with the devices and their wiring unchanged, so that DRC and LVS see no change | centroid_distance of the tia_core run | 85.3 um |

## Drawn blocks

Every leaf is drawn by a short script in layout/ (`make layout`), which places the kit's PCells and
writes build/gds/NAME.gds. The scripts share a few primitives in layout/draw.py (place a PCell, a
box, a via stack, a row of fingers, Metal1 stubs onto Metal2 buses onto Metal3 trunks). Every port
is a Metal3 trunk that ends on the block's lower edge and is labelled there, so that one VDD and
VSS rail along that edge reaches each block. INN and SUM of tia_core are separate pins side by side,
since loop_tia breaks the loop between them. The sizes are the bounding boxes of the top cells as
the scripts print them, which are each block's area figure in its own run.

| Block | Size | Area | Matching |
|---|---|---|---|
| tia_core | 731.7 x 263.7 um | 0.193 mm2 | input pair in two rows, BAAB under ABBA, each finger a 30 um lower and a 10 um upper half on one gate, dummies on VSS; PMOS mirror ABBABAAB between dummies, the drive beside it in one well; bias units in three rows of 5, 7 and 5 about the diode, the tail and sink units centred on it; range units in three rows; Cf a 4 x 4 and Cf2 a 3 x 4 cmim array |
| ctrl_ota | 246.1 x 306.8 um | 0.076 mm2 | input pair in one row BAAB of split halves, dummies on VSS; PMOS mirror ABBA between dummies, the drive beside it; 15 rows of 11 NMOS units point-symmetric about the tail, the diode's four units around it, the 42 sink units next, the 112 range units outside; Cc as six 73 um units over the column |
| bias | 84.7 x 32.1 um | 0.0027 mm2 | mirror devices and cascodes each two 4 um units, both rows CTRL R TIA TIA R CTRL between dummies, in one well between two ntap strips |
| cell_switch | 61.9 x 163.3 um | 0.010 mm2 | none; S2's halves side by side next to the ports, three Via2 cuts at each of its junctions; S1 with WE on its inner diffusions, S4 with RE on one small diffusion |
| supply_switch | 9.2 x 9.1 um | 0.0001 mm2 | none; the header as two 5 um fingers with VDDA on the inner diffusion |

Nothing in DRC or LVS sees matching: a pair redrawn AABB keeps its topology and passes both. Our
own script, tools/centroids.py, extracts the MOS gates of a built GDS with KLayout, names the nets
by the port labels, finds the input pair (devices gated by INP and INN) and every PMOS mirror
(devices gated by a diode-connected PMOS net, grouped by their diffusion nets), leaves out dummies,
and measures the distance between the gate-area centroids of the groups. It fails unless the GDS
holds as many gates and as much gate area as the run's extracted netlist, and as many matched sets
as the block's row expects. The project row centroid_distance holds it at 0.5 um in the runs of
tia_core, ctrl_ota and bias; each reads 0 um (two sets each). The planted fault pair_drawn_aabb,
tia_core's pair drawn AABB, reads 85.3 um (faults check of the tia_core run); on a patched copy
it passes DRC and LVS (`signoff run signoff/tia_core.toml --only drc,lvs`, outside CI), which is
why the row is needed.

Our own measurement of two kit rules on every drawn block (`make rules`, tools/rules.py) gives the
worst distance from an N+ area outside a well to a substrate tie as 10.45 um (tia_core), 11.45 um
(ctrl_ota) and 10.90 um (cell_switch) against 20 um (LU.b); bias and the header hold PMOS alone
and no N+ area, which the script is told and then holds them to. Every wide-line spacing passes.

Magic's extraction with the kit's technology counts each gate area as poly-to-substrate
capacitance as well, about 40 fF on a 10 x 40 um finger, on top of the model's own gate
capacitance. The wiring figures therefore overstate, INN and INP of tia_core carry about 160 fF
more than drawn, and every row is judged pessimistically.

Not checked on the drawn blocks: the kit's antenna and density rules, which the DRC of the block
runs leaves out (it says so in its notes), and wire resistance in the whole-circuit rows, whose
extraction is capacitance only; the runs of cell_switch and supply_switch extract resistance for
S2's and the header's rows. No own check stands in for the others.

![tia_core layout](doc/tia_core_layout.png)

![ctrl_ota layout](doc/ctrl_ota_layout.png) ![cell_switch layout](doc/cell_switch_layout.png)

![bias layout](doc/bias_layout.png) ![supply_switch layout](doc/supply_switch_layout.png)

The whole-circuit run at the three corners is shown below (doc/function.png, made by
`make plots` from the function bench, extracted leaves). The first two plateaus calibrate the
readout, and the others are judged. HOLD is tied low in this bench, so the power-up excursion shows
in the first half millisecond.

![Function bench](doc/function.png)

## Ports

| Port | Kind | Nominal | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V), 0 V | one supply |
| IREF | bias | 100 nA drawn out of the pin | reference current of the bias mirror |
| VWE | input | 0.55 V | WE bias, TIA non-inverting input; driven from a source of 10 kOhm or less, as in the benches; from a higher source impedance the TIA can oscillate in range 1, because Cf2 returns OUT's current to VWE |
| VSET | input | VWE + set point, set point -200 to +200 mV | potential wanted at RE |
| RE | input | VSET | RE sense: a gate behind S4 in run, joined to WE by S1 while held |
| CE | output | RE + Rs I | counter electrode drive, floating while held |
| WE | input | VWE | TIA summing node, joined to VWE by S8 while held |
| OUT | output | VWE - Rf I_WE | transimpedance output, next stage 5 pF |
| HOLD | logic input | VSS or VDD | high: the cell is held |
| SLEEP | logic input | VSS or VDD | high: the analog supply is cut and the cell is held |
| RANGE | logic input | VSS or VDD | low: range 1, +-300 nA; high: range 2, +-3 uA |

The set point is V(RE) - V(WE). Full scale is +-300 nA of the source on the WE lead, at any set
point. I_WE, the current into WE, is the source plus E/1 MOhm through the cell's Rct at a set point
E, so at +-200 mV a same-sign full-scale source makes I_WE 500 nA. Typical and fast hold the cell
and read its current there. At the slow corner the front end fails beyond a same-sign source of
195 nA at +-200 mV: OUT clips at its rail, so the readout is 1.2 % of full scale off at 200 nA and 15.4 % at
300 nA, and from about 220 nA the potential collapses past 15 mV, to 61.8 mV at 300 nA (ends
bench, extracted leaves; the 300 nA figures from the sign-off run, the others from `signoff sim`
at slow with the source swept). These rows are unmet and listed in signoff/pending; the design
failures note, section Set-point ends with a same-sign full-scale source, gives the cause and the
attempts. Rf is 1 MOhm at typical, and the transimpedance moves by -32 %
(fast) to +33 % (slow) with the rhigh spread and temperature. The gain and offset are calibrated
off chip with two known currents injected into WE while the cell is disconnected.

## Second current range

RANGE high selects a second range of +-3 uA. Rf2 (111 kOhm with S7, rhigh like Rf, so that the two
ranges track over corners) and Cf2 (75 pF) join Rf and Cf through S7, and each OTA switches in
2.8 uA of further sink units, so that the TIA can sink a positive full-scale current and the
control OTA a negative one. With RANGE low, Rf2 hangs on OUT with no current through it and Cf2
loads OUT toward VWE, and every row of the specification holds with the figures above.

| | Range 1, RANGE low | Range 2, RANGE high |
|---|---|---|
| Full scale of I_WE | +-300 nA | +-3 uA |
| Transimpedance, typical (fast to slow) | 1000 kOhm (679 to 1329) | 99.8 kOhm (67.6 to 136.4) |
| Bandwidth, worst | 1153 Hz | 7319 Hz |
| Input-referred noise, 0.1 to 100 Hz, worst | 14.0 pA | 76.0 pA |
| Nonlinearity, worst, % of full scale | 0.0035 % | 0.111 % |
| Supply current at 1.2 V, 27 C | 3.27 uA | 9.52 uA |

The transimpedance is the slope of OUT against I_WE in the linearity bench's records; every other
figure is that of the rows above (sign-off run, extracted leaves). The ratio of the two ranges is
9.75 to 10.04 over the corners, since S7 adds 0.5 kOhm at typical and about 5 kOhm at slow to Rf2;
each range is calibrated on its own.

Design points, each with its attempts in doc/failures.rst:

- S7 sits at the SUM end of Rf2, where both of its sides stay near VWE, so its resistance does not
  follow OUT. It is a T-switch: in range 1 its middle node is held at VWE, so the inner half has no
  voltage across it and leaks nothing through its channel. What reaches SUM is the gate-overlap
  leakage of its inner devices, about 7 pA each at fast and of opposite sign; the leakage bench
  reads the feedback network's current out of SUM, less Rf's own, as part of leakage_we.
- Cf2 moves range 2's feedback zero to 9 kHz, below the TIA loop's crossover; with Cf alone the
  loop had 39 deg of phase margin at fast.
- Cf2's top plates sit on S7's middle node, which is at VWE in range 1, so that closing S7 moves
  no charge into WE. In range 1 Cf2 therefore loads OUT with 75 pF toward VWE through the tie, and
  the VWE pin carries OUT's AC current through it; the benches drive VWE through 10 kOhm.

The range sink units change both output stages, so the rows that they move are held with RANGE
high as well: the potential error with mismatch, the supply rejection, the kicks, and the hold and
sleep modes. The hold and sleep benches keep their range-1 schedule, with the source on the WE
lead. The release overshoot is the thinnest of them, 18.7 mV against 20 mV at fast with Rs of
1 kOhm, where range 1 gives 5.8 mV; its cause in range 2 is not traced yet.

RANGE may be switched in run. The range bench switches it both ways at +300 and -300 nA, with the
source across the cell: the potential moves by at most 16.4 mV (typical, Rs 1 kOhm), always after a
switch into range 2, while OUT travels to its new level and Rf2 carries the difference, and OUT is
within 1 % of the new full scale after at most 0.635 ms (sign-off run, extracted leaves).

![Range change](doc/range_change.png)

The picture is drawn by `make plots` from the range bench at Rs of 10 kOhm (extracted leaves). The
source turns from +300 to -300 nA at 7 ms in range 1, which is a step of the source, not of the
range; the potential is clipped during the supply ramp.

Range 2 is specified on the bench cell, whose double layer is 1 nF. Large electrodes with a double
layer near 100 nF leave the control loop 26 to 27 deg of phase margin in range 2 at Rs of 10 kOhm,
and three 0 dB crossings at other corners and Rs (loop_control with Cdl of 100 nF, scratch copy of
the deck, schematic), so they need a control compensation of their own, which is not built.

## Hold and sleep

HOLD and SLEEP are logic inputs on VDD. The switch block (cells/cell_switch.spice) runs from VDD, not
from VDDA, so it holds the cell through the supply ramp and through sleep. Every switch is a
transmission gate, and a two-phase drive of CMOS gates makes sure that the run switches open
before the hold switches close, and the other way round.

| Switch | Between | Closed | Purpose |
|---|---|---|---|
| S1 | RE and WE | held | the cell's potential is zero |
| S2 | ctrl_ota's output (DRIVE) and CE | run | CE floats while held, so no current enters the cell |
| S3 | DRIVE and ctrl_ota's INN (SENSE) | held | ctrl_ota is a follower and sits where it must at the release |
| S4 | RE and SENSE | run | the RE sense |
| S5, S6 | ctrl_ota's INP (PLUS) to VWE (S5) or VSET (S6) | held, run | CE starts where the held cell is, and the release acts as a set-point step |
| S8 | WE and VWE | held | the held cell's common mode stays at VWE in sleep and at the wake |

SLEEP also turns off a PMOS header (cells/supply_switch.spice) from VDD to VDDA, the supply of the
bias block and both OTAs. The SoC should use this sequence:

1. Power up with HOLD high, wait 2 ms for both loops to settle, then drop HOLD.
2. To sleep, raise HOLD, then SLEEP, and turn IREF off.
3. To wake, turn IREF on and drop SLEEP, wait 2 ms, then drop HOLD.

SLEEP holds the cell only while it is high. Dropping SLEEP with HOLD already low puts the cell into
run while VDDA and the loops restart, which gives the power-up excursion above.

The held cell floats at CE, so its common mode needs a node of its own: S8 ties WE to VWE while
held. Without S8 the held cell sank with OUT toward VSS in sleep, and at the wake the TIA's output
edge, coupled into WE through Cf (100 pF from OUT to WE), threw the whole cell up toward VDD. The
electrolyte couples to the body and the patch ground, so the hold and sleep benches carry 100 pF
from RE to VSS, and a fast move of the cell's common mode divides between Cdl and that capacitance
and appears across the held cell. With the landed switch block this put 26.1 mV across the held
cell at the fast corner, against 20 mV (sleep bench, `signoff sim` at fast, with tia_core alone extracted, before S8). S8 holds the level, and S1, widened to 32 um, keeps RE with
WE while the common mode still moves: S8 joins WE to the VWE pin, which the bench drives through
10 kOhm, so Cf's charge at a wake moves both, and during the supply ramp the switches have little
gate drive. The benches print the largest |V(WE) - VWE| beside the potential (we_deviation_mv):
87 to 203 mV in the sleep bench over the three corners, with the potential within 7.0 mV (sign-off
run, extracted leaves). The hold bench's figure covers its whole record, 182 to 506 mV, and comes
after the releases at +-200 mV, where Cdl's charge arrives faster than the TIA's output can follow;
while held it is 78 to 189 mV (records of the same runs). doc/failures.rst gives the attempts.

The hold bench releases at 0, +200 and -200 mV with the source at 0, then twice at full scale:
-200 mV with I_WE at -300 nA and +200 mV with I_WE at +300 nA. The sleep bench runs the sequence
twice, from power-up and from run, at 0 mV. Their figures are in the results table.

At full scale the TIA's output reaches its rail, and the release is limited by the current that
the TIA passes through Rf, not by the control loop. The measurement estimates it as an exponential:
with OUT at its rail the TIA supplies I_max, the largest |OUT - VWE| over Rf, of which the source
takes 100 nA, and the rest charges Cdl while E/Rct rises, so the potential approaches
Rct (I_max - 100 nA) with the time constant Rct Cdl = 1 ms. Rf is read at the settled end of the
run. The hold bench at Rs of 10 kOhm gives (sign-off run, extracted leaves, release_full_scale_*_ms
and release_estimate_*_ms):

| Corner | Release, -200 mV | Estimate, -200 mV | Release, +200 mV | Estimate, +200 mV |
|---|---|---|---|---|
| typical | 0.356 ms | 0.450 ms | 0.472 ms | 0.619 ms |
| slow | 0.824 ms | 1.108 ms | 0.789 ms | 1.061 ms |
| fast | 0.215 ms | 0.221 ms | 0.307 ms | 0.361 ms |

The release beats the estimate at every corner and sign. The estimate leaves out Cf, which passes
the charge of OUT's own swing to its rail (41 to 69 pC on the nominal 100 pF, against
Cdl |E| = 200 pC) and so speeds the arrival. Two effects that it also leaves out slow the arrival:
while the output is at its rail the TIA no longer holds WE, which sags by 21 to 184 mV, and OUT
needs 49 to 127 us to come within 10 % of its rail, where the estimate puts it from the release
(records of the hold bench at Rs of 10 kOhm, sign-off run, extracted leaves).

![Hold bench](doc/hold.png)

The picture is drawn by `make plots` from the hold bench at Rs of 10 kOhm (extracted leaves). The
cell current spikes at the edges of HOLD, as the switches' gate charge and Cdl's charge through
S1 pass, and is clipped in the plot.

## Use

Tools this project needs on the machine: ngspice, KLayout, Magic and netgen (for the drawn blocks'
DRC, LVS and extraction), the IHP SG13G2 kit under `$PDK_ROOT` with its KLayout PCells, Python 3
with the packages in requirements.txt (klayout among them, for the layout script and the rule
measurement), and `signoff`, the sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that what failed is on the
pending list.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages and draws every block (`make layout`), then runs every bench on the whole circuit at the typical corner and prints its figures |
| `make test` | installs the Python packages and runs the tests (pytest) alone |
| `make layout` | draws every block into build/gds/ |
| `make rules` | our own measurement of LU.b and the wide-line spacing rules on every drawn block |
| `make check` | runs the tests (pytest), `make rules`, then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make gmid` | remakes doc/gmid.rst, the gm/ID and flicker-noise tables of the kit's devices |
| `make noise-breakdown` | prints the input-referred noise by device group at the fast corner, on the schematic |
| `make plots` | remakes the datasheet's plots (doc/*.png: function, noise density, transimpedance, step response, linearity residual, hold and release, supply rejection, range change, a ten-minute record) from bench runs at the three corners, and doc/NAME_layout.png of every drawn block |
| `make chrono` | fits the model at the three corners (model bench) and makes a ten-minute chronoamperometry record at each, printing how long each took and its figures (doc/chrono.rst) |
| `make datasheet` | writes doc/datasheet_figures.rst, the datasheet's table, from the reports of the last whole sign-off run in build/signoff/ |
| `make crossings` | runs the bias, loop, kick and hold benches at the crossings of the specification's ranges, the loop benches in both current ranges (doc/crossings.rst), outside CI |

Every goal that draws or simulates stops at once with a one-line message when `PDK_ROOT` is unset
or holds no ihp-sg13g2 folder. CI (.ci/run) installs what is missing and runs `make check`.

## Contents

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: bias, ctrl_ota, tia_ota, tia_feedback, tia_core, cell_switch, supply_switch, and the top level tubcell |
| benches/ | ngspice decks, one per figure group, and the bench cell |
| tubcell/ | measurement code for the benches' post scripts (nonlinearity, settling, readout, range change, hold and sleep in modes.py, loop gain and kick in stability.py), the model of the front end (model.py), its bench (model_bench.py, characterise.py) and its records (chrono.py) |
| layout/ | one klayout.db script a block, and their shared primitives (draw.py) |
| tests/ | pytest tests of the measurement code, the model, its bench and records, the datasheet table, the rule and centroid measurements, and planted faults in tests/faults/ |
| tools/ | gm/ID sweep, noise breakdown, plots, the records, the datasheet table, and the rule and centroid measurements |
| signoff/ | sign-off configurations of the whole circuit (tubcell) and of each drawn block, the locked limits, and the pending list |
| crossings/ | the configuration of the crossings run, kept out of signoff/ so that CI does not run it |
| doc/ | datasheet, error budget, design review, design failures, crossings, records, gm/ID tables, plots |
