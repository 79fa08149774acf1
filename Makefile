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
COLUMN    := signoff/column.toml

export PDK_ROOT

ENGINE    := tclsh sizing/euclase.tcl
JOBS      ?= 2

.PHONY: all sizes netlist array layout test pytest signoff pending characterisation predictions accuracy accuracy-sizings \
	butterfly drv-knobs crossings converter-corners converter-linearity converter-spread array-corners array-spread replica-steps inl-draw \
	column-corners column-spread column-reference clean

all: sizes netlist array layout

# ------------------------------ cell ------------------------------

sizes:
	$(ENGINE) size

netlist:
	tclsh sizing/netlist.tcl cells/bitcell9t.sizes.tcl cells/bitcell9t.spice

# cim_array, cim_replica and the decks of their benches, typed out by
# their scripts
array:
	tclsh cells/cim_array.tcl cells/cim_array.spice
	tclsh cells/cim_replica.tcl cells/cim_replica.spice
	tclsh benches/array_decks.tcl benches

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

# Outside CI, after 'make accuracy': the predictions against cell_static
# on the schematics of three more sizings, each in its own section
SIZINGS := weak_latch far slow_write

accuracy-sizings:
	mkdir -p build/sizings
	for name in $(SIZINGS); do \
		tclsh sizing/netlist.tcl results/sizings/$$name.sizes.tcl build/sizings/$$name.spice && \
		$(ENGINE) accuracy -sizes results/sizings/$$name.sizes.tcl -schematic build/sizings/$$name.spice \
			-extracted none -name $$name -jobs $(JOBS) -output results/accuracy.md -pending signoff/pending \
			|| exit 1; \
	done

# --------------------------- cell report --------------------------

CROSSINGS := signoff/crossings.toml
CROSSING_CORNERS := tt,ss_low_rc,ff_high_rc,sf,fs,ss_cold,ff_hot

# After 'make signoff': the hold and standby butterflies of its
# cell_static runs at tt, ss and ff, with the largest squares
butterfly:
	tclsh doc/butterfly.tcl -command "$(SIGNOFF) run $(CONFIG)"

# Outside CI: DRV against one sizing knob at a time on the schematic at
# tt, and the DRV that each retention criterion reads (JOBS is 1 or 2)
drv-knobs:
	$(SIGNOFF) extract $(CONFIG) bitcell9t
	mkdir -p build
	tclsh benches/drv_knobs.tcl -jobs $(JOBS) -cell build/extracted/bitcell9t.spice > build/drv_knobs.md
	cat build/drv_knobs.md

# Outside CI: cell_static and the n and p strength of the extracted cell
# at the crossing corners of signoff/crossings.toml, against tt. signoff
# sim exits 1 where a row misses, as write_settle does at sf, fs and
# ss_cold (results/bitcell9t.md). Run it on two cores: taskset -c 0,1 make crossings
crossings:
	$(SIGNOFF) sim $(CROSSINGS) cell_static cell_strength --corner $(CROSSING_CORNERS) \
		--samples 0 -j $(JOBS) --out build/signoff/crossings

# Outside CI: the R and C crossings bounded by the extracted wiring
# removed at ss and doubled at ff, which signoff's corners leave nominal
wiring-bounds:
	$(SIGNOFF) extract $(CONFIG) bitcell9t
	tclsh benches/wiring_bounds.tcl -jobs $(JOBS)

# ---------------------------- converter ---------------------------

# Outside CI: the converter bench at the locked corners, and at the
# crossing corners of signoff/crossings.toml (results/cim_converter.md)
converter-corners:
	$(SIGNOFF) sim $(CONFIG) converter --corner tt,ss,ff --samples 0 -j $(JOBS) --out build/signoff/conv_corners
	$(SIGNOFF) sim $(CROSSINGS) converter --corner sf,fs,ss_low_rc,ff_high_rc,ss_cold,ff_hot \
		--samples 0 -j $(JOBS) --out build/signoff/conv_crossings

# Outside CI: every count from 0 to 16, for the converter's INL and DNL
converter-linearity:
	$(SIGNOFF) sim $(CONFIG) converter --corner tt,ss,ff --samples 0 --at count_stride=1 \
		-j $(JOBS) --out build/signoff/conv_full

# Outside CI: the converter over 40 samples at tt
converter-spread:
	$(SIGNOFF) sim signoff/converter_spread.toml converter --corner tt --samples 40 \
		-j $(JOBS) --out build/signoff/conv_spread

# ------------------------------ array -----------------------------

# Outside CI: the array benches at the locked corners and the crossing
# corners, and the pattern bench over 40 samples at tt (results/cim_array.md)
array-corners:
	$(SIGNOFF) sim $(CONFIG) pattern standby_wake --corner tt,ss,ff --samples 0 -j $(JOBS) \
		--out build/signoff/array_corners
	$(SIGNOFF) sim $(CROSSINGS) pattern standby_wake --corner sf,fs,ss_low_rc,ff_high_rc,ss_cold,ff_hot \
		--samples 0 -j $(JOBS) --out build/signoff/array_crossings

array-spread:
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt --samples 40 -j $(JOBS) --out build/signoff/array_spread

# Outside CI: the pattern bench with its largest step halved, against
# the corner runs of array-corners (results/cim_replica.md)
replica-steps:
	$(SIGNOFF) sim $(CONFIG) pattern --corner tt,ss,ff --samples 0 --at largest_step=0.25u -j $(JOBS) \
		--out build/signoff/replica_steps

# Outside CI: the mismatch draw of the front-end INL at the sigma of the
# row weights of make array-spread (7.74%), without bow and
# with the steps of tests/cases/front_steps_tt.txt (results/cim_replica.md)
inl-draw:
	tclsh benches/inl_draw.tcl 0.0774 2000
	tclsh benches/inl_draw.tcl 0.0774 2000 tests/cases/front_steps_tt.txt

# ----------------------------- column -----------------------------

# Outside CI: the column deck at the locked corners and over 40 samples
# at tt (results/cim_column.md). A run takes about 20 minutes.
column-corners:
	$(SIGNOFF) sim $(COLUMN) linearity --corner tt,ss,ff --samples 0 -j $(JOBS) --out build/signoff/column_corners

column-spread:
	$(SIGNOFF) sim $(COLUMN) linearity --corner tt --samples 40 -j $(JOBS) --out build/signoff/column_spread

# Outside CI: every bench that converts, with gear integration, chgtol
# at 1e-18 C and a tenth of its step, against the runs above
column-reference:
	$(SIGNOFF) sim $(COLUMN) linearity converter counter --corner tt,ss,ff --samples 0 --at reference=1 \
		-j $(JOBS) --out build/signoff/column_reference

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
