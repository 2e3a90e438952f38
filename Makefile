ROOT := $(CURDIR)
PDK_ROOT ?= /opt/pdk
COSIM := build/cosim/tonsi_ctrl_cosim.so
RTL := rtl/tonsi_ctrl.sv rtl/tonsi_clock_gate.sv rtl/tonsi_ctrl_cosim.sv

# sequence corner and mode, for example make sequence PROCESS=ss VDD=1.7 TEMP=-40
PROCESS ?= tt
VDD ?= 1.8
TEMP ?= 27
MODE ?= 1
SEQUENCE := build/sequence-$(PROCESS)-$(VDD)-$(TEMP)-$(MODE)

.PHONY: cosim lint synth sequence test convert clean backtoback layout picture plots doubling-slow

cosim: $(COSIM)

# vlnggen names the library after the first .v file it is given, so the wrapper is copied under that name.
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/tonsi_ctrl_cosim.sv build/cosim/tonsi_ctrl_cosim.v
	cd build/cosim && ngspice -b vlnggen -- --top-module tonsi_ctrl_cosim tonsi_ctrl_cosim.v $(ROOT)/rtl/tonsi_ctrl.sv $(ROOT)/rtl/tonsi_clock_gate.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

lint:
	verilator --lint-only -Wall --top-module tonsi_ctrl rtl/tonsi_ctrl.sv rtl/tonsi_clock_gate.sv
	verilator --lint-only -Wall --top-module tonsi_ctrl_cosim $(RTL)

# Yosys defines SYNTHESIS, so the clock gates come out as the kit's cell and no latch of its own.
synth:
	yosys -q -p "read_liberty -lib $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
	  read_verilog -sv rtl/tonsi_ctrl.sv rtl/tonsi_clock_gate.sv; synth -top tonsi_ctrl -flatten; \
	  select -assert-count 7 t:sky130_fd_sc_hd__dlclkp_1; select -assert-none t:*latch* t:*LATCH*"

# The deck takes the kit, the cells and the project root from here, as signoff would give them.
sequence: $(COSIM)
	rm -rf $(SEQUENCE)
	mkdir -p $(SEQUENCE)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(SEQUENCE)/.spiceinit
	sed 's|$$ROOT|$(ROOT)|g' benches/controller.inc > $(SEQUENCE)/controller.inc
	{ head -n 1 tests/cases/sequence.sp; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(PROCESS)'; \
	  echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'; \
	  echo '.include $(ROOT)/cells/tonsi_drivers.spice'; \
	  echo '.include $(ROOT)/cells/tonsi_cell_drivers.spice'; \
	  echo '.temp $(TEMP)'; \
	  echo '.param vdd=$(VDD)'; \
	  tail -n +2 tests/cases/sequence.sp | sed -e 's|$$ROOT/benches/controller.inc|controller.inc|' -e 's|^\.param mode=1$$|.param mode=$(MODE)|'; \
	} > $(SEQUENCE)/sequence.sp
	cd $(SEQUENCE) && ngspice -b sequence.sp > sequence.log 2>&1 || { tail -n 40 sequence.log; exit 1; }
	@sed -n '/^SEQUENCE FIGURES/,$$p' $(SEQUENCE)/sequence.log

# every test that CI runs: unit tests, lint, signoff run on each configuration
test: $(COSIM) layout controller-netlist
	bash tests/run.sh

# one mid-scale conversion, fast mode, typical corner
convert: $(COSIM) layout
	signoff sim signoff/tonsi.toml convert --corner tt --samples 0 --at mode=1

# code 1 then code 128 back to back at one corner, for example make backtoback CORNER=ff_hot
CORNER ?= tt
backtoback: $(COSIM)
	signoff sim signoff/tonsi.toml backtoback --corner $(CORNER)

# the drawn core, from the kit's device generators and the core's netlist
layout: build/gds/tonsi_core.gds

build/gds/tonsi_core.gds: layout/tonsi_core.tcl cells/tonsi_core.spice
	rm -f $@
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/tonsi_core.tcl \
	  < /dev/null > build/gds/tonsi_core.log 2>&1 || { grep -v '^Diagnostic' build/gds/tonsi_core.log | tail -n 20; exit 1; }
	@test -f $@ || { echo "magic wrote no $@"; exit 1; }

# the picture of the core in doc/
picture: build/gds/tonsi_core.gds
	PDK_ROOT=$(PDK_ROOT) klayout -zz -rd gds=build/gds/tonsi_core.gds -rd png=doc/tonsi_core_layout.png -r layout/picture.py

