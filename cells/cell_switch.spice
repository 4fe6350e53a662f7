.subckt cell_switch VDD VSS HOLD SLEEP VSET VWE RE WE CE DRIVE SENSE PLUS

* REQUEST
* run_request is high only with HOLD and SLEEP both low, so SLEEP holds the cell on its own.
xrequest_hold run_request HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic NMOS at minimum length, since longer ones leak more (near-zero threshold)
xrequest_sleep run_request SLEEP VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xrequest_hold_pull request_series HOLD VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic PMOS at 0.5 um, since at minimum length they leaked most of the sleep current at fast; two in series, twice the width
xrequest_sleep_pull run_request SLEEP request_series VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series PMOS
xinvert_request hold_request run_request VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xinvert_request_pull hold_request run_request VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic

* NON-OVERLAPPING PHASES
* Each phase's NOR waits for the other phase's NMOS gate drive to fall. That drive is the last
* stage of its chain, so the PMOS of the other phase's switches are already off as well.
xrun_nor_request run_raw hold_request VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xrun_nor_feedback run_raw hold_gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xrun_nor_request_pull run_series hold_request VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series PMOS
xrun_nor_feedback_pull run_raw hold_gate run_series VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series PMOS
xhold_nor_request hold_raw run_request VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xhold_nor_feedback hold_raw run_gate VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic
xhold_nor_request_pull hold_series run_request VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series PMOS
xhold_nor_feedback_pull hold_raw run_gate hold_series VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series PMOS

* GATE DRIVES
xrun_invert run_b run_raw VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the PMOS gates of S2, about 0.3 pF
xrun_invert_pull run_b run_raw VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drive
xrun_drive run_gate run_b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the NMOS gates of S2, about 0.3 pF
xrun_drive_pull run_gate run_b VDD VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drive
xhold_invert hold_b hold_raw VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hold switches are small
xhold_invert_pull hold_b hold_raw VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drive
xhold_drive hold_gate hold_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drive
xhold_drive_pull hold_gate hold_b VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drive

* S1, RE TO WE, HOLD
* Transmission gates everywhere, because the cell nodes sit from 0.35 to 0.75 V, where at the slow
* corner neither device conducts well alone near the middle of that range.
xs1_n WE hold_gate RE VSS sg13_lv_nmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; 1.3 kOhm at slow, so that RE keeps up with WE while the held cell's common mode rises with the supply against the electrolyte's capacitance (16 mV at 16 um at slow); WE on the two inner diffusions, and its gates beyond the cell nodes when off, so its channel leaks under 0.02 pA
xs1_p WE hold_b RE VDD sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; matched to the NMOS

* S2, DRIVE TO CE, RUN
xs2_n DRIVE run_gate CE VSS sg13_lv_nmos w=180u l=0.13u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u ; 230 Ohm worst at slow, half the 500 Ohm budget in series with Rs, leaving room for wiring
xs2_p DRIVE run_b CE VDD sg13_lv_pmos w=180u l=0.13u ng=18 as=37.2p ad=34.2p ps=207.4u pd=186.8u ; matched to the NMOS

* S3, DRIVE TO SENSE, HOLD
xs3_n DRIVE hold_gate SENSE VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; feeds a gate, so only charge injection matters
xs3_p DRIVE hold_b SENSE VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched

* S4, RE TO SENSE, RUN
xs4_n RE run_gate SENSE VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; about 40 kOhm at slow in series with a gate, 0.25 uV rms in the band against the OTA's 11 uV
xs4_p RE run_b SENSE VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched

* S5, VWE TO PLUS, HOLD
xs5_n VWE hold_gate PLUS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; feeds a gate
xs5_p VWE hold_b PLUS VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched

* S6, VSET TO PLUS, RUN
xs6_n VSET run_gate PLUS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; in series with a gate, as S4
xs6_p VSET run_b PLUS VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched

* S8, WE TO VWE, HOLD
* The held cell floats at CE, so without S8 it sinks with OUT in sleep and is thrown up by the TIA's
* output edge through Cf at the wake.
xs8_n WE hold_gate VWE VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; holds WE within a few mV of VWE against Rf in sleep; in run it has only the TIA's offset across, so its channel neither leaks nor adds noise
xs8_p WE hold_b VWE VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matched to the NMOS
.ends cell_switch
