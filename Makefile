#------------------------------------------------------------------------------
# Makefile    ECHTR benches, tests and sign-off
#------------------------------------------------------------------------------

CORNER  ?= tt_1v8_27
CORNERS := tt_1v8_27 ss_1v62_m40 ff_1v98_85
CONFIG  := signoff/echtr.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF ?= signoff

.PHONY: sp noise tran psr test check corner layout drc lvs pex picture model model-fit datasheet

PDK_ROOT ?= /opt/pdk
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE     := signoff/lna_core.toml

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
# Drawn core
#------------------------------------------------------------------------------

# Magic runs in build/layout, where the scripts write every cell and the GDS.
layout:
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lna_core.tcl </dev/null
	@test -s build/layout/lna_core.gds || { echo "make layout: no lna_core.gds was written" >&2; exit 1; }
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/esd_rfin.tcl </dev/null
	@test -s build/layout/esd_rfin.gds || { echo "make layout: no esd_rfin.gds was written" >&2; exit 1; }

drc: layout
	$(SIGNOFF) run $(CORE) --only drc

lvs: layout
	$(SIGNOFF) run $(CORE) --only lvs

picture: layout
	klayout -zz -r layout/lna_core_picture.py

pex: layout corner
	$(SIGNOFF) extract $(CORE) lna_core
	$(SIGNOFF) sim $(CONFIG) ac sp noise --corner $(CORNER)

#------------------------------------------------------------------------------
# Tests and sign-off
#------------------------------------------------------------------------------

test:
	tclsh tests/all.tcl

# signoff's rebuilt check runs beside the benches, not after them, so the
# model's parameters are fitted into build/model before signoff run. The
# tests read nothing under build/, so they run beside the fit, whose last
# minutes leave cores idle; -O prints each one's output whole when it ends.
check: layout
	$(MAKE) -j2 -O test model-fit
	@set -e; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; $(SIGNOFF) run $$config; done
	@echo "== signoff/pending"; cat signoff/pending

#------------------------------------------------------------------------------
# Real-number model
#------------------------------------------------------------------------------

comma := ,
empty :=
space := $(empty) $(empty)

MODEL_BENCHES := model model_lowgain model_settle
MODEL_FILES   := echtr_high.svh echtr_low.svh echtr_settle.svh
MODEL_JOBS    ?= 3

# The model benches fit every corner from the extracted core and write their
# parameter files into build/model. Stale files are cleared first, so a
# corner that fails leaves none behind.
model-fit: build/layout/lna_core.gds
	rm -rf build/model
	$(SIGNOFF) sim $(CONFIG) $(MODEL_BENCHES) --corner $(subst $(space),$(comma),$(CORNERS)) -j $(MODEL_JOBS) -D level_jobs=3
	@for corner in $(CORNERS); do for file in $(MODEL_FILES); do \
	  built=build/model/$$corner/$$file; \
	  test -s $$built || { echo "make model-fit: the benches wrote no $$built" >&2; exit 1; }; \
	done; done

model: model-fit
	@set -e; for corner in $(CORNERS); do for file in $(MODEL_FILES); do \
	  mkdir -p model/corners/$$corner; \
	  cp build/model/$$corner/$$file model/corners/$$corner/$$file; \
	done; done
	@set -e; for corner in $(CORNERS); do \
	  echo "== model at $$corner"; \
	  verilator --lint-only -Wall -Imodel/corners/$$corner model/echtr.sv; \
	  iverilog -g2012 -Imodel/corners/$$corner -o build/model/$$corner/echtr_tb.vvp \
	    model/echtr.sv model/echtr_tb.sv; \
	done

build/layout/lna_core.gds build/layout/esd_rfin.gds:
	$(MAKE) layout

#------------------------------------------------------------------------------
# Datasheet
#------------------------------------------------------------------------------

# Reads the last signoff run of both configurations and the records.
# make datasheet runs outside .ci/run, so it installs its own tools.
datasheet:
	@command -v gnuplot >/dev/null 2>&1 && echo 'package require json' | tclsh >/dev/null 2>&1 || { \
	  apt-get update && DEBIAN_FRONTEND=noninteractive apt-get install -y gnuplot-nox tcllib; }
	tclsh tcl/datasheet.tcl

#------------------------------------------------------------------------------
# Records outside CI
#------------------------------------------------------------------------------

RECORD_JOBS ?= 2
CROSSINGS   := ss_1v98_m40,ff_1v62_85,ss_1v62_m40_rclow,ff_1v98_85_rchigh,ss_1v62_m40_q10p8,ff_1v98_85_q6p5
Q_SWEEP     := ss_1v62_m40_q6p5,ss_1v62_m40,ss_1v62_m40_q10p8,ss_1v62_m40_q16,ss_1v62_m40_q20
IM3_CORNERS := tt_1v8_27,ss_1v62_m40,ff_1v98_85

.PHONY: crossings loopgain im3 strong esd-sweep mu-record

