# Two-domain STA

The block of sta/two_domain.v takes A_L from the low-rail domain (VPWRIN) through the level shifter,
two isolation cells and the isolation latch to the always-on inverter on KAPWR. OpenSTA times it on
the written Liberty of each corner and flavour, path.sp runs the same block at transistor level
with each rail its own source, and Yosys maps a small design onto each corner's written cells.
The block has no layout: its loads are lumped (set_load) and PILS writes no SPEF.
This file is rewritten by `pils sta` and `pils yosys`; each table names the run that made it.

## 1. Block

Table 1.1 lists the instances in path order with the pins the timed paths use.

| instance | cell | inputs | output |
|---|---|---|---|
| u_shift | lpflow_lsbuf_lh_hl_isowell_tap_2 | A (A_L) | X (x_shift) |
| u_iso1p | lpflow_inputiso1p_1 | A (x_shift), SLEEP (SLEEP) | X (x_iso1p) |
| u_isosrc | lpflow_isobufsrc_8 | A (x_iso1p), SLEEP (SLEEP) | X (x_isosrc) |
| u_latch | lpflow_inputisolatch_1 | D (x_isosrc), SLEEP_B (SLEEP_B) | Q (q_latch) |
| u_inv | lpflow_clkinvkapwr_2 | A (q_latch) | Y (Y) |

Table 1.2 gives the constraints of sta/two_domain.sdc that path.sp repeats. Times are in ns and
capacitances in pF. An input's transition is the time from 20% to 80% of its own swing, so A_L's is
taken on VPWRIN and no cell needs a library at the low rail.

| constraint | object | value |
|---|---|---|
| set_input_transition | A_L | 0.1 |
| set_input_transition | SLEEP | 0.1 |
| set_input_transition | SLEEP_B | 0.1 |
| set_load | x_shift | 0.005 |
| set_load | x_iso1p | 0.005 |
| set_load | x_isosrc | 0.005 |
| set_load | q_latch | 0.005 |
| set_load | Y | 0.010 |

SLEEP_B is the latch's enable clock (period 100 ns, rising at 0). A_L and SLEEP are launched at
its opening edge, so D reaches the open latch and Q follows it by time borrowing, which is how
OpenSTA 3.1 times a latch. path.sp holds SLEEP_B high for those paths. For SLEEP_B to Y it closes
the latch, moves D through A_L and opens it again, once for each edge of Q. SLEEP through u_iso1p
is a false path: u_isosrc holds x_isosrc low for as long as SLEEP is high.

## 2. Paths against ngspice

Each path edge's OpenSTA delay is compared with path.sp's and must lie within 10% of it.
Both run from the first input at input_threshold_pct of its swing to the last output at
output_threshold_pct of its rail (50% and 50% in the kit header of every corner). The from and to
columns give the edge at each end, and the error is OpenSTA's delay less path.sp's, over path.sp's.
Table 2.1 gives every path edge; run: `pils sta --check` on commit 3c291289566a, its whole command in section 7.

| corner | flavour | path | from | to | OpenSTA (ns) | ngspice (ns) | error |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | c | A_L to Y | rise | fall | 0.8652 | 0.8763 | -1.27% |
| tt_025C_1v80 | c | A_L to Y | fall | rise | 1.1313 | 1.1183 | +1.16% |
| tt_025C_1v80 | c | SLEEP to Y | rise | rise | 0.4996 | 0.4886 | +2.26% |
| tt_025C_1v80 | c | SLEEP to Y | fall | fall | 0.3952 | 0.3981 | -0.73% |
| tt_025C_1v80 | c | SLEEP_B to Y | rise | fall | 0.4372 | 0.4390 | -0.42% |
| tt_025C_1v80 | c | SLEEP_B to Y | rise | rise | 0.4873 | 0.4785 | +1.84% |
| tt_025C_1v80 | plain | A_L to Y | rise | fall | 0.6844 | 0.6943 | -1.43% |
| tt_025C_1v80 | plain | A_L to Y | fall | rise | 0.8813 | 0.8726 | +1.00% |
| tt_025C_1v80 | plain | SLEEP to Y | rise | rise | 0.3939 | 0.3864 | +1.94% |
| tt_025C_1v80 | plain | SLEEP to Y | fall | fall | 0.3267 | 0.3305 | -1.15% |
| tt_025C_1v80 | plain | SLEEP_B to Y | rise | fall | 0.3144 | 0.3175 | -0.97% |
| tt_025C_1v80 | plain | SLEEP_B to Y | rise | rise | 0.3794 | 0.3725 | +1.85% |
| ss_125C_1v60_lv1v20 | c | A_L to Y | rise | fall | 1.3838 | 1.4083 | -1.74% |
| ss_125C_1v60_lv1v20 | c | A_L to Y | fall | rise | 1.9591 | 1.9457 | +0.69% |
| ss_125C_1v60_lv1v20 | c | SLEEP to Y | rise | rise | 0.7823 | 0.7641 | +2.38% |
| ss_125C_1v60_lv1v20 | c | SLEEP to Y | fall | fall | 0.6454 | 0.6523 | -1.06% |
| ss_125C_1v60_lv1v20 | c | SLEEP_B to Y | rise | fall | 0.7359 | 0.7368 | -0.12% |
| ss_125C_1v60_lv1v20 | c | SLEEP_B to Y | rise | rise | 0.7698 | 0.7541 | +2.09% |
| tt_025C_1v80_lv1v10 | c | A_L to Y | rise | fall | 0.9053 | 0.9154 | -1.10% |
| tt_025C_1v80_lv1v10 | c | A_L to Y | fall | rise | 1.7154 | 1.7020 | +0.79% |
| tt_025C_1v80_lv1v10 | c | SLEEP to Y | rise | rise | 0.4996 | 0.4886 | +2.26% |
| tt_025C_1v80_lv1v10 | c | SLEEP to Y | fall | fall | 0.3952 | 0.3982 | -0.74% |
| tt_025C_1v80_lv1v10 | c | SLEEP_B to Y | rise | fall | 0.4372 | 0.4390 | -0.41% |
| tt_025C_1v80_lv1v10 | c | SLEEP_B to Y | rise | rise | 0.4873 | 0.4785 | +1.85% |

