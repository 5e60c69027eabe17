BASE_PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS = signoff/unit_array.toml signoff/gasket_steer.toml signoff/gasket_steer10.toml

# Every Python bench is written as python3 in signoff/*.toml, so the environment's bin goes
# first on PATH for signoff. The signoff command itself starts its own interpreter.
VENV = build/venv
PYTHON = $(VENV)/bin/python3
VENV_PATH = PATH="$(CURDIR)/$(VENV)/bin:$$PATH"

.PHONY: test requirements pytest signoff typical gds flow doc/layout.png tone-record tone-transistors plots

test: requirements pytest signoff

requirements: $(VENV)/requirements.stamp

$(VENV)/requirements.stamp: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(VENV)/plots.stamp: requirements-plots.txt $(VENV)/requirements.stamp
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	touch $@

pytest: requirements
	started=$$(date +%s.%N); status=0; \
	$(PYTHON) -m pytest -q tests || status=$$?; \
	$(PYTHON) .ci/phase_times.py pytest --started $$started; \
	exit $$status

# Every configuration runs, and the target fails if any of them did. A whole 10-bit DAC run
# takes about 2.7 GB, so the 10-bit configuration runs six benches at a time, which stays
# within the 24 GB of the design machines; the others take every core.
JOBS10 ?= 6
signoff: gds flow requirements
	status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); started=$$(date +%s.%N); \
		case $$name in gasket_steer10) jobs="-j $(JOBS10)";; *) jobs="";; esac; \
		$(VENV_PATH) signoff run $$config $$jobs || status=1; \
		$(PYTHON) .ci/phase_times.py $$name --started $$started --report build/signoff/$$name/report.json || status=1; \
	done; \
	exit $$status

# the dac and settling benches at tt_1v80_27C, and their main figures even when a row missed
typical: gds requirements
	status=0; \
	$(VENV_PATH) signoff sim signoff/gasket_steer.toml dac settling --corner tt_1v80_27C -j 2 \
		--out build/typical || status=$$?; \
	$(PYTHON) .ci/typical_figures.py build/typical/spec/values.csv || status=1; \
	exit $$status

# drawn unit array, needs klayout.db (PYTHON_EXE has it on the design machines), and the
# implant enclosure of its taps and diffusions (psd.5a, nsd.5a), which the kit's KLayout deck
# does not check
gds:
	$(LAYOUT_PYTHON) layout/unit_array.py build/gds/unit_array.gds
	$(LAYOUT_PYTHON) layout/implant_enclosure.py build/gds/unit_array.gds

# routed rotator of the 10-bit version and its netlist on the kit's standard-cell SPICE, with
# the wire capacitance of its extraction
flow: requirements
	sh flow/run.sh build/flow
	$(PYTHON) flow/spice_netlist.py build/flow/msb_rotator_pwr.v build/flow/msb_rotator.spice \
		--ports clk,rst_n,rand_en,d9,d8,m2,m1,m0 --spef build/flow/msb_rotator.spef

# 10-bit unit array netlist, kept in the tree with its generator
cells/unit_array10.spice: cells/unit_array10.py
	$(BASE_PYTHON) cells/unit_array10.py $@

# the layout picture in doc/ is generated here, from a fresh GDS
doc/layout.png:
	$(LAYOUT_PYTHON) layout/unit_array.py build/gds/unit_array.gds --png $@

# Tone record on transistors, outside CI. Each run folder is kept, so a second make only
# rewrites the record. The first tone is 19.53 MHz, the second 89.84 MHz.
TONE_CORNERS = tt_1v80_27C ss_1v62_m40C ff_1v98_85C
TONE_CYCLES = 25 115
TONE_RUNS = $(foreach corner,$(TONE_CORNERS),$(foreach cycles,$(TONE_CYCLES),build/tone/$(corner)/$(cycles).log))
TONE_MODELS = $(foreach corner,$(TONE_CORNERS),build/tone/$(corner)/model.log) \
	$(foreach run,$(TONE_MISMATCH),build/tone/mismatch/$(run)/model.log)

tone-record: $(TONE_RUNS) $(TONE_MISMATCH_RUNS) $(TONE_MODELS) | requirements
	$(PYTHON) doc/tone_record.py $(TONE_RECORD_RUNS) --out doc/tone_record.rst

build/tone/%.log: | gds requirements
	mkdir -p $(@D)
	$(VENV_PATH) signoff sim signoff/gasket_steer.toml tone --corner $(*D) --at cycles=$(*F) --out build/tone/$* > $@.part
	mv $@.part $@

# Tones with mismatch, both samples of each run recorded. A run named CORNER_temp_T is the
# corner run at T degrees.
TONE_SAMPLES = 2
TONE_MISMATCH = ss_1v62_m40C ff_1v98_85C
TONE_MISMATCH_CYCLES = 25
TONE_MISMATCH_RUNS = $(foreach run,$(TONE_MISMATCH),$(foreach cycles,$(TONE_MISMATCH_CYCLES),build/tone/mismatch/$(run)/$(cycles).log))
tone_point = --corner $(word 1,$(subst _temp_, ,$(1)))$(if $(word 2,$(subst _temp_, ,$(1))), --at temp=$(word 2,$(subst _temp_, ,$(1))))

build/tone/mismatch/%.log: | gds requirements
	mkdir -p $(@D)
	$(VENV_PATH) signoff sim signoff/gasket_steer.toml tone $(call tone_point,$(*D)) --at cycles=$(*F) \
		--samples $(TONE_SAMPLES) -j $(TONE_SAMPLES) --out build/tone/mismatch/$* > $@.part
	mv $@.part $@

