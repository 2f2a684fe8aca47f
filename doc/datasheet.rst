Audio delta-sigma modulator, IHP SG13G2
=======================================

The modulator converts a differential audio input of +/-0.6 V full scale into a one-bit stream at 5 MHz. It is a
fully differential, second-order, switched-capacitor loop with an oversampling ratio of 100, so its band is 25 kHz,
and it runs from a 1.2 V supply (1.08 to 1.32 V, 0 to 70 C). At every wake-up a calibration shorts the inputs,
counts ones over 8192-cycle windows and sets a five-bit current trim in the first OTA, so the input offset is
cancelled each time the chip wakes.

On the real-number model, whose parameters come from transistor-level block benches at each corner, it reaches
81.7 dB SNDR at tt and 81.0 dB at the worst corner (fast_hot) for a 2.44 kHz tone at -2 dBFS, pooled over eight
noise seeds. It draws 485.2 uW at tt from the supply and the references while converting, and the calibration
leaves at most 0.81 mV of offset at the input over 60 mismatch samples, in 8.23 ms. The first integrator misses
its bandwidth and settling rows with slow transistors at 70 C on the low supply (Open items).

Every figure below names its source: the model, the schematic, or the extracted layout of the first integrator
(ota1 and sc1, capacitance only). Unless a row says otherwise, the figures come from the CI run of commit
6a28a9f (2026-12-25, ``.ci/run`` on a clean clone), at tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C, resistors and
capacitors wcs) and fast_hot (ff, 1.32 V, 70 C, bcs). Noise figures of the clocked circuit are estimates from
``.noise``, because ngspice has no periodic noise analysis and its devices are silent in a transient. The
pictures are made by scripts/plot_datasheet.py from runs of the same benches, and each names its bench and
netlist in its footnote. The first OTA's gain and phase, the first integrator's step and the model's spectrum
come from runs at tt on commit 6a28a9f (signoff sim into build/datasheet and ``plot_datasheet.py --only``), and
their figures equal those of the CI run. The calibration pictures, the SNDR against level and the SNDR against
reference resistance come from ``make datasheet-plots`` on commit aec8206 (cal runs again on c6ea633), with the
first OTA as it was before its bias was raised for 70 C, and were not run again.

Block diagram
-------------

::

              short, trim[4:0]                                offset_cal (logic, clocked on p2)
                  |                                             ^ bit          | short, trim, done
   vinp ---+   +--v----------------+     +------------------+   |              |
           +-->| sc1 + ota1        |y1-->| sc2 + ota2       |y2-+--> comparator --> q, qb
   vinn ---+   | Cin1 2.4 pF       |     | Cs2 0.25 pF      |      (StrongARM, SR latch)
               | Cdac1 0.6 pF      |<-y2-| Ci2 0.5 pF       |            |
               | Ci1 12 pF, Cg 8 fF|     | Cdac2 0.125 pF   |            |
               +--^----------------+     +--^---------------+            |
                  |                         |                            |
                  +-------------- dac (reference switches) <-------------+
   clk --> clockgen (p1, p1d, p2, p2d)        bias (5 uA, vcm = 0.6 V from vrefp and vrefn)

The loop, with x and v normalised to 0.6 V differential, is

::

   y1[n+1] = y1[n] + 0.20 x[n] - 0.25 v[n] - g y2[n]      g = Cg / Ci1 = 6.9e-4
   y2[n+1] = y2[n] + 0.50 y1[n] - 0.25 v[n]
   v[n]    = sign(y2[n])

Cin1 samples the input in p1 and takes the reference that the bit selects in p2, so it serves as the input and
most of the DAC capacitor. Cdac1 adds the rest of the DAC gain, and the small resonator capacitor Cg moves the
noise transfer function's zeros into the band.