# The crossings fail the target on any missed row, after both runs. The Q
# sweep goes past aluminium's range on purpose, to find where mu falls
# under 1, so there only a corner without a figure fails it.
crossings:
	@status=0; \
	$(SIGNOFF) sim records/crossings.toml ac noise psr sp startup startup_late \
	  --corner $(CROSSINGS) --samples 0 -j $(RECORD_JOBS) --out build/crossings/corners || status=1; \
	$(SIGNOFF) sim records/crossings.toml sp \
	  --corner $(Q_SWEEP) --samples 0 -j $(RECORD_JOBS) --out build/crossings/winding_q; \
	found=$$(grep -c '^mu,' build/crossings/winding_q/spec/values.csv); \
	if [ "$$found" != 5 ]; then echo "crossings: mu at $$found of 5 Q values" >&2; status=1; fi; \
	exit $$status

loopgain:
	tclsh tcl/loopgain.tcl -j $(RECORD_JOBS)

# Both modes' two-tone records, each beside its own fit, then both beside the
# model's intercepts of the last signoff run signoff/echtr.toml. A corner
# without a figure fails the target once every table is written, and a
# difference of more than 1 dB is printed as a miss (IM3_VIEW=--schematic
# runs the schematic instead of the extracted core).
IM3_VIEW ?=

im3:
	@status=0; start=$$(date +%s); \
	$(SIGNOFF) sim records/im3.toml im3 tran $(IM3_VIEW) \
	  --corner $(IM3_CORNERS) --samples 0 -j $(RECORD_JOBS) --out build/im3 || status=1; \
	$(SIGNOFF) sim records/im3_lowgain.toml im3_lowgain im3_phasor $(IM3_VIEW) \
	  --corner $(IM3_CORNERS) --samples 0 -j $(RECORD_JOBS) --out build/im3_lowgain || status=1; \
	tclsh tcl/im3_record.tcl build/im3 records/im3.csv records/im3_fit.csv $(CORNERS) || status=1; \
	tclsh tcl/im3_lowgain_record.tcl build/im3_lowgain records/im3_lowgain.csv $(CORNERS) || status=1; \
	tclsh tcl/im3_model.tcl build/signoff/echtr records/im3_fit.csv records/im3_lowgain.csv \
	  records/im3_model.csv $(CORNERS) || status=1; \
	echo "im3: $$(( $$(date +%s) - start )) s on $(RECORD_JOBS) jobs"; \
	exit $$status

# Each state is one sweep of signoff sim on the extracted core, the EN-low
# one with LOWGAIN low (STRONG_VIEW=--schematic runs the schematic instead).
# A level without figures fails the target once both tables are written.
STRONG_LEVELS := -20,-18,-16,-14,-12,-10,-8,-6,-4,-2,0,2,4,6,8,10
STRONG_VIEW   ?=
STRONG_SWEEP  := $(SIGNOFF) sim records/strong.toml strong_sweep --corner $(subst $(space),$(comma),$(CORNERS)) \
                 --samples 0 $(STRONG_VIEW) -j $(RECORD_JOBS) --at pin_dbm=$(STRONG_LEVELS)

strong:
	@status=0; start=$$(date +%s); \
	$(STRONG_SWEEP) --at enable=1 --at lowgain=0 --out build/strong/highgain || status=1; \
	$(STRONG_SWEEP) --at enable=1 --at lowgain=1 --out build/strong/lowgain || status=1; \
	$(STRONG_SWEEP) --at enable=0 --at lowgain=0 --out build/strong/off || status=1; \
	tclsh tcl/strong_record.tcl build/strong records/strong.csv records/strong_summary.csv \
	  "written by make strong on the $(if $(STRONG_VIEW),schematic,extracted core)" \
	  $(STRONG_LEVELS) $(CORNERS) || status=1; \
	echo "strong: $$(( $$(date +%s) - start )) s on $(RECORD_JOBS) jobs"; \
	exit $$status

# The protection's DC sweep on its extraction at the three corners. A corner
# without its figures fails the target once the record is written.
esd-sweep: build/layout/esd_rfin.gds
	@status=0; start=$$(date +%s); \
	rm -rf build/esd_sweep; \
	$(SIGNOFF) sim records/esd_sweep.toml esd_sweep --corner $(subst $(space),$(comma),$(CORNERS)) \
	  -j $(RECORD_JOBS) --out build/esd_sweep || status=1; \
	tclsh tcl/esd_record.tcl build/esd_sweep records/esd_sweep.csv \
	  "written by make esd-sweep on the extracted esd_rfin" $(CORNERS) || status=1; \
	echo "esd-sweep: $$(( $$(date +%s) - start )) s on $(RECORD_JOBS) jobs"; \
	exit $$status

# Both modes' S-parameters to 40 GHz with skin-effect windings. MU_CIRCUIT
# names the circuit in the record, whose rows under other names are kept. A
# corner or mode without a figure fails the target once the record is written.
MU_CIRCUIT ?= damped

mu-record:
	@status=0; start=$$(date +%s); \
	$(SIGNOFF) sim records/mu_record.toml mu_record mu_record_lowgain \
	  --corner $(IM3_CORNERS) --samples 0 -j $(RECORD_JOBS) \
	  --at winding_loss=1 --at sweep_stop=40e9 --out build/mu_record || status=1; \
	tclsh tcl/mu_record.tcl build/mu_record records/mu_record.csv $(MU_CIRCUIT) \
	  $$(git describe --always --dirty) $(CORNERS) || status=1; \
	echo "mu-record: $$(( $$(date +%s) - start )) s on $(RECORD_JOBS) jobs"; \
	exit $$status
