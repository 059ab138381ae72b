# Kit study: the written cells at every shipped corner

Generated file: written by `pils kit-study -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2" -jobs 4` (lib/pils/study.tcl) at commit c52f1806dca9 with uncommitted changes; do not edit.
Not part of CI. Every figure below is read from signoff 1.6c's report.json and
models/reference.CORNER.csv of the run that the table names.

The written cells (lpflow_lsbuf_lh_hl_isowell_tap_2, lpflow_inputiso1p_1, lpflow_isobufsrc_8, lpflow_clkinvkapwr_2) are characterised at each shipped
sky130_fd_sc_hd corner, with the process section of the file's name, the temperature of its
operating_conditions, every rail from its voltage_map, and its own header (units, thresholds, slew derate).
The Liberty is written under build/kit-study/lib/FLAVOUR/CORNER/. Signoff's reference check then
compares every delay and slew entry with the kit's own table of that corner, and its arcs check
simulates each table again at one grid point and one point between grid points. The kit median is the
median of |PILS / kit - 1| over a corner's entries; its bound is 10% on Magic's C-only
extraction of the kit layout (flavour c) and 25% on the kit's plain SPICE. An arc passes
within 5% or 2 ps of ngspice.

Each run is `signoff run build/kit-study/NAME.toml --only reference,arcs` (with -j N where the
command above gives -jobs N), NAME being the run column's kit-study_FLAVOUR_CORNER. The configurations
are written by the command above and are not committed.

## 1. Which netlist the shipped tables follow

A shipped corner follows the kit's own device models on a netlist where the kit median of that flavour
is within signoff's bound. Table 1 gives each corner's kit median on both flavours and the netlists it
follows; the runs are those of table 2.

| corner | kit median, extracted | kit median, plain | follows |
|---|---|---|---|
| ff_100C_1v65 | 13.7% | 13.5% | plain |
| ff_100C_1v95 | 14.1% | 15.2% | plain |
| ff_n40C_1v56 | 12.5% | 12.7% | plain |
| ff_n40C_1v65 | 12.8% | 13.2% | plain |
| ff_n40C_1v76 | 13.2% | 13.6% | plain |
| ff_n40C_1v95 | 12.9% | 14.4% | plain |
| ff_n40C_1v95_ccsnoise | 12.9% | 14.4% | plain |
| ss_100C_1v40 | 15.7% | 27.5% | neither |
| ss_100C_1v60 | 14.2% | 26.5% | neither |
| ss_n40C_1v28 | 11.0% (1 of 4 cells) | 24.6% (2 of 4 cells) | plain |
| ss_n40C_1v35 | 9.4% (3 of 4 cells) | 25.2% | extracted |
| ss_n40C_1v40 | 9.3% (3 of 4 cells) | 25.8% | extracted |
| ss_n40C_1v44 | 9.2% (3 of 4 cells) | 25.1% | extracted |
| ss_n40C_1v60 | 8.1% (3 of 4 cells) | 24.4% | extracted and plain |
| ss_n40C_1v60_ccsnoise | 8.1% (3 of 4 cells) | 24.4% | extracted and plain |
| ss_n40C_1v76 | 7.7% (3 of 4 cells) | 24.3% | extracted and plain |
| tt_025C_1v80 | 7.7% | 15.7% | extracted and plain |
| tt_100C_1v80 | 7.6% | 17.1% | extracted and plain |

The shipped tables of ss_n40C_1v60, ss_n40C_1v60_ccsnoise, ss_n40C_1v76, tt_025C_1v80 and tt_100C_1v80 follow the kit's models on both netlists.
The shipped tables of ss_n40C_1v35, ss_n40C_1v40 and ss_n40C_1v44 follow the kit's models on the extracted netlist only.
The shipped tables of ff_100C_1v65, ff_100C_1v95, ff_n40C_1v56, ff_n40C_1v65, ff_n40C_1v76, ff_n40C_1v95, ff_n40C_1v95_ccsnoise and ss_n40C_1v28 follow the kit's models on the plain netlist only.
The shipped tables of ss_100C_1v40 and ss_100C_1v60 follow the kit's models on neither netlist.

## 2. Kit median per corner, flavour and cell

Table 2 gives signoff's kit median of each corner and flavour (report.json, figure
kit_median_error_CORNER_NETLIST_pct) and, from the run's reference csv, the median of each cell's entries.

