PYTHON ?= python3
CORNER ?= tt
SIGNOFF ?= signoff
CONFIG := signoff/lesvia.toml

.PHONY: deps run test pytest signoff tables caps powerup noise-breakdown gmin-check clean

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the whole channel at one corner, with its figures
run: deps
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	for bench in channel ac noise power testmode loop; do \
		$(SIGNOFF) sim $(CONFIG) $$bench --corner $(CORNER) | head -1 || exit 1; \
	done

test: pytest signoff

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	@command -v $(SIGNOFF) >/dev/null || { echo "error: the signoff command is not installed"; exit 1; }
	@echo "signoff/pending:"; cat signoff/pending
	$(SIGNOFF) run $(CONFIG)

tables: deps
	$(PYTHON) scripts/gmid_tables.py

caps:
	$(PYTHON) scripts/gen_caps.py spice/lesvia_caps.sp

# outside CI: settling of out after a supply ramp, at tt and fs_hot
powerup:
	for corner in tt fs_hot; do $(SIGNOFF) sim $(CONFIG) powerup --corner $$corner | head -1 || exit 1; done

# outside CI: per-device noise at tt and fs_hot
noise-breakdown:
	for corner in tt fs_hot; do \
		$(SIGNOFF) sim $(CONFIG) noise_breakdown --corner $$corner >/dev/null || exit 1; \
		$(PYTHON) scripts/noise_breakdown.py $$corner || exit 1; \
	done

clean:
	rm -rf build
