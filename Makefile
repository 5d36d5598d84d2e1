PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/hopvernier.toml

.PHONY: all setup rtl layout layout-report convert convert-mismatch trim-start-held headroom block-currents step-record model-record area-estimate transfer-curve plots test signoff clean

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

# Ring capacitances side by side, the core's area and its picture
layout-report: layout
	signoff extract signoff/hopvernier_core.toml
	$(PYTHON_EXE) layout/report.py build/extracted/hopvernier_core.spice \
		build/layout/hopvernier_core.gds doc/layout.png > doc/layout.md

# WHOLE-CIRCUIT CONVERSION AT TYPICAL
convert: setup rtl layout
	signoff sim $(CONFIG) convert --corner tt

# RECORDED RUNS OUTSIDE CI
# Each writes what signoff sim printed, failures too, into doc/.
convert-mismatch: setup rtl layout
	mkdir -p build/records
	-signoff sim $(CONFIG) convert --corner tt --samples 5 --out build/records/convert_mismatch \
		> build/records/convert_mismatch.log 2>&1
	{ echo '# Whole-circuit conversion with mismatch'; echo; \
	  echo 'Written by `make convert-mismatch`: the convert bench at tt with 5 fixed-seed mismatch samples.'; \
	  echo; echo '```'; cat build/records/convert_mismatch.log; echo '```'; } > doc/convert-mismatch.md

trim-start-held: setup rtl layout
	mkdir -p build/records
	signoff sim $(CONFIG) convert --corner tt --samples 0 --out build/records/start_pulsing \
		> build/records/start_pulsing.log 2>&1 & \
	signoff sim $(CONFIG) convert --corner tt --samples 0 --at start_held=1 --out build/records/start_held \
		> build/records/start_held.log 2>&1; \
	wait
	{ echo '# START during the trim'; echo; \
	  echo 'Written by `make trim-start-held`: the convert bench at tt, once with START pulsing ten times during the trim (as in CI) and once with START held high from the end of the supply ramp to the first conversion.'; \
	  echo; echo '## START pulsing'; echo; echo '```'; cat build/records/start_pulsing.log; echo '```'; \
	  echo; echo '## START held high'; echo; echo '```'; cat build/records/start_held.log; echo '```'; } > doc/trim-start-held.md

headroom: setup
	mkdir -p build/records
	signoff sim benches/records.toml headroom --corner ss_cold --schematic --out build/records/headroom \
		> build/records/headroom.log 2>&1
	{ echo '# Headroom at ss_cold'; echo; \
	  echo 'Written by `make headroom` from benches/headroom.sp on the schematic at ss_cold (ss, 1.62 V, -40 C), both rings running at trim code 24. Each row is the least Vds over 20 ns of running and the least Vds - Vdsat over the same window, in volts.'; \
	  echo; echo '| Device | Least Vds (V) | Least Vds - Vdsat (V) |'; echo '|---|---|---|'; \
	  grep '^headroom ' build/records/headroom/spec/headroom/ss_cold/run.log | awk '{ printf "| %s | %.3f | %.3f |\n", $$2, $$3, $$4 }'; \
	  echo; echo 'The cascode devices (xc of each unit, xmpc1 and the like) do not set a current, and are listed for their own saturation only.'; \
	} > doc/headroom.md

block-currents: setup rtl layout
	mkdir -p build/records
	-signoff sim benches/records.toml currents --corner tt --samples 0 --out build/records/currents \
		> build/records/currents.log 2>&1
	{ echo '# Supply current of each block'; echo; \
	  echo 'Written by `make block-currents` from benches/currents.sp: the whole circuit at tt with the extracted core, the real trim and the four conversions of the convert bench, each block'"'"'s vdd pin current averaged from the first START edge to the last eoc edge.'; \
	  echo; echo '```'; cat build/records/currents.log; echo '```'; } > doc/block-currents.md

step-record: setup rtl layout
	mkdir -p build/records
	-signoff sim $(CONFIG) step --corner tt,ss_cold,ff_hot --samples 10 -j 3 --out build/records/step \
		> build/records/step.log 2>&1
	$(VPY) -m hopvernier.datasheet_plots step-csv build/records/step/spec/step > doc/step-corners.csv
	{ echo '# Step over corners and mismatch'; echo; \
	  echo 'Written by `make step-record`: the step bench on the extracted core at tt, ss_cold and ff_hot, each nominal and with 10 fixed-seed mismatch samples. The rows of every run are in doc/step-corners.csv, which the same target writes. The lines say "on the schematic" because the reference in these runs is its schematic; the core is its extracted layout.'; \
	  echo; echo '```'; cat build/records/step.log; echo '```'; } > doc/step-corners.md

model-record: setup layout
	mkdir -p build/records
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/records/model \
		> build/records/model.log 2>&1
	{ echo '# Model bench at the three corners'; echo; \
	  echo 'Written by `make model-record`: the model bench (hopvernier/model_bench.py) on the extracted core with the schematic reference. The jitter is an estimate from .noise of one ring stage, since ngspice has no periodic noise analysis.'; \
	  echo; echo '```'; cat build/records/model.log; echo '```'; \
	  for corner in tt ss_cold ff_hot; do echo; echo "## $$corner"; echo; echo '```'; \
	    cat build/records/model/spec/model/$$corner/command.log; echo '```'; done; } > doc/model.md

# Drawn core measured, other blocks estimated from their device footprints
area-estimate: setup
	{ echo '# Area'; echo; \
	  echo 'Written by `make area-estimate`. The core is measured on its drawn layout (bounding box, from `make layout-report`). The other blocks are not drawn, so their areas are estimates: the footprint of their devices as the kit'"'"'s generators draw them, times the ratio of drawn area to device footprint found in the core. The trim logic is placed and routed by the flow script and is not listed here.'; \
	  echo; $(VPY) -m hopvernier.area $$(sed -n 's/.* um, \([0-9.]*\) um2 as a bounding box.*/\1/p' doc/layout.md); } > doc/area.md

# Twelve runs of 15 to 20 minutes, four at a time. Each corner's intervals
# are split over parts 1 to 4 of the deck.
transfer-curve: setup layout
	mkdir -p build/records
	-signoff sim benches/records.toml transfer --corner tt,ss_cold,ff_hot --samples 0 \
		--at part=1,2,3,4 -j 4 --out build/records/transfer > build/records/transfer.log 2>&1
	$(VPY) -m hopvernier.measure transfer-record build/records/transfer \
		--corners tt,ss_cold,ff_hot --csv doc/transfer-curve.csv --markdown doc/transfer-curve.md

# Datasheet plots from the committed records
plots: setup
	$(VPY) -m hopvernier.datasheet_plots figures doc/transfer-curve.csv doc/step-corners.csv doc

test: setup rtl
	$(VPY) -m pytest -q tests

signoff: setup rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
