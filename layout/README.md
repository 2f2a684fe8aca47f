# Layout of the first integrator

`int1.py` draws the leaves ota1 and sc1 with klayout.db and the kit's PCells. It reads each device's w, l and ng from the schematic in cells/ at run time, so a resize needs no new coordinates. `make -f layout/layout.mk gds` writes build/gds/ota1.gds and build/gds/sc1.gds, and `make -f layout/layout.mk layout-png` draws the pictures in doc/.

Each row of devices has a tap strip below it and channels of Metal3 tracks of its own above and below, reached from the devices on Metal2. Metal4 spines join the channels, and Metal5 reaches the capacitors. The input pair is an ABBA quad between dummies, the cross-coupled loads run ABCDDCBA between dummies, and the integrator's capacitors form one point-symmetric array of 0.6 pF units inside a ring of dummy units.
