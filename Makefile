CONFIG := signoff/elmtx.toml
CORNERS := tt ss_hot ss_hot_bcs ss_cold ff_cold
SIM := signoff sim $(CONFIG)
PYTHON ?= python3
PDK_ROOT ?= /opt/pdk

.PHONY: all deps check test signoff typ corners mc runs crossings codes gainbench layout extracted merged-check core png logic flow lotrim trim model model-convergence model-settling model-slip datasheet convergence clean

all: check

# PYTHON PACKAGES
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# TEST COMMAND
check: test signoff

test: deps
	$(PYTHON) -m pytest -q tests

# The core's own sign-off is short, so it runs beside the chain's and fills the cores that the
# chain's fault phase leaves idle. Its log is printed after the chain's verdict.
signoff: deps extracted
	mkdir -p build
	signoff run signoff/bbcore.toml -j 2 > build/bbcore_signoff.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); chain=$$?; \
	wait $$core; status=$$?; \
	cat build/bbcore_signoff.log; \
	test $$chain -eq 0 && test $$status -eq 0

# DESIGN RUNS
typ: deps extracted
	$(SIM) chain --corner tt

corners: extracted
	for corner in $(CORNERS); do $(SIM) chain --corner $$corner && $(SIM) gain --corner $$corner || exit 1; done

# signoff prints no mean for a bench without a row, so the last step takes each figure's mean and
# sigma from the sample logs.
mc: extracted
	rm -rf build/mc
	for corner in $(CORNERS); do \
	  $(SIM) bbdc --corner $$corner --out build/mc/bbdc_$$corner && \
	  $(SIM) divphase --corner $$corner --out build/mc/divphase_$$corner && \
	  $(SIM) iqgain --corner $$corner --samples 30 --out build/mc/iqgain_$$corner && \
	  $(SIM) bbac --corner $$corner --samples 30 --out build/mc/bbac_$$corner && \
	  $(SIM) mixmc --corner $$corner --samples 16 --out build/mc/mixmc_$$corner || exit 1; \
	done
	@awk '/^[a-z_0-9]+ = [-+.0-9e]+$$/ { split(FILENAME, part, "/"); run = part[6]; sub(/_sample_[0-9]+$$/, "", run); \
	  key = part[5] " " run " " $$1; n[key]++; sum[key] += $$3; square[key] += $$3 * $$3 } \
	  END { for (key in n) if (n[key] > 1) printf "%s mean %.4g sigma %.4g samples %d\n", key, sum[key] / n[key], \
	  sqrt((square[key] - sum[key] ^ 2 / n[key]) / (n[key] - 1)), n[key] }' build/mc/*/spec/*/*_sample_*/run.log | sort

runs: extracted
	for corner in $(CORNERS); do $(SIM) drvcw --corner $$corner && $(SIM) drvstack --corner $$corner || exit 1; done
	for corner in tt ss_cold; do $(SIM) drvtwotone --corner $$corner || exit 1; done
	for corner in $(CORNERS); do $(SIM) arraycw --corner $$corner --schematic || exit 1; done
	for corner in tt ff_cold; do $(SIM) bbline --corner $$corner || exit 1; done
	for corner in $(CORNERS); do $(SIM) bbop --corner $$corner --schematic && $(SIM) drvin --corner $$corner || exit 1; done
	$(SIM) balunac --corner tt

# One whole start-up trim and wake at tt with elmtx_ctl in Icarus through d_cosim, and the search
# deck on the same two mismatch samples. The bench sits in a private copy of the configuration,
# and the last step compares the codes sample by sample.
COSIM := build/cosim