| corner | flavour | kit median | reference item | lpflow_lsbuf_lh_hl_isowell_tap_2 | lpflow_inputiso1p_1 | lpflow_isobufsrc_8 | lpflow_clkinvkapwr_2 | entries | run |
|---|---|---|---|---|---|---|---|---|---|
| ff_100C_1v65 | c | 13.7% | fail | 17.5% | 21.8% | 11.9% | 9.3% | 2284 | kit-study_c_ff_100C_1v65 |
| ff_100C_1v65 | plain | 13.5% | pass | 13.1% | 9.6% | 15.8% | 10.7% | 2284 | kit-study_plain_ff_100C_1v65 |
| ff_100C_1v95 | c | 14.1% | fail | 18.0% | 19.6% | 12.8% | 9.5% | 2284 | kit-study_c_ff_100C_1v95 |
| ff_100C_1v95 | plain | 15.2% | pass | 14.4% | 11.0% | 17.8% | 11.5% | 2284 | kit-study_plain_ff_100C_1v95 |
| ff_n40C_1v56 | c | 12.5% | fail | 16.4% | 21.9% | 11.1% | 8.1% | 2052 | kit-study_c_ff_n40C_1v56 |
| ff_n40C_1v56 | plain | 12.7% | pass | 11.1% | 8.6% | 16.9% | 7.9% | 2052 | kit-study_plain_ff_n40C_1v56 |
| ff_n40C_1v65 | c | 12.8% | fail | 14.5% | 21.2% | 11.8% | 8.7% | 2196 | kit-study_c_ff_n40C_1v65 |
| ff_n40C_1v65 | plain | 13.2% | pass | 13.0% | 9.5% | 17.5% | 8.0% | 2196 | kit-study_plain_ff_n40C_1v65 |
| ff_n40C_1v76 | c | 13.2% | fail | 13.7% | 21.2% | 12.9% | 9.3% | 2284 | kit-study_c_ff_n40C_1v76 |
| ff_n40C_1v76 | plain | 13.6% | pass | 13.3% | 10.5% | 17.4% | 8.2% | 2284 | kit-study_plain_ff_n40C_1v76 |
| ff_n40C_1v95 | c | 12.9% | fail | 13.7% | 19.6% | 12.8% | 9.7% | 2284 | kit-study_c_ff_n40C_1v95 |
| ff_n40C_1v95 | plain | 14.4% | pass | 12.3% | 11.8% | 17.8% | 9.1% | 2284 | kit-study_plain_ff_n40C_1v95 |
| ff_n40C_1v95_ccsnoise | c | 12.9% | fail | 13.7% | 19.6% | 12.8% | 9.7% | 2284 | kit-study_c_ff_n40C_1v95_ccsnoise |
| ff_n40C_1v95_ccsnoise | plain | 14.4% | pass | 12.3% | 11.8% | 17.8% | 9.1% | 2284 | kit-study_plain_ff_n40C_1v95_ccsnoise |
| ss_100C_1v40 | c | 15.7% | fail | 12.6% | 9.1% | 23.3% | 9.0% | 2284 | kit-study_c_ss_100C_1v40 |
| ss_100C_1v40 | plain | 27.5% | fail | 27.9% | 29.7% | 30.7% | 16.1% | 2284 | kit-study_plain_ss_100C_1v40 |
| ss_100C_1v60 | c | 14.2% | fail | 12.9% | 9.1% | 23.2% | 9.7% | 2284 | kit-study_c_ss_100C_1v60 |
| ss_100C_1v60 | plain | 26.5% | fail | 27.8% | 26.5% | 31.4% | 14.9% | 2284 | kit-study_plain_ss_100C_1v60 |
| ss_n40C_1v28 | c | 11.0% | fail | not written | not written | not written | 11.0% | 440 | kit-study_c_ss_n40C_1v28 |
| ss_n40C_1v28 | plain | 24.6% | pass | not written | not written | 30.5% | 14.6% | 1320 | kit-study_plain_ss_n40C_1v28 |
| ss_n40C_1v35 | c | 9.4% | pass | 3.1% | 13.3% | not written | 6.6% | 1228 | kit-study_c_ss_n40C_1v35 |
| ss_n40C_1v35 | plain | 25.2% | fail | 24.7% | 28.8% | 30.4% | 15.8% | 2284 | kit-study_plain_ss_n40C_1v35 |
| ss_n40C_1v40 | c | 9.3% | pass | 4.6% | 12.0% | not written | 6.5% | 1228 | kit-study_c_ss_n40C_1v40 |
| ss_n40C_1v40 | plain | 25.8% | fail | 24.4% | 26.8% | 30.9% | 15.5% | 2284 | kit-study_plain_ss_n40C_1v40 |
| ss_n40C_1v44 | c | 9.2% | pass | 6.0% | 10.7% | not written | 5.7% | 1228 | kit-study_c_ss_n40C_1v44 |
| ss_n40C_1v44 | plain | 25.1% | fail | 25.1% | 25.5% | 31.2% | 14.5% | 2196 | kit-study_plain_ss_n40C_1v44 |
| ss_n40C_1v60 | c | 8.1% | pass | 9.1% | 6.2% | not written | 8.3% | 1228 | kit-study_c_ss_n40C_1v60 |
| ss_n40C_1v60 | plain | 24.4% | pass | 25.2% | 23.4% | 32.2% | 12.8% | 2284 | kit-study_plain_ss_n40C_1v60 |
| ss_n40C_1v60_ccsnoise | c | 8.1% | pass | 9.1% | 6.2% | not written | 8.3% | 1228 | kit-study_c_ss_n40C_1v60_ccsnoise |
| ss_n40C_1v60_ccsnoise | plain | 24.4% | pass | 25.2% | 23.4% | 32.2% | 12.8% | 2284 | kit-study_plain_ss_n40C_1v60_ccsnoise |
| ss_n40C_1v76 | c | 7.7% | pass | 8.9% | 5.1% | not written | 8.5% | 1084 | kit-study_c_ss_n40C_1v76 |
| ss_n40C_1v76 | plain | 24.3% | pass | 26.9% | 23.7% | 32.5% | 11.3% | 1964 | kit-study_plain_ss_n40C_1v76 |
| tt_025C_1v80 | c | 7.7% | pass | 3.9% | 7.8% | 12.3% | 4.4% | 2284 | kit-study_c_tt_025C_1v80 |
| tt_025C_1v80 | plain | 15.7% | pass | 14.9% | 13.7% | 22.9% | 7.6% | 2284 | kit-study_plain_tt_025C_1v80 |
| tt_100C_1v80 | c | 7.6% | pass | 2.3% | 6.3% | 13.1% | 3.8% | 2240 | kit-study_c_tt_100C_1v80 |
| tt_100C_1v80 | plain | 17.1% | pass | 16.2% | 12.6% | 23.4% | 8.8% | 2240 | kit-study_plain_tt_100C_1v80 |

