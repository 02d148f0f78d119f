# coil-pedestal

PYTHON ?= /usr/bin/python3
CONFIG := signoff/coil_pedestal.toml
BENCH ?= vco
CORNER ?= tt

.PHONY: all build layout layout-png test test-python signoff bench loop plots clean

all: build

-include rtl/Makefile.inc
-include model/Makefile.inc
include benches/crossings.mk

build: rtl model layout

# drawn cells, built from their Magic scripts; the .mag and GDS are never committed
PDK_ROOT ?= /opt/pdk
LAYOUT_CELLS := pfd pump
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$*.tcl </dev/null >$*.log 2>&1 \
	    || { tail -20 $*.log; exit 1; }
	test -s $@

# pictures of the drawn cells, from their GDS, for the datasheet
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
layout-png: layout $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds doc/layout_png.py
	$(KLAYOUT_PYTHON) doc/layout_png.py $< $* $@

# the four test groups share no output, so they run side by side once the build is done
test: build
	$(MAKE) --no-print-directory -j 4 -O test-python test-rtl test-cosim test-model

test-python:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing, for example: make bench BENCH=pfd_cp CORNER=slow
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

loop: build
	signoff sim $(CONFIG) loop --corner tt

# datasheet plots from the last sign-off run's model and loop bench folders, or others:
# make plots MODEL_RUN=build/work/model/tt LOOP_RUN=build/work/loop/tt
PLOT_CORNER ?= tt
MODEL_RUN ?= build/signoff/coil_pedestal/spec/model/$(PLOT_CORNER)
LOOP_RUN ?= build/signoff/coil_pedestal/spec/loop/$(PLOT_CORNER)
plots: model
	apt-get install -y -qq python3-matplotlib >/dev/null 2>&1 \
	    || { apt-get update -qq && apt-get install -y -qq python3-matplotlib >/dev/null; }
	$(PYTHON) doc/plots.py --corner $(PLOT_CORNER) --model $(MODEL_RUN) --loop $(LOOP_RUN)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
