# wenmere-clock
CORNER ?= tt
N ?= 16
PYTHON ?= python3

.PHONY: all test loop bench signoff lock-copy clean

all: test

# Unit tests of the measurement and model code
test:
	$(PYTHON) -m pytest -q tests

# Closed loop on transistors at one corner
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --n $(N)

# One block deck at one corner, e.g. make bench BENCH=divider
bench:
	tools/run_deck.sh benches/blocks/$(BENCH).sp $(CORNER)

# Whole sign-off run
signoff:
	signoff run signoff/pll.toml

clean:
	rm -rf build
