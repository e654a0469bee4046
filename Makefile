# ebsampleclock: builds the netlists from the xschem leaf schematics, runs the tests and the sign-off.
# Built files go under build/, which is never committed.

SHELL      := bash
PDK_ROOT   ?= /opt/pdk
XSCHEMRC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS      := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS   := $(addprefix build/netlists/,$(addsuffix .spice,$(CELLS)))
CONFIGS    := $(wildcard signoff/*.toml)
CONFIG     := signoff/ebsampleclock.toml
VENV       := build/venv
PYTHON     := $(VENV)/bin/python3
# The benches' scripts run as `python3 ...` under signoff: the project's environment comes first.
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all setup netlists test unit signoff lock clean readme synth-logic logic reset loop-long loop-spur-check \
        bench-vco bench-cspd bench-outbuf bench-loop

all: netlists

# The Python packages that the project imports, in a virtual environment under build/.
setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# xschem writes the cell as a commented .subckt; signoff restores it. Runs started together
# need their own undo store (traps.md), and HOME needs a .xschem folder.
build/netlists/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(@D) $${HOME:-/root}/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) \
	    -o $(abspath $(@D)) -N $(notdir $@) $< >$(@D)/$*.xschem.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $<"; cat $(@D)/$*.xschem.log; exit 1; }
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# The README's test command: unit tests, then the whole sign-off on every configuration.
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists layout lock
	@set -e; for c in $(CONFIGS); do \
	  case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq 'SIGNOFF (PASS|OPEN)'; \
	done

lock:
	signoff lock

# One bench at the typical corner, while designing.
bench-%: netlists
	signoff sim $(CONFIG) $* --corner tt

# The control logic: synthesis check (no latch), the cocotb bench around the loop model, the reset test.
synth-logic:
	yosys -q -p "read_slang rtl/ebsc_ctrl.sv; synth -top ebsc_ctrl; select -assert-none t:\$$dlatch* t:\$$_DLATCH*"

logic: setup
	$(PYTHON) tb/run_logic.py

reset: setup
	$(PYTHON) tb/run_reset.py

# The closed loop at tt run 400 ns (the sign-off's run is 250 ns), to show that the lock holds; for the record.
loop-long: netlists setup
	LOOP_TSTOP_NS=400 signoff sim $(CONFIG) loop --corner tt --at ratio=32 --out build/sim-loop-long

# The closed loop with the spectrum read at two step sizes (200 and 400 steps per VCO cycle in adjacent
# settled windows): how far halving the step moves the reference spur, for the record (SPUR_CORNER, slow
# by default, where the row is held).
SPUR_CORNER ?= slow
loop-spur-check: netlists setup
	LOOP_SPUR_HALVING=1 signoff sim $(CONFIG) loop --corner $(SPUR_CORNER) --at ratio=32 --out build/sim-loop-spur

readme:
	$(PYTHON) docs/make_results.py build/signoff/ebsampleclock/spec/values.csv README.md

clean:
	rm -rf build

# ---- Drawn layouts: Magic runs layout/CELL.tcl, which writes build/gds/CELL.gds.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout
layout: build/gds/cspd.gds build/netlists/cspd.lvs.spice build/netlists/ebsc_sampler_fixture.spice

build/gds/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	LAYOUT_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) $< >$(@D)/$*.magic.log 2>&1 </dev/null
	@grep -q "wrote $@" $(@D)/$*.magic.log || { echo "magic wrote no $@"; tail -20 $(@D)/$*.magic.log; exit 1; }

# The schematic that a drawn cell's layout is matched against: its netlist less the estimated wire
# loads (Cw_*), which the extraction replaces.
build/netlists/%.lvs.spice: build/netlists/%.spice
	grep -v '^XCw_' $< > $@

# The cells that the drawn blocks' benches drive them with but that are not drawn (bias, refbuf), as a
# plain include for signoff/ebsc_sampler.toml: xschem's commented .subckt/.ends restored, .end dropped.
build/netlists/ebsc_sampler_fixture.spice: build/netlists/bias.spice build/netlists/refbuf.spice
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $^ > $@
