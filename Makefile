SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VENV       := $(CURDIR)/build/venv
PYTHON     := python3
CELLS      := lirmac_bitcell lirmac_prech lirmac_thresh lirmac_comp lirmac_trim
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
DRAWN      := lirmac_comp lirmac_trim
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv schematics netlist layout plots column check test signoff pending review crossings mismatch-column walk yield model-records trim-transfer ctrl sigma datasheet-plots clean
all: netlist

# PYTHON PACKAGES
# Debian's Python refuses pip, so the packages go into a virtual environment
# made once under build/. Its bin is first on PATH for every recipe, so the
# benches that signoff starts as `python3 benches/...` find it too.
export PATH := $(VENV)/bin:$(PATH)
PACKAGES      := 'numpy==2.*' 'pytest==9.*' 'klayout==0.30.*'
PLOT_PACKAGES := 'matplotlib==3.*'

venv: build/venv/.made

build/venv/.made:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check $(PACKAGES)
	touch $@

build/venv/.plots: build/venv/.made
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check $(PLOT_PACKAGES)
	touch $@

netlist: $(NETLISTS)

# The two array schematics are generated; the other three are drawn by hand.
schematics: | venv
	for g in prech thresh; do $(PYTHON) tools/gen_$$g.py; done

# xschem writes the top cell with its .subckt line commented out; the levels
# above and the benches need it as a subcircuit, so those lines (with the
# port list's continuation lines) are restored.
# xschem's exit code is not trusted: the netlist must exist and hold the subckt.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $< > build/xschem/$*.log 2>&1 || true
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat build/xschem/$*.log; exit 1; }
	@awk '/^\*\*\.subckt /{sub(/^\*\*/, ""); h = 1; print; next} \
	     h && /^\*\+/{sub(/^\*/, ""); print; next} \
	     {h = 0; sub(/^\*\*\.ends/, ".ends"); print}' $@ > $@.tmp && mv $@.tmp $@
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; exit 1; }

# The drawn cells: each layout/CELL.tcl is run by Magic from the project root
# and writes build/layout/CELL.gds. Magic's exit code is not trusted.
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || true
	@test -s $@ || { echo "magic wrote no layout for $*"; tail -20 build/layout/$*.log; exit 1; }

# Layout pictures for the docs, from the built GDS.
plots: layout
	for c in $(DRAWN); do klayout -zz -r layout/plot.py -rd gds=build/layout/$$c.gds -rd png=doc/$${c}_layout.png; done

column: netlist layout | venv
	signoff sim signoff/lirmac.toml column --corner tt

