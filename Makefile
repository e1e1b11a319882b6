# lento-peak

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lento_peak.toml

.PHONY: setup cells check-cells gds typical test pytest signoff corners crossings noise-table clean

# install the Python packages
setup:
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

# type out the sliced cells
cells:
	$(PYTHON) cells/slices.py

# check that the committed cells are what the generator types
check-cells: cells
	git diff --exit-code -- cells/startup.spice cells/ptat_core.spice cells/output_leg.spice

# draw the reference cell
gds:
	$(PYTHON) layout/reference.py

# whole circuit at typical, both ranges
typical: setup
	$(SIGNOFF) sim $(CONFIG) settle --corner typical --at low_power=0,1 --samples 0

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
corners:
	for bench in settle tempco noise stability startup switches psrr; do \
	  for corner in typical slow_cold fast_hot; do \
	    $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --at low_power=0,1 --samples 0 || exit 1; \
	  done; \
	done

clean:
	rm -rf build spec .pytest_cache

# crossings of the corners, outside CI
crossings:
	$(SIGNOFF) sim $(CONFIG) tempco --corner fast_hot --at low_power=0,1 --samples 0
	for range in 0.0 1.0; do \
	  $(PYTHON) scripts/crossing.py build/signoff/lento_peak.sim.tempco/spec/tempco/fast_hot_low_power_$$range \
	    build/crossings/ff_1v08_105_$$range --process ff --res bcs --cap bcs --temp 105 --vdd 1.08 \
	    --post "$(PYTHON) -m lento_peak.measure tempco tempco.dat --signal 'v(vout)' --name tc_ppm" || exit 1; \
	done
	$(SIGNOFF) sim $(CONFIG) settle --corner fast_hot --at low_power=1 --samples 0
	$(PYTHON) scripts/crossing.py build/signoff/lento_peak.sim.settle/spec/settle/fast_hot_low_power_1.0 \
	  build/crossings/ff_1v32_m40_wcs_1.0 --process ff --res wcs --cap wcs --temp -40 --vdd 1.32 \
	  --post "$(PYTHON) -m lento_peak.measure settle settle.dat --signal 'v(vout)' --after 10e-6 --name settle_ms"

# noise of each device group, low-noise range at fast_hot
noise-table:
	$(SIGNOFF) sim $(CONFIG) noise --corner fast_hot --at low_power=0 --samples 0
	$(PYTHON) scripts/noise_contributions.py build/signoff/lento_peak.sim.noise/spec/noise/fast_hot_low_power_0.0
