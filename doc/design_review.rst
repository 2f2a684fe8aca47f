Design review
=============

The plan was reviewed before any circuit was designed, and a second reading of the plan against the specification
followed. Each row gives the failing case that was shown, how much it matters, what was changed, and the bench or
test of this project that covers it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The first OTA's noise was counted at the modulator input, but it reaches the input through a noise gain of
       about 2.35 and its wideband part folds into the band. With Cin1 = 1.6 pF the SNDR estimate fell below 80 dB.
     - Blocks the SNDR row
     - Capacitors raised 1.5 times (Cin1 2.4 pF, Cdac1 3.0 pF, Ci1 12 pF), Cc of at least 3 pF, in-band OTA
       noise of at most 2.3 uVrms, sampled term taken from .noise.
     - ota1_noise bench (both terms, estimates from .noise); the sndr row on the model, whose noise comes from
       that bench
   * - 2
     - A trim span of +/-20 mV at the OTA's own input is an LSB of 2.9 mV at the modulator input, so the residual
       after calibration reached about 2 mV.
     - Blocks the calibrated-offset row
     - Span and LSB defined at the modulator input (+/-20 mV, LSB about 1.3 mV), measured through the first
       integrator.
     - trim bench (span_mv); the offset_after_cal row on the model (cal bench, 20 mismatch samples at each
       corner)
   * - 3
     - A 32-cycle window resolves about 47 mV, so the co-simulated search ends on an arbitrary code and a model
       comparison after calibration inherits its offset.
     - Blocks the agreement row
     - Co-simulation proves the sequence only; the agreement bench holds the trim at 5'b10000; the function row
       allows for the end code.
     - top bench (sequence in its log, density_error); the agree bench, trim held at 5'b10000 on the model and
       the transistors
   * - 4
     - With no clock in the co-simulation's inputs, a logic clock on the rise of p1 samples the bit as the latch
       changes it.
     - Blocks the function row
     - Inputs {clk, rst_n, start, bit}, logic clocked on the rise of p2, when the bit has been stable for about
       90 ns.
     - top bench (rtl/offset_cal_cosim.sv, clk taken from p2)
   * - 5
     - With the second OTA at 40 dB the resonator's zeros are damped and SQNR drops 0.84 dB.
     - Degrades the SNDR margin below zero
     - Second OTA gain of at least 50 dB at the worst corner, both gains in the model.
     - ota2_ac bench (gain at its load and over the swing), which sets the model's second OTA
   * - 6
     - A 1,024-cycle tone record on transistors takes about an hour of one core.
     - Blocks CI
     - Tone bench of 64 start cycles and 512 more, whole-modulator run timed before the long benches, faults aimed
       at block benches.
     - CPU time per cycle and CI wall time in the README
   * - 7
     - At 45 degrees of phase margin the ringing adds about 20 ns to the first integrator's settling.
     - Degrades the settling margin
     - 60 degrees is the design target, 45 degrees stays the row.
     - ota1_loop and int1_step benches
   * - 8
     - One inverter on each logic output inverted short and trim, so the search walked away from zero.
     - Blocks the function and calibrated-offset rows
     - Two inverters on each output (in the modulator's top netlist), so the pins keep the logic's polarity.
     - trim bench (signed shifts at codes 0 and 31)
   * - 9
     - A threshold shift of half a count leaves the residual between zero and one trim LSB, up to 1.46 mV at 70 C.
     - Blocks the calibrated-offset row hot
     - Threshold shifted by half a trim LSB in counts (4 at a window of 8192, scaled with the window).
     - rtl/offset_cal.sv; the logic bench (exact-count ties) and the offset_after_cal row on the model
   * - 10
     - End trim codes split the input pair 1.29 to 0.71, lowering gm by 8 % and one slew current by 29 %.
     - Degrades the UGBW and settling margins
     - The first OTA's ac bench and the first integrator's step bench run at codes 0, 16 and 31 and print the
       worst.
     - ota1_ac and int1_step benches

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A trim wired with crossed currents still shows opposite shifts at codes 0 and 31, so a check of opposite
       signs passes while the calibration drives the offset to the end of the span.
     - Blocks the calibrated-offset row unseen
     - The trim bench refers both shifts to a measured positive input and prints the span as the smaller of the
       code-31 shift and the negated code-0 shift, so a crossed trim prints a negative span and fails its row.
     - trim bench (span_mv); the model takes the five signed bit steps of each sample (cal bench)
   * - 2
     - Start can arrive before the bias has settled, and a first step after 16 cycles then decides the MSB on a
       loop that is still moving.
     - Blocks the calibrated-offset row at wake-up
     - The logic waits WAKE = 128 cycles with the input shorted before the first step.
     - rtl/offset_cal.sv and the top bench, which runs the 128 cycles; settling at every corner by then is not
       shown yet
   * - 3
     - A sine fit over 512 cycles sees 0.21 of a period of the tone, so it absorbs most of a third harmonic.
     - Hides distortion on transistors
     - A full-period record (about 1,390 cycles) as a recorded make target, and the first OTA's gain against
       output voltage in the model.
     - ``make tone-record`` (recorded in the README); the model's first OTA gain falls from its centre value
       to the one that ota1_ac measures at the swing
   * - 4
     - A resonator capacitor with crossed wires costs about 8 dB of SQNR, and neither the density nor the short
       tone fit shows it.
     - Blocks the SNDR row unseen
     - The resonator bench holds y2 at +/-0.3 V and requires y1 to ramp by -g y2 each cycle, within 30 % of
       Cg/Ci1.
     - resonator bench (g_ratio, row resonator_sign)

Review of the first cut
-----------------------

The landed first cut was read as a design and its own benches were run, and its first OTA's noise was split
device by device. The plan was then changed (Cin1 shared with the DAC, bias bounds, stability in both phases, CI
time), and the changed plan was read once more against the specification. The rows keep the review's numbers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The first OTA's noise was 12.7 uVrms in band at its input and 5.3e-10 V^2 sampled at tt, which puts the
       SNDR estimate at 77.3 dB (76.6 dB at fast_hot).
     - Blocks the SNDR row
     - Cin1 doubles as the DAC capacitor (noise gain 2.25 to 1.25) and the first OTA was redesigned for noise.
     - Rows ota1_noise_inband and ota1_noise_sampled at every corner (ota1_noise bench), the budget table in the
       README, and the sndr row on the model
   * - 12
     - The OTA benches used an ideal 5 uA, while the bias cell gave 3.55 uA at slow_cold, where the UGBW was then
       26.7 MHz.
     - Breaks ota1_ugbw at slow_cold
     - Every OTA bench is fed by the bias cell, and the bias is held between 4.4 and 6.1 uA.
     - ota1_ac, ota1_loop, ota1_noise, ota2_ac and ota2_loop instantiate the bias cell; row bias_current
   * - 13
     - The phase margin was measured in p2 only. In p1 the feedback factor is about 0.93 and the margin was 41.7
       deg at fast_hot.
     - Breaks ota1_phase_margin at fast_hot
     - Both loop benches measure both phases at codes 0, 16 and 31 and print the worst.
     - ota1_loop and ota2_loop (rows ota1_phase_margin, ota2_phase_margin and the common-mode rows)
   * - 14
     - The tone bench's sine fit over a fifth of a period absorbed a second harmonic at -48 dBc and does not check
       the amplitude.
     - Hides distortion and gain errors
     - A row on the fitted amplitude, and a recorded full-period record with an FFT and its harmonics.
     - Row tone_amplitude; ``make tone-record`` (recorded in the README)
   * - 15
     - The class AB pull-downs sat 7 mV above vdsat at slow_cold, because their cascode gate came from a weak
       diode.
     - Risks the gain and the output common mode
     - The cascode gate comes from a replica stack.
     - Row ota1_ab_headroom on the ota1_headroom bench (schematic) at every corner
   * - 16
     - The function row passed with the co-simulated search ending at code 00001, so it cannot show that the
       calibration works.
     - Hides a calibration fault on transistors
     - None on transistors within CI's time; the model's calibration row judges the code.
     - The offset_after_cal row on the model (cal bench, product window of 8192, 20 mismatch samples at each
       corner)
   * - 17
     - The next stage's load left the Cs2 top plate floating, so y1 saw about 10 fF instead of 0.25 pF.
     - Minor
     - The second integrator's real sampling network (sc2 with its switches) loads y1 from one shared include.
     - benches/int2_load.sp in int1_step, int1_plate, int1_offset, trim and resonator
   * - 18
     - With the first cut's OTA the shared capacitor alone gives about 79.4 dB at fast_hot, and the budget had left
       out its own distortion term.
     - Breaks the SNDR row at fast_hot
     - Both OTA terms are budgeted at 70 C with the distortion term in the total, and the OTA is sized for them.
     - Noise rows at fast_hot, the README's budget sum, and the sndr row on the model at fast_hot
   * - 19
     - The co-simulated top bench cost 1.5 times the tone bench per cycle, which with 650 cycles is beyond CI's
       45 minutes.
     - Breaks CI's time
     - The co-simulation's cost was measured and cut: XSPICE had forced trtol to 1 (now set back to 7), and over
       37 cycles of the top circuit at tt the co-simulated logic and fixed trim sources then took 110,388 and
       110,423 Newton iterations. The top bench uses short waits (about 500 cycles), the 128-cycle wake-up has its
       own plain bench, and the extracted first integrator is simulated with its fingers merged. The resonator
       bench and its circuit fault run in the first integrator's configuration, beside the long benches. KLU
       for the benches that ran through on it, the trapezoidal rule for the wake-up bench, shorter step, trim and
       resonator records and the own rows ordered longest bench first brought the CI run of commit 5063712 to
       2,638 s; the top and tone benches (about 38 minutes each) set it.
     - CI's wall time printed by ``.ci/run`` and recorded in the README; the design notes give the measurements
   * - 20
     - A bias ratio of 1.5 allows 3.33 uA at slow_cold, about 24.9 MHz of UGBW.
     - Risks ota1_ugbw at slow_cold
     - Bounds instead of a ratio: at least 4.4 uA at slow_cold and at most 6.1 uA at fast_hot.
     - Row bias_current on the bias_start bench; ota1_ac
   * - 21
     - With the shared capacitor a reference with source resistance R droops with x^2 and adds a third harmonic of
       about R x 1.5e-6 at -2 dBFS.
     - Risks the SNDR row on the chip
     - At most 20 ohm of reference source resistance, to go in the datasheet and the model.
     - ``make tone-record`` feeds the references through 20 ohm with 1 nF at the pins (recorded in the README);
       the sndr row runs the model with 20 ohm, and the datasheet gives the limit with the model's SNDR against
       resistance
   * - 22
     - Each p1 the Cin1 plate now moves from a reference to an input near 0.6 V, where both halves of the input
       switch are weakest at slow_cold.
     - Risks linearity at slow_cold
     - The input switches were doubled, and a bench measures what is left when p1 opens.
     - Row int1_plate_settling (int1_plate bench)

Third review
------------

The signed-off design was read once more as it had landed (findings 23 to 35 of the design review's third round),
and its repairs were made under this project's review-repair issue. Where a repair did not meet its row, the row
stands in signoff/pending with its figure and reason.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The sampled OTA noise was referred to the input with (Cin1 + Cdac1 + Cg + Cp)/Cin1, about 1.9 times too
       much; only the capacitors reset in every p1 carry the sampled error into Ci1.
     - The sampled row looked out of reach and three attempts sized for the wrong figure
     - ota1_noise refers the sampled term with (Cin1 + Cdac1 + Cg)/Cin1 and keeps Cp in the feedback factor
       that sets the noise bandwidth; a fourth sizing attempt on the in-band row, a longer pair for flicker,
       is recorded beside the other three (reviews/ota1_noise).
     - Rows ota1_noise_sampled (met at the three corners) and ota1_noise_inband (in signoff/pending with its
       best figure) of the first OTA's schematic configuration; the sndr row on the model
   * - 24
     - The SNDR row rested on one noise seed, whose spread is about 0.26 dB at fast_hot.
     - A harmless edit could flip the row
     - The sndr bench pools signal and noise power over 8 seeds and prints the pooled SNDR (the row's figure)
       and the lowest seed's.
     - Row sndr at every corner (sndr bench, model)
   * - 25
     - The SNDR unit test could not see an error below about 0.9 dB, and the band-edge and tone-bin arithmetic
       had no test.
     - A band edge 10 % off would pass
     - The expected value comes from the same noise vector within 0.02 dB, and the band bin, the tone's bins,
       the harmonics and the pooling have their own tests.
     - tests/test_model_bench.py
   * - 26
     - The OTA benches held the output common mode with a loop gain of 4 where the circuit's SC CMFB has 1, so
       gain, distortion and headroom were read about 21 mV from where the circuit works.
     - Risks the headroom row and the gain at swing
     - The benches' common-mode loops have the circuit's gain; a replica CMFB reference in the first OTA; an
       own row on y1's settled common mode within 10 mV of vcm at every corner; ota1_headroom reads the class
       AB stage at the two ends of the -2 dBFS swing. The y1 common-mode row and the headroom row at the swing
       ends are not met and stand in signoff/pending (rebuilding the output stage and a reference that follows
       the clocked common mode were not tried).
     - Row ota1_ab_headroom (ota1_headroom bench, schematic); row y1_cm_offset (wake bench, wake-up
       configuration, extracted first integrator)
   * - 27
     - The offset after calibration was computed by superposition of the bit steps and never simulated at the
       chosen code.
     - A trim whose steps do not add up would pass
     - The cal bench prints how far the sum of the five measured steps misses the measured code-31 offset, and
       simulates the sample's first integrator once more at the chosen code; that simulated residual is what
       offset_after_mv prints.
     - Row offset_after_cal (cal bench, 20 mismatch samples at each corner)
   * - 28
     - The agreement bench counted one cycle early on the transistor side.
     - One count of 256
     - Both sides count from the first clock period on.
     - Row model_agreement (agree bench)
   * - 29
     - Common centroid was claimed and not checked: an A A B B pair or a copied row of the capacitor array
       passed every check, and an odd finger count drew A B silently.
     - The specification's common-centroid requirement rested on nothing that ran
     - The drawing script refuses an odd finger count where it splits a device in two and writes its placement
       beside the GDS; a unit test computes each matched group's centroid from that placement and fails on any
       offset. The test found the capacitor array's rows on unequal pitches (design notes), which were mended.
     - tests/test_layout_centroid.py, with an A A B B patch applied to a copy that it must catch
   * - 30
     - The logic benches tested the parameters that they passed, not the shipped ones, and a 64-cycle wake
       passed.
     - The wake-up rows relied on a wait that no test held
     - A case with the shipped parameters (WINDOW 8192, SETTLE 16, WAKE 128) and a check of the cycle at which
       each trial code is applied.
     - Row logic_bench (logic bench)
   * - 31
     - Reset was released asynchronously, and comp_bit's input delay was not the circuit's.
     - A rare wrong calibration
     - A two-flop reset synchroniser (asynchronous assertion, synchronous release); the reset test releases next
       to a clock edge with start high; comp_bit's input delay is 100 ns; the flow times recovery and removal.
     - Rows logic_reset, flow_recovery_slack and flow_removal_slack
   * - 32
     - CI failed at random in the first integrator's configuration: two layout builds took each other's
       temporary PCell module away.
     - A correct submission could fail to land
     - Every run of a layout or picture script gets its own TMPDIR (layout/layout.mk).
     - CI; the first integrator's configuration run twice on clean clones (design notes)
   * - 33
     - The crossings' three misses were listed, not mended.
     - Bandwidth, stability and gain held only at the three sign-off corners
     - The second OTA's output branch was rebuilt for the top of the swing on the low supply, and its swing gain
       is met at ff_hot_low. The first OTA's UGBW with slow passives and its margin with fast passives are the two
       ends of gm over Cc; a smaller Cc or a larger tail mends one by breaking the other, and a bias whose gm
       tracks 1/Cc was not tried. Each row is kept at its crossing.
     - Rows crossing_ota1_ugbw, crossing_ota1_phase_margin (both in signoff/pending) and crossing_ota2_swing_gain
       of the crossings configuration
   * - 34
     - The first integrator's layout script is a netlist-driven placer and router.
     - Layout quality and the plan's layout rule
     - Not repaired here; the redrawing by explicit placement and wiring is the layout issue that follows the
       contact range.
     - Nothing yet
   * - 35
     - The extraction might miss the MIM bottom plate's area capacitance.
     - Small, on every capacitor
     - One 20 um unit was drawn and extracted (make mim-check): 5.541 fF from the bottom plate, which is the
       whole plate's area and perimeter in Magic's rules, against 2.687 fF for the rim alone. The extraction
       counts it, so no pending row and no added estimate.
     - ``make mim-check``, recorded in the design notes
   * - 36
     - Slow and typical transistors at 70 C were never run; settling was judged at the end of p2.
     - Bandwidth and settling rows missed
     - Settled-value measure; OTA at 1.14 times its bias.
     - Crossings configuration rows
