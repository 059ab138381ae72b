# Audit of the shipped sky130_fd_sc_hd Liberty attributes

Generated file: written by `pils audit -jobs 4` (lib/pils/audit.tcl) at commit 3c291289566a; do not edit.
Every run below is the project's own ngspice run on the kit's plain SPICE, at the process section, temperature
and voltage_map rails of the audited corner. The same findings, with whole cache keys, are in build/audit/findings.csv.

The audit covers 6 cells (lpflow_lsbuf_lh_isowell_4, lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_inputiso1p_1, lpflow_isobufsrc_8, lpflow_inputisolatch_1, lpflow_clkinvkapwr_2) in 18 shipped corner files
(ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ff_n40C_1v95_ccsnoise, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v60_ccsnoise, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80). Each finding names the cell, pin and attribute, the value the shipped file declares, the
measured value and the run that measured it. A run is named by its bench and the first 12 hex digits of its cache
key (section 6 lists the decks): audit_dc (decks/audit_dc.sp), clamp (decks/clamp.sp), shifter (decks/shifter.sp,
pils::shifter), constraint (decks/constraint.sp, the written model's own run), netlist (the sha256 of the kit's
.subckt as pils::netlist reads it) or name (the corner's name).

## 1 Findings

A finding is unsafe where the shipped file promises what the cell does not do (a function, a rail, a shift
direction or an input_voltage_range that fails, or a setup or hold shorter than measured), so a tool that trusts
the file is optimistic. It is conservative where the cell does better than declared (an input_voltage_range floor
above the measured one, a setup or hold longer than measured, or fewer shift directions than the cell has).

### 1.1 Distinct findings

Table 1.1 gives one row per distinct finding (cell, pin, attribute and declared value) with its sense, the
corners where it holds and the measured value over them. Where a measured number differs between corners, its
range is given. The 14 rows stand for the 191 rows of the per-corner
tables 1.2 to 1.7, each of which names its run.

| sense | cell | pin | attribute | declared | corners | measured over those corners | unit | rows |
|---|---|---|---|---|---|---|---|---|
| unsafe | lpflow_clkinvkapwr_2 | VPWR | pg_pin | primary_power | all 18 | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | 18 |
| unsafe | lpflow_lsbuf_lh_isowell_4 | A | related_ground_pin | VGND | all 18 | none: no nfet path from A's devices reaches a ground pin | port | 18 |
| unsafe | lpflow_lsbuf_lh_isowell_4 | X | related_ground_pin | VGND | all 18 | none: no nfet path from X's devices reaches a ground pin | port | 18 |
| unsafe | lpflow_lsbuf_lh_isowell_4 | X | related_power_pin | VPWR | ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ff_n40C_1v95_ccsnoise, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v60_ccsnoise, ss_n40C_1v76, tt_025C_1v80 | none by the DC run, VPWR by the netlist | port | 13 |
| unsafe | lpflow_lsbuf_lh_isowell_4 | X | function | (A) | all 18 | 1.390 to 1.950 at !A (5 rows); 0.254 to 0.649 at !A, 1.172 to 1.601 at A (9 rows); 0.884 to 1.027 at A (4 rows) | V | 18 |
| unsafe | lpflow_lsbuf_lh_isowell_4 | A | input_voltage_range | 1.200 to 2.100 | all 18 | none: X does not reach both levels at the corner's rails (0.022 to 1.950 V at !A, 0.884 to 1.950 V at A) | V | 18 |
| unsafe | lpflow_lsbuf_lh_isowell_4 | X | level_shifter_type | LH | all 18 | none: X does not reach both levels at the corner's rails (0.022 to 1.950 V at !A, 0.884 to 1.950 V at A) | type | 18 |
| unsafe | lpflow_inputisolatch_1 | D | hold_falling fall_constraint (SLEEP_B) | the shipped table | ss_n40C_1v60, ss_n40C_1v60_ccsnoise, tt_025C_1v80, tt_100C_1v80 | shipped below the measured entry by up to 0.0803 to 0.2676 (SLEEP_B slew 0.5 to 1.5, D slew 0.01 to 1.5) | ns | 4 |
| unsafe | lpflow_inputisolatch_1 | D | hold_falling rise_constraint (SLEEP_B) | the shipped table | ss_n40C_1v60, ss_n40C_1v60_ccsnoise, tt_025C_1v80, tt_100C_1v80 | shipped below the measured entry by up to 0.0722 to 0.1118 (SLEEP_B slew 0.01 to 1.5, D slew 1.5) | ns | 4 |
| unsafe | lpflow_inputisolatch_1 | D | setup_falling rise_constraint (SLEEP_B) | the shipped table | ss_n40C_1v60, ss_n40C_1v60_ccsnoise, tt_025C_1v80, tt_100C_1v80 | shipped below the measured entry by up to 0.0139 to 0.0426 (SLEEP_B slew 0.01 to 0.5, D slew 0.01 to 0.5) | ns | 4 |
| unsafe | lpflow_lsbuf_lh_hl_isowell_tap_2 | VPWRIN | voltage_map (VPWRIN) | VPWRIN = VPWR | all 18 | VPWRIN from 0.781 to 1.042 (floor) to below VPWR (1.280 to 1.950) for a shift up | V | 18 |
| unsafe | lpflow_lsbuf_lh_isowell_4 | LOWLVPWR | voltage_map (LOWLVPWR) | LOWLVPWR = VPWR | all 18 | none: X does not reach both levels at the corner's rails (0.022 to 1.950 V at !A, 0.884 to 1.950 V at A) | V | 18 |
| conservative | lpflow_lsbuf_lh_hl_isowell_tap_2 | A | input_voltage_range | 1.200 to 2.100 | all 18 | floor 0.781 to 1.042 (fails at 0.771 to 1.034) | V | 18 |
| conservative | lpflow_inputisolatch_1 | D | setup_falling fall_constraint (SLEEP_B) | the shipped table | ss_n40C_1v60, ss_n40C_1v60_ccsnoise, tt_025C_1v80, tt_100C_1v80 | shipped at or above every measured entry, by up to 0.1705 to 0.4716 | ns | 4 |

X of lpflow_lsbuf_lh_isowell_4 is driven by neither rail at any audited corner. The gate of its output stage (a_1032_911)
sits at VPWR at both levels of A at every corner (at most 0.000 mV below it), so the
pfets from VPWR to X are off and the nfets tie X to a_424_82, from which no nfet path reaches a ground pin.
At 13 corners X follows a_424_82 within 5.4 mV, at levels from 0.022 to 1.601 V that leakage and the A-gated pass devices set.
At ff_100C_1v65, ff_100C_1v95, ss_100C_1v40, ss_100C_1v60, tt_100C_1v80 it sits within 9.8 mV of VPWR instead, held there by the leakage of the off pfets, while a_424_82 sits at 1.275 to 1.903 V.
The function rows of the per-corner tables give the levels of X with their audit_dc runs.

### 1.2 pg_pin and voltage_name

Table 1.2 lists the 18 findings of the pg_pin rule, sorted by cell and corner, from the runs
named in its last column (audit_dc).

| cell | corner | pin | attribute | declared | measured | unit | run |
|---|---|---|---|---|---|---|---|
| lpflow_clkinvkapwr_2 | ff_100C_1v65 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:23f6db73e322 |
| lpflow_clkinvkapwr_2 | ff_100C_1v95 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:cc7554d8080c |
| lpflow_clkinvkapwr_2 | ff_n40C_1v56 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:4b0e7119e4f4 |
| lpflow_clkinvkapwr_2 | ff_n40C_1v65 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:144ec7e0d1b5 |
| lpflow_clkinvkapwr_2 | ff_n40C_1v76 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:93fbe8800590 |
| lpflow_clkinvkapwr_2 | ff_n40C_1v95 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:22c6ba701b6b |
| lpflow_clkinvkapwr_2 | ff_n40C_1v95_ccsnoise | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:22c6ba701b6b |
| lpflow_clkinvkapwr_2 | ss_100C_1v40 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:cdddd155aaf8 |
| lpflow_clkinvkapwr_2 | ss_100C_1v60 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:5ff57c4f4631 |
| lpflow_clkinvkapwr_2 | ss_n40C_1v28 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:af2155ca0cab |
| lpflow_clkinvkapwr_2 | ss_n40C_1v35 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:a53df4269b57 |
| lpflow_clkinvkapwr_2 | ss_n40C_1v40 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:aabc7b775b3e |
| lpflow_clkinvkapwr_2 | ss_n40C_1v44 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:684c56c00709 |
| lpflow_clkinvkapwr_2 | ss_n40C_1v60 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:314ff8ae9be4 |
| lpflow_clkinvkapwr_2 | ss_n40C_1v60_ccsnoise | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:314ff8ae9be4 |
| lpflow_clkinvkapwr_2 | ss_n40C_1v76 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:c2c91161c13f |
| lpflow_clkinvkapwr_2 | tt_025C_1v80 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:a6d5ec0252d7 |
| lpflow_clkinvkapwr_2 | tt_100C_1v80 | VPWR | pg_pin | primary_power | reaches no device (no channel, gate or body); lowered by 0.3 V it moves no node of the cell by more than 0.0 mV | pg_type | audit_dc:e12a38d7d7e6 |

### 1.3 related_power_pin, related_ground_pin and input_signal_level

Table 1.3 lists the 49 findings of the related rule, sorted by cell and corner, from the runs
named in its last column (audit_dc).

| cell | corner | pin | attribute | declared | measured | unit | run |
|---|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v65 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:dd155a1f7cde |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v65 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:dd155a1f7cde |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v95 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:a41c14271f41 |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v95 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:a41c14271f41 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v56 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:4c1ec7574c5a |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v56 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:4c1ec7574c5a |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v56 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:4c1ec7574c5a |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v65 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:0ea9080760d8 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v65 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:0ea9080760d8 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v65 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:0ea9080760d8 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v76 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:c10fd9a989a7 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v76 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:c10fd9a989a7 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v76 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:c10fd9a989a7 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95_ccsnoise | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95_ccsnoise | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95_ccsnoise | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v40 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:dff7cab4c5b9 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v40 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:dff7cab4c5b9 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:d1883d75e6b4 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:d1883d75e6b4 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v28 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:f3f32f9ada22 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v28 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:f3f32f9ada22 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v28 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:f3f32f9ada22 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v35 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:5ad08e682f98 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v35 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:5ad08e682f98 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v35 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:5ad08e682f98 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v40 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:3e86beca53e9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v40 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:3e86beca53e9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v40 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:3e86beca53e9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v44 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:0f532724a87a |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v44 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:0f532724a87a |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v44 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:0f532724a87a |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60_ccsnoise | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60_ccsnoise | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60_ccsnoise | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v76 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:6b92a959051c |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v76 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:6b92a959051c |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v76 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:6b92a959051c |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:0d7379261aaa |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:0d7379261aaa |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | X | related_power_pin | VPWR | none by the DC run, VPWR by the netlist | port | audit_dc:0d7379261aaa |
| lpflow_lsbuf_lh_isowell_4 | tt_100C_1v80 | A | related_ground_pin | VGND | none: no nfet path from A's devices reaches a ground pin | port | audit_dc:6ac25d93cbd6 |
| lpflow_lsbuf_lh_isowell_4 | tt_100C_1v80 | X | related_ground_pin | VGND | none: no nfet path from X's devices reaches a ground pin | port | audit_dc:6ac25d93cbd6 |

### 1.4 function at the DC states

Table 1.4 lists the 18 findings of the function rule, sorted by cell and corner, from the runs
named in its last column (audit_dc).

| cell | corner | pin | attribute | declared | measured | unit | run |
|---|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v65 | X | function | (A): 0 at !A | 1.650 at !A | V | audit_dc:dd155a1f7cde |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v95 | X | function | (A): 0 at !A | 1.950 at !A | V | audit_dc:a41c14271f41 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v56 | X | function | (A): 0 at !A, 1 at A | 0.264 at !A, 1.234 at A | V | audit_dc:4c1ec7574c5a |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v65 | X | function | (A): 0 at !A, 1 at A | 0.353 at !A, 1.318 at A | V | audit_dc:0ea9080760d8 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v76 | X | function | (A): 0 at !A, 1 at A | 0.461 at !A, 1.421 at A | V | audit_dc:c10fd9a989a7 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | X | function | (A): 0 at !A, 1 at A | 0.649 at !A, 1.601 at A | V | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95_ccsnoise | X | function | (A): 0 at !A, 1 at A | 0.649 at !A, 1.601 at A | V | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v40 | X | function | (A): 0 at !A | 1.390 at !A | V | audit_dc:dff7cab4c5b9 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | X | function | (A): 0 at !A | 1.590 at !A | V | audit_dc:d1883d75e6b4 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v28 | X | function | (A): 1 at A | 0.884 at A | V | audit_dc:f3f32f9ada22 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v35 | X | function | (A): 1 at A | 0.946 at A | V | audit_dc:5ad08e682f98 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v40 | X | function | (A): 1 at A | 0.991 at A | V | audit_dc:3e86beca53e9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v44 | X | function | (A): 1 at A | 1.027 at A | V | audit_dc:0f532724a87a |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60 | X | function | (A): 0 at !A, 1 at A | 0.254 at !A, 1.172 at A | V | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60_ccsnoise | X | function | (A): 0 at !A, 1 at A | 0.254 at !A, 1.172 at A | V | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v76 | X | function | (A): 0 at !A, 1 at A | 0.412 at !A, 1.318 at A | V | audit_dc:6b92a959051c |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | X | function | (A): 0 at !A, 1 at A | 0.492 at !A, 1.539 at A | V | audit_dc:0d7379261aaa |
| lpflow_lsbuf_lh_isowell_4 | tt_100C_1v80 | X | function | (A): 0 at !A | 1.799 at !A | V | audit_dc:6ac25d93cbd6 |

### 1.5 is_level_shifter, level_shifter_type and input_voltage_range

Table 1.5 lists the 54 findings of the level_shifter rule, sorted by cell and corner, from the runs
named in its last column (audit_dc, shifter).

| cell | corner | pin | attribute | declared | measured | unit | run |
|---|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_100C_1v65 | A | input_voltage_range | 1.200 to 2.100 | floor 0.781 (fails at 0.771) | V | shifter:64145eafceed |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_100C_1v95 | A | input_voltage_range | 1.200 to 2.100 | floor 0.787 (fails at 0.781) | V | shifter:de97f8bda606 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v56 | A | input_voltage_range | 1.200 to 2.100 | floor 0.944 (fails at 0.935) | V | shifter:06c6bda4990c |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v65 | A | input_voltage_range | 1.200 to 2.100 | floor 0.947 (fails at 0.937) | V | shifter:efce00aac567 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v76 | A | input_voltage_range | 1.200 to 2.100 | floor 0.942 (fails at 0.937) | V | shifter:3ee02943a5ad |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v95 | A | input_voltage_range | 1.200 to 2.100 | floor 0.939 (fails at 0.933) | V | shifter:6389666f3885 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v95_ccsnoise | A | input_voltage_range | 1.200 to 2.100 | floor 0.939 (fails at 0.933) | V | shifter:6389666f3885 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_100C_1v40 | A | input_voltage_range | 1.200 to 2.100 | floor 0.861 (fails at 0.853) | V | shifter:ab30ffb24ae9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_100C_1v60 | A | input_voltage_range | 1.200 to 2.100 | floor 0.897 (fails at 0.887) | V | shifter:081f0951da9b |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v28 | A | input_voltage_range | 1.200 to 2.100 | floor 1.039 (fails at 1.032) | V | shifter:9ec8133dea0c |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v35 | A | input_voltage_range | 1.200 to 2.100 | floor 1.001 (fails at 0.994) | V | shifter:1bb7f558c3e6 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v40 | A | input_voltage_range | 1.200 to 2.100 | floor 1.002 (fails at 0.994) | V | shifter:337cd6ac6af6 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v44 | A | input_voltage_range | 1.200 to 2.100 | floor 1.042 (fails at 1.034) | V | shifter:21773614a003 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v60 | A | input_voltage_range | 1.200 to 2.100 | floor 1.038 (fails at 1.028) | V | shifter:f0a6123ae7b9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v60_ccsnoise | A | input_voltage_range | 1.200 to 2.100 | floor 1.038 (fails at 1.028) | V | shifter:f0a6123ae7b9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v76 | A | input_voltage_range | 1.200 to 2.100 | floor 1.038 (fails at 1.032) | V | shifter:8966a3a0e066 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | tt_025C_1v80 | A | input_voltage_range | 1.200 to 2.100 | floor 0.925 (fails at 0.920) | V | shifter:2445613faf57 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | tt_100C_1v80 | A | input_voltage_range | 1.200 to 2.100 | floor 0.870 (fails at 0.865) | V | shifter:72405f6f45e5 |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v65 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (1.650 V at !A, 1.650 V at A) | V | audit_dc:dd155a1f7cde |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v65 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (1.650 V at !A, 1.650 V at A) | type | audit_dc:dd155a1f7cde |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v95 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (1.950 V at !A, 1.950 V at A) | V | audit_dc:a41c14271f41 |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v95 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (1.950 V at !A, 1.950 V at A) | type | audit_dc:a41c14271f41 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v56 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.264 V at !A, 1.234 V at A) | V | audit_dc:4c1ec7574c5a |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v56 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.264 V at !A, 1.234 V at A) | type | audit_dc:4c1ec7574c5a |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v65 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.353 V at !A, 1.318 V at A) | V | audit_dc:0ea9080760d8 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v65 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.353 V at !A, 1.318 V at A) | type | audit_dc:0ea9080760d8 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v76 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.461 V at !A, 1.421 V at A) | V | audit_dc:c10fd9a989a7 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v76 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.461 V at !A, 1.421 V at A) | type | audit_dc:c10fd9a989a7 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.649 V at !A, 1.601 V at A) | V | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.649 V at !A, 1.601 V at A) | type | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95_ccsnoise | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.649 V at !A, 1.601 V at A) | V | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95_ccsnoise | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.649 V at !A, 1.601 V at A) | type | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v40 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (1.390 V at !A, 1.394 V at A) | V | audit_dc:dff7cab4c5b9 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v40 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (1.390 V at !A, 1.394 V at A) | type | audit_dc:dff7cab4c5b9 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (1.590 V at !A, 1.594 V at A) | V | audit_dc:d1883d75e6b4 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (1.590 V at !A, 1.594 V at A) | type | audit_dc:d1883d75e6b4 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v28 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.022 V at !A, 0.884 V at A) | V | audit_dc:f3f32f9ada22 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v28 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.022 V at !A, 0.884 V at A) | type | audit_dc:f3f32f9ada22 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v35 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.040 V at !A, 0.946 V at A) | V | audit_dc:5ad08e682f98 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v35 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.040 V at !A, 0.946 V at A) | type | audit_dc:5ad08e682f98 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v40 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.067 V at !A, 0.991 V at A) | V | audit_dc:3e86beca53e9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v40 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.067 V at !A, 0.991 V at A) | type | audit_dc:3e86beca53e9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v44 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.099 V at !A, 1.027 V at A) | V | audit_dc:0f532724a87a |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v44 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.099 V at !A, 1.027 V at A) | type | audit_dc:0f532724a87a |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.254 V at !A, 1.172 V at A) | V | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.254 V at !A, 1.172 V at A) | type | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60_ccsnoise | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.254 V at !A, 1.172 V at A) | V | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60_ccsnoise | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.254 V at !A, 1.172 V at A) | type | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v76 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.412 V at !A, 1.318 V at A) | V | audit_dc:6b92a959051c |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v76 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.412 V at !A, 1.318 V at A) | type | audit_dc:6b92a959051c |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (0.492 V at !A, 1.539 V at A) | V | audit_dc:0d7379261aaa |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (0.492 V at !A, 1.539 V at A) | type | audit_dc:0d7379261aaa |
| lpflow_lsbuf_lh_isowell_4 | tt_100C_1v80 | A | input_voltage_range | 1.200 to 2.100 | none: X does not reach both levels at the corner's rails (1.799 V at !A, 1.799 V at A) | V | audit_dc:6ac25d93cbd6 |
| lpflow_lsbuf_lh_isowell_4 | tt_100C_1v80 | X | level_shifter_type | LH | none: X does not reach both levels at the corner's rails (1.799 V at !A, 1.799 V at A) | type | audit_dc:6ac25d93cbd6 |

