# tubcell-readout

tubcell-readout is the potentiostat and transimpedance front end of a wearable amperometric patch,
in IHP SG13G2 (sg13_lv MOS, rhigh and cap_cmim). A control OTA drives the counter electrode (CE)
so that the reference electrode (RE) sits at a set point, and a transimpedance amplifier holds the
working electrode (WE) at VWE and turns its current into a voltage at OUT. It runs from 1.08 to
1.32 V and 0 to 70 C and draws 3.3 uA at 1.2 V (supply bench, schematic, see Results).

```
                 VDD
                  |
 IREF <-- [bias] -+- bias_control --> [ctrl_ota]            bench cell
                  +- bias_tia ------> [tia_core]      CE --Rs--+ RE
                                                               |
 VSET ------------------------ INP [ctrl_ota] OUT --- CE      Cdl || Rct
 RE -------------------------- INN                             |
                                                               + WE <-- source
 VWE ------------------------- INP [tia_core] OUT --- OUT      |
 WE -------------------------- INN, SUM <----------------------+
```

## Results

Every figure below is from the schematic (no block is drawn yet), made by
`signoff run signoff/tubcell.toml` over the typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C,
rhigh and cmim worst case) and fast (ff, 1.32 V, 70 C, best case) corners, with Rs of 1 and
10 kOhm where the row names it.

| Figure | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Input-referred current noise, 0.1 to 100 Hz | at most 30 pA | 14.3 pA | fast, Rs 10 kOhm | schematic |
| Nonlinearity, full scale +-300 nA | at most 0.5 % | 0.0069 % | fast | schematic |
| Transimpedance bandwidth | at least 500 Hz | 1157 Hz | slow, Rs 10 kOhm | schematic |
| Cell potential error, \|mean\| + 3 sigma, 30 samples | at most 15 mV | 1.74 mV | fast | schematic |
| Supply current at 1.2 V, 27 C | at most 8 uA | 3.27 uA | typical | schematic |
| Control loop phase margin | at least 45 deg | 62.6 deg | fast, Rs 10 kOhm | schematic |
| Control loop unity-gain frequency | at most 5305 Hz | 1944 Hz | fast, Rs 1 kOhm | schematic |
| Transimpedance loop phase margin | at least 45 deg | 88.1 deg | fast, Rs 10 kOhm | schematic |
| Settling after a 20 mV step, to 3 nA | at most 2 ms | 0.446 ms | slow, Rs 10 kOhm | schematic |
| Whole circuit, cell potential error | at most 15 mV | 1.00 mV | fast | schematic |
| Whole circuit, readout error after calibration | at most 0.5 % | 0.010 % | slow | schematic |
| Mirror ratio error (project row) | at most 30 % | 15.4 % | fast | schematic |
| Readout error, 10 mismatch samples a corner (project row) | at most 0.5 % | 0.011 % | slow | schematic |
| Supply current, stretch | at most 4 uA | 3.27 uA | typical | schematic |
| Supply rejection at 100 Hz, stretch | at least 60 dB | 22.9 dB, missed | slow | schematic |
| Model noise agreement | at most 1.5 dB | not built | | |

The model's agreement row, the drawn tia_core and the rows it reruns on the extracted netlist are
still open; signoff/pending lists them with their reasons. The supply rejection row is a stretch
row, which gates nothing; doc/failures.rst gives what is known of its cause.

The whole-circuit run at the three corners is shown below (doc/function.png, made by
`python3 tools/plots.py` from the function bench, schematic). The first two plateaus calibrate the
readout, and the others are judged.

![Function bench](doc/function.png)

## Ports

| Port | Kind | Nominal | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V), 0 V | one supply |
| IREF | bias | 100 nA drawn out of the pin | reference current of the bias mirror |
| VWE | input | 0.55 V | WE bias, TIA non-inverting input |
| VSET | input | VWE + set point, set point -200 to +200 mV | potential wanted at RE |
| RE | input | VSET | RE sense, a gate only |
| CE | output | RE + Rs I | counter electrode drive |
| WE | input | VWE | TIA summing node |
| OUT | output | VWE - Rf I_WE | transimpedance output, next stage 5 pF |

The set point is V(RE) - V(WE). Full scale is +-300 nA of I_WE, the current into WE from the cell
and the source together. At a set point E the cell's Rct already carries E/1 MOhm, so at +200 mV
the source can span -300 to +100 nA. Rf is 1 MOhm at typical, and the transimpedance moves by -32 %
(fast) to +33 % (slow) with the rhigh spread and temperature. The gain and offset are calibrated
off chip with two known currents injected into WE while the cell is disconnected.

## Use

Tools this project needs on the machine: ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3
with the packages in requirements.txt, and `signoff`, the sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that what failed is on the
pending list.

| Command | What it does |
|---|---|
| `make sim` | installs the Python packages, then runs every bench on the whole circuit at the typical corner and prints its figures |
| `make check` | runs the tests (pytest), then `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make gmid` | remakes doc/gmid.rst, the gm/ID and flicker-noise tables of the kit's devices |
| `make noise-breakdown` | prints the input-referred noise by device group at the fast corner |

CI (.ci/run) installs what is missing and runs `make check`.

## Contents

| Path | Contents |
|---|---|
| cells/ | one subcircuit a file: bias, ctrl_ota, tia_ota, tia_feedback, tia_core, and the top level tubcell |
| benches/ | ngspice decks, one per figure group, and the bench cell |
| tubcell/ | measurement code for the benches' post scripts (nonlinearity, settling, readout) |
| tests/ | pytest tests of the measurement code, and planted faults in tests/faults/ |
| tools/ | gm/ID sweep, noise breakdown and plots |
| signoff/ | sign-off configuration, the locked limits, and the pending list |
| doc/ | error budget, design review, design failures, gm/ID tables |
