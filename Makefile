CXX = g++
CXXFLAGS = -O2 -std=c++17 -Wall -Wextra -Werror

MEAS_SOURCES = model/meas/waveform.cpp model/meas/measure.cpp
MEAS_HEADERS = $(wildcard model/meas/*.hpp)

.PHONY: meas test-meas test-dr10 clean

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

# CLEANUP
clean:
	rm -rf build/bin
