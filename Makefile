# Tobra: GRS die-to-die lane IP on SKY130.
#   make lane    set up, then run the transistor lane at the typical corner (signoff sim)
#   make check   set up, run the tests and the whole sign-off (what .ci/run calls)
#   make crossed the block benches at the crossed corners, outside CI (doc/crossed_corners.rst)
#   make flow    the logic through the stock ORFS flow (flow/run.sh), and its figures
#   make energy-pattern  the lane with another data pattern at one corner, outside CI
# ngspice, signoff and the SKY130 kit ($PDK_ROOT) come with the machine.

VENV   := build/venv
PY     := $(VENV)/bin/python
CONFIG := signoff/tobra.toml
CORNER ?= tt

.PHONY: setup build lane test signoff pending check budget clean

$(PY): requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PY)

setup: $(PY)
	@command -v ngspice >/dev/null || { echo "setup: ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "setup: signoff is missing"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A" || { echo "setup: PDK_ROOT has no sky130A"; exit 1; }

# One bench at one corner while designing, e.g. make sim BENCH=txdrv CORNER=ff_cold
sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lane: build
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: setup
	$(PY) -m pytest -q tests

# The link budget beside the driver bench's droop and mid-UI launch at tt (review R10) and, with
# LANE_LOG=<a lane run's command.log>, the lane's eye and its centre against the quiet line (D5)
budget: setup
	signoff sim $(CONFIG) txdrv --corner tt
	$(PY) -m tobra.budget --txdrv-log build/signoff/tobra.sim.txdrv/spec/txdrv/tt/run.log $(if $(LANE_LOG),--lane-log $(LANE_LOG))

# The datasheet's plots (doc/img/ds_*.png) and its generated tables (doc/datasheet.rst, between
# its ".. generated:" markers) from one signoff run folder, named in every caption by LABEL:
#   make datasheet RUN=build/signoff/tobra LABEL="clean-clone CI of <commit>"
# TRACE_RUN (and TRACE_LABEL) name another run whose model bench at tt holds the training trace.
.PHONY: datasheet
datasheet: setup
	@test -n "$(RUN)" -a -n "$(LABEL)" || { echo "datasheet: give RUN=<signoff run folder> and LABEL=<its name>"; exit 1; }
	$(PY) -m tobra.datasheet --run $(RUN) --label "$(LABEL)" --out doc/img --doc doc/datasheet.rst \
	  $(if $(TRACE_RUN),--trace-run $(TRACE_RUN) --trace-label "$(or $(TRACE_LABEL),$(LABEL))")

pending:
	@echo "== signoff/pending: what is not met yet =="
	@cat signoff/pending

# every configuration in signoff/ (the lane's, kind models; the drawn front end's, kind analog)
signoff: setup layout
	@for cfg in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$cfg"; signoff run $$cfg || exit 1; done

# model/params_typ.txt, the stated typical parameters of the logic bench: the model bench's
# characterisation at tt (tobra.characterise), copied; the file's header says so
.PHONY: params-typ
params-typ: build
	signoff sim $(CONFIG) model --corner tt --out build/params_typ
	cp build/params_typ/spec/model/tt/params_tt.txt model/params_typ.txt

# The model's harness and the logic's benches, built before signoff runs them (Verilator, Icarus)
build: setup model logic layout

check: build test pending signoff

clean:
	rm -rf build

# Rewrite the bench data (PWL stimulus files under benches/data/) from its generators (tools/gen/)
.PHONY: gen
gen:
	python3 tools/gen/gen_prbs_pwl.py

# --- Crossed corners, outside CI: each block's shortest bench once at five crossings
# of the specification's ranges, from benches/crossed/crossed.toml (signoff/tobra.toml plus
# those corners; CI runs signoff/*.toml only), and the model bench (the characterisation at the
# crossing and the RTL trained on the model: ~5 CPU-min a corner). One log a run in build/crossed/, then
# build/crossed/summary.txt: each run's exit status, figures and rows. The results are recorded
# in doc/crossed_corners.rst. It fails if a run exited non-zero: its bench could not measure, or
# a row was missed (signoff sim exits 1 for either; the summary shows which).
#   make crossed                                  every bench below at the five corners
#   make -j2 crossed CROSSED_BENCHES="ser deser"  some benches, two runs at a time
CROSSED_CONFIG  := benches/crossed/crossed.toml
CROSSED_CORNERS := ss_cold ff_hot_lv ss_rclow ff_rchigh ff_hot_hv
CROSSED_BENCHES ?= ser deser chan rxrl rxls slicer clkamp deskew txdrv model
CROSSED_LOGS    := $(foreach b,$(CROSSED_BENCHES),$(foreach c,$(CROSSED_CORNERS),build/crossed/$(b).$(c).log))

.PHONY: crossed crossed-force
crossed: $(CROSSED_LOGS)
	@{ for f in $(CROSSED_LOGS); do echo "== $$f"; \
	   grep -E '^(exit [0-9]+$$|[a-z0-9_]+ [a-z0-9_]+: |row )' $$f; done; } > build/crossed/summary.txt
	@cat build/crossed/summary.txt
	@! grep -q '^exit [1-9]' build/crossed/summary.txt || \
	  { echo "crossed: a run exited non-zero above (a bench that could not measure, or a missed row)"; exit 1; }

build/crossed/%.log: crossed-force | setup
	@mkdir -p build/crossed
	@echo "crossed: $(basename $*) at $(patsubst .%,%,$(suffix $*))"
	@signoff sim $(CROSSED_CONFIG) $(basename $*) --corner $(patsubst .%,%,$(suffix $*)) \
	  --out build/crossed/$* > $@ 2>&1; echo "exit $$?" >> $@

crossed-force:

# The clock lane alone (benches/ckpath.sp, review D1 and E4), outside CI: make ckpath CORNER=ss_hot
.PHONY: ckpath
ckpath: setup
	signoff sim $(CROSSED_CONFIG) ckpath --corner $(CORNER) --out build/ckpath/$(CORNER)

# The energy of the costliest data pattern, outside CI (doc/datasheet.rst, its energy section):
# the transistor lane with PATTERN's data (prbs15, clock or sparse: bench lane_PATTERN of
# benches/crossed/crossed.toml; prbs7: the CI bench lane) at one corner, ~15-20 CPU-min, into
# build/energy/PATTERN_CORNER; then the datasheet's table from build/energy/ (every pattern at
# tt, ss_hot and ff_cold):
#   make energy-pattern PATTERN=prbs15 CORNER=ss_hot
#   make datasheet-energy LABEL="runs of <commit>"
PATTERN ?= prbs15
.PHONY: energy-pattern datasheet-energy
energy-pattern: build
	signoff sim $(if $(filter prbs7,$(PATTERN)),$(CONFIG) lane,$(CROSSED_CONFIG) lane_$(PATTERN)) \
	  --corner $(CORNER) --out build/energy/$(PATTERN)_$(CORNER)

datasheet-energy: setup
	@test -n "$(LABEL)" || { echo "datasheet-energy: give LABEL=<the runs' name>"; exit 1; }
	$(PY) -m tobra.datasheet --pattern-run build/energy --pattern-label "$(LABEL)" \
	  --doc doc/datasheet.rst

# --- The logic's bench (bench `logic`, tobra/logic_bench.py runs what this builds): the RTL
# linted, the Verilator bench of two tobra_logic around lane_model (build/logic/Vtb_logic), and
# the Icarus reset test (build/logic/tb_reset.vvp). The bench is built with the model's flags
# (MODEL_VL's, --assert and --coverage-user among them): without --coverage-user the model's
# cover property counts no decision, and its cross-check fails.
LOGIC_RTL   := rtl/tobra_pkg.sv $(filter-out rtl/tobra_pkg.sv,$(sort $(wildcard rtl/*.sv)))
LOGIC_MODEL := model/lane_pkg.sv $(filter-out model/lane_pkg.sv model/tb_%.sv,$(sort $(wildcard model/*.sv)))

.PHONY: logic
logic: build/logic/Vtb_logic build/logic/tb_reset.vvp

build/logic/lint.ok: $(LOGIC_RTL)
	@mkdir -p build/logic
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module tobra_logic $(LOGIC_RTL)
	touch $@

build/logic/Vtb_logic: build/logic/lint.ok $(LOGIC_RTL) $(LOGIC_MODEL) rtl/tb/tb_logic.sv \
                       model/tb_dpi.cpp
	verilator --binary --timing --timescale 1ps/1fs --assert --coverage-user \
	  -Wno-fatal -Wno-lint -Wno-style -O3 -fno-inline --unroll-count 8 -j 2 \
	  --top-module tb_logic -Mdir build/logic/obj -o Vtb_logic \
	  $(LOGIC_RTL) $(LOGIC_MODEL) rtl/tb/tb_logic.sv model/tb_dpi.cpp
	cp build/logic/obj/Vtb_logic $@

build/logic/tb_reset.vvp: build/logic/lint.ok $(LOGIC_RTL) rtl/tb/tb_reset.sv
	iverilog -g2012 -o $@ $(LOGIC_RTL) rtl/tb/tb_reset.sv

# --- The real-number model (model/): the `model` bench's harness, lane_model between two
# tobra_logic (build/model/tb_link), and the model's own self-test without the logic
# (build/model/tb_selftest). --assert and --coverage-user: the model counts mask violations with
# an immediate assertion and trained decisions with a cover property, and fails a run whose
# counts disagree with its plain counts.
MODEL_SV := model/lane_pkg.sv $(filter-out model/lane_pkg.sv model/tb_%.sv,$(sort $(wildcard model/*.sv)))
MODEL_VL := verilator --binary --timing --assert --coverage-user -Wno-fatal -Wno-lint -Wno-style -O3 -fno-inline \
            --unroll-count 8 -j 2

.PHONY: model
model: build/model/tb_link build/model/tb_selftest

build/model/tb_link: $(LOGIC_RTL) $(MODEL_SV) model/tb_link.sv model/tb_dpi.cpp
	@mkdir -p build/model
	$(MODEL_VL) --top-module tb_link -Mdir build/model/obj_link -o tb_link \
	  $(LOGIC_RTL) $(MODEL_SV) model/tb_link.sv model/tb_dpi.cpp
	cp build/model/obj_link/tb_link $@.tmp && mv -f $@.tmp $@

build/model/tb_selftest: $(MODEL_SV) model/tb_selftest.sv model/tb_dpi.cpp
	@mkdir -p build/model
	$(MODEL_VL) --top-module tb_selftest -Mdir build/model/obj_selftest -o tb_selftest \
	  $(MODEL_SV) model/tb_selftest.sv model/tb_dpi.cpp
	cp build/model/obj_selftest/tb_selftest $@.tmp && mv -f $@.tmp $@

# --- The drawn receiver front end (layout/, one Magic Tcl script a block, the kit's device
# generators): the GDS of the three leaf cells that signoff/rx_fe.toml and signoff/tobra.toml
# take, and rx_fe (the leaves placed as the lane's bit has them, for the floorplan and the plot).
# GDS goes to build/layout/ and is never committed. `make layout-png` redraws the committed plot.
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := rx_term rx_ls slicer

.PHONY: layout layout-png
layout: $(foreach c,$(LAYOUT_CELLS),build/layout/$(c).gds) build/layout/rx_fe.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@command -v magic >/dev/null || { echo "layout: magic is missing"; exit 1; }
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 || \
	  { tail -20 build/layout/$*.log; echo "layout: $< failed"; exit 1; }
	@test -s $@ || { tail -20 build/layout/$*.log; echo "layout: $< wrote no $@"; exit 1; }

build/layout/rx_fe.gds: $(foreach c,$(LAYOUT_CELLS),build/layout/$(c).gds)

layout-png: build/layout/rx_fe.gds
	$(PYTHON_EXE) tools/render_gds.py build/layout/rx_fe.gds doc/img/rx_fe_layout.png 900

# --- The logic through the stock ORFS flow ($(FLOW_HOME), sky130hd; flow/config.mk,
# flow/constraint.sdc): synthesis to detailed routing, the slow and fast corners' slack, the
# router's violations, and cells, area and power at tt (doc/flow.rst), in build/flow/run. Outside
# CI for now: the run takes over 62 CPU-minutes and the logic misses setup (signoff/pending).
.PHONY: flow
flow: setup
	@command -v yosys >/dev/null || { echo "flow: yosys is missing"; exit 1; }
	@command -v openroad >/dev/null || { echo "flow: openroad is missing"; exit 1; }
	@test -f "$$FLOW_HOME/Makefile" || { echo "flow: FLOW_HOME has no ORFS Makefile"; exit 1; }
	$(PY) -m tobra.flow_report --run build/flow/run
