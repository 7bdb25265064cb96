PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
export PDK_ROOT
export KLAYOUT_PATH := $(KIT)/libs.tech/klayout

MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
# xschem needs a writable HOME with a .xschem folder, so give it one inside build/
XSCHEM := HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc --tcl 'set top_is_subckt 1'

DRAWN := cml_dff_di_1 cml_bias sync2_rb rstsync_ad cml_dff_gfc_1 cml_dff_gfc_2
ROW_CELLS := sync2_rb rstsync_ad
SCHEMATICS := cml_dff_di_1 cml_bias sync2_rb rstsync_ad cml_dff_gfc_1 cml_dff_gfc_2
CHARACTERISED := cml_dff_di_1 cml_dff_gfc_1 cml_dff_gfc_2
CMOS_CHARACTERISED := sync2_rb rstsync_ad
CORNERS := tt ss
CONFIGS := zivor_cml zivor_cmos
# the routed block and the row cells it places
BLOCK_CELLS := sync2_rb rstsync_ad
PLATFORM := /opt/orfs/flow/platforms/ihp-sg13g2
BLOCK_THREADS ?= 2
# ngspice runs side by side in the characteriser, one thread each
JOBS ?= $(shell nproc)
# each recipe's cpu time, for the cost ledger (tools/ledger.tcl)
TIMED = /usr/bin/time -f 'wall %e user %U system %S' -o $(CURDIR)/build/cost/views/$(1).time

.PHONY: all views cdl gds lef lib verilog block devices layout signoff test ledger datasheets update-views study-review study-kit clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:
.SECONDARY:

all: signoff

views: cdl gds lef lib verilog block

cdl: $(SCHEMATICS:%=build/cdl/%.cdl) build/cdl/cml_abut.cdl
gds: $(DRAWN:%=build/gds/%.gds)
lef: $(DRAWN:%=build/lef/%.lef)
lib: $(CORNERS:%=build/lib/zivor_cml_%.lib) $(CORNERS:%=build/lib/zivor_cmos_%.lib)
verilog: $(CHARACTERISED:%=build/verilog/%.v) $(CMOS_CHARACTERISED:%=build/verilog/%.v)
devices: build/devices/done
block: build/block/zivor_slice.odb build/block/zivor_slice.gds build/block/zivor_slice.v

# the committed .mag files are regenerated from their scripts on request
layout: build/devices/done
	for cell in $(DRAWN); do \
	  $(MAGIC) cells/$$cell/layout.tcl > build/$$cell.layout.log 2>&1 < /dev/null || exit 1; \
	done
	$(MAGIC) cells/cml_abut/layout.tcl > build/cml_abut.layout.log 2>&1 < /dev/null

build/home/.xschem:
	mkdir -p $@

build/cost/views:
	mkdir -p $@

build/cdl/%.cdl: cells/$$*/$$*.sch tools/cdl.tcl | build/home/.xschem build/cost/views
	mkdir -p build/xschem build/cdl
	rm -f build/xschem/$*.spice
	cd build/xschem && $(call TIMED,cdl_$*) env $(XSCHEM) -o $(CURDIR)/build/xschem \
	  --command 'xschem netlist; set out [open $*.messages w]; puts $$out [xschem get infowindow_text]; close $$out; exit' \
	  $(CURDIR)/$< < /dev/null > $*.netlist.log 2>&1
	tclsh tools/cdl.tcl $< build/xschem/$*.spice build/xschem/$*.messages > $@

# the abutment array's cells are listed in array.tcl
build/cdl/cml_abut.cdl: cells/cml_abut/array.tcl $(SCHEMATICS:%=build/cdl/%.cdl)
	tclsh cells/cml_abut/array.tcl cdl build/cdl > $@

build/devices/done: cells/devices/devices.py cells/devices/devices.tcl | build/cost/views
	mkdir -p build/devices
	$(call TIMED,devices_klayout) klayout -zz -r cells/devices/devices.py > build/devices/klayout.log 2>&1
	$(call TIMED,devices_magic) $(MAGIC) cells/devices/devices.tcl > build/devices/magic.log 2>&1 < /dev/null
	touch $@

