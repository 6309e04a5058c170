CONFIG := signoff/kaglif.toml
BENCH ?= tones
CORNER ?= tt

.PHONY: sim test tcl-tests signoff

# one bench at one corner, for design work
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tcl-tests:
	tclsh tests/thd.test
	tclsh tests/noise_rank.test

signoff:
	signoff run $(CONFIG)

test: tcl-tests signoff
