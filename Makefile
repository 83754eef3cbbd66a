BUILD := build
COSIM := $(BUILD)/cosim
RTL := rtl/minstim_ctrl.sv
COSIM_RTL := rtl/minstim_ctrl_cosim.sv $(RTL)

.PHONY: all channel test measure-test logic cosim model synth flow leaves-plot crossed sweeps datasheet clean

CONFIG := signoff/minstim.toml
# one configuration a drawn leaf outside the core, each signed off on its own
LEAF_CONFIGS := $(patsubst %,signoff/%.toml,bias ref_amp_sink ref_amp_source return_switch readout rdo_ota latch_comp ls_up ls_down)
CONFIGS := signoff/core.toml signoff/minstim.toml $(LEAF_CONFIGS)

all: channel

# the whole channel at the typical corner
channel: cosim model layout
	signoff sim $(CONFIG) channel --corner tt_3v3_27c

# every test, then sign-off of every configuration; the pending list is printed either way
# the configurations run side by side, each into its own log, which is printed once it ends
# the builds and short tests before sign-off are independent, so they run eight at a time
test:
	$(MAKE) -j8 cosim model layout measure-test logic synth
	mkdir -p $(BUILD)/logs
	status=0; pids=""; for config in $(CONFIGS); do \
		signoff run $$config > $(BUILD)/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	set -- $$pids; for config in $(CONFIGS); do \
		wait $$1 || status=1; shift; \
		cat $(BUILD)/logs/$$(basename $$config .toml).log; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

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

# the output stage's Verilog-A model, loaded by every simulation of the channel's configuration
model: $(BUILD)/model/minstim_driver.osdi

$(BUILD)/model/minstim_driver.osdi: model/minstim_driver.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

SYNTH_SCRIPT := read_slang $(RTL); synth -top minstim_ctrl; check -assert; \
	select -assert-none t:$$dlatch t:$$adlatch t:$$_DLATCH_* t:$$_DLATCHSR_*; stat

synth:
	mkdir -p $(BUILD)/synth
	yosys -q -l $(BUILD)/synth/yosys.log -p '$(SYNTH_SCRIPT)'

# the controller through the stock OpenROAD flow, as its sign-off bench runs it; output in build/flow
flow:
	tclsh flow/run.tcl

# drawn leaves, one Magic script each
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := servo_amp_sink servo_amp_source sink_array source_array ls_up ls_down bias ref_amp_sink ref_amp_source return_switch latch_comp rdo_ota readout

.PHONY: layout
layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

# magic stays at its prompt after a script error and exits 0, so stdin is closed and the GDS checked
$(BUILD)/layout/%.gds: layout/%.tcl layout/draw.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	LAYOUT_DIR=$(BUILD)/layout $(MAGIC) $< < /dev/null > $(BUILD)/layout/$*.log 2>&1; \
		test -s $@ || { cat $(BUILD)/layout/$*.log; exit 1; }
	@! grep -n "must be at least" $(BUILD)/layout/$*.log || { rm -f $@; echo "$*: the kit skipped an undersized via"; exit 1; }
	@grep area $(BUILD)/layout/$*.log

$(BUILD)/layout/latch_comp.gds $(BUILD)/layout/rdo_ota.gds $(BUILD)/layout/readout.gds: layout/rows.tcl

# readout places the amplifier's own cell from its GDS
$(BUILD)/layout/readout.gds: $(BUILD)/layout/rdo_ota.gds

# the picture of every drawn leaf in the README and the datasheet
leaves-plot: layout
	$(PYTHON_EXE) layout/plot_leaves.py

# each block's shortest bench once at the crossed corners, outside CI; the figures go to
# doc/crossed_corners.csv, which this target generates, missed rows included, and the full
# printout to build/crossed.log; the target fails when signoff sim does
CROSSED_CORNERS := ss_4v6_0c,ss_2v5_70c,ff_2v5_70c,ff_2v5_0c,ss_2v5_0c_rc_low,ff_4v6_70c_rc_high,sf_2v5_0c,fs_2v5_70c
CROSSED_BENCHES := fullscale stability readout wakeup pulse

crossed: cosim model layout
	signoff sim crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
		--out $(BUILD)/crossed > $(BUILD)/crossed.log 2>&1; status=$$?; cat $(BUILD)/crossed.log; \
		tclsh crossed/table.tcl $(BUILD)/crossed/spec/values.csv > doc/crossed_corners.csv || exit 1; \
		exit $$status

# the model bench at the three corners, outside CI; its full-scale curves and efficiency table go
# to doc/model_sweeps.csv, which this target generates and doc/plot.sh draws
SWEEP_CORNERS := tt_3v3_27c,ss_2v5_0c,ff_4v6_70c

sweeps: cosim model layout
	rm -rf $(BUILD)/sweeps
	signoff sim $(CONFIG) model --corner $(SWEEP_CORNERS) --out $(BUILD)/sweeps
	tclsh doc/sweeps.tcl $(BUILD)/sweeps doc/model_sweeps.csv

# the curves of doc/datasheet.rst, from the last sign-off run of the channel and doc/model_sweeps.csv
datasheet:
	doc/plot.sh $(BUILD)/signoff/minstim doc/model_sweeps.csv

clean:
	rm -rf $(BUILD)
