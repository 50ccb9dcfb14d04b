# buffer layout: Magic script, and its plot in doc/

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_LYP := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
LAYOUT_GDS := $(BUILD)/layout/dewprobe_buffer.gds

.PHONY: layout layout-png
layout: $(LAYOUT_GDS)

# Magic exits 0 after an error in its script, so the script's last line is looked for.
$(LAYOUT_GDS): layout/dewprobe_buffer.tcl sizing/buffer_sizes.txt
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/dewprobe_buffer.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	@grep -q '^LAYOUT WRITTEN' $(BUILD)/layout/magic.log && test -s $@ \
	  || { grep -i -m 5 error $(BUILD)/layout/magic.log; echo "no layout; see $(BUILD)/layout/magic.log"; rm -f $@; exit 1; }

# The plot is committed; remake it after a layout change.
layout-png: $(LAYOUT_GDS) scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$(LAYOUT_GDS) -rd png=doc/dewprobe_buffer_layout.png -rd lyp=$(KLAYOUT_LYP)
