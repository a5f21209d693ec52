# ------------------------------------------------------------------------------
# Makefile  TROPS build, netlists and sign-off
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists layout picture rtl check unit conversion signoff steprecord laptrace framecost crossings recorded clean
all: netlists layout rtl

include rtl/rtl.mk

# ------------------------------------------------------------------------------
# Leaf schematics
# ------------------------------------------------------------------------------
# xschem wants a writable .xschem folder under HOME, and an empty CI home has none.

netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(wildcard xschem/*.sch)
	@mkdir -p build/xschem build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --tcl 'set top_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
	    --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< || { rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses a symbol"; rm -f $@; exit 1; }
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# ------------------------------------------------------------------------------
# Layout of line A
# ------------------------------------------------------------------------------
# Magic runs in an emptied folder, because a generated device cell left there
# by an earlier run would be read in place of the one that the script makes.

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/trops_line_a.gds

# One Magic run draws both lines, and a fresh one extracts each.
build/layout/trops_line_a.gds: layout/trops_line_a.tcl layout/extract.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/trops_line_a.tcl \
	    < /dev/null > trops_line_a.log 2>&1 || { cat trops_line_a.log; exit 1; }
	@grep -q '^line B written$$' build/layout/trops_line_a.log || { cat build/layout/trops_line_a.log; rm -f $@; echo "layout of the lines failed"; exit 1; }
	for line in trops_line_a trops_line_b; do \
	    ( cd build/layout && LINE=$$line magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/extract.tcl \
	        < /dev/null > $$line.extract.log 2>&1 ) || { cat build/layout/$$line.extract.log; rm -f $@; exit 1; }; \
	    grep -q "^$$line extracted$$" build/layout/$$line.extract.log || { cat build/layout/$$line.extract.log; rm -f $@; echo "extraction of $$line failed"; exit 1; }; \
	done

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# Both configurations run even when the first fails, so that CI reports both.

WIDTH ?= 4

# Picture of the drawn line for the README, with KLayout's Python module and
# the kit's layer colours. CI does not run it; the PNG is committed.
picture: layout
	@test -n "$(PYTHON_EXE)" || { echo "make picture needs PYTHON_EXE, a Python with KLayout's module"; exit 1; }
	$(PYTHON_EXE) layout/picture.py build/layout/trops_line_a.gds \
	    $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/trops_line_a.png

unit:
	python3 -m unittest discover -s tests

build/tests/logic_cosim_smoke.log: tests/cases/logic_cosim_smoke.sp $(RTL_VVP)
	@mkdir -p build/tests
	sed 's#\$$ROOT#$(CURDIR)#' $< > build/tests/logic_cosim_smoke.sp
	cd build/tests && ngspice -b logic_cosim_smoke.sp > logic_cosim_smoke.log 2>&1
	@grep -q '^code = 35$$' $@ || { echo "logic smoke test: code 35 expected"; mv $@ $@.failed; exit 1; }

conversion: all
	TROPS_WIDTH_NS=$(WIDTH) signoff sim signoff/trops.toml conversion --corner tt --out build/conversion

signoff: all
	signoff run signoff/trops_line_a.toml; line=$$?; signoff run signoff/trops.toml; core=$$?; \
	    [ $$line -eq 0 ] && [ $$core -eq 0 ]

# ------------------------------------------------------------------------------
# Recorded runs, outside CI (doc/step_record.rst, doc/cpu_budget.rst, doc/crossings.rst)
# ------------------------------------------------------------------------------
# BENCHES picks some benches of the step record, default all of them.

BENCHES ?=

steprecord: all
	python3 benches/steprecord.py $(BENCHES)

laptrace: all
	signoff sim signoff/trops.toml laptrace --corner tt,fast --out build/laptrace/corners
	signoff sim signoff/trops.toml laptrace --corner tt --at temp=100 --out build/laptrace/hot

framecost: all
	signoff sim signoff/trops.toml framecost --corner tt --out build/framecost

CROSSINGS := slow_cold,fast_hot_low,slow_passives_low,fast_passives_high,sf_hot,fs_hot

crossings: all
	signoff sim benches/crossings.toml lsb loop flop_reset ref_startup --corner $(CROSSINGS) --out build/crossings -j 3

# The own rows of benches/recorded.toml, at every corner unless CORNERS names some.
CORNERS ?= tt,slow,fast,skew_fast,skew_slow

recorded: all
	signoff sim benches/recorded.toml boundary overrange --corner $(CORNERS) --out build/recorded -j 3

check: all unit build/tests/logic_cosim_smoke.log
	signoff run signoff/trops_line_a.toml; line=$$?; signoff run signoff/trops.toml; core=$$?; \
	    [ $$line -eq 0 ] && [ $$core -eq 0 ]

clean:
	rm -rf build
