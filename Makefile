CONFIG := signoff/kaglif.toml
BENCH ?= tones
CORNER ?= tt

.PHONY: sim test tcl-tests signoff model

# one bench at one corner, for design work
sim: layout model schematics
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tcl-tests:
	tclsh tests/thd.test
	tclsh tests/noise_rank.test
	tclsh tests/rules.test
	tclsh tests/full_scale.test
	tclsh tests/plot.test
	tclsh tests/model_fit.test
	tclsh tests/crossings.test
	tclsh tests/stability.test
	tclsh tests/wire_loads.test

# every configuration in signoff/, each run even when another fails
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: layout model schematics
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

test: tcl-tests rules signoff

# the conveyor-matrix model, compiled for ngspice
model:
	mkdir -p build/model
	openvaf model/dvcc.va -o build/model/dvcc.osdi

# thd and output-level records with the model, outside sign-off
.PHONY: model-records
model-records: layout model
	tclsh tools/model_records.tcl

.PHONY: layout
layout:
	mkdir -p build/gds
	for cell in dvcc dvcc_summer khn_rc kaglif_core; do rm -f build/gds/$$cell.gds; LAYOUT_CELL=$$cell magic -dnull -noconsole -rcfile $$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kaglif_core.tcl < /dev/null > build/gds/$$cell.log 2>&1; test -s build/gds/$$cell.gds || { tail build/gds/$$cell.log; exit 1; }; done

# the drawn cells' schematics with the wire loads of their extraction, for every run on the
# schematic (signoff sim --schematic, the crossings)
.PHONY: schematics
schematics: layout
	signoff extract signoff/kaglif_core.toml dvcc khn_rc
	for cell in dvcc khn_rc; do tclsh tools/wire_loads.tcl $$cell spice/$$cell.sp build/extracted/$$cell.spice build/schematic/$$cell.sp || exit 1; done

# crossings of the locked corners, outside sign-off
.PHONY: crossings
crossings: schematics
	tclsh tools/crossings.tcl

# the 1 dB full-scale limit against frequency, outside sign-off
.PHONY: full-scale
full-scale: layout schematics
	tclsh tools/full_scale.tcl

# LU.b and the wide-metal spacing rules on the drawn core
.PHONY: rules
rules: layout
	tclsh tools/rules.tcl lu_b build/gds/kaglif_core.gds kaglif_core
	tclsh tools/rules.tcl wide_space build/gds/kaglif_core.gds kaglif_core

# datasheet plots from extracted runs, each run in its own folder under build/plots
PLOTS := build/plots
THD_SWEEP := build/records/thd_sweep.txt
.PHONY: plots
# signoff sim exits non-zero on a missed row (noise at fast), so its status is
# ignored and the generators fail instead when a run left no data
plots: layout
	-signoff sim $(CONFIG) ac --corner tt --at temp=27 --at vdd=3.3 --out $(PLOTS)/ac_tt
	-signoff sim $(CONFIG) ac --corner slow --at temp=-40 --at vdd=3.0 --out $(PLOTS)/ac_slow
	-signoff sim $(CONFIG) ac --corner fast --at temp=85 --at vdd=3.6 --out $(PLOTS)/ac_fast
	-signoff sim $(CONFIG) noise --corner tt --at temp=27 --at vdd=3.3 --out $(PLOTS)/noise_tt
	-signoff sim $(CONFIG) noise --corner fast --at temp=85 --at vdd=3.6 --out $(PLOTS)/noise_fast
	tclsh doc/plots/response.tcl
	tclsh doc/plots/noise.tcl
	if test -f $(THD_SWEEP); then tclsh doc/plots/thd.tcl $(THD_SWEEP); else echo "doc/thd_amplitude.png left out, $(THD_SWEEP) is missing"; fi
