PDK ?= sky130A
export PDK
PYTHON ?= python3
XSCHEM = xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
CELLS = frisk_amp frisk_mirror frisk_pseudores frisk_comp frisk_buf frisk_capbank
NETLISTS = $(CELLS:%=spice/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test check signoff demo survey blocks clean

all: netlist

netlist: $(NETLISTS)

xschem/frisk_capbank.sch: xschem/gen_capbank.py
	$(PYTHON) xschem/gen_capbank.py -o $@

# xschem writes the absolute schematic path on the first line; keep it relative
spice/%.spice: xschem/%.sch xschem/xschemrc
	mkdir -p $(HOME)/.xschem build/netlist
	cd xschem && $(XSCHEM) -o ../build/netlist $*.sch
	sed '1s|^\*\* sch_path: .*/xschem/|** sch_path: xschem/|' build/netlist/$*.spice > $@

test:
	$(PYTHON) -m pytest -q tests

# netlists from source must equal the committed ones before anything is judged
check:
	$(MAKE) -B netlist
	git diff --exit-code -- spice xschem
	$(MAKE) test
	$(MAKE) signoff

signoff:
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

demo:
	signoff sim signoff/frisk_tick.toml oscillate --corner tt_025C --at temp=25

survey:
	$(PYTHON) -m frisk_tick.survey

# block benches carry their own model call; ngspice needs the kit's compatibility mode
blocks:
	mkdir -p build/blocks
	printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > build/blocks/.spiceinit
	cd build/blocks && for bench in comp_buf capbank; do \
	  ngspice -b ../../benches/$$bench.sp > $$bench.log 2>&1 || exit 1; \
	  grep -E '^[a-z0-9_]+ += ' $$bench.log; done

clean:
	rm -rf build
