CONFIG := signoff/kaglif.toml
BENCH ?= tones
CORNER ?= tt

.PHONY: sim test tcl-tests signoff model

# one bench at one corner, for design work
sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tcl-tests:
	tclsh tests/thd.test
	tclsh tests/noise_rank.test
	tclsh tests/rules.test
	tclsh tests/model_fit.test

# every configuration in signoff/, each run even when another fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout model
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: tcl-tests rules signoff

# the conveyor-matrix model, compiled for ngspice
model:
	mkdir -p build/model
	openvaf model/dvcc.va -o build/model/dvcc.osdi

.PHONY: layout
layout:
	mkdir -p build/gds
	for cell in dvcc khn_rc kaglif_core; do rm -f build/gds/$$cell.gds; LAYOUT_CELL=$$cell magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kaglif_core.tcl < /dev/null > build/gds/$$cell.log 2>&1; test -s build/gds/$$cell.gds || { tail build/gds/$$cell.log; exit 1; }; done

# crossings of the locked corners, outside sign-off
.PHONY: crossings
crossings:
	tclsh tools/crossings.tcl

# LU.b and the wide-metal spacing rules on the drawn core
.PHONY: rules
rules: layout
	tclsh tools/rules.tcl lu_b build/gds/kaglif_core.gds kaglif_core
	tclsh tools/rules.tcl wide_space build/gds/kaglif_core.gds kaglif_core
