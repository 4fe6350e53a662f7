Datasheet
=========

tubcell-readout is the potentiostat and transimpedance front end of an amperometric cell, in IHP
SG13G2 with sg13_lv MOS, rhigh and cap_cmim only. The control OTA (ctrl_ota) drives the counter
electrode (CE) so that the reference electrode (RE) sits at the set point VSET. The transimpedance
amplifier (tia_core) holds the working electrode (WE) at VWE and turns the WE current into a
voltage at OUT through Rf, a 1 MOhm rhigh resistor, with Cf (cap_cmim) across it. A cascoded bias
mirror (bias) feeds both OTAs from a reference current drawn out of IREF. A switch block
(cell_switch) holds the cell at zero potential while HOLD or SLEEP is high, and a PMOS header
(supply_switch) cuts the supply of the bias block and both OTAs, VDDA, while SLEEP is high.

The current read at OUT is (VWE - OUT)/Rf. Rf follows the sheet resistance and temperature
coefficient of rhigh over the corners, so the gain and offset are calibrated off chip with two known
currents at a 0 mV set point, each measured in the WE lead.

Ports
-----

The top level is the subcircuit tubcell, with its ports in this order.

.. list-table::
   :header-rows: 1
   :widths: 12 10 30 48

   * - Port
     - Kind
     - Nominal
     - Function
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V), 0 V
     - one supply
   * - IREF
     - bias
     - 100 nA drawn out of the pin
     - reference current of the bias mirror
   * - VWE
     - input
     - 0.55 V, fixed
     - WE bias, the TIA's non-inverting input; driven from a source of 10 kOhm or less, as in
       the benches; from a higher source impedance the TIA can oscillate in range 1, because Cf2
       returns OUT's current to VWE
   * - VSET
     - input
     - VWE + set point, set point -200 to +200 mV
     - potential wanted at RE
   * - RE
     - input
     - VSET
     - RE sense: a gate behind S4 in run, joined to WE by S1 while held
   * - CE
     - output
     - about RE + Rs I
     - counter electrode drive, floating while held
   * - WE
     - input
     - VWE
     - the TIA's summing node, joined to VWE by S8 while held
   * - OUT
     - output
     - VWE - Rf I_WE
     - transimpedance output, next stage 5 pF
   * - HOLD
     - logic input
     - VSS or VDD
     - high: the cell is held
   * - SLEEP
     - logic input
     - VSS or VDD
     - high: VDDA is cut and the cell is held, whatever HOLD is
   * - RANGE
     - logic input
     - VSS or VDD
     - low: range 1, +-300 nA through Rf; high: range 2, +-3 uA through Rf || (Rf2 + S7)

The set point is V(RE) - V(WE). I_WE is the current into WE from the cell and any source on the
WE lead together.

.. list-table::
   :header-rows: 1
   :widths: 12 34 54

   * - Block
     - Ports
     - Contents
   * - bias
     - VDD VSS IREF IB_CTRL IB_TIA
     - PMOS diode for IREF, cascoded PMOS mirror outputs that feed currents to the OTAs
   * - ctrl_ota
     - VDD VSS INP INN OUT IBIAS RANGE
     - two-stage OTA: split-length NMOS pair, PMOS mirror, PMOS common source, NMOS sink with
       range sink units behind a switch on RANGE, Cc from the output to the pair's middle node
       (six units), local NMOS diode for IBIAS
   * - tia_core
     - VDD VSS INP INN SUM OUT IBIAS RANGE
     - TIA OTA of the same topology with a split-length input pair, Cc on the pair's middle
       node and a small Cc2 with a nulling resistor on the first stage's output, range sink
       units; Rf from OUT to SUM with Cf across it, and Rf2 and Cf2 joined to SUM by S7 in
       range 2, with S7's drive on VDDA; drawn as one layout
   * - cell_switch
     - VDD VSS HOLD SLEEP VSET VWE RE WE CE DRIVE SENSE PLUS
     - six transmission gates and their two-phase, non-overlapping drive of CMOS gates, on VDD
   * - supply_switch
     - VDD SLEEP VDDA
     - PMOS header from VDD to VDDA

