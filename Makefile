# violet-match: build, test and sign off the LNA blocks

export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
KIT := $(PDK_ROOT)/$(PDK)
VENV := .venv
PY := $(abspath $(VENV))/bin/python
BLOCKS := ccc_lna

XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
# xschem runs started in one second can fail without an in-memory undo buffer
# and xschem keeps only the last --tcl, so each call gets one
XSCHEM_TCL = set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem; set top_is_subckt
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout KLAYOUT_PYTHONPATH=$(CURDIR) klayout -zz

.PHONY: setup benches $(BLOCKS) size sized views figures crossings guard-check routed rules signoff test clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PY) -m pip install -q -e '.[test]'
	touch $@

# testbenches, which do not depend on the design
BENCHES := op sp noise twotone p1db
benches: setup
	mkdir -p "$(HOME)/.xschem"
	for block in $(BLOCKS); do mkdir -p build/$$block/benches; for bench in $(BENCHES); do \
	  $(XSCHEM) --tcl '$(XSCHEM_TCL) 0' -o build/$$block/benches -N $$bench.spice xschem/tb_$$bench.sch || exit 1; \
	done; done
	! grep -l 'IS MISSING' build/*/benches/*.spice

# every view of a block from its committed design file
$(BLOCKS): %: setup benches
	mkdir -p build/$@/xschem "$(HOME)/.xschem"
	$(PY) -m violet_match.schematic designs/$@.json build/$@/xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL) 1' -o build/$@ -N $@.spice build/$@/xschem/$@.sch
	! grep -l 'IS MISSING' build/$@/$@.spice
	# The kit's PCell library loads its devices through fixed file names in the temporary folder,
	# so layouts built at the same time (signoff builds its faults together) get a folder each.
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -rd design=designs/$@.json -rd out=build/$@/$@.gds -r violet_match/layout/$@.py; \
	  status=$$?; rm -rf "$$tmp"; exit $$status
	# A layout that does not match its schematic leaves no extracted netlist, so signoff's
	# lvs reports the fault and pex the missing netlist, rather than the build stopping here.
	# signoff's pex takes no L or K element, so the extracted netlist has the route inductors
	# shorted, and the routed one keeps them for `make routed`
	rm -f build/$@/$@.extracted.spice build/$@/$@.routed.spice
	$(PY) -m violet_match.extract build/$@/$@.gds build/$@/$@.spice build/$@/$@.extracted.spice \
	  --routed build/$@/$@.routed.spice || echo "$@: no extracted netlist, see the extract: line above"

# design files from the spec files, each from the equations' first design through the schematic
# loop and the layout passes (doc/sizing.rst). `sized` writes them into build/ for signoff's
# [[rebuilt]], each starting from the parasitics and offsets that its committed design file
# records, so that a converged design costs one layout pass; the committed file is the output of
# such a run, and `make size` followed by `make sized` and a copy of build/size/ writes it.
size: benches
	for block in $(BLOCKS); do $(PY) -m violet_match.cli size specs/$$block.toml || exit 1; done

sized: benches
	for block in $(BLOCKS); do \
	  $(PY) -m violet_match.cli size specs/$$block.toml --start designs/$$block.json \
	    --out build/size/$$block.json --runs build/size/$$block || exit 1; \
	done

# copy the generated schematic and symbol into xschem/ for committing
views: $(BLOCKS)
	for block in $(BLOCKS); do cp build/$$block/xschem/$$block.sch build/$$block/xschem/$$block.sym xschem/; done

# figures of every bench at every corner and under mismatch for the datasheet, on the
# schematic, and on the extracted netlist for the benches listed in EXTRACTED; twotone and
# p1db take minutes per corner on the extracted netlist, so their extracted figures are the
# ones `make signoff` prints. signoff sim exits 1 for a missed row, which signoff run judges,
# and 2 for a run that failed. CI leaves this out, since nothing here is judged that
# signoff run does not simulate again.
# The spiral sensitivity that follows (doc/spiral_sensitivity.rst) asks what the design does if the
# spiral model is off, and is no check of the design, so a row it misses is printed without stopping.
EXTRACTED := op sp noise
figures: $(BLOCKS)
	for block in $(BLOCKS); do for bench in $(BENCHES); do for view in schematic extracted; do \
	  if [ $$view = extracted ] && ! echo " $(EXTRACTED) " | grep -q " $$bench "; then continue; fi; \
	  out=build/$$block/$$bench.$$view.txt; \
	  signoff sim signoff/$$block.toml $$bench $$([ $$view = schematic ] && echo --schematic) > $$out; \
	  status=$$?; cat $$out; \
	  if [ $$status -gt 1 ] || ! grep -q "^$$bench tt: " $$out; then echo "figures: $$bench on the $$view failed"; exit 1; fi; \
	done; done; done
	for block in $(BLOCKS); do $(PY) -m violet_match.sensitivity $$block; \
	  status=$$?; if [ $$status -gt 1 ]; then echo "figures: spiral sensitivity of $$block failed"; exit 1; fi; \
	done

# op, sp and noise on the extracted netlist, with 30 mismatch samples, at the crossings of the
# specification's ranges that the locked corners leave out; run once outside CI, and a missed
# row is printed without stopping
crossings: $(BLOCKS)
	for block in $(BLOCKS); do \
	  corners=$$(sed -n 's/^name = "\(.*\)"$$/\1/p' signoff/$$block.crossings.toml | paste -sd,); \
	  out=build/$$block/crossings.txt; \
	  signoff sim signoff/$$block.crossings.toml op sp noise --corner $$corners --samples 30 --out build/$$block/crossings > $$out; \
	  status=$$?; cat $$out; \
	  if [ $$status -gt 1 ]; then echo "crossings: a run of $$block failed"; exit 1; fi; \
	done

# the input pair's guard ring in a built layout
BLOCK ?= ccc_lna
guard-check: setup
	$(PY) rules/guard_check.py build/$(BLOCK)/$(BLOCK).gds

# the sp bench at every corner on the extracted netlist that keeps its route inductors
routed: setup
	$(PY) -m violet_match.benches.routed specs/$(BLOCK).toml build/$(BLOCK)/$(BLOCK).routed.spice

# our own reading of LU.b, of the wide-metal spacing rules and of the NWell ties in a built layout, beside the kit's deck
rules: setup
	status=0; \
	$(PY) rules/latchup.py build/$(BLOCK)/$(BLOCK).gds || status=1; \
	$(PY) rules/wide_space.py build/$(BLOCK)/$(BLOCK).gds || status=1; \
	$(PY) rules/nwell_tie.py build/$(BLOCK)/$(BLOCK).gds || status=1; \
	exit $$status

define signoff_run
	status=0; for block in $(BLOCKS); do signoff run signoff/$$block.toml || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status
endef

signoff: $(BLOCKS)
	$(signoff_run)

# the blocks are built once, and signoff runs on those builds
test: setup $(BLOCKS) sized
	$(PY) -m pytest -q
	for block in $(BLOCKS); do \
	  $(MAKE) guard-check BLOCK=$$block && $(MAKE) rules BLOCK=$$block && $(MAKE) routed BLOCK=$$block || exit 1; \
	done
	$(signoff_run)

clean:
	rm -rf build
