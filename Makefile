PYTHON   ?= /usr/bin/python3
VENV     := build/venv
CONFIG   := signoff/palwell.toml
LEAVES   := palwell_ladder palwell_servo palwell_bias palwell_trim palwell_follower palwell_cap
CONFIGS  := $(CONFIG) signoff/palwell_gm.toml $(foreach cell,$(LEAVES),signoff/$(cell).toml)
GDS      := $(foreach cell,palwell_gm $(LEAVES),build/gds/$(cell).gds)
# leaves that the filter's benches simulate from a reduced extraction (layout/reduce.py)
REDUCED  := $(foreach cell,palwell_ladder palwell_servo palwell_bias palwell_trim palwell_follower,build/reduced/$(cell).spice)
KIT      := ihp-sg13g2/libs.tech/ngspice
KIT_FILES := models/cornerMOShv.lib models/cornerRES.lib models/cornerCAP.lib osdi/psp103.osdi osdi/r3_cmc.osdi
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: filter test unit kit signoff gds extracted crossings trim-ends datasheet-figures model-thd model-trim model-spectrum sizing plots clean

# whole filter at the typical corner: the 1 kHz / 20 kHz response, the trim code and the trimmed corner
filter: kit $(VENV)/done $(GDS) $(REDUCED)
	signoff sim $(CONFIG) response trim --corner typical

# own tests, then the whole sign-off of both configurations, then what stays open
test: kit unit $(GDS) $(REDUCED)
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

unit: $(VENV)/done
	python3 -m pytest -q tests

# the kit's ngspice models, before anything extracts or simulates
kit:
	@test -n "$(PDK_ROOT)" || { echo "make: PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2, the IHP SG13G2 kit" >&2; exit 1; }
	@for file in $(KIT_FILES); do \
	  test -f "$(PDK_ROOT)/$(KIT)/$$file" || { echo "make: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT): $(KIT)/$$file is missing" >&2; exit 1; }; \
	done

# drawn leaves, each rebuilt from its script, and their reduced extractions
gds: $(GDS)

extracted: $(REDUCED)

build/reduced/%.spice: build/gds/%.gds cells/%.spice layout/reduce.py
	signoff extract signoff/$*.toml $*
	python3 layout/reduce.py build/extracted/$*.spice $@

build/gds/%.gds: layout/%.py layout/draw.py layout/kit.py $(VENV)/done
	mkdir -p $(dir $@)
	python3 layout/$*.py $@

signoff: kit $(VENV)/done $(GDS) $(REDUCED)
	signoff run $(CONFIG)

# records outside CI, written to doc/records
crossings: kit $(VENV)/done $(GDS) $(REDUCED)
	python3 benches/records.py crossings

trim-ends: kit $(VENV)/done $(GDS) $(REDUCED)
	python3 benches/records.py trim-ends

# behavioural-model records checked on transistors at their extremes, two runs at a time
# (RECORD_RUNS sets the folder of their runs, REUSE=--reuse keeps the signoff runs already there)
RECORD_RUNS ?= build/records
model-thd: kit $(VENV)/done $(GDS) $(REDUCED)
	python3 benches/model_records.py thd --out $(RECORD_RUNS) --jobs 2 $(REUSE)

model-trim: kit $(VENV)/done $(GDS) $(REDUCED)
	python3 benches/model_records.py trim --out $(RECORD_RUNS) --jobs 2 $(REUSE)

model-spectrum: kit $(VENV)/done $(GDS) $(REDUCED)
	python3 benches/model_records.py spectrum --out $(RECORD_RUNS) --jobs 2 $(REUSE)

datasheet-figures: kit $(VENV)/done $(GDS) $(REDUCED)
	python3 benches/records.py datasheet-figures --jobs 2

sizing: kit $(VENV)/done
	python3 sizing/gmid.py --process tt --temp 27

plots: kit $(VENV)/done $(GDS) $(REDUCED)
	$(VENV)/bin/pip install -q matplotlib
	python3 doc/plots.py
	python3 layout/plot.py
	python3 layout/plot.py leaves

$(VENV)/done:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest numpy gdstk
	touch $@

clean:
	rm -rf build
