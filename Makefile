#------------------------------------------------------------------------------
# Makefile    ECHTR benches, tests and sign-off
#------------------------------------------------------------------------------

CORNER  ?= tt_1v8_27
CORNERS := tt_1v8_27 ss_1v62_m40 ff_1v98_85
CONFIG  := signoff/echtr.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

.PHONY: sp noise tran psr test check corner layout drc lvs pex model datasheet

#------------------------------------------------------------------------------
# Benches at one corner
#------------------------------------------------------------------------------

sp: corner
	$(SIGNOFF) sim $(CONFIG) ac sp --corner $(CORNER)

noise: corner
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CORNER)

tran: corner
	$(SIGNOFF) sim $(CONFIG) tran --corner $(CORNER)

psr: corner
	$(SIGNOFF) sim $(CONFIG) psr --corner $(CORNER)

corner:
	@case " $(CORNERS) " in *" $(CORNER) "*) ;; \
	  *) echo "unknown CORNER '$(CORNER)'; the corners are: $(CORNERS)" >&2; exit 2 ;; esac

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

check: test
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config; done
	@echo "== signoff/pending"; cat signoff/pending

#------------------------------------------------------------------------------
# Parts not built yet
#------------------------------------------------------------------------------

layout drc lvs pex model datasheet:
	@echo "make $@: this part of ECHTR is not built yet (see signoff/pending)" >&2; exit 1

#------------------------------------------------------------------------------
# Records outside CI
#------------------------------------------------------------------------------

RECORD_JOBS ?= 2

.PHONY: loopgain

loopgain:
	tclsh tcl/loopgain.tcl -j $(RECORD_JOBS)
