# Lipsq build and runs

PYTHON ?= python3
CORNER ?= tt
VA_SOURCES := $(wildcard models/*.va)
VA_MODELS := $(patsubst models/%.va,build/va/%.osdi,$(VA_SOURCES))

.PHONY: all models test check signoff loop loop-behavioural preset-study ring-sweep pdvi-skew temperature-drift clean

all: models

models: $(VA_MODELS)

build/va/%.osdi: models/%.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

test: models
	$(PYTHON) -m pytest -q tests

signoff: models
	signoff run signoff/lipsq.toml

check: test signoff

loop: models
	$(PYTHON) benches/loop.py --corner $(CORNER) --folder build/loop/$(CORNER)
	$(PYTHON) doc/plots/lock_transient.py build/loop/$(CORNER) doc/plots/lock_transient.png

loop-behavioural: models
	$(PYTHON) benches/loop.py --stage behavioural --corner $(CORNER) --folder build/loop_behavioural/$(CORNER)

preset-study: models
	$(PYTHON) benches/loop.py --corner tt --folder build/preset_study/corrected | tee build/preset_study.corrected.txt
	$(PYTHON) benches/loop.py --corner tt --folder build/preset_study/offset --preset-offset-mv 1.8 | tee build/preset_study.offset.txt

ring-sweep:
	$(PYTHON) benches/ring_sweep.py --corner $(CORNER) --folder build/ring_sweep/$(CORNER)

temperature-drift:
	$(PYTHON) benches/temperature_drift.py --corner $(CORNER)

pdvi-skew:
	$(PYTHON) benches/pdvi_skew.py $(CORNER)

clean:
	rm -rf build
