# Duty-corrected CML-to-CMOS clock converter
CONFIG := signoff/dcc.toml
CORE := signoff/dcc_core.toml
OUTBUF := signoff/dcc_outbuf.toml
SIM := signoff sim $(CONFIG)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# cores for signoff sim
J ?= 8

.PHONY: all clock test unit signoff crossings layout wires plot clean design_run

all: clock

# Whole circuit at the typical corner, one condition: the figures of that run alone. The
# rows that signoff sim judges from it are left out, since some of them ask other
# conditions (800 MHz, en low); the full log stays in build/clock.log.
clock: layout
	@$(SIM) clock --corner tt --samples 0 --at din=50 --at fin=5e8 --at en=1 -j $(J) --out build/clock > build/clock.log 2>&1 || { cat build/clock.log; exit 1; }
	@grep '^clock ' build/clock.log | sed -e 's/: /:\n  /' -e 's/, /\n  /g'

unit:
	tclsh tests/all.tcl

signoff: layout
	signoff run $(CONFIG)
	signoff run $(CORE)
	signoff run $(OUTBUF)

test: unit layout
	@status=0; signoff run $(CONFIG) || status=$$?; \
	signoff run $(CORE) || status=$$?; \
	signoff run $(OUTBUF) || status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossings: layout
	tclsh scripts/crossings.tcl

clean:
	rm -rf build

# design run of the core on its schematic, without and with the delay table's wiring budgets
design_run:
	signoff sim $(CORE) core_delay --corner ss_cold,tt,ff_hot --schematic --at wiring=0,1 --out build/design_run -j $(J)

# drawn core and output buffer: build/layout/dcc_core.gds and dcc_outbuf.gds, Magic's
# output in build/layout.log and build/layout_outbuf.log
layout:
	@mkdir -p build
	@$(MAGIC) layout/dcc_core.tcl > build/layout.log 2>&1 || { tail -n 20 build/layout.log; exit 1; }
	@echo "layout: build/layout/dcc_core.gds (log in build/layout.log)"
	@$(MAGIC) layout/dcc_outbuf.tcl > build/layout_outbuf.log 2>&1 || { tail -n 20 build/layout_outbuf.log; exit 1; }
	@echo "layout: build/layout/dcc_outbuf.gds (log in build/layout_outbuf.log)"

# wiring of the core's critical nets against their budgets (prints only)
wires: layout
	signoff extract $(CORE) dcc_core
	tclsh scripts/wires.tcl build/extracted/dcc_core.spice

# datasheet plots in doc/ from a signoff run folder (RUN) and the drawn core;
# MODEL names another run that holds the model bench, LABEL and MODEL_LABEL the titles
RUN ?= build/signoff/dcc
MODEL ?= $(RUN)
plot: layout
	tclsh scripts/plot_data.tcl run $(RUN) model $(MODEL) label "$(LABEL)" model_label "$(MODEL_LABEL)"
	for cell in dcc_core dcc_outbuf; do \
	    CELL=$$cell $(MAGIC) layout/boxes.tcl > build/boxes_$$cell.log 2>&1 || { tail -n 20 build/boxes_$$cell.log; exit 1; }; \
	done
	gnuplot doc/plots.gp