.PHONY: cosim
cosim: deps extracted
	mkdir -p $(COSIM)
	iverilog -g2012 -Wall -Wno-timescale -o $(COSIM)/cosim_top.vvp -s cosim_top \
	  bench/cosim_top.sv rtl/txctl.sv rtl/lotrim.sv rtl/elmtx_ctl.sv
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "cosim"\ndeck = "bench/cosim.spice"\nminutes = 60\n'; } > $(COSIM)/elmtx.toml
	$(SIM) trimsearch --corner tt --samples 2 -j 2 --out $(COSIM)/search
	signoff sim $(COSIM)/elmtx.toml cosim --corner tt --samples 2 -j 2 --out $(COSIM)/run
	$(PYTHON) tools/cosim_codes.py $(COSIM)/search $(COSIM)/run

# CROSSINGS OUTSIDE CI
# Each block's shortest bench at the range crossings that the sign-off corners leave out
CROSSINGS := ss_cold_hv,ff_hot_lv,ff_cold_wcs
JOBS ?= 8

crossings: extracted
	status=0; \
	signoff sim bench/crossings.toml bbdc divstart drvcw gain --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/blocks || status=1; \
	signoff sim bench/crossings.toml divphase --corner $(CROSSINGS) --samples 0 --at flo=4.7e9,5.0e9 -j $(JOBS) --out build/crossings/divphase || status=1; \
	exit $$status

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

core: extracted
	signoff run signoff/bbcore.toml

# Every elmtx bench simulates the drawn core as Magic extracts it, with each device's fingers merged
extracted: layout
	signoff extract signoff/bbcore_magic.toml bbcore --out build/signoff/bbcore_magic
	$(PYTHON) layout/merge_fingers.py build/extracted/bbcore.spice build/bbcore/bbcore_merged.spice

# The core's DC error at tt on Magic's per-finger netlist and on the merged one, same seeds
merged-check: extracted
	signoff sim signoff/bbcore_magic.toml bbdc --corner tt -j 4 --out build/merged/magic
	signoff sim signoff/bbcore.toml bbdc --corner tt -j 4 --out build/merged/merged

png: layout
	klayout -zz -r layout/bbcore_png.py -rd gds=$(LAYOUT) -rd png=doc/bbcore_layout.png

# GAIN CONTROL AND TRIM LOGIC
logic:
	$(SIM) logic --corner tt

lotrim:
	$(SIM) lotrim --corner tt

flow:
	$(SIM) flow --corner tt

# START-UP TRIM AND STANDBY
# The trim's block and search benches at tt with four mismatch samples, the decision pair at its
# two corners and the standby current at both of its rows' corners.
trim: extracted
	$(SIM) trimdac trimnoise comparator cmpload trimsearch --corner tt --samples 4 -j 4 --out build/trim/blocks
	$(SIM) trimpair --corner ss_hot,ff_cold --samples 0 -j 2 --out build/trim/pair
	$(SIM) standby --corner tt --samples 0 --out build/trim/standby_tt
	$(SIM) standby --corner ff_cold --at temp=85 --samples 0 --out build/trim/standby_hot

# CONVERGENCE
# The chain and the gain bench at their own step and tolerance, at half the step and at a ten times
# tighter reltol, three runs at a time. The last step prints each figure and its two differences.
# signoff sim fails a run whose row misses at this corner (pdc is held at tt alone), so a run counts
# as failed only when a figure of its chosen run is missing from it.
CONVERGENCE_CORNER ?= ff_cold
CHAIN_RUNS := chosen half_step:max_step=5e-12 tight_reltol:rel_tol=1e-4
GAIN_RUNS := chosen half_step:max_step=1e-11 tight_reltol:rel_tol=2e-4

