MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout

layout: build/layout/core.gds

# Magic exits 0 after a Tcl error, so the recipe reads its log for one
build/layout/core.gds: layout/core.tcl layout/extblock.py
	mkdir -p build/layout
	rm -f $@ build/layout/core_magic.gds
	(cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl < /dev/null > magic.log 2>&1)
	if grep -q "^Error" build/layout/magic.log; then grep -A3 "^Error" build/layout/magic.log; exit 1; fi
	$(PYTHON_EXE) layout/extblock.py build/layout/core_magic.gds $@
