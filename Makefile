PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
VENV := build/venv
VPY := $(VENV)/bin/python
CONFIG := signoff/hopvernier.toml

.PHONY: all help setup rtl layout layout-report convert convert-mismatch trim-start-held headroom block-currents step-record model-record area-estimate transfer-curve code10-mismatch tolerance-record search-record plots test signoff clean

all: rtl

help:
	@echo 'make setup               Python environment in build/venv'
	@echo 'make rtl                 trim logic for ngspice (Icarus)'
	@echo 'make layout              drawn core, build/layout/hopvernier_core.gds (Magic log in build/layout/magic.log)'
	@echo 'make convert [TIN="0.6 1.37"]'
	@echo '                         whole circuit at tt, a code and its error per interval; TIN holds one to four'
	@echo '                         intervals in ns (0 < Tin < 2.00), default 0.25 0.75 1.25 1.85; slots past the'
	@echo '                         last interval get no START or STOP edge'
	@echo 'make test                pytest tests, as CI runs them'
	@echo 'make signoff             signoff run $(CONFIG)'
	@echo 'Records in doc/: convert-mismatch trim-start-held headroom block-currents step-record model-record'
	@echo '                 area-estimate transfer-curve code10-mismatch tolerance-record search-record layout-report plots'

# SET-UP CHECKS
# Made when the makefile is read, so that a missing kit stops the run before
# the Python environment or the layout is built.
KIT_GOALS := all rtl build/rtl/hopvernier_trim_cosim.vvp test \
	layout build/layout/hopvernier_core.gds layout-report convert convert-mismatch \
	trim-start-held headroom block-currents step-record model-record area-estimate \
	transfer-curve code10-mismatch tolerance-record search-record signoff
FLOW_GOALS := signoff

ifneq ($(filter $(KIT_GOALS),$(MAKECMDGOALS)),)
ifeq ($(strip $(PDK_ROOT)),)
$(error PDK_ROOT is not set: point it at the folder that holds the SKY130 kit, sky130A)
endif
ifeq ($(wildcard $(PDK_ROOT)/sky130A/libs.tech),)
$(error no SKY130 kit at $(PDK_ROOT)/sky130A: check PDK_ROOT)
endif
endif

ifneq ($(filter $(FLOW_GOALS),$(MAKECMDGOALS)),)
ifeq ($(strip $(FLOW_HOME)),)
$(error FLOW_HOME is not set: point it at the flow folder of the OpenROAD flow scripts)
endif
ifeq ($(wildcard $(FLOW_HOME)/Makefile),)
$(error no OpenROAD flow scripts at $(FLOW_HOME): check FLOW_HOME)
endif
endif

# PYTHON ENVIRONMENT
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

setup: $(VENV)/.done

# TRIM LOGIC FOR NGSPICE
# The clock gates are kit cells, simulated from the kit's functional models.
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

build/rtl/hopvernier_trim_cosim.vvp: rtl/hopvernier_trim.sv benches/trim_cosim.sv
	mkdir -p build/rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s hopvernier_trim_cosim -o $@ $^ \
		$(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

rtl: build/rtl/hopvernier_trim_cosim.vvp

# DRAWN CORE
# An error in the script stops Magic before its gds write, and Magic still
# exits with status 0, so the GDS itself is checked.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/layout/hopvernier_core.gds: layout/hopvernier_core.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/hopvernier_core.tcl </dev/null \
		> build/layout/magic.log 2>&1 \
		|| { echo "layout: Magic failed, see build/layout/magic.log" >&2; exit 1; }
	@test -s $@ || { echo "layout: Magic wrote no $@, see build/layout/magic.log" >&2; exit 1; }

layout: build/layout/hopvernier_core.gds

# Ring capacitances side by side, the core's area and its picture
layout-report: layout
	@echo 'layout-report: extraction of the drawn core and its report, a few seconds'
	signoff extract signoff/hopvernier_core.toml
	$(PYTHON_EXE) layout/report.py build/extracted/hopvernier_core.spice \
		build/layout/hopvernier_core.gds doc/layout.png > doc/layout.md

# WHOLE-CIRCUIT CONVERSION AT TYPICAL
# TIN sets the deck's first intervals and the number of slots with edges.
# Without it the deck runs as CI runs it. The check runs when the makefile is
# read, so that bad input stops make before anything is built.
CONVERT_OUT := build/convert
CONVERT_LOG := build/convert.log
quote = '$(subst ','\'',$(1))'