## 3. Signed median error per table kind

Table 3 gives, per corner and flavour, the median of (PILS - kit) / |kit| over every cell's entries
of each table kind, from the run's reference csv. A negative figure means PILS is faster than the
shipped table; |kit| keeps that sense where a kit delay is negative. Delays are from
input_threshold_pct of the input's own rail to output_threshold_pct of the output's rail, and
transitions from slew_lower to slew_upper of the output's rail over slew_derate_from_library, as each
corner's own header gives them.

| corner | flavour | cell_rise | cell_fall | rise_transition | fall_transition | run |
|---|---|---|---|---|---|---|
| ff_100C_1v65 | c | +14.4% | +17.0% | +10.7% | -0.3% | kit-study_c_ff_100C_1v65 |
| ff_100C_1v65 | plain | -8.0% | -0.1% | -9.7% | -11.7% | kit-study_plain_ff_100C_1v65 |
| ff_100C_1v95 | c | +14.5% | +12.8% | +5.5% | -2.3% | kit-study_c_ff_100C_1v95 |
| ff_100C_1v95 | plain | -9.5% | -2.3% | -9.9% | -13.2% | kit-study_plain_ff_100C_1v95 |
| ff_n40C_1v56 | c | +11.2% | +18.2% | +5.8% | -2.2% | kit-study_c_ff_n40C_1v56 |
| ff_n40C_1v56 | plain | -6.9% | +0.8% | -12.8% | -14.2% | kit-study_plain_ff_n40C_1v56 |
| ff_n40C_1v65 | c | +12.1% | +16.7% | +8.2% | -1.7% | kit-study_c_ff_n40C_1v65 |
| ff_n40C_1v65 | plain | -6.2% | -0.1% | -10.1% | -13.7% | kit-study_plain_ff_n40C_1v65 |
| ff_n40C_1v76 | c | +11.7% | +15.5% | +8.9% | -1.6% | kit-study_c_ff_n40C_1v76 |
| ff_n40C_1v76 | plain | -8.3% | -1.0% | -10.7% | -13.7% | kit-study_plain_ff_n40C_1v76 |
| ff_n40C_1v95 | c | +11.9% | +12.7% | +9.7% | -2.0% | kit-study_c_ff_n40C_1v95 |
| ff_n40C_1v95 | plain | -9.9% | -2.6% | -10.4% | -13.5% | kit-study_plain_ff_n40C_1v95 |
| ff_n40C_1v95_ccsnoise | c | +11.9% | +12.7% | +9.7% | -2.0% | kit-study_c_ff_n40C_1v95_ccsnoise |
| ff_n40C_1v95_ccsnoise | plain | -9.9% | -2.6% | -10.4% | -13.5% | kit-study_plain_ff_n40C_1v95_ccsnoise |
| ss_100C_1v40 | c | -10.2% | -15.3% | -9.8% | -19.7% | kit-study_c_ss_100C_1v40 |
| ss_100C_1v40 | plain | -25.8% | -24.9% | -29.4% | -31.6% | kit-study_plain_ss_100C_1v40 |
| ss_100C_1v60 | c | -12.1% | -14.0% | -11.9% | -16.1% | kit-study_c_ss_100C_1v60 |
| ss_100C_1v60 | plain | -27.4% | -24.5% | -28.9% | -28.3% | kit-study_plain_ss_100C_1v60 |
| ss_n40C_1v28 | c | +7.7% | -16.8% | +10.4% | -22.2% | kit-study_c_ss_n40C_1v28 |
| ss_n40C_1v28 | plain | -29.6% | -18.0% | -34.4% | -21.1% | kit-study_plain_ss_n40C_1v28 |
| ss_n40C_1v35 | c | +2.2% | -11.2% | +3.9% | -17.0% | kit-study_c_ss_n40C_1v35 |
| ss_n40C_1v35 | plain | -23.8% | -21.6% | -30.4% | -27.7% | kit-study_plain_ss_n40C_1v35 |
| ss_n40C_1v40 | c | -0.5% | -11.8% | -0.3% | -15.5% | kit-study_c_ss_n40C_1v40 |
| ss_n40C_1v40 | plain | -23.8% | -21.2% | -31.1% | -29.1% | kit-study_plain_ss_n40C_1v40 |
| ss_n40C_1v44 | c | -2.0% | -12.1% | -2.2% | -14.4% | kit-study_c_ss_n40C_1v44 |
| ss_n40C_1v44 | plain | -22.5% | -21.5% | -30.0% | -29.6% | kit-study_plain_ss_n40C_1v44 |
| ss_n40C_1v60 | c | -4.6% | -10.6% | -6.2% | -11.3% | kit-study_c_ss_n40C_1v60 |
| ss_n40C_1v60 | plain | -24.6% | -21.8% | -31.8% | -26.6% | kit-study_plain_ss_n40C_1v60 |
| ss_n40C_1v60_ccsnoise | c | -4.6% | -10.6% | -6.2% | -11.3% | kit-study_c_ss_n40C_1v60_ccsnoise |
| ss_n40C_1v60_ccsnoise | plain | -24.6% | -21.8% | -31.8% | -26.6% | kit-study_plain_ss_n40C_1v60_ccsnoise |
| ss_n40C_1v76 | c | -5.8% | -8.7% | -6.7% | -6.6% | kit-study_c_ss_n40C_1v76 |
| ss_n40C_1v76 | plain | -26.2% | -22.3% | -29.0% | -22.9% | kit-study_plain_ss_n40C_1v76 |
| tt_025C_1v80 | c | -0.9% | +3.0% | -0.6% | -4.1% | kit-study_c_tt_025C_1v80 |
| tt_025C_1v80 | plain | -18.7% | -10.4% | -21.3% | -16.7% | kit-study_plain_tt_025C_1v80 |
| tt_100C_1v80 | c | -2.9% | +2.1% | -2.0% | -3.9% | kit-study_c_tt_100C_1v80 |
| tt_100C_1v80 | plain | -20.6% | -11.3% | -21.8% | -17.4% | kit-study_plain_tt_100C_1v80 |