In the top level, INN and SUM of tia_core are joined at WE. DRIVE, SENSE and PLUS are ctrl_ota's
OUT, INN and INP, which reach CE, RE and VSET through the switch block. The bias block and both
OTAs run from VDDA. RANGE reaches tia_core and ctrl_ota directly.

Operating range
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Quantity
     - Range
   * - Supply
     - 1.08 to 1.32 V, 1.2 V nominal
   * - Temperature
     - 0 to 70 C
   * - Reference current
     - 100 nA out of IREF
   * - Full scale
     - -300 to +300 nA from a source on the WE lead in range 1, at any set point (at slow, see
       below), -3 to +3 uA in range 2
   * - Set point
     - -200 to +200 mV
   * - Cell
     - Rs from 1 to 10 kOhm between CE and RE, 1 nF of double-layer capacitance in parallel with
       1 MOhm between RE and WE, in both ranges
   * - Load at OUT
     - 5 pF
   * - HOLD, SLEEP, RANGE
     - logic levels of VDD, each driven through up to 1 kOhm with edges of 100 ns or faster

At a set point E the cell's 1 MOhm carries E/1 MOhm besides the source, so at +-200 mV a
same-sign full-scale source makes I_WE 500 nA. Typical and fast hold the cell and read its current
there. At the slow corner a same-sign source of more than 195 nA at +-200 mV fails: OUT clips at its
rail, so the readout is 1.2 % of full scale off at 200 nA and 15.4 % at 300 nA, and from about
220 nA the potential collapses past 15 mV, to 61.8 mV at 300 nA (ends bench, extracted leaves; the
300 nA figures from the sign-off run, the others from signoff sim at slow with the source swept).
These four rows are missed and stand in signoff/pending.

In range 2 the benches place the source across the cell, from RE to WE, so that CE carries it and
both output stages sink and source the full 3 uA. Range 2 is specified on the cell above only: with
a double layer of 100 nF the control loop keeps 26 to 27 deg of phase margin in range 2 at Rs of
10 kOhm (loop_control with Cdl of 100 nF, scratch copy of the deck, schematic), so larger
electrodes need a control compensation of their own, which is not built.

Compensation and supply rejection
---------------------------------

Both OTAs are two-stage OTAs with an NMOS input pair and a PMOS common-source output, compensated
indirectly: each pair device is two series halves on one gate, and Cc runs from the output to the
middle node of the output-side device, which the upper half holds nearly still, instead of to the
output device's gate, which follows VDD. The control OTA's pair halves are 24/9 um, its Cc 48 pF
in six units, and its output PMOS 40/0.42 um; the TIA's halves are 40/30 um toward the tail and
40/10 um toward the drain, with 10 pF on the middle node and 1 pF in series with 0.5 MOhm from the
output to the output PMOS gate.

.. list-table::
   :header-rows: 1

   * - Figure (sign-off run, extracted leaves, Rs 1 and 10 kOhm)
     - typical
     - slow
     - fast
   * - supply rejection at 100 Hz, no current at OUT, nominal matching
     - 65.2 dB
     - 60.61 dB
     - 68.7 dB
   * - supply rejection at 1 kHz, no current at OUT, nominal matching
     - 33.0 to 33.1 dB
     - 30.4 to 30.5 dB
     - 36.4 to 36.5 dB
   * - supply rejection at 10 kHz, no current at OUT, nominal matching
     - 16.7 to 17.9 dB
     - 16.5 to 17.9 dB
     - 16.7 to 18.1 dB
   * - control loop crossover, phase margin, gain margin
     - 3461 to 4125 Hz, 117.8 deg, 22.8 dB
     - 3516 to 4236 Hz, 118.7 deg, 28.1 dB
     - 3336 to 3954 Hz, 115.8 deg, 19.9 dB
   * - TIA loop crossover, phase margin, gain margin
     - 12.1 to 12.2 kHz, 81.6 deg, 16.1 dB
     - 10.3 kHz, 71.0 deg, 11.6 dB
     - 9.8 to 9.9 kHz, 76.7 deg, 15.8 dB
   * - 0 dB crossings of each loop gain, 1 Hz to 1 GHz
     - one
     - one
     - one
   * - kick ratio, TIA and control
     - 0.0011 and 0.00038
     - 0.0074 and 0.00032
     - 0.00038 and 0.00052

