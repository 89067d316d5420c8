# bromdll build and test

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
SCHEMATICS := $(filter-out $(wildcard cells/*_*.sch),$(wildcard cells/*.sch))
NETLISTS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCHEMATICS))
export PYTHONPATH := $(CURDIR)/python
export TMPDIR ?= /tmp

.PHONY: all netlists sim run test plots phase-noise trim-search crossings range offset edges model-case clean

all: netlists cosim model settle-cosim

include rtl/rtl.mk
include model/model.mk

netlists: $(NETLISTS)

# netlist one block; xschem wants its own folder in HOME
build/cells/%.spice: cells/%.sch $(wildcard cells/*.sch cells/*.sym)
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' \
		-o $(CURDIR)/build/cells -N $*.spice $< > build/cells/$*.xschem.log 2>&1
	@test -s $@ || { cat build/cells/$*.xschem.log; exit 1; }

# one bench deck at one corner: make sim DECK=benches/decks/ring_tune.sp CORNER=typical
sim: netlists
	$(PYTHON) -m mdll.sim $(DECK) --corner $(or $(CORNER),typical)

# whole sequence on transistors at typical and its lock transient, outside CI
run: netlists cosim rtl-netlist
	MDLL_CORNER=typical $(PYTHON) benches/mdll_bench.py sequence
	$(PYTHON) scripts/plots.py lock build/runs/bench-typical/loop doc/figures/lock_transient.png

# whole five-bit trim search on transistors at typical, from code 16, outside CI
# TRIM_STEP=0 runs the full trim counts (about 800 frames) instead of the short ones (320).
TRIM_STEP ?= 1
TRIM_SEARCH_DIR = build/runs/trim-search
trim-search: netlists cosim rtl-netlist
	@mkdir -p $(TRIM_SEARCH_DIR)
	git rev-parse HEAD > $(TRIM_SEARCH_DIR)/commit.txt
	bash -o pipefail -c 'SIGNOFF_DIR=$(CURDIR)/$(TRIM_SEARCH_DIR) MDLL_CORNER=typical MDLL_WORKERS=1 TRIM_STEP=$(TRIM_STEP) \
		$(PYTHON) benches/mdll_bench.py trim_search 2>&1 | tee $(TRIM_SEARCH_DIR)/bench.log'

# tuning curves at every corner
plots: netlists
	for corner in typical slow fast; do MDLL_CORNER=$$corner $(PYTHON) benches/mdll_bench.py tuning || exit 1; done
	$(PYTHON) scripts/plots.py tuning build/runs doc/figures/tuning_curves.png

# jitter budget at typical and its phase noise by source
phase-noise: netlists
	MDLL_CORNER=typical $(PYTHON) benches/mdll_bench.py jitter
	$(PYTHON) scripts/plots.py phase_noise build/runs/bench-typical/jitter doc/figures/phase_noise.png

# ring edge runs with the early flag's set-up and the window lead's floor at every corner, outside CI
edges: netlists
	for corner in typical slow fast; do MDLL_CORNER=$$corner $(PYTHON) benches/mdll_bench.py edges || exit 1; done

# the logic bench's model parameters (tests/cases/model_typical.txt) from a blocks fit at typical
MODEL_CASE_DIR = build/runs/model-case
model-case: netlists model
	@mkdir -p $(MODEL_CASE_DIR)
	SIGNOFF_DIR=$(CURDIR)/$(MODEL_CASE_DIR) MDLL_CORNER=typical MDLL_WORKERS=2 $(PYTHON) benches/mdll_bench.py blocks
	$(PYTHON) scripts/model_case.py $(MODEL_CASE_DIR)

# offset bench under the kit's mismatch, seeds 1 to 10 at typical, one bench call a seed
offset: netlists
	@mkdir -p build/runs/offset-mc
	for seed in 1 2 3 4 5 6 7 8 9 10; do \
		SIGNOFF_DIR=$(CURDIR)/build/runs/offset-mc/sample_$$seed MDLL_SEED=$$seed MDLL_CORNER=typical \
			$(PYTHON) benches/mdll_bench.py offset > build/runs/offset-mc/sample_$$seed.log 2>&1; \
		grep -H "spe_ps =\|failed" build/runs/offset-mc/sample_$$seed.log; \
	done

# block benches at the crossings of slow and cold, fast and hot at 1.71 V, and passives
# against transistors, outside CI
crossings: netlists cosim rtl-netlist
	bash scripts/crossings.sh

# ring tuning range at every crossing of supply and temperature at each process corner, outside CI
range: netlists
	bash scripts/range.sh

# Sign-off runs its benches on half of the machine's cores, two at least, because an ngspice run
# took up to 1.6 times the CPU a Newton iteration with all eight cores of this machine busy.
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); echo $$(( cores / 2 > 2 ? cores / 2 : 2 )))

# unit tests, then sign-off of every configuration
test: netlists cosim rtl-netlist model settle-cosim
	$(PYTHON) -m unittest discover -s tests -v
	$(MAKE) rtl-test
	status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		echo "signoff run -j $(SIGNOFF_JOBS) $$config"; \
		signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "pending items (signoff/pending):"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
