# bookend-sizer

PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS = csa

.PHONY: all layout test signoff lock clean
.DELETE_ON_ERROR:

all:
	tclsh bin/bookend flow spec/channel.tcl

layout: $(CELLS:%=build/gds/%.gds)

# Magic exits 0 after a script error, so its log is searched for one and the
# GDS must exist. Stdin is /dev/null so that a script without quit still ends.
build/gds/%.gds: layout/%.tcl layout/lib.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/gds/$*.log 2>&1; \
	  status=$$?; cat build/gds/$*.log; test $$status -eq 0
	! grep -q '^Error parsing' build/gds/$*.log
	test -s $@ || { echo "magic wrote no $@" >&2; exit 1; }

test: layout
	tclsh tests/all.tcl
	signoff run signoff/channel.toml

signoff:
	signoff run signoff/channel.toml

# copy the locked specification (never run by CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
