PYTHON ?= python3
CONFIG := signoff/kasplen.toml
BENCH ?= ac
CORNER ?= tt

.PHONY: all deps build test model linearity layout layout-plot signoff check sim diff-p1db diff-iip2 diff-balun crossings gmid plots clean

all: check

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet numpy scipy scikit-rf matplotlib pytest
	$(PYTHON) -m pip install --no-cache-dir --quiet --no-deps -e .

build: deps
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff is missing"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "the IHP SG13G2 kit is missing under PDK_ROOT"; exit 1; }

test: build
	$(PYTHON) -m pytest -q

# VERILOG-A VIEW
model:
	@command -v openvaf >/dev/null || { echo "openvaf is missing"; exit 1; }
	mkdir -p build/models
	openvaf models/kasplen.va -o build/models/kasplen.osdi

# IIP3 and P1dB over the band on the model, from the last full run, outside CI
linearity: model
	$(PYTHON) models/linearity.py

# DRAWN CORE
# The kit's PCell library writes each preprocessed PCell module to the
# temporary folder under a fixed name and deletes it after loading, so two
# builds at once (signoff builds its faults' copies side by side) remove each
# other's files. Each build gets a temporary folder of its own, and a lock in
# /tmp runs the kit's PCells one build at a time on this machine.
LAYOUT_LOCK ?= /tmp/kasplen-pcells.lock
layout:
	@command -v klayout >/dev/null || { echo "klayout is missing"; exit 1; }
	@command -v flock >/dev/null || { echo "flock is missing"; exit 1; }
	mkdir -p build/layout/tmp
	TMPDIR="$(CURDIR)/build/layout/tmp" flock "$(LAYOUT_LOCK)" klayout -b -r layout/kasplen.py

layout-plot: layout
	$(PYTHON) layout/plot.py

# every bench at every corner, on the extracted core
signoff: build layout model
	signoff run signoff/kasplen_core.toml
	signoff run $(CONFIG)
	signoff run signoff/kasplen_diff.toml

# the pending list first, so that the verdicts are the last lines
check: test layout model
	signoff run signoff/kasplen_core.toml
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG)
	signoff run signoff/kasplen_diff.toml

# one bench at one corner while designing
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic

# the differential P1dB at the four corners, 8 to 12 minutes a corner on four cores, outside CI
diff-p1db: build layout model
	signoff sim signoff/kasplen_diff_long.toml p1db --corner tt,slow_hot,slow_cold,fast_cold -j 4 --out build/signoff/kasplen_diff.p1db

diff-iip2: build layout
	signoff sim signoff/kasplen_diff.toml balance --corner tt,slow_hot,fast_cold --samples 0 -j 3 --out build/signoff/kasplen_diff.iip2

# the differential two-tone at tt behind a balun with 0 to 1 dB and 0 to 10 degrees of imbalance,
# and the half's own two-tone at the level each half gets, outside CI (about 5 minutes on two cores)
BALUN_RUN := build/signoff/kasplen_diff.balun
diff-balun: build layout
	signoff sim signoff/kasplen_diff_long.toml iip2_half --corner tt --at tone_dbm=-28.0103 --out $(BALUN_RUN)_half
	signoff sim signoff/kasplen_diff_long.toml iip2_balun --corner tt -j 2 \
	  --at imbalance_db=0,0.1,0.3,1 --at imbalance_deg=0,1,3,10 --out $(BALUN_RUN)
	mkdir -p build/balun
	$(PYTHON) -m kasplen.balun $(BALUN_RUN)/spec/iip2_balun --half $(BALUN_RUN)_half/spec/iip2_half \
	  --out build/balun/balun.csv --label "make diff-balun on the extracted core"
	$(PYTHON) doc/plot_balun.py build/balun/balun.csv --out build/balun/balun.png

# the shortest benches at the crossings of the ranges, once, outside CI (make -j4 crossings)
CROSSINGS := ss_cold_high ff_hot_low ss_hot_low_pbcs ss_cold_low_pbcs ff_cold_high_pwcs ff_hot_high_pwcs \
	sf_hot_low sf_hot_high sf_cold_low sf_cold_high fs_hot_low fs_hot_high fs_cold_low fs_cold_high
CROSSING_RUNS := $(foreach corner,$(CROSSINGS),$(foreach bench,ac tone,build/crossings/$(bench).$(corner).txt))

# the trim with its 30 mismatch samples at 27 C and 1.2 V, at sf and fs with both passives corners
TRIM_CROSSINGS := sf_hot_low sf_cold_low fs_hot_low fs_cold_low
CROSSING_RUNS += $(foreach corner,$(TRIM_CROSSINGS),build/crossings/trim.$(corner).txt)

# the same trim at the low-power current that signoff/kasplen.toml sets on its low-power rows
LOW_IREF := $(shell sed -n 's/^low_iref = "\(.*\)"$$/\1/p' signoff/kasplen.toml)
CROSSING_RUNS += $(foreach corner,$(TRIM_CROSSINGS),build/crossings/trim_low_power.$(corner).txt)
build/crossings/trim_low_power.%.txt: TRIM_AT = --at iref=$(LOW_IREF)

crossings: $(CROSSING_RUNS)
	@grep -h "^row" $(CROSSING_RUNS)

# A missed row is a result and is kept; a row that was not measured stops the target.
build/crossings/%.txt: | build layout
	@mkdir -p build/crossings
	-signoff sim crossings/kasplen.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --out build/crossings/$* > $@.part 2>&1
	@mv $@.part $@
	@grep -q "^row .*, \(met\|missed\)" $@ && ! grep -q "not measured" $@ || { cat $@; rm $@; exit 1; }

build/crossings/trim%.txt: | build layout
	@test -n "$(LOW_IREF)" || { echo "no low_iref in signoff/kasplen.toml"; exit 1; }
	@mkdir -p build/crossings
	-signoff sim crossings/kasplen.toml trim --corner $(lastword $(subst ., ,$*)) --samples 30 -j 2 $(TRIM_AT) \
	  --out build/crossings/trim$* > $@.part 2>&1
	@mv $@.part $@
	@grep -q "^row .*, \(met\|missed\)" $@ && ! grep -q "not measured" $@ || { cat $@; rm $@; exit 1; }

gmid:
	$(PYTHON) gmid/gmid.py
	$(PYTHON) gmid/summary.py

# datasheet curves from the last full run
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