ifeq ($(origin TIN),undefined)
TIN_SHOWN := 0.25 0.75 1.25 1.85
CONVERT_AT :=
else ifneq ($(filter convert,$(MAKECMDGOALS)),)
TIN_SHOWN := $(strip $(TIN))
CONVERT_AT := $(shell printf '%s\n' $(call quote,$(TIN)) | awk '{ \
	if (NF == 0) { print "error: TIN holds no interval"; exit } \
	if (NF > 4) { print "error: TIN holds " NF " intervals, and the deck has 4 slots"; exit } \
	for (i = 1; i <= NF; i++) { \
	  if ($$i !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$$/) { \
	    print "error: TIN: " $$i " is not a number of ns"; exit } \
	  if ($$i + 0 <= 0 || $$i + 0 >= 2) { \
	    print "error: TIN: " $$i " ns is not above 0 and below 2.00 ns"; exit } } \
	printf "--at slots=%d", NF; \
	for (i = 1; i <= NF; i++) printf " --at tin%d=%.12g", i, $$i * 1e-9; \
	print "" }')
ifeq ($(CONVERT_AT),)
$(error TIN holds no interval)
endif
ifneq ($(filter error:%,$(firstword $(CONVERT_AT))),)
$(error $(wordlist 2,$(words $(CONVERT_AT)),$(CONVERT_AT)))
endif
endif

convert: setup rtl layout
	@echo 'convert: the whole circuit at tt with Tin = $(TIN_SHOWN) ns, about 60 minutes with other simulations sharing the machine, up to 80 in the CI rehearsal'
	@signoff sim $(CONFIG) convert --corner tt $(CONVERT_AT) --out $(CONVERT_OUT) > $(CONVERT_LOG) 2>&1; \
	status=$$?; \
	$(VPY) -m hopvernier.measure convert-report $(CONVERT_OUT) \
		|| { echo "signoff sim printed (all of it is in $(CONVERT_LOG)):"; grep -v '^row ' $(CONVERT_LOG); exit 1; }; \
	$(if $(CONVERT_AT),true,grep '^row ' $(CONVERT_LOG); exit $$status)

# RECORDED RUNS OUTSIDE CI
# Each writes what signoff sim printed, failures too, into doc/.
convert-mismatch: setup rtl layout
	@echo 'convert-mismatch: the convert bench at tt, nominal and 5 mismatch samples side by side, 30 to 40 minutes on an 8-core machine'
	mkdir -p build/records
	-signoff sim $(CONFIG) convert --corner tt --samples 5 --out build/records/convert_mismatch \
		> build/records/convert_mismatch.log 2>&1
	{ echo '# Whole-circuit conversion with mismatch'; echo; \
	  echo 'Written by `make convert-mismatch`: the convert bench at tt with 5 fixed-seed mismatch samples.'; \
	  echo; echo '```'; cat build/records/convert_mismatch.log; echo '```'; } > doc/convert-mismatch.md

trim-start-held: setup rtl layout
	@echo 'trim-start-held: two convert runs at tt side by side, 30 to 40 minutes on an 8-core machine'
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
	@echo 'headroom: the headroom bench at ss_cold on the schematic, about 15 seconds on an idle 8-core machine'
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
	@echo 'block-currents: the currents bench, whole circuit at tt, 40 to 60 minutes'
	mkdir -p build/records
	-signoff sim benches/records.toml currents --corner tt --samples 0 --out build/records/currents \
		> build/records/currents.log 2>&1
	{ echo '# Supply current of each block'; echo; \
	  echo 'Written by `make block-currents` from benches/currents.sp: the whole circuit at tt with the extracted core, the real trim and the four conversions of the convert bench, each block'"'"'s vdd pin current averaged from the first START edge to the last eoc edge.'; \
	  echo; echo '```'; cat build/records/currents.log; echo '```'; } > doc/block-currents.md

