# ------------------------------------------------------------------
# Makefile   build and test of euclase
# ------------------------------------------------------------------

ifndef PDK_ROOT
$(error PDK_ROOT is not set)
endif

MAGIC_RC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIG    := signoff/cim_column.toml

export PDK_ROOT

ENGINE    := tclsh sizing/euclase.tcl
JOBS      ?= 2

.PHONY: all sizes netlist layout test pytest signoff pending characterisation predictions accuracy clean

all: sizes netlist layout

# ------------------------------ cell ------------------------------

sizes:
	$(ENGINE) size

netlist:
	tclsh sizing/netlist.tcl cells/bitcell9t.sizes.tcl cells/bitcell9t.spice

layout:
	mkdir -p build/gds build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/bitcell9t.tcl > build/layout/bitcell9t.out 2>&1 \
		|| { cat build/layout/bitcell9t.out; exit 1; }
	test -s build/gds/bitcell9t.gds

# ----------------------------- engine -----------------------------

# Outside CI: every corner, the fitted tables, the benchmark and the report
characterisation:
	$(ENGINE) characterise -jobs $(JOBS)
	$(ENGINE) fit
	$(ENGINE) benchmark -jobs 1
	$(ENGINE) report -run "make characterisation JOBS=$(JOBS)"

# Outside CI: the sizing steps and the predictions with their sources
predictions:
	$(ENGINE) size -report results/sizing.md
	$(ENGINE) predict -output results/predictions.md

# Outside CI and after 'make signoff', which extracts the cell: the
# predictions against cell_static, with every miss put in signoff/pending
accuracy:
	$(ENGINE) accuracy -jobs $(JOBS) -output results/accuracy.md -pending signoff/pending

# ------------------------------ test ------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG); status=$$?; \
		echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build
