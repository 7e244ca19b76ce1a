# nyacol build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := pixel column_load column_comparator row_driver ramp_select ramp_generator ramp_buffer bias park_level reference_follower
NETLISTS := $(CELLS:%=build/cells/%.spice)
RTL := rtl/nyacol_ctrl.sv rtl/column_digital.sv rtl/nyacol_logic.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists logic row test check clean

# Convert one row at typical
all: netlists logic
	python3 scripts/row_bench.py

netlists: $(NETLISTS)

logic: build/logic/row_logic

# Netlist one leaf cell as a subcircuit
# xschem exits 1 with no netlist where HOME has no .xschem folder, so make it first.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells "$(HOME)/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/cells -N $*.spice $<
	@test -s $@

# Compile the co-simulated logic for d_cosim
build/logic/row_logic: $(RTL) benches/row_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

row: netlists logic
	python3 scripts/row_bench.py

# Draw the column's layout with the kit's PCells
# PYTHON_EXE is the Python that has the klayout module.
.PHONY: layout layout-png
layout:
	$(or $(PYTHON_EXE),python3) layout/column.py build/gds/column.gds

layout-png:
	$(or $(PYTHON_EXE),python3) layout/column.py build/gds/column.gds doc/column_layout.png

# Convert one pixel by a full 512-code row and by a window row at typical, outside CI
.PHONY: full-row
full-row: netlists
	python3 scripts/column_cases.py full

# Run the shortest benches at the crossing corners, outside CI
# The page is written even when a row is missed, and make still fails with the run's status.
.PHONY: crossings
crossings: netlists build/cells/park_level.spice
	@status=0; signoff run verification/crossings.toml || status=$$?; \
	python3 scripts/crossings_page.py verification/crossings.toml build/signoff/crossings doc/crossings.md || exit 1; \
	exit $$status

# Run the logic through the stock OpenROAD flow into build/flow
.PHONY: flow
flow:
	python3 scripts/flow_bench.py

test:
	python3 tests/run_tests.py

# Draw the datasheet plots at typical, outside CI
# PLOT_PYTHON is a Python with matplotlib, which the default python3 here lacks.
PLOT_PYTHON ?= /usr/bin/python3
.PHONY: plots
plots: netlists
	$(PLOT_PYTHON) scripts/plot_ramp.py
	$(PLOT_PYTHON) scripts/plot_row_line.py

# Draw the transfer, INL and FPN plots from the sign-off run that make check leaves in build/signoff
.PHONY: signoff-plots
signoff-plots:
	$(PLOT_PYTHON) scripts/plot_signoff.py

# Run the tests, then every sign-off configuration
check: netlists logic layout test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
