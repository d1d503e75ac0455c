# Zeflop: the sample library, its sign-off and the tests
SHELL := /bin/bash
CELL    ?= sky130_fd_sc_hd__dfxtp_1
CORNER  ?= tt_025C_1v80
JOBS    ?= $(shell nproc)
BUILD   := build
CMAKE_DIR ?= $(BUILD)/cmake
ZEFLOP  := $(CMAKE_DIR)/zeflop
SHORT   := $(patsubst sky130_fd_sc_hd__%,%,$(CELL))
LIB     := $(BUILD)/liberty/extracted/$(CORNER)/$(CELL).lib
SAMPLE  := liberty/extracted/$(CORNER)/$(CELL).lib
REPORT  := reports/$(SHORT)_$(CORNER).md
THESIS  := $(BUILD)/thesis/$(CELL).csv
DVFS_THESIS := $(BUILD)/thesis/$(CELL).dvfs.csv
SCALING_CSV := $(BUILD)/scaling/$(CELL).csv
SUPPLIES ?= 1.95,1.8,1.6,1.4,1.2,1
SAMPLE_CELLS := sky130_fd_sc_hd__dfxtp_4

.PHONY: all zeflop netlists lib libraries cell-libs dvfs signoff-dvfs thesis-dvfs-sample devices device-report scaling scaling-report thesis-sample thesis register register-reports reports step-study bench signoff sample test clean

all: lib

# CI's budget: with ACCOUNTING set to a file, GNU time appends to it the wall, user and system
# seconds (the children's included) and the exit status of every part below and of every test
ACCOUNTING ?=
account = $(if $(ACCOUNTING),/usr/bin/time -q -a -o $(ACCOUNTING) -f "part $(1) %e %U %S %x")
TEST_LAUNCHER = $(if $(ACCOUNTING),/usr/bin/time;-q;-a;-o;$(ACCOUNTING);-f;test %e %U %S %x %C)

zeflop:
	$(call account,configure) cmake -S . -B $(CMAKE_DIR) -DCMAKE_BUILD_TYPE=Release \
	  -DCMAKE_TEST_LAUNCHER='$(TEST_LAUNCHER)'
	$(call account,build) cmake --build $(CMAKE_DIR) -j $(JOBS)

# Magic writes the capacitors in a varying order, and a new order is a new cache key, so a
# netlist is extracted only when it is missing
NETLISTS := $(foreach cell,$(CELL) $(SAMPLE_CELLS) sky130_fd_sc_hd__inv_1,$(BUILD)/netlists/extracted/$(cell).spice)

netlists: zeflop $(NETLISTS)

$(BUILD)/netlists/extracted/%.spice: | zeflop
	$(call account,extract:$*) $(ZEFLOP) extract $*

# The libraries and the runs the tests read, then the sign-off of tt_025C_1v80 and of the DVFS corners
lib: libraries
	$(MAKE) signoff
	$(MAKE) signoff-dvfs

# Characterise, then at once sweep and fit the devices, run the thesis bench at 1.8 V, 1.6 V and
# 1.4 V (at 1.8 V alone on the sample's other cells) and the register check at every corner, and
# characterise the DVFS corners and the sample's other cells, so that the thesis searches' serial
# rounds and the slot runs leave no core idle (each DVFS corner's register check waits for its
# library; make prints each part's output whole); then
# the supply scaling, whose leakage runs at 1.2, 1.4, 1.6 and 1.8 V the libraries' own runs serve
# from the cache; map the small design on every library of the first cell, and on all cells at once
libraries: netlists
	$(call account,lib:$(CORNER)) $(ZEFLOP) lib --cell $(CELL) --corner $(CORNER) --netlist extracted --jobs $(JOBS) --out $(LIB)
	$(call account,parallel-group) $(MAKE) --output-sync=target -j 9 devices thesis-sample thesis-dvfs-sample register dvfs-libs cell-libs cell-theses
	$(MAKE) scaling
	$(call account,check-mapping) $(MAKE) check-mapping MAPPED="$(LIB) $(DVFS_LIBS)" TOGETHER="$(LIB) $(CELL_LIBS)"

