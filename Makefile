BUILD := build
PYTHON_EXE ?= python3
BANK_GDS := $(BUILD)/gds/bank.gds
BANK_NETLIST := $(BUILD)/extracted/bank_reduced.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCK_BENCHES := $(wildcard benches/*.sp)
CORNER ?= tt

.PHONY: all setup build layout extract test check loop loop-transistor loop-behavioural blocks flow signoff tank-sweep bank-plot clean

all: build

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
# stages shown as they start and a summary at the end (CORNER=tt, ss_hot or ff_cold)
loop: build extract
	benches/loop_run.sh $(CORNER)

# The whole transistor loop settling from a 100 ps phase error, longer than CI
# can hold (CORNER=tt, ss_hot or ff_cold; SETTLE_TIME in seconds, 600e-9)
loop-transistor: build extract
	benches/command.sh benches/loop_transistor.sh $(CORNER)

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
	@benches/lib/header.sh $(CORNER) > /dev/null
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