The phase and gain margins are the least over both Rs. Each loop bench reads the loop gain by
Middlebrook's double injection from 1 Hz to 1 GHz, where it must end below -20 dB, counts every
0 dB crossing and takes the least phase margin and the highest crossover over them, and reads the
gain margin where the loop gain crosses the negative real axis above its crossover. The kick bench
puts 0.2 pC into WE and then steps the set point by 1 mV, and divides the peak-to-peak of OUT, and
then of RE, 600 to 800 us after each over that in the first 100 us. Indirect compensation in weak
inversion makes the control loop gain level off near 0 dB above a few kHz and the control OTA's
output look inductive to the cell, so the margins of the control crossover (4236 Hz against
5305 Hz), of the TIA's gain margin (11.6 dB against 10 dB) and of the rejection (60.61 dB against
60 dB) are small; the design failures give the trade. The range-1 rejection rows are met with no current
at OUT and at nominal matching, as the psrr bench runs; with full-scale current at the slow corner,
and on some mismatch samples, the rejection at 100 Hz is below 60 dB, so the stretch row is missed
there. In range 1, Cf2 of the second range loads OUT
with 75 pF toward VWE (Second current range, below); against the sign-off run before it was built,
the TIA loop's crossover rose from about 7 kHz to 10 to 12 kHz, and the control loop's least gain
margin fell from 26.2 to 19.9 dB, with every row still met.

Second current range
--------------------

RANGE high joins Rf2 (110.5 kOhm of rhigh, 111 kOhm with S7 at typical) and Cf2 (75 pF) across Rf
and Cf through S7, and switches 2.8 uA of further sink units into each OTA. With RANGE low, Rf2
carries no current and Cf2 loads OUT toward VWE. The benches of range 2 place the source across the cell, from RE to WE, so that
both output stages sink and source the full current, and the loop rows hold at 0 and +-3 uA.

.. list-table::
   :header-rows: 1

   * - Range 2 (sign-off run, extracted leaves, Rs 1 and 10 kOhm)
     - typical
     - slow
     - fast
   * - transimpedance (slope of OUT against I_WE)
     - 99.8 kOhm
     - 136.4 kOhm
     - 67.6 kOhm
   * - input-referred noise, 0.1 to 100 Hz
     - 51.5 pA
     - 38.9 pA
     - 76.0 pA
   * - nonlinearity over +-3 uA, % of 3 uA
     - 0.029 %
     - 0.111 %
     - 0.035 %
   * - bandwidth
     - 9.8 to 11.5 kHz
     - 7.3 to 7.9 kHz
     - 12.9 to 16.1 kHz
   * - settling after a 20 mV step, to 30 nA
     - 0.097 ms
     - 0.097 ms
     - 0.104 ms
   * - readout error after calibration, % of 3 uA
     - 0.031 %
     - 0.111 %
     - 0.037 %
   * - control loop, least phase margin and gain margin, at 0 and +-3 uA
     - 117.0 deg, 25.1 dB
     - 118.3 deg, 24.1 dB
     - 116.1 deg, 25.7 dB
   * - TIA loop, least phase margin and gain margin, at 0 and +-3 uA
     - 60.3 deg, 12.5 dB
     - 67.0 deg, 11.8 dB
     - 49.9 deg, 14.3 dB
   * - 0 dB crossings of each loop gain
     - one
     - one
     - one
   * - potential at a range change, +-300 nA
     - 16.4 mV
     - 15.6 mV
     - 16.1 mV
   * - readout within 1 % of the new full scale after a range change
     - 0.412 ms
     - 0.635 ms
     - 0.212 ms
   * - model noise agreement
     - 0.0011 dB
     - 0.0004 dB
     - 0.0011 dB
   * - cell potential error, \|mean\| + 3 sigma of 30 mismatch samples
     - 1.48 mV
     - 1.46 mV
     - 1.47 mV
   * - supply rejection at 100 Hz, no current at OUT, nominal matching
     - 67.2 dB
     - 64.7 dB
     - 69.2 dB
   * - hold: potential through power-up and the release at 0 mV
     - 7.9 mV
     - 9.5 mV
     - 5.8 mV
   * - hold: overshoot after the release at +-200 mV
     - 18.4 mV
     - 16.0 mV
     - 18.7 mV
   * - hold: release at +-200 mV with I_WE at +-300 nA, to 2 mV
     - 0.058 ms
     - 0.061 ms
     - 0.057 ms
   * - sleep: potential
     - 3.7 mV
     - 7.7 mV
     - 3.4 mV
   * - sleep: supply current, IREF off
     - 0.74 nA
     - 0.15 nA
     - 9.3 nA

