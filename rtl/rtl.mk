RTL_BUILD    := build/rtl
RTL_SOURCES  := rtl/sylis_seq.sv
RTL_COSIM    := $(RTL_BUILD)/sylis_seq_cosim.vvp
RTL_JSON     := $(RTL_BUILD)/sylis_seq_cells.json
RTL_CELLS_V  := $(RTL_BUILD)/sylis_seq_cells.v
RTL_CELLS    := $(RTL_BUILD)/sylis_seq_cells.spice

# recursive, so a missing PDK_ROOT stops only the recipes that read it
RTL_KIT      = $(or $(PDK_ROOT),$(error PDK_ROOT is not set))/sky130A/libs.ref/sky130_fd_sc_hd
RTL_LIBERTY  = $(RTL_KIT)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_KIT_SPICE = $(RTL_KIT)/spice/sky130_fd_sc_hd.spice

# the low-power cells carry extra supply pins that the converter does not wire
RTL_DONT_USE := sky130_fd_sc_hd__lpflow_*

.PHONY: rtl rtl-clean

rtl: $(RTL_COSIM) $(RTL_CELLS)

$(RTL_BUILD):
	mkdir -p $@

$(RTL_COSIM): $(RTL_SOURCES) rtl/sylis_seq_cosim.sv | $(RTL_BUILD)
	iverilog -g2012 -Wall -s sylis_seq_cosim -o $@ $^

$(RTL_JSON) $(RTL_CELLS_V) &: $(RTL_SOURCES) rtl/rtl.mk | $(RTL_BUILD)
	test -f $(RTL_LIBERTY)
	TMPDIR=/tmp yosys -q -l $(RTL_BUILD)/synth.log -p "\
	    read_liberty -lib $(RTL_LIBERTY); \
	    read_slang $(RTL_SOURCES) --top sylis_seq; \
	    hierarchy -check -top sylis_seq; \
	    synth -top sylis_seq -flatten; \
	    dfflibmap -liberty $(RTL_LIBERTY) -dont_use $(RTL_DONT_USE); \
	    abc -liberty $(RTL_LIBERTY) -dont_use $(RTL_DONT_USE); \
	    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	    opt_clean -purge; \
	    check -assert -noinit; \
	    tee -o $(RTL_BUILD)/synth_stat.txt stat -liberty $(RTL_LIBERTY); \
	    write_json $(RTL_JSON); \
	    write_verilog -noattr $(RTL_CELLS_V)"

$(RTL_CELLS): $(RTL_JSON) rtl/cells_to_spice.py
	python3 rtl/cells_to_spice.py $(RTL_JSON) $(RTL_KIT_SPICE) $(RTL_LIBERTY) $@

rtl-clean:
	rm -rf $(RTL_BUILD)
