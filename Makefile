CELLS := duragc_bootsw duragc_ota duragc_cmfb duragc_array duragc_cmp duragc_bias duragc_clkgen duragc_dec
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: netlists sim check test signoff pending clean

netlists: $(NETLISTS)

# xschem needs its user folder, and runs started in one second must not share undo files
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no subcircuit line"; rm -f $@; exit 1; }

sim: netlists
	signoff sim signoff/duragc.toml main --corner tt

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/duragc.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the pending list is printed whatever the verdict, and the verdict's status is kept
check: netlists test
	@status=0; signoff run signoff/duragc.toml || status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
