CONFIG := signoff/cavel.toml
CORNER ?= tt
PYTHON ?= python3
SIM = signoff sim $(CONFIG)

BENCHES := tuning noise selectivity linearity dynamic_range stability power startup function function_tuned \
	reset_ac voorman_cell cell_gm_temp gin_hd3 cap_bank output_buffer input_buffer

.PHONY: run test unit signoff crossings pending $(BENCHES) powerup layout clean

# main job: the filter at the reset code, typical corner
run: reset_ac

$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

# whole-filter power-up with the banks off at 3.6 V, outside CI
powerup:
	$(SIM) powerup --corner fast

# the drawn gyrator core: build/gyrator.gds and doc/gyrator_layout.png
# (python with the klayout module where PYTHON_EXE names one, else klayout itself)
layout:
	export KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout; \
	if [ -n "$$PYTHON_EXE" ]; then $$PYTHON_EXE layout/gyrator.py; else klayout -zz -r layout/gyrator.py; fi

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration in signoff/; the limits files are included by them
signoff:
	status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

# the crossings of the specification's ranges beyond the sign-off corners, outside CI
crossings:
	signoff run crossings/cavel_crossings.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
