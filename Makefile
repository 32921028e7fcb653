PYTHON ?= python3
CONFIG := signoff/savrel.toml
CORNER ?= typical

LANE_RAW := build/signoff/savrel.sim.lane_long/spec/lane_long/typical/lane.raw

.PHONY: all lane eye driver delay_line channel plots test signoff clean

all: test lane

lane:
	signoff sim $(CONFIG) lane_long --corner $(CORNER)

eye: lane
	SIGNOFF_CORNER=typical $(PYTHON) model/lane.py --raw $(LANE_RAW) --plot doc/plots/eye_long_typical.png

driver:
	signoff sim $(CONFIG) driver --corner $(CORNER)

delay_line:
	signoff sim $(CONFIG) delay_line --corner $(CORNER)

channel:
	$(PYTHON) channel/generate.py

plots: channel
	$(PYTHON) channel/plot_loss.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j 4

clean:
	rm -rf build
