PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= tt_1p20V_25C
# the io corner of the pads that CI characterises beside the cells
IO_CORNER ?= typ_1p2V_3p3V_25C
CORNERS := tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C tt_1p50V_25C ss_1p35V_125C ff_1p65V_m40C sf_1p20V_25C fs_1p20V_25C
# the corners of the release: every corner of config/corners.toml that it does not leave out
RELEASE_CORNERS := tt_1p20V_25C ss_1p08V_125C ff_1p32V_m40C tt_1p50V_25C ss_1p35V_125C sf_1p20V_25C fs_1p20V_25C

export PDK_ROOT ?= /opt/pdk

define PRINT_REFERENCE
import json
report = json.load(open("build/signoff/sg13g2/report.json"))
for item in report["checks"]["reference"]["items"]:
    print("signoff reference " + item["name"] + ": " + item["text"])
endef
export PRINT_REFERENCE

# signoff compares no pad with the kit's tables, so the pads' kit median is the one that opal-drift check found,
# which is why signoff runs after the gates
define PRINT_PAD_MEDIAN
import json
summary = json.load(open("build/checks/$(IO_CORNER)/summary.json"))
print(f"opal-drift kit median of the pads at $(IO_CORNER): {summary['kit_median_pct']:.1f} % (bound 25 %)")
endef
export PRINT_PAD_MEDIAN

JOBS ?=
JOBS_FLAG := $(if $(JOBS),--jobs $(JOBS),)

.PHONY: lib check test gates signoff report sensitivity sensitivity-sample sensitivity-report drift drift-check drift-netlist devices corners release clean

$(BIN)/opal-drift: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

lib: $(BIN)/opal-drift
	$(BIN)/opal-drift characterize --corner $(CORNER)
	$(BIN)/opal-drift characterize --corner $(IO_CORNER)

test: $(BIN)/opal-drift
	$(BIN)/python -m pytest -q

gates: lib
	$(BIN)/opal-drift check --corner $(CORNER)
	$(BIN)/opal-drift check --corner $(IO_CORNER)

# the kit median is printed from signoff's report, because signoff prints only passed and failed items;
# the delays and slews of a three-state output are judged again at the load that OpenSTA sums; the pads
# are signed off after the cells
signoff: gates
	status=0; signoff run signoff/sg13g2.toml || status=$$?; \
	$(BIN)/python -c "$$PRINT_REFERENCE" || status=1; \
	$(BIN)/opal-drift convention --corner $(CORNER) || status=1; \
	signoff run signoff/sg13g2_io.toml || status=1; \
	$(BIN)/python -c "$$PRINT_PAD_MEDIAN" || status=1; \
	exit $$status

# the histograms read signoff's report and the unseen points of the gates
report: signoff
	$(BIN)/opal-drift report --corner $(CORNER)

# the sensitivity study's fixed sample: the first driven arc of every cell at the typical corner, both steps
sensitivity-sample: $(BIN)/opal-drift
	$(BIN)/opal-drift sensitivity --corner tt_1p20V_25C --sample $(JOBS_FLAG)

# one cell's tables, characterised again from the cache as measured, against the committed library; signoff's
# planted writer faults run it. python -m runs the package of the folder it runs in, so a patched copy runs its own
drift-check: $(BIN)/opal-drift
	$(BIN)/python -m opaldrift.cli diff --reference lib=results/baseline/$(CORNER) --candidate default \
	  --corner $(CORNER) --cells $(CELLS) --check

# the kit netlist against a patched one, both simulated in one run: the patch that build/candidate.patch holds,
# which signoff's planted netlist fault puts there; with no such file the candidate is the kit netlist itself
drift-netlist: $(BIN)/opal-drift
	$(BIN)/python -m opaldrift.cli diff --reference default --corner $(CORNER) --cells $(CELLS) --check \
	  --candidate $(if $(wildcard build/candidate.patch),netlist=build/candidate.patch,default)

# the drift table of the library just written against the committed one
drift: lib
	$(BIN)/python -m opaldrift.cli diff --reference lib=results/baseline/$(CORNER) \
	  --candidate lib=build/lib/$(CORNER) --corner $(CORNER) --check

# the HBT figures at the three model sections, printed beside the specification's limits and plotted, then
# signoff's benches of the same figures, whose post scripts run the package from .venv
HBT_CORNERS := hbt_typ hbt_bcs hbt_wcs

devices: $(BIN)/opal-drift
	for corner in $(HBT_CORNERS); do $(BIN)/opal-drift devices --corner $$corner || exit 1; done
	signoff run signoff/sg13g2_hbt.toml

# pytest keeps one core busy for most of its run, so make -j2 check runs it beside the characterisation
check: test gates signoff report sensitivity-sample drift devices

# every driven arc at every corner; the corners outside the models' range print so and simulate nothing
sensitivity-%: $(BIN)/opal-drift
	$(BIN)/opal-drift sensitivity --corner $* $(JOBS_FLAG)

sensitivity: $(addprefix sensitivity-,$(CORNERS))

# the committed report: every driven arc, the ring and the paper's claims at the typical corner; RUN names the run
sensitivity-report: $(BIN)/opal-drift
	$(BIN)/opal-drift sensitivity --corner tt_1p20V_25C --claims $(JOBS_FLAG) \
	  --out results/sensitivity_tt_1p20V_25C.txt --run "$(RUN)"

# every corner, each characterised and checked in its own target, so that make -j runs corners side by
# side in one build folder; JOBS splits the cores among them
corner-%: $(BIN)/opal-drift
	$(BIN)/opal-drift characterize --corner $* $(JOBS_FLAG)
	$(BIN)/opal-drift check --corner $* $(JOBS_FLAG)

# a corner that the release leaves out is still characterised, because signoff's locked corner list
# holds its library, but its own checks, which it misses, are not run
characterize-%: $(BIN)/opal-drift
	$(BIN)/opal-drift characterize --corner $* $(JOBS_FLAG)

CORNER_STEPS := $(addprefix corner-,$(RELEASE_CORNERS)) $(addprefix characterize-,$(filter-out $(RELEASE_CORNERS),$(CORNERS)))

# signoff on every corner, then every three-state item judged again at the load OpenSTA sums
define SIGN_CORNERS
status=0; signoff run signoff/sg13g2_corners.toml $(1) || status=$$?; \
for corner in $(CORNERS); do \
  $(BIN)/opal-drift convention --corner $$corner --report build/signoff/sg13g2_corners/report.json || status=1; \
done; \
exit $$status
endef

corners: $(CORNER_STEPS)
	$(call SIGN_CORNERS,)

release: $(CORNER_STEPS)
	$(call SIGN_CORNERS,--release)

clean:
	rm -rf build
