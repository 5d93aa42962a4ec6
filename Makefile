CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BUILD := build
CORNER ?= tt
FOUT ?= 6.0e9
X ?= 1
JOBS ?= 4

measure_sources := tools/measure/wave.cpp tools/measure/measure.cpp
measure_headers := tools/measure/wave.hpp tools/measure/measure.hpp

.PHONY: all tools test loop loop-runs bands pfd cp pfdcp divider bias dcc comparator first-trial model-crossings comparator-groups pump-table preset-table loop-behavioural crossings wireload duty duty-loop clean

all: tools

tools: $(BUILD)/bin/vmeas $(BUILD)/bin/measure_test

$(BUILD)/bin/vmeas: tools/measure/vmeas.cpp $(measure_sources) $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/measure/vmeas.cpp $(measure_sources)

$(BUILD)/bin/measure_test: tests/measure_test.cpp tests/check.hpp $(measure_sources) $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/measure -o $@ tests/measure_test.cpp $(measure_sources)

test: tools $(BUILD)/bin/model_test $(BUILD)/bin/noise_test $(BUILD)/bin/vesband_model
	$(BUILD)/bin/measure_test
	$(BUILD)/bin/model_test
	$(BUILD)/bin/noise_test
	bash tests/vmeas_cli.sh $(BUILD)/bin/vmeas tests/cases
	bash tests/wireload_test.sh
	bash tests/comparator_figures_test.sh
	bash tests/duty_test.sh
	bash tests/flow_test.sh
	bash tests/preset_table_test.sh
	bash tests/step_compare_test.sh
	bash tests/model_crossings_test.sh

bands pfd cp pfdcp divider bias: tools
	CORNER=$(CORNER) FOUT=$(FOUT) X=$(X) bash benches/$@.sh

# the whole transistor loop, by hand; sign-off runs the settling run and the ten locked cycles instead
loop: tools
	CORNER=$(CORNER) FOUT=$(FOUT) X=$(X) bash benches/loop_whole.sh

loop-runs: tools
	CORNER=$(CORNER) FOUT=$(FOUT) X=$(X) bash benches/loop.sh

dcc: tools
	CORNER=$(CORNER) X=$(X) bash benches/dcc_tt.sh

comparator: tools
	CORNER=$(CORNER) X=$(X) bash benches/comparator.sh

# the model's loop at 3 and 6 GHz at the crossings of supply and temperature on the corner's process
model-crossings: tools $(BUILD)/bin/vesband_model
	CORNER=$(CORNER) bash benches/model_crossings.sh

# the band search's first trial after the bias start, which sign-off runs at ss and -40 C alone
first-trial: tools
	CORNER=$(CORNER) X=$(X) bash benches/first_trial.sh

# the comparator's seeds with mismatch on one group of devices at a time, outside sign-off
comparator-groups: tools
	CORNER=$(CORNER) X=$(X) COMPARATOR_JOBS=$(or $(GROUP_JOBS),1) bash benches/comparator_groups.sh

duty: tools
	CORNER=$(CORNER) X=$(X) bash benches/duty.sh

# the ten-seed closed duty loop, the logic in Icarus around the transistor corrector, by hand
duty-loop: tools
	CORNER=$(CORNER) X=$(X) bash benches/duty_loop.sh

# every bench with corners at X times the wire loads and at the estimate, into doc/wireload.md
wireload: tools
	X=$(X) JOBS=$(or $(WIRELOAD_JOBS),2) BASE=$(BASE) bash tools/wireload.sh

# each block's shortest bench at the crossings of supply, temperature and passives, outside sign-off
crossings: tools
	JOBS=$(JOBS) bash benches/crossings.sh

# the per-ratio restart preset comes from the typical divider run
preset-table: tools
	CORNER=tt bash benches/divider.sh > /dev/null
	awk -f tools/preset_table.awk $(BUILD)/runs/divider/tt/first_edge.txt > benches/preset_table.txt