# The model at the same point and samples as each mismatch run. make takes the pattern with the
# shortest stem, so this rule makes these and the tone rules above do not.
build/tone/mismatch/%/model.log: | gds requirements
	mkdir -p $(@D)
	-$(VENV_PATH) signoff sim signoff/gasket_steer.toml model $(call tone_point,$*) --samples $(TONE_SAMPLES) \
		-j $(TONE_SAMPLES) --out build/tone/mismatch/$*/model > $@.part
	grep -q "^model $(word 1,$(subst _temp_, ,$*)).* mismatch: dnl_lsb=" $@.part
	mv $@.part $@

TONE_RECORD_RUNS = --corners $(TONE_CORNERS) --cycles $(TONE_CYCLES) \
	--mismatch $(TONE_MISMATCH) --mismatch-cycles $(TONE_MISMATCH_CYCLES) --samples $(TONE_SAMPLES)

# the transistor runs alone, with the figures that the bench printed
tone-transistors: $(TONE_RUNS) $(TONE_MISMATCH_RUNS) | requirements
	$(PYTHON) doc/tone_record.py $(TONE_RECORD_RUNS) --transistor-only --out doc/tone_record.rst


# Datasheet plots, outside CI: the model with mismatch at every corner, the settling bench at
# tt and the tone runs above.
PLOT_CORNERS = tt_1v80_27C ss_1v62_m40C ff_1v98_85C
PLOT_MODELS = $(foreach corner,$(PLOT_CORNERS),build/plots/model/$(corner).log)

plots: $(PLOT_MODELS) build/plots/settling.log $(TONE_RUNS) $(TONE_MODELS) $(VENV)/plots.stamp
	$(PYTHON) doc/plots.py --model $(basename $(PLOT_MODELS)) --settling build/plots/settling \
		--corners $(TONE_CORNERS) --cycles $(TONE_CYCLES)

# signoff sim exits 1 whenever a row misses, and at one corner the other corners' rows miss
# on a good run, so each rule requires the bench's own figure line instead.
build/tone/%/model.log: | gds requirements
	mkdir -p $(@D)
	-$(VENV_PATH) signoff sim signoff/gasket_steer.toml model --corner $* --samples 0 --out build/tone/$*/model > $@.part
	grep -q "^model $*: dnl_lsb=" $@.part
	mv $@.part $@

build/plots/model/%.log: | gds requirements
	mkdir -p $(@D)
	-$(VENV_PATH) signoff sim signoff/gasket_steer.toml model --corner $* -j 1 --out build/plots/model/$* > $@.part
	grep -q "^model $* mismatch: dnl_lsb=" $@.part
	mv $@.part $@

build/plots/settling.log: | gds requirements
	mkdir -p $(@D)
	-$(VENV_PATH) signoff sim signoff/gasket_steer.toml settling --corner tt_1v80_27C --out build/plots/settling > $@.part
	grep -q "^settling tt_1v80_27C: midscale_ns=" $@.part
	mv $@.part $@

# Every code of the 10-bit DAC at tt_1v80_27C, outside CI: the codes split into runs of
# consecutive codes side by side, each a dac10 run of its own list (about 4 CPU hours for
# 1024 codes). EVERY_CODE10_RAND_EN=1 runs them with the rotation on.
# Each run takes about 2.7 GB, so six run at a time within the 24 GB of the design machines.
EVERY_CODE10_JOBS ?= 6
EVERY_CODE10_RAND_EN ?= 0
EVERY_CODE10_CODES ?= 1024
EVERY_CODE10_PARTS ?= 8
EVERY_CODE10_RECORD ?= doc/every_code10.rst
EVERY_CODE10_DIR = build/every_code10/rand_en_$(EVERY_CODE10_RAND_EN)_codes_$(EVERY_CODE10_CODES)
EVERY_CODE10_RUNS = $(foreach part,$(shell seq 0 $$(($(EVERY_CODE10_PARTS) - 1))),$(EVERY_CODE10_DIR)/part$(part))
EVERY_CODE10_SETTINGS = EVERY_CODE10_RAND_EN=$(EVERY_CODE10_RAND_EN) EVERY_CODE10_CODES=$(EVERY_CODE10_CODES) \
	EVERY_CODE10_PARTS=$(EVERY_CODE10_PARTS)

.PHONY: every-code10
every-code10: | requirements
	$(MAKE) -j $(EVERY_CODE10_JOBS) $(EVERY_CODE10_SETTINGS) $(addsuffix .log,$(EVERY_CODE10_RUNS))
	$(PYTHON) doc/every_code10.py $(EVERY_CODE10_RUNS) --codes $(EVERY_CODE10_CODES) \
		--rand-en $(EVERY_CODE10_RAND_EN) --out $(EVERY_CODE10_RECORD) \
		--command "make every-code10 $(EVERY_CODE10_SETTINGS)"

# signoff sim exits 1 when a row of another bench has no figure, so the rule requires the
# bench's own figure line instead
$(EVERY_CODE10_DIR)/part%.log: | requirements
	mkdir -p $(@D)
	-$(VENV_PATH) signoff sim signoff/gasket_steer10.toml dac10_codes --corner tt_1v80_27C -j 1 \
		--at codes=$(EVERY_CODE10_CODES) --at parts=$(EVERY_CODE10_PARTS) --at part=$* \
		--at rand_en=$(EVERY_CODE10_RAND_EN) --out $(EVERY_CODE10_DIR)/part$* > $@.part 2>&1
	grep -q "code_errors=" $@.part
	mv $@.part $@
