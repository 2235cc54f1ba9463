VENV ?= .venv
PYTHON := $(VENV)/bin/python
SOURCES := $(shell find eisbufferlib -name '*.py')
CONFIGS := signoff/primitives.toml signoff/ssf.toml signoff/delay_line.toml signoff/sizes.toml

BUILD ?= build
SSF_SIZES ?= eisbufferlib/sizing/ssf_sizes.toml
SCHEMATIC_BUILD ?= $(BUILD)/xschem
SSF_NETLIST ?= $(BUILD)/schematic/eis_ssf.spice
TB_NETLIST ?= $(BUILD)/schematic/tb_eis_ssf.spice
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SSF_MODEL ?= $(BUILD)/models/ssf.osdi
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
SSF_LEF ?= $(BUILD)/lef/eis_ssf.lef
DL_SIZES ?= eisbufferlib/sizing/delay_line_sizes.toml
DL_NETLIST ?= $(BUILD)/schematic/eis_delay_line.spice

all: $(BUILD)/cells.stamp $(BUILD)/sizes.stamp $(SSF_NETLIST) $(TB_NETLIST) $(SSF_LEF) $(SSF_MODEL) \
	$(DL_NETLIST)

# Every GDS and subcircuit comes from one run, so a changed generator rebuilds them all.
# SSF_SIZES reaches the follower's cells, the block, its schematic and, through the copy
# written beside the block's subcircuit, the loop probe. DL_SIZES reaches the delay line's
# and its stage's layouts and the flat subcircuits they are held to.
$(BUILD)/cells.stamp: $(SOURCES) $(SSF_SIZES) $(DL_SIZES) $(VENV)/.installed
	rm -f $@ $(SSF_NETLIST)
	$(PYTHON) -m eisbufferlib --gds $(BUILD)/gds --spice $(BUILD)/spice --sizes $(SSF_SIZES) --line-sizes $(DL_SIZES)
	touch $@

# Every primitive at its smallest size and at a large one, signed off in signoff/sizes.toml.
# The pnp has one more size only, because the kit models just two emitters.
SIZE_CELLS := eis_array_small eis_array_large eis_mirror_small eis_mirror_large eis_diffpair_small \
	eis_diffpair_large eis_matched_pair_small eis_matched_pair_large eis_rings_small eis_rings_large \
	eis_mim_small eis_mim_large eis_resistor_small eis_resistor_large eis_pnp_large
SIZE_OUTPUTS := --gds $(BUILD)/gds --spice $(BUILD)/spice

$(BUILD)/sizes.stamp: $(SOURCES) $(VENV)/.installed
	rm -f $@
	$(PYTHON) -m eisbufferlib array eis_array_small $(SIZE_OUTPUTS) --kind nfet_01v8 --w 0.42 --l 0.15 --fingers 1 --units 1 --dummies 0
	$(PYTHON) -m eisbufferlib array eis_array_large $(SIZE_OUTPUTS) --kind pfet_01v8_lvt --w 10 --l 4 --fingers 4 --units 4 --dummies 1
	$(PYTHON) -m eisbufferlib mirror eis_mirror_small $(SIZE_OUTPUTS) --kind pfet_01v8 --w 0.42 --l 0.15 --ratios 1,1 --fingers 2 --units 1 --dummies 1
	$(PYTHON) -m eisbufferlib mirror eis_mirror_large $(SIZE_OUTPUTS) --kind nfet_01v8 --w 5 --l 4 --ratios 1,4,8 --fingers 2 --units 1 --dummies 1
	$(PYTHON) -m eisbufferlib diffpair eis_diffpair_small $(SIZE_OUTPUTS) --kind nfet_01v8 --w 0.42 --l 0.15 --units 2 --fingers 2 --dummies 1
	$(PYTHON) -m eisbufferlib diffpair eis_diffpair_large $(SIZE_OUTPUTS) --kind pfet_01v8 --w 5 --l 2 --units 4 --fingers 4 --dummies 2
	$(PYTHON) -m eisbufferlib matched-pair eis_matched_pair_small $(SIZE_OUTPUTS) --kind pfet_01v8 --w 0.42 --l 0.15 --units 1 --fingers 2 --dummies 1
	$(PYTHON) -m eisbufferlib matched-pair eis_matched_pair_large $(SIZE_OUTPUTS) --kind nfet_01v8 --w 5 --l 2 --units 4 --fingers 2 --dummies 2
	$(PYTHON) -m eisbufferlib rings eis_rings_small $(SIZE_OUTPUTS) --width 1.63 --height 2.85 --gap 0.31 --device pfet_01v8,0.42,0.15,1
	$(PYTHON) -m eisbufferlib rings eis_rings_large $(SIZE_OUTPUTS) --width 40 --height 20 --gap 2 --device pfet_01v8_lvt,5,1,8
	$(PYTHON) -m eisbufferlib mim eis_mim_small $(SIZE_OUTPUTS) --w 2 --l 2 --rows 1 --columns 1
	$(PYTHON) -m eisbufferlib mim eis_mim_large $(SIZE_OUTPUTS) --w 30 --l 30 --rows 4 --columns 4 --dummy-ring
	$(PYTHON) -m eisbufferlib resistor eis_resistor_small $(SIZE_OUTPUTS) --w 0.35 --l 0.51 --segments 1
	$(PYTHON) -m eisbufferlib resistor eis_resistor_large $(SIZE_OUTPUTS) --w 5.73 --l 10 --segments 6
	$(PYTHON) -m eisbufferlib pnp eis_pnp_large $(SIZE_OUTPUTS) --emitter 3.4
	touch $@

