PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/lesvia.toml
LEAVES := lesvia_cload lesvia_sf lesvia_testsw
CONFIGS := signoff/lesvia_core.toml $(LEAVES:%=signoff/%.toml) signoff/lesvia_channel.toml $(CONFIG)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: signoff-tool deps layout channel model flow run test pytest signoff rebuilt tables caps powerup noise-breakdown crossings model-records model-plot linearity psrr logic clean output longrun settle-margin layout-plot

# the project's sign-off tool must be on the PATH
signoff-tool:
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the drawn core and leaves, into build/layout
layout: deps
	$(PYTHON) layout/lesvia_core.py
	@for leaf in $(LEAVES); do $(PYTHON) layout/$$leaf.py || exit 1; done

# the whole block with the decoder's routed layout, and its abstract written by magic
channel: layout flow
	$(PYTHON) layout/lesvia_channel.py
	@command -v magic >/dev/null || { echo "error: magic is not installed"; exit 1; }
	rm -f build/layout/lesvia_channel.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lesvia_channel_lef.tcl > build/layout/lesvia_channel_lef.log 2>&1 < /dev/null
	@grep -q "CLASS BLOCK" build/layout/lesvia_channel.lef 2>/dev/null || { cat build/layout/lesvia_channel_lef.log; echo "error: magic wrote no LEF of lesvia_channel"; exit 1; }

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

run: deps signoff-tool layout flow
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

# every configuration side by side, one log each, printed in turn
signoff: signoff-tool model rebuilt channel
	@echo "signoff/pending:"; cat signoff/pending
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( $(SIGNOFF) run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.rc)" = 0 ] || { echo "error: signoff run $$config failed"; status=1; }; \
	done; exit $$status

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
linearity: signoff-tool layout flow
	@mkdir -p build/run
	@for corner in tt fs_hot; do \
		$(SIGNOFF) sim $(CONFIG) linearity --corner $$corner --out build/run/linearity_$$corner > build/run/linearity_$$corner.log 2>&1 || { cat build/run/linearity_$$corner.log; exit 1; }; \
		head -n 1 build/run/linearity_$$corner.log; \
	done

psrr: signoff-tool layout flow
	@mkdir -p build/run
	@for corner in tt slow_cold fast_hot sf_cold fs_hot; do \
		$(SIGNOFF) sim $(CONFIG) psrr --corner $$corner --out build/run/psrr_$$corner > build/run/psrr_$$corner.log 2>&1 || { cat build/run/psrr_$$corner.log; exit 1; }; \
		head -n 1 build/run/psrr_$$corner.log; \
	done

clean:
	rm -rf build

# outside CI: out's idle level, its clipping levels at 1.62 V and the acquisition time, at every corner
output: signoff-tool layout flow
	@mkdir -p build/run
	@for corner in tt slow_cold fast_hot sf_cold fs_hot; do \
		( $(SIGNOFF) sim $(CONFIG) output --corner $$corner --out build/run/output_$$corner > build/run/output_$$corner.log 2>&1; echo $$? > build/run/output_$$corner.rc ) & \
	done; wait
	@status=0; for corner in tt slow_cold fast_hot sf_cold fs_hot; do \
		head -n 1 build/run/output_$$corner.log; \
		[ "$$(cat build/run/output_$$corner.rc)" = 0 ] || { echo "error: output bench failed at $$corner"; status=1; }; \
	done; exit $$status

# outside CI: three hours idle after a settle pulse at tt, fs_hot and sf_cold
longrun: signoff-tool layout flow
	@mkdir -p build/run
	@for corner in tt fs_hot sf_cold; do \
		( $(SIGNOFF) sim $(CONFIG) longrun --corner $$corner --out build/run/longrun_$$corner > build/run/longrun_$$corner.log 2>&1; echo $$? > build/run/longrun_$$corner.rc ) & \
	done; wait
	@status=0; for corner in tt fs_hot sf_cold; do \
		head -n 1 build/run/longrun_$$corner.log; \
		[ "$$(cat build/run/longrun_$$corner.rc)" = 0 ] || { echo "error: longrun bench failed at $$corner"; status=1; }; \
	done; exit $$status

# outside CI: the loop bench over 30 mismatch samples at fs_hot, for the settle-mode phase margin
settle-margin: signoff-tool layout flow
	@mkdir -p build/run
	$(SIGNOFF) sim $(CONFIG) loop --corner fs_hot --samples 30 -j 4 --out build/run/settle_margin > build/run/settle_margin.log 2>&1; status=$$?; cat build/run/settle_margin.log; exit $$status

# the layout plots in doc/, from the drawn core and the whole block
layout-plot: channel
	klayout -zz -r layout/plot_core.py -rd gds=build/layout/lesvia_core.gds -rd png=doc/lesvia_core_layout.png
	klayout -zz -r layout/plot_channel.py -rd gds=build/layout/lesvia_channel.gds -rd png=doc/lesvia_channel_layout.png
