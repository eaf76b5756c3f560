# Datasheet plots and table of figures, from the runs that signoff left in build/signoff

.PHONY: plots

plots:
	$(PYTHON) doc/plots.py $(BUILD)/signoff --gds $(BUILD)/gds/synarray.gds
