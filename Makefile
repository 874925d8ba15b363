# vilscale flow: the CI sample at the nominal corner.

PYTHON ?= python3.11
VENV := build/venv
BIN := $(VENV)/bin
CORNER := tt_025C_1v80
RUN ?= $(shell date +%Y%m%d)-sample
# expanded once, so the char stage and the report name the same run across midnight
RUN := $(RUN)
JOBS ?= $(shell nproc)
SAMPLE_CELLS := sky130_fd_sc_hd__inv_8 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hdll__inv_8
LIBRARIES := build/liberty/$(CORNER)
SAMPLE_REPORTS := $(LIBRARIES)/vilscale_sky130_fd_sc_hd__$(CORNER).report.json \
	$(LIBRARIES)/vilscale_sky130_fd_sc_hdll__$(CORNER).report.json
STAGE := scripts/stage
# the refined constraint tables of the flop, from a campaign run, with their hashes and a subset bisected again
CONSTRAINTS := campaign/$(CORNER)_constraints.json

# one id a make run, so that scripts/stage starts build/stages.tsv afresh with each run
export STAGE_RUN := $(shell echo "$$(date +%s%N)-$$PPID")

.PHONY: setup netlists models sample-lib merge sample tests pending signoff-sample report map path check clean

setup: $(BIN)/vilscale

$(BIN)/vilscale: pyproject.toml
	$(STAGE) setup sh -c "$(PYTHON) -m venv $(VENV) && $(BIN)/pip install --quiet -e '.[test]'"
	touch $@

netlists: setup
	$(STAGE) netlists $(BIN)/vilscale netlist $(SAMPLE_CELLS)

# the cut-down model copy, written from the installed kit and never committed
models: netlists
	$(STAGE) models $(BIN)/vilscale models $(SAMPLE_CELLS:%=build/extracted/%.spice)

sample-lib: models
	$(STAGE) characterise $(BIN)/vilscale char --corner $(CORNER) --run $(RUN) --jobs $(JOBS) \
	  --constraints $(CONSTRAINTS) $(SAMPLE_CELLS)

# the hd and hdll sample libraries merged into one, with twins.csv beside it
merge: sample-lib
	$(STAGE) merge scripts/merge_sample $(CORNER) $(SAMPLE_CELLS)

pending: setup
	$(BIN)/vilscale pending

# the merge with its faults, then the hd and hdll libraries as char wrote them
signoff-sample:
	$(STAGE) signoff signoff run signoff/sample.toml
	$(STAGE) signoff-hd signoff run signoff/sample_hd.toml
	$(STAGE) signoff-hdll signoff run signoff/sample_hdll.toml

report: setup
	$(BIN)/vilscale report --run $(RUN) --library-report $(SAMPLE_REPORTS) \
	  --stages build/stages.tsv --signoff build/signoff/sample/report.json build/signoff/sample_hd/report.json build/signoff/sample_hdll/report.json --out build/$(RUN).md
	@cat build/$(RUN).md

# designs/counter.v mapped onto the merged library by Yosys and timed in OpenSTA
map: setup
	$(STAGE) map $(BIN)/vilscale map $(LIBRARIES)/vilscale_merged__$(CORNER).lib --out build/map

# the short timed path against the merged library; it needs the merge and the extracted hd cells
PATH_LIBRARY := $(LIBRARIES)/vilscale_merged__$(CORNER).lib
path: setup
	$(STAGE) path $(BIN)/vilscale path --late $(PATH_LIBRARY) --early $(PATH_LIBRARY) --corner $(CORNER) \
	  --jobs $(JOBS) --out build/path

# the main job: the sample library, its mapping and timed path, and its sign-off
sample: merge map path pending signoff-sample report

tests: setup
	$(STAGE) pytest $(BIN)/python -m pytest -q --durations=12

# the test command: unit tests, then the main job
check: tests sample

clean:
	rm -rf build
