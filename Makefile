# nyacol build

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := pixel column_load column_comparator row_driver ramp_select ramp_generator ramp_buffer bias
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

test:
	python3 tests/run_tests.py

# Run the tests, then every sign-off configuration
check: netlists logic test
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
