# wenmere-clock
CORNER ?= tt
N ?= 16
PYTHON ?= python3
RUN = build/run
CORNERS = tt ss ff ss_cold ff_hot

.PHONY: all test loop ratios model ring ring-reference dcc logic tuning wires wires-table flow datasheet bench signoff clean

all: test

# Unit tests of the measurement and model code
test:
	$(PYTHON) -m pytest -q tests

# Closed loop on transistors at one corner, started from the model's codes (output in build/loop/CORNER-nN)
loop:
	$(PYTHON) benches/loop.py --corner $(CORNER) --n $(N)

# Closed loop at N = 12 and 20 at every sign-off corner, each from the codes the logic picks in the model
# Run them side by side with make -k -j4 ratios; each writes build/loop/CORNER-nN
RATIO_RUNS = $(foreach corner,$(CORNERS),ratio-$(corner)-n12 ratio-$(corner)-n20)
ratios: $(RATIO_RUNS)
.PHONY: $(RATIO_RUNS)

$(RATIO_RUNS):
	$(PYTHON) benches/loop.py --corner $(word 1,$(subst -n, ,$(@:ratio-%=%))) --n $(word 2,$(subst -n, ,$(@:ratio-%=%)))

# Block measurements, the model and the logic around it at one corner
model:
	$(PYTHON) benches/model.py --corner $(CORNER)

# Tuning range and band overlap at one corner
ring:
	$(PYTHON) benches/ring.py --corner $(CORNER)

# One long reference period on the ring's own reference at one corner, and its linear run
ring-reference:
	$(PYTHON) benches/ring_reference.py --corner $(CORNER) --linear

# Output duty over mismatch seeds at one corner
dcc:
	$(PYTHON) benches/dcc.py --corner $(CORNER)

# Self-checking logic bench and reset test
logic:
	$(PYTHON) benches/logic.py

# Tuning curves at the sign-off corners, and their plot
tuning:
	for corner in $(CORNERS); do $(PYTHON) benches/ring.py --corner $$corner || exit 1; done
	$(PYTHON) tools/plot_tuning.py

# Every transistor bench at the sign-off corners with the stated and with doubled wire loads, each sim
# in its own clone of the commit, then the margin table in doc/wires.md (hours: the loop runs too)
JOBS ?= 3
WIRES_BENCHES ?= ring,dcc,model,loop
wires:
	$(PYTHON) tools/wires.py run --jobs $(JOBS) --benches $(WIRES_BENCHES)

# The margin table again from the runs already in build/wires
wires-table:
	$(PYTHON) tools/wires.py table

# The logic through the stock OpenROAD flow, and its timing at the slow and fast libraries
flow:
	bash flow/run.sh

# The datasheet's tables and plots from a sign-off run (RUN is its folder, LABEL names it)
RUN_FOLDER ?= build/signoff/pll
LABEL ?= the sign-off run in $(RUN_FOLDER)
datasheet:
	$(PYTHON) tools/datasheet.py --run $(RUN_FOLDER) --label "$(LABEL)"
	$(PYTHON) tools/plot_duty.py --run $(RUN_FOLDER) --label "$(LABEL)"
	$(PYTHON) tools/plot_wires.py

# One block deck at one corner, e.g. make bench BENCH=divider
bench:
	tools/run_deck.sh benches/blocks/$(BENCH).sp $(CORNER)

# Whole sign-off run
signoff:
	signoff run signoff/pll.toml

clean:
	rm -rf build
