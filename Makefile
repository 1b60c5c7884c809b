# Herecov cell library: `make` builds every cell and view, `make test` builds and checks.

PYTHON312 := $(shell PYENV_VERSION=3.12.1 python3.12 -c 'import sys; print(sys.executable)' 2>/dev/null)
VENV := .venv
PYTHON := $(VENV)/bin/python
UV := $(PYTHON312) -m uv
CELLS := pfal_tap pfal_fill pfal_buf pfal_xor2 pfal_maj3 dcdb_xor2 herecov_stack

BLOCK := build/block
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
ROW_CELLS := $(filter-out herecov_stack,$(CELLS))
RAILS_INPUTS := $(BLOCK)/6_final.def $(BLOCK)/6_final.spef lib/herecov_tt.lib lib/herecov_ss.lib

# ngspice runs at a time in the characterisation. Count the cores with getconf, because nproc
# answers OMP_NUM_THREADS, which signoff sets to 1 for the builds of its planted faults.
JOBS ?= $(shell getconf _NPROCESSORS_ONLN)

.PHONY: all venv cells lef extracted kpex lib lib-views bench energy energy-table kit-comparison chains static-reference block block-report test pytest signoff nwell sizing cell-sizing swing dcdb-study clean

all: cells lib block

venv: $(VENV)/installed

# ihp-gdsfactory 2.0.1 also requires gdsfactoryplus, which we don't use, so it goes in without its
# dependencies after requirements.txt has brought the ones we need.
$(VENV)/installed: requirements.txt
	@test -n "$(PYTHON312)" || { echo "Python 3.12.1 from pyenv is missing"; exit 1; }
	$(UV) --version >/dev/null 2>&1 || $(PYTHON312) -m pip install -q --no-cache-dir uv
	$(UV) venv -q --allow-existing --python $(PYTHON312) $(VENV)
	$(UV) pip install -q --python $(PYTHON) -r requirements.txt
	$(UV) pip install -q --python $(PYTHON) --no-deps ihp-gdsfactory==2.0.1
	touch $@

cells: venv
	$(call STEP,$(PYTHON) -m herecov.cells.build --gds build/gds --lef build/lef $(CELLS))

# Place and route the block on the committed LEF views, check its taps from the DEF before DRC,
# stream it to GDS with the drawn cells, extract its wiring and check every output rail against
# its driver's max_capacitance.
block: cells
	$(call STEP,mkdir -p $(BLOCK) \
	  && $(PYTHON) -m block.netlist $(BLOCK)/herecov_block.v \
	  && { BLOCK_NETLIST=$(BLOCK)/herecov_block.v BLOCK_LEF=lef BLOCK_OUT=$(BLOCK) \
	       openroad -exit -no_init block/flow.tcl > $(BLOCK)/flow.log 2>&1 \
	       || { tail -40 $(BLOCK)/flow.log; false; }; } \
	  && $(PYTHON) -m block.taps $(BLOCK)/6_final.def lef/herecov_site.lef $(ROW_CELLS:%=lef/%.lef) \
	  && $(PYTHON) -m block.stream $(BLOCK)/6_final.def $(BLOCK)/6_final.gds \
	       --lef $(TECH_LEF) lef/herecov_site.lef $(ROW_CELLS:%=lef/%.lef) --cells $(ROW_CELLS:%=build/gds/%.gds) \
	  && { BLOCK_ODB=$(BLOCK)/6_final.odb BLOCK_SPEF=$(BLOCK)/6_final.spef \
	       openroad -exit -no_init block/parasitics.tcl > $(BLOCK)/parasitics.log 2>&1 \
	       || { tail -20 $(BLOCK)/parasitics.log; false; }; } \
	  && $(PYTHON) -m block.rails $(RAILS_INPUTS) --pending signoff/pending)

# Write the block's figures into doc/block_figures.rst and its rails into doc/block_rails.rst from
# the last `make block`.
block-report:
	$(PYTHON) -m block.report $(BLOCK)/flow.log $(BLOCK)/6_final.def lef/herecov_site.lef \
	  $(ROW_CELLS:%=lef/%.lef) --write doc/block_figures.rst
	$(PYTHON) -m block.rails $(RAILS_INPUTS) --pending signoff/pending --write doc/block_rails.rst

