# bondedphase-agc

SHELL := /bin/bash
PYTHON ?= /usr/bin/python3
CELLS := bias vga_in vga vga_ctl squarer lpf invsqrt slicer_ac slicer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist main test pytest signoff clean crossings mismatch50 temperature schematic datasheet limiter shares

all: netlist

netlist: $(NETLISTS)

# Netlist one leaf; xschem names an unconnected pin netN, which is refused here.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt line for $*"; rm -f $@; exit 1; }
	@! grep -nE '(^| )net[0-9]+( |$$)' $@ || { echo "$@: unconnected pins (netN)"; rm -f $@; exit 1; }

# The main job: the chain levelled at typical alone, with its figures (the VGA core extracted).
# signoff runs in the background while the deck's progress lines are followed from its log; the
# job's exit status is signoff's.
MAIN_RUN := build/signoff/agc.sim.chain_range
MAIN_LOG := $(MAIN_RUN)/spec/chain_range/tt/run.log

main: netlist layout pex
	@rm -rf $(MAIN_RUN)
	@echo "chain_range at tt: 5 levels, each a coarse and a fine run (about 3 minutes on one core)"
	@signoff sim signoff/agc.toml chain_range --corner tt --samples 0 -j 1 & sim=$$!; \
	while [ ! -f $(MAIN_LOG) ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	if [ -f $(MAIN_LOG) ]; then tail -n +1 -F --pid=$$sim $(MAIN_LOG) 2>/dev/null | grep --line-buffered '^chain_range: ' & fi; \
	wait $$sim; status=$$?; wait; exit $$status

pytest: netlist
	$(PYTHON) -m pytest -q tests

# The whole sign-off of each configuration: the drawn core and the chain side by side, the core's log
# printed after the chain's. Side by side the chain's first runs slow down (about 265 s against 180 s
# alone) but the whole ends sooner: clean-clone CI 1761 s for b55075e against 1874 s one after the
# other for 9f39ae5. Only SIGNOFF PASS is signed off; SIGNOFF OPEN leaves pending rows. The pending
# list is printed at the end, the project's own rows included.
signoff: netlist layout pex
	@mkdir -p build
	@start=$$(date +%s); rm -f build/signoff_vga.status; \
	{ signoff run signoff/vga.toml > build/signoff_vga.log 2>&1; echo $$? > build/signoff_vga.status; \
	  echo "sign-off run of vga took $$(( $$(date +%s) - start )) s" >> build/signoff_vga.log; } & \
	signoff run signoff/agc.toml 2>&1 | tee build/signoff_agc.log; agc=$${PIPESTATUS[0]}; \
	echo "sign-off run of agc took $$(( $$(date +%s) - start )) s, exit $$agc"; \
	wait; cat build/signoff_vga.log; vga=$$(cat build/signoff_vga.status 2>/dev/null || echo 1); \
	echo "sign-off run of vga: exit $$vga"; \
	echo "== open items (signoff/pending), the project's own rows included"; \
	grep -v -e '^[[:space:]]*#' -e '^[[:space:]]*$$' signoff/pending || echo "none"; \
	[ $$agc -eq 0 ] && [ $$vga -eq 0 ]

# The tests: pytest beside the sign-off (its cases work in their own temporary folders and only read
# build/netlist), its log printed after; both must pass.
test: netlist layout pex
	@mkdir -p build
	@rm -f build/pytest.status; \
	{ $(PYTHON) -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.status; } & \
	$(MAKE) --no-print-directory signoff; sign=$$?; wait; \
	echo "== pytest"; cat build/pytest.log; py=$$(cat build/pytest.status 2>/dev/null || echo 1); \
	echo "pytest: exit $$py"; [ $$sign -eq 0 ] && [ $$py -eq 0 ]

clean:
	rm -rf build

# The drawn VGA core: Magic with the kit's device cells writes its GDS; the picture is KLayout's.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: layout
layout: build/gds/vga.gds

# A Tcl error leaves no GDS, which fails here.
build/gds/vga.gds: layout/vga.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/vga.tcl < /dev/null
	@test -s $@ || { echo "$@: Magic wrote no layout"; exit 1; }

# The netlist that the benches simulate: Magic's extraction with its fingers merged.
.PHONY: pex
pex: build/pex/vga.spice

build/pex/vga.spice: build/gds/vga.gds build/netlist/vga.spice layout/merge_fingers.py
	@mkdir -p $(@D)
	signoff extract signoff/vga.toml vga -D vga_netlist=
	$(PYTHON) layout/merge_fingers.py build/extracted/vga.spice $@

doc/vga_layout.png: build/gds/vga.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# Crossing runs, outside CI: each block's shortest bench where the ranges cross.
CROSS_BENCHES := cm_loop lpf slicer vga
CROSS_CORNERS := ss_cold_lowrc ss_hot_lowrc ff_cold_highrc ff_hot_highrc ff_hot_lowvdd tt_highrc tt_lowrc
CROSS_JOBS ?= 2
CROSS_RUNS := $(foreach b,$(CROSS_BENCHES),$(foreach c,$(CROSS_CORNERS),build/crossings/$(b).$(c).txt))

crossings: netlist layout pex
	rm -rf build/crossings
	@mkdir -p build/crossings
	$(MAKE) -j$(CROSS_JOBS) $(CROSS_RUNS)
	@$(PYTHON) sweeps/table.py build/crossings --benches $(CROSS_BENCHES) --corners $(CROSS_CORNERS) \
	  --config sweeps/crossings.toml signoff/vga.limits.toml > build/crossings/table.md; \
	status=$$?; cat build/crossings/table.md; exit $$status

# One bench at one crossing; a failed run is kept, and the table reports it.
build/crossings/%.txt:
	@mkdir -p $(@D)
	signoff sim sweeps/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	  --samples 0 -j 1 --out build/crossings/$* > $@.part 2>&1; echo "exit status $$?" >> $@.part
	mv $@.part $@

# chain_range over 50 fixed-seed mismatch samples at typical (about 50 x 7 core-minutes; 46 minutes on 8 cores).
MISMATCH_JOBS ?= 2

mismatch50: netlist layout pex
	@mkdir -p build
	signoff sim signoff/agc.toml chain_range --corner tt --samples 50 -j $(MISMATCH_JOBS) \
	  --out build/mismatch50 > build/mismatch50.log 2>&1; echo "exit status $$?" >> build/mismatch50.log
	@$(PYTHON) sweeps/mismatch.py build/mismatch50/spec/chain_range --expect 50 > build/mismatch50.md; \
	status=$$?; cat build/mismatch50.md; exit $$status

# chain_range at typical at 0, 27 and 70 C, for the datasheet's temperature section; a 12 us coarse
# run, because at 70 C and 25 mV Vc still moves by over 1 % at the end of the sign-off's 7.5 us.
temperature: netlist layout pex
	signoff sim signoff/agc.toml chain_range --corner tt --samples 0 --at temp=0,27,70 --at coarse_us=12 -j 3 \
	  --out build/temperature

# Every bench with every leaf a schematic (the VGA core too), for the datasheet's second column.
SCHEMATIC_JOBS ?= 3
SCHEMATIC_BENCHES = $(shell awk '/^\[\[bench\]\]/ {b = 1; next} b && /^name *=/ {gsub(/^name *= *"|".*$$/, ""); print; b = 0}' signoff/agc.toml)

schematic: netlist
	signoff sim signoff/agc.toml $(SCHEMATIC_BENCHES) --schematic -j $(SCHEMATIC_JOBS) --out build/schematic
	signoff sim signoff/vga.toml vga --schematic --out build/schematic_vga

# The datasheet's generated section and plots, from the runs above; a run folder that is absent reads "not run".
RUN_LABEL ?=
AGC_RUN ?= build/signoff/agc
VGA_RUN ?= build/signoff/vga
SCHEMATIC_RUN ?= build/schematic
SCHEMATIC_VGA_RUN ?= build/schematic_vga
TEMPERATURE_RUN ?= build/temperature
AGC_LABEL ?= $(RUN_LABEL)
VGA_LABEL ?= $(RUN_LABEL)
SCHEMATIC_LABEL ?= $(RUN_LABEL)
TEMPERATURE_LABEL ?= $(RUN_LABEL)
DATASHEET_NOT_RUN ?= $(if $(wildcard $(SCHEMATIC_RUN)),,schematic) $(if $(wildcard $(SCHEMATIC_VGA_RUN)),,schematic_vga)
CROSSINGS_TABLE ?= build/crossings/table.md
CROSSINGS_LABEL ?=

datasheet:
	$(PYTHON) doc/datasheet.py --agc $(AGC_RUN) --vga $(VGA_RUN) --schematic $(SCHEMATIC_RUN) \
	  --schematic-vga $(SCHEMATIC_VGA_RUN) --temperature $(TEMPERATURE_RUN) \
	  --label "agc=$(AGC_LABEL)" --label "vga=$(VGA_LABEL)" --label "schematic=$(SCHEMATIC_LABEL)" \
	  --label "schematic_vga=$(SCHEMATIC_LABEL)" --label "temperature=$(TEMPERATURE_LABEL)" \
	  $(foreach run,$(DATASHEET_NOT_RUN),--not-run $(run)) \
	  $(if $(wildcard $(CROSSINGS_TABLE)),--crossings $(CROSSINGS_TABLE) --crossings-label "$(CROSSINGS_LABEL)",--crossings-not-run)

# Hard-limiter comparison, outside CI: a limiter of the chain's supply current through the same
# phase measurement at three corners; the log starts with the run's date.
limiter: netlist layout pex
	rm -rf build/limiter
	@mkdir -p build
	@echo "make limiter, started $$(date -u '+%Y-%m-%d %H:%M UTC')" > build/limiter.log
	signoff sim sweeps/limiter.toml limiter --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	  --out build/limiter >> build/limiter.log 2>&1; echo "exit status $$?" >> build/limiter.log
	@{ head -1 build/limiter.log; echo; $(PYTHON) sweeps/limiter_table.py build/limiter/spec/limiter \
	  --corners tt ss_cold ff_hot; } > build/limiter.md; \
	status=$$?; cat build/limiter.md; exit $$status

# Each matched device's share of the pedestal sigma at typical, for the schematics' notes.
shares: netlist
	rm -rf build/shares
	signoff sim sweeps/shares.toml pedestal_shares --corner tt --samples 0 --out build/shares > build/shares.log 2>&1; \
	status=$$?; [ $$status -eq 0 ] || { cat build/shares.log; exit $$status; }
	$(PYTHON) sweeps/shares.py build/shares/spec/pedestal_shares/tt build/netlist | tee build/shares.md