# The package runs from the checkout, so only its requirements are installed.
$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet $$($(PYTHON) tools/requirements.py)
	touch $@

# The schematic is drawn again from the size table, so a patched table reaches the netlist
# while the committed xschem/eis_ssf.sch stays as it is. xschem takes the port order from the
# symbol beside the schematic, and exits 0 with a missing symbol, which only the netlist shows.
$(SSF_NETLIST): xschem/make_eis_ssf.py xschem/eis_ssf.sym $(SSF_SIZES) | $(VENV)/.installed
	@test -f "$(XSCHEMRC)" || { echo "xschemrc not found: $(XSCHEMRC) (is PDK_ROOT set?)"; exit 1; }
	mkdir -p "$$HOME/.xschem" $(SCHEMATIC_BUILD) $(dir $@)
	rm -f $@ $(SCHEMATIC_BUILD)/eis_ssf.spice
	$(PYTHON) xschem/make_eis_ssf.py $(SSF_SIZES) --out $(SCHEMATIC_BUILD)/eis_ssf.sch
	cp xschem/eis_ssf.sym $(SCHEMATIC_BUILD)/eis_ssf.sym
	xschem -n -s -q -x --rcfile "$(XSCHEMRC)" --tcl 'set top_is_subckt 1' \
		-o $(SCHEMATIC_BUILD) -N eis_ssf.spice $(SCHEMATIC_BUILD)/eis_ssf.sch
	@test -s $(SCHEMATIC_BUILD)/eis_ssf.spice || { echo "xschem wrote no netlist"; exit 1; }
	@! grep -n 'IS MISSING' $(SCHEMATIC_BUILD)/eis_ssf.spice || { echo "xschem did not find these symbols"; exit 1; }
	@grep -qxF '.subckt eis_ssf vdd vss in out ibias' $(SCHEMATIC_BUILD)/eis_ssf.spice || { echo "netlist has no .subckt eis_ssf vdd vss in out ibias line"; exit 1; }
	@grep -qxF '.ends' $(SCHEMATIC_BUILD)/eis_ssf.spice || { echo "netlist has no .ends line"; exit 1; }
	mv $(SCHEMATIC_BUILD)/eis_ssf.spice $@

# The testbench descends into the follower's schematic drawn above. xschem finds a symbol of
# our own only in the folder it runs in, so it runs there, beside that schematic and its symbol.
$(TB_NETLIST): xschem/tb_eis_ssf.sch $(SSF_NETLIST)
	mkdir -p "$$HOME/.xschem" $(SCHEMATIC_BUILD) $(dir $@)
	rm -f $@ $(SCHEMATIC_BUILD)/tb_eis_ssf.spice
	cp xschem/tb_eis_ssf.sch $(SCHEMATIC_BUILD)/tb_eis_ssf.sch
	cd $(SCHEMATIC_BUILD) && xschem -n -s -q -x --rcfile "$(abspath $(XSCHEMRC))" -o . -N tb_eis_ssf.spice tb_eis_ssf.sch
	@test -s $(SCHEMATIC_BUILD)/tb_eis_ssf.spice || { echo "xschem wrote no testbench netlist"; exit 1; }
	@! grep -n 'IS MISSING' $(SCHEMATIC_BUILD)/tb_eis_ssf.spice || { echo "xschem did not find these symbols"; exit 1; }
	@grep -qxF '.subckt eis_ssf vdd vss in out ibias' $(SCHEMATIC_BUILD)/tb_eis_ssf.spice || { echo "testbench netlist has no .subckt eis_ssf vdd vss in out ibias line"; exit 1; }
	@grep -qxF '.end' $(SCHEMATIC_BUILD)/tb_eis_ssf.spice || { echo "testbench netlist has no .end line"; exit 1; }
	mv $(SCHEMATIC_BUILD)/tb_eis_ssf.spice $@

