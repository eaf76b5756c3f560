# Sequencer testbench (Icarus)

.PHONY: seqbench

seqbench:
	sh tb/seqbench.sh
