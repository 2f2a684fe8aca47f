# First integrator layout: GDS of the drawn leaves, and their pictures for the documents

LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUT_CELLS  := ota1 sc1

.PHONY: gds merged layout-png

gds: $(LAYOUT_CELLS:%=build/gds/%.gds)

# the simulated netlists: Magic's extraction (signoff extract) with parallel fingers merged, capacitors kept
merged: $(LAYOUT_CELLS:%=build/merged/%.spice)

# Each run gets its own TMPDIR: importing the kit's PCell library writes a module under a fixed name in the
# temporary folder and deletes it, so two builds at once (the two layout faults) made one stop half-way.
build/gds/%.gds: layout/int1.py cells/%.sp
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(LAYOUT_PYTHON) layout/int1.py $* $@; \
		status=$$?; rm -rf "$$scratch"; exit $$status

build/merged/%.spice: build/gds/%.gds scripts/merge_fingers.py
	signoff extract signoff/int1.toml $* -D merged=
	mkdir -p $(dir $@)
	python3 scripts/merge_fingers.py build/extracted/$*.spice $@

layout-png: $(LAYOUT_CELLS:%=doc/int1_%_layout.png)

doc/int1_%_layout.png: build/gds/%.gds layout/snapshot.py
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(LAYOUT_PYTHON) layout/snapshot.py $< $@; \
		status=$$?; rm -rf "$$scratch"; exit $$status
