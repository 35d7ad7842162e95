BUILD := build
PYTHON_EXE ?= python3
BANK_GDS := $(BUILD)/gds/bank.gds
BANK_NETLIST := $(BUILD)/extracted/bank_reduced.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCK_BENCHES := $(wildcard benches/*.sp)
CORNER ?= tt
LOCKED_CORNERS := tt ss_hot ff_cold

# COMMAND LINE
# Make ignores a variable that nothing reads, so an unknown name on the command
# line (corner=ss_hot) stops here instead of running at the defaults.
KNOWN_VARIABLES := CORNER SEEDS SETTLE_TIME STANDBY_TIME TRANSISTOR_SERIES PYTHON_EXE FLOW_HOME PDK_ROOT
given := $(foreach name,$(.VARIABLES),$(if $(filter command line,$(origin $(name))),$(name)))
unknown := $(firstword $(filter-out $(KNOWN_VARIABLES),$(given)))
ifneq ($(unknown),)
meant := $(filter $(shell echo '$(unknown)' | tr a-z A-Z),$(KNOWN_VARIABLES))
$(error unknown variable $(unknown)$(if $(meant), (did you mean $(meant)?)). The known ones are $(KNOWN_VARIABLES))
endif

# CORNER
# Checked while the Makefile is read, so that a wrong corner stops before the
# build and the extraction. header.sh prints what it refused and why.
ifneq ($(filter loop loop-transistor standby-exit blocks pfd-seeds pfd-paths,$(MAKECMDGOALS)),)
ifneq ($(shell benches/lib/header.sh '$(CORNER)' > /dev/null && echo known),known)
$(error stopped before the build: benches/lib/header.sh refused corner '$(CORNER)')
endif
endif
ifneq ($(filter loop loop-transistor standby-exit pfd-seeds pfd-paths,$(MAKECMDGOALS)),)
ifeq ($(filter $(CORNER),$(LOCKED_CORNERS)),)
$(error the loop and the seed runs run at tt, ss_hot or ff_cold, not at '$(CORNER)'; the crossings are for make blocks)
endif
endif
ifneq ($(filter loop-behavioural,$(MAKECMDGOALS)),)
ifneq ($(CORNER),tt)
$(error make loop-behavioural runs at tt only, not at '$(CORNER)')
endif
endif

.PHONY: all help setup build layout extract test check loop loop-transistor standby-exit loop-behavioural blocks flow signoff tank-sweep bank-plot clean

all: build

help:
	@printf '%-22s %-58s %s\n' \
	  target 'what it does' 'run time' \
	  'make build' 'the tools, the loop model and the Verilated logic' 'about 1 to 3 minutes' \
	  'make layout' 'the capacitor bank GDS' 'seconds' \
	  'make extract' 'the extracted and reduced bank netlist' 'seconds' \
	  'make test' 'the unit tests (ctest)' 'seconds after the build' \
	  'make check' 'build, unit tests and every signoff configuration (CI)' 'about 11 minutes on 8 cores, 32 on 2' \
	  'make signoff' 'every signoff configuration' 'most of make check' \
	  'make loop' 'the loop bench at CORNER (tt, ss_hot, ff_cold)' 'about 7 minutes a corner once built' \
	  'make loop-transistor' 'the whole transistor loop for 600 ns at CORNER' 'about an hour a corner' \
	  'make standby-exit' 'the whole transistor loop out of STANDBY_TIME of standby' 'about 95 minutes' \
	  'make loop-behavioural' 'the settling run of the loop bench alone, at tt' 'not recorded' \
	  'make blocks' 'every block testbench at CORNER or a crossing' 'not recorded' \
	  'make pfd-seeds' 'the pfd_cp bench over SEEDS mismatch seeds at CORNER' 'about 3 to 5 minutes for 30 seeds' \
	  'make pfd-paths' 'the detector path delays over SEEDS mismatch seeds' 'about a minute for 30 seeds' \
	  'make flow' 'the logic through the OpenROAD flow' 'about 6 to 8 minutes' \
	  'make tank-sweep' 'the tank capacitance sweep' 'not recorded' \
	  'make bank-plot' 'the bank layout picture in doc/' 'not recorded' \
	  'make clean' 'removes build/' 'seconds'

setup:
	.ci/setup

build: setup
	cmake -S . -B $(BUILD) -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD) -j $$(nproc)

# The capacitor bank's GDS, drawn by its script with the kit's PCells
layout: $(BANK_GDS)

$(BANK_GDS): layout/bank.py
	mkdir -p $(dir $@)
	$(PYTHON_EXE) layout/bank.py $@

# The bank as Magic extracts it, with its floating pieces folded into the
# capacitances between real nets and its identical switches merged, for the
# loop configuration's benches
extract: build layout
	signoff extract signoff/bank.toml bank
	$(BUILD)/bin/netreduce $(BUILD)/extracted/bank.spice $(BANK_NETLIST)

# Unit tests of the measurement code
test: build
	ctest --test-dir $(BUILD) --output-on-failure

# The whole check that CI runs
check: test signoff

# The loop bench (settling by the two-run substitute) at a corner, with its
# stages shown as they start and a summary at the end (CORNER=tt, ss_hot or
# ff_cold). Its waveforms are kept in build/loop/CORNER.
loop: build extract
	benches/loop_run.sh $(CORNER)

# The whole transistor loop settling from a 100 ps phase error, longer than CI
# can hold (CORNER=tt, ss_hot or ff_cold; SETTLE_TIME in seconds, 600e-9)
loop-transistor: build extract
	benches/command.sh benches/loop_transistor.sh $(CORNER)

# The whole transistor loop leaving standby at the corner's highest lock
# vctrl, for 2 us after the exit, with the model's relock beside it
# (CORNER=tt, ss_hot or ff_cold; STANDBY_TIME in seconds, 100e-6)
standby-exit: build extract
	benches/command.sh benches/standby_exit.sh $(CORNER)

# The loop bench's settling run on its own at tt, with the behavioural
# oscillator on the model's curve (TRANSISTOR_SERIES to compare)
loop-behavioural: build extract
	benches/command.sh benches/behavioural/loop.sh tt

# The pfd_cp bench over SEEDS mismatch samples at a corner, held to three cores
# (SEED_CPUS, 0-2), with the spread of the static error in build/pfd_seeds_CORNER.txt
SEEDS ?= 30
.PHONY: pfd-seeds
pfd-seeds: build extract
	benches/pfd_cp_seeds.sh $(CORNER) $(SEEDS)

# The detector's stage delays (benches/pfd_paths.sp) over SEEDS mismatch seeds
# at a corner, three runs at a time, with each figure's spread in
# build/pfd_paths_CORNER.txt
.PHONY: pfd-paths
pfd-paths: build
	benches/pfd_paths.sh $(CORNER) $(SEEDS)

# The logic through the stock OpenROAD flow, with the flow bench's figures
# (work in build/flow)
flow: build
	benches/flow_bench.sh

signoff: build layout extract
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending | grep -v '^$$'; exit $$status

# Every block's own testbench at one corner (CORNER=tt, ss_hot, ff_cold or a
# crossing of benches/lib/header.sh)
blocks: setup
	@for deck in $(BLOCK_BENCHES); do echo "== $$deck"; benches/run.sh $$deck $(CORNER) || exit 1; done

# Tank capacitance sweep at 6.4 GHz; its recorded result is doc/tank_sweep.md
tank-sweep: build
	benches/tank_sweep.sh
	python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 doc/plots/tank_sweep.py

# The bank's layout picture in doc/
bank-plot: layout
	$(PYTHON_EXE) doc/plots/bank_layout.py $(BANK_GDS) doc/bank_layout.png

clean:
	rm -rf $(BUILD)
