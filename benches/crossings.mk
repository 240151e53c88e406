# Block benches at the specification's crossings, run by hand outside CI

CROSSINGS_CONFIG  := benches/crossings.toml
CROSSINGS_BENCHES := ota_ac ota_cm ota_step fir_az_pm fir_impulse wakeup cmp_decide cdac_settle
CROSSINGS_OUT     := build/crossings

# Each run pins the corner's own temperature, which replaces the temperature
# list of a row's at. Runs go five at a time, one ngspice thread each.
.PHONY: crossings
crossings:
	rm -rf $(CROSSINGS_OUT)
	mkdir -p $(CROSSINGS_OUT)
	python3 benches/crossings.py jobs $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) > $(CROSSINGS_OUT)/jobs
	xargs -P 5 -L 1 sh -c 'mkdir -p $(CROSSINGS_OUT)/$$0; \
	  signoff sim $(CROSSINGS_CONFIG) $$2 --corner $$0 --at temp=$$1 -j 1 \
	    --out $(CROSSINGS_OUT)/$$0/$$2 > $(CROSSINGS_OUT)/$$0/$$2.log 2>&1; \
	  echo $$? > $(CROSSINGS_OUT)/$$0/$$2.status; echo "$$0 $$2 exit $$(cat $(CROSSINGS_OUT)/$$0/$$2.status)"' \
	  < $(CROSSINGS_OUT)/jobs
	python3 benches/crossings.py table $(CROSSINGS_CONFIG) $(CROSSINGS_OUT) $(CROSSINGS_BENCHES) \
	  > $(CROSSINGS_OUT)/table.txt; status=$$?; cat $(CROSSINGS_OUT)/table.txt; exit $$status
