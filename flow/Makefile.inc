# Sequencer and weight controller place and route (stock OpenROAD flow)

.PHONY: seqflow wctlflow

seqflow:
	sh flow/run_flow.sh seq

wctlflow:
	sh flow/run_flow.sh wctl
