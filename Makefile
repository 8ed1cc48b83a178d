CONFIG := signoff/taush.toml
CORNER ?= typical
PYTHON ?= python3
PYTHON_EXE ?= python3

CORE := signoff/taush_core.toml
MACRO := signoff/taush_macro.toml

.PHONY: all test signoff sim lock layout block extraction layout-png crossings curves plots clean

all: test signoff

# Known-answer tests of the benches' own measurement code
test:
	$(PYTHON) tests/test_merge_parallel.py
	$(PYTHON) tests/test_model_bench.py
	$(PYTHON) tests/run_tests.py
	$(PYTHON) tests/test_datasheet_data.py
	$(PYTHON) tests/test_datasheet_table.py
	$(PYTHON) tests/test_symbol.py

# The whole sign-off run: the drawn core and the drawn macro on their own, and every bench at every corner on the
# macro's extraction. The two short runs go beside the long one, and their logs are printed once all are done.
signoff: extraction
	status=0; \
	signoff run $(CORE) -j 2 > build/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(MACRO) -j 2 > build/signoff_macro.log 2>&1 & macro=$$!; \
	signoff run $(CONFIG) || status=$$?; \
	wait $$core || status=$$?; wait $$macro || status=$$?; \
	cat build/signoff_core.log build/signoff_macro.log; exit $$status

# One bench at one corner while designing, for example: make sim BENCH=hysteresis CORNER=slow_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

# The drawn core, build/layout/taush_core.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The drawn core, build/layout/taush_core.gds, and the whole macro, build/layout/taush.gds with its LEF
layout:
	mkdir -p build/layout
	for cell in taush_core taush; do \
	  CELL=$$cell $(MAGIC) layout/cell.tcl > build/layout/$$cell.log 2>&1 || { tail -40 build/layout/$$cell.log; exit 1; }; \
	  ! grep -B2 -A2 "^Error" build/layout/$$cell.log || exit 1; \
	  echo "$$cell: $$(grep -A1 "DRC CIF" build/layout/$$cell.log | tail -1)"; \
	done

# One block alone while it is drawn, for example: make block CELL=taush_bias
block:
	mkdir -p build/layout
	CELL=$(CELL) $(MAGIC) layout/cell.tcl > build/layout/$(CELL).log 2>&1 || { tail -40 build/layout/$(CELL).log; exit 1; }
	! grep -B2 -A2 "^Error" build/layout/$(CELL).log
	grep -A3 "DRC CIF" build/layout/$(CELL).log | tail -n +2

# Magic's extractions of the core and of the macro with their parallel fingers merged into multi-finger devices
# (build/extracted/CELL.merged.spice), which the configurations simulate. signoff extract reads a copy of each
# configuration without the extracted key, which names this output.
extraction: layout
	mkdir -p build
	grep -v '^extracted' $(CORE) > build/core_extraction.toml
	signoff extract build/core_extraction.toml taush_core
	$(PYTHON) layout/merge_parallel.py build/extracted/taush_core.spice build/extracted/taush_core.merged.spice
	grep -v '^extracted' $(MACRO) > build/macro_extraction.toml
	signoff extract build/macro_extraction.toml taush
	$(PYTHON) layout/merge_parallel.py build/extracted/taush.spice build/extracted/taush.merged.spice

# Pictures of the drawn core and macro for the documents; PYTHON_EXE must have the klayout module
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/taush_core.gds doc/plots/taush_core_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/layout/taush.gds doc/plots/taush_layout.png

# Each block's shortest bench at the crossings of the ranges, outside CI; logs in build/crossings
CROSSINGS := ff_1v08_105c ff_1v32_m40c ss_1v32_m40c ss_1v08_m40c_bcs ff_1v32_105c_wcs
CROSSING_BENCHES := switch formula buffer bias clockgen por hold hysteresis

crossings: extraction
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner -j 2 --out build/crossings/$$corner/$$bench \
	    > build/crossings/$$corner.$$bench.log 2>&1 || status=1; \
	  grep -h "^$$bench $$corner\|^row\|missed\|error" build/crossings/$$corner.$$bench.log; \
	done; done; \
	$(PYTHON) crossings/report.py build/crossings doc/crossings_figures.rst "$$(git rev-parse --short HEAD)" \
	  "$(CROSSINGS)" "$(CROSSING_BENCHES)" || status=1; exit $$status

# DATASHEET CURVES
# Held error over the input range at every corner and power over temperature, outside CI; runs in build/curves.
# slow_hot has the process, supply and passives of slow_cold, so the slow_cold sweep over temperature covers both.
CURVES := build/curves
HOLD_VSENSE := 0.15,0.2125,0.275,0.3375,0.4
HOLD_VREF := 0.15,0.275,0.4
POWER_CORNERS := typical,slow_cold,fast_hot
POWER_TEMPS := -40,27,105

CURVE_JOBS ?= 2

curves: extraction
	mkdir -p $(CURVES)
	git describe --always --dirty > $(CURVES)/commit
	status=0; \
	signoff sim $(CONFIG) hold --corner typical,slow_cold,fast_hot,slow_hot --at vsense=$(HOLD_VSENSE) \
	  --at vref=$(HOLD_VREF) -j $(CURVE_JOBS) --out $(CURVES)/hold > $(CURVES)/hold.log 2>&1 || status=1; \
	signoff sim $(CONFIG) power --corner $(POWER_CORNERS) --at temp=$(POWER_TEMPS) -j $(CURVE_JOBS) --out $(CURVES)/power \
	  > $(CURVES)/power.log 2>&1 || status=1; \
	grep -hv "^hold \|^power " $(CURVES)/hold.log $(CURVES)/power.log; exit $$status

# The datasheet's plots and its table of characteristics from a whole sign-off run and make curves, for example:
# make plots RUN=build/signoff/taush LABEL="CI run of c684ded"
RUN ?= build/signoff/taush

plots:
	@test -n "$(LABEL)" || { echo "make plots: name the run with LABEL=..."; exit 1; }
	$(PYTHON) doc/plots/plot_datasheet.py --run $(RUN) --curves $(CURVES) --label "$(LABEL)" --out doc/plots
	$(PYTHON) doc/plots/datasheet_table.py --run $(RUN) --curves $(CURVES) --label "$(LABEL)" --out doc/datasheet_figures.rst

clean:
	rm -rf build
