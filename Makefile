# bondedphase-agc

PYTHON ?= /usr/bin/python3
CELLS := bias vga_in vga vga_ctl squarer lpf invsqrt slicer_ac slicer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlist main test pytest signoff clean

all: netlist

netlist: $(NETLISTS)

# Netlist one leaf; xschem names an unconnected pin netN, which is refused here.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o $(@D) --tcl 'set top_is_subckt 1; set undo_type memory' $<
	@grep -qi '^\.subckt $* ' $@ || { echo "$@: no .subckt line for $*"; rm -f $@; exit 1; }
	@! grep -nE '(^| )net[0-9]+( |$$)' $@ || { echo "$@: unconnected pins (netN)"; rm -f $@; exit 1; }

# The main job: the chain levelled at typical, with its figures.
main: netlist
	signoff sim signoff/agc.toml chain_range --corner tt

pytest: netlist
	$(PYTHON) -m pytest -q tests

# The whole sign-off; only SIGNOFF PASS is signed off, SIGNOFF OPEN leaves pending rows.
signoff: netlist
	@mkdir -p build
	@start=$$(date +%s); status=0; \
	signoff run signoff/agc.toml 2>&1 | tee build/signoff.log || status=$$?; \
	echo "sign-off run took $$(( $$(date +%s) - start )) s"; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
