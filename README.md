# Audio delta-sigma modulator for IHP SG13G2

This IP is the audio modulator of a hearing-health wearable chip on IHP SG13G2 at 1.2 V. It is a fully
differential, second-order, one-bit switched-capacitor delta-sigma modulator with a full scale of +/-0.6 V
differential, clocked at 5 MHz with an oversampling ratio of 100 over a 25 kHz band, and aimed at 80 dB SNDR. At every
wake-up a calibration shorts the inputs, counts ones and sets a five-bit current trim in the first OTA, so the offset
that drifts with battery voltage and body temperature is cancelled each time.

Every block is a hand-written ngspice netlist of sg13_lv MOS, cap_cmim and rppd devices. The calibration logic is
synthesisable SystemVerilog and runs in the transistor benches through ngspice's d_cosim with Icarus Verilog. A
real-number SystemVerilog model of the loop, whose parameters come from the block benches at each corner, serves
the long records (SNDR, calibration). The datasheet is doc/datasheet.rst.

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

Figures from the CI run of commit 8ae99a2 (`.ci/run` on a clean clone with an empty HOME, which runs every
configuration in `signoff/` side by side, 10:24 to 11:07 on 2026-12-24), at the corners of the specification: tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). The modulator's configuration ended in SIGNOFF PASS
with both of its planted faults caught, the first integrator's in SIGNOFF PASS with both of its faults caught, and
the first OTA's schematic configuration in SIGNOFF OPEN on its two noise rows. The benches that hold the first
integrator (ota1_ac, ota1_loop, int1_step, int1_plate, trim, resonator, wake, top, tone, agree and the offset
bench inside cal) simulate ota1 and sc1 from
their extracted layout, capacitance only, with Magic's parallel fingers merged into one device each (`make
merged`, scripts/merge_fingers.py), and every other cell from its schematic; they are marked "extracted" below.
The other benches run on schematics. The noise figures are estimates from .noise on the schematic. "not run" marks
a corner at which no row asks for the bench. The resonator row is judged in the first integrator's configuration
(signoff/int1.toml), which passed in the same run with both of its planted faults caught.

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| First OTA DC gain | >= 60 dB | 74.7 | 74.6 | 70.5 | ota1_ac | extracted |
| First OTA unity-gain bandwidth with the integrator load | >= 30 MHz | 35.7 | 32.6 | 34.8 | ota1_ac | extracted |
| First integrator differential loop phase margin | >= 45 deg | 51.0 | 51.0 | 49.5 | ota1_loop | extracted |
| First OTA output common-mode loop phase margin | >= 45 deg | 100.4 | 101.2 | 100.6 | ota1_loop | extracted |
| First integrator settling to 0.1% of a full-scale step | <= 80 ns | 61.7 | 76.3 | 54.1 | int1_step | extracted |
| Five-bit trim span, each side, referred to the modulator input | >= 15 mV | 19.2 | 17.2 | 22.4 | trim | extracted |
| Second integrator differential loop phase margin | >= 45 deg | 65.9 | 67.3 | 64.8 | ota2_loop | schematic |
| Second OTA common-mode loop phase margin | >= 45 deg | 87.5 | 87.6 | 87.5 | ota2_loop | schematic |
| Narrowest of the four clock phases, high at half supply | >= 90 ns | 97.0 | 95.6 | 97.7 | clock | schematic |
| Narrowest gap between opposite phases, both below 10% of supply | >= 0 ns | 0.313 | 0.499 | 0.216 | clock | schematic |
| Reference current 10 us after a 10 us supply ramp | >= 2.5 uA | 5.14 | 4.65 | 5.72 | bias_start | schematic |
| Ones-density error against 0.70 at -6 dBFS dc over 256 cycles, after calibration with 32-cycle windows | <= 0.03  | 0.00859 | 0.00859 | 0.00859 | top | extracted |
| Tone SNDR, -2 dBFS at 4.8828125 kHz, 512 cycles after 64 start cycles, sinc3 and sine fit | >= 75 dB | 91.3 | not run | not run | tone | extracted |
| Power from the supply and the references, converting | <= 500 uW | 422.0 | 315.0 | 559.4 | top | extracted |
| Input offset after calibration, worst of 20 mismatch samples | <= 1.5 mV | 0.68 | 0.68 | 0.90 | cal | model, offsets from the extracted first integrator |
| SNDR, 2.44140625 kHz at -2 dBFS, 25 kHz band, 20 ohm references | >= 80 dB | 80.94 | 81.90 | 80.61 | sndr | model |
| Ones density, model against transistors, -6 dBFS dc, 256 cycles, trim at 5'b10000 | <= 0.02 | 0 | 0 | 0.0039 | agree | model and extracted |
| Self-checking calibration bench failures (38 cases) | 0 | 0 | | | logic | RTL |
| Outputs unknown after reset (2,145 checks) | 0 | 0 | | | logic | RTL |
| Routing and DRC violations after the OpenROAD flow | 0 | 0 | | | flow | sg13g2_stdcell |
| Worst setup and hold slack, slow and fast corners, 5 % derate | >= 0 ns | 98.55, 0.13 | | | flow | sg13g2_stdcell |

Stretch rows, printed and not gating: SNDR of 86 dB (80.94, 81.90 and 80.61 dB, unmet, since quantization alone
allows about 83.4 dB in this loop), calibration within 10 ms (8.23 ms at every corner) and the offset before
calibration (sigma 0.35 mV over 20 samples at tt).

The trim and resonator benches drive one first integrator that takes its cases in turn (design notes): the
trim bench the known input both ways round at code 16 and the shorted input at codes 0 and 31, the resonator
bench y2 held at +0.3 V and then at -0.3 V, six transfers each. The one-integrator benches (step, trim,
resonator and the offset bench inside cal) run with chgtol=1e-13, which moved their figures by at most 0.05 mV,
0.12 ns and 0.3 %. The whole-modulator benches carry 10 pF of source capacitance at each input pin, and the
agreement bench counts its bits from the first clock period on. With those the tone bench read 91.3 dB where
it read 93.1 dB before; its estimator gives 88 to 94 dB on ideal bits over eight phases. The top bench's
co-simulation now waits 8 cycles after start and 4 after each trial bit.

Power is judged at tt, as the specification states it; the top bench prints it at the
other corners too. The tone bench runs at tt alone.

The first OTA's own rows and the project's own rows, from the same run:

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Resonator feedback into the first integrator over its design value Cg/Ci1, with sign | >= 0.7 <= 1.3  | 1.05 | 1.04 | 1.06 | resonator (first integrator's configuration) | extracted |
| Cin1 input plate from a reference to an input near 0.6 V, error left when p1 opens | <= 0.1 % | 0.000517 | 0.00384 | 0.000249 | int1_plate | extracted |
| Fitted tone amplitude over the ideal 0.8 x 10^(-2/20) times the sinc3 gain at the tone | >= 0.98 <= 1.02  | 1.0009 | not run | not run | tone | extracted |
| Bias cell output current into the first OTA's mirror after the supply ramp | >= 4.4 <= 6.1 uA | 5.14 | 4.65 | 5.72 | bias_start | schematic |
| Second OTA differential dc gain, worst over +/-0.25 V on each output | >= 50 dB | 56.1 | 55.2 | 54.3 | ota2_ac | schematic |
| Reference current at cycle 128 after the supply ramp against its settled value | <= 1 % | 3.4e-05 | 0.000238 | 0.000238 | wake | extracted |
| First integrator output common mode at cycle 128 against its settled value | <= 5 mV | 0.160 | 2.47 | 2.13 | wake | extracted |
| Second integrator output common mode at cycle 128 against its settled value | <= 5 mV | 0.105 | 0.062 | 0.318 | wake | extracted |
| First OTA flicker and thermal noise from 20 Hz to 25 kHz at its own input, estimate from .noise | <= 8 uVrms | 6.91 | 6.58 | 9.63 | ota1_noise | schematic |
| First OTA wideband thermal noise sampled at the end of p2, in band at the modulator input, estimate from .noise | <= 1.5e-10 V^2 | 1.91e-10 | 1.52e-10 | 2.49e-10 | ota1_noise | schematic |
| First OTA class AB pull-downs and CMFB device, drain voltage above vdsat, worst device and code | >= 80 mV | 149.9 | 164.5 | 105.6 | ota1_headroom | schematic |

### Model

`rtl/modulator_model.sv` is a real-number SystemVerilog model of the loop, one update a cycle, run in Icarus. Each
transfer settles through slewing and one pole with the first OTA's slew rate and unity-gain bandwidth and leaks
with both OTAs' gain; the first OTA's gain falls from its centre value to the one measured at +/-0.25 V a side.
The trim moves the input-referred offset by its five measured bit steps, with sign. Noise is added at the input
from seeded draws: kT/C of Cin1 and Cdac1, the first OTA's flicker (shaped as 1/f) and white parts in band and its
sampled wideband term, all estimates from .noise. Each reference reaches the DAC through its source resistance
and 1 nF of decoupling, so the input-dependent charge that Cin1 draws makes it droop.

The model has no stored parameters. Each command bench (`scripts/model_bench.py`) first runs, at its own corner
and through signoff's header and netlist, the block benches that give them: ota1_ac (gain, swing gain,
bandwidth), ota1_slew, ota2_ac, ota1_noise (on the schematic OTA, whose devices it splits), an ac run of each
cap_cmim size with the units counted in the extracted sc1, and for the calibration the first integrator's offset
bench with the sample's own mismatch. The sndr bench converts 262,144 cycles, the cal bench runs the product's
calibration (WINDOW 8192) with offset_cal.sv driving the model's trim, and the agree bench runs its own
whole-modulator transient with the trim held at 5'b10000 and compares densities with the model, whose noise is
off there because the transient is noiseless. The datasheet (doc/datasheet.rst) lists the parameters at each
corner. The model's SNDR of one record moves by up to about 0.6 dB with small changes in the input or the model
(design notes), which is the size of the margin at fast_hot (80.61 dB).

### Noise budget

In-band power at the modulator input at -2 dBFS (0.1136 V^2 of signal), from the CI run. kT/C comes from the
extracted capacitors, the first OTA's terms from the ota1_noise bench (estimates from .noise on the schematic),
and the last line is what the model's SNDR leaves for quantization with finite gain, settling and distortion.

| Term (V^2 at the input, in band) | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C of Cin1 and Cdac1 | 0.86e-10 | 0.71e-10 | 1.09e-10 |
| First OTA, flicker and white in band (1.25 x its own input) | 0.75e-10 | 0.68e-10 | 1.46e-10 |
| First OTA, sampled wideband term | 1.91e-10 | 1.52e-10 | 2.49e-10 |
| Quantization, settling, distortion (from the model's SNDR) | 5.62e-10 | 4.42e-10 | 4.83e-10 |
| Total, model's SNDR | 9.14e-10 (80.94 dB) | 7.33e-10 (81.90 dB) | 9.87e-10 (80.61 dB) |

The first OTA's two noise rows stay unmet at fast_hot (and the sampled term at tt), and three recorded attempts
(reviews/ota1_noise and the design notes) show them out of reach by sizing; the model's SNDR still meets the
80 dB row at every corner. The three dc bins that the SNDR leaves out hold the flicker below 57 Hz, about 15 % of
its in-band power.

### Mismatch

The cal bench runs, for each of 20 fixed-seed mismatch samples at each corner, the offset bench
(benches/int1_offset.sp), which steps one first integrator, with its own bias cell, through trim codes 16, 17, 18,
20, 24, 0 and 31 with the input shorted and refers the summing node at the end of each transfer to the modulator
input, and then calibrates the model with those figures. The comparator_offset bench ramps the comparator's input
from -25 to +25 mV over 100 strobes, 20 samples at tt.

| Figure (20 samples) | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| Offset before calibration, mean and sigma | 0.54, 0.35 mV | 0.49, 0.36 mV | 0.61, 0.35 mV | offset_before_cal (tt), printed |
| Offset after calibration, mean and worst | 0.38, 0.68 mV | 0.34, 0.68 mV | 0.46, 0.90 mV | offset_after_cal, <= 1.5 mV |
| Trim range left beyond the offset at the nearer end, worst | 14.8 LSB | 14.8 LSB | 14.9 LSB | trim_cover, >= 2 |
| Smallest trim bit step, worst | 1.17 mV | 1.06 mV | 1.34 mV | trim_monotonic, > 0 |
| Comparator input offset, sigma | 4.2 mV | not run | not run | comparator_offset_sigma, printed |

Every sample ends on code 15 or 16, since the offsets are small against the trim's span; the logic bench covers
offsets across and beyond the whole span. The sigmas are sample standard deviations of the 20 printed values.

### Tone

The tone row fits a sine to 512 filtered samples, about a fifth of the tone's period. The fit absorbs what moves
slowly across that stretch, so the row cannot show a second or third harmonic (in the design review's finding 14
a second harmonic at -48 dBc, added to ideal bits, passed it), and before the amplitude row it could not show a
gain error either. It does show a broken loop, idle tones and noise, and the tone_amplitude row now holds the fitted amplitude within 2 % of the ideal
0.8 x 10^(-2/20) times the sinc3 gain at the tone.

The full-period record (`make -j2 tone-record`, reviews/records.toml) converts 1,390 cycles at tt with the trim at
5'b10000 and takes an FFT over one whole period of 1,024 filtered samples. Both cases ran on the circuits of commit
30de688 (the first integrator extracted, fingers merged, references with 1 nF at their pins, default chgtol),
side by side with other runs, from 09:03 to about 11:00, with the clock fed through 50 ohm; the benches have
since taken it from 500 ohm and carry 10 pF at each input pin (design notes), and the records were not run
again:

| References | SNDR | Second harmonic | Third harmonic |
|---|---|---|---|
| 10 ohm and 1 nF | 90.7 dB | -91.36 dBc | -93.66 dBc |
| 20 ohm and 1 nF, the datasheet's largest source resistance | 89.9 dB | -91.01 dBc | -98.91 dBc |

The transient is noiseless, so these SNDR figures show quantization, settling and distortion only; the noise
budget below adds the rest. Earlier attempts, on the OTA of attempt 2, stopped with a timestep too small (131 us at
10 ohm, 3.5 us at 20 ohm, both with chgtol=1e-13) or ran out of time (180 minutes); the design notes say why.

### DC inputs across full scale

`make -j2 dc-record` (reviews/dc_record.toml) converts dc inputs at five levels across full scale on the agreement
bench's whole-modulator circuit at tt (first integrator extracted, trim at 5'b10000), 256 cycles each after 4
skipped, and prints each ones density beside its ideal value 0.5 + 0.4 x share. It ran on a clean clone of commit
6f8406c, two levels at a time beside other runs, 18:34 to 19:27 on 2026-12-24, and every level ran through:

| Share of full scale | Input (V, differential) | Ideal density | Density | Error |
|---|---|---|---|---|
| -0.9 | -0.54 | 0.14 | 0.140625 | 0.000625 |
| -0.45 | -0.27 | 0.32 | 0.320312 | 0.000312 |
| 0 | 0 | 0.50 | 0.500000 | 0 |
| +0.45 | +0.27 | 0.68 | 0.683594 | 0.003594 |
| +0.9 | +0.54 | 0.86 | 0.859375 | 0.000625 |

Before the clock pin of that circuit carried 200 fF of source capacitance, the run at +0.9 stopped with a timestep
too small on the clock's edge (design notes); 256 cycles resolve one count in 256, 0.0039.

### Crossings

`make crossings` ran each block's shortest bench once at ff, 1.08 V, 70 C and with the passives at the opposite
corner from the transistors. Three figures miss a row there: the first OTA's UGBW (28.3 MHz at ff_passive_slow), the
first integrator's margin (40.9 degrees at ss_passive_fast) and the second OTA's swing gain (48.8 dB at ff_hot_low).
They are listed in `signoff/pending`; every figure of that run is in doc/crossings.rst.

## Ports

| Port | Meaning |
|---|---|
| vdd, vss | supply, 1.08 to 1.32 V |
| vinp, vinn | differential input, +/-0.6 V full scale about 0.6 V |
| vrefp, vrefn | 0.9 V and 0.3 V references from the bench; vrefn is also the OTAs' input common mode |
| clk | 5 MHz clock, 50 % duty; the benches feed it from 500 ohm, an on-chip clock buffer |
| trim0 to trim4, short | from the calibration logic, each buffered by two inverters so that the pins keep its polarity |
| q, qb | bitstream, changes after the fall of p2 |
| p2 | the transfer phase, which clocks the calibration logic |

The calibration logic (`rtl/offset_cal.sv`) has the inputs clk, rst_n, start and comp_bit (SystemVerilog reserves
`bit`) and the outputs done, short and trim[4:0], which is 5'b10000 after reset. rst_n is active low and may come
from any clock domain: it clears every register at once, and a two-flop synchroniser inside releases the logic on
the second rising edge of clk after rst_n rises. start is sampled on clk and is expected from the same clock domain
(it is not synchronised). A rising edge of start asserts
short, waits 128 cycles, and then runs five steps of 16 settling cycles and one window of ones counting each
(WINDOW = 8192 in the product; the co-simulation uses an 8-cycle wait, 4 settling cycles and WINDOW = 32). A step keeps its trial bit when the count is below
WINDOW/2 plus half a trim LSB in counts (4 at 8192), and a count exactly at the threshold clears it.

The logic bench (tb/offset_cal_tb.sv) runs offset_cal around the model in 41 cases: offsets from -25 to +25 mV
across and beyond the trim's span, a second start during the wait and during a step, start held high, reset in
the wait and in a step, exact threshold ties from a bit source with a known count of ones in each window, releases
of reset next to a clock edge with start high, and one case with the shipped parameters (WINDOW 8192, SETTLE 16,
WAKE 128). Each case checks the end code and the residual, and the cycle at which each trial code is applied:
1 + WAKE + WINDOW after the start edge, then every SETTLE + WINDOW. The reset test (tb/offset_cal_reset_tb.sv) fails
on any unknown output after reset and through the first cycles, including releases next to a clock edge with start
high. `scripts/flow.sh` takes the logic through OpenROAD-flow-scripts on
sg13g2_stdcell with the slow and fast Liberty corners and a 5 % derate (flow/); the KLayout deck's density and
coverage rules are left out of its violation count, because a 155 um block cannot meet a die's fill density alone. The
constraints (flow/) give comp_bit the circuit's input delay of 100 ns after the rise of p2, and the flow times the
synchroniser's recovery and removal (rst_n itself is a false path).

## Set-up

On a machine of this project's kind (Debian with ngspice 45 and its d_cosim, Icarus Verilog 13, Magic, Netgen,
KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, Python 3 and the `signoff` command, with the
IHP SG13G2 PDK under `PDK_ROOT`), two commands do everything:

| Command | What it does |
|---|---|
| `make install conversion` | Installs the Python packages of `requirements.txt`, draws and extracts the first integrator and runs the main job: the sndr bench at the typical corner, which simulates the block benches that give the model its parameters and then converts a -2 dBFS tone on the model for 262,144 cycles (about 30 s), with its spectrum and SNDR in `build/conversion/model_spectrum.png` |
| `make install test` | Runs the tests of the measurement code, draws the first integrator and then runs every configuration in `signoff/` side by side, whole, at every corner; this is what `.ci/run` calls |

`signoff` is the project's sign-off tool and this project needs it. Its last line is the verdict, and only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`,
which `.ci/run` prints.

