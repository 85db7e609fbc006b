# ---------------------------------------------------------------------------
# Makefile  build, main job and tests of hinvpolyphase
# ---------------------------------------------------------------------------

PYTHON  ?= python3
# Python with KLayout's klayout module (the machine image sets PYTHON_EXE)
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RUN_TT  := build/signoff/hinvpolyphase.sim.ac/spec
FLOW_RESULTS := build/flow/results/ihp-sg13g2/ppf_ctrl/base
FLOW_LIBS    := $(FLOW_HOME)/platforms/ihp-sg13g2/lib
DRC_DIR      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc

include rtl/rtl.mk
include model/model.mk

.PHONY: all run test pytest signoff release design design-search bank-trial layout picture flow flow-corners flow-drc logic \
        model-records model-typical thd-levels plots clean

all: rtl layout

# ---------------------------------------------------------------------------
# Main job: response at typical
# ---------------------------------------------------------------------------

# signoff sim exits 1 when a row is missed as well as when a run breaks.
# irr and irr_typical miss by design (signoff/pending), so a run whose every
# row was measured ends cleanly and names the rows missed; a row left
# unmeasured, or no row at all, stops the job.
run: all
	@mkdir -p build
	@signoff sim signoff/hinvpolyphase.toml ac --corner tt_27C_1v20 > build/run_ac.log 2>&1; \
	status=$$?; cat build/run_ac.log; \
	if grep -q "not measured" build/run_ac.log || ! grep -q "^row " build/run_ac.log; then \
		echo "run: the ac bench did not measure every row" >&2; exit 1; fi; \
	missed=$$(sed -n 's/^row \([a-z_]*\), missed.*/\1/p' build/run_ac.log | paste -sd ' ' -); \
	if [ $$status -ne 0 ] && [ -z "$$missed" ]; then echo "run: signoff sim exited $$status" >&2; exit 1; fi; \
	echo "rows missed at tt_27C_1v20: $${missed:-none} (signoff/pending gives each reason)"
	cat $(RUN_TT)/table.md
	$(PYTHON) bench/measure.py plot $(RUN_TT)/ac/tt_27C_1v20 --output doc/response_tt.png

# design/wide.json holds the zeros and poles that design-search placed (a
# few seconds of nodal model); design writes the element table and the trim
# tables from it. design/bands.json holds the narrow settings' zeros and
# poles and setting 0's switch margins (about half an hour of search); design
# writes the band table and the bank elements from it (under a minute), then
# the banked stage netlists, the core and the decks' band sources.
design:
	cd design && $(PYTHON) wide.py
	cd design && $(PYTHON) bands.py
	cd design && $(PYTHON) bank_netlist.py

design-search:
	cd design && $(PYTHON) wide.py --search
	cd design && $(PYTHON) bands.py --search

# Every BAND setting on the schematic of spice/, outside signoff, each
# corner's run in build/trial/CORNER. The trim code is searched in setting 0
# and kept for every setting. SWITCHING=1
# also times one group's break before make in a transient, and PLOT=PNG
# sweeps every setting from 0.1 to 100 MHz and draws them (doc/band_settings.png
# is made so at tt_27C_1v20).
CORNER    ?= tt_27C_1v20
SWITCHING ?=
PLOT      ?=

bank-trial:
	rm -rf build/trial/$(CORNER)
	$(PYTHON) bench/bank_trial.py --corner $(CORNER) --out build/trial/$(CORNER) $(if $(SWITCHING),--switching) \
		$(if $(PLOT),--plot $(PLOT))

# ---------------------------------------------------------------------------
# Drawn core
# ---------------------------------------------------------------------------

# layout/core.py draws the core from the kit's PCells, with the sizes of
# design/elements.csv and spice/hinv.spice; it takes under a second, so it
# always runs (a planted fault in the script must reach the GDS).
layout:
	$(KLAYOUT_PYTHON) layout/core.py build/core.gds

# doc/core_layout.png is generated: layout/picture.py draws build/core.gds
# with KLayout's LayoutView, headless, in the kit's layer colours.
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/core.gds doc/core_layout.png 900

# ---------------------------------------------------------------------------
# Controller flow
# ---------------------------------------------------------------------------

# ORFS places and routes ppf_ctrl in build/flow (about a minute on two
# threads) and prints the worst slack and the router's violations.
flow:
	sh flow/flow.sh

