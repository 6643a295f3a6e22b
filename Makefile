SIGNOFF ?= signoff
PYTHON ?= python3
export TMPDIR := /tmp
export TERM ?= xterm

.PHONY: macro test build signoff clean

# the whole macro at typical: programs the pattern, loads the shadow registers, prints them
macro:
	$(SIGNOFF) sim signoff/efuse128.toml macro --corner tt
	@cat build/signoff/efuse128.sim.macro/spec/macro/tt/shadow.txt

test:
	$(PYTHON) -m pytest -q tests

build: build/sequencer/efuse_sequencer_tb.vvp build/sequencer/synth.log

build/sequencer/efuse_sequencer_tb.vvp: rtl/efuse_sequencer.sv tb/efuse_sequencer_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -o $@ tb/efuse_sequencer_tb.sv rtl/efuse_sequencer.sv

build/sequencer/synth.log: rtl/efuse_sequencer.sv
	mkdir -p $(@D)
	yosys -q -l $@ -p "read_slang $<; synth -top efuse_sequencer; \
	  dfflibmap -liberty $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
	  abc -liberty $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib; \
	  opt_clean; stat; write_verilog -noattr build/sequencer/efuse_sequencer.synth.v"

signoff:
	$(SIGNOFF) run signoff/efuse128.toml

clean:
	rm -rf build