# The sample's other cells, at tt_025C_1v80 alone, each in a Liberty file of its own
CELL_LIBS    := $(foreach cell,$(SAMPLE_CELLS),$(BUILD)/liberty/extracted/tt_025C_1v80/$(cell).lib)
.PHONY: $(CELL_LIBS)
cell-libs: $(CELL_LIBS)
$(CELL_LIBS): $(BUILD)/liberty/extracted/tt_025C_1v80/%.lib: | netlists
	$(call account,lib:$(patsubst sky130_fd_sc_hd__%,%,$*):tt_025C_1v80) $(ZEFLOP) lib --cell $* --corner tt_025C_1v80 \
	  --netlist extracted --jobs $(JOBS) --out $@

# The thesis bench at 1.8 V on the sample's other cells, with no Vmin search, whose settled clock
# the tests hold against each cell's library
CELL_THESES     := $(addprefix thesis-,$(SAMPLE_CELLS))
CELL_THESIS_CSV := $(foreach cell,$(SAMPLE_CELLS),$(BUILD)/thesis/$(cell).csv)
.PHONY: cell-theses $(CELL_THESES)
cell-theses: $(CELL_THESES)
$(CELL_THESES): thesis-%: | netlists
	$(call account,thesis:$(patsubst sky130_fd_sc_hd__%,%,$*)) $(ZEFLOP) thesis --cell $* --supplies 1.8 --jobs $(JOBS) \
	  --csv $(BUILD)/thesis/$*.csv

# dfxtp_1 in full at the DVFS corners, each with its slot and the grid of the nearest kit corner,
# mapped and signed off by signoff/dvfs.toml. The three corners run at once, each with JOBS
# sessions, so that one corner's serial slot runs leave no core idle; make prints each corner's
# output whole
DVFS_CORNERS := tt_025C_1v20 tt_025C_1v40 tt_025C_1v60
DVFS_LIBS    := $(foreach corner,$(DVFS_CORNERS),$(BUILD)/liberty/extracted/$(corner)/$(CELL).lib)
dvfs: netlists
	$(MAKE) --output-sync=target -j $(words $(DVFS_CORNERS)) dvfs-libs
	$(MAKE) check-mapping MAPPED="$(DVFS_LIBS)"
	$(MAKE) signoff-dvfs

.PHONY: dvfs-libs $(DVFS_LIBS)
dvfs-libs: $(DVFS_LIBS)
$(DVFS_LIBS): $(BUILD)/liberty/extracted/%/$(CELL).lib:
	$(call account,lib:$*) $(ZEFLOP) lib --cell $(CELL) --corner $* --netlist extracted --jobs $(JOBS) --out $@

signoff-dvfs:
	set -o pipefail; signoff run signoff/dvfs.toml -v 2>&1 | tee $(BUILD)/signoff-dvfs.out
	tail -n 1 $(BUILD)/signoff-dvfs.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