Table 2.2 gives the worst path edge of each corner and flavour, from the same run.

| corner | flavour | path | edge | error |
|---|---|---|---|---|
| tt_025C_1v80 | c | SLEEP to Y | rise to rise | +2.26% |
| tt_025C_1v80 | plain | SLEEP to Y | rise to rise | +1.94% |
| ss_125C_1v60_lv1v20 | c | SLEEP to Y | rise to rise | +2.38% |
| tt_025C_1v80_lv1v10 | c | SLEEP to Y | rise to rise | +2.26% |

## 3. Paths not timed

An instance whose cell has no Liberty at a corner and flavour is left out of the netlist there,
and a path through it is not timed. What stands on either side of it is timed as paths of their
own: the net that drove it becomes an output and the net it drove an input, with the same
input transition and load, and these parts are held against path.sp like any other path.
Table 3.1 lists the paths not timed and the parts timed instead; run: `pils sta --check` on commit 3c291289566a, its whole command in section 7.

| path | left out | timed instead | corners and flavours |
|---|---|---|---|
| A_L to Y | u_isosrc left out of the written library, u_latch left out of the written library | A_L to x_iso1p, q_latch to Y | ss_n40C_1v60 (c) |
| SLEEP to Y | u_isosrc left out of the written library, u_latch left out of the written library | q_latch to Y | ss_n40C_1v60 (c) |
| SLEEP_B to Y | u_latch left out of the written library | q_latch to Y | ss_n40C_1v60 (c) |
| A_L to Y | u_isosrc left out of the written library | A_L to x_iso1p, x_isosrc to Y | ss_n40C_1v60 (plain) |
| SLEEP to Y | u_isosrc left out of the written library | x_isosrc to Y | ss_n40C_1v60 (plain) |

A constraint that names a left-out instance or a net that went with it is dropped there:
`set_load 0.005 [get_nets x_isosrc]` at ss_n40C_1v60 (c).

## 4. SDF

write_sdf writes each corner and flavour's delays, and a fresh OpenSTA session reads them back
with the Liberty, netlist and constraints. Every read must give no warning or error. Each cell arc
of every timed path must equal, as printed to 6 digits, its IOPATH value for the same output edge,
and every path must keep its delay once the SDF is read back. Table 4.1 gives the arcs compared and
the largest differences (ns); run: `pils sta --check` on commit 3c291289566a, its whole command in section 7.

| corner | flavour | paths timed | arcs against IOPATH | largest IOPATH difference | largest path change on read-back |
|---|---|---|---|---|---|
| tt_025C_1v80 | c | 3 | 20 | 0.0e+00 | 1.0e-06 |
| tt_025C_1v80 | plain | 3 | 20 | 0.0e+00 | 0.0e+00 |
| ss_125C_1v60_lv1v20 | c | 3 | 20 | 0.0e+00 | 1.0e-06 |
| tt_025C_1v80_lv1v10 | c | 3 | 20 | 0.0e+00 | 1.0e-06 |
| tt_100C_1v80 | c | 3 | 20 | 0.0e+00 | 1.0e-06 |
| tt_100C_1v80 | plain | 3 | 20 | 0.0e+00 | 1.0e-06 |
| ss_n40C_1v60 | c | 2 | 6 | 0.0e+00 | 1.0e-06 |
| ss_n40C_1v60 | plain | 3 | 8 | 0.0e+00 | 0.0e+00 |