### 1.6 setup_falling and hold_falling of the isolation latch

Table 1.6 lists the 16 findings of the constraint rule, sorted by cell and corner, from the runs
named in its last column (constraint).

| cell | corner | pin | attribute | declared | measured | unit | run |
|---|---|---|---|---|---|---|---|
| lpflow_inputisolatch_1 | ss_n40C_1v60 | D | hold_falling fall_constraint (SLEEP_B) | -2.6860 to 0.8241 | shipped below the measured entry by up to 0.2676 (SLEEP_B slew 0.5, D slew 0.01) | ns | constraint:b2e335e0dbc0 |
| lpflow_inputisolatch_1 | ss_n40C_1v60 | D | hold_falling rise_constraint (SLEEP_B) | -1.4372 to 2.0601 | shipped below the measured entry by up to 0.1118 (SLEEP_B slew 1.5, D slew 1.5) | ns | constraint:b2e335e0dbc0 |
| lpflow_inputisolatch_1 | ss_n40C_1v60 | D | setup_falling fall_constraint (SLEEP_B) | -0.4045 to 2.7412 | shipped at or above every measured entry, by up to 0.4716 | ns | constraint:b2e335e0dbc0 |
| lpflow_inputisolatch_1 | ss_n40C_1v60 | D | setup_falling rise_constraint (SLEEP_B) | -2.0231 to 1.4778 | shipped below the measured entry by up to 0.0426 (SLEEP_B slew 0.01, D slew 0.5) | ns | constraint:b2e335e0dbc0 |
| lpflow_inputisolatch_1 | ss_n40C_1v60_ccsnoise | D | hold_falling fall_constraint (SLEEP_B) | -2.6860 to 0.8241 | shipped below the measured entry by up to 0.2676 (SLEEP_B slew 0.5, D slew 0.01) | ns | constraint:b2e335e0dbc0 |
| lpflow_inputisolatch_1 | ss_n40C_1v60_ccsnoise | D | hold_falling rise_constraint (SLEEP_B) | -1.4372 to 2.0601 | shipped below the measured entry by up to 0.1118 (SLEEP_B slew 1.5, D slew 1.5) | ns | constraint:b2e335e0dbc0 |
| lpflow_inputisolatch_1 | ss_n40C_1v60_ccsnoise | D | setup_falling fall_constraint (SLEEP_B) | -0.4045 to 2.7412 | shipped at or above every measured entry, by up to 0.4716 | ns | constraint:b2e335e0dbc0 |
| lpflow_inputisolatch_1 | ss_n40C_1v60_ccsnoise | D | setup_falling rise_constraint (SLEEP_B) | -2.0231 to 1.4778 | shipped below the measured entry by up to 0.0426 (SLEEP_B slew 0.01, D slew 0.5) | ns | constraint:b2e335e0dbc0 |
| lpflow_inputisolatch_1 | tt_025C_1v80 | D | hold_falling fall_constraint (SLEEP_B) | -0.5764 to -0.0116 | shipped below the measured entry by up to 0.0803 (SLEEP_B slew 1.5, D slew 1.5) | ns | constraint:6787271bcedb |
| lpflow_inputisolatch_1 | tt_025C_1v80 | D | hold_falling rise_constraint (SLEEP_B) | -0.2090 to 0.3619 | shipped below the measured entry by up to 0.0722 (SLEEP_B slew 0.01, D slew 1.5) | ns | constraint:6787271bcedb |
| lpflow_inputisolatch_1 | tt_025C_1v80 | D | setup_falling fall_constraint (SLEEP_B) | 0.1511 to 0.6097 | shipped at or above every measured entry, by up to 0.1705 | ns | constraint:6787271bcedb |
| lpflow_inputisolatch_1 | tt_025C_1v80 | D | setup_falling rise_constraint (SLEEP_B) | -0.3420 to 0.2203 | shipped below the measured entry by up to 0.0204 (SLEEP_B slew 0.5, D slew 0.01) | ns | constraint:6787271bcedb |
| lpflow_inputisolatch_1 | tt_100C_1v80 | D | hold_falling fall_constraint (SLEEP_B) | -0.4873 to -0.0678 | shipped below the measured entry by up to 0.0976 (SLEEP_B slew 1.5, D slew 1.5) | ns | constraint:88c86550af23 |
| lpflow_inputisolatch_1 | tt_100C_1v80 | D | hold_falling rise_constraint (SLEEP_B) | -0.1919 to 0.2740 | shipped below the measured entry by up to 0.0728 (SLEEP_B slew 0.01, D slew 1.5) | ns | constraint:88c86550af23 |
| lpflow_inputisolatch_1 | tt_100C_1v80 | D | setup_falling fall_constraint (SLEEP_B) | 0.2085 to 0.5157 | shipped at or above every measured entry, by up to 0.1866 | ns | constraint:88c86550af23 |
| lpflow_inputisolatch_1 | tt_100C_1v80 | D | setup_falling rise_constraint (SLEEP_B) | -0.2541 to 0.1995 | shipped below the measured entry by up to 0.0139 (SLEEP_B slew 0.5, D slew 0.01) | ns | constraint:88c86550af23 |

