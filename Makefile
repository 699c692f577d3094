PDK_ROOT ?= /opt/pdk
KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
COUNTER = build/counter

.PHONY: build counter midscale test signoff crossings clean

build: counter

midscale: build
	signoff sim signoff/needle_pixel.toml midscale --corner tt

test: build
	python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest==9.2.0
	python3 -m pytest -q tests

signoff: build
	signoff run signoff/needle_pixel.toml

# slow and hot, fast at the low supply and cold, the opposite passives and split rails,
# outside CI; doc/crossings.rst records the figures
crossings: build
	scripts/crossings.sh

clean:
	rm -rf build

counter: $(COUNTER)/counter.spice $(COUNTER)/counter_cosim.vvp $(COUNTER)/counter_replay.vvp

$(COUNTER)/counter_gates.v: rtl/counter.sv scripts/synth_counter.tcl
	mkdir -p $(COUNTER)
	yosys -q -l $(COUNTER)/synth.log -c scripts/synth_counter.tcl

$(COUNTER)/counter.spice: $(COUNTER)/counter_gates.v scripts/verilog_to_spice.py
	python3 scripts/verilog_to_spice.py $< $@

# icarus rejects the kit's ifnone edge paths; all their delays are zero, so they are dropped
$(COUNTER)/sg13g2_stdcell_icarus.v: $(KIT_VERILOG)/sg13g2_stdcell.v
	mkdir -p $(COUNTER)
	sed '/^[[:space:]]*ifnone[[:space:]]*$$/{N;d;}' $< > $@

$(COUNTER)/counter_cosim.vvp: $(COUNTER)/counter_gates.v $(COUNTER)/sg13g2_stdcell_icarus.v $(KIT_VERILOG)/sg13g2_udp.v
	iverilog -g2012 -s counter -o $@ $^

$(COUNTER)/counter_replay.vvp: benches/counter_replay.sv benches/counter_bank.sv $(COUNTER)/counter_gates.v $(COUNTER)/sg13g2_stdcell_icarus.v $(KIT_VERILOG)/sg13g2_udp.v
	iverilog -g2012 -s counter_replay -o $@ $^
