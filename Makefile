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

.PHONY: all layouts ldo-cells generated characterise sizing test unit check-structure check-devices check-sizing signoff signoff-ldo compare-sizing check-psrr-goal slew check-slew plots hand-checks pending clean

# ==============================================================================
# Build
# ==============================================================================

all: layouts ldo-cells generated

layouts:
	$(call stage,layouts,mkdir -p build && $(MAGIC) primitives/build.tcl > build/build.log 2>&1 || { cat build/build.log; false; })

# The LDO's primitive cells, from blocks/ldo/sizes.tcl
ldo-cells:
	$(call stage,ldo-cells,mkdir -p build && $(MAGIC) blocks/ldo/build.tcl > build/ldo-cells.log 2>&1 || { cat build/ldo-cells.log; false; })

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

# Guard rings, end dummies and centroids of every primitive cell
check-structure:
	$(call stage,check-structure,klayout -b -r checks/structure.py -rd files="$(wildcard build/layout/*.gds)")

# The committed tables and report must equal fresh ones
check-devices:
	$(call stage,check-devices,mkdir -p build/characterise && tclsh sizing/characterise.tcl -table build/characterise/devices.tcl && cmp sizing/devices.tcl build/characterise/devices.tcl)

check-sizing:
	$(call stage,check-sizing,mkdir -p build/sizing && tclsh sizing/ldo.tcl build/sizing/sizing.rst && cmp doc/sizing.rst build/sizing/sizing.rst)

signoff:
	$(call stage,signoff,signoff run signoff/primitives.toml)

# The LDO's schematic against its rows, until it has a layout
signoff-ldo:
	$(call stage,signoff-ldo,signoff run signoff/ldo.toml)

# The hand sizing against the schematic's figures at tt of that run
compare-sizing:
	$(call stage,compare-sizing,tclsh sizing/compare.tcl build/signoff/ldo/spec/values.csv)

# The project's PSRR goal on the schematic, which the psrr_zero fault must
# miss; sign-off's goals check cannot catch a fault
check-psrr-goal:
	$(call stage,check-psrr-goal,mkdir -p build && signoff sim signoff/ldo.toml psrr --schematic --out build/psrr-goal > build/psrr-goal.log 2>&1 && tclsh benches/psrr_goal.tcl build/psrr-goal/spec/values.csv signoff/ldo.toml 2>&1)

# The driver's slew current and the step-edge run on the schematic at tt,
# outside signoff; they rewrite sizing/slew.csv, which make sizing reads
slew: all
	$(call stage,slew,tclsh benches/slew.tcl -record sizing/slew.csv)

# The abrupt-step relation of the hand sizing against the step-edge run
check-slew:
	$(call stage,check-slew,tclsh benches/slew.tcl -check sizing/slew.csv)

# The datasheet's plots, drawn outside CI
plots:
	$(call stage,plots,tclsh doc/plots/plots.tcl)

hand-checks:
	$(call stage,hand-checks,tclsh benches/rowid_hand.tcl)

pending:
	@echo "---- signoff/pending: open items ----"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	@echo "---- $$(grep -cv '^#\|^$$' signoff/pending) open items ----"

clean:
	rm -rf build
