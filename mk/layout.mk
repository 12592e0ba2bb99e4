# mk/layout.mk: the drawn blocks. Each layout/NAME.tcl is a Magic script that places the kit's device
# generators and draws the block's wires; run from the project's root, it writes build/layout/NAME.gds and
# build/layout/NAME.mag. Included by the top Makefile; `make layout` draws every block. GDS and extraction
# output stay in build/ and are never committed.

MAGIC       ?= magic
MAGICRC     := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR  := build/layout
LAYOUT_TCL  := $(wildcard layout/*.tcl)
LAYOUT_GDS  := $(patsubst layout/%.tcl,$(LAYOUT_DIR)/%.gds,$(LAYOUT_TCL))

.PHONY: layout

layout: $(LAYOUT_GDS)

$(LAYOUT_DIR)/%.gds: layout/%.tcl | $(LAYOUT_DIR)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > $(LAYOUT_DIR)/$*.log 2>&1 || { tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -20 $(LAYOUT_DIR)/$*.log; exit 1; }

$(LAYOUT_DIR):
	mkdir -p $@

# The README's and datasheet's pictures of the layouts (docs/img/layout_NAME.png), drawn by tools/layout_png.py
# with KLayout ($PYTHON_EXE has it); not part of the build or of CI.
PYTHON_EXE ?= python3
.PHONY: layout-png

layout-png: layout
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_DIR)/gm_in.gds docs/img/layout_gm_in.png 1600
	$(PYTHON_EXE) tools/layout_png.py $(LAYOUT_DIR)/servo.gds docs/img/layout_servo.png 900
