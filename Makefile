KIT        := $(PDK_ROOT)/ihp-sg13g2
XSCHEMRC   := $(KIT)/libs.tech/xschem/xschemrc
CELL_LIB   := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
CELL_V     := $(KIT)/libs.ref/sg13g2_stdcell/verilog
CELLS      := gc3t rbl_pre wwl_drv rwl_drv wbl_drv sa_latch ref_ladder
LEAVES     := $(foreach c,$(CELLS),$(if $(wildcard xschem/$(c).sch),build/xschem/$(c).spice))
DRIVES     := pattern_fast pattern_ret whole_tt access mode_switch standby powerup
# the co-simulated benches whose sequencer takes the vertex clock (gen/harness.tcl)
VERTEX     := pattern_fast pattern_ret access mode_switch
SENSE      := latch_mode latch_reads

export TMPDIR := /tmp

.PHONY: all netlists spice rtl sim layout plots datasheet_plots model_corners results bank flow test whole check crossed clean
all: netlists spice rtl sim layout

netlists: $(LEAVES)

spice: build/spice/gc_array.spice build/spice/sa_latch_array.spice build/spice/edram16x16.spice build/spice/seq.spice build/spice/harness.spice

rtl: build/seq/seq_gates.v

sim: $(foreach d,$(DRIVES),build/sim/bench_$(d).vvp) $(foreach d,$(SENSE),build/sim/sense_$(d).vvp)

# LEAF CELLS
# xschem comments out the top cell's .subckt lines; restore them so decks can include the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem/$* $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*/$*.spice > $@

# GENERATED LEVELS
build/spice/gc_array.spice: gen/gc_array.tcl
	@mkdir -p build/spice
	tclsh $< $@

build/spice/sa_latch_array.spice: gen/sa_latch_array.tcl
	@mkdir -p build/spice
	tclsh $< $@

build/spice/edram16x16.spice: gen/edram16x16.tcl build/spice/gc_array.spice build/spice/sa_latch_array.spice build/spice/seq.spice
	@mkdir -p build/spice
	tclsh $< $@

build/spice/harness.spice: gen/harness.tcl build/spice/edram16x16.spice Makefile
	@mkdir -p build/spice
	tclsh $< $@ $(foreach d,$(DRIVES),$(d):$(if $(filter whole_tt,$(d)),transistor,$(if $(filter $(VERTEX),$(d)),vertex,$(if $(filter standby,$(d)),leak,cosim))))

build/spice/seq.spice: gen/seq_spice.tcl build/seq/seq_gates.v
	@mkdir -p build/spice
	tclsh $< build/seq/seq_gates.v $(CELL_SPICE) $@

# LAYOUT
# The drawn array; only the script is committed, the GDS is built.
layout: build/gds/gc_array.gds

build/gds/gc_array.gds: gen/gc_array_layout.tcl
	@mkdir -p build/gds && rm -f $@
	cd build/gds && GC_ARRAY_GDS=$(CURDIR)/$@ magic -dnull -noconsole \
	  -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc $(CURDIR)/$< > layout.log 2>&1 \
	  || { cat layout.log; exit 1; }
	@grep -E "^(tie_distance|array_um)" build/gds/layout.log
	@test -s $@

# The committed PNGs of the layout in doc/, rendered with the klayout module; not run in CI.
PYTHON_EXE ?= python3
plots: build/gds/gc_array.gds
	$(PYTHON_EXE) gen/layout_png.py $< doc

# The datasheet's curves from the run folders of a whole `signoff run signoff/edram.toml` and of
# `make model_corners`; needs matplotlib and is not run in CI.
SPEC ?= build/signoff/edram/spec
datasheet_plots:
	python3 gen/datasheet_plots.py $(SPEC) build/signoff/model_corners/spec doc

# The model bench with its transistor reference at every corner, which CI runs at tt alone.
model_corners: all
	MODEL_REFERENCE_EVERYWHERE=1 signoff sim signoff/edram.toml model --out build/signoff/model_corners

# RESULTS
# The results tables of README.md and doc/datasheet.md, rewritten between their markers from a run's
# spec/values.csv and the rows of signoff/edram.limits.toml and signoff/edram.toml:
# make results SPEC=build/signoff/edram/spec COMMIT=<the run's commit>
results:
	@test -n "$(COMMIT)" || { echo "make results needs COMMIT, the commit of the run" >&2; exit 1; }
	tclsh gen/results.tcl $(SPEC) $(COMMIT)

# BANK
# BANK_WORDS words of edram16x16 macros: netlist, SystemVerilog view and the drawn arrays in a row.
# Not part of all; the layout is checked by hand.
BANK_WORDS ?= 64
BANK       := build/bank/bank$(BANK_WORDS)x16

bank: $(BANK).gds

