CONFIG := signoff/taush.toml
CORNER ?= typical
PYTHON ?= python3

.PHONY: all test signoff sim lock clean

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

clean:
	rm -rf build
