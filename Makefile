CONFIG := signoff/cobcurrentsigma.toml
PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup modulator test signoff benches crossings gds layout-image clean

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

# Modulator at Iin = 0.3 uA, typical corner; prints its density error.
modulator: setup gds
	signoff sim $(CONFIG) modulator --corner tt --at iin=0.3u

test: setup
	$(PYTHON) -m pytest -q tests

# Drawn cells from their klayout.db scripts. signoff builds nothing, so every target that
# runs a bench builds them first.
gds: build/gds/dac.gds build/gds/input_mirror.gds

build/gds/%.gds: layout/%.py layout/rows.py cells/%.spice
	$(KLAYOUT) -r $<

# doc/CELL_layout.png is generated from the GDS by layout/render.py.
layout-image: gds
	$(KLAYOUT) -rd cell=dac -r layout/render.py
	$(KLAYOUT) -rd cell=input_mirror -r layout/render.py

signoff: setup gds
	signoff run $(CONFIG)

benches: setup gds
	signoff sim $(CONFIG) integrators noise gain input_loop loops startup exchange hold --corner tt --samples 0

# Block benches at the crossings of the ranges; the table is build/crossings/spec/table.md.
crossings: setup gds
	signoff sim crossings/crossings.toml integrators gain noise input_loop loops startup modulator --out build/crossings

clean:
	rm -rf build