# The committed reports, renewed from the last make lib (every table a cache hit)
reports: netlists
	$(ZEFLOP) lib --cell $(CELL) --corner $(CORNER) --netlist extracted --out $(LIB) \
	  --report $(REPORT) --signoff $(BUILD)/signoff-hd.out
	for cell in $(SAMPLE_CELLS); do \
	  $(ZEFLOP) lib --cell $$cell --corner tt_025C_1v80 --netlist extracted \
	    --out $(BUILD)/liberty/extracted/tt_025C_1v80/$$cell.lib \
	    --report reports/$${cell#sky130_fd_sc_hd__}_tt_025C_1v80.md --signoff $(BUILD)/signoff-hd.out || exit 1; \
	done
	for corner in $(DVFS_CORNERS); do \
	  $(ZEFLOP) lib --cell $(CELL) --corner $$corner --netlist extracted \
	    --out $(BUILD)/liberty/extracted/$$corner/$(CELL).lib \
	    --report reports/$(SHORT)_$$corner.md --signoff $(BUILD)/signoff-dvfs.out || exit 1; \
	done
	$(MAKE) -k register-reports

# The transient step study of every bench, outside CI: it rewrites decks/steps.toml and its report
step-study: netlists
	$(ZEFLOP) step-study --jobs $(JOBS) --report reports/step_study.md

# A cell-corner before and after the toggle bench, and the arc points through the engine, as one
# process a point and as one process a point on the whole tt section, outside CI
bench: netlists
	$(ZEFLOP) bench --jobs $(JOBS) --report reports/benchmark.md

# nfet_01v8 and pfet_01v8_hvt: tables, drive and off-current fits, and their playback (fails on a miss)
DEVICE_CORNER ?= tt_025C
devices: zeflop
	$(call account,devices) $(ZEFLOP) devices --corner $(DEVICE_CORNER) --jobs $(JOBS)

# The committed device report and its plots, outside CI
device-report: zeflop
	$(ZEFLOP) devices --corner $(DEVICE_CORNER) --jobs $(JOBS) --report reports/devices_$(DEVICE_CORNER).md \
	  --plots reports/plots
	for script in reports/plots/devices_$(DEVICE_CORNER)_*.gp; do gnuplot "$$script"; done

# dfxtp_1's energies and leakage at nine supplies, their laws and the prediction gate (fails on a
# miss), on the drive laws of the device fits, and the full-rate run at the direct supply; the CSV
# that the tests hold against the written libraries
scaling: netlists devices
	$(call account,scaling) $(ZEFLOP) scaling --cell $(CELL) --corner $(CORNER) --jobs $(JOBS) --csv $(SCALING_CSV)

# The committed scaling report and its plots, outside CI
scaling-report: netlists devices
	$(ZEFLOP) scaling --cell $(CELL) --corner $(CORNER) --jobs $(JOBS) --report reports/scaling_dfxtp_1.md \
	  --plots reports/plots --csv $(SCALING_CSV)
	for script in reports/plots/scaling_dfxtp_1_*.gp; do gnuplot "$$script"; done

# The 4-bit register at every corner whose library is committed: OpenSTA power and arrivals against
# ngspice, SPEF and SDF read back. Each corner's check depends on its library, so that make orders
# it after the library's own run in make libraries' parallel group.
REGISTER_CORNERS := tt_025C_1v80 $(DVFS_CORNERS)
REGISTER_CHECKS  := $(addprefix register-,$(REGISTER_CORNERS))
REGISTER_REPORTS := $(addprefix register-report-,$(REGISTER_CORNERS))
.PHONY: $(REGISTER_CHECKS) $(REGISTER_REPORTS)
register: $(REGISTER_CHECKS)
$(REGISTER_CHECKS): register-%: $(BUILD)/liberty/extracted/%/$(CELL).lib | netlists
	$(call account,register:$*) $(ZEFLOP) register --lib $< --corner $* --jobs $(JOBS)

# The committed register reports, from the libraries of the last make lib
register-reports: $(REGISTER_REPORTS)
$(REGISTER_REPORTS): register-report-%: | netlists
	$(ZEFLOP) register --lib $(BUILD)/liberty/extracted/$*/$(CELL).lib --corner $* --jobs $(JOBS) \
	  --report reports/register_$*.md

# The thesis bench at 1.8 V, whose direct 12.5% run the blend check reads, with the Vmin point whose
# runs the command tests read from the cache
thesis-sample: netlists
	$(call account,thesis-sample) $(ZEFLOP) thesis --cell $(CELL) --supplies 1.8 --clock 2e9@1.8 --jobs $(JOBS) --csv $(THESIS)

# The thesis bench at 1.6 and 1.4 V, with no Vmin search, whose settled clock the tests hold
# against the DVFS libraries
thesis-dvfs-sample: netlists
	$(call account,thesis-dvfs-sample) $(ZEFLOP) thesis --cell $(CELL) --supplies 1.6,1.4 --jobs $(JOBS) --csv $(DVFS_THESIS)

# The whole thesis method, its committed report and plots. On any other cell, the bench at 1.8 V with
# its P_clk and P_toggle divided by dfxtp_1's from dfxtp_1's own make thesis-sample
THESIS_REFERENCE := $(BUILD)/thesis/sky130_fd_sc_hd__dfxtp_1.csv
ifeq ($(CELL),sky130_fd_sc_hd__dfxtp_1)
thesis: netlists
	$(ZEFLOP) thesis --cell $(CELL) --supplies $(SUPPLIES) --clock 2e9@1.8 --clock 1e9@1.4 --jobs $(JOBS) \
	  --csv $(BUILD)/thesis/$(CELL).all.csv --report reports/$(SHORT)_thesis.md --plots reports/plots
	for script in reports/plots/*.gp; do gnuplot "$$script"; done
else
thesis: netlists $(THESIS_REFERENCE)
	$(ZEFLOP) thesis --cell $(CELL) --supplies 1.8 --clock 2e9@1.8 --jobs $(JOBS) --csv $(THESIS) \
	  --report reports/$(SHORT)_thesis.md --against sky130_fd_sc_hd__dfxtp_1=$(THESIS_REFERENCE)

$(THESIS_REFERENCE):
	$(MAKE) thesis-sample CELL=sky130_fd_sc_hd__dfxtp_1
endif

signoff:
	set -o pipefail; signoff run signoff/hd.toml -v 2>&1 | tee $(BUILD)/signoff-hd.out
	tail -n 1 $(BUILD)/signoff-hd.out | grep -Eq '^SIGNOFF (PASS|OPEN)'

# The committed samples, copied from a build that signed off
sample: lib
	mkdir -p $(dir $(SAMPLE))
	cp $(LIB) $(SAMPLE)
	for lib in $(CELL_LIBS); do cp $$lib liberty/extracted/tt_025C_1v80/$$(basename $$lib); done
	for corner in $(DVFS_CORNERS); do \
	  mkdir -p liberty/extracted/$$corner; \
	  cp $(BUILD)/liberty/extracted/$$corner/$(CELL).lib liberty/extracted/$$corner/$(CELL).lib; \
	done

$(THESIS):
	$(MAKE) thesis-sample

$(DVFS_THESIS):
	$(MAKE) thesis-dvfs-sample

$(SCALING_CSV):
	$(MAKE) scaling

$(CELL_THESIS_CSV):
	$(MAKE) cell-theses

test: netlists $(THESIS) $(DVFS_THESIS) $(CELL_THESIS_CSV) $(SCALING_CSV)
	cd $(BUILD)/cmake && ctest --output-on-failure -j $(JOBS)

clean:
	rm -rf $(BUILD)

# OWN CHECKS
# The own checks that the planted faults must fail link their test with build/cmake's objects.
# The files in TOUCHED (those of a fault's patch) are compiled again from this tree under
# build/fault, a header with every object whose dependency file names it. A copied build/cmake
# still names the original sources by absolute path, so cmake is not run here, and the flags are
# taken from its flags.make with the original root replaced by this tree.
CMAKE_FILES  := $(BUILD)/cmake/CMakeFiles
FAULT_DIR    := $(BUILD)/fault
ZEFLOP_LIBS  := -ltomlplusplus -lfmt -pthread
CHECK_LIBS   := $(ZEFLOP_LIBS) -lgtest -lgtest_main
CORE_SOURCES  = $(wildcard src/*/*.cpp)
TOUCHED      ?=