Longer records are make targets outside CI, with their configurations in `reviews/`:

| Target | What it records |
|---|---|
| `make conversion-transistor` | the same kind of conversion on transistors (the tone bench, about 40 minutes of one core), with its bitstream plot |
| `make datasheet-plots` | the datasheet's pictures in doc/, from runs in build/datasheet |
| `make flow` | the OpenROAD flow of the calibration logic alone, in build/flow |
| `make crossings` | each block's shortest bench at the three crossings (doc/crossings.rst) |
| `make -j2 dc-record` | whole-modulator dc inputs at -0.9, -0.45, 0, +0.45 and +0.9 of full scale at tt, 256 cycles each, each density against its ideal value |
| `make mim-check` | one 20 um cap_cmim unit drawn and extracted, to read whether the extraction counts the bottom plate's area capacitance |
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
| `rtl/` | Calibration logic (`offset_cal.sv`), its co-simulation shell and the real-number model of the loop (`modulator_model.sv`) |
| `tb/` | Icarus benches: the model's conversion and calibration, the logic's self-checking bench and its reset test |
| `flow/` | OpenROAD-flow-scripts configuration and constraints of the calibration logic |
| `scripts/` | The model's command benches (`model_bench.py`), the logic bench and the flow's report reader, bitstream measurement (density, sinc3, sine fit, whole-period spectrum, solver comparison), the plots, the merge of parallel fingers in the extracted netlists, and the centroid arithmetic of matched groups from a drawing's placement (`centroid.py`) |
| `signoff/` | Sign-off configurations, the locked limits and the list of open items |
| `reviews/` | Configurations and decks of the records outside CI, and the records of the first OTA's noise attempts |
| `doc/` | Datasheet, design review table, design notes, crossings and pictures |
| `tests/` | Tests of the measurement code with their cases, the centroid test of the first integrator's drawing (with its A A B B patch), and the planted faults |

