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

Figures from the CI run of commit 5063712 (`.ci/run` on a clean clone, which runs every configuration in
`signoff/` side by side, 23:04 to 23:48, 2,638 s), at the corners of the specification: tt (1.2 V, 27 C),
slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). The benches that hold the first integrator (ota1_ac,
ota1_loop, int1_step, int1_plate, int1_offset, trim, resonator, wake, top and tone) simulate ota1 and sc1 from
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
| First OTA output common-mode loop phase margin | >= 45 deg | 100.5 | 101.3 | 100.7 | ota1_loop | extracted |
| First integrator settling to 0.1% of a full-scale step | <= 80 ns | 61.6 | 76.3 | 54.1 | int1_step | extracted |
| Five-bit trim span, each side, referred to the modulator input | >= 15 mV | 19.2 | 17.2 | 22.3 | trim | extracted |
| Second integrator differential loop phase margin | >= 45 deg | 65.9 | 67.3 | 64.8 | ota2_loop | schematic |
| Second OTA common-mode loop phase margin | >= 45 deg | 87.5 | 87.6 | 87.5 | ota2_loop | schematic |
| Narrowest of the four clock phases, high at half supply | >= 90 ns | 97.0 | 95.6 | 97.7 | clock | schematic |
| Narrowest gap between opposite phases, both below 10% of supply | >= 0 ns | 0.313 | 0.499 | 0.216 | clock | schematic |
| Reference current 10 us after a 10 us supply ramp | >= 2.5 uA | 5.14 | 4.65 | 5.72 | bias_start | schematic |
| Ones-density error against 0.70 at -6 dBFS dc over 256 cycles, after calibration with 32-cycle windows | <= 0.03  | 0.00469 | 0.00859 | 0.0125 | top | extracted |
| Tone SNDR, -2 dBFS at 4.8828125 kHz, 512 cycles after 64 start cycles, sinc3 and sine fit | >= 75 dB | 93.1 | not run | not run | tone | extracted |
| Power from the supply and the references, converting | <= 500 uW | 422.0 | 315.0 | 559.4 | top | extracted |

The step, trim and resonator benches read shorter records since commit 5063712 (design notes): the step bench
reads the transfer at cycle 16 instead of 30, which settles 1.9 ns slower at slow_cold (76.3 ns against 74.4 ns)
while the output common mode still approaches its value, and the trim and resonator benches read cycles 10 to 30
instead of 30 to 50 (trim span 0.03 to 0.15 mV smaller). The wake-up bench takes the trapezoidal rule, which moved
its common-mode figures by at most 0.03 mV.

The model's rows (SNDR, calibrated offset, agreement), the logic's rows and the flow's rows are later work and
stand in `signoff/pending`. Power is judged at tt, as the specification states it; the top bench prints it at the
other corners too. The tone bench runs at tt alone.

