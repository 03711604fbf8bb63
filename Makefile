PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

.PHONY: netlists
netlists: $(NETLISTS)

# xschem wants a writable HOME with a .xschem folder, and an undo store in memory
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) -N $(@F) $<
	@grep -qi '^\.subckt $*\b' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# MAIN JOBS
CONFIG := signoff/mekrctune.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: typ corners test pytest signoff core tune datasheet

typ: netlists rtl build/gds/int1.gds
	for bench in loop_dc detect startup power; do \
	  signoff sim $(CONFIG) $$bench --corner typ || exit 1; done

corners: signoff

pytest:
	$(PYTHON) -m pytest -q tests

# CPU time of each sign-off run, for the README
TIMED = /usr/bin/time -f '$@: %U s user, %S s system, %e s elapsed'

# The modulator simulates the extracted int1, so its GDS comes first.
signoff: netlists rtl build/gds/int1.gds
	$(TIMED) signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# The drawn core's run is short next to the modulator's, so both run at once.
test: pytest netlists rtl
	$(MAKE) -j2 -Oline core signoff

# The tune bench at every corner, with the codes of each search
tune: netlists rtl build/gds/int1.gds
	@for corner in typ slow fast; do \
	  signoff sim $(CONFIG) tune --corner $$corner -j 1 --out build/tune/$$corner || exit 1; \
	  echo "corner $$corner:"; \
	  grep '^start\|^rc_error_pct' build/tune/$$corner/spec/tune/$$corner/command.log || exit 1; \
	done

# Reads the tables and run folders that the last `make test` left in build/signoff.
DATASHEET_RUN ?= the sign-off run of commit $(shell git rev-parse --short HEAD) in build/signoff
datasheet:
	$(PYTHON) -m measure.datasheet --label "$(DATASHEET_RUN)"

# FIRST INTEGRATOR LAYOUT
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: gds
gds: build/gds/int1.gds

# Magic writes rppd without EXTBlock, so extblock.py adds it to the GDS.
build/gds/int1.gds: layout/int1.tcl layout/extblock.py
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/int1.tcl < /dev/null > int1.magic.log 2>&1 \
	  || { tail -n 20 int1.magic.log; exit 1; }
	@test -s $@ || { tail -n 20 $(@D)/int1.magic.log; echo "no $@"; exit 1; }
	! grep -n 'Error\|problems occurred' $(@D)/int1.magic.log
	$(PYTHON_EXE) layout/extblock.py $@

core: netlists build/gds/int1.gds
	$(TIMED) signoff run signoff/int1.toml

# The picture in the design notes, written by layout/png.py
doc/int1.png: build/gds/int1.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

# CROSSED CORNERS
# Runs outside CI, one simulation at a time, each in its own folder under build/crossed.
CROSSED_CORNERS := ss_cold_low_bcs ff_hot_low_bcs ff_hot_low_wcs ss_cold_high_wcs \
  tt_hot_low tt_cold_high
CROSSED_BENCHES := ota1_loop ota2_loop bias_start quant rbank_ac dcomp_os

.PHONY: crossed
crossed: netlists rtl build/gds/int1.gds
	@mkdir -p build/crossed
	@failed=""; \
	for bench in $(CROSSED_BENCHES); do \
	  for corner in $(CROSSED_CORNERS); do \
	    run=build/crossed/$$bench.$$corner; \
	    echo "signoff sim benches/crossed.toml $$bench --corner $$corner"; \
	    /usr/bin/time -f 'CPU time: %U s user, %S s system, %e s elapsed' -o $$run.time \
	      signoff sim benches/crossed.toml $$bench --corner $$corner -j 1 --out $$run \
	      > $$run.log 2>&1 || failed="$$failed $$bench.$$corner"; \
	    cat $$run.time >> $$run.log; rm -f $$run.time; \
	    tail -n 1 $$run.log; \
	  done; \
	done; \
	if [ -n "$$failed" ]; then echo "failed or not met:$$failed"; exit 1; fi

RTL := $(basename $(notdir $(wildcard rtl/*.sv)))

.PHONY: rtl
rtl: $(RTL:%=build/rtl/%.vvp)

# rctune is built with the modules it instantiates, the others alone.
build/rtl/rctune.vvp: rtl/detseq.sv rtl/rcsearch.sv

build/rtl/%.vvp: rtl/%.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# TUNING LOGIC FLOW
# The stock OpenROAD flow on rctune, into build/logic_flow (also the bench logic_flow).
.PHONY: flow
flow:
	$(PYTHON) flow/logic_flow.py
