CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: all test unit signoff pulse bench crossings startup-mismatch clean

all: test

# a full-scale crossing at typical, held value and residue
pulse:
	signoff sim signoff/natis.toml pulse --corner tt --samples 0

# one bench at one corner: make bench BENCH=edge CORNER=ss_3v0_m20
bench:
	signoff sim signoff/natis.toml $(BENCH) --corner $(CORNER) --samples 0

# start-up from a supply ramp on five fixed mismatch draws at typical, outside CI
startup-mismatch:
	signoff sim signoff/natis.toml startup --corner tt --samples 5 -j 3 --out build/startup_mismatch

unit:
	python3 -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

test: unit signoff

clean:
	rm -rf build
