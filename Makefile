# apcorner: characterise ASAP7 sequential cells with ngspice and write Liberty

PYTHON_BOOT ?= python3.11
VENV ?= .venv
PYTHON := $(VENV)/bin/python
APCORNER := $(PYTHON) -m apcorner
# nproc also obeys OMP_NUM_THREADS, which signoff sets to 1 for the builds it runs, so count the cores
CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
JOBS ?= $(CORES)
BUILD := build
BUDGET_RUN ?= make ci JOBS=$(JOBS)
# the committed report of an earlier run, against which the budget sets the pulse-width tables
BUDGET_BEFORE ?= reports/ci-budget.md

CI_CELLS := $(shell sed -e 's/\#.*//' ci/cells.txt)
CI_CORNERS := tt wcs_cold
INVERT_CELL := DHLx2_ASAP7_75t_R
PATH_CORNER := wcs_cold
SECOND_CELLS := DFFHQNx1_ASAP7_75t_R ICGx1_ASAP7_75t_R
RELEASE_CELLS := $(shell sed -e 's/\#.*//' cells.txt)
RELEASE_CORNERS := tt wcs wcs_cold bcf typ_hot kit_ss kit_ff
RELEASE := $(BUILD)/release
TRIAL_CELL := DFFHQNx1_ASAP7_75t_R
RELEASE_RUN ?= make release JOBS=$(JOBS)
SOURCES := $(wildcard apcorner/*.py apcorner/measure/*.py templates/decks/*.j2)
LIB_SOURCES := $(wildcard apcorner/*.py templates/liberty/*.j2) left_out.toml

.PHONY: all ci release release-libs trials test fault-supply clean
.DELETE_ON_ERROR:

all: $(foreach corner,$(CI_CORNERS),$(BUILD)/asap7_$(corner).lib)

$(VENV)/installed: pyproject.toml
	$(PYTHON_BOOT) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e .
	touch $@

# one cells file, one results record and one library a cell and corner
$(BUILD)/cells/%.txt:
	mkdir -p $(dir $@)
	echo $* > $@

define CELL_CORNER
$(BUILD)/sim/$(2)/$(1).json: $(BUILD)/cells/$(1).txt $(SOURCES) $(VENV)/installed
	$(APCORNER) sim --corner $(2) --cells $(BUILD)/cells/$(1).txt -j $(JOBS)

$(BUILD)/$(2)/$(1).lib: $(BUILD)/sim/$(2)/$(1).json $(LIB_SOURCES)
	$(APCORNER) lib --corner $(2) -o $(BUILD) --cells $(BUILD)/cells/$(1).txt
endef
$(foreach corner,$(RELEASE_CORNERS),$(foreach cell,$(RELEASE_CELLS),$(eval $(call CELL_CORNER,$(cell),$(corner)))))

$(BUILD)/asap7_%.lib: $(foreach cell,$(CI_CELLS),$(BUILD)/%/$(cell).lib)
	$(APCORNER) merge --corner $* -o $@ $^

# the sample's libraries against direct runs at unseen points and against the second simulation, Yosys
# clockgate, the register bank and the latch bank on each library, the timed path at wcs_cold, the inversion study, then
# the budget
ci: all $(foreach corner,$(CI_CORNERS),$(foreach cell,$(SECOND_CELLS),$(BUILD)/$(corner)/$(cell).lib))
	status=0; for corner in $(CI_CORNERS); do \
	  $(APCORNER) check $(BUILD)/asap7_$$corner.lib --against spice -o $(BUILD)/check -j $(JOBS) || status=1; \
	done; exit $$status
	status=0; for corner in $(CI_CORNERS); do \
	  $(PYTHON) -m apcorner.second --corner $$corner --build $(BUILD) -o $(BUILD)/second/$$corner -j $(JOBS) \
	    --run "$(BUDGET_RUN)" || status=1; \
	done; exit $$status
	status=0; for corner in $(CI_CORNERS); do \
	  $(PYTHON) -m apcorner.clockgate $(BUILD)/asap7_$$corner.lib || status=1; \
	  $(PYTHON) -m apcorner.bank $(BUILD)/asap7_$$corner.lib --corner $$corner || status=1; \
	  $(PYTHON) -m apcorner.latchmap $(BUILD)/asap7_$$corner.lib || status=1; \
	done; exit $$status
	$(PYTHON) -m apcorner.path $(BUILD)/asap7_$(PATH_CORNER).lib --corner $(PATH_CORNER) -o $(BUILD)/path \
	  --build $(BUILD) -j $(JOBS) --run "$(BUDGET_RUN)"
	$(APCORNER) invert --cell $(INVERT_CELL) --vdd-steps 7 --loads light,heavy -o $(BUILD)/invert -j $(JOBS) \
	  --run "$(BUDGET_RUN)"
	$(PYTHON) -m apcorner.budget $(BUILD) $(CI_CORNERS) -o $(BUILD)/ci-budget.md --check $(BUILD)/check \
	  --profile $(BUILD)/profile \
	  --invert $(BUILD)/invert --path $(BUILD)/path --second $(BUILD)/second --run "$(BUDGET_RUN)" \
	  --before $(BUDGET_BEFORE)

# signoff's own items on one cell at each corner before the corner's other cells are built (finding R17).
# A trial that fails does not stop the release; its log stays under build/trial and its verdict is printed.
$(BUILD)/trial/%/verdict: $(BUILD)/%/$(TRIAL_CELL).lib signoff/apcorner.toml
	rm -rf $(dir $@) && mkdir -p $(dir $@)
	cp $< $(dir $@)
	$(PYTHON) -m apcorner.trial $* $(TRIAL_CELL) signoff/apcorner.toml -o $(dir $@)trial.toml
	signoff run $(dir $@)trial.toml --only logic,arcs > $(dir $@)signoff.log 2>&1; echo "exit $$?" > $(dir $@)status
	tail -n 1 $(dir $@)signoff.log | tee $@

trials: $(foreach corner,$(RELEASE_CORNERS),$(BUILD)/trial/$(corner)/verdict)

$(RELEASE)/asap7_%.lib: $(foreach cell,$(RELEASE_CELLS),$(BUILD)/%/$(cell).lib)
	mkdir -p $(dir $@)
	$(APCORNER) merge --corner $* -o $@ $^

release-libs: $(foreach corner,$(RELEASE_CORNERS),$(RELEASE)/asap7_$(corner).lib)

# every corner's trial first, then the cells, the check at unseen points, the second simulation and the
# register and latch banks on each merged library, the timed path at wcs_cold, signoff on the release, the budget and
# the check report
release:
	$(MAKE) trials
	$(MAKE) release-libs
	status=0; for corner in $(RELEASE_CORNERS); do \
	  $(APCORNER) check $(RELEASE)/asap7_$$corner.lib --against spice -o $(RELEASE)/check -j $(JOBS) \
	    --cells cells.txt || status=1; \
	  $(PYTHON) -m apcorner.second --corner $$corner --build $(BUILD) -o $(RELEASE)/second/$$corner -j $(JOBS) \
	    --run "$(RELEASE_RUN)" || status=1; \
	  $(PYTHON) -m apcorner.bank $(RELEASE)/asap7_$$corner.lib --corner $$corner || status=1; \
	  $(PYTHON) -m apcorner.latchmap $(RELEASE)/asap7_$$corner.lib || status=1; \
	done; exit $$status
	$(PYTHON) -m apcorner.path $(RELEASE)/asap7_$(PATH_CORNER).lib --corner $(PATH_CORNER) -o $(RELEASE)/path \
	  --build $(BUILD) -j $(JOBS) --run "$(RELEASE_RUN)"
	$(PYTHON) -m apcorner.budget $(BUILD) $(RELEASE_CORNERS) -o $(RELEASE)/release-budget.md --title "Release budget" \
	  --cores $(CORES) --check $(RELEASE)/check --path $(RELEASE)/path --second $(RELEASE)/second \
	  --run "$(RELEASE_RUN)"
	signoff run signoff/apcorner.toml
	$(APCORNER) check-report $(RELEASE)/check --corners $(RELEASE_CORNERS) --signoff $(BUILD)/signoff/apcorner \
	  --reference tt kit_ss kit_ff --run "$(RELEASE_RUN)" -o $(RELEASE)/report

test: $(VENV)/installed
	$(PYTHON) -m pytest -q -n $(JOBS)

# the supply fault's build: DFFHQNx1 again at wcs_cold, from its own cells file, merged into the CI
# library or, for the release's run of the fault, into FAULT_SUPPLY_LIB
FAULT_SUPPLY_LIB ?= $(BUILD)/asap7_wcs_cold.lib
fault-supply: $(VENV)/installed
	$(APCORNER) sim --corner wcs_cold --cells tests/cases/supply_fault_cells.txt -j $(JOBS)
	$(APCORNER) lib --corner wcs_cold -o $(BUILD) --cells tests/cases/supply_fault_cells.txt
	$(APCORNER) merge --corner wcs_cold -o $(FAULT_SUPPLY_LIB) $(BUILD)/wcs_cold/DFFHQNx1_ASAP7_75t_R.lib

clean:
	rm -rf $(BUILD)