# the per-band pump table comes from the model bench's fits at every corner, each code the best over
# the target sweep of its band, and from its fits at the crossings of supply and temperature, where the
# bands that the search picks at 3 and 6 GHz are held to the specification's bandwidth
pump-table: tools $(BUILD)/bin/vesband_model
	printf '%s\n' model.sh:tt model.sh:ss model.sh:ff model_crossings.sh:tt model_crossings.sh:ss model_crossings.sh:ff | \
		tr ':' ' ' | xargs -P $(JOBS) -L 1 sh -c 'CORNER=$$1 FIT_ONLY=1 bash benches/$$0 > /dev/null'
	$(BUILD)/bin/vesband_model table $(foreach corner,tt ss ff,--fit $(model_runs)/model/$(corner)/fit.txt) \
		$$(for fit in $(model_runs)/model_crossings/*/*/fit.txt; do printf -- '--crossing %s ' "$$fit"; done) \
		> benches/pump_table.txt.new
	mv benches/pump_table.txt.new benches/pump_table.txt

loop-behavioural:
	mkdir -p $(BUILD)/runs/loop_behavioural
	cd $(BUILD)/runs/loop_behavioural && ngspice -b $(CURDIR)/benches/loop_behavioural.sp

# control logic: lint, synthesis read, reset test and the bench closed around the model
rtl_sources := rtl/vesband_ctrl.sv rtl/vesband_search.sv rtl/vesband_lock.sv rtl/vesband_regs.sv rtl/vesband_duty.sv
logic_model_sources := model/loop.cpp model/plant.cpp model/fit.cpp

.PHONY: lint synth-check logic-reset logic-bench flow flow-png

rtl/vesband_pump_table.svh: benches/pump_table.txt tools/pump_table_sv.awk
	awk -f tools/pump_table_sv.awk benches/pump_table.txt > $@.new
	mv $@.new $@

rtl/vesband_preset_table.svh: benches/preset_table.txt tools/preset_table_sv.awk
	awk -f tools/preset_table_sv.awk benches/preset_table.txt > $@.new
	mv $@.new $@

lint: rtl/vesband_pump_table.svh rtl/vesband_preset_table.svh
	verilator --lint-only -Wall -Irtl --top-module vesband_ctrl $(rtl_sources)

synth-check: rtl/vesband_pump_table.svh rtl/vesband_preset_table.svh
	TMPDIR=/tmp yosys -q -p "read_slang -I rtl $(rtl_sources); hierarchy -check -top vesband_ctrl; synth -top vesband_ctrl; check -assert"

logic-reset: rtl/vesband_pump_table.svh rtl/vesband_preset_table.svh
	@mkdir -p $(BUILD)/logic
	iverilog -g2012 -Irtl -o $(BUILD)/logic/reset_tb.vvp tests/logic/reset_tb.sv $(rtl_sources)
	vvp -n $(BUILD)/logic/reset_tb.vvp > $(BUILD)/logic/reset.log; status=$$?; cat $(BUILD)/logic/reset.log; \
		[ $$status -eq 0 ] && grep -q '^reset_unknown_bits = [0-9]' $(BUILD)/logic/reset.log

logic-bench: rtl/vesband_pump_table.svh rtl/vesband_preset_table.svh
	@mkdir -p $(BUILD)/logic
	verilator --cc --exe --build -j 1 -Irtl --top-module vesband_ctrl --Mdir $(BUILD)/logic/bench \
		-CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model" -o vesband_logic_bench \
		$(rtl_sources) $(CURDIR)/tests/logic/bench.cpp $(addprefix $(CURDIR)/,$(logic_model_sources))
	$(BUILD)/logic/bench/vesband_logic_bench benches/pump_table.txt benches/preset_table.txt

# the logic through the kit's stock OpenROAD flow, then a picture of its routed layout from the GDS
flow_results := $(BUILD)/runs/flow/flow/results/asap7/vesband_ctrl/base

flow:
	bash benches/flow.sh

