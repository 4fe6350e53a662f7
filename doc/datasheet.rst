Datasheet
=========

tubcell-readout is the potentiostat and transimpedance front end of an amperometric cell, in IHP
SG13G2 with sg13_lv MOS, rhigh and cap_cmim only. The control OTA (ctrl_ota) drives the counter
electrode (CE) so that the reference electrode (RE) sits at the set point VSET. The transimpedance
amplifier (tia_core) holds the working electrode (WE) at VWE and turns the WE current into a
voltage at OUT through Rf, a 1 MOhm rhigh resistor, with Cf (cap_cmim) across it. A cascoded bias
mirror (bias) feeds both OTAs from a reference current drawn out of IREF.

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
     - WE bias, the TIA's non-inverting input
   * - VSET
     - input
     - VWE + set point, set point -200 to +200 mV
     - potential wanted at RE
   * - RE
     - input
     - VSET
     - RE sense, a gate only
   * - CE
     - output
     - about RE + Rs I
     - counter electrode drive
   * - WE
     - input
     - VWE
     - the TIA's summing node
   * - OUT
     - output
     - VWE - Rf I_WE
     - transimpedance output, next stage 5 pF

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
     - VDD VSS INP INN OUT IBIAS
     - two-stage Miller OTA: NMOS pair, PMOS mirror, PMOS common source, NMOS sink, Cc, local
       NMOS diode for IBIAS
   * - tia_core
     - VDD VSS INP INN SUM OUT IBIAS
     - TIA OTA of the same topology, Rf from OUT to SUM, Cf across it, Cc; drawn as one layout

In the top level, INN and SUM of tia_core are joined at WE, and ctrl_ota's INN is RE.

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
     - -300 to +300 nA of I_WE
   * - Set point
     - -200 to +200 mV
   * - Cell
     - Rs from 1 to 10 kOhm between CE and RE, 1 nF of double-layer capacitance in parallel with
       1 MOhm between RE and WE
   * - Load at OUT
     - 5 pF

At a set point E the cell's 1 MOhm already carries E/1 MOhm, and the full scale holds for I_WE as a
whole. A source on the WE lead is therefore limited at the ends of the set-point range (at
+200 mV it spans -500 to +100 nA), since a larger I_WE would need more swing at OUT than a 1.08 V
supply gives at the slow corner.

Figures
-------

The table below is written by `python3 tools/datasheet.py` after a whole sign-off run of both
configurations (`make signoff`, which runs `signoff run signoff/tubcell.toml` and
`signoff run signoff/tia_core.toml`). Every figure in it is that run's own: limit, worst, corner
and condition come from each run's table of the specification rows, and the verdict and the reason
of each pending row from its report. The tool fails, and writes nothing, where a report or table
is missing or cannot be read, or where the rows of the table and of the configuration differ.

The source column reads as follows.

- extracted core: the whole circuit, with tia_core simulated from its drawn layout after
  extraction (capacitance only) and the bias block and the control OTA from their schematics,
  with estimated wire loads.
- model: the Python model of the front end, fitted by the model bench from block runs at the same
  corner and set against the transistors of the whole circuit.
- drawn layout: tia_core alone, from its drawn layout, in its own run.
- schematic: every block from its schematic, where no layout is configured.

.. include:: datasheet_figures.rst

Area
----

tia_core is drawn. `python3 layout/tia_core.py` writes build/gds/tia_core.gds, and the bounding box
of its top cell, read with the klayout Python module, is 623.2 x 262.8 um, or 0.164 mm2. The
TIA OTA (tia_ota) lies inside this box.

The bias block and the control OTA are not drawn, so their areas are estimates. We sum the gate
area W x L of every MOS and the plate area of every cap_cmim in each netlist, and scale the sum by
2.18, the ratio of the drawn tia_core's bounding box to the same sum over its own netlist
(75,300 um2). The estimates leave out the top-level wiring and any guard ring between blocks.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Block
     - Device area in the netlist
     - Area
     - Source
   * - tia_core
     - 75,300 um2
     - 163,800 um2
     - drawn layout
   * - ctrl_ota
     - 23,250 um2 (Cc 21,320 um2)
     - about 50,600 um2
     - estimate
   * - bias
     - 240 um2
     - about 500 um2
     - estimate
   * - Total
     -
     - about 0.21 mm2
     - drawn and estimated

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
- Noise, bandwidth, both loops' stability and settling are run at Rs of 1 and 10 kOhm.
- Mismatch is drawn with fixed seeds at all three corners: 30 samples for the cell potential
  error and 10 for the readout error of the whole function.
- The tia_core run checks DRC and LVS of the drawn core, and the bandwidth of tia_core alone at the
  same three corners.

Outside CI, `make crossings` runs the bias, loop_control and loop_tia benches at four crossings on
the schematic of every block, as described in the note Crossings of the corners: slow_cold (ss,
1.08 V, 0 C, wcs), fast_hot_low_supply (ff, 1.08 V, 70 C, bcs), slow_mos_fast_passives (ss,
1.08 V, 0 C, bcs) and fast_mos_slow_passives (ff, 1.32 V, 70 C, wcs).

Not run at all:

- the noise, linearity, tia_ac, offset, supply, step, function, psrr, leakage and model benches at
  any crossing
- the extracted core and mismatch at any crossing
- typical MOS away from 1.2 V and 27 C
- slow MOS above 1.08 V or above 0 C
- fast MOS below 70 C
- the skewed MOS corners (sf, fs)
- the supply current at any corner but typical

Plots
-----

`make plots` (`python3 tools/plots.py`) draws these plots. Each bench runs at one corner with
`signoff sim signoff/tubcell.toml BENCH --corner CORNER --samples 0` into its own folder
build/plots/BENCH.CORNER, on the extracted core, without mismatch. These runs are not the sign-off
run.

.. image:: function.png

The whole circuit from a supply ramp through its set-point and current plateaus, at typical, slow
and fast (function bench, extracted core).

.. image:: noise_density.png

Input-referred current noise density of the model against the transistors' .noise of the whole
circuit at Rs of 10 kOhm, at typical, slow and fast (model bench, model and extracted core).

.. image:: transimpedance.png

Magnitude of OUT over the WE current against frequency at Rs of 1 and 10 kOhm, at typical, slow and
fast, where the spread of Rf sets the low-frequency level (tia_ac bench, extracted core).

.. image:: step_response.png

Cell current, less its final value, after the 20 mV set-point step at Rs of 1 and 10 kOhm, at
typical, slow and fast, with the 3 nA band and the 2 ms limit marked (step bench, extracted core).

.. image:: linearity_residual.png

Residual of OUT against its best-fit line over full scale at a 0 mV set point, in % of full scale,
at typical, slow and fast (linearity bench, extracted core).

.. image:: chrono.png

A ten-minute chronoamperometry record of the model at fast, with parameters from the model bench's
fast run in build/plots/model.fast: the set point, the reading against the cell current, and their
difference (model).
