# model targets, outside CI

CORNER ?= typical
MODEL_OUT := build/signoff/model_$(CORNER)

.PHONY: model inl-full

model: build/venv/.done build/layout/ramp.gds
	signoff sim signoff/cerslope.toml model --corner $(CORNER) --out $(MODEL_OUT)
	@grep -E '^(inl_mv|transistor_inl_mv|inl_agreement_lsb) =' $(MODEL_OUT)/spec/model/$(CORNER)/command.log

inl-full: build/venv/.done build/layout/ramp.gds
	signoff sim signoff/cerslope.toml model --corner $(CORNER) --out $(MODEL_OUT)
	$(PYTHON) -m cerslope.model full $(MODEL_OUT)/spec/model/$(CORNER)/model.json
