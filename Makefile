SHELL := /bin/bash
SELVO := tclsh bin/selvo
CELLS := dfxtp_1
BUDGET := 12
KIT := sky130_fd_sc_hd
MERGED := build/lib/tt/selvo_$(KIT)__tt_025C_1v80.lib
SOURCES := bin/selvo $(wildcard tcl/selvo/*.tcl) $(wildcard benches/*.sp)
# CPU time of each step, ngspice and Magic included, since both are waited for
TIME = /usr/bin/time -f "cpu %U s user %S s system, wall %e s: $@"

.PHONY: lib test test-crossing test-sweep study signoff clean
.SECONDARY:

lib: $(MERGED)

$(MERGED): $(foreach cell,$(CELLS),lib/$(KIT)__$(cell).lib)
	$(TIME) $(SELVO) merge -o $@ $(CELLS)

lib/$(KIT)__%.lib: build/fit/$(KIT)__%.json $(SOURCES)
	$(TIME) $(SELVO) predict $* -o lib

build/fit/$(KIT)__%.json: build/samples/$(KIT)__%.json $(SOURCES)
	$(TIME) $(SELVO) fit $*

build/samples/$(KIT)__%.json: build/extracted/$(KIT)__%.spice cells/%.tcl $(SOURCES)
	$(TIME) $(SELVO) sample $* -budget $(BUDGET)

build/extracted/$(KIT)__%.spice: tcl/selvo/extract.tcl tcl/selvo/kit.tcl
	$(TIME) $(SELVO) extract $*

build/samples/$(KIT)__%.direct.json: build/extracted/$(KIT)__%.spice cells/%.tcl $(SOURCES)
	$(TIME) $(SELVO) sample $* -direct

build/samples/$(KIT)__%.direct-passfail.json: build/extracted/$(KIT)__%.spice cells/%.tcl $(SOURCES)
	$(TIME) $(SELVO) sample $* -direct -criterion passfail

study: build/samples/$(KIT)__dfxtp_1.direct.json build/samples/$(KIT)__dfxtp_1.direct-passfail.json
	$(TIME) $(SELVO) study dfxtp_1 -o doc/basis-delay.md
	$(TIME) $(SELVO) study dfxtp_1 -family constraint -o doc/basis-constraint.md

signoff: lib
	signoff run signoff/selvo.toml

# the tests run even after a failed sign-off, and either failure fails the target
test: lib
	status=0; signoff run signoff/selvo.toml || status=1; tclsh tests/all.tcl || status=1; exit $$status

test-crossing:
	tclsh tests/all.tcl crossing

test-sweep:
	tclsh tests/all.tcl sweep

clean:
	rm -rf build lib
