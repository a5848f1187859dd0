CXX = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra -Werror

MEAS_SOURCES = model/meas/waveform.cpp model/meas/measure.cpp
MEAS_HEADERS = $(wildcard model/meas/*.hpp)

.PHONY: all meas test test-meas test-dr10 test-vdev test-cpu-table signoff loop loop-whole tables plots clean

all: meas model logic-bench

# MEASUREMENT TOOL
meas: build/bin/aboc_meas

build/bin/aboc_meas: $(MEAS_SOURCES) model/meas/main.cpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(MEAS_SOURCES) model/meas/main.cpp

build/bin/test_meas: $(MEAS_SOURCES) tests/meas/test_meas.cpp tests/check.hpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel/meas -o $@ $(MEAS_SOURCES) tests/meas/test_meas.cpp

test-meas: build/bin/test_meas build/bin/aboc_meas
	build/bin/test_meas build/bin/aboc_meas

test-dr10: build/bin/aboc_meas
	tests/meas/dr10.sh build/bin/aboc_meas

# The oscillator bench's device list and device-voltage reading
test-vdev:
	tests/meas/vdev_test.sh

# The README's CPU tables come from doc/cpu_table.sh
test-cpu-table:
	tests/doc/cpu_table_test.sh

# LOGIC
# rtl/ and tb/
RTL_SOURCES = $(wildcard rtl/*.sv)
LIBERTY_TT = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

.PHONY: rtl-lint rtl-synth test-reset

rtl-lint:
	verilator --lint-only -Wall --top-module aboc_logic $(RTL_SOURCES)

# The hierarchy is kept at the read so that every file's module can be found under the top
rtl-synth:
	@test -f $(LIBERTY_TT) || { echo "rtl-synth: no $(LIBERTY_TT)" >&2; exit 1; }
	@mkdir -p build/logic
	@yosys -q -l build/logic/synth.log -p " \
	  read_slang --best-effort-hierarchy $(RTL_SOURCES); \
	  hierarchy -check -top aboc_logic; \
	  tee -q -o build/logic/modules.txt ls; \
	  synth -top aboc_logic -flatten; \
	  delete t:\$$scopeinfo; \
	  select -assert-none t:\$$dlatch t:\$$adlatch t:\$$_DLATCH_* t:\$$_DLATCHSR_*; \
	  dfflibmap -liberty $(LIBERTY_TT) -dont_use *lpflow* -dont_use *probe*; \
	  abc -liberty $(LIBERTY_TT) -dont_use *lpflow* -dont_use *probe*; \
	  opt_clean; \
	  hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO; \
	  select -assert-none t:\$$*; \
	  tee -q -o build/logic/stat.txt stat -liberty $(LIBERTY_TT); \
	  write_verilog -noattr build/logic/aboc_logic.v"
	@for file in $(RTL_SOURCES); do \
	  module=$$(basename $$file .sv); \
	  grep -Eq "^ *$$module(\\$$.*)?$$" build/logic/modules.txt || \
	    { echo "rtl-synth: no module $$module from $$file in the design" >&2; exit 1; }; \
	done
	@awk '$$NF == "cells" { print "rtl cells = " $$1; found = 1 } END { exit !found }' build/logic/stat.txt

test-reset:
	@result=$$(tb/reset_test.sh) && echo "$$result" && [ "$$result" = "reset_unknowns = 0" ]

# The self-checking bench links the objects and the Verilated logic of `make model`. It waits on
# the model executable, which is relinked whenever either changes.
.PHONY: logic-bench

logic-bench: build/bin/logic_bench

build/bin/logic_bench: build/bin/aboc_model $(wildcard tb/logic_bench*.cpp tb/*.hpp model/loop/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LOOP_INCLUDES) -Itb -o $@ $(wildcard tb/logic_bench*.cpp) \
	  $(LOOP_OBJECTS) $(VERILATED) -pthread

# LOOP MODEL
# model/loop/ and tests/model/
ifndef VERILATOR_ROOT
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)
endif
LOOP_SOURCES = $(filter-out model/loop/main.cpp,$(wildcard model/loop/*.cpp))
LOOP_OBJECTS = $(patsubst model/loop/%.cpp,build/loop/%.o,$(LOOP_SOURCES))
LOOP_HEADERS = $(wildcard model/loop/*.hpp)
LOOP_INCLUDES = -Imodel/loop -isystem build/verilated -isystem $(VERILATOR_ROOT)/include \
  -isystem $(VERILATOR_ROOT)/include/vltstd
VERILATED = build/verilated/libaboc_logic.a
MODEL_SPEED_TABLE = $(firstword $(wildcard tests/cases/model_tt.table) \
  tests/cases/model_test_tt.table)

.PHONY: model test-model model-speed

model: build/bin/aboc_model

# Verilator's runtime and the code it writes do not build clean under -Wextra, so they are
# compiled without warnings. Our own sources keep the full set.
$(VERILATED): $(RTL_SOURCES) model/loop/aboc_logic.vlt
	rm -rf build/verilated
	verilator --cc --prefix Vaboc_logic --top-module aboc_logic -Mdir build/verilated \
	  model/loop/aboc_logic.vlt $(RTL_SOURCES)
	cd build/verilated && for source in Vaboc_logic*.cpp \
	    $(VERILATOR_ROOT)/include/verilated.cpp $(VERILATOR_ROOT)/include/verilated_threads.cpp; do \
	  $(CXX) -std=c++17 -O2 -w -I. -isystem $(VERILATOR_ROOT)/include \
	    -isystem $(VERILATOR_ROOT)/include/vltstd -c $$source -o $$(basename $$source .cpp).o \
	    || exit 1; \
	done
	ar rcs $@ build/verilated/*.o

build/loop/%.o: model/loop/%.cpp $(LOOP_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LOOP_INCLUDES) -c $< -o $@

build/loop/logic_port.o: $(VERILATED)

build/bin/aboc_model: $(LOOP_OBJECTS) build/loop/main.o $(VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(LOOP_OBJECTS) build/loop/main.o $(VERILATED) -pthread

build/bin/test_model: $(LOOP_OBJECTS) tests/model/test_model.cpp tests/check.hpp $(LOOP_HEADERS) \
  $(VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LOOP_INCLUDES) -o $@ tests/model/test_model.cpp $(LOOP_OBJECTS) \
	  $(VERILATED) -pthread

build/bin/model_speed: $(LOOP_OBJECTS) tests/model/speed.cpp $(LOOP_HEADERS) $(VERILATED)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(LOOP_INCLUDES) -o $@ tests/model/speed.cpp $(LOOP_OBJECTS) \
	  $(VERILATED) -pthread

test-model: build/bin/test_model build/bin/aboc_model
	build/bin/test_model tests/cases build/bin/aboc_model

# Not a timed test: it prints how long 100 us of cold start takes
model-speed: build/bin/model_speed
	build/bin/model_speed $(MODEL_SPEED_TABLE)

# SIGN-OFF
# The whole sign-off over every configuration, then the list of what is still open
signoff: meas model logic-bench
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "OPEN ITEMS (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

test: test-meas test-dr10 test-vdev test-cpu-table test-model rtl-lint rtl-synth test-reset signoff

# LOOP
# The main job: the transistor loop at the typical corner, printing its figures
loop: meas model
	signoff sim signoff/aboc.toml loop --corner tt

# The settling run itself on transistors, about an hour and a half at one corner
loop-whole: meas model
	LOOP_FORM=whole signoff sim benches/loop_whole.toml loop --corner tt

# PLOTS
# From the run folders of `make loop` and of the osc bench at tt; needs matplotlib
plots: meas
	python3 doc/plots/make_plots.py

# TABLES
tables:
	benches/tables/make_tables.sh

# CLEANUP
clean:
	rm -rf build/bin
