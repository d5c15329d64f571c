# liftree build

# The kit is fixed; 'make PDK=nokit' on the command line still overrides it for tests
PDK = ihp-sg13g2
PDK_ROOT ?= /opt/pdk
PYTHON ?= $(or $(PYTHON_EXE),python3)
export PDK PDK_ROOT

CELLS = build/cells

# Sign-off cells of the primitives: generator and parameters
PRIMITIVES = pair_nmos pair_pmos pair_input pair_narrow pair_wide \
	mirror mirror_pmos single_nmos stack_nmos stack_narrow tgate tgate_min \
	ring_ptap ring_nwell guarded_pair_pmos guarded_pair_input \
	cmim_array cmim_binary ladder_segment ladder_folded16
pair_nmos = pair type=nmos
pair_pmos = pair type=pmos
pair_input = pair type=nmos w=4 l=0.2 fingers=4 rows=2
pair_narrow = pair type=pmos w=0.88 fingers=2
pair_wide = pair type=pmos w=30 l=0.3 fingers=12 rows=2 dummies=4 shared_source=0
mirror = mirror
mirror_pmos = mirror type=pmos ratio=3 w=1.2 l=0.5 cascode_w=1.2 cascode_l=0.3
single_nmos = pair form=single body=VSS
stack_nmos = pair form=stack body=VSS
stack_narrow = pair form=stack type=pmos series=3 w=0.3 fingers=1 body=VDD
tgate = pair form=tgate
tgate_min = pair form=tgate w=0.3 fingers=1
ring_ptap = ring_ptap
ring_nwell = ring_nwell
guarded_pair_pmos = guarded_pair type=pmos
guarded_pair_input = guarded_pair type=nmos w=4 l=0.2 fingers=4 rows=2
cmim_array = cmim_array
cmim_binary = cmim_array rows=4 columns=4 groups=1,2,4,8
ladder_segment = ladder_segment
ladder_folded16 = ladder_segment n=16 folded=1

GENERATOR_SOURCES = $(wildcard generators/*.tcl) generators/gencell

# Cells drawn by their own layout scripts, cells/NAME/NAME.tcl
LAYOUTS = comparator trim_tree slice ladder

# Sign-off netlists drawn in xschem
SCHEMATICS = comparator trim_tree slice ladder

# Testbenches drawn in xschem, netlisted into the decks that signoff runs
TESTBENCHES = comparator_timing comparator_settling

.PHONY: all cells schematics testbenches signoff test deps lvs-klayout pair-check mim-check ladder-check ladder-resistance ring-check clean

all: cells

cells: $(PRIMITIVES:%=$(CELLS)/%.gds) $(LAYOUTS:%=$(CELLS)/%.gds) schematics testbenches

schematics: $(SCHEMATICS:%=$(CELLS)/%.spice)

testbenches: $(TESTBENCHES:%=build/benches/%.spice)

build/benches/%.spice: benches/%.sch benches/netlist benches/trim_path.sym cells/comparator/comparator.sym cells/comparator/comparator.sch cells/xschemrc
	benches/netlist $< $@

$(CELLS)/%.gds $(CELLS)/%.mag $(CELLS)/%.spice &: $(GENERATOR_SOURCES) Makefile
	generators/gencell $(firstword $($*)) $* $(wordlist 2,99,$($*))

$(CELLS)/comparator.spice: cells/comparator/comparator.sch cells/comparator/comparator.sym cells/xschemrc cells/netlist
	cells/netlist $< $@

$(CELLS)/trim_tree.spice: cells/trim_tree/trim_tree.sch $(wildcard cells/trim_tree/*.sch cells/trim_tree/*.sym) cells/xschemrc cells/netlist
	cells/netlist $< $@

$(CELLS)/slice.spice: cells/slice/slice.sch cells/slice/slice.sym $(wildcard cells/comparator/*.sch cells/comparator/*.sym cells/trim_tree/*.sch cells/trim_tree/*.sym) cells/xschemrc cells/netlist
	cells/netlist $< $@

$(CELLS)/comparator.gds $(CELLS)/comparator.mag $(CELLS)/comparator.pins $(CELLS)/comparator_layout.spice &: cells/comparator/comparator.tcl cells/layout $(GENERATOR_SOURCES) Makefile
	cells/layout comparator

$(CELLS)/trim_tree.gds $(CELLS)/trim_tree.mag $(CELLS)/trim_tree.pins $(CELLS)/trim_tree_layout.spice &: cells/trim_tree/trim_tree.tcl cells/layout $(GENERATOR_SOURCES) Makefile
	cells/layout trim_tree

$(CELLS)/slice.gds $(CELLS)/slice.mag $(CELLS)/slice_layout.spice &: cells/slice/slice.tcl cells/layout $(CELLS)/comparator.gds $(CELLS)/comparator.pins $(CELLS)/trim_tree.gds $(CELLS)/trim_tree.pins Makefile
	cells/layout slice

$(CELLS)/ladder.spice: cells/ladder/ladder.sch cells/ladder/ladder.sym cells/xschemrc cells/netlist
	cells/netlist $< $@

$(CELLS)/ladder.gds $(CELLS)/ladder.mag $(CELLS)/ladder_layout.spice &: cells/ladder/ladder.tcl cells/layout generators/gds_shapes.py $(GENERATOR_SOURCES) Makefile
	cells/layout ladder

signoff: cells
	signoff run signoff/liftree.toml

deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install -q -r tests/requirements.txt

lvs-klayout: cells
	$(PYTHON) rules/klayout_lvs.py --pending signoff/pending --work build/klayout_lvs $(PRIMITIVES:%=$(CELLS)/%.gds) $(LAYOUTS:%=$(CELLS)/%.gds)

pair-check: cells
	$(PYTHON) rules/pair_check.py $(addprefix $(CELLS)/,$(addsuffix .gds,$(filter pair_% guarded_pair_%,$(PRIMITIVES))))
	$(PYTHON) rules/pair_check.py --ends-only VSS,VDD $(addprefix $(CELLS)/,$(addsuffix .gds,$(filter mirror% single_% stack_% tgate%,$(PRIMITIVES))))

mim-check: cells
	$(PYTHON) rules/mim_check.py $(CELLS)/cmim_binary.gds --groups 1,2,4,8

ladder-check: cells
	$(PYTHON) rules/ladder_check.py $(CELLS)/ladder_folded16.gds

ring-check: cells
	$(PYTHON) rules/ring_check.py $(CELLS)/comparator.gds
	$(PYTHON) rules/ring_check.py $(CELLS)/slice.gds

ladder-resistance: cells
	signoff extract signoff/liftree.toml ladder_folded16
	ngspice -b benches/ladder_resistance.spice

test: deps cells
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory pair-check
	$(MAKE) --no-print-directory mim-check
	$(MAKE) --no-print-directory ladder-check
	$(MAKE) --no-print-directory ring-check
	$(MAKE) --no-print-directory lvs-klayout

clean:
	rm -rf build