step-record: setup rtl layout
	@echo 'step-record: the step bench at tt, ss_cold and ff_hot, nominal and 10 mismatch samples each, three runs at a time, about 20 minutes on an idle 8-core machine'
	mkdir -p build/records
	-signoff sim $(CONFIG) step --corner tt,ss_cold,ff_hot --samples 10 -j 3 --out build/records/step \
		> build/records/step.log 2>&1
	$(VPY) -m hopvernier.datasheet_plots step-csv build/records/step/spec/step > doc/step-corners.csv
	{ echo '# Step over corners and mismatch'; echo; \
	  echo 'Written by `make step-record`: the step bench on the extracted core at tt, ss_cold and ff_hot, each nominal and with 10 fixed-seed mismatch samples. The rows of every run are in doc/step-corners.csv, which the same target writes. The lines say "on the schematic" because the reference in these runs is its schematic; the core is its extracted layout.'; \
	  echo; echo '```'; cat build/records/step.log; echo '```'; } > doc/step-corners.md

model-record: setup layout
	@echo 'model-record: the model bench at tt, ss_cold and ff_hot side by side, under 15 minutes on an idle 8-core machine'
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
	@echo 'area-estimate: device lists of the reference and the detector from ngspice, about 20 seconds'
	{ echo '# Area'; echo; \
	  echo 'Written by `make area-estimate`. The core is measured on its drawn layout (bounding box, from `make layout-report`). The other blocks are not drawn, so their areas are estimates: the footprint of their devices as the kit'"'"'s generators draw them, times the ratio of drawn area to device footprint found in the core. The trim logic is placed and routed by the flow script and is not listed here.'; \
	  echo; $(VPY) -m hopvernier.area $$(sed -n 's/.* um, \([0-9.]*\) um2 as a bounding box.*/\1/p' doc/layout.md); } > doc/area.md

# Twelve runs of 15 to 20 minutes, four at a time. Each corner's intervals
# are split over parts 1 to 4 of the deck.
transfer-curve: setup layout
	@echo 'transfer-curve: the transfer bench at tt, ss_cold and ff_hot in four parts each, four runs at a time, 45 to 60 minutes on an idle 8-core machine'
	mkdir -p build/records
	-signoff sim benches/records.toml transfer --corner tt,ss_cold,ff_hot --samples 0 \
		--at part=1,2,3,4 -j 4 --out build/records/transfer > build/records/transfer.log 2>&1
	$(VPY) -m hopvernier.measure transfer-record build/records/transfer \
		--corners tt,ss_cold,ff_hot --csv doc/transfer-curve.csv --markdown doc/transfer-curve.md

# The log gives only the spread of the samples, so each sample's start of
# code 10 is read from its own run folder.
CODE10_OUT := build/records/code10_mismatch

code10-mismatch: setup rtl layout
	@echo 'code10-mismatch: the sweep bench at tt, nominal and 5 mismatch samples side by side, about 15 minutes on an idle 8-core machine'
	mkdir -p build/records
	-signoff sim $(CONFIG) sweep --corner tt --samples 5 --out $(CODE10_OUT) \
		> build/records/code10_mismatch.log 2>&1
	{ echo '# Start of code 10 with mismatch'; echo; \
	  echo 'Written by `make code10-mismatch`: the sweep bench at tt, nominal and with 5 fixed-seed mismatch samples.'; \
	  echo; echo '| Run | Start of code 10 (ns) |'; echo '|---|---|'; \
	  for run in $(CODE10_OUT)/spec/sweep/tt $(CODE10_OUT)/spec/sweep/tt_sample_*; do \
	    [ -d "$$run" ] || continue; \
	    value=$$(sed -n 's/^code10_start_ns = //p' "$$run/post.log" 2>/dev/null); \
	    name=$$(basename "$$run" | sed 's/^tt$$/nominal/; s/^tt_sample_/sample /'); \
	    echo "| $$name | $${value:-none, see the log} |"; \
	  done; \
	  echo; echo '```'; cat build/records/code10_mismatch.log; echo '```'; } > doc/code10-mismatch.md