# The datasheet's plots, redrawn from the run folders of a whole signoff run of each configuration.
# matplotlib goes into a virtual environment of its own under build/.
PLOTS_PYTHON := build/plots-venv/bin/python3
CONVERTER_RUN ?= build/signoff/tonsi/spec
CORE_RUN ?= build/signoff/tonsi_core/spec

$(PLOTS_PYTHON):
	python3 -m venv build/plots-venv
	build/plots-venv/bin/pip install -q matplotlib

plots: $(PLOTS_PYTHON)
	$(PLOTS_PYTHON) doc/plots.py $(CONVERTER_RUN) $(CORE_RUN)

clean:
	rm -rf build

# each cascode's Vds - Vdsat and S in every phase, on the schematic, for example make headroom CORNER=ss_cold CODE=255
CODE ?= 128
HEADROOM := build/headroom-$(CORNER)-$(MODE)-$(CODE)
HEADROOM_KIT_tt := tt 1.8 27
HEADROOM_KIT_ss_cold := ss 1.7 -40
HEADROOM_KIT_ff_hot := ff 1.9 85
HEADROOM_KIT := $(HEADROOM_KIT_$(CORNER))
HEADROOM_CELLS := bias mirrors core steering comparator drivers cell_drivers

.PHONY: headroom
headroom: $(COSIM)
	@test -n "$(HEADROOM_KIT)" || { echo "no corner $(CORNER); tt, ss_cold or ff_hot"; exit 1; }
	rm -rf $(HEADROOM)
	mkdir -p $(HEADROOM)
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > $(HEADROOM)/.spiceinit
	sed 's|$$ROOT|$(ROOT)|g' benches/controller.inc > $(HEADROOM)/controller.inc
	sed 's|\.\./cells/|$(ROOT)/cells/|' benches/macro.inc > $(HEADROOM)/macro.inc
	cp benches/stimulus.inc $(HEADROOM)/stimulus.inc
	cp benches/pins.inc $(HEADROOM)/pins.inc
	{ head -n 1 benches/headroom.sp; \
	  echo '* $(CORNER): process, supply and temperature'; \
	  echo '.lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $(word 1,$(HEADROOM_KIT))'; \
	  echo '.include $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'; \
	  $(foreach cell,$(HEADROOM_CELLS),echo '.include $(ROOT)/cells/tonsi_$(cell).spice';) \
	  echo '.temp $(word 3,$(HEADROOM_KIT))'; \
	  echo '.param vdd=$(word 2,$(HEADROOM_KIT))'; \
	  tail -n +2 benches/headroom.sp | sed -e 's|^\.param mode=1$$|.param mode=$(MODE)|' -e 's|^\.param code=128$$|.param code=$(CODE)|'; \
	} > $(HEADROOM)/run.sp
	cd $(HEADROOM) && ngspice -b run.sp > run.log 2>&1 || { tail -n 40 run.log; exit 1; }
	python3 benches/headroom.py $(HEADROOM)

# Transistor conversions at the sweep's codes beside the model's, both modes, ff_hot and ss_cold, core
# extracted in place, outside CI. doc/code_sweep.rst records the result, misses included.
SWEEP_CORNERS ?= ff_hot,ss_cold
SWEEP_JOBS ?= 8
SWEEP_RUN ?= make sweep of commit $(shell git rev-parse --short HEAD)

.PHONY: sweep
sweep: $(COSIM) layout
	signoff sim signoff/tonsi.toml sweep --corner $(SWEEP_CORNERS) --samples 0 --at mode=0,1 --at part=0,1,2,3 \
	  -j $(SWEEP_JOBS) --out build/signoff/sweep > build/sweep.log 2>&1; status=$$?; cat build/sweep.log; \
	  if python3 doc/sweep_table.py "$(SWEEP_RUN)" build/signoff/sweep/spec/sweep > build/code_sweep.rst; \
	  then mv build/code_sweep.rst doc/code_sweep.rst; else status=1; fi; exit $$status

# slow-mode doubling error, 0 to 10 uA, a stretch record outside CI
doubling-slow:
	signoff sim signoff/tonsi.toml doubling --corner $(CORNER) --samples 0 --at mode=0 --out build/signoff/doubling-slow-$(CORNER)

# the controller through OpenROAD on sky130hd, into build/flow
.PHONY: flow controller-netlist
flow:
	bash flow/run.sh

# the controller as kit cells for the powerdown deck
CONTROLLER_NETLIST := build/controller/tonsi_ctrl.spice
KIT_CELLS_SPICE := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

controller-netlist: $(CONTROLLER_NETLIST)

