# coil-pedestal

PYTHON ?= /usr/bin/python3
CONFIG := signoff/coil_pedestal.toml
BENCH ?= vco
CORNER ?= tt

.PHONY: all build test test-python signoff bench loop plots clean

all: build

-include rtl/Makefile.inc
-include model/Makefile.inc
include benches/crossings.mk

build: rtl model

test: build test-python test-rtl test-cosim test-model

test-python:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing, for example: make bench BENCH=pfd_cp CORNER=slow
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: build
	signoff sim $(CONFIG) loop --corner tt

# plots from a loop bench run folder (by default the last sign-off run's tt loop)
LOOP_RUN ?= build/signoff/coil_pedestal/spec/loop/tt
plots:
	apt-get install -y -qq python3-matplotlib >/dev/null
	$(PYTHON) doc/plots.py $(LOOP_RUN) tt

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