# The codes are the ones convert reached. They differ by corner, so each
# corner is its own command.
TOLERANCE_SETTINGS := 1,2,3,4,5,6,7,8,9,10,11,12,13,14,15,16,17,18

tolerance-record: setup layout
	@echo 'tolerance-record: both rings at 18 simulator settings, tt and ss_cold, three runs at a time, about 15 minutes on an idle 8-core machine'
	mkdir -p build/records
	-signoff sim benches/records.toml tolerance --corner tt --at setting=$(TOLERANCE_SETTINGS) \
		--at trim=12 --at ratio=16 -j 3 --out build/records/tolerance_tt > build/records/tolerance_tt.log 2>&1
	-signoff sim benches/records.toml tolerance --corner ss_cold --at setting=$(TOLERANCE_SETTINGS) \
		--at trim=25 --at ratio=16 -j 3 --out build/records/tolerance_ss_cold > build/records/tolerance_ss_cold.log 2>&1
	$(VPY) -m hopvernier.tolerance record build/records/tolerance_tt build/records/tolerance_ss_cold \
		--codes tt=12/16,ss_cold=25/16 --markdown doc/tolerance.md

# The step bench's predictions against the logic's own counts: the period
# count against the slow ring over the whole 320 ns window, and the 8-beat
# count against the beats read from 440 ns of both rings by the sampler rule.
SEARCH_OUT := build/records/search
SEARCH_FIGURES := trim_code trim_count window_count ratio_code beat_count logic_beat_count \
	search_err period_ns step_ps drift_ps

search-record: setup rtl layout
	@echo 'search-record: the step bench with pulling = 1 and record = 1 at tt, ss_cold and ff_hot side by side, about 10 minutes on an idle 8-core machine'
	mkdir -p build/records
	-signoff sim benches/records.toml step --corner tt,ss_cold,ff_hot --samples 0 \
		--at pulling=1 --at record=1 -j 3 --out $(SEARCH_OUT) > build/records/search.log 2>&1
	{ echo '# Search predictions against full counts'; echo; \
	  echo 'Written by `make search-record`: the step bench at tt, ss_cold and ff_hot with pulling = 1 and record = 1. trim_count is the period search'"'"'s prediction at the final trim code and window_count the rising fs edges of the slow ring alone over the whole 320 ns window at the 10 ps bound. beat_count is the step search'"'"'s prediction at the final ratio code and logic_beat_count the ff rises from the first beat to the ninth, read by the sampler rule from 440 ns of both rings at the 10 ps bound. A dash is a figure that the run did not print.'; \
	  echo; printf '| Corner |'; for figure in $(SEARCH_FIGURES); do printf ' %s |' $$figure; done; echo; \
	  printf '|---|'; for figure in $(SEARCH_FIGURES); do printf -- '---|'; done; echo; \
	  for corner in tt ss_cold ff_hot; do \
	    log=$$(ls -d $(SEARCH_OUT)/spec/step/$${corner}_* 2>/dev/null | head -n 1)/run.log; \
	    printf '| %s |' $$corner; \
	    for figure in $(SEARCH_FIGURES); do \
	      value=$$(sed -n "s/^$$figure = //p" "$$log" 2>/dev/null | tail -n 1); printf ' %s |' "$${value:--}"; \
	    done; echo; \
	  done; \
	  echo; echo '```'; cat build/records/search.log; echo '```'; } > doc/search-record.md

# Datasheet plots from the committed records
plots: setup
	@echo 'plots: the datasheet plots from the committed records, a few seconds'
	$(VPY) -m hopvernier.datasheet_plots figures doc/transfer-curve.csv doc/step-corners.csv doc

test: setup rtl
	$(VPY) -m pytest -q tests

signoff: setup rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
