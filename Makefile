CONFIG := signoff/taush.toml
CORNER ?= typical
PYTHON ?= python3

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

clean:
	rm -rf build
