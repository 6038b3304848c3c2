# Lipsq build and runs

PYTHON ?= python3
CORNER ?= tt
VA_SOURCES := $(wildcard models/*.va)
VA_MODELS := $(patsubst models/%.va,build/va/%.osdi,$(VA_SOURCES))

.PHONY: all setup check-tools models logic-library test check signoff loop loop-corners spur-tolerance model-modulation ring quadrature model jitter logic logic-reset \
	pdvi-skew bias-tilt loop-gain current-path current-noise ringsrc-ac ring-start ring-centring quadrature-settled wire-doubling check-wires crossings crossings-detector crossings-ring crossings-quadrature crossings-model crossings-table dividers clean

all: models

# install the Python packages and check the tools
TOOLS := ngspice openvaf signoff verilator iverilog vvp g++ make

setup: check-tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

check-tools:
	@missing=""; for tool in $(TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then echo "setup: missing$$missing" >&2; exit 1; fi
	@test -d "$$PDK_ROOT/asap7" || { echo "setup: PDK_ROOT must name the folder that holds asap7" >&2; exit 1; }

models: $(VA_MODELS) logic-library

build/va/%.osdi: models/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

# control logic for d_cosim
LOGIC_SOURCES := rtl/lipsq_div_count.sv rtl/lipsq_ctrl.sv rtl/cosim/lipsq_ctrl_cosim.v
LOGIC_LIBRARY := build/logic/lipsq_ctrl_cosim.so

logic-library: $(LOGIC_LIBRARY)

# Remove the old library first and require a new one, because vlnggen exits 0 after a Verilator error.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES)
	@mkdir -p $(dir $@)
	rm -rf $@ $(basename $@)_obj_dir
	(cd $(dir $@) && ngspice vlnggen -- --top-module $(basename $(notdir $@)) $(abspath $^) >vlnggen.log 2>&1) \
		&& test -f $@ || { echo "logic-library: the Verilator build failed, see $(dir $@)vlnggen.log" >&2; exit 1; }

test: models
	$(PYTHON) -m pytest -q tests

# Half the cores for the sign-off's parallel benches, each of which runs up to
# two simulations at once
SIGNOFF_JOBS ?= $(shell n=$$(nproc); echo $$(( n > 4 ? n / 2 : n )))

signoff: models
	signoff run -j $(SIGNOFF_JOBS) signoff/lipsq.toml

check: setup test check-wires signoff

# wire load on every local net of the block netlists
check-wires:
	$(PYTHON) -m lipsq.wires circuits/*.sp

# closed loop on the two-run fallback, with its lock transient plot
loop: setup models
	$(PYTHON) benches/loop.py --corner $(CORNER) --folder build/loop/$(CORNER)
	$(PYTHON) doc/plots/lock_transient.py build/loop/$(CORNER) doc/plots/lock_transient.png

# whole transistor loop for 400 ns, outside the sign-off
loop-corners: models
	$(PYTHON) benches/loop.py --whole --corner $(CORNER) --folder build/loop_whole/$(CORNER)

# model against a small reference phase modulation of the behavioural loop
model-modulation: models
	$(PYTHON) benches/model_modulation.py --folder build/model_modulation

# ripple of the cycles in lock at a tenth of the default tolerance, outside the sign-off
spur-tolerance: models
	$(PYTHON) benches/loop.py --spur-reltol 1e-4 --corner $(CORNER) --folder build/spur_tolerance/$(CORNER)

# sign-off benches, one corner
ring:
	$(PYTHON) benches/ring.py --corner $(CORNER) --folder build/ring/$(CORNER)

quadrature:
	$(PYTHON) benches/quadrature.py --corner $(CORNER) --folder build/quadrature/$(CORNER)

model: models
	$(PYTHON) benches/model.py --corner $(CORNER) --folder build/model/$(CORNER)

logic: models
	$(PYTHON) benches/logic.py --folder build/logic/bench

logic-reset:
	@mkdir -p build/logic/reset
	iverilog -g2012 -I rtl/tb -o build/logic/reset/testbench.vvp rtl/lipsq_div_count.sv rtl/lipsq_ctrl.sv rtl/tb/lipsq_ctrl_tb.sv
	vvp -n build/logic/reset/testbench.vvp

# block studies
jitter:
	$(PYTHON) benches/jitter.py --corner $(CORNER) --folder build/jitter/$(CORNER)

pdvi-skew:
	$(PYTHON) benches/pdvi_skew.py --corner $(CORNER)

bias-tilt: models
	$(PYTHON) benches/bias_tilt.py --corner $(CORNER) --folder build/bias_tilt/$(CORNER)

loop-gain: models
	$(PYTHON) benches/loop_gain.py --corner $(CORNER) --folder build/loop_gain/$(CORNER) --temperatures -40 125

current-path: models
	$(PYTHON) benches/current_path.py --corner $(CORNER) --folder build/current_path/$(CORNER)

current-noise:
	$(PYTHON) -m lipsq.spice benches/current_noise.sp $(CORNER) bias ringsrc

ringsrc-ac:
	$(PYTHON) -m lipsq.spice benches/ringsrc_ac.sp $(CORNER) bias ringsrc

quadrature-settled:
	$(PYTHON) benches/quadrature.py --corner $(CORNER) --folder build/quadrature_settled/$(CORNER) --settled-seeds 6 13 20

ring-start:
	$(PYTHON) benches/ring_start.py --corner $(CORNER) --folder build/ring_start/$(CORNER)

ring-centring:
	$(PYTHON) benches/ring_centring.py --bank --folder build/ring_centring

clean:
	rm -rf build

# every sign-off bench again with doubled wire loads, and how each margin moves
WIRE1 ?= build/signoff/lipsq/spec/values.csv

wire-doubling: models
	signoff sim signoff/lipsq.toml loop ring quadrature model logic modulation --corner tt,ss,ff -D wires=doubled -j $(SIGNOFF_JOBS) --out build/wires/doubled; \
	status=$$?; \
	$(PYTHON) doc/wire_table.py $(WIRE1) build/wires/doubled/spec/values.csv doc/wire_doubling.rst || exit 1; \
	exit $$status

# block benches at the crossing corners, outside the sign-off, then their table
CROSSINGS := ss_cold ff_hot_low ff_hot ss_fast_passives ff_slow_passives
MODEL_CROSSINGS := ss_fast_passives ff_slow_passives
crossing_run = mkdir -p build/crossings/$(3)/$(2) && $(PYTHON) benches/$(1).py --corner $(3) \
	--folder build/crossings/$(3)/$(2) 2>&1 | tee build/crossings/$(3)/$(2)/command.log;

crossings: models
	$(MAKE) crossings-detector
	$(MAKE) crossings-ring
	$(MAKE) crossings-quadrature
	$(MAKE) crossings-model
	$(PYTHON) benches/crossings.py

crossings-detector:
	$(foreach corner,$(CROSSINGS),$(call crossing_run,pdvi_skew,detector,$(corner)))

crossings-ring:
	$(foreach corner,$(CROSSINGS),$(call crossing_run,ring,ring,$(corner)))

crossings-quadrature:
	$(foreach corner,$(CROSSINGS),$(call crossing_run,quadrature,quadrature,$(corner)))

crossings-model: models
	$(foreach corner,$(MODEL_CROSSINGS),$(call crossing_run,model,model,$(corner)))

crossings-table:
	$(PYTHON) benches/crossings.py

# every divider stage over its input range, at the sign-off corners and the crossings
DIVIDER_CORNERS := tt ss ff ss_cold ff_hot_low ff_hot ss_fast_passives ff_slow_passives

dividers:
	@status=0; for corner in $(DIVIDER_CORNERS); do \
		$(PYTHON) benches/divider.py --corner $$corner --folder build/divider/$$corner || status=1; \
	done; exit $$status
