# biequad_trim

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
MODELS := $(KIT)/libs.tech/ngspice/models
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := ai ai_bias cm_amp gm_in buf bias idac_unit
NETLISTS := $(CELLS:%=build/%.spice)

.PHONY: all netlists model trim test ci ai-bench q-track-bench plots clean

all: netlists model

netlists: $(NETLISTS) build/cells.spice

# xschem needs its user folder, and an undo buffer in memory when several run at once
build/%.spice: xschem/%.sch
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    -o $(CURDIR)/build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# ai and ai_bias carry cm_amp instances; its symbol is a primitive, so that its subcircuit is
# written once, into build/cm_amp.spice, and not into each parent
build/ai.spice build/ai_bias.spice: xschem/cm_amp.sym

# Verilog-A model of ai
model: build/model/ai.osdi

build/model/ai.osdi: model/ai.va
	@mkdir -p build/model
	openvaf $< -o $@

build/cells.spice: $(NETLISTS)
	@printf '* leaf cells\n' > $@
	@for cell in $(CELLS); do printf '.include "%s"\n' $(CURDIR)/build/$$cell.spice >> $@; done

# Typical corner for runs outside sign-off
build/tt/header.spice build/tt/.spiceinit:
	@mkdir -p build/tt
	@printf '* tt\n.lib %s/cornerMOSlv.lib mos_tt\n.lib %s/cornerRES.lib res_typ\n.lib %s/cornerCAP.lib cap_typ\n.option seed=1\n.temp 27\n.param vdd=1.2\n' \
	    $(MODELS) $(MODELS) $(MODELS) > build/tt/header.spice
	@printf 'set num_threads=1\nset ng_nomodcheck\nosdi %s/libs.tech/ngspice/osdi/psp103.osdi\nosdi %s/libs.tech/ngspice/osdi/psp103_nqs.osdi\nosdi %s/libs.tech/ngspice/osdi/r3_cmc.osdi\nosdi %s/libs.tech/ngspice/osdi/mosvar.osdi\n' \
	    $(KIT) $(KIT) $(KIT) $(KIT) > build/tt/.spiceinit

# Trim of the macro with the drawn core's extraction, at the typical corner
trim: build/extracted_cells.spice build/tt/header.spice build/tt/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/tt $(PYTHON) -m trim --header build/tt/header.spice \
	    --netlist build/extracted_cells.spice --workdir build/tt/trim --vdd 1.2

ai-bench: extracted build/tt/header.spice build/tt/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/tt $(PYTHON) benches/ai_bench.py --header build/tt/header.spice \
	    --netlist build/cells.spice --extracted build/extracted/core.spice --workdir build/tt/ai_bench

# Loss ledger of resonator A in the extracted core over seeded mismatch samples, one ngspice run per
# seed, JOBS at a time. TEMPS (as 0,70) runs several temperatures in each seed's run instead of TEMP,
# and CODES then takes one trimmed pair per temperature (as 40,23:53,31). TEMP and VDD default to the
# corner's temperature and supply.
CORNER ?= tt
TEMP ?=
TEMPS ?=
VDD ?=
SEEDS ?= 10
CODES ?= 22,24
JOBS ?= 3
LEDGER_DIR ?= build/ledger_$(CORNER)$(if $(VDD),_$(VDD))

.PHONY: ai-ledger ai-ledger-window
ai-ledger: extracted build/tt/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/tt $(PYTHON) benches/ai_bench.py --ledger --corner $(CORNER) \
	    $(if $(TEMPS),--temps $(TEMPS),$(if $(TEMP),--temp $(TEMP))) $(if $(VDD),--vdd $(VDD)) --seeds $(SEEDS) \
	    --codes $(CODES) --jobs $(JOBS) --netlist build/cells.spice --extracted build/extracted/core.spice \
	    --workdir $(LEDGER_DIR)

# Window sum at Q code 31 over the ledger runs in build (or those named in LEDGER_RUNS)
LEDGER_RUNS ?= $(wildcard build/ledger_*/qwindow.json)

# The Q reference loop q_track, measured on its own: it is not in the macro (doc/failures.rst, section
# "Replica loop for the Q reference"). Nominal points, twenty seeds at tt, the loop margins, the ramp.
q-track-bench: netlists build/q_track.spice build/tt/.spiceinit
	SPICE_USERINIT_DIR=$(CURDIR)/build/tt $(PYTHON) benches/q_track_bench.py --jobs 1 --workdir build/q_track/nominal
	SPICE_USERINIT_DIR=$(CURDIR)/build/tt $(PYTHON) benches/q_track_bench.py --jobs 1 --workdir build/q_track/seeds \
	    --corners tt --temps 27 --supplies 1.2 --seeds 20
	SPICE_USERINIT_DIR=$(CURDIR)/build/tt $(PYTHON) benches/q_track_loop.py --workdir build/q_track/loop
	SPICE_USERINIT_DIR=$(CURDIR)/build/tt $(PYTHON) benches/q_track_bench.py --jobs 1 --workdir build/q_track/ramp --ramp

