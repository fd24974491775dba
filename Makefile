XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := gc3t rbl_pre wwl_drv rwl_drv wbl_drv sa_latch ref_ladder
LEAVES := $(foreach c,$(CELLS),$(if $(wildcard xschem/$(c).sch),build/xschem/$(c).spice))

.PHONY: all netlists clean
all: netlists

netlists: $(LEAVES)

# xschem comments out the top cell's .subckt lines; restore them so decks can include the file
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem/$* $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o $(CURDIR)/build/xschem/$* $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$*/$*.spice > $@

clean:
	rm -rf build