$(BANK).spice: gen/bank.tcl build/spice/edram16x16.spice
	tclsh $< $(BANK_WORDS) build/bank

$(BANK).gds: $(BANK).spice build/gds/gc_array.gds
	rm -f $@
	cd build/bank && magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc \
	  $(CURDIR)/$(BANK)_layout.tcl > $(CURDIR)/$(BANK)_layout.log 2>&1 \
	  || { cat $(CURDIR)/$(BANK)_layout.log; exit 1; }
	@grep "^bank_um" $(BANK)_layout.log
	@test -s $@

# SEQUENCER
build/seq/seq_gates.v: rtl/seq.sv
	@mkdir -p build/seq
	yosys -q -l build/seq/synth.log -p "read_liberty -lib $(CELL_LIB); read_slang $<; \
	  synth -top seq -flatten; dfflibmap -liberty $(CELL_LIB); abc -liberty $(CELL_LIB); \
	  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	  opt_clean -purge; insbuf -buf sg13g2_buf_1 A X; stat -liberty $(CELL_LIB); \
	  write_verilog -noattr -noexpr $@"

# CO-SIMULATION
# whole_tt runs the sequencer as transistors; every other bench co-simulates its gate netlist.
build/sim/bench_whole_tt.vvp: sim/bench.v sim/drive.v sim/programs.vh
	@mkdir -p build/sim
	iverilog -s bench -Isim -DPROGRAM_whole_tt -o $@ sim/bench.v sim/drive.v

build/sim/bench_%.vvp: sim/bench.v sim/drive.v sim/programs.vh build/seq/seq_gates.v
	@mkdir -p build/sim
	iverilog -gno-specify -s bench -Isim -DPROGRAM_$* -DWITH_SEQ -o $@ sim/bench.v sim/drive.v \
	  build/seq/seq_gates.v $(CELL_V)/sg13g2_stdcell.v $(CELL_V)/sg13g2_udp.v

# The sense row's benches run the driver and the sequencer's gate netlist on their own slice.
build/sim/sense_%.vvp: sim/sense_bench.v sim/drive.v sim/programs.vh build/seq/seq_gates.v
	@mkdir -p build/sim
	iverilog -gno-specify -s sense_bench -Isim -DPROGRAM_$* -o $@ sim/sense_bench.v sim/drive.v \
	  build/seq/seq_gates.v $(CELL_V)/sg13g2_stdcell.v $(CELL_V)/sg13g2_udp.v

# SEQUENCER FLOW
# The kit's OpenROAD flow on rtl/seq.sv into build/flow; not part of all, and the flow bench runs
# the same script in its own folder.
flow:
	tclsh flow/seq_flow.tcl

test:
	tclsh tests/run.tcl
	tclsh tests/results.tcl
	tclsh tests/pfail.tcl
	tclsh tests/bank.tcl
	tclsh tests/flow.tcl
	tclsh tests/model.tcl

whole: all
	signoff sim signoff/edram.toml whole_tt --corner tt

# Every configuration is signed off even when one fails, and the pending list is printed first.
# signoff does not say which netlist of the array a deck simulated, so every run of a bench that
# holds gc_array must show the extraction in the cells that signoff gave it. The slices' line loads
# in benches/lines.inc must then lie within 5% of that extraction.
check: all test
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== gc_array in the runs of signoff/edram.toml"; \
	held=0; for cells in build/signoff/edram/spec/*/*/cells.spice; do \
	  grep -q "^\.subckt gc_array " $$cells 2>/dev/null || continue; held=$$((held + 1)); \
	  if grep -q "^\* gc_array, extracted by Magic" $$cells; then echo "extracted: $$cells"; \
	  else echo "not extracted: $$cells"; status=1; fi; done; \
	[ $$held -gt 0 ] || { echo "no run of signoff/edram.toml holds gc_array"; status=1; }; \
	echo "== benches/lines.inc against the extracted gc_array"; \
	tclsh benches/lines_check.tcl benches/lines.inc build/signoff/edram/spec/*/*/cells.spice || status=1; \
	exit $$status

# CROSSED CORNERS
# Each block's shortest bench at the pairings that the locked corners leave out; never run in CI.
CROSSED_CORNERS := ss_cold_hv ff_hot_lv ss_fastrc ff_slowrc
CROSSED_BENCHES := write_level park_sweep latch latch_reads column hold_fast access
crossed: all
	@for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do echo $$bench $$corner; done; done | \
	  xargs -P 8 -n 2 sh -c 'signoff sim signoff/crossed/crossed.toml $$0 --corner $$1 \
	    --out build/signoff/crossed_$$0_$$1 > build/crossed_$$0_$$1.log 2>&1'; \
	  grep -h "^[a-z_]* [a-z_]*[: ]" build/crossed_*.log

clean:
	rm -rf build
