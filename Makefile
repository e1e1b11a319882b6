# lento-peak

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lento_peak.toml

.PHONY: setup cells check-cells gds picture typical test pytest signoff corners model crossings range-grid noise-table clean

# install the Python packages
setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

# type out the sliced cells
cells:
	$(PYTHON) cells/slices.py

# check that the committed cells are what the generator types
check-cells: cells
	git diff --exit-code -- cells/startup.spice cells/ptat_core.spice cells/output_leg.spice benches/switch_replicas.spice

# draw the three blocks, then the macro and its LEF
gds:
	$(PYTHON) layout/reference.py
	$(PYTHON) layout/noise_filter.py
	$(PYTHON) layout/buffer.py
	$(PYTHON) layout/lento_peak.py

# pictures of the drawn blocks and the macro for the README and the datasheet
picture: gds
	$(PYTHON) layout/picture.py reference noise_filter buffer lento_peak

# whole circuit at typical, both ranges: vout, supply current and settling time
typical: setup gds
	$(PYTHON) scripts/typical.py

# layout and measurement tests, then the whole sign-off
test: setup check-cells gds pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	status=0; \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	exit $$status

# every bench at the three corners, outside CI
corners: gds
	for bench in settle tempco line noise stability startup switches psrr ramps brownout release model; do \
	  for corner in typical slow_cold fast_hot; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --at low_power=0,1 --samples 0 || exit 1; \
	  done; \
	done
	$(SIGNOFF) sim $(CONFIG) range_change range_steps --corner typical,slow_cold,fast_hot --samples 0

# the model against the whole circuit, three corners, both ranges
model: gds
	$(SIGNOFF) sim $(CONFIG) model --corner typical,slow_cold,fast_hot --at low_power=0,1 --samples 0

clean:
	rm -rf build spec .pytest_cache

# each block's shortest bench at the crossings, outside CI
# signoff sim judges every row at the corner and ranges it is given, even a row kept to
# typical or to one range, so its exit status is not used. A run fails when it prints
# anything but figures, or when an operating point needed the transient fallback or met a
# singular matrix. The switches bench prints none in the low-power range, where seven
# strings are off, so it runs in the low-noise range alone, and the range change bench
# changes the range itself.
CROSSING_CONFIG := crossings/crossings.toml
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_hot_low_supply \
  ff_cold_wcs_passives ff_hot_wcs_passives ss_cold_bcs_passives fs_hot_high_supply \
  sf_cold_low_supply
CROSSING_BENCHES := settle tempco line noise stability switches startup range_change range_steps \
  ramps brownout
JOBS ?= 6
FIGURES := [A-Za-z_0-9]+=[-+.0-9eE]+
comma := ,
empty :=
space := $(empty) $(empty)

crossings: gds
	rm -rf build/crossings
	mkdir -p build/crossings
	failed=0; \
	for bench in $(CROSSING_BENCHES); do \
	  case $$bench in switches) ranges="--at low_power=0"; runs=1;; \
	    range_change|range_steps) ranges=""; runs=1;; *) ranges="--at low_power=0,1"; runs=2;; esac; \
	  echo "crossings: bench $$bench at $(subst $(space),$(comma),$(CROSSINGS)) $$ranges"; \
	  out=build/crossings/$$bench; \
	  $(SIGNOFF) sim $(CROSSING_CONFIG) $$bench --corner $(subst $(space),$(comma),$(CROSSINGS)) \
	    $$ranges --samples 0 --out $$out -j $(JOBS) > $$out.log 2>&1; \
	  status=$$?; \
	  cat $$out.log; \
	  for corner in $(CROSSINGS); do \
	    good=$$(grep -Ec "^$$bench $$corner( low_power=[0-9.]+)?: $(FIGURES)(, $(FIGURES))*$$" $$out.log); \
	    if [ $$status -gt 1 ] || [ $$good -ne $$runs ]; then \
	      echo "crossing $$corner, bench $$bench: a run failed"; failed=$$((failed + 1)); \
	    elif grep -Eil "transient op|singular" $$out/spec/$$bench/$$corner*/run.log; then \
	      echo "crossing $$corner, bench $$bench: an operating point did not converge directly"; \
	      failed=$$((failed + 1)); \
	    fi; \
	  done; \
	done; \
	echo "crossings: $$failed failed"; \
	[ $$failed -eq 0 ]

