# First cells: worst arc error and kit median, as signoff measured them

Generated file: written by `pils report` (lib/pils/report.tcl) from build/signoff/pils/report.json
and build/signoff/pils_plain/report.json, on commit 8bd8f326702c. Re-run `make signoff` and this command to renew it.

Worst arc error: the largest |Liberty / ngspice - 1| of signoff's delay and slew items for the cell
and corner (one grid point and one point between grid points per table and edge, and any sharp bend),
against signoff's bound of 5% or 2 ps. Kit median: signoff's reference check, the median error of every delay
and slew entry of the corner's cells against the kit's own tables (10% extracted, 25% plain), one figure per corner.

| cell | corner | flavour | worst arc error | at item | kit median | run |
|---|---|---|---|---|---|---|
| lpflow_inputiso1p_1 | ss_125C_1v60_lv1v20 | c | 1.07% (pass) | delay/SLEEP-X/rise/between: 238.1 ps table, 240.7 ps ngspice | not compared (unlike_kit) | signoff 1.6c run signoff/pils.toml, verdict OPEN |
| lpflow_inputiso1p_1 | tt_025C_1v80 | c | 1.83% (pass) | delay/A-X/rise/between: 126.4 ps table, 128.8 ps ngspice | 6.0% (extracted) | signoff 1.6c run signoff/pils.toml, verdict OPEN |
| lpflow_inputiso1p_1 | tt_025C_1v80_lv1v10 | c | 1.19% (pass) | delay/SLEEP-X/fall/between: 585 ps table, 592 ps ngspice | not compared (unlike_kit) | signoff 1.6c run signoff/pils.toml, verdict OPEN |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | ss_125C_1v60_lv1v20 | c | 0.42% (pass) | slew/A-X/rise/between: 77.76 ps table, 77.43 ps ngspice | not compared (unlike_kit) | signoff 1.6c run signoff/pils.toml, verdict OPEN |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | tt_025C_1v80 | c | 0.27% (pass) | slew/A-X/fall/between: 20.15 ps table, 20.2 ps ngspice | 6.0% (extracted) | signoff 1.6c run signoff/pils.toml, verdict OPEN |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | tt_025C_1v80_lv1v10 | c | 0.44% (pass) | slew/A-X/rise/between: 56.8 ps table, 56.55 ps ngspice | not compared (unlike_kit) | signoff 1.6c run signoff/pils.toml, verdict OPEN |
| lpflow_inputiso1p_1 | tt_025C_1v80 | plain | 2.10% (pass) | delay/A-X/rise/between: 98.75 ps table, 100.9 ps ngspice | 14.0% (plain) | signoff 1.6c run signoff/pils_plain.toml, verdict OPEN |
| lpflow_lsbuf_lh_hl_isowell_tap_2 | tt_025C_1v80 | plain | 0.47% (pass) | slew/A-X/fall/between: 14.41 ps table, 14.47 ps ngspice | 14.0% (plain) | signoff 1.6c run signoff/pils_plain.toml, verdict OPEN |
