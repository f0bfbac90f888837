CONFIG := signoff/cavel.toml
CORNER ?= tt
PYTHON ?= python3
SIM = signoff sim $(CONFIG)

BENCHES := tuning noise selectivity linearity dynamic_range stability power startup function function_tuned \
	reset_ac voorman_cell cell_gm_temp gin_hd3 cap_bank output_buffer input_buffer

.PHONY: run test unit signoff pending $(BENCHES) powerup clean

# main job: the filter at the reset code, typical corner
run: reset_ac

$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

# whole-filter power-up with the banks off at 3.6 V, outside CI
powerup:
	$(SIM) powerup --corner fast

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
