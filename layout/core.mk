# Drawn ramp core: Magic draws it, KLayout adds the implants Magic leaves
# out of rhigh, then the project's rule script and signoff judge it.

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: core core-png layout-rules

# own rules, then DRC, LVS, extraction and the extracted ramp benches
core: layout-rules
	signoff run signoff/ramp_core.toml
	signoff sim signoff/cerslope.toml ramp_inl ramp_supply --out build/core_benches

layout-rules: build/layout/ramp.gds build/venv/.done
	$(PYTHON) scripts/layout_rules.py build/layout/ramp.gds

build/layout/ramp.gds: layout/ramp.tcl layout/ramp_layers.py build/venv/.done
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ramp.tcl < /dev/null > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	$(PYTHON) layout/ramp_layers.py build/layout/ramp_magic.gds $@

# the picture in the documentation, rebuilt on request
core-png: build/layout/ramp.gds
	$(PYTHON) scripts/gds_png.py ramp build/layout/ramp.gds doc/ramp_core.png --width 1600