$(CONTROLLER_NETLIST): rtl/tonsi_ctrl.sv rtl/tonsi_clock_gate.sv flow/synth.tcl flow/spice.py
	rm -rf build/controller
	mkdir -p build/controller
	PROJECT_ROOT=$(ROOT) NETLIST_DIR=$(ROOT)/build/controller PDK_ROOT=$(PDK_ROOT) TMPDIR=/tmp \
	  yosys -q -l build/controller/yosys.log -c flow/synth.tcl > /dev/null || { tail -n 20 build/controller/yosys.log; exit 1; }
	python3 flow/spice.py build/controller/tonsi_ctrl.json $(KIT_CELLS_SPICE) > $@.part
	mv $@.part $@

# the controller's bench around the model and its reset test, as the rtl bench runs them in signoff
.PHONY: rtl routed-sim
rtl:
	python3 benches/rtl.py --out build/rtl

# The routed controller from make flow through the same bench: zero-delay cells, then each
# corner's SDF with its early and late delays. build/routed-sim/summary.md records the figures.
ROUTED_NETLIST := build/flow/tonsi_ctrl.routed.v
ROUTED_SIM := build/routed-sim
ROUTED_RUNS := slow-max slow-min fast-max fast-min

routed-sim:
	@test -f $(ROUTED_NETLIST) || { echo "no $(ROUTED_NETLIST): run make flow first"; exit 1; }
	rm -rf $(ROUTED_SIM)
	mkdir -p $(ROUTED_SIM)/functional
	python3 benches/rtl.py --netlist $(ROUTED_NETLIST) --out $(ROUTED_SIM)/functional > $(ROUTED_SIM)/functional/figures.txt
	@for run in $(ROUTED_RUNS); do \
	  corner=$${run%-*}; \
	  mkdir -p $(ROUTED_SIM)/$$run; \
	  echo "python3 benches/rtl.py --netlist $(ROUTED_NETLIST) --sdf build/flow/tonsi_ctrl.$$corner.sdf --delays $${run#*-} --out $(ROUTED_SIM)/$$run"; \
	  python3 benches/rtl.py --netlist $(ROUTED_NETLIST) --sdf build/flow/tonsi_ctrl.$$corner.sdf --delays $${run#*-} \
	    --out $(ROUTED_SIM)/$$run > $(ROUTED_SIM)/$$run/figures.txt || exit 1; \
	done
	python3 benches/rtl.py --summarise $(ROUTED_SIM)

# The shortest bench of each block at the crossings of the specification's ranges, outside CI.
# build/crossings/summary.txt collects what each run printed, failures included.
CROSSING_CORNERS := ff_low_hot sf_low_cold sf_low_hot fs_low_cold fs_low_hot
CROSSING_KIT_ff_low_hot := ff 1.7 85
CROSSING_KIT_sf_low_cold := sf 1.7 -40
CROSSING_KIT_sf_low_hot := sf 1.7 85
CROSSING_KIT_fs_low_cold := fs 1.7 -40
CROSSING_KIT_fs_low_hot := fs 1.7 85
CROSSING_BENCHES := mirrors settling comparator

.PHONY: crossings
crossings: $(COSIM)
	rm -rf build/crossings
	mkdir -p build/crossings
	@for corner in $(CROSSING_CORNERS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner, fast mode" | tee -a build/crossings/summary.txt; \
	    signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 --at mode=1 \
	      --out build/signoff/crossings-$$bench-$$corner 2>&1 | tee -a build/crossings/summary.txt; \
	  done; \
	done
	@$(foreach corner,$(CROSSING_CORNERS),echo "== sequence at $(corner)" | tee -a build/crossings/summary.txt; \
	  $(MAKE) --no-print-directory sequence PROCESS=$(word 1,$(CROSSING_KIT_$(corner))) \
	    VDD=$(word 2,$(CROSSING_KIT_$(corner))) TEMP=$(word 3,$(CROSSING_KIT_$(corner))) 2>&1 \
	    | tail -n 16 | tee -a build/crossings/summary.txt;)

# model ramps longer than the ramp bench's, with this corner's block runs, for example
# make ramp-fine CORNER=tt MODE=1 (256 steps an LSB) or make ramp-seeds CORNER=tt MODE=0 (20 noise seeds pooled)
.PHONY: ramp-fine ramp-seeds
ramp-fine:
	RAMP_PER_LSB=256 RAMP_SEEDS=1 signoff sim signoff/tonsi.toml ramp --corner $(CORNER) --samples 0 --at mode=$(MODE) \
	  --out build/signoff/ramp-fine-$(CORNER)-$(MODE)

ramp-seeds:
	RAMP_PER_LSB=16 RAMP_SEEDS=20 signoff sim signoff/tonsi.toml ramp --corner $(CORNER) --samples 0 --at mode=$(MODE) \
	  --out build/signoff/ramp-seeds-$(CORNER)-$(MODE)