### 1.7 voltage_map and operating_conditions

Table 1.7 lists the 36 findings of the voltage_map rule, sorted by cell and corner, from the runs
named in its last column (audit_dc, shifter).

| cell | corner | pin | attribute | declared | measured | unit | run |
|---|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_100C_1v65 | VPWRIN | voltage_map (VPWRIN) | 1.650 (VPWR 1.650) | VPWRIN from 0.781 (floor) to below VPWR (1.650) for a shift up | V | shifter:64145eafceed |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_100C_1v95 | VPWRIN | voltage_map (VPWRIN) | 1.950 (VPWR 1.950) | VPWRIN from 0.787 (floor) to below VPWR (1.950) for a shift up | V | shifter:de97f8bda606 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v56 | VPWRIN | voltage_map (VPWRIN) | 1.560 (VPWR 1.560) | VPWRIN from 0.944 (floor) to below VPWR (1.560) for a shift up | V | shifter:06c6bda4990c |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v65 | VPWRIN | voltage_map (VPWRIN) | 1.650 (VPWR 1.650) | VPWRIN from 0.947 (floor) to below VPWR (1.650) for a shift up | V | shifter:efce00aac567 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v76 | VPWRIN | voltage_map (VPWRIN) | 1.760 (VPWR 1.760) | VPWRIN from 0.942 (floor) to below VPWR (1.760) for a shift up | V | shifter:3ee02943a5ad |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v95 | VPWRIN | voltage_map (VPWRIN) | 1.950 (VPWR 1.950) | VPWRIN from 0.939 (floor) to below VPWR (1.950) for a shift up | V | shifter:6389666f3885 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ff_n40C_1v95_ccsnoise | VPWRIN | voltage_map (VPWRIN) | 1.950 (VPWR 1.950) | VPWRIN from 0.939 (floor) to below VPWR (1.950) for a shift up | V | shifter:6389666f3885 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_100C_1v40 | VPWRIN | voltage_map (VPWRIN) | 1.400 (VPWR 1.400) | VPWRIN from 0.861 (floor) to below VPWR (1.400) for a shift up | V | shifter:ab30ffb24ae9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_100C_1v60 | VPWRIN | voltage_map (VPWRIN) | 1.600 (VPWR 1.600) | VPWRIN from 0.897 (floor) to below VPWR (1.600) for a shift up | V | shifter:081f0951da9b |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v28 | VPWRIN | voltage_map (VPWRIN) | 1.280 (VPWR 1.280) | VPWRIN from 1.039 (floor) to below VPWR (1.280) for a shift up | V | shifter:9ec8133dea0c |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v35 | VPWRIN | voltage_map (VPWRIN) | 1.350 (VPWR 1.350) | VPWRIN from 1.001 (floor) to below VPWR (1.350) for a shift up | V | shifter:1bb7f558c3e6 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v40 | VPWRIN | voltage_map (VPWRIN) | 1.400 (VPWR 1.400) | VPWRIN from 1.002 (floor) to below VPWR (1.400) for a shift up | V | shifter:337cd6ac6af6 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v44 | VPWRIN | voltage_map (VPWRIN) | 1.440 (VPWR 1.440) | VPWRIN from 1.042 (floor) to below VPWR (1.440) for a shift up | V | shifter:21773614a003 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v60 | VPWRIN | voltage_map (VPWRIN) | 1.600 (VPWR 1.600) | VPWRIN from 1.038 (floor) to below VPWR (1.600) for a shift up | V | shifter:f0a6123ae7b9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v60_ccsnoise | VPWRIN | voltage_map (VPWRIN) | 1.600 (VPWR 1.600) | VPWRIN from 1.038 (floor) to below VPWR (1.600) for a shift up | V | shifter:f0a6123ae7b9 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v76 | VPWRIN | voltage_map (VPWRIN) | 1.760 (VPWR 1.760) | VPWRIN from 1.038 (floor) to below VPWR (1.760) for a shift up | V | shifter:8966a3a0e066 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | tt_025C_1v80 | VPWRIN | voltage_map (VPWRIN) | 1.800 (VPWR 1.800) | VPWRIN from 0.925 (floor) to below VPWR (1.800) for a shift up | V | shifter:2445613faf57 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | tt_100C_1v80 | VPWRIN | voltage_map (VPWRIN) | 1.800 (VPWR 1.800) | VPWRIN from 0.870 (floor) to below VPWR (1.800) for a shift up | V | shifter:72405f6f45e5 |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v65 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.650 (VPWR 1.650) | none: X does not reach both levels at the corner's rails (1.650 V at !A, 1.650 V at A) | V | audit_dc:dd155a1f7cde |
| lpflow_lsbuf_lh_isowell_4 | ff_100C_1v95 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.950 (VPWR 1.950) | none: X does not reach both levels at the corner's rails (1.950 V at !A, 1.950 V at A) | V | audit_dc:a41c14271f41 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v56 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.560 (VPWR 1.560) | none: X does not reach both levels at the corner's rails (0.264 V at !A, 1.234 V at A) | V | audit_dc:4c1ec7574c5a |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v65 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.650 (VPWR 1.650) | none: X does not reach both levels at the corner's rails (0.353 V at !A, 1.318 V at A) | V | audit_dc:0ea9080760d8 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v76 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.760 (VPWR 1.760) | none: X does not reach both levels at the corner's rails (0.461 V at !A, 1.421 V at A) | V | audit_dc:c10fd9a989a7 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.950 (VPWR 1.950) | none: X does not reach both levels at the corner's rails (0.649 V at !A, 1.601 V at A) | V | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ff_n40C_1v95_ccsnoise | LOWLVPWR | voltage_map (LOWLVPWR) | 1.950 (VPWR 1.950) | none: X does not reach both levels at the corner's rails (0.649 V at !A, 1.601 V at A) | V | audit_dc:82c1ba6ef838 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v40 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.400 (VPWR 1.400) | none: X does not reach both levels at the corner's rails (1.390 V at !A, 1.394 V at A) | V | audit_dc:dff7cab4c5b9 |
| lpflow_lsbuf_lh_isowell_4 | ss_100C_1v60 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.600 (VPWR 1.600) | none: X does not reach both levels at the corner's rails (1.590 V at !A, 1.594 V at A) | V | audit_dc:d1883d75e6b4 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v28 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.280 (VPWR 1.280) | none: X does not reach both levels at the corner's rails (0.022 V at !A, 0.884 V at A) | V | audit_dc:f3f32f9ada22 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v35 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.350 (VPWR 1.350) | none: X does not reach both levels at the corner's rails (0.040 V at !A, 0.946 V at A) | V | audit_dc:5ad08e682f98 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v40 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.400 (VPWR 1.400) | none: X does not reach both levels at the corner's rails (0.067 V at !A, 0.991 V at A) | V | audit_dc:3e86beca53e9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v44 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.440 (VPWR 1.440) | none: X does not reach both levels at the corner's rails (0.099 V at !A, 1.027 V at A) | V | audit_dc:0f532724a87a |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.600 (VPWR 1.600) | none: X does not reach both levels at the corner's rails (0.254 V at !A, 1.172 V at A) | V | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v60_ccsnoise | LOWLVPWR | voltage_map (LOWLVPWR) | 1.600 (VPWR 1.600) | none: X does not reach both levels at the corner's rails (0.254 V at !A, 1.172 V at A) | V | audit_dc:d12ce76ec3f9 |
| lpflow_lsbuf_lh_isowell_4 | ss_n40C_1v76 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.760 (VPWR 1.760) | none: X does not reach both levels at the corner's rails (0.412 V at !A, 1.318 V at A) | V | audit_dc:6b92a959051c |
| lpflow_lsbuf_lh_isowell_4 | tt_025C_1v80 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.800 (VPWR 1.800) | none: X does not reach both levels at the corner's rails (0.492 V at !A, 1.539 V at A) | V | audit_dc:0d7379261aaa |
| lpflow_lsbuf_lh_isowell_4 | tt_100C_1v80 | LOWLVPWR | voltage_map (LOWLVPWR) | 1.800 (VPWR 1.800) | none: X does not reach both levels at the corner's rails (1.799 V at !A, 1.799 V at A) | V | audit_dc:6ac25d93cbd6 |

