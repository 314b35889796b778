SIGNOFF ?= signoff
PYTHON ?= python3
VENV := build/venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: sim check test signoff pending bench crossing op plots setup clean gds \
	model-fit model-step model-sweep model-chop model-compare datasheet offset-record

# function bench at one corner, printing the settled gains
sim: gds
	$(SIGNOFF) sim signoff/artpga.toml function --corner $(CORNER)

# one bench at one corner while designing: make bench BENCH=loop CORNER=ss_cold
bench: gds
	$(SIGNOFF) sim signoff/artpga.toml $(BENCH) --corner $(CORNER)

# one bench at a corner crossing outside CI: make crossing BENCH=buffer_loop CORNER=ss_bcs_hot
crossing: gds
	$(SIGNOFF) sim benches/crossings.toml $(BENCH) --corner $(CORNER)

check: test gds signoff pending

# GDS of the drawn cells from the kit's PCells: make gds [CELLS=artpga_ota]
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
# The kit's PCell library writes a fixed file name into the temporary folder and removes it,
# so two drawings at once (the planted faults build in parallel) each get their own folder.
gds:
	@folder=$$(mktemp -d) && status=0 && \
	TMPDIR=$$folder klayout -zz -r layout/draw.py $(if $(CELLS),-rd cells=$(CELLS)) || status=$$?; \
	rm -rf $$folder; exit $$status

# the benches' own measurements on ideal stand-ins with known answers
test: setup
	OMP_NUM_THREADS=1 $(PY) -m pytest -q tests

# saturation margins and switch overdrive on the extracted cells: make op CORNER=ss_hot
op: gds
	$(SIGNOFF) sim signoff/artpga.toml operating_point --corner $(CORNER)

# Python packages go into a virtual environment, since Debian's own Python refuses pip.
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

# main curves from fresh tt runs, and a picture of each drawn cell
plots: setup gds
	$(SIGNOFF) sim signoff/artpga.toml function --corner tt
	$(SIGNOFF) sim signoff/artpga.toml loop --corner tt
	$(MAKE) model-sweep CORNER=tt
	# The model's settling row is unmet, so signoff sim exits 1 after it has written the
	# records that the plot reads; the plot fails by itself where one is missing.
	-$(MAKE) model-compare CORNER=tt
	$(PY) doc/plot_curves.py
	$(PY) doc/plot_layout.py

# MODEL RECORDS
# The fit comes from the model bench at CORNER; the long records then run the model alone.
FIT = build/signoff/artpga.sim.model/spec/model/$(CORNER)
RECORDS = build/model

model-fit: setup gds
	$(SIGNOFF) sim signoff/artpga.toml model --corner $(CORNER)

model-step: model-fit
	mkdir -p $(RECORDS)
	iverilog -g2012 -I $(FIT) -I model -o $(RECORDS)/step.vvp model/artpga_model.sv model/step.sv
	vvp -n $(RECORDS)/step.vvp +out=$(RECORDS)/step_$(CORNER).csv > $(RECORDS)/step_$(CORNER).txt
	cat $(RECORDS)/step_$(CORNER).txt

# Clocked chopping with the OTA's and the buffer's offsets drawn from a normal spread of
# CHOP_SIGMA_MV each: one third of the three-sigma offset at gain 8, tt, 40 samples.
CHOP_SIGMA_MV ?= 1.65
CHOP_SAMPLES ?= 8
model-chop: model-fit
	tclsh model/chop_record.tcl $(FIT) $(RECORDS)/chop_$(CORNER) $(CHOP_SAMPLES) $(CHOP_SIGMA_MV) 1

# the model against the transistors' steps and gain changes at one corner
model-compare: setup gds
	$(SIGNOFF) sim signoff/artpga.toml model_step --corner $(CORNER)

model-sweep: model-fit
	mkdir -p $(RECORDS)
	iverilog -g2012 -I $(FIT) -I model -o $(RECORDS)/sweep.vvp model/artpga_model.sv model/sweep.sv
	vvp -n $(RECORDS)/sweep.vvp +out=$(RECORDS)/sweep_$(CORNER).csv > $(RECORDS)/sweep_$(CORNER).txt
	cat $(RECORDS)/sweep_$(CORNER).txt

# datasheet tables and headline figures from the last whole run of signoff/artpga.toml and the
# kept offset record
datasheet: setup
	$(PY) doc/datasheet_table.py --run build/signoff/artpga --out doc/datasheet_table.rst \
		--headline doc/datasheet_headline.rst --record $(OFFSET_RECORD)

# The headline's untrimmed offset and gain error: the offset bench over 300 mismatch samples at tt
# on the extracted cells, kept as a small record with the run that wrote it. The sign-off run's
# corner rows hold 40 samples, the same draws at every corner.
OFFSET_RECORD = doc/records/offset_tt_300.csv
offset-record: gds
	$(SIGNOFF) sim signoff/artpga.toml offset --corner tt --samples 300
	@changed=$$(git status --porcelain -- spice layout benches signoff); \
	{ echo "# run: signoff sim signoff/artpga.toml offset --corner tt --samples 300 on commit $$(git rev-parse --short HEAD)$${changed:+ with uncommitted changes to the circuits or benches}"; \
	  echo "# Written by make offset-record from that run's values.csv; do not edit."; \
	  cat build/signoff/artpga.sim.offset/spec/values.csv; } > $(OFFSET_RECORD)
	cat $(OFFSET_RECORD)

signoff:
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

clean:
	rm -rf build
