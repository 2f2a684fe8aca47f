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
| ota1 | 286.4 x 165.8 um (47,476 um^2) | 2,454 fF in all |
| sc1 | 306.4 x 302.6 um (92,714 um^2) | 1,802 fF in all |

Sizes from the drawn GDS and wiring as the sum of the capacitors in Magic's extraction (build/extracted), on
commit 6a28a9f. ota1 grew by the replica CMFB reference; sc1 grew by 24 um when its rows were put on one pitch
(below). The drawing script writes each device's placement beside its GDS, and a unit test
(tests/test_layout_centroid.py) computes the centroid of each matched group from it: the input pair's halves, the
cross-coupled loads' halves and Cin1 and Ci1 of each side. It fails on any offset, and an A A B B patch of the
pair, applied to a copy of the script, must make it fail. The script refuses an odd finger count where it splits a
device in two. One 20 um cap_cmim unit drawn and extracted alone (`make mim-check`) showed that the extraction
counts the MIM bottom plate's capacitance to substrate over the whole plate (5.541 fF, design notes).

![ota1 layout](doc/int1_ota1_layout.png) ![sc1 layout](doc/int1_sc1_layout.png)

## Results

Figures from the CI run of commit 6a28a9f (`.ci/run` on a clean clone with an empty HOME, which runs every
configuration in `signoff/` side by side, 10:00 to 10:49 on 2026-12-25), at the corners of the specification: tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, 0 C) and fast_hot (ff, 1.32 V, 70 C). The modulator's configuration ended in SIGNOFF
PASS with both of its planted faults caught and the first integrator's in SIGNOFF PASS with both of its faults
caught. The first OTA's schematic configuration (its in-band noise and class AB headroom), the wake-up
configuration (y1's common mode) and the crossings configuration (the first integrator with slow passives at
70 C and with fast passives at 0 C, on the low supply) ended in SIGNOFF OPEN on rows that stand in
`signoff/pending`. The benches that hold the first integrator (int1_step, int1_plate, trim, resonator, wake, top,
tone, agree and the offset bench inside cal) simulate ota1 and sc1 from their extracted layout, capacitance only,
with Magic's parallel fingers merged into one device each (`make merged`, scripts/merge_fingers.py), and every
other cell from its schematic; ota1_ac and ota1_loop hold the extracted ota1 with the integrator's capacitors as a
lumped load. They are marked "extracted" below. The other benches run on schematics. The noise figures are
estimates from .noise on the schematic. "not run" marks a corner at which no row asks for the bench. The
resonator row is judged in the first integrator's configuration (signoff/int1.toml).

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| First OTA DC gain | >= 60 dB | 73.0 | 73.1 | 66.9 | ota1_ac | extracted |
| First OTA unity-gain bandwidth with the integrator load | >= 30 MHz | 39.5 | 36.5 | 36.6 | ota1_ac | extracted |
| First integrator differential loop phase margin | >= 45 deg | 52.4 | 50.9 | 53.0 | ota1_loop | extracted |
| First OTA output common-mode loop phase margin | >= 45 deg | 101.3 | 102.3 | 101.5 | ota1_loop | extracted |
| First integrator settling to 0.1% of its settled value after a 0.27 V step at y1 (full-scale input against the DAC), p2 lengthened to 196 ns | <= 80 ns | 55.4 | 75.2 | 51.2 | int1_step | extracted |
| Five-bit trim span, each side, referred to the modulator input | >= 15 mV | 19.7 | 17.7 | 23.0 | trim | extracted |
| Second integrator differential loop phase margin | >= 45 deg | 62.7 | 64.1 | 61.5 | ota2_loop | schematic |
| Second OTA common-mode loop phase margin | >= 45 deg | 86.1 | 86.5 | 86.0 | ota2_loop | schematic |
| Narrowest of the four clock phases, high at half supply | >= 90 ns | 97.0 | 95.6 | 97.7 | clock | schematic |
| Narrowest gap between opposite phases, both below 10% of supply | >= 0 ns | 0.313 | 0.499 | 0.216 | clock | schematic |
| Reference current 10 us after a 10 us supply ramp | >= 2.5 uA | 5.14 | 4.65 | 5.72 | bias_start | schematic |
| Ones-density error against 0.70 at -6 dBFS dc over 256 cycles, after calibration with 32-cycle windows | <= 0.03  | 0.0125 | 0.00469 | 0.00859 | top | extracted |
| Tone SNDR, -2 dBFS at 4.8828125 kHz, 512 cycles after 64 start cycles, sinc3 and sine fit | >= 75 dB | 93.3 | not run | not run | tone | extracted |
| Power from the supply and the references, converting | <= 500 uW | 485.2 | 362.4 | 641.2 | top | extracted |
| Input offset after calibration, worst of 20 mismatch samples, simulated at the chosen code | <= 1.5 mV | 0.70 | 0.67 | 0.81 | cal | model's calibration, residual simulated on the sample's extracted first integrator |
| SNDR, 2.44140625 kHz at -2 dBFS, 25 kHz band, 20 ohm references, pooled over 8 noise seeds | >= 80 dB | 81.69 | 81.96 | 80.98 | sndr | model |
| Ones density, model against transistors, -6 dBFS dc, 256 cycles, trim at 5'b10000 | <= 0.02 | 0 | 0 | 0 | agree | model and extracted |
| Self-checking calibration bench failures (41 cases) | 0 | 0 | | | logic | RTL |
| Outputs unknown after reset (3,807 checks) | 0 | 0 | | | logic | RTL |
| Routing and DRC violations after the OpenROAD flow | 0 | 0 | | | flow | sg13g2_stdcell |
| Worst setup and hold slack, slow and fast corners, 5 % derate | >= 0 ns | 98.12, 0.122 | | | flow | sg13g2_stdcell |