The supply current in range 2 is 9.52 uA at 1.2 V and 27 C (supply bench with RANGE high, sign-off
run, extracted leaves), against 12 uA. The transimpedance is read from the
linearity bench's records; the ratio of the ranges is 9.75 to 10.04 over the corners, because S7
adds 0.5 kOhm at typical and about 5 kOhm at slow in series with Rf2, so each range is calibrated
on its own. The least TIA phase margin comes at fast with Rs of 1 kOhm and +3 uA, where the TIA's
output stage carries the least current.

- S7 is a T-switch at the SUM end of Rf2. In range 1 its middle node is held at VWE by a small
  NMOS, so its inner half has no voltage across it; only the gate-overlap leakage of the inner
  devices reaches SUM, about 7 pA from each at fast and of opposite sign. The leakage bench reads
  the feedback network's current out of SUM, less Rf's own read on a copy of Rf at the same node
  voltages, and leakage_we includes it (0.47 pA at most, at fast, sign-off run, extracted leaves).
- Cf2's top plates sit on S7's middle node. In range 1 Cf2 therefore loads OUT with 75 pF toward
  VWE through the tie, and the VWE pin carries OUT's AC current through it; the benches drive VWE
  through 10 kOhm.
- RANGE may be switched in run. After a switch into range 2, Rf2 carries the difference between
  OUT's old level and SUM until the TIA moves OUT, and the cell potential moves by up to 16.4 mV;
  after a switch into range 1 it moves by under 5 mV.
- Range 2 is specified on the bench cell (Cdl 1 nF); see Operating range for larger electrodes.

Hold and sleep
--------------

.. list-table::
   :header-rows: 1
   :widths: 10 28 12 50

   * - Switch
     - Between
     - Closed
     - Purpose
   * - S1
     - RE and WE
     - held
     - the cell's potential is zero
   * - S2
     - DRIVE and CE
     - run
     - CE floats while held, so no current enters the cell
   * - S3
     - DRIVE and SENSE
     - held
     - ctrl_ota follows PLUS, so it sits where it must be at the release and not at a rail
   * - S4
     - RE and SENSE
     - run
     - the RE sense
   * - S5, S6
     - PLUS to VWE (S5), to VSET (S6)
     - held, run
     - CE starts where the held cell is, so the release behaves as a set-point step
   * - S8
     - WE and VWE
     - held
     - the held cell's common mode stays at VWE in sleep and at the wake

The run switches open before the hold switches close, and the hold switches open before the run
switches close: each phase's gate waits for the last stage of the other phase's drive. Every
switch runs from VDD, so the cell is held through the supply ramp and in sleep, while VDDA is
down. In sleep every node behind the header falls toward VSS, and S8 holds WE at VWE against Rf,
which pulls it toward OUT. S1 keeps RE with WE, so the cell, floating at CE, keeps its zero
potential. The electrolyte couples to the body and the patch ground, so a fast move of the held
cell's common mode divides between Cdl and that capacitance and appears across the cell. Without
S8 the wake's output edge, coupled into WE through Cf, threw the cell toward VDD and put 26.1 mV
across it at fast with 100 pF from RE to VSS (sleep bench, `signoff sim` at fast, with tia_core alone extracted,
switch block before S8). S8 holds the level, and S1 is 32 um wide so that RE keeps up with WE while
the common mode still moves at a wake and during the supply ramp.

The SoC must keep to this sequence:

1. Power up with HOLD high. Wait 2 ms, until both loops have settled, then drop HOLD.
2. To sleep, raise HOLD, then SLEEP, and turn IREF off.
3. To wake, turn IREF on and drop SLEEP. Wait 2 ms, then drop HOLD.

SLEEP holds the cell only while it is high. Dropping SLEEP with HOLD already low puts the cell into
run while VDDA and the loops restart: with HOLD tied low the potential swings by 33.4, 50.6 and
13.8 mV at typical, slow and fast after a supply ramp (function bench of the sign-off run,
powerup_excursion_mv, extracted leaves), against at most 5.5 mV when held with 100 pF from RE to
VSS (hold bench of the sign-off run, below).

