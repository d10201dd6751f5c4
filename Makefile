PYTHON ?= python3
CONFIG := signoff/kasplen.toml
BENCH ?= ac
CORNER ?= tt

.PHONY: all deps build test signoff check sim gmid plots clean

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

# every bench at every corner
signoff: build
	signoff run $(CONFIG)

# the pending list first, so that the verdict is the last line
check: test
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG)

# one bench at one corner while designing
sim: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --schematic

gmid:
	$(PYTHON) gmid/gmid.py
	$(PYTHON) gmid/summary.py

# datasheet curves from the last full run
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
