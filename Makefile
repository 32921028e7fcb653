PYTHON ?= python3
CONFIG := signoff/savrel.toml
CORNER ?= typical

LANE_RAW := build/signoff/savrel.sim.lane_long/spec/lane_long/typical/lane.raw

.PHONY: all lane lane-short model eye bathtub trace characterise driver delay_line channel plots test signoff clean layout layout-gds layout-plot bridge

all: test lane

lane: layout
	signoff sim $(CONFIG) lane_long --corner $(CORNER)

lane-short: layout
	signoff sim $(CONFIG) lane_short --corner $(CORNER)

eye: lane
	SIGNOFF_CORNER=typical $(PYTHON) model/lane.py --raw $(LANE_RAW) --plot doc/plots/eye_long_typical.png

model: layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# The bathtub and the training trace come from one model bench run at typical.
MODEL_DIR := build/signoff/savrel.sim.model/spec/model/typical

bathtub trace: model
	SIGNOFF_CORNER=typical $(PYTHON) model/bench.py --channel long --from $(MODEL_DIR) \
	  --bathtub doc/plots/bathtub_long_typical.png --trace doc/plots/training_long_typical.png

# model/data/char_typical.json is generated here, for the logic bench. The characterise bench holds
# the channels at all eight rx_term trims and runs eight ngspice processes at once.
CHAR_DIR := build/signoff/savrel.sim.characterise/spec/characterise/typical

characterise: layout
	signoff sim $(CONFIG) characterise --corner typical
	mkdir -p model/data
	cp $(CHAR_DIR)/char.json model/data/char_typical.json

driver: layout
	signoff sim $(CONFIG) driver --corner $(CORNER)

# The drawn driver: Magic runs the layout script with the kit's rc file and writes build/layout. The
# benches simulate Magic's extraction with each transistor's fingers merged into one instance.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout-gds:
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/tx_driver.tcl < /dev/null

layout: layout-gds
	LAYOUT_DIR=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null
	$(PYTHON) layout/merge_fingers.py build/layout/tx_driver_magic.spice analog/tx_driver.spice build/layout/tx_driver.spice

layout-plot: layout-gds
	$(PYTHON_EXE) layout/plot.py build/layout/tx_driver.gds doc/plots/layout_tx_driver.png --width 1400

bridge: layout
	signoff sim signoff/tx_driver.toml bridge --corner $(CORNER)

delay_line:
	signoff sim $(CONFIG) delay_line --corner $(CORNER)

channel:
	$(PYTHON) channel/generate.py

plots: channel
	$(PYTHON) channel/plot_loss.py

test:
	$(PYTHON) -m pytest -q tests

.PHONY: logic
logic:
	$(PYTHON) tb/logic_bench.py --build build/logic

RTL := rtl/savrel_pkg.sv rtl/reset_sync.sv rtl/prbs_gen.sv rtl/prbs_chk.sv rtl/tx_gear.sv \
       rtl/rx_gear.sv rtl/regs.sv rtl/train_seq.sv rtl/savrel_byte.sv

.PHONY: rtl-list
rtl-list:
	@echo $(RTL)

# Any latch left after synthesis fails the target.
.PHONY: synth reset-test
synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log \
	  -p "read_slang $(RTL); synth -top savrel_byte; select -assert-none t:*latch* t:*LATCH*; check -assert; tee -o build/synth/stat.txt stat; write_verilog -noattr build/synth/savrel_byte.v"

reset-test:
	mkdir -p build/reset_test
	iverilog -g2012 -o build/reset_test/reset_tb.vvp $(RTL) tb/reset_tb.sv
	vvp -n build/reset_test/reset_tb.vvp

signoff:
	signoff run $(CONFIG) -j 8

# OpenROAD flow of the byte logic, timed at the slow and fast corners after routing
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py --work build/flow

clean:
	rm -rf build

# Block benches at the crossed corners, outside CI
.PHONY: crossed
crossed: layout
	signoff run crossed/savrel.toml --only spec -j 2 -v

# The mismatch benches alone, with the samples that CI runs
.PHONY: strobe slicer-trim
strobe:
	for corner in typical slow fast slow_cold fast_hot; do \
	  signoff sim signoff/savrel.toml strobe --corner $$corner --samples 10 -j 4 || exit 1; \
	done

slicer-trim:
	for corner in typical slow fast slow_cold fast_hot; do \
	  signoff sim signoff/savrel.toml slicer_trim --corner $$corner --samples 20 -j 4 || exit 1; \
	done
