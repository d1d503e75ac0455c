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

.PHONY: all zeflop netlists lib signoff sample test clean

all: lib

zeflop:
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/cmake -j $(JOBS)

netlists: zeflop
	$(ZEFLOP) extract $(CELL)

# Characterise, sign off, then write the report with the verdict (the second run is all cache hits)
lib: netlists
	$(ZEFLOP) lib --cell $(CELL) --corner $(CORNER) --netlist extracted --jobs $(JOBS) --out $(LIB)
	$(MAKE) signoff
	$(ZEFLOP) lib --cell $(CELL) --corner $(CORNER) --netlist extracted --out $(LIB) \
	  --report $(REPORT) --signoff $(BUILD)/signoff-hd.out

signoff:
	set -o pipefail; signoff run signoff/hd.toml -v 2>&1 | tee $(BUILD)/signoff-hd.out
	tail -n 1 $(BUILD)/signoff-hd.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

# The committed sample, copied from a build that signed off
sample: lib
	mkdir -p $(dir $(SAMPLE))
	cp $(LIB) $(SAMPLE)

test: netlists
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

clean:
	rm -rf $(BUILD)

# Own checks that the planted faults must fail; each compiles only what it tests
CHECK_FLAGS := -std=c++17 -O1 -Isrc
CHECK_LIBS  := -ltomlplusplus -lfmt -lgtest -lgtest_main -pthread

.PHONY: check-when check-energy
check-when:
	mkdir -p $(BUILD)/check
	g++ $(CHECK_FLAGS) src/cell/expr.cpp src/cell/cell.cpp tests/test_cell.cpp $(CHECK_LIBS) -o $(BUILD)/check/when
	$(BUILD)/check/when

check-energy:
	mkdir -p $(BUILD)/check
	g++ $(CHECK_FLAGS) src/cell/energy.cpp tests/test_energy.cpp $(CHECK_LIBS) -o $(BUILD)/check/energy
	$(BUILD)/check/energy
