#-------------------------------------------------------------------------------
# Makefile   SUMLOC set-up, tests and runs
#-------------------------------------------------------------------------------
SHELL := /bin/bash
VENV := build/venv
PY := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp
CONFIG := signoff/sumloc.toml
BENCH = $(PY) benches/spicerun.py

.PHONY: setup layout extracted layout-plot test pytest rtl-tb lock lock-full model logic flow review r3 r4 r8 r9 r11 vco-start vco-curves yload crossings wake quad-contrib clean

#---- set-up -------------------------------------------------------------------
setup: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

#---- drawn divider, with EXTBlock added over the rppd bodies --------------------
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/quad_div.gds
build/layout/quad_div.gds: layout/quad_div.tcl layout/extblock.py
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/quad_div.tcl > magic.log 2>&1
	grep -q '^quad_div.tcl: written' build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py $@

# Magic's netlist of the drawn divider with each device's fingers merged, which the
# models configuration simulates (its extracted key)
extracted: build/extracted/quad_div_merged.spice
build/extracted/quad_div_merged.spice: build/layout/quad_div.gds layout/merge_fingers.py
	signoff extract signoff/quad_div.toml quad_div
	$(PY) layout/merge_fingers.py build/extracted/quad_div.spice $@

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/layout/quad_div.gds doc/plots/quad_div_layout.png

#---- test command, as CI runs it ----------------------------------------------
# pytest and the short quad_div sign-off run (one point at a time) beside sumloc's, and
# their logs are printed after it. sumloc's points get a quarter more slots than cores,
# because the lock bench's points run two simulations each and the logic bench, started
# last, runs eight.
SLOTS = $(shell echo $$(( $$(nproc) * 5 / 4 )))
test: setup layout extracted
	@mkdir -p build
	$(PY) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	  signoff run -j 1 signoff/quad_div.toml > build/quad_div.signoff.log 2>&1 & divider=$$!; \
	  sumloc=0; signoff run -j $(SLOTS) signoff/sumloc.toml || sumloc=$$?; \
	  unit=0; wait $$tests || unit=$$?; \
	  drawn=0; wait $$divider || drawn=$$?; \
	  core=0; signoff run signoff/vco_core.toml > build/vco_core.signoff.log 2>&1 || core=$$?; \
	  echo "== pytest -q tests =="; cat build/pytest.log; \
	  echo "== signoff run signoff/quad_div.toml =="; cat build/quad_div.signoff.log; \
	  echo "== signoff run signoff/vco_core.toml =="; cat build/vco_core.signoff.log; \
	  test $$unit -eq 0 -a $$sumloc -eq 0 -a $$drawn -eq 0 -a $$core -eq 0
	@echo "== signoff/pending: rows, cells and faults not met or not built yet =="
	@cat signoff/pending

pytest: setup
	$(PY) -m pytest -q tests