## 2 Rules that found nothing

These rules ran on every audited cell and corner and found every declared value equal to the measured one:

- is_isolation_cell and isolation_cell_enable_pin.
- clamp with the source domain off.

## 3 What was not audited

The audit reads the groups of the audited cells and the library header of each file; the rest of a file is checked
only for balanced braces. These attributes were not compared, and why:

- Timing, power and capacitance tables: signoff's models checks judge PILS's own tables, and the shipped tables are
  not measured here.
- The top of input_voltage_range and output_voltage_range: the shifter is run with its input rail up to
  0.3 V above VPWR only, so no upper limit is measured.
- power_down_function, always_on, level_shifter_data_pin and isolation_cell_data_pin: no rule of the audit reads them.
- The isolation latch's setup and hold at corners where the written model has no kit SPICE flavour (it has
  tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60), and its enable-to-output timing, which comes with
  the next release.

## 4 Findings the specification names

Table 4.1 gives, for each finding that the specification names, the corners where it holds (its rows are in
section 1) and each corner where it was not found, with the measured value and the run.

| finding | holds at | not found at (measured, run) |
|---|---|---|
| lpflow_lsbuf_lh_isowell_4: X never falls | 14 of 18: ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ff_n40C_1v95_ccsnoise, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v60, ss_n40C_1v60_ccsnoise, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80 | ss_n40C_1v28 (X at 0.022 V with A at 0, audit_dc:f3f32f9ada22); ss_n40C_1v35 (X at 0.040 V with A at 0, audit_dc:5ad08e682f98); ss_n40C_1v40 (X at 0.067 V with A at 0, audit_dc:3e86beca53e9); ss_n40C_1v44 (X at 0.099 V with A at 0, audit_dc:0f532724a87a) |
| lpflow_clkinvkapwr_2: VPWR reaches no device | 18 of 18: ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ff_n40C_1v95_ccsnoise, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v60_ccsnoise, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80 | none |
| voltage_map: LOWLVPWR = VPWRIN = VPWR | 18 of 18: ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ff_n40C_1v95_ccsnoise, ss_100C_1v40, ss_100C_1v60, ss_n40C_1v28, ss_n40C_1v35, ss_n40C_1v40, ss_n40C_1v44, ss_n40C_1v60, ss_n40C_1v60_ccsnoise, ss_n40C_1v76, tt_025C_1v80, tt_100C_1v80 | none |