convergence: extracted
	rm -rf build/convergence
	mkdir -p build/convergence
	for run in $(addprefix chain:,$(CHAIN_RUNS)) $(addprefix gain:,$(GAIN_RUNS)); do echo $$run; done | \
	xargs -P 3 -n 1 sh -c 'bench=$${0%%:*}; rest=$${0#*:}; name=$${rest%%:*}; at=$${rest#"$$name"}; at=$${at#:}; \
	  $(SIM) $$bench --corner $(CONVERGENCE_CORNER) --samples 0 $${at:+--at $$at} \
	  --out build/convergence/$${bench}_$$name > build/convergence/$${bench}_$$name.log 2>&1; true'; \
	cat build/convergence/*.log; \
	awk '/^[a-z_0-9]+ = [-+.0-9e]+$$/ { split(FILENAME, part, "/"); split(part[3], run, "_"); bench = run[1]; \
	  name = substr(part[3], length(bench) + 2); key = bench " " $$1; value[key, name] = $$3; \
	  if (name == "chosen" && !(key in seen)) { seen[key] = 1; order[++count] = key } } \
	  END { printf "%-28s %14s %14s %14s\n", "figure", "chosen", "half step", "tight reltol"; \
	  for (n = 1; n <= count; n++) { key = order[n]; printf "%-28s %14.5g %+14.4f %+14.4f\n", key, value[key, "chosen"], \
	  value[key, "half_step"] - value[key, "chosen"], value[key, "tight_reltol"] - value[key, "chosen"]; \
	  if (!((key, "half_step") in value) || !((key, "tight_reltol") in value)) missing = 1 } \
	  exit (count == 0 || missing) }' build/convergence/*/spec/*/*/*.log

# DATASHEET
SIGNOFF_BUILD ?= build/signoff

datasheet: deps
	$(PYTHON) tools/datasheet.py --signoff $(SIGNOFF_BUILD) --readme

# ERROR-AND-NOISE MODEL
# The model bench at one corner, with its block runs; the sign-off runs it at every corner and sample.
model: deps extracted
	$(SIM) model --corner tt

# The model's time steps against half of each and a ten times tighter reltol, and its short mixer
# cases against twice their length, at tt with four mismatch samples. The last step prints the
# largest difference of each row's figure.
CONVERGENCE := build/model/convergence

model-convergence: deps extracted
	rm -rf $(CONVERGENCE)
	$(SIM) model --corner tt --samples 4 -j 2 --out $(CONVERGENCE)/chosen
	MODEL_STEP_SCALE=0.5 $(SIM) model --corner tt --samples 4 -j 2 --out $(CONVERGENCE)/half_step
	MODEL_RELTOL=1e-5 $(SIM) model --corner tt --samples 4 -j 2 --out $(CONVERGENCE)/tight_reltol
	MODEL_LENGTH_SCALE=2 $(SIM) model --corner tt --samples 4 -j 2 --out $(CONVERGENCE)/double_length
	$(PYTHON) -m model.convergence $(CONVERGENCE)/chosen $(CONVERGENCE)/half_step $(CONVERGENCE)/tight_reltol \
	  $(CONVERGENCE)/double_length

# The divider's and the mixer's bias nodes over 30 ns after the start, averaged over LO output periods.
# The run prints no row's figure, so signoff reports the rows as not measured. The target passes
# when the last averages were printed.
SETTLING := build/model/settling

model-settling: deps extracted
	MODEL_SETTLING=1 $(SIM) model --corner tt --samples 0 --out $(SETTLING) || \
	  grep -q '^source_cm_30ns = ' $(SETTLING)/spec/model/tt/command.log

# The nominal run at tt on a copy of the project with the planted pole slip applied. The copy takes
# the tracked files and the drawn core, so the worktree itself is never patched.
SLIP := build/model/slip

model-slip: deps extracted
	rm -rf $(SLIP)
	mkdir -p $(SLIP)/project/build/bbcore
	git ls-files -z | rsync -a --from0 --files-from=- . $(SLIP)/project
	cp build/bbcore/bbcore.gds build/bbcore/bbcore_merged.spice $(SLIP)/project/build/bbcore
	cd $(SLIP)/project && patch -p1 < tests/faults/model_pole_slip.patch
	cd $(SLIP)/project && $(SIM) model --corner tt --samples 0 --out ../run

clean:
	rm -rf build
