# ifdyn: `make` builds every view and runs signoff's drawn checks; `make test` runs the tests and the
# whole sign-off. Views are built under build/; `make update` copies the ones that are committed.
PY ?= $(or $(PYTHON_EXE),python3)
CELLS := ifdyn_sfld_or8_1 ifdyn_dfd_or8_1
CONFIG := signoff/ifdyn.toml
export PYTHONPATH := $(CURDIR)

.PHONY: all gds spice cdl verilog lef views drawn signoff test pytest update clean
all: views drawn

gds:
	$(PY) -m ifdyn.build gds $(CELLS)
spice:
	$(PY) -m ifdyn.build spice $(CELLS)
cdl:
	$(PY) -m ifdyn.build cdl $(CELLS)
verilog:
	$(PY) -m ifdyn.build verilog $(CELLS)
lef: gds
	$(PY) -m ifdyn.build lef $(CELLS)
views: gds lef spice cdl verilog

# signoff's drawn checks on the views just built.
drawn: views
	signoff run $(CONFIG) --only drawn

# The whole sign-off; its last line is the verdict.
signoff: views
	signoff run $(CONFIG)

pytest:
	$(PY) -m pytest -q tests

# The sign-off's verdict decides; signoff/pending is printed either way.
test: pytest views
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

update: views
	cp build/lef/*.lef lef/
	cp build/cells/*.spice build/cells/*.cdl build/cells/*.v cells/

clean:
	rm -rf build
