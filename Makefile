# Tobra: GRS die-to-die lane IP on SKY130.
#   make lane    set up, then run the transistor lane at the typical corner (signoff sim)
#   make check   set up, run the tests and the whole sign-off (what .ci/run calls)
# ngspice, signoff and the SKY130 kit ($PDK_ROOT) come with the machine.

VENV   := build/venv
PY     := $(VENV)/bin/python
CONFIG := signoff/tobra.toml
CORNER ?= tt

.PHONY: setup lane test signoff pending check budget clean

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

lane: setup
	signoff sim $(CONFIG) lane --corner $(CORNER)

test: setup
	$(PY) -m pytest -q tests

# The link budget beside the driver bench's droop and mid-UI launch at tt (review R10)
budget: setup
	signoff sim $(CONFIG) txdrv --corner tt
	$(PY) -m tobra.budget --txdrv-log build/signoff/tobra.sim.txdrv/spec/txdrv/tt/run.log

pending:
	@echo "== signoff/pending: what is not met yet =="
	@cat signoff/pending

signoff: setup
	signoff run $(CONFIG)

check: test pending signoff

clean:
	rm -rf build

# Rewrite the generated netlists and bench blocks from their generators (tools/gen/)
.PHONY: gen
gen:
	python3 tools/gen/gen_deser4.py
	python3 tools/gen/gen_deser_ld.py
	python3 tools/gen/gen_prbs_pwl.py
	python3 tools/gen/gen_grs_driver.py
	python3 tools/gen/gen_grs_predrv.py
	python3 tools/gen/gen_txdrv_bench.py
	python3 tools/gen/gen_dly_line.py
	python3 tools/gen/gen_clk_amp.py