Table 4.2 gives the input_voltage_range that lpflow_lsbuf_lh_hl_isowell_tap_2 declares at each corner against the floor that
pils::shifter measured there: the lowest VPWRIN at which A to X switches both ways within the corner's delay_limit.

| corner | declared | measured floor (V) | fails at (V) | level_shifter_type declared, measured | run |
|---|---|---|---|---|---|
| ff_100C_1v65 | 1.200 to 2.100 | 0.781 | 0.771 | HL_LH, HL_LH | shifter:64145eafceed |
| ff_100C_1v95 | 1.200 to 2.100 | 0.787 | 0.781 | HL_LH, HL_LH | shifter:de97f8bda606 |
| ff_n40C_1v56 | 1.200 to 2.100 | 0.944 | 0.935 | HL_LH, HL_LH | shifter:06c6bda4990c |
| ff_n40C_1v65 | 1.200 to 2.100 | 0.947 | 0.937 | HL_LH, HL_LH | shifter:efce00aac567 |
| ff_n40C_1v76 | 1.200 to 2.100 | 0.942 | 0.937 | HL_LH, HL_LH | shifter:3ee02943a5ad |
| ff_n40C_1v95 | 1.200 to 2.100 | 0.939 | 0.933 | HL_LH, HL_LH | shifter:6389666f3885 |
| ff_n40C_1v95_ccsnoise | 1.200 to 2.100 | 0.939 | 0.933 | HL_LH, HL_LH | shifter:6389666f3885 |
| ss_100C_1v40 | 1.200 to 2.100 | 0.861 | 0.853 | HL_LH, HL_LH | shifter:ab30ffb24ae9 |
| ss_100C_1v60 | 1.200 to 2.100 | 0.897 | 0.887 | HL_LH, HL_LH | shifter:081f0951da9b |
| ss_n40C_1v28 | 1.200 to 2.100 | 1.039 | 1.032 | HL_LH, HL_LH | shifter:9ec8133dea0c |
| ss_n40C_1v35 | 1.200 to 2.100 | 1.001 | 0.994 | HL_LH, HL_LH | shifter:1bb7f558c3e6 |
| ss_n40C_1v40 | 1.200 to 2.100 | 1.002 | 0.994 | HL_LH, HL_LH | shifter:337cd6ac6af6 |
| ss_n40C_1v44 | 1.200 to 2.100 | 1.042 | 1.034 | HL_LH, HL_LH | shifter:21773614a003 |
| ss_n40C_1v60 | 1.200 to 2.100 | 1.038 | 1.028 | HL_LH, HL_LH | shifter:f0a6123ae7b9 |
| ss_n40C_1v60_ccsnoise | 1.200 to 2.100 | 1.038 | 1.028 | HL_LH, HL_LH | shifter:f0a6123ae7b9 |
| ss_n40C_1v76 | 1.200 to 2.100 | 1.038 | 1.032 | HL_LH, HL_LH | shifter:8966a3a0e066 |
| tt_025C_1v80 | 1.200 to 2.100 | 0.925 | 0.920 | HL_LH, HL_LH | shifter:2445613faf57 |
| tt_100C_1v80 | 1.200 to 2.100 | 0.870 | 0.865 | HL_LH, HL_LH | shifter:72405f6f45e5 |

