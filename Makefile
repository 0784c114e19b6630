# junctionquad central cells

CELLS := QREF QTERM QENC2 QDEC2 QARRAY QARRAY2 QTAP
ROWCELLS := jq_eclbuf_1 jq_eclor2_1
PYTHON ?= python3
SIGNOFF ?= signoff
KIT := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout
export PDK := ihp-sg13g2

NETLISTS := $(CELLS:%=build/netlist/%.spice)
ROWNETLISTS := $(ROWCELLS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/gds/%.gds)
ROWLAYOUTS := $(ROWCELLS:%=build/gds/%.gds)
LEFS := $(CELLS:%=build/lef/%.lef)
ROWLEFS := $(ROWCELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
# The loop at the device-limit corners drives its bits through the extracted ECL buffer
DRIVERS := build/extracted/jq_eclbuf_1.spice
LAYOUT_LIB := quad/layout.py quad/kitlef.py quad/autolayout.py quad/router.py quad/array.py
ROW_LIB := quad/rowcell.py quad/rowplan.py

.PHONY: all netlists row-netlists row-benches kit-compare layouts row-layouts lefs row-lefs extracted tables check test signoff row-signoff pending update-lef stacks celltables transfer channel group array-dc eyes current-density doc clean
.SECONDEXPANSION:

all: netlists layouts lefs extracted tables

netlists: $(NETLISTS) $(ROWNETLISTS)
row-netlists: $(ROWNETLISTS)
layouts: $(LAYOUTS) $(ROWLAYOUTS)
row-layouts: $(ROWLAYOUTS)
lefs: $(LEFS) $(ROWLEFS)
row-lefs: $(ROWLEFS)
extracted: $(EXTRACTED) $(DRIVERS)

# Netlist with the kit's xschemrc, then expand the parts. xschem quits without a netlist when HOME
# has no .xschem folder, and names a missing symbol only inside the netlist.
PARTS := $(wildcard cells/parts/*.sch cells/parts/*.sym)
build/netlist/%.spice: cells/$$*/$$*.sch $(PARTS) quad/flatnet.py quad/netcompare.py
	@mkdir -p $(@D)/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :[file normalize cells]' -o $(@D)/xschem -N $(@F) $<
	@grep -qi '^\.subckt $*\b' $(@D)/xschem/$(@F) || { echo "xschem wrote no subcircuit $* in $(@D)/xschem/$(@F)"; exit 1; }
	@! grep -q 'IS MISSING' $(@D)/xschem/$(@F) || { grep 'IS MISSING' $(@D)/xschem/$(@F); echo "$< uses a symbol that xschem cannot find"; exit 1; }
	$(PYTHON) -m quad.flatnet $(@D)/xschem/$(@F) $* $@ --keep $(CELLS) --source $<

# The kit's PCell library writes and deletes one fixed file in the temporary folder as it loads
# (bondpad_code_pre.py), so KLayout runs that start together share nothing there: each gets a folder of its own
build/gds/%.gds: cells/$$*/layout.py $(LAYOUT_LIB)
	@mkdir -p $(@D)
	@rm -f $@
	tmp=$$(mktemp -d) && TMPDIR=$$tmp klayout -zz -r $< -rd out=$@; status=$$?; rm -rf "$$tmp"; exit $$status
	@test -s $@ || { echo "$< wrote no $@ (KLayout hides a script's exit status)"; exit 1; }

# The row cells are drawn on the row template
$(ROWLAYOUTS): $(ROW_LIB)

# QREF, QENC2 and QDEC2 are placed and routed from their own netlists
build/gds/QREF.gds: build/netlist/QREF.spice
build/gds/QENC2.gds: build/netlist/QENC2.spice
build/gds/QDEC2.gds: build/netlist/QDEC2.spice

# QARRAY and QARRAY2 are the four cells abutted, so they follow their layouts and netlists
ARRAYED := QREF QTERM QENC2 QDEC2
build/gds/QARRAY.gds build/gds/QARRAY2.gds: $(ARRAYED:%=build/gds/%.gds)
build/netlist/QARRAY.spice build/netlist/QARRAY2.spice: $(foreach cell,$(ARRAYED),cells/$(cell)/$(cell).sym cells/$(cell)/$(cell).sch)

build/lef/%.lef: build/gds/%.gds quad/lefwriter.py
	@mkdir -p $(@D)
	$(PYTHON) -m quad.lefwriter $< $* $@ $(LEF_OPTIONS)

# QTAP stands in the pad ring, so its abstract is a spacer on the kit's pad site
build/lef/QTAP.lef: LEF_OPTIONS := --pad-site sg13g2_ioSite

# The row cells stand on the kit's CoreSite, with their pins in the netlist's order
ROW_LEF := --row-site CoreSite
build/lef/jq_eclbuf_1.lef: LEF_OPTIONS := $(ROW_LEF) --ports "A X VR05 VCC VEE VDD VSS" --inputs A --outputs X
build/lef/jq_eclor2_1.lef: LEF_OPTIONS := $(ROW_LEF) --ports "A B X Y VR05 VCC VEE VDD VSS" --inputs "A B" --outputs "X Y"

$(EXTRACTED) &: $(NETLISTS) $(LAYOUTS) signoff/central.toml
	$(SIGNOFF) extract signoff/central.toml $(CELLS)

$(DRIVERS): build/netlist/jq_eclbuf_1.spice build/gds/jq_eclbuf_1.gds signoff/rowcells.toml
	$(SIGNOFF) extract signoff/rowcells.toml jq_eclbuf_1

# Bench tables at every corner, left in spec/table.md and spec/values.csv
tables: $(NETLISTS) $(LAYOUTS) $(LEFS) $(DRIVERS)
	$(SIGNOFF) run signoff/central.toml --only spec

update-lef: $(LEFS) $(ROWLEFS)
	cp $(LEFS) $(ROWLEFS) lef/

# Headroom of every stack from the last whole sign-off run, for the datasheet
HEADROOM_RUN := build/signoff/central/spec/headroom
stacks:
	@test -d $(HEADROOM_RUN) || { echo "no headroom run in $(HEADROOM_RUN): run make signoff first"; exit 1; }
	$(PYTHON) -m quad.stacks --netlist $(HEADROOM_RUN)/tt/cells.spice --netlist benches/follower.spice \
		--netlist benches/iref_load.spice $(HEADROOM_RUN) > build/stacks.rst
	mv build/stacks.rst doc/stacks.rst

# Cell tables of the datasheet from the last whole sign-off run
celltables:
	@test -d build/signoff/central/spec || { echo "no sign-off run in build/signoff/central: run make signoff first"; exit 1; }
	$(PYTHON) -m quad.celltable build/signoff/central/spec --output build/cells.rst
	mv build/cells.rst doc/cells.rst

# DC transfer of QDEC2 from the last whole sign-off run
transfer:
	@test -f build/signoff/central/spec/dec_dc/tt/sweep.txt || { echo "no dec_dc run in build/signoff/central: run make signoff first"; exit 1; }
	$(PYTHON) -m quad.transfer build/signoff/central/spec/dec_dc/tt/sweep.txt --title "QDEC2 DC transfer, tt" --output doc/dec_transfer_tt.svg

# Every schematic and part as SVG, for reading without xschem
SCHEMATICS := $(wildcard cells/*/*.sch)
doc: $(SCHEMATICS)
	@mkdir -p build/doc $(HOME)/.xschem
	@for schematic in $(SCHEMATICS); do \
		name=$$(basename $$schematic .sch); \
		xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :[file normalize cells]' \
			--svg --plotfile build/doc/$$name.svg $$schematic > /dev/null || exit 1; \
		test -s build/doc/$$name.svg || { echo "xschem wrote no build/doc/$$name.svg"; exit 1; }; \
		echo "wrote build/doc/$$name.svg"; \
	done

# Benches of the ECL row cells, generated
row-benches:
	$(PYTHON) -m quad.rowbench

# The kit's sg13g2_buf_1 and sg13g2_or2_1 under row_tran's conditions, for the datasheet's comparison
kit-compare:
	$(PYTHON) -m quad.kitcompare $(KIT_COMPARE_OPTIONS)

# Board channel of the loop, generated
channel:
	$(PYTHON) -m quad.channel

# Group bench with the rail resistance of the built layouts, generated
group: $(LAYOUTS)
	$(PYTHON) -m quad.group

# DC bench of QARRAY2, generated
array-dc:
	$(PYTHON) -m quad.arraydc

# Eye diagrams of the loop at 2.5 Gbaud from the last whole sign-off run, for the datasheet
LOOP_RUN := build/signoff/central/spec/loop
eyes:
	@for corner in tt ss; do \
		test -f $(LOOP_RUN)/$$corner/target/eye.txt || { echo "no loop run in $(LOOP_RUN)/$$corner: run make signoff first"; exit 1; }; \
		$(PYTHON) -m quad.eye $(LOOP_RUN)/$$corner/target/eye.txt --rate 2.5 --start 2 --skip 8 \
			--title "Receiving pad at 2.5 Gbaud, $$corner" --output doc/eye_$$corner.svg || exit 1; \
	done

test: $(NETLISTS) $(ROWNETLISTS) $(LAYOUTS) $(ROWLAYOUTS) $(LEFS) $(ROWLEFS) $(EXTRACTED)
	$(PYTHON) -m pytest tests -q

signoff: $(NETLISTS) $(LAYOUTS) $(LEFS) $(DRIVERS)
	$(SIGNOFF) run signoff/central.toml

row-signoff: $(ROWNETLISTS) $(ROWLAYOUTS) $(ROWLEFS)
	$(SIGNOFF) run signoff/rowcells.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# Current density at tt; exit 1 is a measured miss, which must stand in signoff/pending, and 2 a check that can't run
DENSITY_REPORT := build/current_density.txt
current-density: $(LAYOUTS) $(EXTRACTED)
	$(PYTHON) -m quad.current_density > $(DENSITY_REPORT) 2>&1; status=$$?; cat $(DENSITY_REPORT); exit $$status

# pytest and the current-density check run beside sign-off, so that no core waits on another.
# Both configurations run whole, the central cells first as the plan orders them, and either failing fails the check.
TEST_LOG := build/pytest.log
check: $(NETLISTS) $(ROWNETLISTS) $(LAYOUTS) $(ROWLAYOUTS) $(LEFS) $(ROWLEFS) $(EXTRACTED) $(DRIVERS)
	@rm -f $(TEST_LOG).status $(DENSITY_REPORT).status; \
	{ $(PYTHON) -m pytest tests -q > $(TEST_LOG) 2>&1; echo $$? > $(TEST_LOG).status; } & \
	{ $(PYTHON) -m quad.current_density > $(DENSITY_REPORT) 2>&1; echo $$? > $(DENSITY_REPORT).status; } & \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	$(MAKE) --no-print-directory row-signoff; rows=$$?; \
	if [ $$rows -ne 0 ]; then echo "sign-off of the row cells failed with exit status $$rows"; status=1; fi; \
	wait; tests=$$(cat $(TEST_LOG).status 2>/dev/null || echo 2); \
	density=$$(cat $(DENSITY_REPORT).status 2>/dev/null || echo 2); \
	echo "pytest:"; cat $(TEST_LOG); \
	grep -v '^density:' $(DENSITY_REPORT); echo "current density: full list in $(DENSITY_REPORT)"; \
	$(MAKE) --no-print-directory pending; \
	if [ $$tests -ne 0 ]; then echo "pytest failed with exit status $$tests"; status=1; fi; \
	if [ $$density -eq 1 ] && grep -q '^junctionquad:check:current_density ' signoff/pending; then \
		echo "current density: over its limits, a miss listed in signoff/pending"; \
	elif [ $$density -ne 0 ]; then \
		echo "current density: the check failed with exit status $$density"; status=1; \
	fi; \
	exit $$status

clean:
	rm -rf build
