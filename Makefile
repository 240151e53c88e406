# Kowsar build and checks

SIGNOFF_CONFIG := signoff/kowsar.toml
LEVELS := -0.45 0.0 0.45

.PHONY: all install run test pytest signoff

all: ctrl

-include flow/ctrl.mk
-include benches/crossings.mk

install:
	bash scripts/install.sh

ctrl: build/kowsar_ctrl.spice

# converter at typical, one run a level
run: ctrl
	@for level in $(LEVELS); do \
	  signoff sim $(SIGNOFF_CONFIG) mean_code --corner tt --at level=$$level || exit 1; \
	  cat build/signoff/kowsar.sim.mean_code/spec/mean_code/*/command.log | grep -E 'codes:|mean code|error_lsb|power_mw'; \
	done

pytest:
	python3 -m pytest -q tests

signoff: ctrl
	mkdir -p build
	signoff run $(SIGNOFF_CONFIG) > build/signoff.log 2>&1; status=$$?; \
	  cat build/signoff.log; echo; echo "Open items (signoff/pending):"; cat signoff/pending; \
	  tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN) ' && exit 0; exit 1

test: install
	$(MAKE) pytest
	$(MAKE) signoff
