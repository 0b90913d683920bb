PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
IVERILOG ?= iverilog
VVP ?= vvp
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
KIT_DRC ?= $(KLAYOUT_PATH)/tech/drc
# The kit's PCell library writes each device module to a fixed name in the
# temp folder and deletes it after import, so KLayout runs side by side (the
# faults check builds its copies at once) race on it. Every run gets a temp
# folder of its own inside this copy's build folder.
KLAYOUT_RUN = mkdir -p $(CURDIR)/build/tmp/$@ && TMPDIR=$(CURDIR)/build/tmp/$@ KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT)
CONFIG := signoff/okepor.toml
BENCHES := trip drift held release hyst idd function startup bod_hyst bod_ripple bod_response
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff pending layout layout-png layout-doc lef antenna density sv lu wide matching coupling char resistors devices divider divider-loads bdiv schmitt steps crossings budget size characterise datasheet clean

# every bench once at the typical corner
all:
	@mkdir -p build/typical
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner typical --samples 0 > build/typical/$$bench.log 2>&1 \
	    || { echo "$$bench: signoff sim failed, see build/typical/$$bench.log"; exit 1; }; \
	done
	@$(PYTHON) design/typical_table.py $(BENCHES)

test: pytest signoff lu wide matching sv pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff: layout layout-png lef
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# the drawn core, one cell from the kit's PCells
layout:
	@mkdir -p build/gds
	$(KLAYOUT_RUN) -zz -r layout/okepor_layout.py

# picture of the drawn core, which signoff compares with the committed one
layout-png: layout
	$(KLAYOUT_RUN) -zz -r layout/okepor_png.py

layout-doc: layout-png
	cp build/png/okepor_layout.png doc/okepor_layout.png

# LEF abstract of the drawn core, which signoff compares with lef/okepor.lef
lef: layout
	$(PYTHON) layout/okepor_lef.py build/gds/okepor.gds okepor build/lef/okepor.lef

# the kit's antenna deck on the drawn core, one thread
antenna: layout
	rm -rf build/antenna
	$(PYTHON) $(KIT_DRC)/run_drc.py --path=build/gds/okepor.gds --topcell=okepor \
	  --antenna_only --mp=1 --density_thr=1 --run_dir=build/antenna

# the kit's density deck on the drawn core, one thread; its rules bind the
# filled chip, so the core alone misses every minimum
density: layout
	rm -rf build/density
	$(PYTHON) $(KIT_DRC)/run_drc.py --path=build/gds/okepor.gds --topcell=okepor \
	  --density_only --mp=1 --density_thr=1 --run_dir=build/density

# behavioural model against its self-checking testbench in Icarus
sv:
	@mkdir -p build/sv
	$(IVERILOG) -g2012 -Wall -o build/sv/okepor_tb.vvp -s okepor_tb model/okepor.sv model/okepor_tb.sv
	@$(VVP) -n build/sv/okepor_tb.vvp > build/sv/okepor_tb.log; status=$$?; \
	  cat build/sv/okepor_tb.log; \
	  [ $$status -eq 0 ] && grep -q "^okepor_tb: PASS" build/sv/okepor_tb.log

# LU.b at every point of the drawn core
lu: layout
	$(PYTHON) layout/lu_check.py build/gds/okepor.gds okepor

# wide-line spacing on Metal1 to Metal5 and TopMetal2 of the drawn core
wide: layout
	$(PYTHON) layout/wide_spacing.py build/gds/okepor.gds okepor

# input pair's common centroid, dummies and rotation, and the gate dividers' centroids
matching: layout
	$(PYTHON) layout/matching_check.py build/gds/okepor.gds okepor

# wiring capacitance from the switching nets into the high-impedance taps of the extracted core
TAPS := vp,vn,vb,xndiv_g1,xpdiv_g2,xbdiv_g3,xndiv_rh,xbdiv_rb
SWINGING := rst,bod,out,bout,reset_n,por,bod_n,xschmitt_pm,xschmitt_nm,xbschmitt_pm,xbschmitt_nm,xbodbuf_pm
coupling: layout
	$(SIGNOFF) extract signoff/okepor_layout.toml okepor
	$(PYTHON) design/coupling.py build/extracted/okepor.spice --taps $(TAPS) --swinging $(SWINGING)

# characterisation runs, recorded in doc/design_notes.rst
char: resistors devices divider divider-loads bdiv schmitt

resistors:
	$(PYTHON) design/resistors.py

devices:
	$(PYTHON) design/devices.py

divider:
	$(PYTHON) design/divider.py sweep

divider-loads:
	$(PYTHON) design/divider.py loads

bdiv:
	$(PYTHON) design/bdiv.py sweep --crossed

schmitt:
	$(PYTHON) design/schmitt.py

# regeneration time of the Schmitt trigger on the extracted core, and the step it allows
steps: layout
	$(SIGNOFF) extract signoff/okepor_layout.toml okepor
	$(PYTHON) design/steps.py

# each block's shortest bench at the crossings of the corners, once, outside CI
crossings:
	$(PYTHON) design/crossings.py

# trip shift at the crossings of the corners, term by term
budget:
	$(PYTHON) design/budget.py

size:
	$(PYTHON) design/size.py

# datasheet figures on the extracted core, outside CI; each bench's log lands
# in build/characterise, and the figures go into the design notes
CHARACTERISE_JOBS ?= 3
SIM = $(SIGNOFF) sim --samples 0 -j $(CHARACTERISE_JOBS)
LOCKED = signoff/okepor.toml
CROSSED = signoff/okepor_crossings.toml
characterise: layout
	@mkdir -p build/characterise
	@set -e; run() { name=$$1; shift; \
	  $(SIM) --out build/characterise/$$name "$$@" > build/characterise/$$name.log 2>&1 \
	    || { echo "$$name: signoff sim failed, see build/characterise/$$name.log"; exit 1; }; \
	  echo "$$name: build/characterise/$$name.log"; }; \
	run held_locked $(LOCKED) held --corner typical,slow,fast --at temp=-40,105; \
	run held_crossed $(CROSSED) held --at temp=-40,105; \
	run release_locked $(LOCKED) release --corner typical,slow,fast --at temp=-40,105; \
	run release_crossed $(CROSSED) release --at temp=-40,105; \
	run valid_locked $(LOCKED) valid --corner typical,slow,fast --at temp=-40,105; \
	run valid_crossed $(CROSSED) valid --corner slow_rlow,fast_rhigh --at temp=-40,105; \
	run idd $(LOCKED) idd --corner typical,slow,fast --at vdd=1.08,1.2,1.32 --at temp=-40,27,105; \
	run hyst $(LOCKED) hyst --corner typical,slow,fast; \
	run drive $(LOCKED) drive --corner typical,slow,fast --at vdd=1.08; \
	run dip $(LOCKED) dip --corner typical,slow,fast

# datasheet plots from the records of the last signoff run; RUN names that run
datasheet:
	$(PYTHON) doc/plots.py --run "$(RUN)"

clean:
	rm -rf build spec
