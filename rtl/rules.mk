# Conversion control: RTL bench, co-simulation library, synthesis, gate netlist

PDK_ROOT ?= /opt/pdk
CTRL_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
CTRL_LIBERTY ?= $(CTRL_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CTRL_CELLS ?= $(CTRL_STDCELL)/spice/sg13g2_stdcell.spice
CTRL_RTL := rtl/cerslope_sync.sv rtl/cerslope_ctrl.sv

.PHONY: cosim logic-bench ctrl-synth ctrl-gates

cosim: build/cosim/cerslope_cosim.so
ctrl-synth: build/ctrl/cerslope_ctrl_syn.v
ctrl-gates: build/ctrl/cerslope_ctrl_gates.sp

logic-bench:
	scripts/logic_bench.sh

# Co-simulation library
# vlnggen names the library after its first .v argument and exits 0 on
# failure, so the wrapper is linked in as a .v file and the result is checked.
build/cosim/cerslope_cosim.so: rtl/cerslope_cosim.sv $(CTRL_RTL)
	rm -rf build/cosim/cerslope_cosim_obj_dir $@
	mkdir -p build/cosim
	ln -sf ../../rtl/cerslope_cosim.sv build/cosim/cerslope_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module cerslope_cosim \
	  cerslope_cosim.v $(addprefix ../../,$(CTRL_RTL)) > vlnggen.log 2>&1
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# Synthesis
# abc has hung with a TMPDIR other than /tmp on this machine.
build/ctrl/cerslope_ctrl_syn.v: $(CTRL_RTL) scripts/synth_ctrl.ys
	mkdir -p build/ctrl
	ln -sf $(CTRL_LIBERTY) build/ctrl/stdcell.lib
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -s scripts/synth_ctrl.ys

# Gate netlist for the power deck
build/ctrl/cerslope_ctrl_gates.sp: build/ctrl/cerslope_ctrl_syn.v scripts/gates_to_spice.py
	python3 scripts/gates_to_spice.py --cells $(CTRL_CELLS) $< $@
