CONFIG := signoff/cavel.toml
CORNER ?= tt
PYTHON ?= python3
SIM = signoff sim $(CONFIG)

BENCHES := tuning noise selectivity selectivity_low linearity dynamic_range stability power startup function function_tuned model \
	reset_ac voorman_cell cell_gm_temp gin_hd3 cap_bank output_buffer input_buffer dac_law logic flow

.PHONY: run test unit signoff crossings pending $(BENCHES) powerup thermal_seeds vbic_defect layout curves datasheet clean model_hd3 model_spectrum

# main job: the filter at the reset code, typical corner
run: reset_ac

$(BENCHES):
	$(SIM) $@ --corner $(CORNER)

# whole-filter power-up with the banks off at 3.6 V, outside CI
powerup:
	$(SIM) powerup --corner fast

# the simulator's VBIC self-heating defect on one npn13G2, self-heating on and off, outside CI:
# ac gain against dc slope at the collector and at the thermal node
vbic_defect:
	$(SIM) vbic_defect --corner tt

# the filter's electrothermal state from antisymmetric seeds against a cold start, once per corner, outside CI
thermal_seeds:
	for corner in tt slow fast; do $(SIM) thermal_seeds --corner $$corner || exit 1; done

# datasheet curves outside the rows: the response at every corner, the tuning curve at every corner at both
# temperature ends and at tt, 27 C, HD3 and noise at tt; each run
# leaves its csv under build/signoff/cavel.sim.curve_*/
curves:
	signoff sim $(CONFIG) curve_response
	signoff sim $(CONFIG) curve_tuning --at temp=-40,85
	rm -rf build/signoff/cavel.sim.curve_tuning_temp
	mv build/signoff/cavel.sim.curve_tuning build/signoff/cavel.sim.curve_tuning_temp
	signoff sim $(CONFIG) curve_tuning --corner tt
	signoff sim $(CONFIG) curve_hd3 --corner tt
	signoff sim $(CONFIG) curve_noise --corner tt

# doc/datasheet.rst and its plots from the sign-off's values (build/signoff/cavel/spec/values.csv), the curves
# above and the model's records
# RUN and CURVES_RUN name the runs that made them, for example RUN='CI on a fresh clone of commit abc1234'
datasheet:
	@test -n "$(RUN)" -a -n "$(CURVES_RUN)" || { echo "make datasheet RUN='...' CURVES_RUN='...': name the runs"; exit 1; }
	$(PYTHON) doc/make_datasheet.py --run "$(RUN)" --curves-run "$(CURVES_RUN)"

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

# records of the real-number model outside CI: numbers under build/, the record in doc/model_records.rst
model_hd3:
	$(PYTHON) benches/model_records.py hd3

model_spectrum:
	$(PYTHON) benches/model_records.py spectrum
