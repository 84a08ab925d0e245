# ---------------------------------------------------------------------------
# Makefile  natiq build, benches and sign-off
# ---------------------------------------------------------------------------
CORNER  ?= tt
CH      ?= 2441
HOP     ?= 2480
PYTHON  ?= python3
STAMP   := build/.setup

export CORNER

.PHONY: all setup rtl blocks vco dtc-bench pump divider loop loop-tolerance model logic flow dtc dtc-layout dtc-netlist dtc-joins crossing-counts datasheet test check signoff release clean

all: rtl

# ---------------------------------------------------------------- set-up
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

setup: $(STAMP)

rtl: $(STAMP)
	$(PYTHON) -m natiq.rtl

# ---------------------------------------------------------------- benches
# The benches take the drawn DTC's merged extraction, as sign-off does
DTC_NETLIST := build/dtc/dtc_merged.spice
STAGE        = @echo "---- $@ at $(CORNER): $(1), DTC from $(DTC_NETLIST) (extracted)"

blocks: $(STAMP) dtc
	$(call STAGE,vco bench)
	NATIQ_DTC_NETLIST=$(DTC_NETLIST) $(PYTHON) -m natiq.benches.vco
	$(call STAGE,dtc bench)
	NATIQ_DTC_NETLIST=$(DTC_NETLIST) $(PYTHON) -m natiq.benches.dtc
	$(call STAGE,detector-pump bench)
	NATIQ_DTC_NETLIST=$(DTC_NETLIST) $(PYTHON) -m natiq.benches.pump
	$(call STAGE,divider bench)
	NATIQ_DTC_NETLIST=$(DTC_NETLIST) $(PYTHON) -m natiq.benches.divider

loop: rtl dtc
	$(call STAGE,whole transistor core for 40 cycles at $(CH) MHz)
	NATIQ_DTC_NETLIST=$(DTC_NETLIST) $(PYTHON) -m natiq.benches.loop --whole --channel $(CH)

loop-tolerance: rtl dtc
	$(call STAGE,settling run at two tolerances at $(CH) MHz)
	NATIQ_DTC_NETLIST=$(DTC_NETLIST) $(PYTHON) -m natiq.benches.loop --tolerance --channel $(CH)

model: $(STAMP) dtc
	$(call STAGE,block characterisation and the edge model for $(CH) and $(HOP) MHz)
	NATIQ_DTC_NETLIST=$(DTC_NETLIST) $(PYTHON) -m natiq.benches.loop --model-only --channel $(CH) --hop $(HOP)

# The curve's code segments against one run through every code, at CORNER and outside CI. It
# takes the drawn DTC's extraction as it stands, so make dtc comes first.
dtc-joins: $(STAMP)
	@test -s $(DTC_NETLIST) || { echo "make dtc-joins: no $(DTC_NETLIST), run make dtc first" >&2; exit 1; }
	$(call STAGE,the curve's code segments against one run through every code)
	NATIQ_DTC_NETLIST=$(DTC_NETLIST) $(PYTHON) -m natiq.benches.dtc --joins

# CAL's count points on transistors and the logic's cold start around the model, at slow
# transistors, 1.71 V and -40 C, with CAL's beat count on transistors against the plant's; about
# 190 CPU minutes, outside CI
crossing-counts: rtl dtc
	signoff run crossings/crossing_ss_cold.toml

logic: $(STAMP)
	$(PYTHON) -m natiq.benches.logic

# ---------------------------------------------------------------- stock flow
flow:
	flow/run.sh

# ---------------------------------------------------------------- layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# make dtc draws the DTC, extracts it and merges the extraction; make dtc-layout only draws it
dtc: dtc-layout
	@echo "---- dtc: extraction and merged netlist"
	$(MAKE) dtc-netlist

dtc-layout:
	@echo "---- dtc: layout in Magic"
	rm -rf build/dtc && mkdir -p build/dtc
	cd build/dtc && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/dtc.tcl > magic.log 2>&1 < /dev/null
	@if grep -q "^Error" build/dtc/magic.log || [ ! -s build/dtc/dtc.gds ]; then \
		grep "^Error" build/dtc/magic.log >&2; echo "make dtc: the layout script failed; see build/dtc/magic.log" >&2; exit 1; fi

# Magic's netlist with parallel fingers and MIM units merged, which simulates at the
# schematic's speed
dtc-netlist:
	@test -s build/dtc/dtc.gds || { echo "make dtc-netlist: run make dtc-layout first" >&2; exit 1; }
	signoff extract signoff/dtc.toml dtc -D merged=
	$(PYTHON) -m natiq.netlist build/extracted/dtc.spice build/dtc/dtc_merged.spice --schematic circuits/dtc.spice

# ---------------------------------------------------------------- documents
# from the last sign-off runs in build/signoff; no simulation
datasheet: $(STAMP)
	$(PYTHON) -m natiq.datasheet

# ---------------------------------------------------------------- checks
test: $(STAMP)
	$(PYTHON) -m pytest -q tests

# The two configurations run side by side, and the drawn DTC's log follows the synthesizer's.
# With -j 40 sign-off starts all 34 bench runs (corners and mismatch samples) at once, the loop
# bench's among them, and each of the three faults reruns every corner of its bench at once
# (signoff gives a fault's rerun the cores over the number of faults). The simulations wait for
# a free core of the machine (natiq/ngspice.py, CorePool), the loop bench's first, so no more
# run than there are cores. Every bench makes every run that it reads.
signoff: rtl dtc
	signoff run signoff/dtc.toml > build/signoff_dtc.log 2>&1 & drawn=$$!; \
	signoff run -j 40 signoff/natiq.toml; synthesizer=$$?; \
	wait $$drawn; drawn=$$?; cat build/signoff_dtc.log; \
	test $$synthesizer -eq 0 && test $$drawn -eq 0

# The unit tests run beside the sign-off runs, and their report follows them
check: rtl $(STAMP)
	$(PYTHON) -m pytest -q tests > build/tests.log 2>&1 & tests=$$!; \
	$(MAKE) signoff; signed=$$?; \
	wait $$tests; tested=$$?; cat build/tests.log; \
	test $$tested -eq 0 && test $$signed -eq 0

# The release bars over both configurations, a report of what still stands open; it repeats
# every bench, so it runs outside CI
release: rtl dtc
	-signoff run signoff/dtc.toml --release
	-signoff run signoff/natiq.toml --release

clean:
	rm -rf build
