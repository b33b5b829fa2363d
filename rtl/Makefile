ROOT  := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD := $(ROOT)/build
RTL   := $(ROOT)/rtl/cal_search.sv $(ROOT)/rtl/cal_search_cosim.sv

.PHONY: cosim test clean

cosim: $(BUILD)/cal_search.so $(BUILD)/cal_search_w8.so $(BUILD)/cal_search_w12.so

# vlnggen names its library after a .v source and falls back to a bare ".so"
# for .sv sources, so each build gets its own folder and the result is renamed.
$(BUILD)/cal_search.so: $(RTL)
	rm -rf $(BUILD)/cosim/default && mkdir -p $(BUILD)/cosim/default
	cd $(BUILD)/cosim/default && ngspice vlnggen -- --top-module cal_search_cosim $(RTL) > vlnggen.log 2>&1
	mv $(BUILD)/cosim/default/.so $@

# Short settle waits for the transistor runs from a preset: 8 cycles for the whole bench, 12 for the
# cold-start review run.
$(BUILD)/cal_search_w8.so: $(RTL)
	rm -rf $(BUILD)/cosim/w8 && mkdir -p $(BUILD)/cosim/w8
	cd $(BUILD)/cosim/w8 && ngspice vlnggen -- --top-module cal_search_cosim -GW0=8 $(RTL) > vlnggen.log 2>&1
	mv $(BUILD)/cosim/w8/.so $@

$(BUILD)/cal_search_w12.so: $(RTL)
	rm -rf $(BUILD)/cosim/w12 && mkdir -p $(BUILD)/cosim/w12
	cd $(BUILD)/cosim/w12 && ngspice vlnggen -- --top-module cal_search_cosim -GW0=12 $(RTL) > vlnggen.log 2>&1
	mv $(BUILD)/cosim/w12/.so $@

test:
	$(ROOT)/tests/logic/run.sh

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/cal_search.so $(BUILD)/cal_search_w8.so $(BUILD)/cal_search_w12.so
