CONFIG := signoff/elmtx.toml
CORNERS := tt ss_hot ss_cold ff_cold
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all check test signoff typ corners mc runs codes gainbench core model datasheet clean

all: check

# TEST COMMAND
check: test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# DESIGN RUNS
typ:
	$(SIM) chain --corner tt

corners:
	for corner in $(CORNERS); do $(SIM) chain --corner $$corner && $(SIM) gain --corner $$corner || exit 1; done

mc:
	for corner in $(CORNERS); do $(SIM) bbdc --corner $$corner && $(SIM) divphase --corner $$corner || exit 1; done

runs:
	for corner in $(CORNERS); do $(SIM) drvcw --corner $$corner && $(SIM) drvstack --corner $$corner || exit 1; done
	for corner in tt ss_cold; do $(SIM) drvtwotone --corner $$corner || exit 1; done
	for corner in $(CORNERS); do $(SIM) arraycw --corner $$corner || exit 1; done
	for corner in tt ff_cold; do $(SIM) bbline --corner $$corner || exit 1; done

# GENERATED BENCH INPUTS
codes:
	$(PYTHON) tools/codetable.py

gainbench:
	$(PYTHON) tools/gaintable.py

# NOT BUILT YET
core model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
