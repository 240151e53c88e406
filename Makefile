# Kowsar build and checks

SIGNOFF_CONFIG := signoff/kowsar.toml
LEVELS := -0.45 0.0 0.45
PYTHON_EXE ?= python3

.PHONY: all install run ota-op test pytest signoff layout

all: ctrl

-include flow/ctrl.mk
-include benches/crossings.mk

install:
	bash scripts/install.sh

ctrl: build/kowsar_ctrl.spice

layout: build/kowsar_ota.gds

build/kowsar_ota.gds: layout/kowsar_ota.py
	$(PYTHON_EXE) layout/kowsar_ota.py $@

# converter at typical, the three levels side by side
# signoff sim exits non-zero while the agreement row has no model, so each
# level's own log is checked for its figures instead.
RUN_FOLDER := build/signoff/kowsar.sim.mean_code/spec/mean_code
comma := ,
empty :=
space := $(empty) $(empty)

run: ctrl
	@mkdir -p build
	@echo "three whole-converter runs at tt, about 35 minutes"
	@signoff sim $(SIGNOFF_CONFIG) mean_code --corner tt --at level=$(subst $(space),$(comma),$(LEVELS)) \
	  -j 3 > build/run.log 2>&1 || true
	@for level in $(LEVELS); do \
	  awk -v level=$$level '/^codes:/ {sub(/^codes: /, ""); codes = $$0} \
	    /^error_lsb =/ {error = $$3} /^power_mw =/ {power = $$3} \
	    END {if (error == "" || power == "") exit 1; \
	      printf "level %+.2f  error %s LSB  power %s mW  codes %s\n", level, error, power, codes}' \
	    $(RUN_FOLDER)/tt_level_$$level/command.log || exit 1; \
	done

# OTA output-stack headroom at the slow corner, schematic
ota-op:
	@mkdir -p build
	@signoff sim benches/design.toml ota_op --corner ss_cold --schematic > build/ota_op.log 2>&1 \
	  || { cat build/ota_op.log; exit 1; }
	@sed -n '/^outputs at/,/^bias:/p' build/signoff/design.sim.ota_op/spec/ota_op/ss_cold/run.log

pytest:
	python3 -m pytest -q tests

# every configuration in signoff/, each whole, side by side
# More jobs than cores, so every whole-converter run (about 1.3 GB each) starts
# at once. With one job a core the last three waited behind the block benches
# for a second half-hour wave.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS := $(shell echo $$(( $$(nproc) * 3 / 2 )))

signoff: ctrl layout
	@mkdir -p build
	@for config in $(SIGNOFF_CONFIGS); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config > build/signoff.$$(basename $$config .toml).log 2>&1 & \
	done; wait
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  log=build/signoff.$$(basename $$config .toml).log; \
	  echo "signoff run $$config"; cat $$log; echo; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN) ' || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

test: install
	$(MAKE) pytest
	$(MAKE) signoff