Stretch rows, printed and not gating: SNDR of 86 dB (81.69, 81.96 and 80.98 dB, unmet, since quantization alone
allows about 83.4 dB in this loop), calibration within 10 ms (8.23 ms at every corner) and the offset before
calibration (sigma 0.53 mV over 20 samples at tt).

The sndr bench pools signal and noise power over 8 noise seeds; its lowest single seed gave 81.28, 81.64 and
80.73 dB (tt, slow_cold, fast_hot). The cal bench simulates each sample's first integrator once more with the trim
held at the code that the calibration chose, and that simulated residual is the row's figure; the residual that
the bit steps predict by superposition was at most 0.70, 0.67 and 0.94 mV, and the sum of the five measured bit
steps missed the measured code-31 offset by at most 0.081, 0.036 and 0.129 mV.

The trim and resonator benches drive one first integrator that takes its cases in turn (design notes): the
trim bench the known input both ways round at code 16 and the shorted input at codes 0 and 31, the resonator
bench y2 held at +0.3 V and then at -0.3 V, six transfers each. The one-integrator benches (step, trim,
resonator and the offset bench inside cal) run with chgtol=1e-13, which moved their figures by at most 0.05 mV,
0.12 ns and 0.3 %. The whole-modulator benches carry 10 pF of source capacitance at each input pin, and the
agreement bench counts its bits from the first clock period on. With those the tone bench read 91.3 dB where
it read 93.1 dB before (93.3 dB in the CI run of 6a28a9f); its estimator gives 88 to 94 dB on ideal bits over
eight phases. The top bench's
co-simulation now waits 8 cycles after start and 4 after each trial bit. The top and agreement benches carry the
clock buffer's 200 fF at the clock pin (design notes).

The first OTA runs every branch at 1.14 times the bias cell's current for its bandwidth at 70 C, and its replica
CMFB reference runs at four times the length of the devices it copies, about 21 uA in place of 53 uA at tt
(design notes). The top bench reads 485.2 uW at tt, against 477.2 uW before both changes.

Power is judged at tt, as the specification states it; the top bench prints it at the
other corners too. The tone bench runs at tt alone.

The first OTA's own rows and the project's own rows, from the same run (misses in bold, each in `signoff/pending`):