## 4. Arcs against ngspice

Table 4 gives, per corner and flavour, the items of signoff's arcs check that passed: all of them
(delay, slew, capacitance, leakage and energy), and the delay and slew items alone, with the worst
|table / ngspice - 1| among the latter.

| corner | flavour | items passed | delay and slew items passed | worst delay or slew | at item | run |
|---|---|---|---|---|---|---|
| ff_100C_1v65 | c | 70 of 70 | 48 of 48 | 2.74% | slew/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_c_ff_100C_1v65 |
| ff_100C_1v65 | plain | 70 of 70 | 48 of 48 | 2.89% | slew/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_plain_ff_100C_1v65 |
| ff_100C_1v95 | c | 71 of 71 | 48 of 48 | 1.51% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_c_ff_100C_1v95 |
| ff_100C_1v95 | plain | 77 of 77 | 54 of 54 | 2.81% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_plain_ff_100C_1v95 |
| ff_n40C_1v56 | c | 69 of 72 | 48 of 48 | 2.49% | slew/A-Y/fall/between (lpflow_clkinvkapwr_2) | kit-study_c_ff_n40C_1v56 |
| ff_n40C_1v56 | plain | 72 of 72 | 48 of 48 | 3.14% | slew/A-Y/fall/between (lpflow_clkinvkapwr_2) | kit-study_plain_ff_n40C_1v56 |
| ff_n40C_1v65 | c | 68 of 71 | 48 of 48 | 2.60% | delay/A-Y/fall/between (lpflow_clkinvkapwr_2) | kit-study_c_ff_n40C_1v65 |
| ff_n40C_1v65 | plain | 71 of 71 | 48 of 48 | 3.26% | delay/A-Y/fall/between (lpflow_clkinvkapwr_2) | kit-study_plain_ff_n40C_1v65 |
| ff_n40C_1v76 | c | 70 of 71 | 48 of 48 | 2.49% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_c_ff_n40C_1v76 |
| ff_n40C_1v76 | plain | 71 of 71 | 48 of 48 | 2.71% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_plain_ff_n40C_1v76 |
| ff_n40C_1v95 | c | 71 of 72 | 48 of 48 | 1.57% | delay/A-X/rise/between (lpflow_inputiso1p_1) | kit-study_c_ff_n40C_1v95 |
| ff_n40C_1v95 | plain | 72 of 72 | 48 of 48 | 1.99% | slew/A-X/fall/between (lpflow_inputiso1p_1) | kit-study_plain_ff_n40C_1v95 |
| ff_n40C_1v95_ccsnoise | c | 70 of 71 | 48 of 48 | 1.76% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_c_ff_n40C_1v95_ccsnoise |
| ff_n40C_1v95_ccsnoise | plain | 71 of 71 | 48 of 48 | 2.24% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_plain_ff_n40C_1v95_ccsnoise |
| ss_100C_1v40 | c | 70 of 70 | 48 of 48 | 1.76% | slew/A-X/fall/between (lpflow_isobufsrc_8) | kit-study_c_ss_100C_1v40 |
| ss_100C_1v40 | plain | 70 of 70 | 48 of 48 | 5.11% | slew/A-Y/rise/between (lpflow_clkinvkapwr_2) | kit-study_plain_ss_100C_1v40 |
| ss_100C_1v60 | c | 71 of 71 | 48 of 48 | 2.30% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_c_ss_100C_1v60 |
| ss_100C_1v60 | plain | 77 of 77 | 54 of 54 | 2.60% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_plain_ss_100C_1v60 |
| ss_n40C_1v28 | c | 12 of 13 | 8 of 8 | 0.19% | delay/A-Y/rise/between (lpflow_clkinvkapwr_2) | kit-study_c_ss_n40C_1v28 |
| ss_n40C_1v28 | plain | 36 of 36 | 24 of 24 | 2.71% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_plain_ss_n40C_1v28 |
| ss_n40C_1v35 | c | 47 of 49 | 32 of 32 | 0.86% | slew/A-X/fall/between (lpflow_lsbuf_lh_hl_isowell_tap_2) | kit-study_c_ss_n40C_1v35 |
| ss_n40C_1v35 | plain | 72 of 72 | 48 of 48 | 0.88% | delay/SLEEP-X/fall/between (lpflow_inputiso1p_1) | kit-study_plain_ss_n40C_1v35 |
| ss_n40C_1v40 | c | 47 of 49 | 32 of 32 | 0.61% | delay/SLEEP-X/fall/between (lpflow_inputiso1p_1) | kit-study_c_ss_n40C_1v40 |
| ss_n40C_1v40 | plain | 72 of 72 | 48 of 48 | 1.20% | slew/SLEEP-X/rise/between (lpflow_isobufsrc_8) | kit-study_plain_ss_n40C_1v40 |
| ss_n40C_1v44 | c | 47 of 49 | 32 of 32 | 1.02% | delay/SLEEP-X/fall/between (lpflow_inputiso1p_1) | kit-study_c_ss_n40C_1v44 |
| ss_n40C_1v44 | plain | 71 of 71 | 48 of 48 | 0.91% | delay/A-X/rise/between (lpflow_inputiso1p_1) | kit-study_plain_ss_n40C_1v44 |
| ss_n40C_1v60 | c | 47 of 49 | 32 of 32 | 0.76% | delay/SLEEP-X/fall/between (lpflow_inputiso1p_1) | kit-study_c_ss_n40C_1v60 |
| ss_n40C_1v60 | plain | 71 of 71 | 48 of 48 | 1.06% | delay/SLEEP-X/fall/between (lpflow_isobufsrc_8) | kit-study_plain_ss_n40C_1v60 |
| ss_n40C_1v60_ccsnoise | c | 46 of 48 | 32 of 32 | 1.90% | slew/A-Y/rise/between (lpflow_clkinvkapwr_2) | kit-study_c_ss_n40C_1v60_ccsnoise |
| ss_n40C_1v60_ccsnoise | plain | 71 of 71 | 48 of 48 | 2.33% | slew/A-Y/rise/between (lpflow_clkinvkapwr_2) | kit-study_plain_ss_n40C_1v60_ccsnoise |
| ss_n40C_1v76 | c | 47 of 49 | 32 of 32 | 1.17% | delay/A-X/fall/between (lpflow_lsbuf_lh_hl_isowell_tap_2) | kit-study_c_ss_n40C_1v76 |
| ss_n40C_1v76 | plain | 72 of 72 | 48 of 48 | 1.56% | slew/SLEEP-X/rise/between (lpflow_isobufsrc_8) | kit-study_plain_ss_n40C_1v76 |
| tt_025C_1v80 | c | 71 of 71 | 48 of 48 | 1.83% | delay/A-X/rise/between (lpflow_inputiso1p_1) | kit-study_c_tt_025C_1v80 |
| tt_025C_1v80 | plain | 71 of 71 | 48 of 48 | 2.10% | delay/A-X/rise/between (lpflow_inputiso1p_1) | kit-study_plain_tt_025C_1v80 |
| tt_100C_1v80 | c | 71 of 71 | 48 of 48 | 1.67% | slew/A-Y/rise/between (lpflow_clkinvkapwr_2) | kit-study_c_tt_100C_1v80 |
| tt_100C_1v80 | plain | 71 of 71 | 48 of 48 | 2.40% | slew/SLEEP-X/fall/between (lpflow_inputiso1p_1) | kit-study_plain_tt_100C_1v80 |

