# ------------------------------------------------------------------
#  Makefile : library, cells, views, reports and tests
# ------------------------------------------------------------------

VENV     := .venv
PYTHON   := $(VENV)/bin/python
# The package is run from src/ so that a patched copy of the project runs its own code.
GEN      := PYTHONPATH=src $(PYTHON) -m totalizer_gen.cli
CONFIG   := signoff/totalizer.toml
STUDY    := signoff/study.toml
CELL     ?= INV
DRIVE    ?= 1
STAMP     = date +%s
SPENT     = echo "$(1): $$(( $$($(STAMP)) - $$start )) s"

.PHONY: venv library cell extract characterise liberty views report lab energy study study-signoff block energy-check test unit signoff clean

# ------------------------------------------------------------------
#  Tools
# ------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	@start=$$($(STAMP)); \
	python3 -m venv $(VENV) && \
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e '.[test]' && \
	touch $@; \
	$(call SPENT,installs)

# ------------------------------------------------------------------
#  Library
# ------------------------------------------------------------------

library: venv
	@start=$$($(STAMP)); $(GEN) library && $(call SPENT,layout)
	@$(MAKE) --no-print-directory extract characterise liberty report

cell: venv
	$(GEN) cell $(CELL) --drive $(DRIVE)

extract:
	@start=$$($(STAMP)); signoff extract $(CONFIG) && $(call SPENT,extraction)

characterise: venv
	@start=$$($(STAMP)); $(GEN) characterise && $(call SPENT,characterisation)
	@PYTHONPATH=src $(PYTHON) benches/budget/projection.py

liberty: venv
	@start=$$($(STAMP)); $(GEN) views && $(call SPENT,liberty and verilog)

report: venv
	@$(GEN) report routes

lab: venv
	@start=$$($(STAMP)); $(GEN) report lab && $(call SPENT,lab comparison)

energy: venv
	@start=$$($(STAMP)); $(GEN) report energy && $(call SPENT,energy report)

# The energy study draws and measures every candidate of FA_1. It is not part of make test or CI.
study: venv
	@start=$$($(STAMP)); $(GEN) study run && $(call SPENT,energy study)

# The study's own-route drawings, judged for their layout and the own route's planted fault.
# TAP is the library's, from make library.
study-signoff: venv
	@start=$$($(STAMP)); $(GEN) study draw && $(call SPENT,study drawings)
	@start=$$($(STAMP)); signoff run $(STUDY) --only drc,lvs,pex,lef,abutment,faults; status=$$?; \
	$(call SPENT,study sign-off); exit $$status

# The multiplier reduction on the library: mapped, simulated, placed, routed and simulated again
block: venv
	@start=$$($(STAMP)); $(GEN) block && $(call SPENT,block)

# Committed views are copies of the built ones; sign-off's rebuilt check holds them equal.
views: library energy
	mkdir -p lib verilog
	cp build/spice/*.spice cells/
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	cp build/report/layout_routes.md doc/layout_routes.md
	cp build/report/energy.md doc/energy_report.md

# ------------------------------------------------------------------
#  Tests
# ------------------------------------------------------------------

unit: venv
	@start=$$($(STAMP)); PYTHONPATH=src $(PYTHON) -m pytest -q && $(call SPENT,unit tests)

energy-check: venv
	@start=$$($(STAMP)); $(GEN) check energy && $(call SPENT,energy check)

signoff:
	@start=$$($(STAMP)); signoff run $(CONFIG); status=$$?; $(call SPENT,signoff run); exit $$status

test: library
	@$(MAKE) --no-print-directory unit energy-check lab energy block signoff study-signoff
	@echo "--- signoff/pending"; grep -v -E '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
