# Logic lint and the d_cosim libraries for the loop benches

RTL_SOURCES := rtl/pll_pkg.sv rtl/bit_sync.sv rtl/reset_sync.sv rtl/control_crossing.sv \
               rtl/quotient.sv rtl/regs.sv rtl/watchdog.sv rtl/sequencer.sv rtl/tdc_decode.sv \
               rtl/loop_filter.sv rtl/lock_detect.sv rtl/band_count.sv rtl/gain_trim.sv \
               rtl/band_step.sv rtl/code_register.sv rtl/pll_ctrl.sv
COSIM_DIR := build/cosim
# generic synthesis, which must leave no latch
SYNTH := hierarchy -check -top pll_ctrl; synth -top pll_ctrl; \
         select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_SR_*; \
         tee -q -o build/rtl/synth_stat.txt stat

.PHONY: rtl-lint cosim

rtl-lint:
	verilator --lint-only -Wall --top-module pll_ctrl $(RTL_SOURCES)
	mkdir -p build/rtl
	iverilog -g2012 -s pll_ctrl -o build/rtl/pll_ctrl.vvp $(RTL_SOURCES)
	yosys -q -p 'read_slang $(RTL_SOURCES) --top pll_ctrl; $(SYNTH)'
	grep -m1 ' cells$$' build/rtl/synth_stat.txt
	verilator --lint-only -Wall --top-module pll_cosim $(RTL_SOURCES) benches/cosim/pll_cosim.sv
	verilator --lint-only -Wall benches/behav/divider_behav.sv

cosim: $(COSIM_DIR)/pll_ctrl.so $(COSIM_DIR)/divider_behav.so

$(COSIM_DIR)/pll_ctrl.so: $(RTL_SOURCES) benches/cosim/pll_cosim.sv benches/cosim/build.py
	python3 benches/cosim/build.py $@ --top pll_cosim --inputs in_a,in_b,in_c \
	    --outputs out_a,out_b,out_c,out_d $(RTL_SOURCES) benches/cosim/pll_cosim.sv

$(COSIM_DIR)/divider_behav.so: benches/behav/divider_behav.sv benches/cosim/build.py
	python3 benches/cosim/build.py $@ --top divider_behav --inputs in --outputs out \
	    benches/behav/divider_behav.sv