Ports and timing
----------------

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - vinp, vinn
     - in
     - differential input, +/-0.6 V full scale about 0.6 V
   * - vrefp, vrefn
     - in
     - 0.9 V and 0.3 V references, each with at most 20 ohm of source resistance and 1 nF of decoupling
   * - clk
     - in
     - 5 MHz, 50 % duty
   * - trim0 to trim4, short
     - in
     - trim code and input short from the calibration logic
   * - q, qb
     - out
     - bitstream, changes after the fall of p2
   * - p2
     - out
     - the transfer phase, which clocks the calibration logic

The clock generator makes two non-overlapping phases of at least 90 ns each (95.6 ns measured at the
narrowest corner, schematic) with delayed copies for bottom-plate sampling. The input is sampled at the end of
p1, the charge moves in p2, and the comparator decides at the fall of p2, so q is stable for the whole next
cycle.

The calibration logic (``rtl/offset_cal.sv``) runs on the modulator clock, taken from p2.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - p2 of the modulator, 5 MHz
   * - rst_n
     - in
     - asynchronous reset, active low
   * - start
     - in
     - a rising edge starts a calibration
   * - comp_bit
     - in
     - the comparator's bit, sampled on the rise of p2
   * - short
     - out
     - high from start to done: both Cin1 sample vcm instead of the input
   * - trim[4:0]
     - out
     - trim code, 5'b10000 after reset and during the wait
   * - done
     - out
     - high once the code is set; the code is then held until the next start

After start the logic waits 128 cycles with the input shorted, then sets the five bits from the MSB. For each bit
it applies the trial code, waits 16 cycles (none before the first), counts ones over 8192 cycles and keeps the bit
when the count lies below 4096 plus 4, half a trim LSB in counts. A count exactly at the threshold clears the bit.
The whole sequence takes 128 + 5 x 8192 + 4 x 16 + 1 = 41,153 cycles, 8.23 ms at 5 MHz.

.. image:: calibration_sequence.png

Characteristics
---------------

Rows of the specification, each judged at every corner unless the row names one.

