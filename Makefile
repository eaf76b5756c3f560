# biaxon: build the sequencer netlist, run the unit tests and sign off

CONFIG := signoff/biaxon.toml
BENCHES := linearity summation mac wakeup supply loop replica

include rtl/Makefile.inc
include layout/Makefile.inc

.PHONY: all build unit signoff test typical clean

all: build

build: seq

unit:
	python3 -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

test: build unit signoff

# every bench once at the typical corner, figures on the terminal
typical: build
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

clean:
	rm -rf $(BUILD)
