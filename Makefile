# addsepd: benches, tests and sign-off

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/addsepd.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT := build/layout/integrator1.gds

.PHONY: all dc check unit sizing layout layout-image accuracy crossings overload cmupset cmupset1 cmupset2 clean

all: check

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# main job: the whole modulator at typical
dc: $(VENV)/done
	signoff sim $(CONFIG) dc --corner tt

# the project's test command, also run by CI; the pending list is printed whatever the verdict
# The drawn blocks' configurations are short and run on one core each beside the main one, whose
# seven whole-modulator runs set the wall time. The main one gets the cores they leave, at
# least one, so the runs never outnumber the cores.
JOBS := $(shell nproc)
SIDE_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))
MAIN_JOBS := $(shell jobs=$$(( $(JOBS) - $(words $(SIDE_CONFIGS)) )); echo $$(( jobs < 1 ? 1 : jobs )))
check: unit layout
	@mkdir -p build; status=0; pids=""; \
	for config in $(SIDE_CONFIGS); do \
		signoff run $$config -j 1 > build/$$(basename $$config .toml).check.log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run $(CONFIG) -j $(MAIN_JOBS) || status=$$?; \
	for pid in $$pids; do wait $$pid || status=$$?; done; \
	for config in $(SIDE_CONFIGS); do cat build/$$(basename $$config .toml).check.log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: $(VENV)/done
	python3 -m pytest -q tests

layout: $(LAYOUT)

$(LAYOUT): layout/integrator1.py $(VENV)/done
	python3 layout/integrator1.py -o $@

# the picture in the README, a generated file
layout-image: $(LAYOUT)
	python3 doc/layout_image.py $(LAYOUT) doc/img/integrator1_layout.png

sizing: $(VENV)/done
	python3 sizing/gmid.py
	python3 sizing/conveyor.py
	python3 sizing/switches.py

# transfer ends at the project's tolerances against a tight reference; outside CI, about an hour
ACCURACY_CORNER ?= ss
accuracy: $(VENV)/done
	python3 benches/accuracy/deck.py
	signoff sim benches/accuracy/accuracy.toml accuracy accuracy_ref -j 2 --corner $(ACCURACY_CORNER) --out build/accuracy
	python3 -m measure.accuracy build/accuracy/spec/accuracy/$(ACCURACY_CORNER) build/accuracy/spec/accuracy_ref/$(ACCURACY_CORNER)

# each block's shortest bench at the crossings of the ranges, outside CI; over an hour on two cores
CROSSINGS := ss,ff_lowv_hot,ss_passives_low,ff_passives_high
crossings: $(VENV)/done layout
	signoff sim crossings/addsepd.toml startup bias zcd phasegen quantizer cmfb ctgain divider -j 2 --corner $(CROSSINGS) --samples 0 --out build/crossings

# overload and common-mode recovery at ss and ff, outside CI because the records are long
# (about 90 and 20 minutes a corner, one core each); make -j2 cmupset runs both upsets side by side
RECOVERY := benches/overload.toml
RECOVERY_CORNERS := ss,ff
KICK1 := kick1=0.7u
KICK2 := kick2=0.45u
overload: $(VENV)/done layout
	signoff sim $(RECOVERY) overload --corner $(RECOVERY_CORNERS) -j 2 --samples 0 --out build/overload

cmupset: cmupset1 cmupset2

cmupset1 cmupset2: cmupset%: $(VENV)/done layout
	signoff sim $(RECOVERY) cmupset --corner $(RECOVERY_CORNERS) -j 2 --samples 0 --at $(KICK$*) --out build/cmupset$*

clean:
	rm -rf build