flow-corners:
	RESULTS=$(FLOW_RESULTS) \
	SLOW_LIB_FILES=$(FLOW_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib \
	FAST_LIB_FILES=$(FLOW_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib \
	openroad -no_init -no_splash -exit -threads 1 flow/corners.tcl

# The kit's KLayout deck on the routed GDS, on one thread: the density step
# starts a thread for each core unless --density_thr is given.
flow-drc:
	rm -rf build/flow/drc
	$(KLAYOUT_PYTHON) $(DRC_DIR)/run_drc.py --path=$(FLOW_RESULTS)/6_final.gds \
		--topcell=ppf_ctrl --run_dir=build/flow/drc --mp=1 --density_thr=1

# ---------------------------------------------------------------------------
# Controller testbench
# ---------------------------------------------------------------------------

# ppf_ctrl around the real-number model, and the reset test, in Icarus; the
# logs go to build/logic.
logic:
	bash -e -o pipefail tb/logic.sh

# ---------------------------------------------------------------------------
# Records and datasheet plots
# ---------------------------------------------------------------------------

# Too long for CI; each records the runs that made it. The model's
# parameters come from the model bench at each corner, the THD sweep copies
# the thd bench's deck at the slow corners, and the plots read the last
# `signoff run` of the filter (build/signoff/hinvpolyphase, made by
# make test).
# MODEL_VIEW=--schematic runs the model bench on the core's schematic
# instead of its extracted netlist. Each corner's sweep runs at the trim code
# that the model bench searched at that corner (TRIM_CODE of its package).
RECORD_CORNERS := tt_27C_1v20,ss_m20C_1v08,ss_m20C_1v08_lowrc,ff_85C_1v32
FILTER_RUN     := build/signoff/hinvpolyphase
MODEL_VIEW     ?=
MODEL_CORE     := $(if $(MODEL_VIEW),schematic core,extracted core)

model-records: all
	signoff sim signoff/hinvpolyphase.toml model --corner $(RECORD_CORNERS) $(MODEL_VIEW) --out build/records/model
	$(PYTHON) model/records.py build/records/model/spec/model --output doc/model_records.rst \
		--source "the model bench (signoff sim signoff/hinvpolyphase.toml model --corner NAME $(MODEL_VIEW), $(MODEL_CORE))"

# model/corner_typical.sv is generated here from the model bench at typical;
# the controller testbench and the model's unit tests compile it.
model-typical: all
	signoff sim signoff/hinvpolyphase.toml model --corner tt_27C_1v20 $(MODEL_VIEW) --out build/records/model-tt
	sed -e 's/model_corner.sv  model parameters of one corner/corner_typical.sv  model parameters at typical/' \
		-e 's/Generated by bench\/model.py/Generated by make model-typical (bench\/model.py)/' \
		-e 's/block simulations at tt_27C_1v20$$/block simulations at tt_27C_1v20 ($(MODEL_CORE))/' \
		build/records/model-tt/spec/model/tt_27C_1v20/model_corner.sv > model/corner_typical.sv

thd-levels: all
	signoff sim signoff/hinvpolyphase.toml thd --corner ss_m20C_1v08,ss_m20C_1v08_lowrc --out build/records/thd
	$(PYTHON) bench/records.py thd-levels build/records/thd --output doc/thd_level.png

plots:
	$(PYTHON) bench/records.py plots $(FILTER_RUN) --output doc

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

# pytest and the sign-off run of every configuration side by side, each
# into its own log under build/, printed in turn once all have ended. The
# filter's run keeps the cores busy, and pytest and the core's run, which
# are mostly one process at a time, fill the gaps. Any failure fails test.
TEST_LOGS := build/test/pytest.log $(patsubst signoff/%.toml,build/test/%.log,$(CONFIGS))

test: all
	cat signoff/pending
	rm -rf build/test && mkdir -p build/test
	@pids=""; \
	$(PYTHON) -m pytest -q design/tests tests > build/test/pytest.log 2>&1 & pids="$$pids $$!"; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for log in $(TEST_LOGS); do echo "== $$log"; cat $$log; done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q design/tests tests

signoff: all
	cat signoff/pending
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# The release bars: nothing may be open but the rows that the lock marks out
# of reach. Both configurations are run whole.
release: all
	for config in $(CONFIGS); do signoff run $$config --release || exit 1; done

clean:
	rm -rf build/signoff build/ppf_ctrl.vvp build/core.gds build/extracted build/flow build/logic build/model
