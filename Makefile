# PILS: thin targets over bin/pils and signoff. The cells and corners that CI builds are a fixed
# list (design review R3.1): everything written, cut only by a measured overrun recorded in
# signoff/pending.

CI_CELLS   = sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_2 sky130_fd_sc_hd__lpflow_inputiso1p_1
CI_CORNERS = tt_025C_1v80 ss_125C_1v60_lv1v20 tt_025C_1v80_lv1v10
FLAVOURS   = c plain
JOBS      ?=

PILS = tclsh bin/pils
JOBFLAG = $(if $(JOBS),-jobs $(JOBS),)

.PHONY: setup test test-unit test-sim extract models signoff refine ci clean

# What a fresh machine needs beyond the tools of this kind of machine.
setup:
	bash .ci/setup

test: test-unit test-sim

test-unit:
	tclsh tests/all.tcl unit

test-sim: extract
	tclsh tests/all.tcl sim

# Magic's C-only extraction of the kit layout, the netlist that signoff simulates under parasitics "c".
extract:
	signoff extract signoff/pils.toml $(CI_CELLS)

# The main job: characterise the CI cells at the CI corners, both flavours where a corner has them.
models: extract
	$(PILS) models -cells "$(CI_CELLS)" -corners "$(CI_CORNERS)" -flavours "$(FLAVOURS)" $(JOBFLAG)

# A fault's build: remake one cell at one corner (signoff faults; design review R3.3).
fault-lib:
	$(PILS) models -cells "$(CELL)" -corners "$(CORNER)" -flavours c $(JOBFLAG)

signoff:
	signoff run signoff/pils.toml
	signoff run signoff/pils_plain.toml

# A developer step, never in CI: grow the committed grids (spec/grids.tcl).
refine: extract
	$(PILS) refine -cells "$(CI_CELLS)" -corners "$(CI_CORNERS)" -flavours "$(FLAVOURS)" $(JOBFLAG)

ci:
	bash .ci/run

clean:
	rm -rf build

# The measurement behind the pending row of lpflow_lsbuf_lh_isowell_4: signoff's logic check on the
# kit SPICE with a probe Liberty that states only the cell's function (tests/cases).
probe-isowell4: models
	cp tests/cases/probe_lsbuf_lh_isowell_4.lib build/lib/plain/tt_025C_1v80/zz_probe_lsbuf_lh_isowell_4.lib
	-signoff run signoff/pils_plain.toml --only logic -v | grep -i 'isowell_4/'
	rm -f build/lib/plain/tt_025C_1v80/zz_probe_lsbuf_lh_isowell_4.lib
