CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
PYTHON_EXE ?= python3

CROSSING_CORNERS := ss_3v6_m20,ff_3v0_85,ss_3v0_m20_rcbcs,ff_3v6_85_rcwcs

.PHONY: all test unit signoff pulse bench crossings stress startup-mismatch layout layout_png logic flow \
	clean

all: test

# a full-scale crossing at typical, held value and residue
pulse: layout
	signoff sim signoff/natis.toml pulse --corner tt --samples 0

# one bench at one corner: make bench BENCH=edge CORNER=ss_3v0_m20
bench: layout
	signoff sim signoff/natis.toml $(BENCH) --corner $(CORNER) --samples 0

# nt_th drawn from the kit's PCells. Two imports of the kit's cells at once share build/pycache and
# can read each other's half-written modules, so the GDS is only remade when its script changes.
layout: build/gds/nt_th.gds

build/gds/nt_th.gds: layout/nt_th.py
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/nt_th.py

layout_png: layout
	$(PYTHON_EXE) layout/nt_th_png.py build/gds/nt_th.gds doc/nt_th_layout.png

# outside CI: each block's bench and the pulse bench at the crossings of the ranges
crossings: layout
	signoff sim benches/crossings.toml blk_frontend blk_integ blk_th pulse \
		--corner $(CROSSING_CORNERS) --samples 0 --out build/crossings

# outside CI: a 5x full-scale crossing at ff_3v6_85, then full-scale crossings
stress: layout
	signoff sim signoff/natis.toml stress --corner ff_3v6_85 --samples 0 --out build/stress

# outside CI: start-up from a supply ramp on five fixed mismatch draws at typical
startup-mismatch: layout
	signoff sim signoff/natis.toml startup --corner tt --samples 5 -j 3 --out build/startup_mismatch

# the trim register's testbench in Icarus
logic:
	python3 tools/logic.py

# the trim register through the stock OpenROAD flow, routed, into build/flow
flow:
	python3 flow/flow.py

unit:
	python3 -m pytest -q tests

signoff: layout
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: unit signoff

clean:
	rm -rf build
