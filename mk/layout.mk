# mk/layout.mk: the drawn cells (layout/core.py, from the kit's PCells) and their picture.
# Included by the project's Makefile; `layout` is part of `setup`, since the configurations
# read build/gds/esd_half.gds (signoff extracts it for every bench that holds esd_half).
# The GDS is redrawn on every call (about a second): a fault's patch of layout/core.py must
# reach it whatever the copied files' times are.

LAYOUT_PY ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)

.PHONY: layout layout-png
layout:
	$(LAYOUT_PY) layout/core.py

# the small picture in docs/ (committed; redraw after a layout change)
layout-png: layout
	klayout -zz -r layout/png.py -rd gds=build/gds/esd_half.gds -rd png=docs/layout_esd_half.png
	klayout -zz -r layout/png.py -rd gds=build/gds/stage2.gds -rd png=docs/layout_stage2.png
	klayout -zz -r layout/png.py -rd gds=build/gds/stage1.gds -rd png=docs/layout_stage1.png
