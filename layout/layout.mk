# ==============================================================================
# layout.mk   core layout, its GDS fix-up and its picture
# ==============================================================================

MAGIC ?= magic
PYTHON ?= python3

LAYOUT_SCRIPT := layout/track_hold_core.tcl
LAYOUT_GDS    := build/gds/track_hold_core.gds
LAYOUT_IMAGE  := doc/img/layout_core.png
MAGIC_RC      := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout layout-image

layout: $(LAYOUT_GDS)

layout-image: $(LAYOUT_GDS)
	$(PYTHON) scripts/plot_layout.py $(LAYOUT_GDS) $(LAYOUT_IMAGE)

# ------------------------------------------------------------------------------
# GDS
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
# see a resistor. It is added over the SalBlock of every cell with PolyRes.

define LAYOUT_FIXUP
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if not cell.shapes(layout.layer(128, 0)).is_empty():
        cell.shapes(block).insert(db.Region(cell.shapes(layout.layer(28, 0))).merged())
layout.write(sys.argv[1])
endef
export LAYOUT_FIXUP

$(LAYOUT_GDS): $(LAYOUT_SCRIPT)
	@test -n "$(PDK_ROOT)" || { echo "layout.mk: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) $(LAYOUT_SCRIPT) < /dev/null > build/layout.log 2>&1 \
		|| { tail -20 build/layout.log; exit 1; }
	@grep -q "^core area" build/layout.log || { tail -20 build/layout.log; exit 1; }
	$(PYTHON) -c "$$LAYOUT_FIXUP" $@
