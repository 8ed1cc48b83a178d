CONFIG := signoff/taush.toml
CORNER ?= typical
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all test signoff sim lock layout layout-png clean

all: test signoff

# Known-answer tests of the benches' own measurement code
test:
	$(PYTHON) tests/run_tests.py

# The whole sign-off run, every bench at every corner
signoff:
	signoff run $(CONFIG)

# One bench at one corner while designing, for example: make sim BENCH=hysteresis CORNER=slow_cold
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

# The drawn core, build/layout/taush_core.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/taush_core.tcl

# Picture of the drawn core for the documents; PYTHON_EXE must have the klayout module
layout-png: layout
	$(PYTHON_EXE) layout/plot_layout.py build/layout/taush_core.gds doc/taush_core_layout.png

clean:
	rm -rf build
