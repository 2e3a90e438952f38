ROOT := $(CURDIR)
PDK_ROOT ?= /opt/pdk
COSIM := build/cosim/tonsi_ctrl_cosim.so
RTL := rtl/tonsi_ctrl.sv rtl/tonsi_ctrl_cosim.sv

# sequence corner and mode, for example make sequence PROCESS=ss VDD=1.7 TEMP=-40
PROCESS ?= tt
VDD ?= 1.8
TEMP ?= 27
MODE ?= 1
SEQUENCE := build/sequence-$(PROCESS)-$(VDD)-$(TEMP)-$(MODE)

.PHONY: cosim lint synth sequence test clean backtoback

cosim: $(COSIM)

# vlnggen names the library after the first .v file it is given, so the wrapper is copied under that name.
$(COSIM): $(RTL)
	rm -rf build/cosim
	mkdir -p build/cosim
	cp rtl/tonsi_ctrl_cosim.sv build/cosim/tonsi_ctrl_cosim.v
	cd build/cosim && ngspice -b vlnggen -- --top-module tonsi_ctrl_cosim tonsi_ctrl_cosim.v $(ROOT)/rtl/tonsi_ctrl.sv > vlnggen.log 2>&1
	@test -f $@ || { cat build/cosim/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

lint:
	verilator --lint-only -Wall rtl/tonsi_ctrl.sv
	verilator --lint-only -Wall --top-module tonsi_ctrl_cosim $(RTL)

synth:
	yosys -q -p "read_verilog -sv rtl/tonsi_ctrl.sv; synth -top tonsi_ctrl"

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
	  echo '.temp $(TEMP)'; \
	  echo '.param vdd=$(VDD)'; \
	  tail -n +2 tests/cases/sequence.sp | sed -e 's|$$ROOT/benches/controller.inc|controller.inc|' -e 's|^\.param mode=1$$|.param mode=$(MODE)|'; \
	} > $(SEQUENCE)/sequence.sp
	cd $(SEQUENCE) && ngspice -b sequence.sp > sequence.log 2>&1 || { tail -n 40 sequence.log; exit 1; }
	@sed -n '/^SEQUENCE FIGURES/,$$p' $(SEQUENCE)/sequence.log

# every test that CI runs: unit tests, lint, signoff run on each configuration
test: $(COSIM)
	bash tests/run.sh

# code 1 then code 128 back to back at one corner, for example make backtoback CORNER=ff_hot
CORNER ?= tt
backtoback: $(COSIM)
	signoff sim signoff/tonsi.toml backtoback --corner $(CORNER)

clean:
	rm -rf build
