# Loop logic build and tests

RTL_BUILD   ?= build/rtl
RTL_SOURCES := $(shell cat rtl/sources.f)
RTL_VVP     := $(RTL_BUILD)/aramdll_loop.vvp
IVERILOG    ?= iverilog
VVP         ?= vvp
NGSPICE     ?= ngspice
YOSYS       ?= yosys

.PHONY: rtl test-rtl rtl-integrator rtl-reset rtl-plusargs rtl-cosim rtl-synth

rtl: $(RTL_VVP)

$(RTL_VVP): $(RTL_SOURCES) rtl/sources.f
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s aramdll_loop -o $@ -c rtl/sources.f

$(RTL_BUILD)/tb_integrator.vvp: rtl/bb_integrator.sv rtl/lock_detect.sv tests/rtl/tb_integrator.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tb_integrator -o $@ $^

$(RTL_BUILD)/tb_reset.vvp: $(RTL_SOURCES) tests/rtl/tb_reset.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s tb_reset -o $@ $^

test-rtl: rtl-integrator rtl-reset rtl-plusargs rtl-cosim rtl-synth

# Lock from +4 and -4 LSB against the listed misses
rtl-integrator: $(RTL_BUILD)/tb_integrator.vvp tests/rtl/known_misses.txt
	$(VVP) -n $< +misses=tests/rtl/known_misses.txt

# No unknown output after reset
rtl-reset: $(RTL_BUILD)/tb_reset.vvp
	$(VVP) -n $<

# Refuse presets out of range
rtl-plusargs: $(RTL_VVP)
	@for arg in +coarse=16 +coarse=-1 +coarse=7x +coarse= +fine=256 +fine=0x10 +frac=4; do \
	    echo "rtl-plusargs: $$arg must stop vvp"; \
	    if $(VVP) -n $(RTL_VVP) $$arg > $(RTL_BUILD)/plusargs.log 2>&1; then \
	        cat $(RTL_BUILD)/plusargs.log; echo "rtl-plusargs: $$arg was accepted"; exit 1; \
	    fi; \
	    grep -q "aramdll_loop: +" $(RTL_BUILD)/plusargs.log || { cat $(RTL_BUILD)/plusargs.log; exit 1; }; \
	done
	@echo "rtl-plusargs: in-range presets must start"
	$(VVP) -n $(RTL_VVP) +coarse=15 +fine=255 +frac=0

# Run the logic inside ngspice
rtl-cosim: $(RTL_VVP)
	$(NGSPICE) -b tests/cases/cosim/smoke.sp > $(RTL_BUILD)/smoke.log 2>&1 || { grep -e FAIL -e FATAL -e smoke: $(RTL_BUILD)/smoke.log; exit 1; }
	@grep -e "^t = " -e "smoke:" $(RTL_BUILD)/smoke.log

# Synthesize without latches and report the cells
rtl-synth: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	$(YOSYS) -q -l $(RTL_BUILD)/synth.log -p "read_slang $(RTL_SOURCES); synth -top aramdll_loop; \
	    select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_*; tee -o $(RTL_BUILD)/synth_stat.txt stat"
	@grep -E "^ +[0-9]+ +cells" $(RTL_BUILD)/synth_stat.txt | tail -1