The hold bench runs the sequence from a supply ramp with HOLD high and releases the cell at 0 mV,
then at +200 and -200 mV with the bench source at 0, each set point chosen while held, and last at
-200 mV with I_WE at -300 nA and at +200 mV with I_WE at +300 nA. The sleep bench powers up asleep,
wakes and releases, then holds, sleeps, wakes and releases once more, at 0 mV, with IREF off
whenever SLEEP is high. HOLD and SLEEP come from the bench through 1 kOhm with 100 ns edges, and
both benches carry 100 pF from RE to VSS and print the largest abs(V(WE) - VWE) over the record
(we_deviation_mv) beside the potential. The figures below come from the sign-off run (extracted
leaves); the largest abs(V(WE) - VWE) of the hold bench is given while held, from its records.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - hold: potential through power-up and the release at 0 mV
     - 5.2 mV
     - 5.5 mV
     - 4.6 mV
   * - hold: largest abs(V(WE) - VWE) while held
     - 131 mV
     - 189 mV
     - 78 mV
   * - hold: overshoot after the release, Rs 10 kOhm
     - 9.0 mV
     - 4.9 mV
     - 7.6 mV
   * - hold: excursion beyond 0 mV away from the set point
     - 0.044 mV
     - 0.026 mV
     - 0.045 mV
   * - sleep: potential
     - 2.8 mV
     - 7.0 mV
     - 2.8 mV
   * - sleep: largest abs(V(WE) - VWE)
     - 142 mV
     - 203 mV
     - 87 mV
   * - sleep: supply current, IREF off
     - 0.71 nA
     - 0.15 nA
     - 9.1 nA

Over the whole record the hold bench's largest abs(V(WE) - VWE) is 182 to 506 mV, after the
releases at +-200 mV, where Cdl's charge arrives faster than the TIA's output can follow.

The release at full scale, with the TIA's output at its rail, is estimated as an exponential: the
TIA supplies I_max, the largest abs(OUT - VWE) over Rf, the source takes 100 nA of it, and the rest
charges Cdl while E/Rct rises, so the potential approaches Rct (I_max - 100 nA) with the time
constant Rct Cdl. Rf is read at the settled end of the run. The sign-off run gives, at Rs of
10 kOhm:

.. list-table::
   :header-rows: 1

   * - Corner
     - Release, -200 mV
     - Estimate, -200 mV
     - Release, +200 mV
     - Estimate, +200 mV
   * - typical
     - 0.356 ms
     - 0.450 ms
     - 0.472 ms
     - 0.619 ms
   * - slow
     - 0.824 ms
     - 1.108 ms
     - 0.789 ms
     - 1.061 ms
   * - fast
     - 0.215 ms
     - 0.221 ms
     - 0.307 ms
     - 0.361 ms

The release beats the estimate at every corner and sign. Cf passes the charge of OUT's own swing
to its rail, 41 to 69 pC on the nominal 100 pF against Cdl abs(E) = 200 pC, which the estimate
leaves out and which speeds the arrival. While the output is at its rail the TIA no longer holds
WE, which sags by 21 to 184 mV and slows the arrival, and OUT needs 49 to 127 us to come within
10 % of its rail, where the estimate puts it from the release (records of the hold bench at Rs of
10 kOhm, sign-off run, extracted leaves).

The sleep current from VDD with IREF off is held to 20 nA at every corner. The header is 0.5 um
long (1.37 nA off at fast, 823 Ohm on at slow, switches bench of the sign-off run), and so are the
logic PMOS of the switch block, since at minimum length the two leaked most of the 36.6 nA that
the sleep bench of an earlier sign-off run drew at fast. The hold, sleep and function benches shunt
every node by 1 TOhm for the solver's sake, which adds a few tens of pA to the sleep current.

Figures
-------

