PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/lesvia.toml
CORE_CONFIG := signoff/lesvia_core.toml

.PHONY: signoff-tool deps layout model flow run test pytest signoff rebuilt tables caps powerup noise-breakdown crossings model-records model-plot linearity psrr logic clean

# the project's sign-off tool must be on the PATH
signoff-tool:
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the drawn core, into build/layout
layout: deps
	$(PYTHON) layout/lesvia_core.py

# the behavioural model, compiled for ngspice
model:
	@command -v openvaf >/dev/null || { echo "error: openvaf is not installed"; exit 1; }
	@mkdir -p build/model
	openvaf model/lesvia_channel.va -o build/model/lesvia_channel.osdi

# the decoder through the stock OpenROAD flow, into build/flow
flow: deps
	$(PYTHON) flow/run_flow.py --work build/flow

# the decoder's Icarus benches and its co-simulation with the model, into build/logic
logic:
	$(PYTHON) tb/run_logic.py

# the whole channel at one corner, with its figures
MAIN_BENCHES := channel ac noise power testmode loop

run: deps signoff-tool layout
	@mkdir -p build/run
	@for bench in $(MAIN_BENCHES); do \
		( $(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) --out build/run/$$bench > build/run/$$bench.log 2>&1; echo $$? > build/run/$$bench.rc ) & \
	done; wait
	@status=0; for bench in $(MAIN_BENCHES); do \
		head -n 1 build/run/$$bench.log; \
		[ "$$(cat build/run/$$bench.rc)" = 0 ] || { echo "error: bench $$bench failed, see build/run/$$bench.log"; status=1; }; \
	done; exit $$status

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

# generated netlists typed again, for signoff to compare with the committed ones
rebuilt: flow
	@mkdir -p build/rebuilt
	$(PYTHON) scripts/gen_caps.py build/rebuilt/lesvia_caps.sp
	$(PYTHON) flow/type_netlist.py build/flow build/rebuilt/lesvia_testctl.sp

signoff: signoff-tool model rebuilt layout
	@echo "signoff/pending:"; cat signoff/pending
	$(SIGNOFF) run $(CORE_CONFIG)
	$(SIGNOFF) run $(CONFIG)

tables: deps
	$(PYTHON) scripts/gmid_tables.py

caps:
	$(PYTHON) scripts/gen_caps.py spice/lesvia_caps.sp

# outside CI: settling of out after a supply ramp, at tt and fs_hot
powerup:
	@mkdir -p build/run
	@for corner in tt fs_hot; do \
		$(SIGNOFF) sim $(CONFIG) powerup --corner $$corner > build/run/powerup_$$corner.log 2>&1 || { cat build/run/powerup_$$corner.log; exit 1; }; \
		head -n 1 build/run/powerup_$$corner.log; \
	done

# outside CI: per-device noise at tt and fs_hot
noise-breakdown:
	for corner in tt fs_hot; do \
		$(SIGNOFF) sim $(CONFIG) noise_breakdown --corner $$corner --schematic >/dev/null || exit 1; \
		$(PYTHON) scripts/noise_breakdown.py $$corner || exit 1; \
	done

# outside CI: shortest bench of each block at the range crossings, and 300 cmrr samples at tt
crossings: deps signoff-tool
	@mkdir -p build
	$(PYTHON) scripts/crossings.py --jobs 4 > build/crossings.log 2>&1; status=$$?; cat build/crossings.log; exit $$status

# outside CI: a 100 s noise record and the output spectrum from the model at tt
model-records: deps model
	$(PYTHON) scripts/model_records.py --corner tt --out build/model_records

# outside CI: the noise density plot from the tt model bench run that model-records leaves
model-plot: deps
	$(PYTHON) scripts/model_plot.py build/model_records/sim

# outside CI: distortion against amplitude at tt and fs_hot (the most distortion of the five), and PSRR at 50 Hz at every corner
linearity: signoff-tool layout
	@mkdir -p build/run
	@for corner in tt fs_hot; do \
		$(SIGNOFF) sim $(CONFIG) linearity --corner $$corner --out build/run/linearity_$$corner > build/run/linearity_$$corner.log 2>&1 || { cat build/run/linearity_$$corner.log; exit 1; }; \
		head -n 1 build/run/linearity_$$corner.log; \
	done

psrr: signoff-tool layout
	@mkdir -p build/run
	@for corner in tt slow_cold fast_hot sf_cold fs_hot; do \
		$(SIGNOFF) sim $(CONFIG) psrr --corner $$corner --out build/run/psrr_$$corner > build/run/psrr_$$corner.log 2>&1 || { cat build/run/psrr_$$corner.log; exit 1; }; \
		head -n 1 build/run/psrr_$$corner.log; \
	done

clean:
	rm -rf build