The first OTA's own rows and the project's own rows, from the same run:

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Resonator feedback into the first integrator over its design value Cg/Ci1, with sign | >= 0.7 <= 1.3  | 1.06 | 1.05 | 1.07 | resonator (first integrator's configuration) | extracted |
| Cin1 input plate from a reference to an input near 0.6 V, error left when p1 opens | <= 0.1 % | 0.000517 | 0.00384 | 0.000249 | int1_plate | extracted |
| Fitted tone amplitude over the ideal 0.8 x 10^(-2/20) times the sinc3 gain at the tone | >= 0.98 <= 1.02  | 1.0013 | not run | not run | tone | extracted |
| Bias cell output current into the first OTA's mirror after the supply ramp | >= 4.4 <= 6.1 uA | 5.14 | 4.65 | 5.72 | bias_start | schematic |
| Second OTA differential dc gain, worst over +/-0.25 V on each output | >= 50 dB | 56.1 | 55.2 | 54.3 | ota2_ac | schematic |
| Reference current at cycle 128 after the supply ramp against its settled value | <= 1 % | 3.4e-05 | 0.000238 | 0.000238 | wake | extracted |
| First integrator output common mode at cycle 128 against its settled value | <= 5 mV | 0.16 | 2.47 | 2.13 | wake | extracted |
| Second integrator output common mode at cycle 128 against its settled value | <= 5 mV | 0.131 | 0.0616 | 0.336 | wake | extracted |
| First OTA flicker and thermal noise from 20 Hz to 25 kHz at its own input, estimate from .noise | <= 8 uVrms | 6.91 | 6.58 | 9.63 | ota1_noise | schematic |
| First OTA wideband thermal noise sampled at the end of p2, in band at the modulator input, estimate from .noise | <= 1.5e-10 V^2 | 1.91e-10 | 1.52e-10 | 2.49e-10 | ota1_noise | schematic |
| First OTA class AB pull-downs and CMFB device, drain voltage above vdsat, worst device and code | >= 80 mV | 149.9 | 164.5 | 105.6 | ota1_headroom | schematic |

### Noise budget

The budget of the plan (Noise and SNDR budget, in the architecture) is summed at each corner with the first OTA's
two terms from the ota1_noise bench of the CI run, both estimates from .noise on the schematic. The in-band term
reaches the modulator input with the noise gain of 1.25. Quantization with both OTAs' finite gain (5.8e-10 V^2),
kT/C of the input and DAC capacitors (1.0e-10 V^2, its 70 C value at every corner), the second integrator
(0.05e-10 V^2) and settling and distortion (0.36e-10 V^2) are the plan's figures, not measured here. The signal at
-2 dBFS is 0.1136 V^2.

| Term (V^2 at the input, in band) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Quantization, kT/C, second integrator, settling (plan) | 7.21e-10 | 7.21e-10 | 7.21e-10 |
| First OTA in band, (1.25 x in-band noise)^2 | 0.75e-10 | 0.68e-10 | 1.45e-10 |
| First OTA sampled wideband term | 1.91e-10 | 1.52e-10 | 2.49e-10 |
| Total | 9.87e-10 | 9.40e-10 | 11.15e-10 |
| SNDR estimate | 80.61 dB | 80.82 dB | 80.08 dB |

The estimate reaches 80.5 dB at tt and slow_cold but not at fast_hot (80.08 dB), where the margin to the 80 dB row
is under 0.1 dB, because the first OTA's two noise rows are unmet there. Three recorded attempts (reviews/ota1_noise and the design notes) show them
out of reach by sizing.

### Mismatch

The int1_offset bench steps one first integrator, with its own bias cell, through trim codes 16, 17, 18, 20, 24, 0
and 31 with the input shorted, and refers the summing node at the end of each transfer to the modulator input. The
comparator_offset bench ramps the comparator's input from -25 to +25 mV over 100 strobes. Both run 20 fixed-seed
mismatch samples at tt in the CI run.

| Figure (20 samples, tt) | Value | Row |
|---|---|---|
| First integrator offset at the modulator input, trim at 16, sigma (mean) | 0.35 mV (0.54 mV) | int1_offset_sigma, printed |
| Trim range left beyond the offset at the nearer end, worst sample | 14.8 LSB (limit >= 2) | trim_cover |
| Smallest trim bit step, worst sample (LSB step, MSB step 19.1 to 19.3 mV) | 1.17 mV (limit > 0) | trim_monotonic |
| Comparator input offset, sigma (mean) | 4.1 mV (-0.31 mV), in 0.5 mV steps of the ramp | comparator_offset_sigma, printed |

The sigmas here are the sample standard deviations of the 20 values that the run's samples printed. These offsets
and bit steps are what the model's calibration will take.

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
since taken it from 500 ohm (design notes), and the records were not run again:

| References | SNDR | Second harmonic | Third harmonic |
|---|---|---|---|
| 10 ohm and 1 nF | 90.7 dB | -91.36 dBc | -93.66 dBc |
| 20 ohm and 1 nF, the datasheet's largest source resistance | 89.9 dB | -91.01 dBc | -98.91 dBc |

The transient is noiseless, so these SNDR figures show quantization, settling and distortion only; the noise
budget below adds the rest. Earlier attempts, on the OTA of attempt 2, stopped with a timestep too small (131 us at
10 ohm, 3.5 us at 20 ohm, both with chgtol=1e-13) or ran out of time (180 minutes); the design notes say why.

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
| `scripts/` | Bitstream measurement (density, sinc3, sine fit, whole-period spectrum, solver comparison), the conversion plot, and the merge of parallel fingers in the extracted netlists |
| `signoff/` | Sign-off configurations, the locked limits and the list of open items |
| `reviews/` | Configurations and decks of the records outside CI, and the records of the first OTA's noise attempts |
| `doc/` | Design review table, design notes, crossings and pictures |
| `tests/` | Tests of the measurement code with their cases, and the planted faults |

## Simulation time

The CI run of commit 5063712 (`.ci/run` on a clean clone, on this machine's eight cores) took 2,638 s (44.0
minutes), under the 45-minute limit and well over the 30-minute aim. From its run folders' times: the tone bench
started 5.9 minutes in, when the first integrator's step benches freed a place, and ran 38 minutes; the top bench
started at 4.3 minutes (tt, slow_cold) and 5.8 minutes (fast_hot) and ran 38 minutes at each corner; every other
bench had finished by 32 minutes, and the first integrator's configuration, with its two faults, by 14 minutes.
The run is therefore as long as the top and tone benches (about 500 and 577 cycles of the whole modulator on the
extracted first integrator, 4 to 4.5 s of one core a cycle) plus the minutes before signoff gives them a place,
which follow the locked rows' order. The CI run of the commit before (d35bc16) took 3,199 s.

What brought it down, each measured in the design notes: KLU for every transistor bench except the top bench and
the first OTA's schematic configuration (noise and headroom) (7 to 16 % less time, the same bits); the trapezoidal rule for the wake-up bench; the step bench
stopping after 16 cycles and the trim and resonator benches reading cycles 10 to 30, so that the long benches get
their places sooner; and the project's own rows ordered longest bench first. The top bench stays on Sparse and
gear, and the tone bench on gear with chgtol=5e-14: KLU (top), the trapezoidal rule (top and tone) and
chgtol=1e-13 (tone, with and without a 5 ns largest step) each stopped one of them with a timestep too small.
Earlier changes brought the run down from more than 120 minutes (commit d4bd538): parallel fingers of the extracted first OTA and sc1 merged (321 and 56 MOSFETs into 65
and 36, every wiring capacitor kept), chgtol=5e-14 for the top and tone benches (make solver-check), the resonator
bench and its fault in the first integrator's configuration, and traces only for what the scripts read.

## Open items

The real-number model, the OpenROAD flow of the calibration logic, two of the four planted faults and the datasheet
are later work. They, the first OTA's two noise rows and three crossing misses are listed with their reasons in
`signoff/pending`.
