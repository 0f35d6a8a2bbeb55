# ----------------------------------------------------------------------------
# Makefile  set-up, sign-off run, tests and design benches
# ----------------------------------------------------------------------------

PYTHON      ?= python3
KLAYOUT_PY  ?= $(or $(PYTHON_EXE),python3)
CONFIGS     := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER      ?= tt
BENCH       ?= tuning
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib

.PHONY: setup signoff test unit layout layout-png flow flow-png sim whole quad200 crossings aac-start drift-compensation plots lock clean model-cases

# ============================================================================
# Set-up
# ============================================================================
setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# ============================================================================
# Sign-off run
# ============================================================================
signoff:
	signoff run signoff/dolac.toml

# ============================================================================
# Layout
# ============================================================================

# The drawn blocks' GDS, which both configurations check or extract
DRAWN       := divq div2 obuf bias

layout:
	@for cell in $(DRAWN); do $(KLAYOUT_PY) layout/$$cell.py || exit 1; done

layout-png: layout
	@for cell in $(DRAWN); do $(KLAYOUT_PY) layout/png.py $$cell || exit 1; done

# The control logic through the stock OpenROAD flow, with the kit's fill
flow:
	sh flow/run.sh build/flow/make

flow-png: flow
	$(KLAYOUT_PY) layout/logic_png.py

# ============================================================================
# Tests
# ============================================================================
unit:
	$(PYTHON) -m pytest -q tests

# Both configurations run at once, so that divq's samples fill the cores that dolac's last
# benches leave idle; each log is printed whole when both have ended.
test: unit layout
	@mkdir -p build
	@status=0; start=$$(date +%s); \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config > build/signoff-$$name.log 2>&1 & \
	done; \
	wait; \
	echo "sign-off runs: $$(( ($$(date +%s) - start) / 60 )) min of wall time"; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff-$$name.log; \
	  verdict=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	    *) echo "sign-off of $$name did not pass: $$verdict"; status=1 ;; \
	  esac; \
	done; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	echo "---- CPU ----"; \
	$(PYTHON) -m dolac.cputable $(foreach config,$(CONFIGS),build/signoff/$(basename $(notdir $(config)))) || status=1; \
	exit $$status

# ============================================================================
# Design benches
# ============================================================================
sim:
	signoff sim signoff/dolac.toml $(BENCH) --corner $(CORNER)

# Longer runs, outside CI; their results are recorded in doc/design_review.rst
whole:
	signoff sim signoff/dolac.toml whole --corner tt

aac-start:
	@for corner in tt slow fast; do \
	  signoff sim signoff/dolac.toml aacstart --corner $$corner --out build/aac-start/$$corner || exit 1; \
	done

drift-compensation:
	@for corner in tt slow fast; do \
	  signoff sim signoff/dolac.toml driftcomp --corner $$corner --out build/drift-compensation/$$corner || exit 1; \
	done

# The plan review's corner crossings, one bench at a time, e.g. make crossings BENCH=divchain
CROSSINGS   ?= $(shell $(PYTHON) -m dolac.crossings --names)
SIM_FLAGS   ?=

crossings:
	$(PYTHON) -m dolac.crossings build/crossings
	@status=0; \
	for corner in $(CROSSINGS); do \
	  signoff sim build/crossings/dolac.toml $(BENCH) --corner $$corner $(SIM_FLAGS) \
	    --out build/crossings/$(BENCH)/$$corner || { echo "crossings: $(BENCH) failed at $$corner"; status=1; }; \
	done; \
	exit $$status

quad200:
	signoff sim signoff/dolac.toml quad --corner slow --samples 200 --out build/signoff/quad200
	$(PYTHON) benches/quad.py --statistics build/signoff/quad200/spec/quad

# Datasheet plots and results table from the sign-off run in build/signoff; RUN names it
plots:
	@test -n "$(RUN)" || { echo "plots: name the run, as in make plots RUN='sign-off run of 1234abc'"; exit 1; }
	$(PYTHON) doc/plots.py
	@gds=$$(find build/signoff/dolac/spec/flow -name 6_final.gds | head -n 1); \
	test -n "$$gds" || { echo "plots: no routed logic under build/signoff"; exit 1; }; \
	$(KLAYOUT_PY) layout/logic_png.py $$gds
	$(PYTHON) doc/results.py "$(RUN)"

# Fits of the edge model for the logic testbench; tests/cases/ keeps them
model-cases:
	@for corner in tt slow fast; do \
	  signoff sim signoff/dolac.toml model --corner $$corner --out build/model-cases/$$corner || exit 1; \
	  fit=$$(find build/model-cases/$$corner -name model_fit.txt | head -n 1); \
	  test -n "$$fit" || { echo "model-cases: no fit at $$corner"; exit 1; }; \
	  { echo "# tests/cases/model_$$corner.txt: written by make model-cases from $$fit"; cat "$$fit"; } \
	    > tests/cases/model_$$corner.txt; \
	done

lock:
	signoff lock

clean:
	rm -rf build