## Simulation time

The CI run of commit 8ae99a2 (`.ci/run` on a clean clone with an empty HOME, on this machine's eight cores, with
nothing else running) took 2,570 s (42.8 minutes), within the 45-minute limit and over the 30-minute aim. The
runs before it took 2,952 s (commit 03ea72a) and 62.9 minutes (commit 91baa6b). From the run folders' times,
counted from the start of the wall time that `.ci/run` prints:

| Runs | Start | End |
|---|---|---|
| first integrator's configuration, both faults | 0 min | 3.7 min |
| top bench, three corners | 2.9 min | 31.2 to 32.7 min |
| tone bench, tt | 3.1 min | 33.5 min |
| 63 cal runs | 3.3 min | 16.7 min |
| agree bench, three corners | 17.2 to 17.6 min | 33.9 to 35.0 min |
| wake-up bench, tt | 19.9 min | 30.5 min |
| wake-up bench, slow_cold and fast_hot | 30.5 and 31.2 min | 41.0 and 41.7 min |
| modulator's two faults | 41.7 min | 42.8 min |

The machine is full until about 35 minutes. The wake-up bench's rows come after every locked row, so its runs at
slow_cold and fast_hot wait for a place until the top bench ends, and the last seven minutes hold those two runs
alone. What made the run shorter, each measured in the design notes: the trim and resonator benches on one first
integrator instead of four and two, chgtol=1e-13 on the one-integrator benches (a third fewer time points with the
same figures), a 5 ns step ceiling on the tone bench (8 % less time, the same figures), shorter waits in the top
bench's co-simulation (44 cycles less at each corner) and the agreement bench counting from the first clock period
(20 cycles less at each corner). Earlier changes are in the design notes too: KLU for every transistor bench except
the whole-modulator top and agree benches and the first OTA's schematic configuration, the trapezoidal rule for the
wake-up bench, merged fingers in the extracted cells, chgtol=5e-14 for the long benches, and traces only for what
the scripts read.

## Open items

The first OTA's two noise rows and three crossing misses are listed with their reasons in `signoff/pending`; the
stretch SNDR of 86 dB is unmet and gates nothing. Every part of the specification is built. The second
integrator's locked limits wait for its layout (`int2_drawn` in `signoff/pending`).
