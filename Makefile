# ------------------------------------------------------------------------------
# Makefile  builds, tests and signs off fukumag
# ------------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC   := magic -dnull -noconsole -rcfile $(MAGICRC)

.PHONY: all layouts test unit signoff pending clean

all: layouts

layouts:
	$(MAGIC) primitives/build.tcl

clean:
	rm -rf build
