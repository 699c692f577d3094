PDK_ROOT ?= /opt/pdk
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COUNTER = build/counter
LAYOUT_CELLS = comparator reset_switch bias_mirror
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
PYTHON_EXE ?= python3

.PHONY: build counter layout layout-plots rules midscale test signoff crossings column column-decks clean

build: counter layout

midscale: build
	signoff sim signoff/needle_pixel.toml midscale --corner tt

test: build
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest==9.2.0
	python3 -m pytest -q tests

signoff: build
	for config in signoff/needle_pixel.toml $(LAYOUT_CELLS:%=signoff/%.toml); do \
		signoff run $$config || exit 1; \
	done

# slow and hot, fast at the low supply and cold, the opposite passives and split rails,
# outside CI; doc/crossings.rst records the figures
crossings: build
	scripts/crossings.sh

# the column's full set at every corner, outside CI; doc/column.rst records the figures
column: build
	scripts/column.sh

# the column decks, typed out from their lists of frames
COLUMN_CI = dark dark 6 6
COLUMN_A = dark dark spread dark 6 6 dark 2 2
COLUMN_B = dark dark 1 1 dark 0 0 dark
column-decks: scripts/column_deck.py
	python3 scripts/column_deck.py benches/column.spice mid $(COLUMN_CI)
	python3 scripts/column_deck.py benches/column_240.spice 240 $(COLUMN_CI)
	python3 scripts/column_deck.py benches/column_full_a.spice mid $(COLUMN_A)
	python3 scripts/column_deck.py benches/column_full_b.spice mid $(COLUMN_B)
	python3 scripts/column_deck.py benches/column_full_a_240.spice 240 $(COLUMN_A)
	python3 scripts/column_deck.py benches/column_full_b_240.spice 240 $(COLUMN_B)

clean:
	rm -rf build

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.py
	mkdir -p build/layout
	$(KLAYOUT) -r $< -rd output=$@

# the committed pictures of the layouts
layout-plots: layout
	for cell in $(LAYOUT_CELLS); do \
		$(KLAYOUT) -r layout/snapshot.py -rd gds=build/layout/$$cell.gds -rd png=doc/layout_$$cell.png || exit 1; \
	done

# the project's own measurement of LU.b and the wide-metal spacing rules
rules: layout
	for cell in $(LAYOUT_CELLS); do \
		echo "$$cell:"; \
		$(PYTHON_EXE) tools/rule_checks.py build/layout/$$cell.gds $$cell || exit 1; \
	done

FLOW_RESULTS = build/flow/results/ihp-sg13g2/counter/base
FLOW_CELLS = $(FLOW_HOME)/platforms/ihp-sg13g2/cdl/sg13g2_stdcell.cdl

counter: $(COUNTER)/counter.spice $(COUNTER)/counter_cosim.vvp $(COUNTER)/counter_replay.vvp

# the stock flow starts clean, because its own steps do not follow a change of the constraints
$(COUNTER)/flow.done: rtl/counter.sv $(wildcard flow/*)
	rm -rf build/flow
	flow/run.sh
	mkdir -p $(COUNTER)
	touch $@

$(COUNTER)/counter_gates.v: $(COUNTER)/flow.done scripts/routed_netlists.py
	python3 scripts/routed_netlists.py verilog $(FLOW_RESULTS)/6_final.v $@

$(COUNTER)/counter.spice: $(COUNTER)/flow.done scripts/routed_netlists.py
	python3 scripts/routed_netlists.py spice $(FLOW_RESULTS)/6_final.cdl $(FLOW_RESULTS)/6_final.spef $(FLOW_CELLS) $@

# icarus rejects the kit's ifnone edge paths; all their delays are zero, so they are dropped
$(COUNTER)/sg13g2_stdcell_icarus.v: $(KIT_VERILOG)/sg13g2_stdcell.v
	mkdir -p $(COUNTER)
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d;}' $< > $@

$(COUNTER)/counter_cosim.vvp: $(COUNTER)/counter_gates.v $(COUNTER)/sg13g2_stdcell_icarus.v $(KIT_VERILOG)/sg13g2_udp.v
	iverilog -g2012 -s counter -o $@ $^

$(COUNTER)/counter_replay.vvp: benches/counter_replay.sv benches/counter_bank.sv $(COUNTER)/counter_gates.v $(COUNTER)/sg13g2_stdcell_icarus.v $(KIT_VERILOG)/sg13g2_udp.v
	iverilog -g2012 -s counter_replay -o $@ $^

# the model's committed typical parameters, from the block runs at tt through signoff sim
.PHONY: model-params
model-params: layout
	python3 benches/model.py --write-params model/needle_pixel_params.svh

# the datasheet's table and plots, from the run folders of a whole `make signoff`
.PHONY: datasheet
datasheet:
	python3 scripts/datasheet_table.py doc/datasheet_rows.rst \
		signoff/needle_pixel.toml=build/signoff/needle_pixel/spec \
		signoff/comparator.toml=build/signoff/comparator/spec \
		signoff/reset_switch.toml=build/signoff/reset_switch/spec \
		signoff/bias_mirror.toml=build/signoff/bias_mirror/spec
	python3 -m pip show matplotlib >/dev/null 2>&1 || python3 -m pip install -q matplotlib==3.9.2
	python3 scripts/datasheet_plots.py build/signoff/needle_pixel/spec doc
