PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/hopvernier.toml

.PHONY: all setup rtl layout convert test signoff clean

all: rtl

# PYTHON ENVIRONMENT
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# TRIM LOGIC FOR NGSPICE
build/rtl/hopvernier_trim.vvp: rtl/hopvernier_trim.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

rtl: build/rtl/hopvernier_trim.vvp

# DRAWN CORE
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/hopvernier_core.gds: layout/hopvernier_core.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hopvernier_core.tcl </dev/null

layout: build/layout/hopvernier_core.gds

# WHOLE-CIRCUIT CONVERSION AT TYPICAL
convert: setup rtl
	signoff sim $(CONFIG) convert --corner tt

test: setup rtl
	$(VPY) -m pytest -q tests

signoff: setup rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
