# Sequencer testbench (Icarus)

.PHONY: seqbench

seqbench:
	sh tb/seqbench.sh

# Weight controller testbench (Icarus)

.PHONY: wctlbench

wctlbench:
	sh tb/wctlbench.sh