ai-ledger-window:
	$(PYTHON) benches/ai_bench.py --window $(or $(LEDGER_RUNS),$(error no ledger run in build; run make ai-ledger first))

test:
	$(PYTHON) -m pytest -q tests

ci:
	bash .ci/run

clean:
	rm -rf build

# Long records on the model, outside CI. Each model bench run fits the model at its corner, and
# each record writes doc/records/NAME.rst with the command that made it, failures too.
RECORD_CORNERS := tt ss ff
RECORD_RUNS := $(RECORD_CORNERS:%=build/records/model_%/done)
RECORD = SPICE_USERINIT_DIR=$(CURDIR)/build/tt $(PYTHON) benches/model_records.py
.PHONY: records record-codes record-yield record-linearity

build/records/model_%/done: | build/tt/.spiceinit
	signoff sim signoff/biequad_trim.toml model --corner $* -j 1 --out build/records/model_$*
	@touch $@

records: record-codes record-yield record-linearity

record-codes: $(RECORD_RUNS)
	$(RECORD) codes --runs build/records --workdir build/records --jobs 3 --output doc/records/codes.rst

record-yield: $(RECORD_RUNS)
	$(RECORD) yield --runs build/records --workdir build/records --jobs 3 --output doc/records/yield.rst

record-linearity: $(RECORD_RUNS)
	$(RECORD) linearity --runs build/records --workdir build/records --jobs 3 --output doc/records/linearity.rst

# Datasheet plots from the extracted core, one signoff sim run per bench and corner in build/plots,
# and the model bench runs of the records. signoff sim exits 1 where a row is missed (dr at
# present), so that status does not stop the rule, and plots.py refuses any run that left out a
# file or figure it needs. The PNGs are committed with this rule.
PLOT_RUNS := build/plots
PLOT_SIM := signoff sim signoff/biequad_trim.toml

plots: netlists model $(RECORD_RUNS)
	@test -s build/layout/core.gds || { echo "plots need build/layout/core.gds (make layout)"; exit 1; }
	for corner in tt ss ff; do \
	    $(PLOT_SIM) trim --corner $$corner --samples 0 -j 2 --out $(PLOT_RUNS)/trim_$$corner || test $$? -eq 1 || exit 1; \
	done
	$(PLOT_SIM) dr --corner tt --samples 0 -j 2 --out $(PLOT_RUNS)/dr_tt || test $$? -eq 1
	$(PLOT_SIM) step --corner ss --samples 0 -j 2 --out $(PLOT_RUNS)/step_ss || test $$? -eq 1
	$(PYTHON) doc/plots.py --runs $(PLOT_RUNS) --model-runs build/records --output doc

# Cells with the extracted core first, so that the macro benches simulate it and not the
# schematic core that the fixtures include after it. The file rules draw and extract the core only
# where it is missing or older than its sources; the phony targets always do.
.PHONY: extracted
extracted: netlists layout
	$(MAKE) --no-print-directory build/extracted_cells.spice

build/extracted_cells.spice: build/extracted/core.spice build/cells.spice
	@printf '* cells with the extracted core\n.include "%s"\n.include "%s"\n' \
	    $(CURDIR)/build/extracted/core.spice $(CURDIR)/build/cells.spice > $@

build/extracted/core.spice: build/layout/core.gds $(NETLISTS) spice/core.spice signoff/core.toml
	signoff extract signoff/core.toml core
	@test -s $@ || { echo "signoff extract wrote no $@"; exit 1; }

build/layout/core.gds: layout/core.tcl layout/resistor_layers.py
	$(MAKE) --no-print-directory layout

# Shortest bench of each block at the corner crossings, outside CI (logs in build/crossings)
.PHONY: crossings
crossings: extracted
	$(PYTHON) benches/crossings.py --kit $(KIT) --netlist build/cells.spice \
	    --trim-netlist build/extracted_cells.spice --output build/crossings

# Core layout, drawn by Magic into build/layout/core.gds
.PHONY: layout layout-plot
layout:
	@mkdir -p build/layout
	@rm -f build/layout/core.gds
	@test -n "$$PYTHON_EXE" || { echo "PYTHON_EXE must name a Python with the klayout module"; exit 1; }
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null
	@test -s build/layout/core.gds || { echo "layout/core.tcl wrote no build/layout/core.gds"; exit 1; }

# Picture of the core layout; the PNG is committed with this rule
layout-plot: layout
	$$PYTHON_EXE layout/plot.py build/layout/core.gds doc/core_layout.png

