# addsepd: benches, tests and sign-off

VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIG := signoff/addsepd.toml

.PHONY: all dc check unit sizing clean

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

clean:
	rm -rf build
