# Kowsar build and checks

SIGNOFF_CONFIG := signoff/kowsar.toml
LEVELS := -0.45 0.0 0.45
PYTHON_EXE ?= python3

SHELL := /bin/bash

.PHONY: all install run ota-op test pytest signoff layout converter-speed plots wakeup-unsettled cdac-map

all: ctrl

-include flow/ctrl.mk
-include benches/crossings.mk

install:
	bash scripts/install.sh

ctrl: build/kowsar_ctrl.spice

layout: build/kowsar_ota.gds build/kowsar_comparator.gds build/kowsar_cdac_switches.gds build/kowsar_cdac_array.gds

build/kowsar_ota.gds: layout/kowsar_ota.py
	$(PYTHON_EXE) layout/kowsar_ota.py $@

build/kowsar_comparator.gds: layout/kowsar_comparator.py
	$(PYTHON_EXE) layout/kowsar_comparator.py $@

build/kowsar_cdac_switches.gds: layout/kowsar_cdac_switches.py
	$(PYTHON_EXE) layout/kowsar_cdac_switches.py $@

build/kowsar_cdac_array.gds: layout/kowsar_cdac_array.py
	$(PYTHON_EXE) layout/kowsar_cdac_array.py $@

# the CDAC's unit-to-group map, one side, top row first
cdac-map:
	@$(PYTHON_EXE) layout/kowsar_cdac_array.py --map

# converter at typical, the three levels side by side
# Each level runs in its own folder and prints its line as soon as it ends, so
# a row missed at one level still prints the others.
RUN_FOLDERS := build/run

run: ctrl layout
	@mkdir -p $(RUN_FOLDERS)
	@echo "three whole-converter runs at tt, one a core; each prints its line as it ends,"
	@echo "after about 7 to 20 minutes (logs in $(RUN_FOLDERS))"
	@status=0; for level in $(LEVELS); do \
	  ( signoff sim $(SIGNOFF_CONFIG) mean_code --corner tt --at level=$$level -j 1 \
	      --out $(RUN_FOLDERS)/level_$$level > $(RUN_FOLDERS)/level_$$level.log 2>&1; \
	    awk -v level=$$level '/^codes:/ {sub(/^codes: /, ""); codes = $$0} \
	      /^error_lsb =/ {error = $$3} /^code_distance_lsb =/ {distance = $$3} \
	      /^analog_power_mw =/ {analog = $$3} \
	      /^logic_power_mw =/ {logic = $$3} /^power_mw =/ {power = $$3} \
	      END {if (error == "" || analog == "" || distance == "") exit 1; \
	        if (power != "") total = sprintf("power %s mW (analog %s, logic %s)", power, analog, logic); \
	        else total = sprintf("analog power %s mW", analog); \
	        printf "level %+.2f  error %s LSB  worst code %s LSB off  %s  codes %s\n", \
	          level, error, distance, total, codes}' \
	      $(RUN_FOLDERS)/level_$$level/spec/mean_code/tt_level_$$level/command.log \
	    || { echo "level $$level: no figures, see $(RUN_FOLDERS)/level_$$level.log"; exit 1; } ) & \
	done; \
	for job in $(LEVELS); do wait -n || status=1; done; exit $$status

# mean_code at tt and +0.45 with the co-simulated and the gate-level controller
converter-speed: ctrl layout
	@echo "mean_code with each controller side by side, about 20 minutes on two cores"
	@python3 benches/converter_speed.py

# The wake-up bench on a copy whose common mode never settles must print no
# time, outside CI, about 2 minutes on one core.
UNSETTLED := build/wakeup_unsettled

wakeup-unsettled: layout
	@rm -rf $(UNSETTLED) && mkdir -p $(UNSETTLED)/build
	@git ls-files | tar -cf - -T - | tar -xf - -C $(UNSETTLED)
	@cp build/*.gds $(UNSETTLED)/build/
	@cd $(UNSETTLED) && patch -s -p1 < tests/cases/wakeup_unsettled.patch
	@cd $(UNSETTLED) && signoff sim signoff/kowsar.toml wakeup --corner tt --at temp=0 -j 1 \
	  > wakeup.log 2>&1 || true
	@log=$$(ls $(UNSETTLED)/build/signoff/kowsar.sim.wakeup/spec/wakeup/*/run.log) && \
	  if grep -q '^time_us' $$log; then echo "wakeup printed a time on the unsettled copy:"; \
	    grep '^time_us' $$log; exit 1; \
	  elif grep -q 'still moving' $$log; then grep -A1 'still moving' $$log; \
	    echo "wakeup printed no time on the unsettled copy"; \
	  else echo "wakeup failed for another reason, see $$log"; exit 1; fi