.. list-table::
   :header-rows: 1
   :widths: 36 12 10 10 10 22

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Source (bench)
   * - First OTA dc gain
     - >= 60 dB
     - 73.0
     - 73.1
     - 66.9
     - extracted (ota1_ac)
   * - First OTA unity-gain bandwidth with the integrator load
     - >= 30 MHz
     - 39.5
     - 36.5
     - 36.6
     - extracted (ota1_ac)
   * - First integrator differential loop phase margin, both phases, codes 0, 16, 31
     - >= 45 deg
     - 52.4
     - 50.9
     - 53.0
     - extracted (ota1_loop)
   * - First OTA output common-mode loop phase margin
     - >= 45 deg
     - 101.3
     - 102.3
     - 101.5
     - extracted (ota1_loop)
   * - First integrator settling to 0.1 % of its settled value after a 0.27 V step at y1 (full-scale input against the DAC), transfer phase lengthened to 196 ns
     - <= 80 ns
     - 55.4
     - 75.2
     - 51.2
     - extracted (int1_step)
   * - Trim span each side, referred to the modulator input
     - >= 15 mV
     - 19.7
     - 17.7
     - 23.0
     - extracted first integrator (trim); the specification asks for the schematic, and the trim sits in the drawn OTA
   * - Second integrator differential loop phase margin
     - >= 45 deg
     - 62.7
     - 64.1
     - 61.5
     - schematic (ota2_loop)
   * - Second OTA common-mode loop phase margin
     - >= 45 deg
     - 86.1
     - 86.5
     - 86.0
     - schematic (ota2_loop)
   * - Narrowest clock phase, high at half supply
     - >= 90 ns
     - 97.0
     - 95.6
     - 97.7
     - schematic (clock)
   * - Narrowest gap between opposite phases
     - >= 0 ns
     - 0.31
     - 0.50
     - 0.22
     - schematic (clock)
   * - Reference current 10 us after a 10 us supply ramp
     - >= 2.5 uA
     - 5.14
     - 4.65
     - 5.72
     - schematic (bias_start)
   * - Ones-density error at -6 dBFS dc over 256 cycles, after calibration with 32-cycle windows
     - <= 0.03
     - 0.0125
     - 0.00469
     - 0.00859
     - extracted first integrator, other cells schematic, logic in co-simulation (top)
   * - Tone SNDR on transistors, -2 dBFS at 4.88 kHz, 512 cycles, sinc3 and sine fit
     - >= 75 dB
     - 93.3
     - not run
     - not run
     - extracted first integrator (tone), tt only
   * - Power from the supply and the references, converting
     - <= 500 uW
     - 485.2
     - (362.4)
     - (641.2)
     - extracted first integrator (top), judged at tt
   * - Input offset after calibration, 20 mismatch samples, worst, simulated at the chosen code
     - <= 1.5 mV
     - 0.70
     - 0.67
     - 0.81
     - model's calibration; offsets and trim steps from each sample's extracted first integrator, the residual simulated on it at the chosen code (cal)
   * - SNDR, 2.44140625 kHz at -2 dBFS, 25 kHz band, 20 ohm references
     - >= 80 dB
     - 81.69
     - 81.96
     - 80.98
     - model (sndr), 262,144 cycles, signal and noise pooled over 8 noise seeds
   * - Ones density, model against transistors, -6 dBFS dc over 256 cycles, trim at 5'b10000
     - <= 0.02
     - 0
     - 0
     - 0
     - model and extracted first integrator (agree)
   * - Self-checking calibration bench failures (41 cases)
     - 0
     - 0
     - --
     - --
     - RTL in Icarus (logic)
   * - Outputs unknown after reset (3,807 checks)
     - 0
     - 0
     - --
     - --
     - RTL in Icarus (logic)
   * - Routing and DRC violations after the OpenROAD flow
     - 0
     - 0
     - --
     - --
     - sg13g2_stdcell (flow)
   * - Worst setup slack, slow and fast corners, 5 % derate
     - >= 0 ns
     - 98.12
     - --
     - --
     - sg13g2_stdcell (flow)
   * - Worst hold slack, slow and fast corners, 5 % derate
     - >= 0 ns
     - 0.122
     - --
     - --
     - sg13g2_stdcell (flow)

Stretch rows, printed and not gating:

.. list-table::
   :header-rows: 1
   :widths: 36 12 10 10 10 22

   * - Row
     - Aim
     - tt
     - slow_cold
     - fast_hot
     - Source (bench)
   * - SNDR stretch
     - >= 86 dB
     - 81.69
     - 81.96
     - 80.98
     - model (sndr); unmet
   * - Calibration time
     - <= 10 ms
     - 8.23
     - 8.23
     - 8.23
     - model (cal)
   * - Input offset before calibration, sigma of 20 samples (mean)
     - reported
     - 0.53 mV (0.58)
     - --
     - --
     - extracted first integrator (cal)

The stretch SNDR of 86 dB lies above what the loop's quantization allows: a difference-equation run of this loop
gave 83.3 to 83.5 dB with ideal integrators and no noise, so the row stays unmet by design.

Model
-----

``rtl/modulator_model.sv`` is a real-number SystemVerilog model of the loop, one update a clock cycle. Each
transfer settles through slewing and one pole with the first OTA's measured slew rate and unity-gain bandwidth,
leaks with both OTAs' finite gain (the first OTA's gain falls from its centre value to the one measured at
+/-0.25 V a side), and the trim moves the input-referred offset by its five measured bit steps, with sign. Noise
is added at the input from seeded draws: kT/C of Cin1 and Cdac1, the first OTA's in-band flicker (shaped as 1/f
from ten one-pole processes) and white parts, and its sampled wideband term, all estimates from ``.noise``. Each
reference reaches the DAC through its source resistance and decoupling, so the charge that Cin1 draws, which
depends on the input, makes the reference droop.

