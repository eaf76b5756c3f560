# Synapse model: fit at the three corners, then long sweeps on the model alone

MODEL_RUN ?= $(BUILD)/signoff/biaxon

.PHONY: model sweep

# the model bench alone, outside a whole sign-off run; make sweep MODEL_RUN=build/model reads it
model: build
	signoff sim $(CONFIG) model --corner tt,ss_cold,ff_hot --samples 0 --out $(BUILD)/model

sweep:
	$(PYTHON) model/sweep.py $(MODEL_RUN)
