# Loop model: a Verilator binary of the runner's testbench around the real logic

BUILD  ?= ../build/model
RTL    := $(addprefix ../,$(shell cat ../rtl/pll_ctrl.f))
MODEL  := $(addprefix ../,$(shell cat model.f)) model_bench.sv
BINARY := $(BUILD)/Vmodel_bench

.PHONY: all clean

all: $(BINARY)

# -O1 on the generated C++ halves the build time and slows the runs by a few percent only.
$(BINARY): ../rtl/pll_ctrl.f model.f $(RTL) $(MODEL) Makefile
	@mkdir -p $(BUILD)
	verilator --binary --timing -j 4 --top-module model_bench -Wno-fatal -Wno-lint -Wno-style \
		--timescale 1ps/1fs -CFLAGS -O1 --Mdir $(BUILD)/obj -o $(abspath $(BINARY)) \
		$(RTL) $(MODEL) > $(BUILD)/verilator.log 2>&1 || { cat $(BUILD)/verilator.log; exit 1; }

clean:
	rm -rf $(BUILD)
