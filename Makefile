# ------------------------------------------------------------------
#  Makefile : library, cells, views, reports and tests
# ------------------------------------------------------------------

VENV     := .venv
PYTHON   := $(VENV)/bin/python
GEN      := $(VENV)/bin/totalizer-gen
CONFIG   := signoff/totalizer.toml
CELL     ?= INV
DRIVE    ?= 1
STAMP     = date +%s
SPENT     = echo "$(1): $$(( $$($(STAMP)) - $$start )) s"

.PHONY: venv library cell extract views report test unit signoff clean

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
	@$(MAKE) --no-print-directory extract report

cell: venv
	$(GEN) cell $(CELL) --drive $(DRIVE)

extract:
	@start=$$($(STAMP)); signoff extract $(CONFIG) && $(call SPENT,extraction)

report: venv
	@$(GEN) report routes

# Committed views are copies of the built ones; sign-off's rebuilt check holds them equal.
views: library
	cp build/spice/*.spice cells/
	cp build/lef/*.lef lef/
	cp build/report/layout_routes.md doc/layout_routes.md

# ------------------------------------------------------------------
#  Tests
# ------------------------------------------------------------------

unit: venv
	@start=$$($(STAMP)); $(PYTHON) -m pytest -q && $(call SPENT,unit tests)

signoff:
	@start=$$($(STAMP)); signoff run $(CONFIG); status=$$?; $(call SPENT,signoff run); exit $$status

test: library
	@$(MAKE) --no-print-directory unit signoff
	@echo "--- signoff/pending"; grep -v -E '^\s*(#|$$)' signoff/pending || true

clean:
	rm -rf build
