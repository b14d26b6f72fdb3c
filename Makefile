PYTHON   ?= /usr/bin/python3
VENV     := build/venv
CONFIG   := signoff/palwell.toml
CONFIGS  := $(CONFIG) signoff/palwell_gm.toml
GDS      := build/gds/palwell_gm.gds
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: filter test unit signoff gds crossings trim-ends datasheet-figures model-thd model-trim model-spectrum sizing plots clean

# whole filter at the typical corner: the 1 kHz / 20 kHz response and the trimmed corner
filter: $(VENV)/done $(GDS)
	signoff sim $(CONFIG) response trim --corner typical

# own tests, then the whole sign-off of both configurations, then what stays open
test: unit $(GDS)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: $(VENV)/done
	python3 -m pytest -q tests

# drawn transconductor core, rebuilt from its script
gds: $(GDS)

$(GDS): layout/palwell_gm.py layout/kit.py $(VENV)/done
	mkdir -p $(dir $@)
	python3 layout/palwell_gm.py $@

signoff: $(VENV)/done $(GDS)
	signoff run $(CONFIG)

# records outside CI, written to doc/records
crossings: $(VENV)/done $(GDS)
	python3 benches/records.py crossings

trim-ends: $(VENV)/done $(GDS)
	python3 benches/records.py trim-ends

# behavioural-model records with one point each on transistors (REUSE=--reuse keeps the runs in build/records/model)
model-thd: $(VENV)/done $(GDS)
	python3 benches/model_records.py thd $(REUSE)

model-trim: $(VENV)/done $(GDS)
	python3 benches/model_records.py trim $(REUSE)

model-spectrum: $(VENV)/done $(GDS)
	python3 benches/model_records.py spectrum $(REUSE)

datasheet-figures: $(VENV)/done $(GDS)
	python3 benches/records.py datasheet-figures --jobs 3

sizing: $(VENV)/done
	python3 sizing/gmid.py --process tt --temp 27

plots: $(VENV)/done $(GDS)
	$(VENV)/bin/pip install -q matplotlib
	python3 doc/plots.py
	python3 layout/plot.py

$(VENV)/done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest numpy gdstk
	touch $@

clean:
	rm -rf build
