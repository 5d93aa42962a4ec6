CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
BUILD := build
CORNER ?= tt
FOUT ?= 6.0e9
X ?= 1
JOBS ?= 4

measure_sources := tools/measure/wave.cpp tools/measure/measure.cpp
measure_headers := tools/measure/wave.hpp tools/measure/measure.hpp

.PHONY: all tools test loop loop-runs bands pfd cp pfdcp divider bias dcc comparator pump-table loop-behavioural crossings clean

all: tools

tools: $(BUILD)/bin/vmeas $(BUILD)/bin/measure_test

$(BUILD)/bin/vmeas: tools/measure/vmeas.cpp $(measure_sources) $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ tools/measure/vmeas.cpp $(measure_sources)

$(BUILD)/bin/measure_test: tests/measure_test.cpp $(measure_sources) $(measure_headers)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools/measure -o $@ tests/measure_test.cpp $(measure_sources)

test: tools
	$(BUILD)/bin/measure_test
	bash tests/vmeas_cli.sh $(BUILD)/bin/vmeas tests/cases

bands pfd cp pfdcp divider bias: tools
	CORNER=$(CORNER) FOUT=$(FOUT) X=$(X) bash benches/$@.sh

# the whole transistor loop, by hand; sign-off runs the settling run and the ten locked cycles instead
loop: tools
	CORNER=$(CORNER) FOUT=$(FOUT) X=$(X) bash benches/loop_whole.sh

loop-runs: tools
	CORNER=$(CORNER) FOUT=$(FOUT) X=$(X) bash benches/loop.sh

dcc comparator: tools
	CORNER=$(CORNER) X=$(X) bash benches/$@_tt.sh

# each block's shortest bench at the crossings of supply, temperature and passives, outside sign-off
crossings: tools
	JOBS=$(JOBS) bash benches/crossings.sh

# the per-band pump table comes from the typical bands run
pump-table: tools
	CORNER=tt bash benches/bands.sh > /dev/null
	awk -v vdd=0.7 -f tools/pump_table.awk $(BUILD)/runs/bands/tt/bands.txt > benches/pump_table.txt

loop-behavioural:
	mkdir -p $(BUILD)/runs/loop_behavioural
	cd $(BUILD)/runs/loop_behavioural && ngspice -b $(CURDIR)/benches/loop_behavioural.sp

clean:
	rm -rf $(BUILD)