The model's command benches (sndr, cal, agree) run the block benches at their own corner first and pass the
figures to the model. From the CI run:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter (source)
     - tt
     - slow_cold
     - fast_hot
   * - Cin1, Cdac1, Ci1 (pF), from the extracted sc1 and an ac run of each unit size
     - 2.413, 0.603, 12.06
     - 2.653, 0.663, 13.26
     - 2.173, 0.543, 10.87
   * - Summing-node parasitic Cp1 (pF), ota1_noise
     - 1.189
     - 1.158
     - 1.233
   * - First OTA gain at the centre and at +/-0.25 V a side (dB), ota1_ac
     - 73.1, 62.7
     - 73.3, 60.5
     - 67.1, 57.2
   * - First OTA unity-gain frequency (MHz), ota1_ac
     - 40.1
     - 37.1
     - 37.2
   * - First OTA slew rate, differential (V/us), ota1_slew
     - 23.4
     - 18.3
     - 25.8
   * - Second OTA gain, worst over its swing (dB), ota2_ac
     - 58.7
     - 58.5
     - 57.1
   * - Offset at the input, trim at 16 (mV), ota1_ac x noise gain
     - 0.62
     - 0.56
     - 0.72
   * - First OTA flicker in band at the input (V^2), ota1_noise
     - 6.9e-11
     - 6.4e-11
     - 9.4e-11
   * - First OTA white noise in band at the input (V^2), ota1_noise
     - 7.1e-12
     - 4.4e-12
     - 8.8e-11
   * - First OTA sampled wideband term (V^2), ota1_noise
     - 0.96e-10
     - 0.77e-10
     - 1.18e-10

The agreement row compares the model with the transistors on the same input: -6 dBFS dc for 256 cycles from
the first clock period on, with the trim at 5'b10000. The model runs without its noise there, since the transient is
noiseless.

Noise budget
------------