flow-png: flow
	$(or $(PYTHON_EXE),python3) tools/plot_layout.py $(flow_results)/6_final.gds doc/logic_routed.png 480

# event-driven model around the Verilated logic
model_core := model/fit.cpp model/plant.cpp model/linear.cpp model/step.cpp model/noise.cpp model/sweep.cpp
model_headers := $(wildcard model/*.hpp)

.PHONY: model grid step noise noise-check

model: $(BUILD)/bin/vesband_model

$(BUILD)/bin/model_test: tests/model_test.cpp tests/check.hpp $(model_core) $(model_headers)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ tests/model_test.cpp $(model_core)

$(BUILD)/bin/noise_test: tests/noise_test.cpp tests/check.hpp $(model_core) $(model_headers)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ tests/noise_test.cpp $(model_core)

$(BUILD)/bin/vesband_model: model/main.cpp model/loop.cpp $(model_core) $(model_headers) $(rtl_sources) rtl/vesband_pump_table.svh rtl/vesband_preset_table.svh
	@mkdir -p $(@D) $(BUILD)/model
	verilator --cc --exe --build -j 2 -Irtl --top-module vesband_ctrl --Mdir $(BUILD)/model/verilated \
		-CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model" -o vesband_model \
		$(rtl_sources) $(addprefix $(CURDIR)/,model/main.cpp model/loop.cpp $(model_core))
	cp $(BUILD)/model/verilated/vesband_model $@

# every corner's model bench, then one table from the fits those runs wrote
model_runs = $(or $(RUNS),$(CURDIR)/$(BUILD)/runs)

grid: tools $(BUILD)/bin/vesband_model
	for corner in tt ss ff; do CORNER=$$corner bash benches/model.sh || exit 1; done
	$(BUILD)/bin/vesband_model grid $(foreach corner,tt ss ff,--fit $(model_runs)/model/$(corner)/fit.txt)

# the whole transistor loop by hand, then the model's fit and step at the same corner, side by side
step: tools $(BUILD)/bin/vesband_model
	CORNER=$(CORNER) FOUT=$(FOUT) X=$(X) bash benches/loop_whole.sh
	start=$(model_runs)/loop_whole/$(CORNER)/start.txt; \
	point() { awk -v a="$$1" '$$1 == a { x = $$3 } $$1 == "start_vctrl_v" { v = $$3 } END { if (x == "" || v == "") exit 1; print x ":" v }' $$start; }; \
	zero=$$(point pump_code) && ring=$$(point band_code) || { echo "error: no band, code or start in $$start" >&2; exit 1; }; \
	CORNER=$(CORNER) ZERO_POINTS=$$zero RING_POINTS=$$ring bash benches/model.sh
	bash model/step_compare.sh $(model_runs)/loop_whole/$(CORNER)/error.txt $(model_runs)/model/$(CORNER)/fit.txt $(FOUT) \
		--start $(model_runs)/loop_whole/$(CORNER)/start.txt

# the model bench at the corner, then its phase noise by source at 6 GHz as a PNG under doc/; matplotlib
# goes into build/python where the system has none
noise: tools $(BUILD)/bin/vesband_model
	CORNER=$(CORNER) bash benches/model.sh
	$(BUILD)/bin/vesband_model noise --fit $(model_runs)/model/$(CORNER)/fit.txt \
		--noise $(model_runs)/model/$(CORNER)/noise.txt > $(BUILD)/phase_noise_$(CORNER).txt
	python3 -c 'import matplotlib' 2> /dev/null || [ -d $(BUILD)/python/matplotlib ] || \
		python3 -m pip install --quiet --target $(BUILD)/python matplotlib
	PYTHONPATH=$(CURDIR)/$(BUILD)/python python3 tools/plot_noise.py $(BUILD)/phase_noise_$(CORNER).txt doc/phase_noise_$(CORNER).png

# a seeded random current into one ring node against the variance that the model's sensitivity predicts
noise-check: tools
	CORNER=$(CORNER) bash benches/noise_check.sh

clean:
	rm -rf $(BUILD)
