CXX = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra -Werror

MEAS_SOURCES = model/meas/waveform.cpp model/meas/measure.cpp
MEAS_HEADERS = $(wildcard model/meas/*.hpp)

.PHONY: all meas test test-meas test-dr10 signoff loop loop-whole tables plots clean

all: meas

# MEASUREMENT TOOL
meas: build/bin/aboc_meas

build/bin/aboc_meas: $(MEAS_SOURCES) model/meas/main.cpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $(MEAS_SOURCES) model/meas/main.cpp

build/bin/test_meas: $(MEAS_SOURCES) tests/meas/test_meas.cpp $(MEAS_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Imodel/meas -o $@ $(MEAS_SOURCES) tests/meas/test_meas.cpp

test-meas: build/bin/test_meas build/bin/aboc_meas
	build/bin/test_meas build/bin/aboc_meas

test-dr10: build/bin/aboc_meas
	tests/meas/dr10.sh build/bin/aboc_meas

# LOGIC
# rtl/ and tb/

# LOOP MODEL
# model/loop/ and tests/model/

# SIGN-OFF
# The whole sign-off over every configuration, then the list of what is still open
signoff: meas
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; \
	echo "OPEN ITEMS (signoff/pending)"; \
	cat signoff/pending; \
	exit $$status

test: test-meas test-dr10 signoff

# LOOP
# The main job: the transistor loop at the typical corner, printing its figures
loop: meas
	signoff sim signoff/aboc.toml loop --corner tt

# The settling run itself on transistors, about an hour and a quarter at one corner
loop-whole: meas
	LOOP_FORM=whole signoff sim signoff/aboc.toml loop --corner tt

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
