# ------------------------------------------------------------------------------
# Makefile  builds, tests and signs off fukumag
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)
SUMMARY := '^[0-9]+ passed, [0-9]+ failed'

# Each stage prints its time; the exit status is the command's. Magic exits
# 0 after an uncaught script error, so its stages also need their last line.
stage = @start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

.PHONY: all layouts ldo generated characterise sizing test unit check-structure check-devices check-sizing signoff signoff-ldo compare-sizing slew check-slew plots floorplan hand-checks pending clean

# ==============================================================================
# Build
# ==============================================================================

all: layouts ldo generated

layouts:
	$(call stage,layouts,mkdir -p build && $(MAGIC) primitives/build.tcl > build/build.log 2>&1 || { cat build/build.log; false; })

# The LDO's primitive cells from blocks/ldo/sizes.tcl, and the block drawn
# from them
ldo:
	$(call stage,ldo,mkdir -p build && $(MAGIC) blocks/ldo/layout.tcl > build/ldo.log 2>&1 && grep -q '^built ldo$$' build/ldo.log || { cat build/ldo.log; false; })

# Views generated from the parameter sets; signoff compares them with the
# committed copies ([[rebuilt]])
generated:
	$(call stage,generated,tclsh primitives/toml.tcl build/generated/primitives.toml)

# Device tables for the LDO's hand sizing, and the sizing's report
characterise:
	$(call stage,characterise,tclsh sizing/characterise.tcl)

sizing:
	$(call stage,sizing,tclsh sizing/ldo.tcl)

# ==============================================================================
# Tests and sign-off
# ==============================================================================

# The stages run one after another, in this order
test: all
	@$(MAKE) --no-print-directory unit check-structure check-devices check-sizing signoff signoff-ldo compare-sizing hand-checks pending
	@grep -E $(SUMMARY) build/unit.log | tail -1

unit:
	$(call stage,unit,$(MAGIC) tests/all.tcl < /dev/null > build/unit.log 2>&1; ok=$$?; cat build/unit.log; test $$ok -eq 0 && grep -Eq $(SUMMARY) build/unit.log)

# Guard rings, end dummies and centroids of every primitive cell and of the
# LDO's own cells
check-structure:
	$(call stage,check-structure,klayout -b -r checks/structure.py -rd files="$(wildcard build/layout/*.gds) $(filter-out build/ldo/layout/ldo.gds,$(wildcard build/ldo/layout/*.gds))")

# The committed tables and report must equal fresh ones
check-devices:
	$(call stage,check-devices,mkdir -p build/characterise && tclsh sizing/characterise.tcl -table build/characterise/devices.tcl && cmp sizing/devices.tcl build/characterise/devices.tcl)

check-sizing:
	$(call stage,check-sizing,mkdir -p build/sizing && tclsh sizing/ldo.tcl build/sizing/sizing.rst && cmp doc/sizing.rst build/sizing/sizing.rst)

signoff:
	$(call stage,signoff,signoff run signoff/primitives.toml)

# The LDO's extracted layout against its rows at every corner, and its faults
signoff-ldo:
	$(call stage,signoff-ldo,signoff run signoff/ldo.toml)

# The hand sizing against the extracted layout's figures at tt of that run,
# and against the schematic's figures recorded in sizing/schematic.csv
compare-sizing:
	$(call stage,compare-sizing,tclsh sizing/compare.tcl -netlist layout build/signoff/ldo/spec/values.csv && tclsh sizing/compare.tcl sizing/schematic.csv)

# The driver's slew current and the step-edge run on the schematic at tt,
# outside signoff; they rewrite sizing/slew.csv, which make sizing reads
slew: all
	$(call stage,slew,tclsh benches/slew.tcl -record sizing/slew.csv)

# The abrupt-step relation of the hand sizing against the step-edge run
check-slew:
	$(call stage,check-slew,tclsh benches/slew.tcl -check sizing/slew.csv)

# The datasheet's plots and floorplan picture, drawn outside CI
plots:
	$(call stage,plots,tclsh doc/plots/plots.tcl)

floorplan: ldo
	$(call stage,floorplan,$(PYTHON_EXE) doc/plots/floorplan.py build/ldo/layout/ldo.gds doc/plots/floorplan.png $$(git rev-parse --short HEAD))

hand-checks:
	$(call stage,hand-checks,tclsh benches/rowid_hand.tcl)

pending:
	@echo "---- signoff/pending: open items ----"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	@echo "---- $$(grep -cv '^#\|^$$' signoff/pending) open items ----"

clean:
	rm -rf build
