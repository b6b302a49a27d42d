# OpenROAD flow of the conversion control and its layout picture

FLOW_GDS := build/flow/results/ihp-sg13g2/cerslope_ctrl/base/6_final.gds
FLOW_INPUTS := $(CTRL_RTL) flow/config.mk flow/constraint.sdc $(wildcard flow/*.tcl) scripts/flow.sh

.PHONY: flow flow-png

flow: build/venv/.done
	sh scripts/flow.sh

$(FLOW_GDS): $(FLOW_INPUTS) build/venv/.done
	sh scripts/flow.sh

# the picture in the documentation, rebuilt on request
flow-png: $(FLOW_GDS) build/venv/.done
	$(PYTHON) scripts/gds_png.py control $(FLOW_GDS) doc/ctrl_layout.png
