# addsepd: benches, tests and sign-off

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/addsepd.toml

.PHONY: all dc check unit sizing accuracy clean

all: check

$(VENV)/done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# main job: the whole modulator at typical
dc: $(VENV)/done
	signoff sim $(CONFIG) dc --corner tt

# the project's test command, also run by CI; the pending list is printed whatever the verdict
check: unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: $(VENV)/done
	python3 -m pytest -q tests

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

clean:
	rm -rf build
