PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := khuphase_bias khuphase_th khuphase_dac khuphase_dac_drive khuphase_comp
BUILD := build

# xschem exits 1 with no netlist when HOME has no .xschem folder
XSCHEM := mkdir -p $$HOME/.xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells"

COSIM := $(BUILD)/cosim/khuphase_ctrl_cosim.so

.PHONY: all netlist cosim layout plots model-plots test sim crossings flow clean

all: netlist cosim layout

netlist: $(CELLS:%=$(BUILD)/%.spice)

$(BUILD)/%.spice: cells/%.sch $(wildcard cells/*.sym cells/*.sch)
	@mkdir -p $(BUILD)
	$(XSCHEM) -o $(CURDIR)/$(BUILD) -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

cosim: $(COSIM)

# vlnggen names the library after its first .v argument and works in the current folder
$(COSIM): rtl/khuphase_ctrl_cosim.v rtl/khuphase_ctrl.sv rtl/khuphase_clock_gate.sv
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b -q vlnggen -- -Wno-fatal $(CURDIR)/rtl/khuphase_ctrl_cosim.v $(CURDIR)/rtl/khuphase_ctrl.sv $(CURDIR)/rtl/khuphase_clock_gate.sv > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(BUILD)/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

LAYOUTS := khuphase_dac khuphase_dac_drive khuphase_th khuphase_bias khuphase_comp
layout: $(LAYOUTS:%=$(BUILD)/layout/%.gds)

# internal nets that benches probe, which the extracted netlists must keep by name
NAMED_NETS_khuphase_comp := xp xn
NAMED_NETS_khuphase_th := hp hn sap san

# each cell drawn in its own folder, extracted, and given the drawn stress of its fingers; a named
# net missing after extraction fails the build
# The extraction reads the cell's configuration without its extracted key, since that names the
# netlist written here.
$(BUILD)/layout/%.gds: layout/%.tcl layout/common.tcl layout/stress.tcl $(BUILD)/%.spice
	rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$* $(BUILD)/stress
	cd $(BUILD)/layout/$* && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/$*.tcl > magic.log 2>&1 < /dev/null || { cat magic.log; exit 1; }
	@test -f $(BUILD)/layout/$*/$*.gds || { cat $(BUILD)/layout/$*/magic.log; echo "magic wrote no $*.gds"; exit 1; }
	@grep -q '^magic drc errors: ' $(BUILD)/layout/$*/magic.log || { echo "no drc count in $(BUILD)/layout/$*/magic.log"; exit 1; }
	mv $(BUILD)/layout/$*/$*.gds $@
	rm -f $(BUILD)/extracted/$*.spice $(BUILD)/stress/$*.spice
	sed '/^extracted = /d' signoff/$*.toml > $(BUILD)/layout/$*/$*_magic.toml
	signoff extract $(BUILD)/layout/$*/$*_magic.toml $* > $(BUILD)/layout/$*/extract.log 2>&1 || true
	@test -s $(BUILD)/extracted/$*.spice || { cat $(BUILD)/layout/$*/extract.log; echo "no extracted netlist of $*"; rm -f $@; exit 1; }
	@for net in $(NAMED_NETS_$*); do \
	  grep -qiE "(^|[ =])$$net( |$$)" $(BUILD)/extracted/$*.spice || { echo "net $$net is not named in $(BUILD)/extracted/$*.spice"; rm -f $@; exit 1; }; \
	done
	tclsh layout/stress.tcl $(BUILD)/extracted/$*.spice $(BUILD)/layout/$*/$*.stress $(BUILD)/stress/$*.spice || { rm -f $@; exit 1; }

# committed pictures: the drawn DAC, and the model's curves from one model run at every corner
plots: $(LAYOUTS:%=doc/%_layout.png) model-plots

model-plots: all
	command -v gnuplot > /dev/null || apt-get install -y gnuplot-nox
	signoff sim signoff/khuphase.toml model --out $(BUILD)/signoff/plots.model
	tclsh doc/plots.tcl $(BUILD)/signoff/plots.model/spec/model doc

doc/%_layout.png: $(BUILD)/layout/%.gds layout/plot.py
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=$@

# control logic against ideal comparators, then every tcltest file
test: $(BUILD)/tb/khuphase_ctrl_tb
	$(BUILD)/tb/khuphase_ctrl_tb | tee $(BUILD)/tb/run.log
	@grep -q '^BENCH PASS' $(BUILD)/tb/run.log
	tclsh tests/all.tcl

$(BUILD)/tb/khuphase_ctrl_tb: tb/khuphase_ctrl_tb.sv rtl/khuphase_ctrl.sv rtl/khuphase_clock_gate.sv
	@mkdir -p $(BUILD)/tb
	verilator --binary --timing -Wno-fatal --Mdir $(BUILD)/tb/obj --top-module khuphase_ctrl_tb $^ -o ../khuphase_ctrl_tb > $(BUILD)/tb/build.log 2>&1 || { cat $(BUILD)/tb/build.log; exit 1; }

# one conversion sequence at typical, with the codes it read
sim: all
	signoff sim signoff/khuphase.toml convert --corner tt --samples 0
	@grep -h '^codes' $(BUILD)/signoff/khuphase.sim.convert/spec/convert/*/post.log

# each block's shortest bench once at the crossings of the supply and temperature ranges
crossings: netlist cosim
	tclsh benches/crossings.tcl $(BUILD)/khuphase_crossings.toml
	signoff validate $(BUILD)/khuphase_crossings.toml
	@mkdir -p $(BUILD)/crossings; failed=""; \
	corners=$$(sed -n 's/^name = "\(.*\)"$$/\1/p' $(BUILD)/khuphase_crossings.toml); \
	test -n "$$corners" || { echo "no crossing corners in $(BUILD)/khuphase_crossings.toml"; exit 1; }; \
	for bench in comp_cm comp_noise th_track th_settle th_sample dac_ratio dac_drive wake decode_sleep; do \
	  for corner in $$corners; do \
	    echo "$$bench $$corner"; \
	    log=$(BUILD)/crossings/$$bench.$$corner.log; \
	    if signoff sim $(BUILD)/khuphase_crossings.toml $$bench --corner $$corner > $$log 2>&1; then \
	      dir=$(BUILD)/signoff/khuphase_crossings.sim.$$bench/spec/$$bench/$$corner; \
	      grep -hsE '^ *[A-Za-z_][A-Za-z0-9_]* += +[-+0-9.]' $$dir/run.log $$dir/post.log | sed 's/^ */  /'; \
	    else \
	      tail -n 5 $$log; failed="$$failed $$bench/$$corner"; \
	    fi; \
	  done; \
	done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

# routed control logic and its timing, violation and power figures
flow:
	tclsh flow/run.tcl

clean:
	rm -rf $(BUILD)
