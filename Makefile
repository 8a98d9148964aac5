SHELL      := /bin/bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC    := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON     ?= python3
CELLS      := lirmac_bitcell lirmac_prech lirmac_thresh lirmac_comp lirmac_trim
NETLISTS   := $(CELLS:%=build/xschem/%.spice)
DRAWN      := lirmac_comp lirmac_trim
LAYOUTS    := $(DRAWN:%=build/layout/%.gds)
CONFIGS    := $(wildcard signoff/*.toml)
CONFIGS    := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all schematics netlist layout plots column check test signoff pending review crossings mismatch-column walk model-records trim-transfer ctrl clean
all: netlist

netlist: $(NETLISTS)

# The two array schematics are generated; the other three are drawn by hand.
schematics:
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

column: netlist layout
	signoff sim signoff/lirmac.toml column --corner tt

# Own tests: pytest for the Python measurement code, tcltest for the Tcl.
TCLTESTS := $(wildcard tests/*.test)

check: netlist
	@st=0; $(PYTHON) -m pytest -q tests || st=1; \
	for t in $(TCLTESTS); do tclsh $$t || st=1; done; exit $$st

signoff: netlist layout
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

# The design-review decks (doc/notes/column.md records what they printed). R7's
# cap-mismatch run is 30 fixed-seed samples at ss.
review: netlist
	signoff sim signoff/lirmac.toml review_r2k --corner sf
	signoff sim signoff/lirmac.toml review_r2 --corner ff
	signoff sim signoff/lirmac.toml review_r2 --corner fs
	signoff sim signoff/lirmac.toml review_r3 --corner tt
	signoff sim signoff/lirmac.toml review_r4 --corner tt
	signoff sim signoff/lirmac.toml review_r7 --corner ss --samples 30
	signoff sim signoff/lirmac.toml review_kickw0 --corner ff

# The control logic's bench at the corners of its table in doc/notes/ctrl.md.
ctrl: netlist layout
	signoff sim signoff/lirmac.toml ctrl --corner ff --at temp=-40 --out build/signoff/ctrl_ff
	signoff sim signoff/lirmac.toml ctrl --corner tt --out build/signoff/ctrl_tt
	signoff sim signoff/lirmac.toml ctrl --corner ss --at temp=-40 --out build/signoff/ctrl_ss_cold
	signoff sim signoff/lirmac.toml ctrl --corner ss --at temp=125 --out build/signoff/ctrl_ss_hot

# Records run once outside CI; doc/records.md keeps what they printed, misses
# included. Each ends in a signoff verdict, and a FAIL there is a recorded miss.
crossings: netlist layout
	-signoff run records/crossings.toml

mismatch-column: netlist layout
	-signoff run records/mismatch.toml

walk: netlist layout
	-signoff run records/walk.toml

# The trim transfer at tt, nominal devices: the trip point at each of the 32 codes.
trim-transfer: netlist layout
	signoff sim signoff/lirmac.toml offset_codes --corner tt --out build/signoff/trim_transfer

# The model's long runs, on the parameters that the model bench characterises
# at tt and ss. A failed bench leaves no parameter file, so the script fails.
model-records: netlist layout
	-signoff sim signoff/lirmac.toml model --corner tt --out build/signoff/model_tt
	-signoff sim signoff/lirmac.toml model --corner ss --out build/signoff/model_ss
	tclsh records/model_records.tcl build/signoff/model_tt/spec/model/tt/model/model.params
	tclsh records/model_records.tcl build/signoff/model_ss/spec/model/ss/model/model.params

pending:
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending

# The configurations run side by side, so the small one does not wait for the
# large one's fault run; each log is printed when all are done. The pending
# list is printed whatever the verdicts were; the status is kept.
test: netlist layout
	@st=0; $(PYTHON) -m pytest -q tests || st=1; \
	for t in $(TCLTESTS); do tclsh $$t || st=1; done; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); \
	  ( signoff run $$c > build/$$n.signoff.log 2>&1; echo $$? > build/$$n.signoff.rc ) & done; wait; \
	for c in $(CONFIGS); do n=$$(basename $$c .toml); echo "== signoff run $$c"; \
	  cat build/$$n.signoff.log; [ "$$(cat build/$$n.signoff.rc)" = 0 ] || st=1; done; \
	$(MAKE) --no-print-directory pending; exit $$st

clean:
	rm -rf build