# Own tests: pytest for the Python measurement code, tcltest for the Tcl.
TCLTESTS := $(wildcard tests/*.test)

check: netlist | venv
	@st=0; $(PYTHON) -m pytest -q tests || st=1; \
	for t in $(TCLTESTS); do tclsh $$t || st=1; done; exit $$st

signoff: netlist layout | venv
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# The design-review decks (doc/notes/column.md records what they printed). R7's
# cap-mismatch run is 30 fixed-seed samples at ss.
review: netlist | venv
	signoff sim signoff/lirmac.toml review_r2k --corner sf
	signoff sim signoff/lirmac.toml review_r2 --corner ff
	signoff sim signoff/lirmac.toml review_r2 --corner fs
	signoff sim signoff/lirmac.toml review_r3 --corner tt
	signoff sim signoff/lirmac.toml review_r4 --corner tt
	signoff sim signoff/lirmac.toml review_r7 --corner ss --samples 30
	signoff sim signoff/lirmac.toml review_kickw0 --corner ff

# The control logic's bench at the corners of its table in doc/notes/ctrl.md.
ctrl: netlist layout | venv
	signoff sim signoff/lirmac.toml ctrl --corner ff --at temp=-40 --out build/signoff/ctrl_ff
	signoff sim signoff/lirmac.toml ctrl --corner tt --out build/signoff/ctrl_tt
	signoff sim signoff/lirmac.toml ctrl --corner ss --at temp=-40 --out build/signoff/ctrl_ss_cold
	signoff sim signoff/lirmac.toml ctrl --corner ss --at temp=125 --out build/signoff/ctrl_ss_hot

# Records run once outside CI; doc/records.md keeps what they printed, misses
# included. Each ends in a signoff verdict, and a FAIL there is a recorded miss.
crossings: netlist layout | venv
	-signoff run records/crossings.toml

mismatch-column: netlist layout | venv
	-signoff run records/mismatch.toml

walk: netlist layout | venv
	-signoff run records/walk.toml

# The model's yield record on the walk and sigma records: 100 batches of 1000
# seeded dies, trimmed by the sequencer in Icarus. NOISE_MV is the .noise
# estimate of the noise row, worst corner.
NOISE_MV ?= 0.21

yield:
	tclsh records/yield.tcl build/signoff/walk build/signoff/sigma/spec/offset_raw $(NOISE_MV) 100 8

# The raw offset's spread at tt and ss, 200 fixed seeds, and each corner's
# sigma with its 95 % upper bound. SIGMA_TRIAL="--samples 4 --corner tt" with
# SIGMA_CORNERS=tt makes a short trial of the same target.
SIGMA_TRIAL   ?=
SIGMA_CORNERS ?= tt ss

sigma: netlist layout | venv
	-signoff sim records/sigma.toml offset_raw $(SIGMA_TRIAL) --out build/signoff/sigma
	tclsh records/sigma.tcl build/signoff/sigma/spec/offset_raw $(SIGMA_CORNERS)

# The trim transfer at tt, nominal devices: the trip point at each of the 32 codes.
TRANSFER := signoff sim signoff/lirmac.toml offset_codes --corner tt --out build/signoff/trim_transfer

trim-transfer: netlist layout | venv
	$(TRANSFER)

# The model's long runs, on the parameters that the model bench characterises
# at tt and ss. A failed bench leaves no parameter file, so the script fails.
model-records: netlist layout | venv
	-signoff sim signoff/lirmac.toml model --corner tt --out build/signoff/model_tt
	-signoff sim signoff/lirmac.toml model --corner ss --out build/signoff/model_ss
	tclsh records/model_records.tcl build/signoff/model_tt/spec/model/tt/model/model.params
	tclsh records/model_records.tcl build/signoff/model_ss/spec/model/ss/model/model.params

# DATASHEET CURVES
# Drawn from the last `signoff run signoff/lirmac.toml` and `make trim-transfer`.
# make test writes them into build/plots, so CI leaves the committed ones alone.
PLOTS_DIR ?= doc
PLOT      := $(PYTHON) tools/plot_datasheet.py build/signoff/lirmac build/signoff/trim_transfer

datasheet-plots: | build/venv/.plots
	@mkdir -p $(PLOTS_DIR)
	$(PLOT) $(PLOTS_DIR)

PENDING := echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

pending:
	@$(PENDING)

# The configurations run side by side, so the small ones do not wait for the
# large one's fault run; each log is printed when all are done. The curves are
# drawn last, so a broken plot script fails CI; the trim transfer's curve is
# left out, because its 512 runs are a record (make trim-transfer). The
# pending list is printed whatever the verdicts were; the status is kept.
# The recipe calls no $(MAKE), because make -n would then run it whole.
test: netlist layout | venv build/venv/.plots
	@st=0; $(PYTHON) -m pytest -q tests || st=1; \
	for t in $(TCLTESTS); do tclsh $$t || st=1; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/$$n.signoff.log 2>&1; echo $$? > build/$$n.signoff.rc ) & done; wait; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/$$n.signoff.log; [ "$$(cat build/$$n.signoff.rc)" = 0 ] || st=1; done; \
	echo "== datasheet curves into build/plots"; mkdir -p build/plots; \
	$(PYTHON) tools/plot_datasheet.py build/signoff/lirmac - build/plots || st=1; \
	$(PENDING); exit $$st

clean:
	rm -rf build