In-band power at the modulator input for the -2 dBFS tone (0.1136 V^2 of signal). The first OTA's terms are
estimates from ``.noise`` on the schematic OTA (ota1_noise), kT/C is computed from the capacitors of the
extracted sc1, and quantization with finite gain, settling and distortion are what the model's SNDR leaves
after the other terms.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Term (V^2 at the input, in band)
     - tt
     - slow_cold
     - fast_hot
   * - kT/C of Cin1 and Cdac1
     - 0.86e-10
     - 0.71e-10
     - 1.09e-10
   * - First OTA, flicker and white in band
     - 0.76e-10
     - 0.68e-10
     - 1.82e-10
   * - First OTA, sampled wideband
     - 0.96e-10
     - 0.77e-10
     - 1.18e-10
   * - Quantization with finite gain, settling, distortion (what the model's SNDR leaves)
     - 5.12e-10
     - 5.06e-10
     - 4.96e-10
   * - Total, from the model's SNDR pooled over 8 seeds
     - 7.70e-10 (81.69 dB)
     - 7.23e-10 (81.96 dB)
     - 9.06e-10 (80.98 dB)

kT/C is 4kT (Cin1 + Cdac1)/Cin1^2/OSR at the corner's temperature. The sampled term is referred to the input with
(Cin1 + Cdac1 + Cg)/Cin1, the capacitors that are reset in every p1 and carry the sampled error into Ci1, while Cp
stays in the feedback factor that sets the noise bandwidth; with it the sampled term meets its own row
(1.5e-10 V^2) at every corner. The in-band term misses its own row (8 uVrms) at fast_hot with 10.78 uVrms after
four recorded sizing attempts (9.63 uVrms before the first OTA's bias was raised for 70 C, whose white part rose
with it). The model's SNDR meets the 80 dB row at every corner, with 0.98 dB to spare at fast_hot pooled over
eight seeds, whose single records spread from 80.73 to 81.14 dB there. The flicker part below
57 Hz falls in the spectrum's three dc bins, which the SNDR leaves out, so about 15 % of the flicker power is not
counted.

SNDR against input level
------------------------

The model's SNDR and SNR against the level of the 2.44 kHz tone, from -100 to 0 dBFS, with 20 ohm references and
one noise seed (level bench of scripts/model_bench.py, ``make datasheet-plots`` on commit aec8206, with the first
OTA before its bias was raised for 70 C), at tt and at fast_hot, the corner with the least margin:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Figure (model)
     - tt
     - fast_hot
   * - Peak SNDR and its level
     - 81.33 dB at -2 dBFS
     - 81.00 dB at -1 dBFS
   * - SNDR at 0 dBFS (SNR)
     - 79.34 dB (82.81 dB)
     - 78.97 dB (81.84 dB)
   * - Dynamic range: the level at which a unit-slope fit of SNDR from -80 to -40 dBFS reaches 0 dB, below full scale
     - 83.96 dB
     - 83.02 dB
   * - Schreier figure of merit, peak SNDR + 10 log10(25 kHz / P), P = 485.2 uW at tt from the top bench (CI run of 6a28a9f)
     - 158.5 dB
     - 158.1 dB

.. image:: sndr_level.png

The SNDR falls above -2 dBFS as the quantizer overloads, so the specification's -2 dBFS is the peak's level at tt.
The figure of merit takes the power at tt for both columns, since the power row is judged there.

Reference source resistance
---------------------------

Cin1 takes a reference charge of Cin1 x (0.3 V - x/2) each cycle, which depends on the input, so a reference with
source resistance droops with the signal and adds a third harmonic. The references must therefore come from at
most 20 ohm with 1 nF of decoupling at each pin; the sndr row is judged with 20 ohm in the model. The model's
SNDR against the resistance at tt (make datasheet-plots on commit aec8206, with the first OTA before its bias was
raised for 70 C, one noise seed):

.. list-table::
   :header-rows: 1

   * - Source resistance (ohm)
     - 0
     - 10
     - 20
     - 50
     - 100
     - 200
     - 500
     - 1000
   * - SNDR (dB)
     - 81.49
     - 81.48
     - 81.33
     - 81.28
     - 80.25
     - 73.87
     - 63.80
     - 57.00

Up to 50 ohm the droop mostly recovers within p2, and the SNDR moves by less than the loop's own spread from one
record to the next (up to about 0.6 dB). From 100 ohm the droop no longer recovers within p2, and the SNDR falls
below the row at about 105 ohm, so the 20 ohm limit keeps a factor of about five.

.. image:: reference_resistance.png

Calibration over mismatch
-------------------------

The cal bench runs, for each of 20 fixed-seed mismatch samples at each corner, the first integrator's offset
bench (the sample's offset at the modulator input with the trim at 16 and its five bit steps, extracted ota1 and
sc1), then the whole wake-up calibration on the model with the product's window of 8192 cycles.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - 20 samples each
     - tt
     - slow_cold
     - fast_hot
   * - Offset before, mean and sigma (mV)
     - 0.58, 0.53
     - 0.53, 0.52
     - 0.65, 0.55
   * - Offset after, simulated at the chosen code, mean and worst (mV)
     - 0.36, 0.70
     - 0.34, 0.67
     - 0.39, 0.81
   * - End codes
     - 15, 16
     - 15, 16
     - 15, 16
   * - Trim left beyond the offset at the nearer end, worst (LSB)
     - 14.6
     - 14.5
     - 14.7
   * - Smallest bit step, worst (mV)
     - 1.20
     - 1.09
     - 1.37

The residual is simulated: after the model's calibration the cal bench runs the sample's first integrator once
more with the trim held at the chosen code. The residual predicted by superposition of the bit steps was at most
0.70, 0.67 and 0.94 mV, and the sum of the five measured bit steps missed the measured code-31 offset by at most
0.081, 0.036 and 0.129 mV (tt, slow_cold, fast_hot).

The trim LSB is 1.10 to 1.42 mV at the input over the samples and corners, so the residual stays within about
half an LSB plus the threshold's shift of 0.73 mV (4 counts) and the count noise. The mismatch offsets are small
against the span, so every sample ends at code 15 or 16; the logic bench covers offsets across and beyond the
whole span.

.. image:: calibration_residual.png

First OTA and first integrator
------------------------------

The first OTA's open-loop gain and phase at code 16 with the integrator load (73.1 dB, 40.1 MHz), the first
integrator's last transfer at code 16 with its 0.1 % band (273 mV, settled in 54.0 ns; the row's figure is the
worst code, 55.4 ns) and the model's spectrum of one noise seed (81.28 dB), all at tt on commit 6a28a9f:

.. image:: ota1_gain_phase.png

.. image:: int1_step.png

.. image:: model_spectrum.png

Layout
------

The first integrator is drawn by ``layout/int1.py`` with the kit's PCells: the input pair as a common-centroid
ABBA row between dummies, the cross-coupled loads as one matched row, and Cin1, Cdac1 and Ci1 of both sides as one
common-centroid array of 0.6 pF units inside a dummy ring. DRC is clean and LVS matches in the first integrator's
configuration (signoff/int1.toml) of the same CI run. A unit test computes the centroid of each matched group
(pair halves, load halves, Cin1 and Ci1 of each side) from the placement that the drawing script writes, and
fails on any offset. Sizes are from the GDS, wiring is the sum of the capacitors in Magic's extraction.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Wiring capacitance (extracted)
   * - ota1
     - 286.4 x 165.8 um
     - 2,454 fF
   * - sc1
     - 306.4 x 302.6 um
     - 1,802 fF

.. image:: int1_ota1_layout.png

.. image:: int1_sc1_layout.png

The calibration logic goes through OpenROAD-flow-scripts on sg13g2_stdcell (``scripts/flow.sh``): 367
cells after synthesis, 6,035 um^2 placed at 45 % utilization (the flow's reports in the same CI run) on a 155 um
square, routed with 0 violations, worst setup slack 98.12 ns and worst
hold slack 0.122 ns over the slow and fast Liberty corners with a 5 % derate, and the reset synchroniser's
recovery and removal slack 197.81 ns and 0.183 ns. The KLayout deck's density
and coverage rules are left out of the violation count, because a block of this size cannot meet a die-level fill
density on its own.

Open items
----------

The first integrator fails two rows of the specification with slow transistors at 70 C on the low supply, which
the specification's ranges allow: at ss, 1.08 V, 70 C with slow passives its UGBW is 26.6 MHz against 30 MHz and
it settles in 92.2 ns against 80 ns. With slow passives at 1.08 V and 70 C the UGBW also misses with typical
(28.1 MHz) and fast transistors (29.6 MHz), and at 1.08 V and 0 C with fast passives the first integrator's
margin is 42.6 (ss) and 44.7 degrees (tt) against 45 (extracted first integrator, ``make crossings-grid`` on
the circuits of commit 6a28a9f and the crossings configuration in its CI run; every crossing in
doc/crossings.rst). Three design attempts on the rows at 70 C are recorded, and every one of these rows stands
open.

The first OTA's in-band noise misses its own row at fast_hot (10.78 against 8 uVrms, 9.63 before the OTA's bias
was raised for the rows above) after four recorded sizing attempts, and its class AB stage has less than the own
row's 80 mV above vdsat at the ends of the -2 dBFS swing (-105 to -125 mV, schematic). The first integrator's
settled output common mode lies -13.4 mV (slow_cold) and +12.7 mV (fast_hot) from vcm against the own row's 10 mV
(+9.8 mV at tt, met). Each stands in the project's list of open items with its reason. The sinc decimator and
the contact-microphone input range are planned and not built yet.