## 5. Yosys mapping

abc refuses a library of fewer than three cell classes, so each corner and flavour's written cells
are merged into one library for this stage (build/yosys/FLAVOUR/CORNER/merged.lib). sta/map_design.v
is read with read_liberty -lib and mapped with abc -liberty on it; the level shifter and the latch
are placed by name. The mapped netlist is proven equal to the source by equiv_make, equiv_simple and
equiv_status -assert, both sides flattened onto the cells' Liberty functions. Table 5.1 gives the
result; run: `pils yosys` on commit 3c291289566a, its whole command in section 7.

| corner | flavour | cells merged | classes | cells in the mapped netlist | left out | outputs proven |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | c | 5 | 4 | 4 lpflow_clkinvkapwr_2, 3 lpflow_inputiso1p_1, 1 lpflow_inputisolatch_1, 1 lpflow_lsbuf_lh_hl_isowell_tap_2 | none | 12 |
| tt_025C_1v80 | plain | 5 | 4 | 4 lpflow_clkinvkapwr_2, 3 lpflow_inputiso1p_1, 1 lpflow_inputisolatch_1, 1 lpflow_lsbuf_lh_hl_isowell_tap_2 | none | 12 |
| ss_125C_1v60_lv1v20 | c | 5 | 4 | 4 lpflow_clkinvkapwr_2, 3 lpflow_inputiso1p_1, 1 lpflow_inputisolatch_1, 1 lpflow_lsbuf_lh_hl_isowell_tap_2 | none | 12 |
| tt_025C_1v80_lv1v10 | c | 5 | 4 | 4 lpflow_clkinvkapwr_2, 3 lpflow_inputiso1p_1, 1 lpflow_inputisolatch_1, 1 lpflow_lsbuf_lh_hl_isowell_tap_2 | none | 12 |
| tt_100C_1v80 | c | 5 | 4 | 4 lpflow_clkinvkapwr_2, 3 lpflow_inputiso1p_1, 1 lpflow_inputisolatch_1, 1 lpflow_lsbuf_lh_hl_isowell_tap_2 | none | 12 |
| tt_100C_1v80 | plain | 5 | 4 | 4 lpflow_clkinvkapwr_2, 3 lpflow_inputiso1p_1, 1 lpflow_inputisolatch_1, 1 lpflow_lsbuf_lh_hl_isowell_tap_2 | none | 12 |
| ss_n40C_1v60 | c | 3 | 3 | 4 lpflow_clkinvkapwr_2, 3 lpflow_inputiso1p_1, 1 lpflow_lsbuf_lh_hl_isowell_tap_2 | u_latch (left out of the written library) | 7 |
| ss_n40C_1v60 | plain | 4 | 3 | 4 lpflow_clkinvkapwr_2, 3 lpflow_inputiso1p_1, 1 lpflow_inputisolatch_1, 1 lpflow_lsbuf_lh_hl_isowell_tap_2 | none | 12 |

## 6. OpenSTA behaviour met

OpenSTA 3.1 reads a pg_pin whose voltage_name has no voltage_map entry without any warning, at
read_liberty, link_design, report_checks, write_sdf or report_power. PILS checks every pg_pin's
voltage_name against the file's voltage_map before OpenSTA reads it, and fails otherwise.

OpenSTA 3.1 reports no path through a latch whose enable is held at 1 by set_case_analysis or cut by
set_disable_timing. The latch is therefore timed with its enable as a clock (section 1).

## 7. Runs

`pils sta`: 4 ngspice sessions (4 run, 0 from the cache), 12 transients, 28.3 s of wall time with 2 workers; run: `pils sta --check -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain sky130_fd_sc_hd__lpflow_inputisolatch_1/ss_n40C_1v60/c"` on commit 3c291289566a.

| deck | key | transients | peak RSS (kB) |
|---|---|---|---|
| path/c/tt_025C_1v80/two_domain | 543e49d58fc83e9b | 3 | 82212 |
| path/plain/tt_025C_1v80/two_domain | 182bb6467af4f90b | 3 | 82216 |
| path/c/ss_125C_1v60_lv1v20/two_domain | 512dc56d8990fd00 | 3 | 82456 |
| path/c/tt_025C_1v80_lv1v10/two_domain | b05a434869239346 | 3 | 82264 |

`pils yosys`: 3.2 s of wall time; run: `pils yosys -cells "sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 sky130_fd_sc_hd__lpflow_inputisolatch_1" -corners "tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60" -flavours "c plain" -omit "sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain sky130_fd_sc_hd__lpflow_inputisolatch_1/ss_n40C_1v60/c"` on commit 3c291289566a.
