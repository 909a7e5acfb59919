# sicmatch: matched layout primitives for SKY130, and the blocks built from them.
#   make lib             draws every parameter point of lib/points.tcl into build/lib/
#   make benches         netlists the xschem testbenches into build/benches/
#   make examples        netlists the example parent cells' schematics into build/examples/
#   make block B=NAME    draws the block's primitives (blocks/NAME/points.tcl) and, where the
#                        block has one, its layout (blocks/NAME/layout.tcl) into build/NAME/,
#                        netlists every schematic of blocks/NAME/ there, checks build/NAME/NAME.spice,
#                        writes the netlist of each layout variant of blocks/NAME/variants.txt
#   make check-centroid  the centroid check on the matched cells of build/lib/
#   make check-rings     the ring and shield rule script on the sic::guardring cells
#   make signoff         signoff run signoff/sicmatch.toml
#   make check-hand      two sign-off figures against a hand calculation (after signoff)
#   make pictures        doc/pictures/CELL.png of every cell of tools/points.py (KLayout)
#   make area-table      doc/area.md: the area of every cell, from the last sign-off run
#   make gradient        the gradient study of the trim DAC (tools/gradient.py): the model on
#                        both extracted layouts, its rule, the second simulation in ngspice;
#                        build/gradient/gradient.md and gradient_dnl.svg
#   make gradient-doc    doc/gradient.md and doc/gradient_dnl.svg from that run
#   make test            the test command: unit tests, lib, own checks, sign-off of sicmatch,
#                        the blocks irs_amp and trimdac and their sign-offs, the gradient
#                        study, pending list, then the three sign-offs' verdict lines, last

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    := magic -dnull -noconsole -rcfile $(MAGICRC)
PYTHON   ?= python3
LIBSRC   := $(wildcard lib/*.tcl) tools/make_lib.tcl $(wildcard examples/*/layout.tcl)
BENCHES  := $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/tb_*.sch))
EXAMPLES := $(patsubst %.sch,build/examples/%.spice,$(notdir $(wildcard examples/*/*.sch)))
SYMVIEWS := $(wildcard symbols/*.sym symbols/*.spice)
# What the irs_amp benches place: the block's symbol and schematics, its primitives'
# committed views.
IRSVIEWS := $(wildcard blocks/irs_amp/*.sym blocks/irs_amp/*.sch blocks/irs_amp/symbols/*)
# What the trimdac benches place: the block's symbol and schematic, its unit array's
# committed views, and its sizes (the dnl bench's ibias).
DACVIEWS := $(wildcard blocks/trimdac/*.sym blocks/trimdac/*.sch blocks/trimdac/sizes.tcl \
    blocks/trimdac/symbols/*)

.PHONY: lib benches examples block check-centroid check-rings check-hand pictures area-table gradient gradient-doc signoff test test-tcl test-py pending clean

lib: build/lib/.stamp

build/lib/.stamp: $(LIBSRC)
	rm -rf build/lib && mkdir -p build/lib
	SIC_OUTDIR=build/lib $(MAGIC) tools/make_lib.tcl > build/lib/make_lib.log 2>&1 \
	  || { cat build/lib/make_lib.log; exit 1; }
	tail -n 1 build/lib/make_lib.log
	touch $@

benches: $(BENCHES)

# tools/netlist.sh runs xschem and fails on a placed symbol whose subcircuit it cannot find.
build/benches/%.spice: benches/%.sch benches/xschemrc tools/netlist.sh $(SYMVIEWS) $(IRSVIEWS) $(DACVIEWS)
	tools/netlist.sh benches/xschemrc build/benches $<

examples: $(EXAMPLES)

# The top level of an example is a .subckt (examples/xschemrc), the schematic of its LVS.
.SECONDEXPANSION:
build/examples/%.spice: examples/$$*/$$*.sch examples/xschemrc tools/netlist.sh $(SYMVIEWS)
	tools/netlist.sh examples/xschemrc build/examples $<

# make block B=NAME: the block's primitives drawn in Magic by blocks/NAME/points.tcl, then
# its layout by blocks/NAME/layout.tcl where the folder holds one (tools/make_block.tcl),
# every schematic of blocks/NAME/ netlisted with blocks/NAME/xschemrc (tools/netlist.sh),
# then the block's netlist checked: no '?', and inside .subckt NAME only its own
# subcircuits and the kit's devices (tools/block_netlist.py). A layout variant
# listed in blocks/NAME/variants.txt (VARIANT OLD=NEW a line) gets its schematic netlist
# build/NAME/VARIANT.spice: the block's with the placed cell OLD exchanged for NEW
# (tools/variant_netlist.py).
block:
	@test -n "$(B)" || { echo "make block: name the block, e.g. make block B=irs_amp" >&2; exit 2; }
	@test -f blocks/$(B)/points.tcl || { echo "make block: no blocks/$(B)/points.tcl" >&2; exit 2; }
	@$(MAKE) --no-print-directory build/$(B)/.block

build/%/.block: $$(wildcard blocks/$$*/*.tcl blocks/$$*/*.sch blocks/$$*/*.sym blocks/$$*/xschemrc blocks/$$*/variants.txt \
    blocks/$$*/symbols/*) $(wildcard lib/*.tcl) tools/make_block.tcl tools/netlist.sh tools/block_netlist.py \
    tools/variant_netlist.py
	rm -rf build/$* && mkdir -p build/$*
	SIC_OUTDIR=build/$* SIC_POINTS=blocks/$*/points.tcl $(MAGIC) tools/make_block.tcl \
	  > build/$*/make_block.log 2>&1 || { cat build/$*/make_block.log; exit 1; }
	tail -n 1 build/$*/make_block.log
	for s in blocks/$*/*.sch; do tools/netlist.sh blocks/$*/xschemrc build/$* $$s || exit 1; done
	$(PYTHON) tools/block_netlist.py build/$*/$*.spice --top $*
	if [ -f blocks/$*/variants.txt ]; then \
	  awk '!/^#/ && NF' blocks/$*/variants.txt | while read -r name swap; do \
	    $(PYTHON) tools/variant_netlist.py build/$*/$*.spice --top $* --name $$name \
	      --swap $$swap --cell build/$*/$${swap#*=}.spice -o build/$*/$$name.spice || exit 1; \
	  done; fi
	touch $@

# The matched cells and the nets that name their sides: tools/centroid_cells.txt.
CENTROID_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' tools/centroid_cells.txt)

check-centroid: lib
	mkdir -p build/ext
	$(MAGIC) tools/extract.tcl -libdir build/lib -extdir build/ext $(CENTROID_CELLS) \
	  < /dev/null > build/ext/extract.log 2>&1 || { cat build/ext/extract.log; exit 1; }
	grep '^extract:' build/ext/extract.log
	set -f; status=0; while read -r cell sides; do \
	  case "$$cell" in ''|'#'*) continue ;; esac; \
	  args=; for s in $$sides; do args="$$args --side $$s"; done; \
	  $(PYTHON) tools/centroid.py build/ext/$$cell.ext $$args || status=1; \
	done < tools/centroid_cells.txt; exit $$status

# The cells of sic::guardring with their kind and shield: tools/rings_cells.txt.
RINGS_CELLS := $(shell awk '!/^\#/ && NF {print $$1}' tools/rings_cells.txt)

check-rings: lib
	mkdir -p build/rings
	$(MAGIC) tools/gds.tcl -libdir build/lib -gdsdir build/rings $(RINGS_CELLS) \
	  < /dev/null > build/rings/gds.log 2>&1 || { cat build/rings/gds.log; exit 1; }
	grep '^gds:' build/rings/gds.log
	$(PYTHON) tools/rings.py --table tools/rings_cells.txt --gdsdir build/rings

# Two sign-off figures at tt against a hand calculation from the kit's values
# (doc/hand_rc.md); reads the last sign-off run.
check-hand:
	$(PYTHON) tools/hand_rc.py build/signoff/sicmatch/spec/values.csv

# The GDS of every cell of tools/points.py (the parameter points of lib/points.tcl, then
# the example parent cells), for the pictures and the area table; the cell names in
# build/pictures/cells.txt.
build/pictures/.stamp: build/lib/.stamp tools/points.py tools/gds.tcl tools/magic_batch.tcl
	rm -rf build/pictures && mkdir -p build/pictures
	$(PYTHON) tools/points.py --libdir build/lib --names > build/pictures/cells.txt
	$(MAGIC) tools/gds.tcl -libdir build/lib -gdsdir build/pictures $$(cat build/pictures/cells.txt) \
	  < /dev/null > build/pictures/gds.log 2>&1 || { cat build/pictures/gds.log; exit 1; }
	grep '^gds:' build/pictures/gds.log | tail -n 1
	touch $@

# doc/pictures/CELL.png and doc/pictures/README.md, rendered by KLayout from the GDS.
pictures: build/pictures/.stamp
	rm -f doc/pictures/*.png
	$(PYTHON) tools/render_cells.py --gdsdir build/pictures --outdir doc/pictures \
	  $$(cat build/pictures/cells.txt)

# doc/area.md from the last sign-off run (make signoff or make test writes its report).
area-table: build/pictures/.stamp
	$(PYTHON) tools/area_table.py --report build/signoff/sicmatch/report.json \
	  --config signoff/sicmatch.toml --gdsdir build/pictures --libdir build/lib --out doc/area.md

# The gradient study (architecture, section 4; tools/gradient.py says how): both trimdac
# layouts flattened and extracted by Magic (tools/extract_flat.tcl), the units' gm/Id from
# bench unit at every corner, the model and its rule, then benches gradient_cc and
# gradient_sbs (ngspice on each extracted netlist with the model's per-unit delvto, at tt)
# compared with the model, and the run's page and plot in build/gradient/.
GRADIENT_RUNS := build/signoff/trimdac.sim
gradient: benches
	$(MAKE) --no-print-directory block B=trimdac
	rm -rf build/gradient && mkdir -p build/gradient
	$(MAGIC) tools/extract_flat.tcl -libdir build/trimdac -extdir build/gradient trimdac trimdac_sbs \
	  < /dev/null > build/gradient/extract.log 2>&1 || { cat build/gradient/extract.log; exit 1; }
	grep '^extract_flat:' build/gradient/extract.log
	signoff sim signoff/trimdac.toml unit > build/gradient/unit.txt 2>&1 \
	  || { cat build/gradient/unit.txt; exit 1; }
	grep '^unit ' build/gradient/unit.txt
	$(PYTHON) tools/gradient.py model --cc build/gradient/trimdac_flat.ext \
	  --sbs build/gradient/trimdac_sbs_flat.ext --unit-runs $(GRADIENT_RUNS).unit/spec/unit \
	  --limits signoff/trimdac.limits.toml --out build/gradient > build/gradient/model.txt \
	  || { cat build/gradient/model.txt; exit 1; }
	grep -e ' 1 mV/100um .*, tt_cold ' -e 'bowl 1 mV .*, tt_cold ' -e '^gradient: [0-9]* compared' build/gradient/model.txt
	for p in cc sbs; do \
	  signoff sim signoff/trimdac.toml gradient_$$p --corner tt > build/gradient/sim_$$p.txt 2>&1 \
	    || { cat build/gradient/sim_$$p.txt; exit 1; }; \
	  $(PYTHON) tools/gradient.py compare --model build/gradient/model.json --placement $$p \
	    --run $(GRADIENT_RUNS).gradient_$$p/spec/gradient_$$p/tt --out build/gradient/compare_$$p.json \
	    || exit 1; \
	done
	$(PYTHON) tools/gradient.py report --model build/gradient/model.json \
	  --compare build/gradient/compare_cc.json build/gradient/compare_sbs.json \
	  --md build/gradient/gradient.md --svg build/gradient/gradient_dnl.svg

# doc/gradient.md and doc/gradient_dnl.svg, from a run of the study.
gradient-doc: gradient
	$(PYTHON) tools/gradient.py report --model build/gradient/model.json \
	  --compare build/gradient/compare_cc.json build/gradient/compare_sbs.json \
	  --md doc/gradient.md --svg doc/gradient_dnl.svg

test-tcl:
	tclsh tests/tcl/all.tcl

test-py:
	$(PYTHON) -m pytest -q tests/py

signoff: lib benches examples
	signoff run signoff/sicmatch.toml

pending:
	@echo "signoff/pending: what is open"
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

# The sign-offs' output goes to build/signoff.txt (sicmatch), build/signoff_irs_amp.txt and
# build/signoff_trimdac.txt as well; their verdict lines are printed again as the last
# lines of `make test`. irs_amp and trimdac are signed off on their schematic netlists,
# build/irs_amp/irs_amp.spice and build/trimdac/trimdac.spice, which `make block B=...`
# writes: a block's sign-off cannot run before that target succeeds.
test: test-tcl test-py lib benches examples check-centroid check-rings
	signoff run signoff/sicmatch.toml > build/signoff.txt 2>&1; rc=$$?; \
	  cat build/signoff.txt; exit $$rc
	$(MAKE) --no-print-directory check-hand
	$(MAKE) --no-print-directory block B=irs_amp
	signoff run signoff/irs_amp.toml > build/signoff_irs_amp.txt 2>&1; rc=$$?; \
	  cat build/signoff_irs_amp.txt; exit $$rc
	$(MAKE) --no-print-directory block B=trimdac
	signoff run signoff/trimdac.toml > build/signoff_trimdac.txt 2>&1; rc=$$?; \
	  cat build/signoff_trimdac.txt; exit $$rc
	$(MAKE) --no-print-directory gradient
	$(MAKE) --no-print-directory pending
	@echo "verdict of signoff run signoff/sicmatch.toml (build/signoff.txt):"
	@tail -n 1 build/signoff.txt
	@echo "verdict of signoff run signoff/irs_amp.toml (build/signoff_irs_amp.txt):"
	@tail -n 1 build/signoff_irs_amp.txt
	@echo "verdict of signoff run signoff/trimdac.toml (build/signoff_trimdac.txt):"
	@tail -n 1 build/signoff_trimdac.txt

clean:
	rm -rf build
