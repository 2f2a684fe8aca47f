# First integrator layout: GDS of the drawn leaves, and their pictures for the documents

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS  := ota1 sc1

.PHONY: gds layout-png

gds: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/int1.py cells/%.sp
	$(LAYOUT_PYTHON) layout/int1.py $* $@

layout-png: $(LAYOUT_CELLS:%=doc/int1_%_layout.png)

doc/int1_%_layout.png: build/gds/%.gds layout/snapshot.py
	$(LAYOUT_PYTHON) layout/snapshot.py $< $@