# Copy the LEF views that `make cells` wrote over the committed ones.
lef: cells
	cp build/lef/*.lef lef/

# Each step prints its wall time, which CI keeps an eye on.
STEP = @start=$$(date +%s); echo "=== $@"; $(1); code=$$?; echo "=== $@: $$(( $$(date +%s) - start )) s"; exit $$code

test: pytest energy signoff

# The swing test and the pipeline bench simulate the netlists that signoff extracts. The n-well
# report also reads the wiring on PCK of the tap and the filler, and the static reference and the
# kit comparison simulate the kit's sg13g2_xor2_1 and sg13g2_buf_1.
extracted: cells
	$(call STEP,signoff extract signoff/herecov.toml pfal_tap pfal_fill pfal_buf pfal_xor2 pfal_maj3 dcdb_xor2 \
	  sg13g2_xor2_1 sg13g2_buf_1)

# klayout-pex netlists of the logic cells in build/kpex, named as the Magic ones, for the second
# opinion of doc/second_opinion.rst.
kpex: extracted
	$(call STEP,$(PYTHON) -m herecov.sim.second_opinion extract pfal_buf pfal_xor2 pfal_maj3 dcdb_xor2)

# Liberty views of the logic cells at tt and ss from ngspice runs on the extracted netlists, and the
# Verilog models with their timing from them, in build/lib and build/verilog. LIB_CELLS characterises
# only the cells it names and takes every other logic cell from the committed views, which the
# short-setup fault uses to characterise one cell.
LIB_CELLS ?=

lib: extracted
	$(call STEP,$(PYTHON) -m herecov.sim.characterise --out build/lib --jobs $(JOBS) $(LIB_CELLS:%=--recharacterise %) \
	  && $(PYTHON) -m herecov.sim.verilog_timing --lib build/lib --out build/verilog)

# Copy the Liberty views and Verilog models that `make lib` wrote over the committed ones.
lib-views: lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# The operating range of every logic cell in the pipeline bench, written to
# doc/operating_range_table.rst.
bench: extracted
	$(call STEP,$(PYTHON) -m herecov.sim.operating_range)

# Energy per cycle of every logic cell over the grid of doc/energy.rst, integrated again by numpy at
# every point, pfal_xor2 at two VDC values compared, the time-step test at one point, and pfal_xor2
# against sg13g2_xor2_1 on random data.
energy: extracted
	$(call STEP,$(PYTHON) -m herecov.sim.energy grid --workers $(JOBS) \
	  && $(PYTHON) -m herecov.sim.recompute build/energy/energy.json \
	  && $(PYTHON) -m herecov.sim.energy coupling build/energy/energy.json \
	  && $(PYTHON) -m herecov.sim.energy step \
	  && $(PYTHON) -m herecov.sim.kit_comparison)

# Write the tables of doc/energy.rst from the last `make energy`.
energy-table:
	$(PYTHON) -m herecov.sim.energy table build/energy/energy.json
	$(PYTHON) -m herecov.sim.kit_comparison --write doc/kit_comparison_table.rst

# Six-stage chains of pfal_xor2 and dcdb_xor2 per VDC, for the comparison in doc/energy.rst.
chains: extracted
	$(PYTHON) -m herecov.sim.chains

# sg13g2_xor2_1 against C VDD^2 at tt and ss, judged by the row xor2_reference, which signoff does
# not judge for a kit cell (signoff/pending). The figures go to doc/static_reference_table.rst.
static-reference: extracted
	$(call STEP,$(PYTHON) -m herecov.sim.static_reference run --write doc/static_reference_table.rst)

pytest: cells extracted block lib
	$(call STEP,$(PYTHON) -m pytest -q)

signoff: cells extracted block lib
	$(call STEP,signoff run signoff/herecov.toml)

# The n-well junction of every cell, from its drawn well and the kit's diode cards, checked
# against ngspice and written to doc/nwell_table.rst.
nwell: extracted
	$(PYTHON) -m herecov.sim.nwell --write doc/nwell_table.rst

sizing: venv
	$(PYTHON) -m herecov.sim.sizing

# Tree and latch widths of the PFAL cells on sizes that the sweep draws and extracts itself, with
# the library's drivers from `make extracted`. CELL_SIZING=--uniform leaves out the tapered trees,
# whose first_width only the tree drawer takes.
cell-sizing: extracted
	$(call STEP,$(PYTHON) -m herecov.sim.cell_sizing sweep $(CELL_SIZING) \
	  && $(PYTHON) -m herecov.sim.cell_sizing table)

swing: extracted
	$(PYTHON) -m herecov.sim.swing dcdb_xor2

# The study draws and extracts each size of dcdb_xor2 itself.
dcdb-study: venv
	$(PYTHON) -m herecov.sim.dcdb_study

clean:
	rm -rf build
