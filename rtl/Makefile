# Logic builds: d_cosim library, testbenches, smoke deck and a synthesis check.
# Paths are relative to rtl/, so call it as make -C rtl TARGET.

BUILD           ?= ../build
COSIM_DIR       := $(BUILD)/cosim
SMOKE_DIR       := $(BUILD)/cosim_smoke
TB_DIR          := $(BUILD)/rtl_tb
SYNTH_DIR       := $(BUILD)/rtl_synth
DIVIDER_LATENCY := $(shell sed -n 's/.*DIVIDER_LATENCY *= *\([0-9]*\).*/\1/p' pll_pkg.sv)

RTL       := pll_pkg.sv mash111.sv dad_codes.sv pll_div.sv
COSIM_TOP := cosim_div.v
CHANNELS  := pll_div_channels.sv
SETTLE    := cosim_settle.v divider_model.sv
CTRL      := $(addprefix ../,$(shell cat pll_ctrl.f))

.PHONY: all cosim smoke test synth clean FORCE

all: cosim

cosim: $(COSIM_DIR)/cosim_div.so $(COSIM_DIR)/cosim_settle.so

# The latency stamp rebuilds the library when DIVIDER_LATENCY changes.
$(COSIM_DIR)/latency: FORCE
	@mkdir -p $(COSIM_DIR)
	@echo $(DIVIDER_LATENCY) | cmp -s - $@ || echo $(DIVIDER_LATENCY) > $@

# vlnggen names the library after the first .v argument and works in the current folder.
$(COSIM_DIR)/cosim_div.so: $(COSIM_TOP) $(CHANNELS) $(RTL) $(COSIM_DIR)/latency
	rm -rf $(COSIM_DIR)/cosim_div_obj_dir $@
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cosim_div -GDIVIDER_LATENCY=$(DIVIDER_LATENCY) \
		$(abspath $(COSIM_TOP) $(CHANNELS) $(RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no $@"; exit 1; }

# settling run: the same logic around the behavioural divider
$(COSIM_DIR)/cosim_settle.so: $(SETTLE) $(CHANNELS) $(RTL) $(COSIM_DIR)/latency
	rm -rf $(COSIM_DIR)/cosim_settle_obj_dir $@
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module cosim_settle -GDIVIDER_LATENCY=$(DIVIDER_LATENCY) \
		$(abspath $(SETTLE) $(CHANNELS) $(RTL)) > vlnggen_settle.log 2>&1 \
		|| { cat vlnggen_settle.log; exit 1; }
	@test -f $@ || { cat $(COSIM_DIR)/vlnggen_settle.log; echo "vlnggen made no $@"; exit 1; }

smoke: $(COSIM_DIR)/cosim_div.so
	@mkdir -p $(SMOKE_DIR)
	cd $(SMOKE_DIR) && ngspice -b $(abspath ../benches/cosim_smoke.sp) > cosim_smoke.log 2>&1 \
		|| { cat cosim_smoke.log; exit 1; }
	@grep -E '^[a-z_]+ = ' $(SMOKE_DIR)/cosim_smoke.log

test:
	BUILD=$(abspath $(BUILD)) ./tb/run_tests.sh

# generic cells as the check asks, then a count mapped to the typical sky130_fd_sc_hd library
TYPICAL_LIB ?= $(FLOW_HOME)/platforms/sky130hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
MAP_SCRIPT  := dfflibmap -liberty $(TYPICAL_LIB); abc -liberty $(TYPICAL_LIB); opt_clean; stat -liberty $(TYPICAL_LIB)

synth:
	@mkdir -p $(SYNTH_DIR)
	yosys -q -l $(SYNTH_DIR)/synth.log -p 'read_slang $(CTRL); synth -top pll_ctrl; stat' > /dev/null
	@grep -E '^ +[0-9]+ cells$$' $(SYNTH_DIR)/synth.log | tail -1 | sed 's/^ */generic: /'
	yosys -q -l $(SYNTH_DIR)/mapped.log -p 'read_slang $(CTRL); synth -top pll_ctrl; $(MAP_SCRIPT)' > /dev/null
	@grep -E '^ +[0-9]+ .*cells$$' $(SYNTH_DIR)/mapped.log | tail -1 | awk '{print "sky130_fd_sc_hd: " $$1 " cells"}'
	@grep -E 'Chip area' $(SYNTH_DIR)/mapped.log | tail -1

clean:
	rm -rf $(COSIM_DIR) $(SMOKE_DIR) $(TB_DIR) $(SYNTH_DIR)
