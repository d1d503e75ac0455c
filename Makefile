# Zeflop: the sample library, its sign-off and the tests
SHELL := /bin/bash
CELL    ?= sky130_fd_sc_hd__dfxtp_1
CORNER  ?= tt_025C_1v80
JOBS    ?= $(shell nproc)
BUILD   := build
ZEFLOP  := $(BUILD)/cmake/zeflop
LIB     := $(BUILD)/liberty/extracted/$(CORNER)/zeflop_sample.lib
SAMPLE  := liberty/extracted/$(CORNER)/zeflop_sample.lib
REPORT  := reports/dfxtp_1_$(CORNER).md
THESIS  := $(BUILD)/thesis/$(CELL).csv
SUPPLIES ?= 1.95,1.8,1.6,1.4,1.2,1

.PHONY: all zeflop netlists lib thesis-sample thesis signoff sample test clean

all: lib

zeflop:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)

# Magic writes the capacitors in a varying order, and a new order is a new cache key, so a
# netlist is extracted only when it is missing
NETLISTS := $(BUILD)/netlists/extracted/$(CELL).spice $(BUILD)/netlists/extracted/sky130_fd_sc_hd__inv_1.spice

netlists: zeflop $(NETLISTS)

$(BUILD)/netlists/extracted/%.spice: | zeflop
	$(ZEFLOP) extract $*

# Characterise, run the thesis bench at 1.8 V, sign off, then write the report with the verdict
# (the second characterisation is all cache hits)
lib: netlists
	$(ZEFLOP) lib --cell $(CELL) --corner $(CORNER) --netlist extracted --jobs $(JOBS) --out $(LIB)
	$(MAKE) thesis-sample
	$(MAKE) signoff
	$(ZEFLOP) lib --cell $(CELL) --corner $(CORNER) --netlist extracted --out $(LIB) \
	  --report $(REPORT) --signoff $(BUILD)/signoff-hd.out

# The thesis bench at 1.8 V, whose direct 12.5% run the blend check reads
thesis-sample: netlists
	$(ZEFLOP) thesis --cell $(CELL) --supplies 1.8 --clock 2e9@1.8 --jobs $(JOBS) --csv $(THESIS)

# The whole thesis method, its committed report and plots
thesis: netlists
	$(ZEFLOP) thesis --cell $(CELL) --supplies $(SUPPLIES) --clock 2e9@1.8 --clock 1e9@1.4 --jobs $(JOBS) \
	  --csv $(BUILD)/thesis/$(CELL).all.csv --report reports/dfxtp_1_thesis.md --plots reports/plots
	for script in reports/plots/*.gp; do gnuplot "$$script"; done

signoff:
	set -o pipefail; signoff run signoff/hd.toml -v 2>&1 | tee $(BUILD)/signoff-hd.out
	tail -n 1 $(BUILD)/signoff-hd.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

# The committed sample, copied from a build that signed off
sample: lib
	mkdir -p $(dir $(SAMPLE))
	cp $(LIB) $(SAMPLE)

$(THESIS):
	$(MAKE) thesis-sample

test: netlists $(THESIS)
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

clean:
	rm -rf $(BUILD)

# Own checks that the planted faults must fail; each compiles only what it tests
CHECK_FLAGS := -std=c++17 -O1 -Isrc
CHECK_LIBS  := -ltomlplusplus -lfmt -lgtest -lgtest_main -pthread

.PHONY: check-when check-energy check-blend
check-when:
	mkdir -p $(BUILD)/check
	g++ $(CHECK_FLAGS) src/cell/expr.cpp src/cell/cell.cpp tests/test_cell.cpp $(CHECK_LIBS) -o $(BUILD)/check/when
	$(BUILD)/check/when

check-energy:
	mkdir -p $(BUILD)/check
	g++ $(CHECK_FLAGS) src/cell/energy.cpp tests/test_energy.cpp $(CHECK_LIBS) -o $(BUILD)/check/energy
	$(BUILD)/check/energy

check-blend:
	mkdir -p $(BUILD)/check
	g++ $(CHECK_FLAGS) src/cell/energy.cpp src/report/report.cpp src/report/thesis_report.cpp tests/test_blend.cpp $(CHECK_LIBS) -o $(BUILD)/check/blend
	$(BUILD)/check/blend