| Row | Limit | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|
| Resonator feedback into the first integrator over its design value Cg/Ci1, with sign | >= 0.7 <= 1.3  | 1.05 | 1.04 | 1.06 | resonator (first integrator's configuration) | extracted |
| Cin1 input plate from a reference to an input near 0.6 V, error left when p1 opens | <= 0.1 % | 0.000487 | 0.00400 | 0.000223 | int1_plate | extracted |
| Fitted tone amplitude over the ideal 0.8 x 10^(-2/20) times the sinc3 gain at the tone | >= 0.98 <= 1.02  | 1.0016 | not run | not run | tone | extracted |
| Bias cell output current into the first OTA's mirror after the supply ramp | >= 4.4 <= 6.1 uA | 5.14 | 4.65 | 5.72 | bias_start | schematic |
| Second OTA differential dc gain, worst over +/-0.25 V on each output | >= 50 dB | 58.7 | 58.5 | 57.1 | ota2_ac | schematic |
| Reference current at cycle 128 after the supply ramp against its settled value | <= 1 % | 0.00020 | 0.00017 | 0.00017 | wake (wake-up configuration) | extracted |
| First integrator output common mode at cycle 128 against its settled value | <= 5 mV | 1.78 | 2.28 | 1.86 | wake (wake-up configuration) | extracted |
| First integrator settled output common mode against vcm | >= -10 <= 10 mV | 9.77 | **-13.41** | **12.68** | wake (wake-up configuration) | extracted |
| Second integrator output common mode at cycle 128 against its settled value | <= 5 mV | 1.55 | 1.04 | 0.77 | wake (wake-up configuration) | extracted |
| First OTA flicker and thermal noise from 20 Hz to 25 kHz at its own input, estimate from .noise | <= 8 uVrms | 6.95 | 6.58 | **10.78** | ota1_noise | schematic |
| First OTA wideband thermal noise sampled at the end of p2, in band at the modulator input, estimate from .noise | <= 1.5e-10 V^2 | 0.957e-10 | 0.775e-10 | 1.183e-10 | ota1_noise | schematic |
| First OTA class AB stage (xm5, xm7, xm9, xm10, CMFB device, xm6), drain voltage above vdsat, worst device and code, at the centre and at the ends of the -2 dBFS swing | >= 80 mV | **-108.8** | **-105.0** | **-124.7** | ota1_headroom | schematic |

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
(design notes), so the sndr bench converts the tone with 8 noise seeds and pools signal and noise power over them;
the pooled figure is the row's, and the lowest seed's is printed beside it.

The model's SNDR against the tone's level (level bench, one noise seed, `make datasheet-plots` on commit aec8206,
with the first OTA before its bias was raised for 70 C; not run again) peaks at 81.33 dB at -2 dBFS at tt and 81.00 dB at -1 dBFS at fast_hot; the dynamic range,
from a unit-slope fit between -80 and -40 dBFS, is 83.96 and 83.02 dB. With the top bench's 485.2 uW at tt (CI run
of 6a28a9f) the Schreier figure of merit, peak SNDR + 10 log10(25 kHz / P), is 158.5 dB (tt) and 158.1 dB
(fast_hot's peak with the tt power).

![SNDR against input level](doc/sndr_level.png)

### Noise budget

In-band power at the modulator input at -2 dBFS (0.1136 V^2 of signal), from the CI run of commit 6a28a9f. kT/C is
4kT (Cin1 + Cdac1)/Cin1^2/OSR with the extracted capacitors at the corner's temperature, the first OTA's terms come
from the ota1_noise bench (estimates from .noise on the schematic), and the last line is what the model's pooled
SNDR leaves for quantization with finite gain, settling and distortion.

| Term (V^2 at the input, in band) | tt | slow_cold | fast_hot |
|---|---|---|---|
| kT/C of Cin1 and Cdac1 | 0.86e-10 | 0.71e-10 | 1.09e-10 |
| First OTA, flicker and white in band (1.25 x its own input) | 0.76e-10 | 0.68e-10 | 1.82e-10 |
| First OTA, sampled wideband term | 0.96e-10 | 0.77e-10 | 1.18e-10 |
| Quantization, settling, distortion (from the model's SNDR) | 5.12e-10 | 5.06e-10 | 4.96e-10 |
| Total, model's pooled SNDR | 7.70e-10 (81.69 dB) | 7.23e-10 (81.96 dB) | 9.06e-10 (80.98 dB) |

The sampled term is referred to the input with (Cin1 + Cdac1 + Cg)/Cin1, the capacitors that are reset in every p1
and carry the sampled error into Ci1; Cp stays in the feedback factor that sets the noise bandwidth (design
review, third round, finding 23). With that gain the sampled row is met at every corner. The in-band row stays
unmet at fast_hot (10.78 uVrms against 8; 9.63 before the first OTA's bias was raised for 70 C, whose higher
current and shorter class AB mirror raised the white part) after four recorded sizing attempts (reviews/ota1_noise
and the design notes; the best, 9.39 uVrms with a 1 um pair, was not kept), and it stands in `signoff/pending`;
the model's SNDR meets the 80 dB row at every corner with it. The three dc bins that the SNDR leaves out hold the flicker below
57 Hz, about 15 % of its in-band power.

### Mismatch

The cal bench runs, for each of 20 fixed-seed mismatch samples at each corner, the offset bench
(benches/int1_offset.sp), which steps one first integrator, with its own bias cell, through trim codes 16, 17, 18,
20, 24, 0 and 31 with the input shorted and refers the summing node at the end of each transfer to the modulator
input, then calibrates the model with those figures, and finally runs the same deck once more with the trim held
at the code that the calibration chose, whose offset is the residual that the row judges. The comparator_offset bench ramps the comparator's input
from -25 to +25 mV over 100 strobes, 20 samples at tt.

| Figure (20 samples) | tt | slow_cold | fast_hot | Row |
|---|---|---|---|---|
| Offset before calibration, mean and sigma | 0.58, 0.53 mV | 0.53, 0.52 mV | 0.65, 0.55 mV | offset_before_cal (tt), printed |
| Offset after calibration, simulated at the chosen code, mean and worst | 0.36, 0.70 mV | 0.34, 0.67 mV | 0.39, 0.81 mV | offset_after_cal, <= 1.5 mV |
| Offset after calibration by superposition of the bit steps, worst | 0.70 mV | 0.67 mV | 0.94 mV | printed |
| Sum of the five bit steps against the code-31 offset, worst miss | 0.081 mV | 0.036 mV | 0.129 mV | printed |
| Trim range left beyond the offset at the nearer end, worst | 14.6 LSB | 14.5 LSB | 14.7 LSB | trim_cover, >= 2 |
| Smallest trim bit step, worst | 1.20 mV | 1.09 mV | 1.37 mV | trim_monotonic, > 0 |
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
5'b10000 and takes an FFT over one whole period of 1,024 filtered samples. The transient is noiseless, so its SNDR
shows quantization, settling and distortion only; the noise budget above adds the rest.

| Circuits | References | SNDR | Second harmonic | Third harmonic |
|---|---|---|---|---|
| commit 30de688, clock from 50 ohm, no source capacitance at the input pins | 10 ohm and 1 nF | 90.7 dB | -91.36 dBc | -93.66 dBc |
| commit 30de688, as above | 20 ohm and 1 nF, the datasheet's largest source resistance | 89.9 dB | -91.01 dBc | -98.91 dBc |
| commit 6f8406c (the replica CMFB reference, the rebuilt second OTA), clock from 500 ohm, 10 pF at each input pin | 10 ohm and 1 nF | stopped | | |
| commit 6f8406c, as above | 20 ohm and 1 nF | 95.4 dB | -96.0 dBc | -117.4 dBc |
| commit d8de5a4, as above with 200 fF at the clock pin | 10 ohm and 1 nF | ended by hand, not finished | | |

The runs of commit 30de688 ran side by side with other runs from 09:03 to about 11:00. Those of commit 6f8406c ran
on a clean clone side by side with other runs from 18:34: the 20 ohm record ran through by 21:07, and the 10 ohm
record stopped at 156.1 us, 768 cycles in, at a rising clock edge with a timestep too small (trouble at vinp). The
agreement deck had stopped the same way at +0.9 of full scale before its clock pin carried the clock buffer's 200 fF,
so the record decks got that capacitance too and the 10 ohm record was run again (commit d8de5a4, from 20:37,
beside the CI runs). That run had neither stopped nor finished after about 100 minutes of its one core, and it was
ended by hand at 22:40 to free the machine, so the 10 ohm record on the current circuits is not recorded yet.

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

`make crossings-grid` ran the first integrator's three benches (ota1_ac, ota1_loop, int1_step) at every crossing
of 1.08 and 1.32 V with 0 and 70 C for tt, ss and ff transistors, each with slow, typical and fast passives, on
the circuits of commit 6a28a9f (doc/crossings.rst has every figure). The bandwidth is lowest at 70 C on the low
supply with slow passives and the margin at 0 C on the low supply with fast passives. The worst cases are rows of
the crossings configuration (signoff/crossings.toml), which CI runs.

| Crossing (1.08 V) | Row | Limit | Figure | Bench |
|---|---|---|---|---|
| tt, 70 C, typical passives | UGBW | >= 30 MHz | 30.8 | ota1_ac |
| tt, 70 C, typical and wcs passives | settling | <= 80 ns | 74.0, 78.4 | int1_step |
| ss, tt and ff, 70 C, wcs passives | UGBW | >= 30 MHz | **26.6, 28.1, 29.6** | ota1_ac |
| ss, 70 C, wcs passives | settling | <= 80 ns | **92.2** | int1_step |
| ss and tt, 0 C, bcs passives | margin | >= 45 deg | **42.6, 44.7** | ota1_loop |

The misses are in bold and stand in `signoff/pending`; the first integrator fails the bandwidth and settling
rows with slow transistors at 70 C on the low supply. The UGBW at ff, 1.32 V, 70 C with slow passives (31.0 MHz)
and the second OTA's swing gain at ff, 1.08 V, 70 C (54.7 dB) are met there. Every figure is from the extracted
first integrator and from the grid run (09:32 to 09:58 on 2026-12-25).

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
| `make crossings-grid` | the first integrator's ac, loop and step benches over 1.08 and 1.32 V, 0 and 70 C, for tt, ss and ff with slow, typical and fast passives (doc/crossings.rst) |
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

The CI run of commit 6a28a9f (`.ci/run` on a clean clone with an empty HOME, on this machine's eight cores, with
nothing else running) took 2,934 s (48.9 minutes), over the 45-minute limit. From the run folders' times, counted
from the start of the wall time that `.ci/run` prints:

| Runs | Start | End |
|---|---|---|
| first integrator's configuration, both faults | 0 min | 7.2 min |
| crossings configuration (five int1_step runs) | 0.3 min | 7.7 min |
| wake-up configuration, three corners | 0.2 min | 18.9 to 19.9 min |
| top bench, three corners | 4.5 to 4.7 min | 42.3 to 42.8 min |
| tone bench, tt | 5.1 min | 45.2 min |
| 60 cal runs | 5.9 min | 27.6 min |
| agree bench, three corners | 27.3 to 27.7 min | 45.6 to 46.3 min |
| modulator's two faults | 46.3 min | 48.9 min |

The top and tone benches take about 38 and 40 minutes beside the others, and the agreement bench waits until
about 27 minutes for a place and then sets the end with the faults after it. Bringing CI under 45 minutes
(starting the agreement bench with the others, or moving work out of the whole-modulator benches) is open.

## Open items

`signoff/pending`, which `.ci/run` prints, lists every row that is not met, each with its figure and reason: the
first OTA's in-band noise at fast_hot (after four recorded attempts), the class AB stage's headroom at the ends of
the swing, y1's settled common mode at slow_cold and fast_hot, the first OTA's UGBW at 70 C on the low supply with
slow passives, the first integrator's settling with slow transistors there (three recorded attempts each, in
reviews/ota1_hot) and its margin at 0 C on the low supply with fast passives, and the second integrator's locked limits, which wait for its layout (`int2_drawn`). The stretch SNDR of 86 dB is
unmet and gates nothing. The contact-microphone range and the sinc decimator are planned (architecture) and not
built yet.