# The delay line's two schematics and symbols are all drawn again from its size table. xschem
# runs beside them because it finds the stage's symbol only in the folder it runs in.
DL_GENERATOR := xschem/make_eis_delay_line.py xschem/make_eis_ssf.py eisbufferlib/blocks/delay_line.py \
	eisbufferlib/sizing/ssf.py eisbufferlib/tech.py

$(DL_NETLIST): $(DL_GENERATOR) $(DL_SIZES) | $(VENV)/.installed
	@test -f "$(XSCHEMRC)" || { echo "xschemrc not found: $(XSCHEMRC) (is PDK_ROOT set?)"; exit 1; }
	mkdir -p "$$HOME/.xschem" $(SCHEMATIC_BUILD) $(dir $@)
	rm -f $@ $(SCHEMATIC_BUILD)/eis_delay_line.spice
	$(PYTHON) xschem/make_eis_delay_line.py $(DL_SIZES) --out $(SCHEMATIC_BUILD)
	cd $(SCHEMATIC_BUILD) && xschem -n -s -q -x --rcfile "$(abspath $(XSCHEMRC))" --tcl 'set top_is_subckt 1' \
		-o . -N eis_delay_line.spice eis_delay_line.sch
	@test -s $(SCHEMATIC_BUILD)/eis_delay_line.spice || { echo "xschem wrote no netlist"; exit 1; }
	@! grep -n 'IS MISSING' $(SCHEMATIC_BUILD)/eis_delay_line.spice || { echo "xschem did not find these symbols"; exit 1; }
	@grep -qxF '.subckt eis_delay_line vdd vss in vctrl t1 t2 t3 t4 t5 t6 t7 t8' $(SCHEMATIC_BUILD)/eis_delay_line.spice \
		|| { echo "netlist has no .subckt eis_delay_line vdd vss in vctrl t1 t2 t3 t4 t5 t6 t7 t8 line"; exit 1; }
	@grep -qxF '.subckt eis_dl_stage a y vctrl vbp vdd vss' $(SCHEMATIC_BUILD)/eis_delay_line.spice \
		|| { echo "netlist has no .subckt eis_dl_stage a y vctrl vbp vdd vss line"; exit 1; }
	@test "$$(grep -cxF '.ends' $(SCHEMATIC_BUILD)/eis_delay_line.spice)" = 2 || { echo "netlist does not end both subcircuits"; exit 1; }
	mv $(SCHEMATIC_BUILD)/eis_delay_line.spice $@

schematic: $(SSF_NETLIST) $(TB_NETLIST) $(DL_NETLIST)

# Magic's own box of a GDS it reads takes in the pwell it draws around p-taps, so the box that
# KLayout reads is handed to the script. Magic reads /dev/null so that an error in the script
# ends it rather than leaving it at its prompt.
GDS_BOX := import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); \
	box = layout.top_cell().dbbox(); print(*(round(value, 6) for value in (box.left, box.bottom, box.right, box.top)))

$(SSF_LEF): tools/lef.tcl $(BUILD)/cells.stamp
	@test -f "$(MAGICRC)" || { echo "magicrc not found: $(MAGICRC) (is PDK_ROOT set?)"; exit 1; }
	mkdir -p $(dir $@)
	rm -f $@
	LEF_GDS=$(BUILD)/gds/eis_ssf.gds LEF_OUT=$@ LEF_BBOX="$$($(PYTHON) -c '$(GDS_BOX)' $(BUILD)/gds/eis_ssf.gds)" \
		magic -dnull -noconsole -rcfile "$(MAGICRC)" tools/lef.tcl < /dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

lef: $(SSF_LEF)

# The follower's Verilog-A model, which ngspice loads with pre_osdi
$(SSF_MODEL): models/ssf.va
	mkdir -p $(dir $@)
	rm -f $@
	openvaf models/ssf.va -o $@

model: $(SSF_MODEL)

test: $(VENV)/.installed $(BUILD)/cells.stamp $(SSF_NETLIST) $(TB_NETLIST) $(SSF_MODEL)
	$(PYTHON) -m pytest -q

# Every planned guard ring of every built cell, read back from its GDS
check-rings: $(BUILD)/cells.stamp $(BUILD)/sizes.stamp
	$(PYTHON) -m eisbufferlib.checks.rings --gds $(BUILD)/gds
	$(PYTHON) -m eisbufferlib.checks.rings --gds $(BUILD)/gds $(SIZE_CELLS)

signoff: all
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)


# Operating points of the follower's and the delay line's kit devices, committed with their generator
gm-table: $(VENV)/.installed
	$(PYTHON) -m eisbufferlib.sizing.gm_table --work build/gm_table \
		--line-sizes eisbufferlib/sizing/delay_line_sizes.toml --line-config signoff/delay_line.toml

# Device-level runs for the second review, outside CI
review:
	bash benches/review/run.sh build/review

.PHONY: all schematic lef model test check-rings gm-table signoff review clean