#---- RTL unit testbench, every case under Icarus --------------------------------
# Cases are read from the testbench's dispatch. A case without its pass line fails.
RTL_CASES = $(shell grep -o 'case_name == "[a-z0-9_]*"' rtl/tb/tb_ctrl.sv | cut -d'"' -f2)
rtl-tb:
	@test -n "$(RTL_CASES)" || { echo "rtl-tb: no case found in rtl/tb/tb_ctrl.sv"; exit 1; }
	@mkdir -p build/rtl-tb
	iverilog -g2012 -o build/rtl-tb/tb_ctrl.vvp -s tb_ctrl rtl/tb/tb_ctrl.sv rtl/tb/plant.sv rtl/*.sv
	@failed=0; \
	for c in $(RTL_CASES); do \
	  vvp -n build/rtl-tb/tb_ctrl.vvp +case=$$c > build/rtl-tb/$$c.log 2>&1 || failed=1; \
	  grep -E '^check .*: fail$$' build/rtl-tb/$$c.log | sed "s/^/$$c: /"; \
	  if grep -qE "^case $$c: pass " build/rtl-tb/$$c.log; then \
	    grep -E "^case $$c: " build/rtl-tb/$$c.log; \
	  else \
	    failed=1; grep -E "^case $$c: " build/rtl-tb/$$c.log || echo "case $$c: no verdict"; \
	  fi; \
	done; \
	if [ $$failed -ne 0 ]; then echo "rtl-tb: FAIL"; exit 1; fi; \
	echo "rtl-tb: every case passed"

#---- lock bench at tt, its two runs on two cores -------------------------------
lock: setup
	signoff sim $(CONFIG) lock --corner tt

#---- whole IP settling alone at tt, about 52 minutes -------------------------
lock-full: setup
	$(PY) benches/lock.py --full --corner tt --dir runs/lock-full

#---- model and logic -----------------------------------------------------------
model: setup
	$(PY) benches/model.py --corner tt --plot doc/plots/model_lock_tt.png

logic: setup
	$(PY) -m pytest -q tests/test_logic.py
	$(PY) benches/logic.py

#---- logic through the stock OpenROAD flow, two cores ------------------------
flow: setup
	$(PY) flow/flow.py --dir runs/flow

#---- runs behind doc/design_review.rst ----------------------------------------
review: r3 r4 r8 r9 r11
r3: setup
	$(BENCH) benches/hold_tb.sp --corner ss --dir runs/review/r3
r4: setup
	$(PY) benches/standby.py --corner tt --dir runs/review/r4
r8: setup
	$(BENCH) benches/div_tb.sp --corner tt --dir runs/review/r8_86 --set fin_ghz=8.6
r9: setup
	$(BENCH) benches/quad_tb.sp --corner tt --dir runs/review/r9
r11: setup
	set -e; for c in tt ff; do \
	  $(BENCH) benches/vco_tune.sp --corner $$c --dir runs/review/r11_$${c}_31 --set band=31 --set vt=0.25; \
	  $(BENCH) benches/vco_tune.sp --corner $$c --dir runs/review/r11_$${c}_11 --set band=11 --set vt=0.6; \
	  $(BENCH) benches/vco_tune.sp --corner $$c --dir runs/review/r11_$${c}_0 --set band=0 --set vt=0.95; \
	done

#---- oscillator start from standby, every corner ------------------------------
vco-start: setup
	set -e; for c in tt ss ff; do $(PY) benches/vco_start.py --corner $$c --band 11 --vt 0.6 --tstop-ns 300; done

#---- tank loads' first-harmonic admittance, the band nearest 8 GHz a corner ----
# quad_div is the drawn one, as in the configured benches
QUAD_DRAWN := build/extracted/quad_div_merged.spice
yload: setup extracted
	$(PY) benches/yload.py --corner tt --band 13 --dir runs/yload/tt --quad-netlist $(QUAD_DRAWN)
	$(PY) benches/yload.py --corner ss --band 8 --dir runs/yload/ss --quad-netlist $(QUAD_DRAWN)
	$(PY) benches/yload.py --corner ff --band 20 --dir runs/yload/ff --quad-netlist $(QUAD_DRAWN)

#---- hold path through a wake at 125 C, both pushes two at a time ---------------
wake: setup
	set -e; for c in tt ss ff; do $(PY) benches/wake.py --corner $$c --dir runs/wake/$$c --jobs 2; done

#---- each block's shortest bench at five crossings, the loop at two, two at a time --
crossings: setup extracted
	$(PY) benches/crossings.py --dir runs/crossings --jobs 2

#---- quad_div mismatch contributors at tt, schematic and drawn, two at a time ----
quad-contrib: setup extracted
	$(PY) benches/quad_contrib.py --corner tt --dir runs/quad-contrib/schematic --jobs 2
	$(PY) benches/quad_contrib.py --corner tt --divider build/extracted/quad_div_merged.spice --dir runs/quad-contrib/drawn --jobs 2

clean:
	rm -rf build runs

#---- tuning curves at tt, every band at eight tuning voltages, and their plot --
vco-curves: setup
	$(PY) benches/vco.py --corner tt --dir runs/vco/curves_tt --vtune 0.25,0.35,0.45,0.55,0.65,0.75,0.85,0.95 --no-divider
	$(PY) benches/vco_plot.py runs/vco/curves_tt --out doc/plots/vco_tuning_tt.png \
	  --label "make vco-curves: python3 benches/vco.py --corner tt --vtune 0.25,0.35,...,0.95 --no-divider (commit $$(git rev-parse --short HEAD))"
