# bookend-sizer

PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = csa

# sizes the layout draws
SIZING ?= sizing/channel.tcl

.PHONY: all layout tables sizing test signoff check-guard-ring check-gm lock clean
.DELETE_ON_ERROR:

all:
	tclsh bin/bookend flow spec/channel.tcl

layout: $(CELLS:%=build/gds/%.gds)

# Magic exits 0 after a script error, so its log is searched for one and the
# GDS must exist. Stdin is /dev/null so that a script without quit still ends.
build/gds/%.gds: layout/%.tcl layout/lib.tcl $(SIZING)
	mkdir -p build/gds
	rm -f $@
	CSA_SIZES='$(SIZING)' magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/gds/$*.log 2>&1; \
	  status=$$?; cat build/gds/$*.log; test $$status -eq 0
	! grep -q '^Error parsing' build/gds/$*.log
	test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

# characterise into build/, which sign-off compares with the committed tables
tables:
	tclsh bin/bookend characterise -out build/tables -work build/charz -plot build/plots/gm_id.png

# size and netlist from the tables just built, which sign-off compares with
# the committed sizing, netlist and bench parameters
sizing: tables
	tclsh bin/bookend size spec/channel.tcl -tables build/tables -out build/sizing/channel.tcl \
	  -plots build/plots
	tclsh bin/bookend netlist -sizing build/sizing/channel.tcl -out build/netlists -benches build/benches

test: sizing
	rm -f build/gds/csa.gds
	$(MAKE) SIZING=build/sizing/channel.tcl layout
	# run the crossings' linearity bench on the second core beside the rest
	mkdir -p build/tests
	tclsh tests/all.tcl -file crossings.test >build/tests/crossings.out 2>&1 & crossings=$$!; \
	tclsh tests/all.tcl -notfile crossings.test; suite=$$?; \
	wait $$crossings; crossed=$$?; \
	echo "make test: tests/crossings.test, run beside the rest:"; cat build/tests/crossings.out; \
	test $$suite -eq 0 && test $$crossed -eq 0
	$(MAKE) check-guard-ring
	$(MAKE) check-gm
	signoff run signoff/channel.toml

# the input devices at the bias of the sizing that make test has just built
check-gm: GM_SIZING ?= build/sizing/channel.tcl
check-gm:
	tclsh bin/bookend gm-check -sizing '$(GM_SIZING)' -tables build/tables

signoff:
	signoff run signoff/channel.toml

# Magic exits 0 after a script error, so the check's last line decides
check-guard-ring: GUARD_GDS ?= build/gds/csa.gds
check-guard-ring: GUARD_CELL ?= csa
check-guard-ring: GUARD_WORK ?= build/guard
check-guard-ring:
	mkdir -p '$(GUARD_WORK)'
	GUARD_GDS='$(GUARD_GDS)' GUARD_CELL='$(GUARD_CELL)' GUARD_DEVICE='$(GUARD_DEVICE)' \
	  GUARD_WORK='$(GUARD_WORK)' magic -dnull -noconsole -rcfile $(MAGICRC) \
	  layout/check_guard_ring.tcl </dev/null >'$(GUARD_WORK)/check.log' 2>&1; \
	  status=$$?; cat '$(GUARD_WORK)/check.log'; test $$status -eq 0
	tail -n 1 '$(GUARD_WORK)/check.log' | grep -q '^guard ring: closed'

# copy the locked specification (never run by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
