# Audio delta-sigma modulator for IHP SG13G2

This IP is the audio modulator of a hearing-health wearable chip on IHP SG13G2 at 1.2 V. It is a fully
differential, second-order, one-bit switched-capacitor delta-sigma modulator with a full scale of +/-0.6 V
differential, clocked at 5 MHz with an oversampling ratio of 100 over a 25 kHz band, and aimed at 80 dB SNDR. At every
wake-up a calibration shorts the inputs, counts ones and sets a five-bit current trim in the first OTA, so the offset
that drifts with battery voltage and body temperature is cancelled each time.

Every block is a hand-written ngspice netlist of sg13_lv MOS, cap_cmim and rppd devices. The calibration logic is
synthesisable SystemVerilog and runs in the transistor benches through ngspice's d_cosim with Icarus Verilog.

## Block diagram

```
            short, trim[4:0] (two inverters each)         offset_cal.sv (d_cosim, clocked on p2)
                 |                                            ^ bit            | short, trim, done
  vinp ---+   +--v---------------+     +-----------------+    |                |
          +-->| sc1 + ota1       |y1-->| sc2 + ota2      |y2--+--> comparator --> q, qb
  vinn ---+   | Cin1 2.4p Ci1 12p|     | Cs2 .25p Ci2 .5p|        (StrongARM + SR latch)
              | Cdac1 .6p, Cg 8f |<-y2-|                 |              |
              +--^---------------+     +--^--------------+              |
                 | dinp, da1p             | da2p                        |
                 +------------------ dac (reference switches) <---------+
  clk --> clockgen (p1, p1d, p2, p2d and complements)      bias (5 uA, vcm = 0.6 V from vrefp, vrefn)
```

Cin1 samples the input in p1 and takes a reference in p2, so it doubles as most of the first DAC capacitor and the
first OTA's noise reaches the input with a gain of 1.25. The loop is

    y1[n+1] = y1[n] + 0.20 x[n] - 0.25 v[n] - g y2[n]
    y2[n+1] = y2[n] + 0.50 y1[n] - 0.25 v[n]
    v[n]    = sign(y2[n])

with x and v normalised to 0.6 V differential and g = Cg/Ci1 = 6.9e-4.

The first integrator (ota1 and sc1) is drawn by `layout/int1.py` with the kit's PCells: the input pair as a
common-centroid ABBA row between dummies, the cross-coupled loads as one matched row, and Cin1, Cdac1 and Ci1 of both
sides as one common-centroid array of 0.6 pF units inside a dummy ring. The other cells are schematics.

| Cell | Size | Wiring capacitance (extracted) |
|---|---|---|
| ota1 | 284.0 x 165.8 um (47,078 um^2) | 2,292 fF in all |
| sc1 | 306.4 x 278.6 um (85,360 um^2) | 1,803 fF in all |

![ota1 layout](doc/int1_ota1_layout.png) ![sc1 layout](doc/int1_sc1_layout.png)

## Results

@RESULTS@

## Ports

| Port | Meaning |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| vinp, vinn | differential input, +/-0.6 V full scale about 0.6 V |
| vrefp, vrefn | 0.9 V and 0.3 V references from the bench; vrefn is also the OTAs' input common mode |
| clk | 5 MHz clock, 50 % duty |
| trim0 to trim4, short | from the calibration logic, each buffered by two inverters so that the pins keep its polarity |
| q, qb | bitstream, changes after the fall of p2 |
| p2 | the transfer phase, which clocks the calibration logic |

The calibration logic (`rtl/offset_cal.sv`) has the inputs clk, rst_n, start and comp_bit (SystemVerilog reserves
`bit`) and the outputs done, short and trim[4:0], which is 5'b10000 after reset. A rising edge of start asserts
short, waits 128 cycles, and then runs five steps of 16 settling cycles and one window of ones counting each
(WINDOW = 8192 in the product; the co-simulation uses a 32-cycle wait, 8 settling cycles and WINDOW = 32). A step keeps its trial bit when the count is below
WINDOW/2 plus half a trim LSB in counts (4 at 8192), and a count exactly at the threshold clears it.

## Set-up

On a machine of this project's kind (Debian with ngspice 45 and its d_cosim, Icarus Verilog 13, Magic, Netgen,
KLayout, Python 3 and the `signoff` command, with the IHP SG13G2 PDK under `PDK_ROOT`), two commands do everything:

| Command | What it does |
|---|---|
| `make install conversion` | Installs the Python packages of `requirements.txt`, builds the co-simulation image of the calibration logic and runs the main job: a transistor-level conversion of a -2 dBFS tone at the typical corner (the tone bench), with its bitstream plot in `build/conversion/conversion.png` |
| `make install test` | Runs the tests of the measurement code, draws the first integrator and then runs every configuration in `signoff/` side by side, whole, at every corner; this is what `.ci/run` calls |

`signoff` is the project's sign-off tool and this project needs it. Its last line is the verdict, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which `.ci/run` prints.

Longer records are make targets outside CI, with their configurations in `reviews/`:

| Target | What it records |
|---|---|
| `make crossings` | each block's shortest bench at the three crossings (doc/crossings.rst) |
| `make tone-record` | the full-period tone at tt, with 10 ohm and with 20 ohm and 1 nF references (`make -j2` runs both) |
| `make solver-check`, `make xtrtol-check` | the solver settings of the long benches against the defaults, bits and y1 compared |
| `make reviews` | the comparator and DAC benches, which carry no row, at the three corners |
| `make layout-png` | the two layout pictures in doc/ |

## Files

| Path | Contents |
|---|---|
| `cells/` | Leaf cells, one subcircuit a file: ota1 (with its trim), sc1, ota2, sc2, comparator, dac, clockgen, bias |
| `netlists/` | Parent netlists (first and second integrator, modulator top level), included by the benches |
| `benches/` | ngspice benches, each printing its figures as `name = value` |
| `layout/` | The drawing script of ota1 and sc1, its make rules and the picture script |
| `rtl/` | Calibration logic (`offset_cal.sv`) and its co-simulation shell |
| `scripts/` | Bitstream measurement (density, sinc3, sine fit, whole-period spectrum, solver comparison) and the conversion plot |
| `signoff/` | Sign-off configurations, the locked limits and the list of open items |
| `reviews/` | Configurations and decks of the records outside CI, and the records of the first OTA's noise attempts |
| `doc/` | Design review table, design notes, crossings and pictures |
| `tests/` | Tests of the measurement code with their cases, and the planted faults |

@SIMTIME@

## Open items

The real-number model, the OpenROAD flow of the calibration logic, two of the four planted faults and the datasheet
are later work. They, the first OTA's two noise rows and three crossing misses are listed with their
reasons in `signoff/pending`.
