PDK ?= sky130A
export PDK
PYTHON ?= python3
XSCHEM = xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
CELLS = frisk_amp frisk_mirror frisk_pseudores frisk_comp frisk_buf frisk_capbank
NETLISTS = $(CELLS:%=spice/%.spice)
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlist test check signoff demo survey blocks layout extracted layout-png plots clean \
	figures runs crossings powerup trimchange hysteresis-vs step-halved window-later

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

signoff: extracted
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

# the core drawn by one Magic script; a failed script leaves no GDS
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
layout:
	mkdir -p build/layout
	rm -f build/layout/frisk_core.gds build/layout/frisk_core.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/frisk_core.tcl < /dev/null > magic.log 2>&1
	@test -s build/layout/frisk_core.gds || { tail -20 build/layout/magic.log; exit 1; }

# the benches simulate Magic's netlist of the core with its parallel fingers merged,
# 4.7 times faster with the multiplied bank units, periods equal within 0.003 ppm
extracted: layout
	rm -f build/extracted/frisk_core.spice build/extracted/frisk_core_merged.spice
	signoff extract signoff/frisk_core.toml frisk_core > build/layout/extract.log
	$(PYTHON) layout/merge_parallel.py build/extracted/frisk_core.spice > build/extracted/merging.spice
	mv build/extracted/merging.spice build/extracted/frisk_core_merged.spice

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/frisk_core.gds doc/frisk_core.png $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/$(PDK).lyp

# the datasheet's plots from the last sign-off run of frisk_tick
plots:
	$(PYTHON) doc/plots.py build/signoff/frisk_tick doc

# runs outside CI, recorded in the design review; each worker has its own run folder
RUNS = build/runs
SIM = signoff sim --samples 0

# benches with figures beside the rows and no row of their own: pin load and idle logic rail
figures: extracted
	for bench in load idle; do \
	  $(SIM) signoff/frisk_tick.toml $$bench -j 3 --out $(RUNS)/$$bench || exit 1; done
runs: crossings powerup trimchange hysteresis-vs step-halved window-later

crossings: extracted
	for bench in negres hysteresis idle load; do \
	  $(SIM) benches/runs/crossings.toml $$bench -j 4 --out $(RUNS)/crossings_$$bench \
	    --corner ss_000C,ff_070C_low_rail,ff_070C_mim_high,ss_000C_mim_low || exit 1; done

powerup: extracted
	$(SIM) benches/runs/powerup.toml powerup --corner ss_000C,ff_070C --at order=0,1 \
	  --at late=0,10m -j 4 --out $(RUNS)/powerup

trimchange: extracted
	$(SIM) benches/runs/trimchange.toml trimchange --corner ss_000C,ff_070C --at from=31 \
	  --at to=32 -j 2 --out $(RUNS)/trimchange_31
	$(SIM) benches/runs/trimchange.toml trimchange --corner ss_000C,ff_070C --at from=16 \
	  --at to=48 -j 2 --out $(RUNS)/trimchange_16

# the amplifier is reached alone, so on the schematic
hysteresis-vs:
	$(SIM) benches/runs/hysteresis_vs.toml hysteresis_vs --schematic -j 3 --out $(RUNS)/hysteresis_vs

step-halved: extracted
	$(SIM) benches/runs/windows.toml halved --corner tt_025C --at temp=25 -j 1 --out $(RUNS)/halved

# the window's error from the envelope's settling, from two windows 3 % apart in amplitude
window-later: extracted
	$(SIM) benches/runs/windows.toml envelope --corner tt_025C --at temp=25 -j 1 \
	  --out $(RUNS)/envelope

clean:
	rm -rf build