## 5 How each rule measures

Table 5.1 gives the measurement behind each rule. Bounds come from spec/limits.tcl: a level is 0 or 1 within
settle_share (10%) of its rail, a rail is lowered by shifter_rail_step
(0.3 V), a clamp is watched for clamp_window (100 ns), and the floor is bisected to
floor_resolution (0.010 V) at floor_slew (0.1 ns) and floor_load (0.005 pf).

| rule | measured by |
|---|---|
| pg_pin | the subckt's ports and the devices each reaches (a channel makes a power or ground pin, a body only a well pin); the voltage_map of the file; a pin that reaches no device is also lowered in the DC run |
| related | the rails that source the devices a pin drives or is driven by, walked through series devices in the netlist, each confirmed by the DC run: a node on those devices, sitting at the rail, follows it by at least half the step when that rail alone is lowered |
| function | the DC level of each output at every input assignment against the declared function; enabled isolation states belong to the clamp rule and a closed latch holds |
| level_shifter | a cell whose input and output devices sit on different rails; pils::shifter bisects the lowest input rail at which both edges switch within the corner's delay_limit, inside a bracket whose ends are checked first, then runs LH with the input rail halfway between that floor and VPWR and HL with it shifter_rail_step above VPWR; the declared floor must lie in the last bracket (within floor_resolution). A shifter that fails with its input rail at VPWR has no floor below VPWR, and its findings give that run instead of a direction |
| isolation | the input levels that hold every output at one level whatever the other inputs do (DC states; a latch by hold runs from each stored level); the declared enable pin must be one of them. In inputiso1p and isobufsrc the data input forces the output too (X = A or SLEEP, X = A and not SLEEP), so the measurement cannot tell which pin is meant as the enable |
| clamp | clamp.sp: the declared enable at the level at which the declared function is constant (a latch: closed, holding each level), the data input taken to mid-rail and then left there or let float on its gate capacitance; the output's level and the time it holds within settle_share |
| constraint | the written model's setup_falling and hold_falling of the latch (decks/constraint.sp on the kit SPICE, by bisection; the rule is in its header), read from its cached run where the written model has the corner: each measured entry against the shipped table interpolated at the same slews inside its index range, beyond the bisection's last step |
| voltage_map | each rail against the corner's name (VPWR, KAPWR and VPB at its voltage, VGND, VNB and VSS at 0 V, LOWLVPWR and VPWRIN at the _lv voltage or else the name's); operating_conditions against the name; each shifter's input rail against the range in which the shifter measured switches with its input below VPWR |