The table below is written by `python3 tools/datasheet.py` after a whole sign-off run of every
configuration (`make signoff`, which runs `signoff run` on signoff/tubcell.toml and on the
configuration of each drawn block: bias, cell_switch, ctrl_ota, supply_switch and tia_core). Every
figure in it is that run's own: limit, worst, corner and condition come from each run's table of
the specification rows, and the verdict and the reason of each pending row from its report. The
tool fails, and writes nothing, where a report, table or bench deck is missing or cannot be read,
or where the rows of the table and of the configuration differ. For a row held between 0 and a
positive limit, a magnitude whose sign is checked, the worst is its largest figure, with its place
from the run's list of every figure, where the run's table gives the figure nearest 0.

The source column reads as follows.

- extracted leaves: the whole circuit, with every leaf (bias, ctrl_ota, tia_core, cell_switch and
  supply_switch) simulated from its drawn layout after extraction, capacitance only; the wires
  between the leaves are not drawn yet. Every row of the specification runs with HOLD, SLEEP and
  RANGE low; the range-2 rows run with RANGE high.
- model: the Python model of the front end, fitted by the model bench from block runs at the same
  corner and set against the transistors of the whole circuit.
- drawn layout: one block alone, from its drawn layout, in its own run; the runs of cell_switch
  and supply_switch extract resistance as well.
- schematic: a block from its schematic, where no layout is configured. The tool reads each
  bench's deck for an instance of a drawn leaf or the top level.

Magic's extraction with the kit's technology counts each gate area as poly-to-substrate
capacitance as well (about 40 fF on a 10 x 40 um finger), on top of the model's own gate
capacitance, so the wiring figures overstate and every row is judged pessimistically.

.. include:: datasheet_figures.rst

Area
----

Every block is drawn by its script in layout/ (`make layout`), and the bounding box of its top
cell, as the script prints it, is the area figure of its own run. The blocks are not assembled
yet, so the total leaves out the wiring between them and any guard ring.

.. list-table::
   :header-rows: 1
   :widths: 20 30 25 25

   * - Block
     - Size
     - Area
     - Source
   * - tia_core
     - 731.7 x 263.7 um
     - 192,950 um2
     - drawn layout
   * - ctrl_ota
     - 246.1 x 306.8 um
     - 75,520 um2
     - drawn layout
   * - cell_switch
     - 61.9 x 163.3 um
     - 10,110 um2
     - drawn layout
   * - bias
     - 84.7 x 32.1 um
     - 2,720 um2
     - drawn layout
   * - supply_switch
     - 9.2 x 9.1 um
     - 84 um2
     - drawn layout
   * - Total
     -
     - 281,380 um2, about 0.28 mm2
     - sum of the drawn blocks

The kit's recommended rule MIM.gR allows at most 174,800 um2 of MIM on a whole chip. The front end
holds about 155,900 um2 of it (Cf, Cf2, Cc and Cc2 in tia_core, and ctrl_ota's Cc, from the plate
areas of the netlists), 89 % of that figure, so an SoC that places it has little MIM left for its
own use. The DRC of the block runs does not check MIM.gR, which applies to a chip.

Corners and crossings
---------------------

The sign-off run judges every row of the whole circuit at three corners, each of which ties the
supply, the temperature and the case of rhigh and cap_cmim to the process corner.

.. list-table::
   :header-rows: 1
   :widths: 14 10 12 14 50

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rhigh and cap_cmim
   * - typical
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - slow
     - ss
     - 1.08 V
     - 0 C
     - worst case (wcs)
   * - fast
     - ff
     - 1.32 V
     - 70 C
     - best case (bcs)

- The supply current and its stretch row are run at typical alone, where the specification states
  them.
- Two rows of the whole function, function_potential_typical and function_readout_typical, run at
  typical alone. Their twins run at all three corners.
- Noise, bandwidth, both loops' stability, settling, the hold and release rows, the sleep rows and
  the model's project rows are run at Rs of 1 and 10 kOhm. The locked model row runs at 10 kOhm.
- The leakage row is run at set points of -200, 0 and +200 mV, with RANGE low.
- The range-2 rows run with RANGE high at all three corners and both Rs, the loop rows at 0 and
  +-3 uA; the range-2 supply row at typical alone, and the range-2 potential error with 30
  mismatch samples at each corner. The hold, sleep and kick benches run with RANGE high on their
  range-1 schedules, the kick's pulse ten times larger. The range bench runs at all three corners and
  both Rs.
- Mismatch is drawn with fixed seeds at all three corners: 30 samples for the cell potential
  error and 10 for the readout error of the whole function.
