CONFIG := signoff/elmtx.toml
CORNERS := tt ss_hot ss_cold ff_cold
SIM := signoff sim $(CONFIG)
PYTHON ?= python3

.PHONY: all check test signoff typ corners mc runs codes gainbench layout core png model datasheet clean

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
	for corner in $(CORNERS); do $(SIM) drvcw --corner $$corner || exit 1; done
	for corner in tt ss_cold; do $(SIM) drvtwotone --corner $$corner || exit 1; done
	$(SIM) drvstack --corner ss_cold
	for corner in tt ff_cold; do $(SIM) bbline --corner $$corner || exit 1; done

# GENERATED BENCH INPUTS
codes:
	$(PYTHON) tools/codetable.py

gainbench:
	$(PYTHON) tools/gaintable.py

# DRAWN CORE
LAYOUT := build/bbcore/bbcore.gds
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout:
	rm -f $(LAYOUT)
	$(MAGIC) layout/bbcore.tcl < /dev/null
	test -s $(LAYOUT)

core: layout
	signoff run signoff/bbcore.toml

png: layout
	klayout -zz -r layout/bbcore_png.py -rd gds=$(LAYOUT) -rd png=doc/bbcore_layout.png

# NOT BUILT YET
model datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2; exit 1

clean:
	rm -rf build
