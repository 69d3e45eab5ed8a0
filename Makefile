# ------------------------------------------------------------------------------
# Makefile  builds, tests and signs off fukumag
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

# Each stage prints its time; the exit status is the command's
stage = @start=$$(date +%s); $(2); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s, exit $$status"; exit $$status

.PHONY: all layouts generated test unit signoff check-rings pending clean

# ==============================================================================
# Build
# ==============================================================================

all: layouts generated

layouts:
	$(call stage,layouts,$(MAGIC) primitives/build.tcl > build.log 2>&1 || { cat build.log; false; })

# Views generated from the parameter sets; signoff compares them with the
# committed copies ([[rebuilt]])
generated:
	$(call stage,generated,tclsh primitives/toml.tcl build/generated/primitives.toml)

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: all
	$(call stage,unit,$(MAGIC) tests/all.tcl)
	$(call stage,check-rings,$(MAGIC) checks/ringnet.tcl)
	$(call stage,signoff,signoff run signoff/primitives.toml)
	@$(MAKE) --no-print-directory pending

unit:
	$(call stage,unit,$(MAGIC) tests/all.tcl)

signoff:
	$(call stage,signoff,signoff run signoff/primitives.toml)

check-rings:
	$(call stage,check-rings,$(MAGIC) checks/ringnet.tcl)

pending:
	@echo "---- signoff/pending: open items ----"
	@grep -v '^#' signoff/pending | sed '/^$$/d'
	@echo "---- $$(grep -cv '^#\|^$$' signoff/pending) open items ----"

clean:
	rm -rf build build.log
