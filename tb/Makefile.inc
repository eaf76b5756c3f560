# Sequencer testbench (Icarus)

.PHONY: seqbench

seqbench:
	sh tb/icarus.sh seq

# Weight controller testbench (Icarus)

.PHONY: wctlbench

wctlbench:
	sh tb/icarus.sh wctl
