# ============================================================================
# Makefile   Build, characterise and check the LNA macro
# ============================================================================

PYTHON    ?= python3
SIGNOFF   ?= signoff
CONFIG    := signoff/lna.toml
CORNER    ?= ss
RTL       := rtl/lna_seq.sv rtl/lna_seq_cosim.sv
CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS ?= xslow_cold,xfast_hot,xfast_cold_rc,xfast_cold_rc_lv,xfs,xsf

.PHONY: all cosim gmid typ iip3 crossings check test signoff pending tools clean

all: cosim

# ---- Cosimulation image --------------------------------------------------------
cosim: build/lna_seq.vvp

build/lna_seq.vvp: $(RTL)
	@mkdir -p build
	iverilog -g2012 -Wall -o $@ -s lna_seq_cosim $(RTL)

# ---- Characterisation ----------------------------------------------------------
gmid:
	$(PYTHON) -m lna.gmid

typ: cosim
	$(SIGNOFF) sim $(CONFIG) sp --corner tt
	$(SIGNOFF) sim $(CONFIG) noise --corner tt
	$(SIGNOFF) sim $(CONFIG) iip3 --corner tt

iip3: cosim
	$(PYTHON) -m lna.sweep --corner $(CORNER)

# Outside CI: the shortest benches at the crossings, two runs at a time
crossings: cosim
	$(PYTHON) crossings/table.py --corners $(CROSSINGS)

# ---- Checks --------------------------------------------------------------------
tools:
	@for tool in ngspice iverilog vvp yosys $(SIGNOFF) $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; \
	done
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/sky130A" || { echo "missing kit: PDK_ROOT/sky130A"; exit 1; }

test: tools cosim
	$(PYTHON) -m pytest -q tests

signoff: tools cosim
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