cmake_root   = $(or $(shell sed -n 's/^CMAKE_HOME_DIRECTORY:INTERNAL=//p' $(BUILD)/cmake/CMakeCache.txt 2>/dev/null),\
                 $(error $(BUILD)/cmake has no CMakeCache.txt; run make zeflop first))
target_of    = $(if $(filter tests/%,$(1)),zeflop_tests,$(if $(filter src/main.cpp,$(1)),zeflop,zeflop_core))
cmake_flags  = $(shell sed -n 's/^CXX_[A-Z]* = //p' $(CMAKE_FILES)/$(1).dir/flags.make | sed 's|$(cmake_root)/|./|g')
including    = $(or $(shell find $(CMAKE_FILES) -name '*.o.d' | xargs grep -lE '(^| )$(cmake_root)/$(1)( |$$)' \
                 | sed 's|^$(CMAKE_FILES)/[a-z_]*\.dir/||; s|\.o\.d$$||'),$(error no object under $(CMAKE_FILES) includes $(1)))
REBUILT      = $(foreach file,$(TOUCHED),$(if $(wildcard $(file)),,$(error TOUCHED names $(file), which is not in this tree)))\
               $(sort $(filter %.cpp,$(TOUCHED)) $(foreach header,$(filter-out %.cpp,$(TOUCHED)),$(call including,$(header))))