## 6 Runs

Table 6.1 lists the 163 ngspice sessions behind the findings, each by its deck under build/decks/.

| run | deck | transients |
|---|---|---|
| audit_dc:23f6db73e322 | audit/audit_dc/ff_100C_1v65/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:2574e573bd56 | audit/audit_dc/ff_100C_1v65/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:9614374f89b7 | audit/audit_dc/ff_100C_1v65/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:f9b38061d466 | audit/audit_dc/ff_100C_1v65/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:762a4ac29436 | audit/audit_dc/ff_100C_1v65/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:dd155a1f7cde | audit/audit_dc/ff_100C_1v65/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:cc7554d8080c | audit/audit_dc/ff_100C_1v95/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:a3f17263763d | audit/audit_dc/ff_100C_1v95/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:b95a7492a4f7 | audit/audit_dc/ff_100C_1v95/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:dce380a4ad85 | audit/audit_dc/ff_100C_1v95/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:0ca4e4c408c6 | audit/audit_dc/ff_100C_1v95/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:a41c14271f41 | audit/audit_dc/ff_100C_1v95/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:4b0e7119e4f4 | audit/audit_dc/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:e295f029c8e6 | audit/audit_dc/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:b357f6bbc844 | audit/audit_dc/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:3010ebc98c5c | audit/audit_dc/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:d19abe5973d9 | audit/audit_dc/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:4c1ec7574c5a | audit/audit_dc/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:144ec7e0d1b5 | audit/audit_dc/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:ac636484d2ff | audit/audit_dc/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:748be758866f | audit/audit_dc/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:f892b13eeffc | audit/audit_dc/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:1fe01c7c710b | audit/audit_dc/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:0ea9080760d8 | audit/audit_dc/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:93fbe8800590 | audit/audit_dc/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:eb844b9c162b | audit/audit_dc/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:e61196ca2537 | audit/audit_dc/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:de6cc5e1a0be | audit/audit_dc/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:a659d7adef5e | audit/audit_dc/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:c10fd9a989a7 | audit/audit_dc/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:22c6ba701b6b | audit/audit_dc/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:465cbae33427 | audit/audit_dc/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:6f6f80519cda | audit/audit_dc/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:6e7b5dac82e9 | audit/audit_dc/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:e48d36c7c005 | audit/audit_dc/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:82c1ba6ef838 | audit/audit_dc/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:cdddd155aaf8 | audit/audit_dc/ss_100C_1v40/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:eb46144b03d3 | audit/audit_dc/ss_100C_1v40/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:62ea9b75a009 | audit/audit_dc/ss_100C_1v40/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:f4514783bb39 | audit/audit_dc/ss_100C_1v40/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:fa1bf3022ece | audit/audit_dc/ss_100C_1v40/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:dff7cab4c5b9 | audit/audit_dc/ss_100C_1v40/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:5ff57c4f4631 | audit/audit_dc/ss_100C_1v60/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:c77fe88983f0 | audit/audit_dc/ss_100C_1v60/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:8f9ed9ba629d | audit/audit_dc/ss_100C_1v60/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:7ce3462eed8e | audit/audit_dc/ss_100C_1v60/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:4bbc07cfa889 | audit/audit_dc/ss_100C_1v60/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:d1883d75e6b4 | audit/audit_dc/ss_100C_1v60/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:af2155ca0cab | audit/audit_dc/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:154eff078ca2 | audit/audit_dc/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:656a74ddb574 | audit/audit_dc/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:53f6a9ec2d7b | audit/audit_dc/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:bf8706b6d311 | audit/audit_dc/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:f3f32f9ada22 | audit/audit_dc/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:a53df4269b57 | audit/audit_dc/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:7a9a9e18534d | audit/audit_dc/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:26ae6a830af1 | audit/audit_dc/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:6277502a84d0 | audit/audit_dc/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:b669f30960e8 | audit/audit_dc/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:5ad08e682f98 | audit/audit_dc/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:aabc7b775b3e | audit/audit_dc/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:4d24fc3b9056 | audit/audit_dc/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:9150feec9c2f | audit/audit_dc/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:ec1edf83043c | audit/audit_dc/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:446978d37e37 | audit/audit_dc/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:3e86beca53e9 | audit/audit_dc/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:684c56c00709 | audit/audit_dc/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:b34a8b24fc8a | audit/audit_dc/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:454cbd15c50b | audit/audit_dc/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:7594b9589a2b | audit/audit_dc/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:2538d6927c90 | audit/audit_dc/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:0f532724a87a | audit/audit_dc/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:314ff8ae9be4 | audit/audit_dc/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:4d062f1d9ecf | audit/audit_dc/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:e5765d40f26a | audit/audit_dc/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:4a6a3968ad18 | audit/audit_dc/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:5fc453ca25d3 | audit/audit_dc/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:d12ce76ec3f9 | audit/audit_dc/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:c2c91161c13f | audit/audit_dc/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:98f6217f20ec | audit/audit_dc/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:c7aaa5aecf27 | audit/audit_dc/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:ee1ea886899c | audit/audit_dc/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:a49067407709 | audit/audit_dc/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:6b92a959051c | audit/audit_dc/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:a6d5ec0252d7 | audit/audit_dc/tt_025C_1v80/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:23386806e893 | audit/audit_dc/tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:d4aa8d64a3f2 | audit/audit_dc/tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:7ea4c463e2fb | audit/audit_dc/tt_025C_1v80/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:5fe459b113d2 | audit/audit_dc/tt_025C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:0d7379261aaa | audit/audit_dc/tt_025C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| audit_dc:e12a38d7d7e6 | audit/audit_dc/tt_100C_1v80/sky130_fd_sc_hd__lpflow_clkinvkapwr_2 | 0 |
| audit_dc:43fa1001083d | audit/audit_dc/tt_100C_1v80/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 0 |
| audit_dc:d3dc34417f96 | audit/audit_dc/tt_100C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 8 |
| audit_dc:893f74c04c73 | audit/audit_dc/tt_100C_1v80/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 0 |
| audit_dc:c8f3f932f63a | audit/audit_dc/tt_100C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 0 |
| audit_dc:6ac25d93cbd6 | audit/audit_dc/tt_100C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 | 0 |
| clamp:1bb76672bd90 | audit/clamp/ff_100C_1v65/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:535ec9a92602 | audit/clamp/ff_100C_1v65/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:bf1a6256c795 | audit/clamp/ff_100C_1v65/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:2198ccf5d88e | audit/clamp/ff_100C_1v95/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:ccd71de61fd0 | audit/clamp/ff_100C_1v95/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:9625dd74a3d8 | audit/clamp/ff_100C_1v95/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:b358ec44baed | audit/clamp/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:6b7c7e8016d0 | audit/clamp/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:32a984592110 | audit/clamp/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:2b50610f523b | audit/clamp/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:cce9aac29a82 | audit/clamp/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:b1d8a2ffbf19 | audit/clamp/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:3250d9ee1463 | audit/clamp/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:e0345479e348 | audit/clamp/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:0fd1484bbc4d | audit/clamp/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:6eb3b37dd7e3 | audit/clamp/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:5678dcf40e1c | audit/clamp/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:7755cd65396b | audit/clamp/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:8111ac436c59 | audit/clamp/ss_100C_1v40/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:d97a0776164b | audit/clamp/ss_100C_1v40/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:04ad9f0fe7ef | audit/clamp/ss_100C_1v40/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:c6ab609f0b8a | audit/clamp/ss_100C_1v60/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:646c316562e0 | audit/clamp/ss_100C_1v60/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:169d9e169b52 | audit/clamp/ss_100C_1v60/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:8fd00070a622 | audit/clamp/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:645570196366 | audit/clamp/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:46606ee0df39 | audit/clamp/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:a7e61ea92dcb | audit/clamp/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:6fce191324ac | audit/clamp/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:ef35386ab294 | audit/clamp/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:5804c2d5c077 | audit/clamp/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:99a1c5a3a7bd | audit/clamp/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:fe61dffd1f25 | audit/clamp/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:7e1a2641ca0d | audit/clamp/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:e5e99bf859af | audit/clamp/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:9e723cb2b7aa | audit/clamp/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:74267455233d | audit/clamp/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:6b45d06dfd19 | audit/clamp/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:00499fc3c3c3 | audit/clamp/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:1ece7b14d7e1 | audit/clamp/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:a59e1abe464c | audit/clamp/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:fdf15b5bdf11 | audit/clamp/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:37decfbbcc88 | audit/clamp/tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:c85f0e565adb | audit/clamp/tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:9ac7f7110ac5 | audit/clamp/tt_025C_1v80/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| clamp:a53aea960543 | audit/clamp/tt_100C_1v80/sky130_fd_sc_hd__lpflow_inputiso1p_1 | 2 |
| clamp:d2cadf7bcfae | audit/clamp/tt_100C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 4 |
| clamp:f68c09dac0b1 | audit/clamp/tt_100C_1v80/sky130_fd_sc_hd__lpflow_isobufsrc_8 | 2 |
| constraint:b2e335e0dbc0 | constraint/plain/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 432 |
| constraint:6787271bcedb | constraint/plain/tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 432 |
| constraint:88c86550af23 | constraint/plain/tt_100C_1v80/sky130_fd_sc_hd__lpflow_inputisolatch_1 | 432 |
| shifter:64145eafceed | shifter/plain/ff_100C_1v65/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:de97f8bda606 | shifter/plain/ff_100C_1v95/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 12 |
| shifter:06c6bda4990c | shifter/plain/ff_n40C_1v56/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:efce00aac567 | shifter/plain/ff_n40C_1v65/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:3ee02943a5ad | shifter/plain/ff_n40C_1v76/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 12 |
| shifter:6389666f3885 | shifter/plain/ff_n40C_1v95/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 12 |
| shifter:ab30ffb24ae9 | shifter/plain/ss_100C_1v40/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:081f0951da9b | shifter/plain/ss_100C_1v60/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:9ec8133dea0c | shifter/plain/ss_n40C_1v28/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:1bb7f558c3e6 | shifter/plain/ss_n40C_1v35/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:337cd6ac6af6 | shifter/plain/ss_n40C_1v40/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:21773614a003 | shifter/plain/ss_n40C_1v44/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:f0a6123ae7b9 | shifter/plain/ss_n40C_1v60/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 11 |
| shifter:8966a3a0e066 | shifter/plain/ss_n40C_1v76/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 12 |
| shifter:2445613faf57 | shifter/plain/tt_025C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 12 |
| shifter:72405f6f45e5 | shifter/plain/tt_100C_1v80/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 | 12 |

This command ran 129 sessions (344 transients) and found 40 in the
cache, with 4 workers at most, in 223 s of wall time.