# the range toggle at print / maximum steps of 2 / 5, 0.5 / 5 and 2 / 10 us with 1 and 10 us edges,
# at the three corners and the cold crossings, outside CI; a run that stops prints no figure
GRID_CORNERS := typical,slow_cold,fast_hot,sf_cold_low_supply,ss_cold_bcs_passives,ss_cold_high_supply
range-grid: gds
	rm -rf build/range_grid
	mkdir -p build/range_grid
	for steps in print=2u,maximum=5u print=0.5u,maximum=5u print=2u,maximum=10u; do \
	  out=build/range_grid/$$(echo $$steps | tr ',=' '__'); \
	  $(SIGNOFF) sim $(CROSSING_CONFIG) range_steps --corner $(GRID_CORNERS) --samples 0 \
	    --at $$(echo $$steps | cut -d, -f1) --at $$(echo $$steps | cut -d, -f2) --at edge=1u,10u \
	    --out $$out -j $(JOBS) > $$out.log 2>&1; \
	  cat $$out.log; \
	done; \
	runs=$$(cat build/range_grid/*.log | grep -Ec "^range_steps .*: "); \
	completed=$$(cat build/range_grid/*.log | grep -Ec "^range_steps .*: steps_idle_excursion_mv=$(FIGURES)"); \
	echo "range-grid: $$completed of $$runs runs completed"

# noise of each device group, low-noise range at fast_hot
noise-table: gds
	$(SIGNOFF) sim $(CONFIG) noise --corner fast_hot --at low_power=0 --samples 0
	$(PYTHON) scripts/noise_contributions.py build/signoff/lento_peak.sim.noise/spec/noise/fast_hot_low_power_0.0

# plots and tables of the datasheet, outside CI
# signoff sim judges every row at every corner and range it is given, even a row kept to
# typical or to one range, so only an exit status above 1 stops the target. The script fails
# on a run that printed no figure or met an ngspice error.
DATASHEET := build/datasheet
DATASHEET_BENCHES := settle tempco noise stability startup psrr line model ramps brownout release
DATASHEET_CORNERS := $(SIGNOFF) sim $(CONFIG) $(DATASHEET_BENCHES) \
  --corner typical,slow_cold,fast_hot --at low_power=0,1 --samples 0 --out $(DATASHEET)/corners -j 4
DATASHEET_MISMATCH := $(SIGNOFF) sim $(CONFIG) mismatch \
  --corner typical --at low_power=0,1 --samples 50 --out $(DATASHEET)/mismatch -j 4
DATASHEET_RANGE := $(SIGNOFF) sim $(CONFIG) range_change \
  --corner typical,slow_cold,fast_hot --samples 0 --out $(DATASHEET)/range -j 3

.PHONY: datasheet
datasheet: setup picture
	rm -rf $(DATASHEET)
	mkdir -p $(DATASHEET)
	git rev-parse HEAD > $(DATASHEET)/commit
	git status --porcelain --untracked-files=no -- . ':!doc' > $(DATASHEET)/changes
	echo '$(DATASHEET_CORNERS)' > $(DATASHEET)/commands
	echo '$(DATASHEET_MISMATCH)' >> $(DATASHEET)/commands
	echo '$(DATASHEET_RANGE)' >> $(DATASHEET)/commands
	$(DATASHEET_CORNERS) > $(DATASHEET)/corners.log 2>&1; status=$$?; \
	  cat $(DATASHEET)/corners.log; [ $$status -le 1 ]
	$(DATASHEET_MISMATCH) > $(DATASHEET)/mismatch.log 2>&1; status=$$?; \
	  cat $(DATASHEET)/mismatch.log; [ $$status -le 1 ]
	$(DATASHEET_RANGE) > $(DATASHEET)/range.log 2>&1; status=$$?; \
	  cat $(DATASHEET)/range.log; [ $$status -le 1 ]
	$(PYTHON) scripts/datasheet.py