# OTA output-stack headroom at the slow corner, schematic
ota-op:
	@mkdir -p build
	@signoff sim benches/design.toml ota_op --corner ss_cold --schematic > build/ota_op.log 2>&1 \
	  || { cat build/ota_op.log; exit 1; }
	@sed -n '/^outputs at/,/^bias:/p' build/signoff/design.sim.ota_op/spec/ota_op/ss_cold/run.log

# datasheet plots in doc/, outside CI, about 5 minutes on one core
# The commands must stay those that doc/plot_datasheet.py names in its titles.
PLOT_RUNS := build/plots

plots: ctrl layout
	signoff sim $(SIGNOFF_CONFIG) model --corner ff_hot -j 1 --out $(PLOT_RUNS)/model
	signoff sim $(SIGNOFF_CONFIG) ota_ac --corner ff_hot -j 1 --out $(PLOT_RUNS)/ota_ac
	signoff sim benches/design.toml conversion_trace --corner tt --at level=0.1 -j 1 \
	  --out $(PLOT_RUNS)/conversion_trace
	python3 doc/plot_datasheet.py --model $(PLOT_RUNS)/model/spec/model/ff_hot \
	  --ota $(PLOT_RUNS)/ota_ac/spec/ota_ac/ff_hot_temp_100 \
	  --trace $(PLOT_RUNS)/conversion_trace/spec/conversion_trace/tt_level_0.1
	$(PYTHON_EXE) layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py build/kowsar_comparator.gds doc/kowsar_comparator_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/kowsar_cdac_array.gds doc/kowsar_cdac_array_layout.png
	$(PYTHON_EXE) layout/plot_layout.py build/kowsar_cdac_switches.gds doc/kowsar_cdac_switches_layout.png

pytest: ctrl
	python3 -m pytest -q tests

# every configuration in signoff/, each whole, each timed in processor time
# (user and system of its children)
# The drawn blocks' configurations run first, one after another. Then the
# locked configuration takes every core and the converter's one job runs
# beside it, filling the locked run's idle tail. With all five side by side,
# a two-core machine held up to ten simulations and the same converter run
# took 400 s of processor time against 220 s alone; one after another, each
# configuration's tail left a core idle.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_BLOCKS := $(filter-out signoff/kowsar.toml signoff/converter.toml,$(SIGNOFF_CONFIGS))
SIGNOFF_JOBS := $(shell nproc)

define signoff_timed
( TIMEFORMAT="%U %S %R"; time signoff run -j $(2) $(1) \
  > build/signoff.$(basename $(notdir $(1))).log 2>&1 ) 2> build/signoff.$(basename $(notdir $(1))).time
endef

signoff: ctrl layout
	@mkdir -p build
	@for config in $(SIGNOFF_BLOCKS); do \
	  name=$$(basename $$config .toml); \
	  ( TIMEFORMAT="%U %S %R"; time signoff run -j $(SIGNOFF_JOBS) $$config \
	    > build/signoff.$$name.log 2>&1 ) 2> build/signoff.$$name.time; \
	done
	@$(call signoff_timed,signoff/kowsar.toml,$(SIGNOFF_JOBS)) & \
	$(call signoff_timed,signoff/converter.toml,1) & \
	wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  log=build/signoff.$$(basename $$config .toml).log; \
	  echo "signoff run $$config"; cat $$log; echo; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; echo; \
	echo "Processor time of each signoff run:"; \
	for config in $(SIGNOFF_CONFIGS); do \
	  read user system wall < build/signoff.$$(basename $$config .toml).time || status=1; \
	  echo "$$config: $$user s user, $$system s system, $$wall s wall"; \
	done; exit $$status

test: install
	$(MAKE) pytest
	$(MAKE) signoff
