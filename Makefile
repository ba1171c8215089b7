# Duty-corrected CML-to-CMOS clock converter
CONFIG := signoff/dcc.toml
CORE := signoff/dcc_core.toml
SIM := signoff sim $(CONFIG)

.PHONY: all clock test unit signoff crossings layout plot clean

all: clock

# whole circuit at the typical corner, figures printed
clock: layout
	$(SIM) clock --corner tt --at din=50

unit:
	tclsh tests/all.tcl

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CORE)

test: unit layout
	@status=0; signoff run $(CONFIG) || status=$$?; \
	signoff run $(CORE) || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	tclsh scripts/crossings.tcl

clean:
	rm -rf build

# drawn core: build/layout/dcc_core.gds
layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/dcc_core.tcl

# picture of the drawn core, doc/dcc_core.png
plot: layout
	$(PYTHON_EXE) layout/plot.py
