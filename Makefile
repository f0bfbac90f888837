CONFIG := signoff/cavel.toml
CORNER ?= tt
PYTHON ?= python3
SIM = signoff sim $(CONFIG)

BENCHES := tuning noise selectivity linearity dynamic_range stability power startup function function_tuned \
	reset_ac voorman_cell cell_gm_temp gin_hd3 cap_bank output_buffer input_buffer dac_law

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

# every configuration in signoff/, side by side (the limits files are included by them); each log is printed
# when all have finished, and any verdict other than PASS or OPEN fails the target
signoff:
	mkdir -p build
	status=0; for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/signoff_$$name.log 2>&1; echo $$? > build/signoff_$$name.status ) & \
	done; wait; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat build/signoff_$$name.log; \
	  [ "$$(cat build/signoff_$$name.status)" = 0 ] || status=1; done; exit $$status

# the crossings of the specification's ranges beyond the sign-off corners, outside CI
crossings:
	signoff run crossings/cavel_crossings.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