- Each block run checks DRC and LVS of its drawn block and one row on that block alone at the same
  three corners: tia_core's bandwidth, ctrl_ota's loop crossover on the bench cell, the bias
  block's mirror ratio, S2's resistance and the header's drop; the runs of tia_core, ctrl_ota and
  bias also hold the centroid distance of their matched pairs and mirrors, which no corner moves.

Outside CI, `make crossings` runs the bias, loop_control, loop_tia, kick and hold benches at four
crossings on the schematic of every block, the loop benches in both current ranges, as described in the note Crossings of the corners: slow_cold (ss,
1.08 V, 0 C, wcs), fast_hot_low_supply (ff, 1.08 V, 70 C, bcs), slow_mos_fast_passives (ss,
1.08 V, 0 C, bcs) and fast_mos_slow_passives (ff, 1.32 V, 70 C, wcs).

Not run at all:

- the noise, linearity, tia_ac, offset, supply, step, function, sleep, switches, psrr, leakage,
  range and model benches at any crossing, and any bench but the loop benches with RANGE high at a
  crossing
- mismatch with RANGE high except the potential error's 30 samples, the leakage bench with RANGE
  high, and the hold and sleep benches with a range-2 schedule (they run with RANGE high on their
  range-1 schedule)
- a cell with a double layer other than 1 nF, except the scratch run of the control loop with
  100 nF named under Operating range
- the extracted leaves and mismatch at any crossing
- typical MOS away from 1.2 V and 27 C
- slow MOS above 1.08 V or above 0 C
- fast MOS below 70 C
- the skewed MOS corners (sf, fs)
- the supply current at any corner but typical

Plots
-----

`make plots` (`python3 tools/plots.py`) draws these plots. Each bench runs at one corner with
`signoff sim signoff/tubcell.toml BENCH --corner CORNER --samples 0` into its own folder
build/plots/BENCH.CORNER, on the extracted leaves, without mismatch. These runs are not the sign-off
run.

.. image:: function.png

The whole circuit from a supply ramp through its set-point and current plateaus, at typical, slow
and fast, with HOLD tied low, so that the power-up excursion shows at the start (function bench,
extracted leaves).

.. image:: noise_density.png

Input-referred current noise density of the model against the transistors' .noise of the whole
circuit at Rs of 10 kOhm, at typical, slow and fast (model bench, model and extracted leaves).

.. image:: transimpedance.png

Magnitude of OUT over the WE current against frequency at Rs of 1 and 10 kOhm, at typical, slow and
fast, where the spread of Rf sets the low-frequency level (tia_ac bench, extracted leaves).

.. image:: step_response.png

Cell current, less its final value, after the 20 mV set-point step at Rs of 1 and 10 kOhm, at
typical, slow and fast, with the 3 nA band and the 2 ms limit marked (step bench, extracted leaves).

.. image:: hold.png

The cell held through the supply ramp and released at 0 mV, then at +200 and -200 mV, and last at
-200 mV with I_WE at -300 nA and at +200 mV with I_WE at +300 nA, at Rs of 10 kOhm, at typical, slow
and fast, with 100 pF from RE to VSS; grey where HOLD is high (hold bench, extracted leaves).

.. image:: supply_rejection.png

Output supply rejection, -20 log10 abs(v(OUT)/v(VDD)), from 10 Hz to 100 kHz at Rs of 1 and
10 kOhm, at typical, slow and fast, with 60 dB at 100 Hz marked, with no current at OUT and at
nominal matching (psrr bench, extracted leaves).

.. image:: range_change.png

The potential error V(RE) - V(WE) less the set point, and OUT, while RANGE switches up and down at
+300 nA and then at -300 nA, at Rs of 10 kOhm, at typical, slow and fast (range bench, extracted
core). The step at 7 ms is the source turning from +300 to -300 nA in range 1.

.. image:: linearity_residual.png

Residual of OUT against its best-fit line over full scale at a 0 mV set point, in % of full scale,
at typical, slow and fast (linearity bench, extracted leaves).

.. image:: chrono.png

A ten-minute chronoamperometry record of the model at fast, with parameters from the model bench's
fast run in build/plots/model.fast: the set point, the reading against the cell current, and their
difference (model).