# The objects of a test or main.cpp and of zeflop_core, and those of them compiled again
object_of    = $(if $(filter $(1),$(REBUILT)),$(FAULT_DIR)/$(1).o,$(or $(wildcard $(CMAKE_FILES)/$(call target_of,$(1)).dir/$(1).o),\
                 $(error $(1) has no object under $(CMAKE_FILES); run make zeflop first)))
objects_of   = $(foreach source,$(1) $(CORE_SOURCES),$(call object_of,$(source)))
rebuilt_of   = $(foreach source,$(filter $(REBUILT),$(1) $(CORE_SOURCES)),$(FAULT_DIR)/$(source).o)

.PHONY: check-when check-energy check-blend check-history check-mapping check-register FORCE
FORCE:

$(FAULT_DIR)/%.o: % FORCE
	mkdir -p $(@D)
	g++ $(call cmake_flags,$(call target_of,$*)) -c $< -o $@

check-when: $(call rebuilt_of,tests/test_cell.cpp)
	mkdir -p $(BUILD)/check
	g++ $(call objects_of,tests/test_cell.cpp) $(CHECK_LIBS) -o $(BUILD)/check/when
	$(BUILD)/check/when

check-energy: $(call rebuilt_of,tests/test_energy.cpp)
	mkdir -p $(BUILD)/check
	g++ $(call objects_of,tests/test_energy.cpp) $(CHECK_LIBS) -o $(BUILD)/check/energy
	$(BUILD)/check/energy

check-blend: $(call rebuilt_of,tests/test_blend.cpp)
	mkdir -p $(BUILD)/check
	g++ $(call objects_of,tests/test_blend.cpp) $(CHECK_LIBS) -o $(BUILD)/check/blend
	$(BUILD)/check/blend

check-history: $(call rebuilt_of,tests/test_history.cpp)
	mkdir -p $(BUILD)/check
	g++ $(call objects_of,tests/test_history.cpp) $(CHECK_LIBS) -o $(BUILD)/check/history
	$(BUILD)/check/history

# Each written library in MAPPED maps the counter design, and the files in TOGETHER map it as one
# library; each run prints the cell that dfflibmap chose. abc can hang under a long TMPDIR
KITLIB   ?= $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
MAPPED   ?= $(LIB)
TOGETHER ?=
comma    := ,
space    := $(subst x, ,x)
check-mapping:
	test -n "$(strip $(MAPPED))"
	for lib in $(MAPPED); do \
	  rel=$${lib#$(BUILD)/liberty/}; out=$(BUILD)/mapping/$${rel%.lib}; mkdir -p $$out; \
	  TMPDIR=/tmp yosys -q -l $$out/yosys.log -p "tcl yosys/mapping.tcl $$lib $(KITLIB) $$out" || exit 1; \
	  echo "mapped: $$lib"; \
	done
	if [ -n "$(strip $(TOGETHER))" ]; then \
	  out=$(BUILD)/mapping/together; mkdir -p $$out; \
	  TMPDIR=/tmp yosys -q -l $$out/yosys.log -p "tcl yosys/mapping.tcl $(subst $(space),$(comma),$(strip $(TOGETHER))) $(KITLIB) $$out" \
	    || exit 1; \
	  echo "mapped together: $(strip $(TOGETHER))"; \
	fi

# The register check on a Liberty booked by the code as it stands, through a zeflop binary linked
# as the own checks above are
check-register: $(call rebuilt_of,src/main.cpp)
	mkdir -p $(BUILD)/check
	g++ $(call objects_of,src/main.cpp) $(ZEFLOP_LIBS) -o $(BUILD)/check/zeflop
	$(BUILD)/check/zeflop lib --cell $(CELL) --corner $(CORNER) --netlist extracted --jobs $(JOBS) --out $(BUILD)/check/register.lib
	$(BUILD)/check/zeflop register --lib $(BUILD)/check/register.lib --corner $(CORNER) --jobs $(JOBS)