Every delay and slew item of every run is within signoff's bound of 5% or 2 ps.

Table 4.1 lists every arcs item that did not pass, with signoff's own text.

| run | item | signoff says |
|---|---|---|
| kit-study_c_ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v56/leakage/!A&SLEEP | Liberty gives 0.01147 pW; all sources in ngspice give 8.173 pW at the configured gmin and 0.01932 pW at 1e-15 |
| kit-study_c_ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_isobufsrc_8/ff_n40C_1v56/leakage/!A&!SLEEP | Liberty gives 0.05438 pW; all sources in ngspice give 50.17 pW at the configured gmin and 0.1015 pW at 1e-15 |
| kit-study_c_ff_n40C_1v56 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v56/leakage/!A | Liberty gives 0.002549 pW; all sources in ngspice give 4.87 pW at the configured gmin and 0.007419 pW at 1e-15 |
| kit-study_c_ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ff_n40C_1v65/leakage/!A&SLEEP | Liberty gives 0.02409 pW; all sources in ngspice give 9.207 pW at the configured gmin and 0.0329 pW at 1e-15 |
| kit-study_c_ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_isobufsrc_8/ff_n40C_1v65/leakage/!A&!SLEEP | Liberty gives 0.1336 pW; all sources in ngspice give 56.69 pW at the configured gmin and 0.1832 pW at 1e-15 |
| kit-study_c_ff_n40C_1v65 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v65/leakage/!A | Liberty gives 0.003011 pW; all sources in ngspice give 5.448 pW at the configured gmin and 0.008392 pW at 1e-15 |
| kit-study_c_ff_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v76/leakage/!A | Liberty gives 0.003794 pW; all sources in ngspice give 6.199 pW at the configured gmin and 0.009917 pW at 1e-15 |
| kit-study_c_ff_n40C_1v95 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v95/leakage/!A | Liberty gives 0.005054 pW; all sources in ngspice give 7.61 pW at the configured gmin and 0.01265 pW at 1e-15 |
| kit-study_c_ff_n40C_1v95_ccsnoise | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ff_n40C_1v95_ccsnoise/leakage/!A | Liberty gives 0.005054 pW; all sources in ngspice give 7.61 pW at the configured gmin and 0.01265 pW at 1e-15 |
| kit-study_c_ss_n40C_1v28 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v28/leakage/!A | Liberty gives 6.698e-05 pW; all sources in ngspice give 3.277 pW at the configured gmin and 0.003381 pW at 1e-15 |
| kit-study_c_ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v35/leakage/!A&SLEEP | Liberty gives 0.0001092 pW; all sources in ngspice give 5.466 pW at the configured gmin and 0.005893 pW at 1e-15 |
| kit-study_c_ss_n40C_1v35 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v35/leakage/!A | Liberty gives 1.386e-05 pW; all sources in ngspice give 3.645 pW at the configured gmin and 0.003681 pW at 1e-15 |
| kit-study_c_ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v40/leakage/!A&SLEEP | Liberty gives 0.0001636 pW; all sources in ngspice give 5.926 pW at the configured gmin and 0.006401 pW at 1e-15 |
| kit-study_c_ss_n40C_1v40 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v40/leakage/!A | Liberty gives -6.915e-05 pW; all sources in ngspice give 3.92 pW at the configured gmin and 0.003972 pW at 1e-15 |
| kit-study_c_ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v44/leakage/!A&SLEEP | Liberty gives 0.0001877 pW; all sources in ngspice give 6.307 pW at the configured gmin and 0.006901 pW at 1e-15 |
| kit-study_c_ss_n40C_1v44 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v44/leakage/!A | Liberty gives -3.483e-05 pW; all sources in ngspice give 4.147 pW at the configured gmin and 0.00415 pW at 1e-15 |
| kit-study_c_ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v60/leakage/!A&SLEEP | Liberty gives 0.001362 pW; all sources in ngspice give 7.954 pW at the configured gmin and 0.009284 pW at 1e-15 |
| kit-study_c_ss_n40C_1v60 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v60/leakage/!A | Liberty gives -2.776e-06 pW; all sources in ngspice give 5.12 pW at the configured gmin and 0.005104 pW at 1e-15 |
| kit-study_c_ss_n40C_1v60_ccsnoise | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v60_ccsnoise/leakage/!A&SLEEP | Liberty gives 0.001362 pW; all sources in ngspice give 7.954 pW at the configured gmin and 0.009284 pW at 1e-15 |
| kit-study_c_ss_n40C_1v60_ccsnoise | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v60_ccsnoise/leakage/!A | Liberty gives -2.776e-06 pW; all sources in ngspice give 5.12 pW at the configured gmin and 0.005104 pW at 1e-15 |
| kit-study_c_ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_inputiso1p_1/ss_n40C_1v76/leakage/!A&SLEEP | Liberty gives 0.007976 pW; all sources in ngspice give 9.797 pW at the configured gmin and 0.01732 pW at 1e-15 |
| kit-study_c_ss_n40C_1v76 | sky130_fd_sc_hd__lpflow_clkinvkapwr_2/ss_n40C_1v76/leakage/!A | Liberty gives 0.0001311 pW; all sources in ngspice give 6.195 pW at the configured gmin and 0.00636 pW at 1e-15 |

