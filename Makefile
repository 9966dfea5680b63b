# ------------------------------------------------------------------------------
# Makefile: build, benches and signoff of paprika-lc
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
CONFIG  := signoff/paprika.toml
OSDI    := build/osdi/vcodiv.osdi
GDS     := build/layout/miller.gds
LYP     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: wire-calibrate divider-wire all build setup tables osdi gds layout test loop model loopgain budget divider vco chain pfdcp startup drift pushing logic flow rtl-lint crossings startup-settling vco-settling phasenoise circuitnoise signoff check datasheet clean

all: build

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

build: osdi tables gds

osdi: $(OSDI)

$(OSDI): model/vcodiv.va
	mkdir -p $(dir $@)
	openvaf $< -o $@

tables: build/tables/delays.csv

build/tables/delays.csv: design/tables.py design/lookup.py
	$(PYTHON) design/tables.py --out build/tables

setup:
	bash .ci/setup

# ------------------------------------------------------------------------------
# Layout of the Miller divider
# ------------------------------------------------------------------------------

gds: $(GDS)

$(GDS): layout/miller.py layout/devices.py spice/miller.sp
	$(PYTHON) layout/miller.py $(dir $@)

# Draws, checks (DRC, LVS), extracts (capacitance only) and pictures the block
layout: $(GDS)
	signoff run signoff/miller.toml --only drc,lvs
	signoff extract signoff/miller.toml miller
	klayout -zz -r layout/picture.py -rd gds=$(GDS) -rd lyp=$(LYP) -rd out=doc/miller_layout.png

# ------------------------------------------------------------------------------
# Tests of the measurement code
# ------------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------------------
# One bench at one corner
# ------------------------------------------------------------------------------

loop model: osdi $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# A run at one input frequency prints none of the bench's rows, so signoff sim
# exits 1 after it however it went. Its status is ignored, and every run's log
# must end cleanly with divides and fout_ghz printed.
divider: $(GDS)
ifeq ($(FIN),)
	signoff sim $(CONFIG) divider --corner $(CORNER)
else
	@rm -rf build/signoff/paprika.sim.divider
	FIN=$(FIN) signoff sim $(CONFIG) divider --corner $(CORNER) || true
	$(PYTHON) design/single_run.py build/signoff/paprika.sim.divider/spec/divider divides fout_ghz --label "at FIN=$(FIN)"
endif

vco chain pfdcp startup drift pushing loopgain: osdi $(GDS)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# The budget by source; its table is on the bench's log
budget: osdi $(GDS)
	signoff sim design/noise.toml budget --corner $(CORNER)
	@cat build/signoff/noise.sim.budget/spec/budget/$(CORNER)/command.log

# The oscillator's phase noise, or the pump, filter and edge noise, alone
phasenoise circuitnoise: osdi $(GDS)
	signoff sim design/noise.toml $@ --corner $(CORNER)

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

logic:
	signoff sim $(CONFIG) logic --corner tt

# Stock OpenROAD flow of the logic, timed at the slow and fast corners
flow:
	signoff sim $(CONFIG) flow --corner tt

rtl-lint:
	verilator --lint-only -Wall --top-module paprika_logic rtl/*.sv

# ------------------------------------------------------------------------------
# Miller divider's wire estimates, outside CI
# ------------------------------------------------------------------------------

SCALE ?= 1.0

# Per-net wire of the drawn divider, from its extraction
wire-calibrate: layout
	$(PYTHON) design/wireload.py calibrate build/extracted/miller.spice design/miller_wire.csv \
	    --source "the extraction of commit $$(git rev-parse --short HEAD 2>/dev/null || echo unknown)"

# The divider bench on the schematic with SCALE times those estimates
divider-wire:
	$(PYTHON) design/wireload.py write design/miller_wire.csv $(SCALE) build/wire/miller.sp
	signoff sim design/wire.toml divider --corner $(CORNER) --out build/signoff/wire_$(SCALE)

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------

# Every block bench at every crossing, one run at a time, then the summary
crossings: osdi $(GDS)
	$(PYTHON) design/crossings.py run

# Start-up to a tenth of a count, about an hour of CPU
startup-settling: osdi $(GDS)
	signoff sim design/settling.toml settling --corner $(CORNER)

# The vco bench's top run carried on to 300 ns, about 45 CPU minutes. It judges
# no row, so signoff sim exits 1 however it went. The run must end cleanly with
# its figures printed. AT pins temperature and supply, as in AT="temp=125 vdd=1.26".
vco-settling: osdi $(GDS)
	@rm -rf build/signoff/settling.sim.vcosettling
	signoff sim design/settling.toml vcosettling --corner $(CORNER) $(foreach pin,$(AT),--at $(pin)) || true
	$(PYTHON) design/single_run.py build/signoff/settling.sim.vcosettling/spec/vcosettling \
	    bench_ghz settled_ghz agreement_mhz short_reading_mhz fine_settled_ghz fine_drift_mhz step_bias_mhz \
	    --label "at $(CORNER) $(AT)"

# ------------------------------------------------------------------------------
# Signoff
# ------------------------------------------------------------------------------

# Every configuration but the locked limits; the verdict is the exit status.
# run.txt names the commit for the datasheet.
signoff: build
	@mkdir -p build/signoff
	@git rev-parse --short HEAD > build/signoff/run.txt 2>/dev/null || echo "outside git" > build/signoff/run.txt
	@git diff --quiet HEAD 2>/dev/null || sed -i 's/$$/ with changes/' build/signoff/run.txt
	@status=0; for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue ;; esac; \
	    signoff run $$config || status=1; \
	done; exit $$status

# The tests take one core for about a minute, so they run beside the sign-off
# run and their log follows its verdict.
check: build
	@status=0; \
	$(PYTHON) -m pytest -q tests > build/test.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff || status=1; \
	wait $$tests || status=1; \
	echo; echo "Tests:"; cat build/test.log; exit $$status

# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

# doc/datasheet.rst and its plots from the last signoff run in build/signoff
datasheet: $(GDS)
	$(PYTHON) doc/datasheet.py
	klayout -zz -r layout/picture.py -rd gds=$(GDS) -rd lyp=$(LYP) -rd out=doc/miller_layout.png

clean:
	rm -rf build
