# sigma-rail
PYTHON ?= /usr/bin/python3
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),/opt/eda/bin/python3)
CONFIG := signoff/sigma_rail.toml
CORE_CONFIG := signoff/core.toml
CORNER ?= tt_1p20V_27C

.PHONY: all netlists layout rules unit sim test composite loop-gain iq-sensitivity crossings datasheet clean

all: netlists layout

# generated netlists, rebuilt from their sources
netlists: spice/trim_decoder.sp spice/ladder.sp spice/sigma_rail.sp

spice/trim_decoder.sp: rtl/trim_decoder.sv scripts/decoder_netlist.py
	$(PYTHON) scripts/decoder_netlist.py

spice/ladder.sp: scripts/ladder_netlist.py
	$(PYTHON) scripts/ladder_netlist.py

spice/sigma_rail.sp benches/include/sigma_rail_open.sp &: scripts/top_netlist.py
	$(PYTHON) scripts/top_netlist.py

# the drawn core and our own check of two layout rules on it
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py
	$(KLAYOUT_PYTHON) layout/core.py $@

rules: build/layout/core.gds
	$(PYTHON) scripts/layout_rules.py build/layout/core.gds --cell core

unit:
	$(PYTHON) -m unittest discover -s tests -v
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_trim_procedure.py

# whole regulator at typical through enable and load steps, on the extracted core
sim: netlists layout
	signoff sim $(CONFIG) function --corner $(CORNER)

# Both configurations always run, so that one verdict never hides the other.
test: netlists layout rules unit
	status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run $(CORE_CONFIG) || status=1; \
	exit $$status

# longer sweeps, results recorded in doc/
composite: netlists
	$(PYTHON) scripts/composite_sweep.py

# DC loop gain, headroom, A_E under each drive and the supply path, on the extracted core
loop-gain: netlists layout
	signoff extract $(CONFIG) core --to build/loop_gain/extract
	$(PYTHON) scripts/loop_gain.py --extracted build/loop_gain/extract/core.spice

# quiescent current against each transistor's threshold, on the extracted core
iq-sensitivity: netlists layout
	signoff extract $(CONFIG) core --to build/iq_sensitivity/extract
	$(PYTHON) scripts/iq_sensitivity.py --extracted build/iq_sensitivity/extract/core.spice $(IQ_SENSITIVITY_ARGS)

crossings: netlists
	$(PYTHON) scripts/crossings.py

# the datasheet's plots and tables, from the run folders of the last `make test`
datasheet:
	$(PYTHON) scripts/datasheet_plots.py
	$(PYTHON) scripts/datasheet_table.py

clean:
	rm -rf build