row = $(if $(filter $(1),$(ROW_CELLS)),$(2),$(3))

build/gds/%.gds build/magic/%.lef: cells/$$*/$$*.mag tools/views.tcl build/devices/done | build/cost/views
	mkdir -p build/gds build/magic
	CELL=$* ROW=$(call row,$*,1,0) $(call TIMED,gds_$*) $(MAGIC) tools/views.tcl > build/magic/$*.log 2>&1 < /dev/null
	test -s build/gds/$*.gds && test -s build/magic/$*.lef

build/lef/%.lef: build/magic/%.lef tools/lef.tcl
	mkdir -p build/lef
	tclsh tools/lef.tcl $(call row,$*,-row,) $< > $@

# the netlist that signoff's own checks simulate, which the characteriser must use too
build/extracted/%.spice: cells/$$*/$$*.mag cdl/$$*.cdl build/devices/done
	mkdir -p build/cost/views
	$(call TIMED,extract_$*) signoff extract signoff/$(call row,$*,zivor_cmos,zivor_cml).toml $* > build/extract.$*.log 2>&1
	test -s $@

build/lib/zivor_cml_tt.lib build/lib/zivor_cml_ss.lib &: char/*.tcl tools/spice.tcl \
		$(CHARACTERISED:%=build/extracted/%.spice) build/extracted/cml_bias.spice
	JOBS=$(JOBS) tclsh char/run.tcl build/lib zivor_cml $(CORNERS) > build/char.log 2>&1 || { tail -n 20 build/char.log; exit 1; }
	tail -n 1 build/char.log

# the row cells' area comes from their committed LEF
build/lib/zivor_cmos_tt.lib build/lib/zivor_cmos_ss.lib &: char/*.tcl tools/spice.tcl \
		$(CMOS_CHARACTERISED:%=build/extracted/%.spice) $(CMOS_CHARACTERISED:%=lef/%.lef)
	JOBS=$(JOBS) tclsh char/run.tcl build/lib zivor_cmos $(CORNERS) > build/char_cmos.log 2>&1 || { tail -n 20 build/char_cmos.log; exit 1; }
	tail -n 1 build/char_cmos.log

$(CHARACTERISED:%=build/verilog/%.v): build/verilog/%.v: build/lib/zivor_cml_tt.lib char/verilog.tcl char/liberty_read.tcl char/cells.tcl
	mkdir -p build/verilog
	tclsh char/verilog.tcl $< $* > $@

$(CMOS_CHARACTERISED:%=build/verilog/%.v): build/verilog/%.v: build/lib/zivor_cmos_tt.lib char/verilog.tcl char/liberty_read.tcl char/cells.tcl
	mkdir -p build/verilog
	tclsh char/verilog.tcl $< $* > $@

build/block/zivor_slice.odb build/block/zivor_slice.def build/block/zivor_slice.v &: flow/zivor_slice.tcl \
		flow/zivor_slice.v $(BLOCK_CELLS:%=lef/%.lef)
	mkdir -p build/block build/cost
	PLATFORM_DIR=$(PLATFORM) ROW_LEFS="$(BLOCK_CELLS:%=lef/%.lef)" THREADS=$(BLOCK_THREADS) /usr/bin/time -o build/cost/block.time \
	  -f 'wall %e user %U system %S' \
	  openroad -no_init -exit flow/zivor_slice.tcl > build/block/pnr.log 2>&1 < /dev/null \
	  || { tail -n 20 build/block/pnr.log; exit 1; }
	awk '{printf "place and route: %s s wall, %s s user, %s s system on $(BLOCK_THREADS) threads\n", $$2, $$4, $$6}' \
	  build/cost/block.time > build/block/time.txt
	cat build/block/time.txt >> build/block/pnr.log
	grep -E '^(detailed route|antenna) violations|^instances|^Design area' build/block/pnr.log
	cat build/block/time.txt

build/block/zivor_slice.gds: build/block/zivor_slice.def flow/stream.py $(BLOCK_CELLS:%=lef/%.lef) \
		$(BLOCK_CELLS:%=build/gds/%.gds)
	mkdir -p build/cost/views
	$(call TIMED,stream) klayout -zz -r flow/stream.py -rd tech=$(KLAYOUT_PATH)/tech/sg13g2.lyt \
	  -rd lefs="$(PLATFORM)/lef/sg13g2_tech.lef $(PLATFORM)/lef/sg13g2_stdcell.lef $(BLOCK_CELLS:%=lef/%.lef)" \
	  -rd gds="$(KIT)/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds $(BLOCK_CELLS:%=build/gds/%.gds)" \
	  -rd def_file=$< -rd top=zivor_slice -rd out=$@ > build/block/stream.log 2>&1 \
	  || { cat build/block/stream.log; exit 1; }

# signoff's faults check can't see a drc catch (signoff/pending), so the fault's own
# run is read for it
ABUT_FAULT_REPORT := build/signoff/zivor_cml/faults/abut_vbias_edge/run/report.json

# both configurations side by side, each timed whole for the cost ledger
signoff: views
	@mkdir -p build/cost
	@for config in $(CONFIGS); do \
	  { /usr/bin/time -f 'wall %e user %U system %S' -o build/cost/signoff_$$config.time \
	    signoff run signoff/$$config.toml > build/$$config.signoff.log 2>&1; \
	    echo $$? > build/$$config.signoff.status; } & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  tail -n 40 build/$$config.signoff.log; \
	  [ "$$(cat build/$$config.signoff.status)" = 0 ] || status=1; \
	done; \
	tclsh tools/fault_caught.tcl $(ABUT_FAULT_REPORT) drc cml_abut/M2.b || status=1; \
	exit $$status

# liberty-parser, for the check of the reset arcs
build/venv/done:
	python3 -m venv build/venv
	build/venv/bin/pip install -q liberty-parser==0.0.29
	touch $@

test: views build/venv/done
	@mkdir -p build/cost
	/usr/bin/time -f 'wall %e user %U system %S' -o build/cost/tests.time tclsh tests/run.tcl

# what each cell and fixed step of the last .ci/run cost, with the projection
ledger:
	tclsh tools/ledger.tcl build

# after make signoff, whose spec values the pages read; a page names the commit it was made at
datasheets:
	mkdir -p doc/datasheets
	for cell in $(CHARACTERISED); do \
	  tclsh tools/datasheet.tcl --config zivor_cml $$cell build/signoff/zivor_cml/spec/values.csv > build/$$cell.md || exit 1; \
	  mv build/$$cell.md doc/datasheets/$$cell.md; \
	done
	# zivor_cmos has no spec rows yet, so its pages take no values file
	for cell in $(CMOS_CHARACTERISED); do \
	  tclsh tools/datasheet.tcl --config zivor_cmos $$cell > build/$$cell.md || exit 1; \
	  mv build/$$cell.md doc/datasheets/$$cell.md; \
	done

# second review of the plan, cases R1 and R3; the report names the commit it ran on
study-review:
	mkdir -p build
	tclsh studies/review/run.tcl > build/review.md
	mv build/review.md studies/review/report.md

# cml_dff_di_1 against the kit's sg13g2_dfrbp_1 at tt, on the extracted netlists; the report names the commit it ran on
study-kit: build/extracted/cml_dff_di_1.spice build/extracted/cml_bias.spice
	mkdir -p build
	tclsh studies/kit_compare/run.tcl > build/kit_compare.md
	mv build/kit_compare.md studies/kit_compare/report.md

update-views: views
	cp $(SCHEMATICS:%=build/cdl/%.cdl) build/cdl/cml_abut.cdl cdl/
	cp $(DRAWN:%=build/lef/%.lef) lef/
	cp $(CORNERS:%=build/lib/zivor_cml_%.lib) $(CORNERS:%=build/lib/zivor_cmos_%.lib) lib/
	cp $(CHARACTERISED:%=build/verilog/%.v) $(CMOS_CHARACTERISED:%=build/verilog/%.v) verilog/

clean:
	rm -rf build
