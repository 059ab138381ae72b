# ==================================================================================================
# Makefile: thin targets over bin/pils and signoff
# ==================================================================================================

# The cells and corners CI builds: everything written, cut only by a measured overrun that
# signoff/pending records (design review R3.1).
CI_CELLS   = sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1 \
             sky130_fd_sc_hd__lpflow_isobufsrc_8 sky130_fd_sc_hd__lpflow_clkinvkapwr_2 \
             sky130_fd_sc_hd__lpflow_inputisolatch_1
CI_CORNERS = tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10 tt_100C_1v80 ss_n40C_1v60
FLAVOURS   = c plain
# Left out of the written library as CELL/CORNER/FLAVOUR, each with its measured reason in
# signoff/pending. pils models still runs each one; a part that measures in full there is written
# under build/omitted, and pils leakage --check fails once its file passes.
CI_OMIT    = sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/c sky130_fd_sc_hd__lpflow_isobufsrc_8/ss_n40C_1v60/plain \
             sky130_fd_sc_hd__lpflow_inputisolatch_1/ss_n40C_1v60/c
AUDIT_CI_CORNERS = tt_025C_1v80 ss_n40C_1v60 ff_100C_1v95
JOBS      ?=

PILS    = tclsh bin/pils
PYTHON  = .venv/bin/python
JOBFLAG = $(if $(JOBS),-jobs $(JOBS),)

.PHONY: setup test test-unit test-sim test-fit extract models fault-lib signoff fit leakage audit-ci audit \
        bench refine report ci clean probe-isowell4 kit-study sta yosys

# ---- set-up and tests ----------------------------------------------------------------------------

setup:
	bash .ci/setup

test: test-unit test-fit test-sim

# a few unit tests read the extracted netlists' ports, so the extraction comes first
test-unit: extract
	tclsh tests/all.tcl unit

test-fit:
	$(PYTHON) -m pytest -q fit

test-sim: extract
	tclsh tests/all.tcl sim

# ---- the model -----------------------------------------------------------------------------------

# Magic's C-only extraction of the kit layout: the netlist signoff simulates under parasitics "c"
extract:
	signoff extract signoff/pils.toml $(CI_CELLS)

models: extract
	$(PILS) models -cells "$(CI_CELLS)" -corners "$(CI_CORNERS)" -flavours "$(FLAVOURS)" -omit "$(CI_OMIT)" $(JOBFLAG)

# a planted fault's build: one cell at one corner (design review R3.3)
fault-lib:
	$(PILS) models -cells "$(CELL)" -corners "$(CORNER)" -flavours c $(JOBFLAG)

signoff:
	signoff run signoff/pils.toml
	signoff run signoff/pils_plain.toml

report:
	$(PILS) report

# ---- use cases -----------------------------------------------------------------------------------

fit: extract
	$(PILS) fit --check $(JOBFLAG)

leakage: models
	$(PILS) leakage --check -omit "$(CI_OMIT)" $(JOBFLAG)

audit-ci:
	$(PILS) audit -corners "$(AUDIT_CI_CORNERS)" $(JOBFLAG)

# the two-domain block: OpenSTA and its SDF on every written corner, each path against path.sp
sta: models
	$(PILS) sta --check -cells "$(CI_CELLS)" -corners "$(CI_CORNERS)" -flavours "$(FLAVOURS)" -omit "$(CI_OMIT)" $(JOBFLAG)

# sta/map_design.v mapped on each corner's written cells merged into one library
yosys: models
	$(PILS) yosys -cells "$(CI_CELLS)" -corners "$(CI_CORNERS)" -flavours "$(FLAVOURS)" -omit "$(CI_OMIT)"

audit:
	$(PILS) audit $(JOBFLAG)

bench: extract
	$(PILS) bench $(JOBFLAG)

# ---- developer steps, never in CI ----------------------------------------------------------------

refine: extract
	$(PILS) refine -cells "$(CI_CELLS)" -corners "$(CI_CORNERS)" -flavours "$(FLAVOURS)" $(JOBFLAG)

# every written cell at every shipped corner, signoff's reference check on each: reports/kit-study.md
kit-study: extract
	$(PILS) kit-study -cells "$(CI_CELLS)" $(JOBFLAG)

# signoff's logic check on the kit SPICE with a probe Liberty that states only the cell's function
probe-isowell4: models
	cp tests/cases/probe_lsbuf_lh_isowell_4.lib build/lib/plain/tt_025C_1v80/zz_probe_lsbuf_lh_isowell_4.lib
	-signoff run signoff/pils_plain.toml --only logic -v | grep -i 'isowell_4/'
	rm -f build/lib/plain/tt_025C_1v80/zz_probe_lsbuf_lh_isowell_4.lib

ci:
	bash .ci/run

clean:
	rm -rf build
