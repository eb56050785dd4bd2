SHELL := /bin/bash
SELVO := tclsh bin/selvo
CELLS := dfxtp_1 dlxtp_1 inv_2 buf_2
BUDGET := 12
KIT := sky130_fd_sc_hd
export SELVO_LIBRARY = $(KIT)
MERGED = build/lib/tt/selvo_$(KIT)__tt_025C_1v80.lib
LIBS = $(foreach cell,$(CELLS),lib/$(KIT)__$(cell).lib)
FITS = $(foreach cell,$(CELLS),build/fit/$(KIT)__$(cell).json)
SAMPLES = $(foreach cell,$(CELLS),build/samples/$(KIT)__$(cell).json)
EXTRACTED = $(foreach cell,$(CELLS),build/extracted/$(KIT)__$(cell).spice)
DIRECT = build/samples/$(KIT)__dfxtp_1.direct.json build/samples/$(KIT)__dfxtp_1.direct-passfail.json \
	build/samples/$(KIT)__dlxtp_1.direct.json
SOURCES := bin/selvo $(wildcard tcl/selvo/*.tcl) $(wildcard benches/*.sp)
# CPU time of each step, ngspice and Magic included, since both are waited for
TIME = /usr/bin/time -f "cpu %U s user %S s system, wall %e s: $@"

.PHONY: lib check ring test test-crossing test-sweep study study-cross axes signoff clean

lib: $(MERGED)

# Every step waits for selvo to accept the kit, its library and the cells, so that
# KIT=nokit or an unknown cell stops make before anything is built.
check:
	@$(SELVO) check $(CELLS) >/dev/null

# The rules are static pattern rules, which name every file, so that make rebuilds one
# that was deleted rather than taking it for an intermediate it may skip.
$(MERGED): $(LIBS) | check
	$(TIME) $(SELVO) merge -o $@ $(CELLS)

$(LIBS): lib/$(KIT)__%.lib: build/fit/$(KIT)__%.json $(SOURCES) | check
	$(TIME) $(SELVO) predict $* -o lib

$(FITS): build/fit/$(KIT)__%.json: build/samples/$(KIT)__%.json $(SOURCES) | check
	$(TIME) $(SELVO) fit $*

$(SAMPLES): build/samples/$(KIT)__%.json: build/extracted/$(KIT)__%.spice cells/%.tcl $(wildcard cells/*.axes) $(SOURCES) | check
	$(TIME) $(SELVO) sample $* -budget $(BUDGET)

$(sort $(EXTRACTED) build/extracted/$(KIT)__dfxtp_1.spice): build/extracted/$(KIT)__%.spice: tcl/selvo/extract.tcl tcl/selvo/kit.tcl | check
	$(TIME) $(SELVO) extract $*

build/samples/$(KIT)__dfxtp_1.direct.json: build/extracted/$(KIT)__dfxtp_1.spice cells/dfxtp_1.tcl $(SOURCES) | check
	$(TIME) $(SELVO) sample dfxtp_1 -direct

build/samples/$(KIT)__dfxtp_1.direct-passfail.json: build/extracted/$(KIT)__dfxtp_1.spice cells/dfxtp_1.tcl $(SOURCES) | check
	$(TIME) $(SELVO) sample dfxtp_1 -direct -criterion passfail

build/samples/$(KIT)__dlxtp_1.direct.json: build/extracted/$(KIT)__dlxtp_1.spice cells/dlxtp_1.tcl $(SOURCES) | check
	$(TIME) $(SELVO) sample dlxtp_1 -direct

study: $(DIRECT)
	$(TIME) $(SELVO) study dfxtp_1 -o doc/basis-delay.md
	$(TIME) $(SELVO) study dfxtp_1 -family constraint -o doc/basis-constraint.md
	$(TIME) $(SELVO) study dlxtp_1 -o doc/basis-latch.md

# The committed constraint axes of the flip-flop under both criteria and of the latch.
# Each study runs about as long as a constraint family searched without axes.
axes: | check
	$(TIME) $(SELVO) study dfxtp_1 -family axes -o cells/dfxtp_1.axes
	$(TIME) $(SELVO) study dfxtp_1 -family axes -criterion passfail -o cells/dfxtp_1-passfail.axes
	$(TIME) $(SELVO) study dlxtp_1 -family axes -o cells/dlxtp_1.axes

# The cross approximation of setup_rise against direct searches at every written node,
# under each criterion. The pass-fail build has a build folder of its own, since the
# paths of samples and fits do not carry the criterion yet.
PASSFAIL = SELVO_BUILD=$(CURDIR)/build/passfail
study-cross: lib
	$(TIME) $(SELVO) study dfxtp_1 -family cross -o doc/study-cross-pushout.md
	$(PASSFAIL) $(TIME) $(SELVO) extract dfxtp_1
	$(PASSFAIL) $(TIME) $(SELVO) sample dfxtp_1 -budget $(BUDGET) -criterion passfail
	$(PASSFAIL) $(TIME) $(SELVO) fit dfxtp_1 -criterion passfail
	$(PASSFAIL) $(TIME) $(SELVO) study dfxtp_1 -family cross -criterion passfail -o doc/study-cross-passfail.md

signoff: lib
	signoff run signoff/selvo.toml

# the ring checks of CI, each failing when its periods differ by more than 10%
ring: $(MERGED) | check
	$(TIME) $(SELVO) ring -cell inv_2 -stages 11
	$(TIME) $(SELVO) ring -cell buf_2 -stages 11

# The cells are built side by side, since each sample leaves cores idle between its
# rounds, and sign-off runs beside the rings and tests, which keep their own build
# folders. Its report is printed when they are done. Every part runs even after
# another fails, and any failure fails the target.
test:
	$(MAKE) --no-print-directory -j4 lib
	mkdir -p build/signoff
	status=0; signoff run signoff/selvo.toml > build/signoff/run.log 2>&1 & signoff=$$!; \
	$(MAKE) --no-print-directory ring || status=1; tclsh tests/all.tcl || status=1; \
	wait $$signoff || status=1; cat build/signoff/run.log; exit $$status

test-crossing:
	tclsh tests/all.tcl crossing

test-sweep:
	tclsh tests/all.tcl sweep

clean:
	rm -rf build lib
