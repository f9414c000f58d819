BUILD := build
SIGNOFF := signoff/bakpuf.toml
CORE_SIGNOFF := signoff/bakpuf_core.toml
ENROL_RUN := $(BUILD)/signoff/bakpuf.sim.enrol/spec/enrol/tt
LAYOUT := $(BUILD)/layout/puf_core.gds
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: build rtl logic logic-figures cosim ctrl-spice flow demo test sigma plots layout layout-plot crossings ctrl-margin

build: rtl cosim ctrl-spice layout

rtl: $(BUILD)/rtl/puf_ctrl.vvp

# The clock-gate model is for Icarus only. Synthesis and the flow take the Liberty cell.
CLOCK_GATE := rtl/sky130_fd_sc_hd__dlclkp_1.v

$(BUILD)/rtl/puf_ctrl.vvp: rtl/puf_ctrl.sv $(CLOCK_GATE)
	@mkdir -p $(dir $@)
	@iverilog -g2012 -Wall -o $@ $^

# CONTROLLER TESTBENCH
# The testbench prints its failures and unknown outputs and finishes normally either way, and
# logic fails unless both are 0. signoff voids every figure of a bench command that exits
# non-zero, so its bench is logic-figures, which fails only when the simulation did not run to
# its figures, and a failing testbench still reaches the rows as a value.
LOGIC_LOG := $(BUILD)/logic/logic.log

logic: logic-figures
	@awk '/^(failures|unknown_after_reset) = / { if ($$3 != 0) bad = 1 } END { exit bad }' $(LOGIC_LOG) \
		|| { echo "logic: the testbench reported failures or unknown outputs" >&2; exit 1; }

logic-figures: rtl/puf_ctrl.sv $(CLOCK_GATE) tb/puf_ctrl_tb.sv
	@mkdir -p $(BUILD)/logic
	@iverilog -g2012 -o $(BUILD)/logic/puf_ctrl_tb.vvp tb/puf_ctrl_tb.sv rtl/puf_ctrl.sv $(CLOCK_GATE)
	@status=0; vvp -n $(BUILD)/logic/puf_ctrl_tb.vvp > $(LOGIC_LOG) 2>&1 || status=$$?; \
	cat $(LOGIC_LOG); \
	if [ $$status -ne 0 ]; then echo "logic: vvp exited with $$status" >&2; exit 1; fi; \
	for figure in failures unknown_after_reset; do \
		grep -Eq "^$$figure = [0-9]+$$" $(LOGIC_LOG) || { echo "logic: no $$figure printed" >&2; exit 1; }; \
	done

cosim: $(BUILD)/cosim/puf_ctrl_cosim.vvp

$(BUILD)/cosim/puf_ctrl_cosim.vvp: benches/puf_ctrl_cosim.sv rtl/puf_ctrl.sv $(CLOCK_GATE)
	@mkdir -p $(dir $@)
	@iverilog -g2012 -o $@ $^

# DEMO
# Calibration, enrolment and a key read at tt, with the controller in d_cosim and the drawn core.
demo: cosim layout
	signoff sim $(SIGNOFF) enrol --corner tt
	@grep -E '^(mask|key) by cell' $(ENROL_RUN)/post.log

# TESTS
# Both configurations run side by side, the drawn core's on two cores. Each log is printed
# whole, and the target fails if either run fails.
test: build
	python3 -m pytest -q tests
	@status=0; \
	signoff run $(CORE_SIGNOFF) -j 2 > $(BUILD)/signoff_core.log 2>&1 & core=$$!; \
	signoff run $(SIGNOFF) -j 8 || status=1; \
	wait $$core || status=1; \
	cat $(BUILD)/signoff_core.log; \
	exit $$status

# SKEW FROM THE CELL PAIR
# Mismatch of 256 cells at tt, and the ladder step that keeps 70 % of them.
sigma:
	python3 scripts/cell_sigma.py --pairs 256 --seed 1 --keep 0.70

# CONTROLLER AS STANDARD CELLS
ctrl-spice: $(BUILD)/ctrl/puf_ctrl.spice

$(BUILD)/ctrl/puf_ctrl.spice: rtl/puf_ctrl.sv scripts/synth_ctrl.sh scripts/ctrl_spice.py
	@scripts/synth_ctrl.sh $(dir $@)

# STOCK ORFS FLOW
# Synthesis reads the RTL alone and never a cell model.
flow:
	@scripts/flow.sh rtl/puf_ctrl.sv

# PLOTS
# The datasheet's curves, each from a fresh run: the trim transfer over 20 mismatch samples at
# slow_cold, the model's keep and error rates at tt, and the first reads at slow_cold.
plots: build
	signoff sim $(SIGNOFF) trim --corner slow_cold --out $(BUILD)/plots/trim
	signoff sim $(SIGNOFF) model --corner tt --out $(BUILD)/plots/model
	signoff sim $(SIGNOFF) read --corner slow_cold --out $(BUILD)/plots/read
	python3 scripts/plot_trim.py $(BUILD)/plots/trim/spec/trim doc/plots/trim_slow_cold.png
	python3 scripts/plot_model.py $(BUILD)/plots/model/spec/model/tt/parameters.json doc/plots/model_tt.png
	python3 scripts/plot_read.py $(BUILD)/plots/read/spec/read/slow_cold doc/plots/read_slow_cold.png

# CONTROLLER MARGIN
# Calibration of the synthesised controller at the sign-off reltol of 1e-4, about 25 minutes, by
# hand. The supply bench in CI runs it at 5e-4 through calibration, idle and reads. signoff sim
# prints the bench's figures in its command.log and then fails the run, because the controller's
# netlist comes from make ctrl-spice and not from the netlist that signoff hands the bench.
ctrl-margin: build
	signoff sim benches/margin.toml ctrl_margin --corner tt --out $(BUILD)/ctrl_margin

# CROSSINGS
# Each block's shortest bench once at slow_cold and at three crossings that the corners leave out,
# by hand and never in CI. Every bench runs even after one misses a row, and the target fails at the end.
# signoff sim takes no single mismatch sample. core_dc's sampled rows are left out with --samples 0,
# and trim runs the first two of its fixed seeds.
crossings: build
	@status=0; corners=slow_cold,fast_hot_low_vdd,slow_cold_rc_low,fast_hot_rc_high; \
	for bench in core_dc ota; do \
		signoff sim benches/crossings.toml $$bench --corner $$corners --samples 0 -j 3 --out $(BUILD)/crossings/$$bench || status=1; \
	done; \
	signoff sim benches/crossings.toml trim --corner $$corners --samples 2 -j 3 --out $(BUILD)/crossings/trim || status=1; \
	signoff sim benches/crossings.toml read --corner $$corners -j 3 --out $(BUILD)/crossings/read || status=1; \
	signoff sim benches/crossings.toml supply --corner fast_hot_low_vdd -j 3 --out $(BUILD)/crossings/supply || status=1; \
	exit $$status

# LAYOUT
# Magic returns 0 even when the script fails, so the GDS itself is the test.
layout: $(LAYOUT)

$(LAYOUT): layout/puf_core.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	@magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@test -s $@ || { grep -i error $(BUILD)/layout/magic.log; exit 1; }

layout-plot: layout
	$${PYTHON_EXE:-python3} scripts/plot_layout.py $(LAYOUT) doc/plots/puf_core_layout.png
