# Logic build and tests

RTL_BUILD   ?= build/rtl
RTL_SOURCES := $(shell cat rtl/sources.f)
RTL_VVP     := $(RTL_BUILD)/aramdll_logic.vvp
RTL_STUB    := tests/rtl/ring_stub.sv
IVERILOG    ?= iverilog
VVP         ?= vvp
NGSPICE     ?= ngspice
YOSYS       ?= yosys

.PHONY: rtl test-rtl rtl-integrator rtl-reset rtl-registers rtl-count rtl-search rtl-sequence rtl-cosim rtl-synth

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES) rtl/sources.f
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s aramdll_logic -o $@ -c rtl/sources.f

$(RTL_BUILD)/tb_integrator.vvp: rtl/bb_integrator.sv rtl/lock_detect.sv tests/rtl/tb_integrator.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tb_integrator -o $@ $^

$(RTL_BUILD)/tb_count.vvp: rtl/synchronizer.sv rtl/edge_counter.sv tests/rtl/tb_count.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tb_count -o $@ $^

$(RTL_BUILD)/tb_sar.vvp: rtl/sar_search.sv tests/rtl/tb_sar.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tb_sar -o $@ $^

$(RTL_BUILD)/tb_%.vvp: $(RTL_SOURCES) $(RTL_STUB) tests/rtl/tb_%.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tb_$* -o $@ $(RTL_SOURCES) $(RTL_STUB) tests/rtl/tb_$*.sv

test-rtl: rtl-integrator rtl-reset rtl-registers rtl-count rtl-search rtl-sequence rtl-cosim rtl-synth

# Lock from +4 and -4 LSB against the listed misses
rtl-integrator: $(RTL_BUILD)/tb_integrator.vvp tests/rtl/known_misses.txt
	$(VVP) -n $< +misses=tests/rtl/known_misses.txt

# No unknown output after reset
rtl-reset: $(RTL_BUILD)/tb_reset.vvp
	$(VVP) -n $<

# Refuse writes out of range, to STATUS and CAUSE and to unused addresses
rtl-registers: $(RTL_BUILD)/tb_registers.vvp
	$(VVP) -n $<

# Count ring edges to one period at every start phase
rtl-count: $(RTL_BUILD)/tb_count.vvp
	$(VVP) -n $<

# Search lines with the target inside, at both ends and out of reach
rtl-search: $(RTL_BUILD)/tb_sar.vvp
	$(VVP) -n $<

# Step through the states around a ring stub
rtl-sequence: $(RTL_BUILD)/tb_sequence.vvp
	$(VVP) -n $<

# Run the logic inside ngspice
rtl-cosim: $(RTL_VVP)
	$(NGSPICE) -b tests/cases/cosim/smoke.sp > $(RTL_BUILD)/smoke.log 2>&1 || { grep -e FAIL -e FATAL -e smoke: $(RTL_BUILD)/smoke.log; exit 1; }
	@grep -e "^t = " -e "smoke:" $(RTL_BUILD)/smoke.log

# Synthesize without latches and report the cells
rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top aramdll_logic; \
	    select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_*; tee -o $(RTL_BUILD)/synth_stat.txt stat"
	@grep -E "^ +[0-9]+ +cells" $(RTL_BUILD)/synth_stat.txt | tail -1