## 5. Parts not written

Table 5 lists each cell, corner and flavour for which no Liberty was written, with the error that
stopped it; parts that stopped on the same error share a row. Such a part is left out of its corner's
signoff run, and no figure stands in for it. An edge's window is its input ramp plus 1.5 times the
corner's delay_limit of spec/limits.tcl (given beside the corner); a _ccsnoise corner takes its twin's.

| cell | corners (delay_limit) | flavours | error |
|---|---|---|---|
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v28 (10 ns) | c | pils: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 at ss_n40C_1v28 (c) A to X rise at (0.01, 0.301218): the output did not switch in side state 0 |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_n40C_1v28 (10 ns) | plain | pils: sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 at ss_n40C_1v28 (plain) A to X rise at (0.01, 0.301218): the output did not switch in side state 0 |
| lpflow_inputiso1p_1 | ss_n40C_1v28 (10 ns) | c | pils: sky130_fd_sc_hd__lpflow_inputiso1p_1 at ss_n40C_1v28 (c) A to X rise at (0.01, 0.164805): the output did not switch in side state 0 |
| lpflow_inputiso1p_1 | ss_n40C_1v28 (10 ns) | plain | pils: sky130_fd_sc_hd__lpflow_inputiso1p_1 at ss_n40C_1v28 (plain) A to X rise at (0.01, 0.164805): the output did not switch in side state 0 |
| lpflow_isobufsrc_8 | ss_n40C_1v28 (10 ns) | c | pils: sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_n40C_1v28 (c): at !A&!SLEEP the current of VPB is gmin-limited (-2.257e-14, -3.305e-15, -2.735e-16 A at gmin 1e-15, 1e-16, 1e-17 S); no leakage_power is written |
| lpflow_isobufsrc_8 | ss_n40C_1v35 (20 ns) | c | pils: sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_n40C_1v35 (c): at !A&!SLEEP the current of VPB is gmin-limited (-2.435e-14, -3.103e-15, -1.345e-15 A at gmin 1e-15, 1e-16, 1e-17 S); no leakage_power is written |
| lpflow_isobufsrc_8 | ss_n40C_1v40 (20 ns) | c | pils: sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_n40C_1v40 (c): at !A&!SLEEP the current of VPB is gmin-limited (-2.557e-14, -1.836e-15, -1.218e-15 A at gmin 1e-15, 1e-16, 1e-17 S); no leakage_power is written |
| lpflow_isobufsrc_8 | ss_n40C_1v44 (10 ns) | c | pils: sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_n40C_1v44 (c): at !A&!SLEEP the current of VPB is gmin-limited (-2.644e-14, -2.93e-15, -2.428e-15 A at gmin 1e-15, 1e-16, 1e-17 S); no leakage_power is written |
| lpflow_isobufsrc_8 | ss_n40C_1v60 (10 ns), ss_n40C_1v60_ccsnoise (10 ns) | c | pils: sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_n40C_1v60 (c): at !A&!SLEEP the current of VPB is gmin-limited (-3.285e-14, -7.809e-15, -3.904e-15 A at gmin 1e-15, 1e-16, 1e-17 S); no leakage_power is written |
| lpflow_isobufsrc_8 | ss_n40C_1v76 (10 ns) | c | pils: sky130_fd_sc_hd__lpflow_isobufsrc_8 at ss_n40C_1v76 (c): at A&SLEEP the current of VPWR is gmin-limited (1.475e-17, 1.561e-17, -5.005e-16 A at gmin 1e-15, 1e-16, 1e-17 S); no leakage_power is written |

## 6. The _ccsnoise files

The kit ships 2 files named _ccsnoise (ff_n40C_1v95_ccsnoise, ss_n40C_1v60_ccsnoise), each beside a twin
without the suffix whose header gives the same temperature, rails, thresholds and units; the _ccsnoise
file adds CCS noise data. Signoff's reference check takes such a name as a corner of its own, so each
was built and run like any other corner. PILS characterises it in its twin's session, since process,
temperature and rails are the same, and takes the twin's delay limit. Table 6 compares each with its twin.

| corner | flavour | twin | kit entries that differ from the twin's | kit median | twin's kit median |
|---|---|---|---|---|---|
| ff_n40C_1v95_ccsnoise | c | ff_n40C_1v95 | 0 of 2284 | 12.9% | 12.9% |
| ff_n40C_1v95_ccsnoise | plain | ff_n40C_1v95 | 0 of 2284 | 14.4% | 14.4% |
| ss_n40C_1v60_ccsnoise | c | ss_n40C_1v60 | 0 of 1228 | 8.1% | 8.1% |
| ss_n40C_1v60_ccsnoise | plain | ss_n40C_1v60 | 0 of 2284 | 24.4% | 24.4% |

