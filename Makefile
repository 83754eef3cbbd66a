BUILD := build
COSIM := $(BUILD)/cosim
RTL := rtl/minstim_ctrl.sv
COSIM_RTL := rtl/minstim_ctrl_cosim.sv $(RTL)

.PHONY: all channel test measure-test logic cosim synth clean

CONFIG := signoff/minstim.toml

all: channel

# the whole channel at the typical corner
channel: cosim
	signoff sim $(CONFIG) channel --corner tt_3v3_27c

# every test, then sign-off of every configuration; the pending list is printed either way
test: cosim measure-test logic
	signoff run $(CONFIG); status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

measure-test:
	tclsh tests/measure.test

logic:
	tclsh tb/run_logic.tcl

cosim: $(COSIM)/minstim_ctrl_cosim.so

# vlnggen names its library after the first .v source, so with .sv sources it writes .so
$(COSIM)/minstim_ctrl_cosim.so: $(COSIM_RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && ngspice vlnggen -- --top-module minstim_ctrl_cosim -Wall \
		$(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM)/.so || { cat $(COSIM)/vlnggen.log; exit 1; }
	mv $(COSIM)/.so $@

SYNTH_SCRIPT := read_slang $(RTL); synth -top minstim_ctrl; check -assert; \
	select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*; stat

synth:
	mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/yosys.log -p '$(SYNTH_SCRIPT)'

clean:
	rm -rf $(BUILD)
