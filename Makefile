# Yersub build, simulation and test targets

SIGNOFF  ?= signoff
CONFIG   := signoff/yersub.toml
BUILD    := build
LOGIC    := $(BUILD)/logic
PYTHON   ?= python3
RTL      := rtl/osc_trim.sv
# simulation model of the kit's clock gate, which synthesis takes from the Liberty
CELLS    := rtl/models/sg13g2_lgcp_1.sv
COSIM    := $(LOGIC)/osc_trim_cosim.so

.PHONY: all build lock typ test pytest signoff logic_bench logic_reset logic_flow logic_spice trim block layout layout-gds crossings model sweeps datasheet clean

all: build

build: $(COSIM) $(LOGIC)/osc_trim_bench $(LOGIC)/osc_trim_reset layout-gds

# d_cosim model of the trim logic
$(COSIM): $(RTL) rtl/osc_trim_cosim.v $(CELLS)
	rm -rf $(LOGIC)/cosim && mkdir -p $(LOGIC)/cosim
	cp $^ $(LOGIC)/cosim/
	cd $(LOGIC)/cosim && ngspice vlnggen -- --top-module osc_trim_cosim osc_trim_cosim.v osc_trim.sv $(notdir $(CELLS)) > vlnggen.log 2>&1
	test -s $(LOGIC)/cosim/osc_trim_cosim.so
	cp $(LOGIC)/cosim/osc_trim_cosim.so $@

$(LOGIC)/osc_trim_bench: $(RTL) $(CELLS) rtl/bench/osc_trim_bench.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

logic_bench: $(LOGIC)/osc_trim_bench
	vvp -n $<

$(LOGIC)/osc_trim_reset: $(RTL) $(CELLS) rtl/bench/osc_trim_reset.sv
	mkdir -p $(LOGIC)
	iverilog -g2012 -o $@ $^

logic_reset: $(LOGIC)/osc_trim_reset
	vvp -n $<

# stock ORFS flow on the logic, in build/flow
logic_flow:
	bash flow/run_flow.sh

# the routed logic as kit-cell SPICE, from the flow's results (make logic_flow first)
ROUTED   := $(BUILD)/flow/results/ihp-sg13g2/osc_trim/base
logic_spice:
	$(PYTHON) scripts/logic_spice.py $(ROUTED)/6_final.v $(ROUTED)/6_final.def flow/osc_trim_routed.sp

# Trim search in ngspice through d_cosim with Verilator, then the reset test and the flow.
# Every step runs even if one before it fails.
trim: $(COSIM) layout-gds
	status=0; \
	$(SIGNOFF) sim $(CONFIG) osc_trim --corner tt || status=1; \
	$(MAKE) -s logic_reset || status=1; \
	$(MAKE) -s logic_flow || status=1; \
	exit $$status

# Drawn power stage: GDS from the Magic script, then its own sign-off and the
# extracted netlist
PYTHON_EXE ?= python3
MAGICRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT   := $(BUILD)/layout

layout-gds:
	mkdir -p $(LAYOUT)
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/yersub_powerstage.tcl . < /dev/null > magic.log 2>&1
	test -s $(LAYOUT)/yersub_powerstage.gds

layout: layout-gds
	$(PYTHON_EXE) layout/powerstage_png.py $(LAYOUT)/yersub_powerstage.gds doc/powerstage_layout
	status=0; $(SIGNOFF) run signoff/yersub_powerstage.toml || status=$$?; \
	$(SIGNOFF) extract signoff/yersub_powerstage.toml && exit $$status

# Copy of the locked limits; CI compares it with `signoff run` and never runs this target.
lock:
	rsync -rl --exclude pending ../shared/lock/ .

typ: build
	$(SIGNOFF) sim $(CONFIG) steady --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, whole; each must pass
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: build
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

test: build pytest signoff

clean:
	rm -rf $(BUILD)

# One block testbench at one corner, for example: make block BENCH=regulator_loop CORNER=ss_cold
BENCH  ?= bias
CORNER ?= tt
block: build
	$(SIGNOFF) sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# The shortest bench of each block at the crossings, outside CI; the table goes into doc/crossings.md
CROSSINGS_CORES ?= 8
crossings: build
	status=0; $(SIGNOFF) run -j $(CROSSINGS_CORES) crossings/yersub_crossings.toml || status=$$?; \
	$(PYTHON) scripts/results_table.py crossings/yersub_crossings.toml build/signoff/yersub_crossings \
	  "From \`make crossings\` at commit $$(git rev-parse --short HEAD), $$(date -u +%Y-%m-%d)." doc/crossings.md; exit $$status

# The model against the whole circuit at typical: block parameters, the model, and the steady state
model: build
	$(SIGNOFF) sim $(CONFIG) model --corner tt

# Records too long for CI, into doc/sweeps.md and doc/sweeps/, with transistor points from a signoff run
# (RUN, CI's or `make signoff`'s)
sweeps: build
	rm -rf $(BUILD)/sweeps
	$(PYTHON) scripts/sweeps.py $(BUILD)/sweeps doc $(RUN) "$(RUN_NAME)"

# The datasheet from a signoff run of $(CONFIG) (CI's, or `make signoff`) and the sweeps' record
RUN      ?= $(BUILD)/signoff/yersub
RUN_NAME ?= the signoff run at commit $(shell git rev-parse --short HEAD)
datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN) "$(RUN_NAME)" doc/sweeps/sweeps.json doc/datasheet.md
