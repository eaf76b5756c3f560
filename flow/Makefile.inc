# Sequencer place and route (stock OpenROAD flow)

.PHONY: seqflow

seqflow:
	sh flow/seq_flow.sh
