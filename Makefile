# ============================================================================
# Makefile   Build, characterise and check the LNA macro
# ============================================================================

PYTHON    ?= python3
# The layout plot needs the klayout module: $PYTHON_EXE where the machine has it, else
# $(PYTHON), into whose venv .ci/run installs klayout
PLOTPY    ?= $(or $(PYTHON_EXE),$(PYTHON))
SIGNOFF   ?= signoff
PDK_ROOT  ?= /opt/pdk
MAGIC     ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
FLOW_HOME ?= /opt/orfs/flow
CONFIG    := signoff/lna.toml
CORNER    ?= ss
RTL       := rtl/lna_seq.sv rtl/lna_seq_cosim.sv
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS ?= xslow_cold,xfast_hot,xfast_cold_rc,xfast_cold_rc_lv,xfs,xsf
CROSSJOBS ?= 3
JOBS      ?= 4
RECORDS   ?=
MODELCORNERS ?= tt,ss

export FLOW_HOME PDK_ROOT

.PHONY: all cosim layout extracted flow gmid typ iip3 model model-records crossings mismatch cases window seq_tb curves plots datasheet-table check test signoff pending tools clean

all: cosim layout extracted flow

# ---- Cosimulation image --------------------------------------------------------
cosim: build/lna_seq.vvp

build/lna_seq.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ -s lna_seq_cosim $(RTL)

# ---- Layout --------------------------------------------------------------------
layout: build/layout/lna_rf.gds doc/plots/lna_rf.png

build/layout/lna_rf.gds: layout/lna_rf.tcl
	@mkdir -p build
	@rm -f $@
	$(MAGIC) layout/lna_rf.tcl > build/layout.log 2>&1 || { tail -20 build/layout.log; exit 1; }
	@test -s $@ || { echo "no GDS written, see build/layout.log"; exit 1; }

doc/plots/lna_rf.png: build/layout/lna_rf.gds layout/plot.py
	$(PLOTPY) layout/plot.py $< lna_rf $@

# Magic's extraction of lna_rf with each transistor's fingers joined with m and
# mult, the netlist that signoff/lna.toml simulates (layout/fingers.py says why)
extracted: build/extracted/lna_rf_nf.spice

build/extracted/lna_rf_nf.spice: build/layout/lna_rf.gds layout/fingers.py $(wildcard spice/lna_*.spice)
	@rm -f $@ build/extracted/lna_rf.spice
	$(SIGNOFF) extract signoff/lna_rf.toml lna_rf
	$(PYTHON) layout/fingers.py build/extracted/lna_rf.spice $@

# ---- Sequencer flow ------------------------------------------------------------
# The stock OpenROAD flow of lna_seq on sky130hd, two cores, into build/flow
flow:
	$(PYTHON) flow/seq_flow.py --work build/flow

# ---- Characterisation ----------------------------------------------------------
gmid:
	$(PYTHON) -m lna.gmid

typ: cosim extracted
	$(SIGNOFF) sim $(CONFIG) sp --corner tt
	$(SIGNOFF) sim $(CONFIG) noise --corner tt
	$(SIGNOFF) sim $(CONFIG) iip3 --corner tt

# Two ngspice runs at a time unless JOBS is given on the command line
iip3: JOBS = 2
iip3: cosim extracted
	$(PYTHON) -m lna.sweep --corner $(CORNER) --jobs $(JOBS)

# Behavioural model against its own transistor two-tone at one corner
model: cosim extracted
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER) -j 1

# ---- Records outside CI --------------------------------------------------------
# Model detector, compression, blocker and two-tone records against transistor points,
# one ngspice run for each corner at a time
model-records: cosim extracted
	$(PYTHON) -m lna.model --records --corners $(MODELCORNERS) --jobs $(JOBS)

# Shortest benches at the crossings on the extracted core, three corners side
# by side with one ngspice run each
crossings: cosim extracted
	$(PYTHON) crossings/table.py --corners $(CROSSINGS) --jobs $(CROSSJOBS)

mismatch: cosim extracted
	$(PYTHON) -m lna.records mismatch --jobs $(JOBS) $(RECORDS)

cases: cosim extracted
	$(PYTHON) -m lna.records cases --jobs $(JOBS) $(RECORDS)

# Window distance over decision noise and the settling of the tester's waits,
# about 4 minutes a corner, three corners at a time
window: cosim extracted
	$(SIGNOFF) sim $(CONFIG) window --corner tt,ss,ss_cold,ff -j 3 --samples 0

# ---- Sequencer bench -----------------------------------------------------------
# Builds and runs in the run folder, build/signoff/lna.sim.seq_tb
seq_tb:
	$(SIGNOFF) sim $(CONFIG) seq_tb --corner tt -j 1

# ---- Datasheet curves ----------------------------------------------------------
curves: cosim extracted
	$(SIGNOFF) sim $(CONFIG) curves --corner tt,ss,ss_cold,ff -j 1
	$(PYTHON) doc/plots.py record build/signoff/lna.sim.curves/spec/curves

plots:
	$(PYTHON) doc/plots.py draw

# The datasheet's results table, from the last signoff run of signoff/lna.toml
datasheet-table:
	$(PYTHON) doc/datasheet_table.py build/signoff/lna/spec/values.csv > build/results_table.rst
	mv build/results_table.rst doc/results_table.rst

# ---- Checks --------------------------------------------------------------------
tools:
	@for tool in ngspice iverilog vvp yosys magic openroad klayout $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "missing flow: $(FLOW_HOME)"; exit 1; }
	@test -d "$$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" || { echo "missing Liberty: sky130_fd_sc_hd"; exit 1; }

test: tools cosim
	$(PYTHON) -m pytest -q tests

signoff: tools cosim layout extracted
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

check: test signoff pending

clean:
	rm -rf build
