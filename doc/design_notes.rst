Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic at the
corner named.

First OTA
---------

Gain of 47 dB in the first cut (ota1_ac, tt)
   The NMOS output conductance of the kit is high (gds/Id about 0.4 per volt at L = 1 um, still 0.2 at 4 um).
   Fixed with 1 um loads, the cross-coupled device at 0.95 of the diode, and a cascode on the output pull-down. The
   gain is now 66 to 67 dB at the three corners.

Mirror error of 28 % in the class AB stage (hand run, tt)
   The NMOS that feeds the PMOS mirror sat at a higher drain voltage than the pull-down and carried too much
   current, which pushed the common-mode devices into triode. It is now cascoded like the pull-down, so both see
   the same drain voltage.

A large nulling resistor gave 48 MHz but settled in 82 ns (hand run, tt)
   The zero fell below the loop crossover and left overshoot with a slow doublet tail. Rz (rppd, about 1.9 kOhm)
   is now chosen for the fastest 0.1 % settling, not for the widest UGBW.

Slow large steps (hand run, tt)
   Slewing was limited by the tail current and the class AB boost. The tail went from 72 to 100 uA, and the output
   mirror ratios were cut to hold the OTA near 245 uA.

Output common mode 22 mV high in transient (hand run, tt)
   The CMFB devices were three times their reference instead of four. With the right ratio the output sits at
   0.604 V.

Noise above the plan's budget (ota1_noise, all corners), three attempts
   The first cut gave 12.7 uVrms in band at the OTA input at tt against the plan's 2.3, and 5.3e-10 V^2 for the
   sampled wideband term against 1.0e-10, both estimates from .noise. Flicker noise of the pair and of the
   cross-coupled NMOS loads dominated the first, and kT/Cc with the nulling resistor's noise the second.

   Attempt 1 resized the first cut (pair 480/1 um, loads 10/2.5 um, Cc 4.5 pF) and reached 7.0 uVrms and 4.6e-10 at
   tt. Attempt 2 is the OTA now in cells/ota1.sp: a 260/1 um pair at a gm/Id near 20, 8/3 um loads at a gm/Id near
   8, a 1:2 class AB mirror, a replica-biased cascode gate, Rz of 3.1 kOhm and Cc of 3 pF with a 100 uA tail. It
   gives 7.54, 7.17 and 10.04 uVrms in band and 2.62e-10, 2.04e-10 and 3.42e-10 V^2 sampled at tt, slow_cold and
   fast_hot, so both rows stay open at fast_hot and the sampled row at every corner. At fast_hot the in-band sum is
   made of pair flicker (6.60 uV), the class AB stage (5.38), load flicker (4.68) and the trim sources (2.23), and
   the sampled term of the class AB stage (1.66e-10), the pair (0.92e-10), Rz (0.42e-10), the loads (0.31e-10) and
   the trim (0.11e-10).

   Attempt 3 is the OTA now in cells/ota1.sp. The pair went to 370/0.7 um, the same gate area deeper in weak
   inversion, which cuts its gate capacitance from 1.45 to 1.17 pF and with it the noise gain. The class AB mirror
   runs at a gm/Id near 6 (6/1 um diode, 12/1 um output), Cc rose to 3.95 pF with Rz cut to about 2.2 kOhm so that
   the zero stays above the crossover, and the trim unit grew to 1.62/4 um for its flicker and its span. The
   schematic gave 6.91, 6.58 and 9.63 uVrms and 1.91e-10, 1.52e-10 and 2.49e-10 V^2 (SNDR estimates 80.6, 80.8 and
   80.1 dB). Eight variants around it, recorded with the figures of all three attempts in reviews/ota1_noise, kept
   the fast_hot sum of the two terms at the input between 3.8 and 3.9e-10 V^2, where 80.5 dB needs 2.9e-10. Both
   noise rows are therefore left unmet and marked out of reach by sizing. Chopping the first OTA, or a larger Cc
   with a faster second stage, is the change of architecture that they need.

   The quieter mirror has a cost. Its diode's larger source-gate voltage leaves xm10 with 53 mV across it at
   slow_cold, out of saturation, so xm7 loses its cascode there. No row covers it; the settling, margin and
   headroom rows still hold at that corner.

   The plan's budget itself was short. It took the noise gain of the first integrator as 2.26 without the input
   pair's gate capacitance on the summing node. With Cp in the gain, the first cut gives 5.2e-10 V^2 at fast_hot
   on the present capacitor network, where the plan assumed 3.2e-10. The bench now takes beta from the series
   source's transfer with Cp added.

Two sizing slips on the way (hand runs)
   Long, narrow loads lifted the first-stage nodes to about 0.5 V and pushed the output pull-down into triode, and
   single fingers of different widths in the output stage broke its 3:1 ratio through the narrow-width effect, so
   the output common mode sat at 0.42 V at slow_cold. Equal finger widths and a raised cascode gate mended both.

Phase margin of 35 degrees in p1 on the extracted layout (ota1_loop, tt)
   The schematic gave 52.5 degrees in p1 and 59.0 in p2 at code 16, the first extraction 35.2 and 45.6. Taking
   the wiring capacitance off one group of nodes at a time in the extracted netlist showed where it went: the
   class AB mirror and cascode nodes (gp, gn, mp, mn) gave back 13 degrees, the first-stage outputs 4, the
   outputs under 1. Every net that left its row was routed to a Metal4 spine at the right edge of the cell, so
   these nodes carried 76 to 117 fF of wire. They now take their spines over the rows near the middle of their
   pins, which cuts gp to 15 fF, mp to 5 fF and xp to 110 fF, and gives 51.1 degrees in p1 and 56.3 in p2.

Second OTA and comparator
-------------------------

Gain of 45 dB, then 52 dB, in the first sizings of ota2 (ota2_ac, tt)
   The sg13_lv NMOS has a poor output resistance in weak inversion (gds/Id of 0.5 to 1 per volt even at L = 2 um),
   so the NMOS side of the folding node set the gain. Longer sinks in moderate inversion (L = 4 um), NMOS cascodes
   (6/2 um), a longer input pair (L = 0.8 um) and 5 uA top sources raised it to 57 dB.

Gain of 45.5 dB at the swing limit, ss at 70 C (hand run)
   The PMOS cascode was in triode with the output at 0.8 V. Its gate now sits closer to its rail and the device is
   wider, which holds 50.6 dB there.

Hysteresis of the comparator (comparator, tt)
   The first version decided +/-8 mV inputs by the previous large input, because the NAND latch loaded the two
   StrongARM outputs differently in its two states. A pair of equal inverters now sits on each side, the first with
   a low threshold so that it also ignores the early dip of both outputs. The bench shows no hysteresis down to
   0.5 mV.

Clock generator, bias and DAC
-----------------------------

Wide single-finger PMOS lost most of its current (dac, tt)
   A wider vcm switch settled more slowly. Above about 14 um in one finger the sg13_lv_pmos model loses current per
   um: at w = 32 um and ng = 1 it gave about an eighth of the current of ng = 4. Every wide device now has fingers
   of at most 5 um.

DAC plates 3.2 mV apart after p1d at slow_cold (dac, slow_cold)
   Both halves of the vcm switch are near threshold at 0.6 V with a 1.08 V supply at 0 C. The switch is now
   12 um NMOS and 24 um PMOS in fingers, which returns both plates to vcm in 45 ns.

Clock gap of 0.10 ns at fast_hot (clock, fast_hot)
   The non-overlap gate sensed the delayed phase directly. A slow inverter pair now senses it, and the gap is 0.22
   to 0.50 ns.

Clock delay near 10 ns at slow_cold (clock, slow_cold)
   The first RC delay of the delayed phases was 3.6 ns at tt. A smaller resistor brings the worst delay from the
   clock to 8.5 ns.

Constant-gm bias core of the first cut started without its start-up devices, but slowly (bias_start, tt)
   The weak-inversion loop gain of the core is 4, so it starts from a ramp on its own, but from the zero-current
   state it took 8.3 us to reach 2.5 uA. With the start-up devices it takes 2.3 ns, and the bench keeps the
   zero-state case so that they are exercised.

DAC polarity reversed at the integrators (int1_step, tt)
   The DAC was specified with q high sending the p plates to vrefn. A plate stepped from vcm to a reference in the
   transfer phase moves the integrator's output the other way, so the DAC added to y1 instead of subtracting, and
   the step bench saw 30 mV steps where 270 mV were set. The gating now takes the opposite latch output, so q high
   sends the p plates to vrefp.

Modulator
---------

First integrator settled in 90 ns at slow_cold (int1_step, slow_cold)
   The first OTA was sized with an ideal 5 uA bias, and its hand step test settled in 70 ns at slow_cold. In the
   integrator bench, with the real bias cell, clock generator, switches and DAC, it took 90.3 ns at slow_cold
   (62.9 ns at tt, 42.0 ns at fast_hot). The constant-gm reference gave 3.55 uA at slow_cold, so the OTA ran at
   71 % of its design current there. The bias cell now takes its current as vrefn across an rppd resistor held by a
   small amplifier, which gives 4.65, 5.14 and 5.72 uA at slow_cold, tt and fast_hot (bias_start), and the OTA
   was sized for the low end. The bias_current row holds the cell between 4.4 and 6.1 uA.

Trim span fell to 11.5 mV when Cin1 took the DAC's charge too (trim, tt)
   Sharing Cin1 between the input and the DAC raised the capacitance on the input side of the integrator, so the
   trim's shift at the OTA input is divided by a larger gain when it is referred to the modulator input. With the
   first-cut OTA the span fell from 20.7 to 11.5 mV each side, and the mismatch bench agreed (11.8 mV). The
   redesigned OTA has a trim unit of 0.68/2 um (0.43 uA at tt), which gives 19.8, 17.4 and 23.6 mV at tt,
   slow_cold and fast_hot.

Operating point of the OTA benches failed with the new bias cell (ota1_ac, ota1_noise, slow_cold)
   Gmin and source stepping both failed on the OTA with the bias amplifier's loop in the same netlist, so one
   revision of the OTA work ran with an ideal 4.64 uA source at slow_cold. A 1e12 ohm shunt on every node
   (.option rshunt) made tt and fast_hot converge, but slow_cold still failed in the ac, noise and headroom
   benches, on the extracted and the schematic OTA alike, while the bias cell alone converged. The benches now give
   .nodeset starting guesses for the bias cell's and the OTA's internal nodes, the converged values of one
   slow_cold run with the supply-following nodes written against vdd.

Calibration restarted while start stayed high (top, short windows, tt)
   The first logic started a search whenever start was high in the idle state, so a level start ran the search
   again right after done. It now starts on the rising edge of start only.

Timestep too small on the supply node (tone, tt)
   With the supply fed through 0.5 ohm, the first whole-modulator run stopped at 2.9 us, and with 200 pF of
   decoupling added it stopped at 8.7 us, both times on the supply node at a clock edge. The same deck with the
   supply source on the node ran through. The supply is regulated on the chip, so the whole-modulator benches now
   feed it directly, and the references keep their 10 ohm source resistance.

Model
-----

Agreement bench stopped on KLU (agree, tt)
   The agreement bench's transistor run is the tone bench's circuit with the sine stopped and +0.3 V
   differential at the input. On the configuration's KLU it stopped with a timestep too small at 16.5 us
   (trouble with node clk, trial run), although the tone bench runs through on KLU with the same circuit. The
   deck now takes Sparse, as the top bench does, and ran through at tt in 22 minutes beside other runs: density
   0.69922 on transistors against 0.70312 on the model, one count in 256.

Second OTA's centre gain under mismatch (cal, tt samples)
   The calibration bench gave the model 37.0 and 43.5 dB for the second OTA's gain in the first two mismatch
   samples, against 56.9 dB without mismatch. The ota2_ac bench reads that centre gain open loop with the inputs
   shorted, so a sample's offset drives the outputs off centre. Its swing figure holds the outputs with a servo
   and read 56.2 and 56.3 dB in the same samples. The model now takes the worst gain over the swing for the
   second OTA at every output level.

SNDR of one record moves by up to 0.6 dB with small changes (sndr, all corners)
   The model at fast_hot gave 80.35 dB with the tone's amplitude written to nine digits, 80.21 dB with seven and
   80.50 dB with five (same parameters, same noise seed, 262,144 cycles). The loop's quantization noise follows
   any change chaotically: the reference fix below, which moves the DAC level by microvolts, took the three
   corners from 81.33, 81.20 and 80.04 dB (CI run of 03ea72a) to 80.94, 81.90 and 80.61 dB (hand runs). One record
   therefore carries a spread of about half a decibel, and the sndr row's margin at fast_hot is of that size. The
   row is judged on one record with a fixed amplitude and seed, as the specification asks.

Reference droop read after its recovery (model)
   The first model let each reference recover through p1 before the DAC level was read, so the plates took a
   reference that had already recovered, and the droop that the shared capacitor causes was understated. The DAC
   level is now read at the end of p2, and the node recovers through p1 after it.

CI time with the model's benches (whole run)
   The model's benches add 63 cal runs (each the first integrator's offset transient and the block benches) and
   the agree bench's three whole-modulator transients. To keep that small: the offset bench now holds code 16 for
   four cycles and each other code for one, with a 4 ns step ceiling, and read 0.5962 mV and steps of 1.1918 to
   19.23 mV at tt against 0.5962 mV and 1.1941 to 19.28 mV before (hand runs); the comparator's offset bench takes
   a 2 ns ceiling and gave the same offsets in a third of the time; the slew deck's step went from 0.05 to 0.2 ns
   with the same slew rate (21.165 against 21.164 V/us at tt, 24.221 against 24.22 at fast_hot). A 5 ns ceiling on
   the trim bench gave the same span in 3 % less time and was left out. The offset bench's own rows (trim cover,
   monotonic steps) now read the cal bench, which runs it for every sample at every corner. The CI run of commit
   03ea72a still took 2,952 s against 2,638 s before: the machine was busy throughout, and the agree bench starts
   28 minutes in, after the cal runs, in the locked rows' order. Fewer whole-modulator cycles (a shorter wait and
   settle in the top bench's co-simulation) or a cheaper offset transient are the next steps; neither was tried.
   The CI run of fa51899 took 4,779 s because an earlier CI run, stopped by hand, left its ngspice runs going
   (their command lines did not name its folder, so they escaped the kill) for about the first hour.

Benches
-------

Device probes in the extracted OTA (ota1_ac)
   The ac bench read the class AB devices' drain and saturation voltages by instance name, which the extracted
   netlist does not keep, so the bench failed on the layout. The probes moved to the ota1_headroom bench, which
   runs on the schematic in its own configuration, and the ac bench reads only node voltages.

Estimated wire and bottom-plate capacitors failed LVS (sc1, ota1)
   Plain capacitors in the schematics of the drawn cells have no device in the layout. They were taken out of ota1
   and sc1, and the extraction now supplies the wiring (2,292 fF in ota1 and 1,803 fF in sc1 in all, with the
   OTA of attempt 3).

Common-mode loop of codes 0 and 16 read from the code-31 instance (ota1_loop)
   The first version of the loop bench took the CMFB gate voltage of all three codes from the code-31 instance, so
   the three common-mode margins printed the same value. Each code now reads its own instance.

Operating point fails with the whole first integrator (trim and int1_step, tt)
   ngspice could not find an operating point with the switched capacitors, the SC CMFB and the bias start-up in one
   netlist. The benches now ramp the supply and references from zero and start the transient with uic, as the
   top-level benches do, so no operating point is needed.

Operating point of the loop bench failed on the extracted OTA (ota1_loop, tt)
   With six extracted copies and their bias cells, gmin stepping, source stepping and the transient operating
   point all failed under a 1e12 ohm shunt, while one copy, or the schematic, converged. A 1e9 ohm shunt on
   every node lets all six converge. It is 300 times the first stage's output resistance and far above every
   impedance near the crossovers.

Mismatch bench compared different copies (int1_offset)
   The first mismatch bench held seven integrators at seven trim codes and took the bit steps as differences
   between them. Every copy draws its own mismatch, so a step would have carried the offset difference of two
   copies. One integrator now steps through the codes, six cycles at 16 and two at each other code, which also
   cuts the run to about a fifth.

XSPICE forced trtol to 1 in the whole-modulator bench (top, tt)
   ngspice sets trtol to 1 in any deck that holds an XSPICE device, here the d_cosim instance of the calibration
   logic. Over 102 cycles the top circuit took 72,523 time points with the logic in and 20,580 with trtol set back
   to 7 by set xtrtol=7, with Icarus and Verilator images alike. The top bench now sets xtrtol=7. Over 65 cycles at
   tt the two settings gave the same bits and y1 within 0.98 uV (make xtrtol-check). With trtol at 7 the logic
   costs nothing measurable: the first 37 cycles of the top circuit at tt took 110,388 Newton iterations with the
   co-simulated logic and its bridges, and 110,423 with the trim and short lines held by sources (hand runs).

Timestep too small with chgtol=1e-13 (top, tone records, tt)
   Over 30 cycles chgtol=1e-13 cut the Newton iterations by 36 % at tt with the same bits at the three corners and
   y1 within 7.0 uV (make solver-check), so the tone benches took it. It then stopped three runs with "timestep too
   small": the top bench at 11.9 us, the full-period tone record at 131 us on the input node, and the record with
   the references through 20 ohm and 1 nF at 3.5 us on the clock node. Those benches and records now keep the
   default chgtol, at the cost of the iterations. The wake-up bench went the other way: on the default it stopped
   at 29.3 us on vrefp at slow_cold, and with chgtol=1e-13 it ran through, so it keeps the option. In the CI run of
   commit d4bd538 the same deck then stopped at tt (30.0 us) and at fast_hot (12.8 us), both on vrefp, so the wake
   rows have no value there and stand open. Neither setting is safe for every deck here. The reference node's
   stiffness (10 ohm and 100 fF against the DAC's switched charge) is the likely place to look, and it is not
   resolved yet.

Extracted first OTA simulated finger by finger (every bench on the drawn first integrator)
   Magic writes each finger as its own device, so the extracted first OTA held 321 MOSFETs against the schematic's
   30 instances, and sc1 56 against 36. Model evaluation is most of a transient's cost, so a cycle of one extracted
   integrator cost about 8 s of one core in the CI run of commit d4bd538 (trim: four copies, 60 cycles, 33 minutes).
   The benches now simulate Magic's extraction with the fingers that share drain and source (either way round),
   gate, bulk, model, width and length merged into one device with m (scripts/merge_fingers.py, make merged); all
   913 wiring capacitors of ota1 and 445 of sc1 stay, and the sign-off's LVS matches the merged netlist against
   the schematic. The first 10 cycles of int1_step at tt took 322 s on the finger-by-finger netlist and 139 s on
   the merged one, with 36,974 and 37,628 Newton iterations (hand runs on a loaded machine), and int1_settling read
   61.64 ns against 61.7 before. The kit's mismatch draws the threshold and mobility with a sigma over
   sqrt(m w l), so a merged device keeps their spread; its 4 nm width draw is taken once for the device instead
   of once a finger, a 0.08 % width error on a 5 um finger.

Timestep too small on reference, input and clock pins (wake, tone, top)
   A pin fed from a source through 10 to 100 ohm with only femtofarads on it has a picosecond pole. The wake-up
   bench stopped on vrefp (tt at 30.0 us, fast_hot at 12.8 us, with chgtol=1e-13), and with chgtol=1e-13 the tone
   bench stopped on vinp at 4.2 us. The references now have 1 nF of decoupling at their pins in every
   whole-modulator bench, and the modulator netlist carries wire estimates on its pins (200 fF on each input, 100
   fF on vrefp, 50 fF on clk, 10 fF on each logic line). With the decoupling the wake-up bench ran through at all
   three corners on the default chgtol, and it keeps the default.

chgtol=1e-13 stopped the long whole-modulator runs a few nanoseconds after clock edges (top, tone, tt and fast_hot)
   chgtol=1e-13 stopped the top bench at 12.4 us (tt) and 17.2 us (fast_hot) with the cause unrecorded, and with
   the pins' wire estimates in, at 9.3 us (tt), while the tone bench stopped on clk at 18.0 us; trtol=10 stopped the top circuit at 7.7 us, a 1 aF
   shunt capacitor on every node (cshunt) at 4.8 us, and rshunt=1e12 did not help either. Every stop falls at
   a clock edge or about 2.5 ns after one. The default chgtol is not safe either: the top bench on it stopped at
   82.7 us of 102.8 at tt. chgtol=5e-14 ran the whole top bench (29 minutes, density error 0.0047) and the whole
   tone bench (33 minutes, 93.1 dB) at tt, with 28 % fewer Newton iterations than the default over the first 37
   cycles, so the top and tone benches take it (make solver-check compares it with the default on the bits and
   y1). The simulations are deterministic, so a deck that ran through at a corner runs through again; a change
   to any circuit can move the stop points, and the cause inside the models is not found.
   On the one-integrator benches chgtol=1e-13 cut the iterations by 31 % at tt with the same figures (int1_step
   61.74 ns against 61.64 ns, resonator 1.056 against 1.06, trim_span 19.28 mV against 19.3 mV, two mismatch
   samples of int1_offset equal to 0.1 uV), but it was not run at the other corners, where the same stops may
   lie, so those benches keep the default.
   Later hand runs pointed at the kit's rppd model: a run that stopped at 4.8 us with chgtol=1e-13 ran through
   20 us with ideal resistors in place of the rppd instances, and again with the model's self-heating switched
   on (sw_et=1). That was one sample of each, and it did not hold (next entry).

Timestep too small 0.46 ns into a rising clock edge (top, every corner)
   With sw_et=1 on every rppd instance of the cells and of the merged extraction, the top bench stopped at
   98.7 us (tt), 8.3 us (slow_cold) and 15.9 us (fast_hot), where chgtol=5e-14 alone had run through at tt and
   slow_cold, so sw_et=1 was taken out again. Every one of these stops reads "cause unrecorded" with the step cut
   to 2.5e-21 s, an eighth of the smallest step: Newton fails at the smallest step, so no step size rescues the point. Each
   stop fell about 0.46 ns into a rising clock edge; the slow_cold run with every point written showed the clock
   pin at 0.49 V there, crossing the clock generator's input inverter, and p2 not yet moving. itl4=40 and
   itl4=100 stopped at the same instant, and set ngdebug printed nothing more. The clock reached the pin through
   50 ohm into its 50 fF wire estimate, a 2.5 ps pole. With 500 fF on the pin, the slow_cold and fast_hot runs
   went past their stop points (12 us and 17 us, hand runs). The whole-modulator benches (top, tone, wake) now
   take the clock from 500 ohm, the output resistance of an on-chip clock buffer, a 25 ps pole inside the 1 ns
   edge. With it the top bench ran through at all three corners (density error 0.00469, 0.00859, 0.0125), the
   tone bench at tt (93.1 dB, amplitude ratio 1.0013) and the wake-up bench at all three corners (the same
   figures as before to 0.01 mV), all with chgtol=5e-14 (hand runs of signoff sim, build/lead). With the same
   clock, chgtol=1e-13 stopped the top bench at tt at 16.1 us, again 0.6 ns into a rising edge, and ran through
   at slow_cold, at fast_hot and in the tone bench (93.1 dB in 10 % less time), so the benches keep 5e-14. The
   cause inside the simulator is not found; the claim is only that these seven runs went through.

Layout fault build failed once the merge was in it (pair_centroid, CI run of commit 30de688)
   The layout fault rebuilt the merged netlists as well as the GDS, and signoff extract, which matches the
   layout before it writes, refused the broken pair, so the fault's build failed instead of lvs catching it.
   That fault now rebuilds the GDS alone, which the lvs check extracts; the circuit fault keeps both, since its
   bench simulates the merged netlist.

A 0.2 ns print step made ngspice take 1,000 steps a cycle
   ngspice bounds its internal step by the print step. A 20-cycle whole-modulator run took 194 s with 0.2 ns and
   92 s with 2 ns, so the long benches use 2 ns and leave the step to the truncation-error control.

Whole sign-off longer than 45 minutes (CI runs of commits 30de688 and 5444eb4)
   The CI run of commit 5444eb4 took 54 minutes: the tone bench (about 32
   minutes) could start only once the first integrator's step benches had freed a place, about 7 minutes in,
   and the resonator fault ran after every bench of the configuration (8 minutes). The resonator bench, its row
   and its circuit fault moved to the first integrator's own configuration (signoff/int1.toml; the capacitor
   it checks is in sc1), whose benches finish early, so the fault now runs beside the whole-modulator benches.
   The resonator bench reads y1 over cycles 30 to 50, as the trim bench does, instead of 30 to 70, and stops
   at 12.3 us instead of 16.3 us.
   The CI run of commit a29b940 was stopped by hand at 44 minutes with the first integrator's configuration
   passed and the tone bench, which had started 10 minutes in, still running: the resonator runs had slowed the
   step benches that free the tone bench's place. Commit 22e3226 then ran the other configurations at a lower
   priority (nice 10). Its CI run failed: the modulator's eight runs took the cores for most of the hour, the
   three resonator runs got too little of them and passed their 40-minute time-out without a value, and the
   modulator's configuration itself took 55 minutes. The priority was taken out again; the whole run stays over
   45 minutes and the CI time is still open.

Whole sign-off still longer than 45 minutes (CI run of commit d35bc16, 3,199 s; trial run with KLU, 20:53 to 21:55)
   The trial run (.ci/run on a clean clone with KLU in every configuration) showed where the time goes, from the
   run folders' times: the modulator's configuration gives its eight places to benches in the order of the rows
   that read them, so the first integrator's step benches (three runs, 11.6 to 13.9 minutes each beside the
   resonator runs) and the trim bench (three runs, 26 minutes each) held six places while the top bench took the
   other two; the top bench at fast_hot started at 11.6 minutes, the tone bench at 12.2 minutes, and the wake-up
   bench, whose rows came after the short benches' rows, at 30.1 minutes. The tone bench then ran 48 minutes
   (about 2,600 s of one core, 4.6 s a cycle) and the top bench 45 minutes at slow_cold and 42 at fast_hot.
   Changes, each checked as said:

   - KLU in place of Sparse 1.3 for the modulator's and the first integrator's configurations. Over 40 cycles of
     the tone circuit it took the same time points to within 0.2 %, gave the same bits and y1 within 1.0 uV (tt)
     and 1.3 uV (fast_hot), and took 16 % and 7 % less time; load time was 89 % of the transient with it
     (rusage). The ota1_schematic configuration keeps Sparse: ngspice has no noise analysis with KLU ("Noise
     simulation is not (yet) supported with 'option KLU'", trial run).
   - The top bench keeps Sparse (.options sparse in the deck): on KLU it stopped with a timestep too small at tt
     at 42.1 us (trial run), and on KLU with the trapezoidal rule at tt at 6.7 us, at slow_cold at 101.8 us and at
     fast_hot at 9.4 us (hand runs). On Sparse with gear it ran through at the three corners before; with the deck's .options sparse
     after the configuration's klu, 40 cycles of the tone circuit wrote the same trace, byte for byte, as a
     run without klu.
   - The tone bench stays on gear, on KLU: with the trapezoidal rule it stopped with a timestep too small at
     114.8 us of 117.9 (trouble with node clk, hand run), and on KLU with gear it ran through in the trial run
     (93.102 dB, amplitude ratio 1.0013, as on Sparse).
   - chgtol=1e-13 did not hold for the tone bench on KLU either: with gear it stopped at 78.6 us, and with a 5 ns
     largest step as well at 22.1 us, both on node clk (hand runs). Each tone stop on KLU (these two and the
     trapezoidal one) followed six "singular matrix" warnings at the internal node i1 of the kit's r3_cmc
     model in the first OTA's nulling resistor (x307, czn to xn); the top bench's stops print none. The cause is
     not found. A 5 ns largest step with chgtol=5e-14 was stopped by hand unfinished.
   - The wake-up bench takes the trapezoidal rule (16 % fewer time points over 40 cycles at tt, same bits, y1
     within 3.9 uV against gear). With it and KLU it ran through at the three corners with the same figures to
     0.03 mV (wake_y1_cm 0.1641, 2.4657, 2.1325 mV against 0.1635, 2.4669, 2.1325; hand runs).
   - The trim and resonator benches read y1 over cycles 10 to 30 instead of 30 to 50 and stop at 8.3 us instead
     of 12.3 us. Read in the same runs, the trim span over the early window was 19.22, 17.22 and 22.26 mV against
     19.28, 17.25 and 22.41 mV (tt, slow_cold, fast_hot), the smaller reading, and g_ratio 1.0573, 1.0481 and
     1.0681 against 1.0562, 1.0471 and 1.0658.
   - The first integrator's step bench stops after 16 cycles instead of 30. Read in the same runs, the transfer
     at cycle 16 settled in 61.60, 76.27 and 54.10 ns against 61.64, 74.36 and 55.19 ns at cycle 30 (tt,
     slow_cold, fast_hot): at slow_cold the output common mode is still approaching its value, so the shorter
     record reads 1.9 ns more there, the pessimistic side. This frees the places that the top bench at fast_hot
     and the tone bench wait for about twice as early.
   - The project's own rows in signoff/modulator.toml now come longest bench first (wake-up, then the mismatch
     samples), so the wake-up bench starts when the trim bench frees its places rather than after the short
     benches.

   With these the CI run of commit 5063712 took 2,638 s: the tone bench started at 5.9 minutes and the top bench
   at 4.3 and 5.8 minutes, each ran about 38 minutes, and every other bench had finished by 32 minutes, so the
   run is now as long as those four runs and the minutes before signoff gives them a place.

Whole sign-off over 45 minutes with the model's benches (CI runs of commits 03ea72a and 91baa6b)
   The clean-clone CI runs took 49.2 minutes (03ea72a) and 62.9 minutes (91baa6b). Read off single runs at tt
   with the machine partly loaded (hand runs of signoff sim): the trim bench took 394 s of one core, the
   resonator bench 195 s, the step bench 184 s, one cal run 41 s (25 s of it the offset transient), the wake-up
   bench about 9 minutes and a whole-modulator cycle about 3.0 s. Under the full load of CI each takes about 1.35
   times as long, and the tone bench (590 cycles with its supply ramp) alone is then about 38 minutes, so the
   run can only be as short as the minutes before the tone bench starts, the tone bench and the modulator's
   faults after it.

   A time-point census of one extracted first integrator (the offset bench, tt) and of the tone circuit (cycles
   15 to 25, tt) showed where a cycle goes: about 500 and 380 time points a cycle, of which about 390 and 280
   fall in the 12 ns after the two clock edges, and the quiet rest of each cycle is stepped at the 2 ns print
   step. On the offset bench chgtol=1e-13 took the time points from 5,718 to 3,079 and the run from 25.4 to
   16.0 s with every figure within 0.1 uV; reltol=5e-4 gave 3,563 points with the same figures. Changes:

   - The one-integrator benches (offset bench in cal, trim, resonator, step) take chgtol=1e-13. Against the
     default, at tt, slow_cold and fast_hot: the offset bench's offset and five steps within 0.02 uV (the 21
     runs of cal at tt and the nominal runs at the other corners), int1_settling 61.72, 76.26 and 54.12 ns
     against 61.60, 76.27 and 54.10, trim_span 19.20, 17.18 and 22.36 mV against 19.24, 17.23 and 22.36, and
     g_ratio 1.051, 1.035 and 1.057 against 1.050, 1.038 and 1.056.
   - The trim bench drove four copies of the first integrator, each with its own bias cell and DAC, for 41
     cycles. One integrator now takes the four cases in turn (the known input both ways round at code 16, then
     the shorted input at codes 0 and 31), six transfers each, with each change in the middle of p1 and the
     first transfer after it left out. On the default chgtol it read 19.24, 17.23 and 22.36 mV against the four
     copies' 19.22, 17.22 and 22.26 mV.
   - The resonator bench likewise holds y2 at +0.3 V and then at -0.3 V on one integrator instead of two: g_ratio
     1.050, 1.038 and 1.056 against 1.057, 1.048 and 1.068 with two copies (the two copies started from
     different y1 and had their own bias cells). The row checks the sign and size within 30 %.
   - The top bench's co-simulation waits 8 cycles after start and 4 after each trial bit instead of 32 and 8,
     44 cycles less at each corner. The run proves the sequence and no code, and the 128-cycle wake-up is shown
     by the wake-up bench.
   - The agreement bench counts its 256 bits from the first clock period on, on both sides, which also ends its
     transistor run 20 cycles sooner: the rise of p2 in the supply ramp and the first period's reading (the
     latch's power-up state) are left out on the transistor side, and the model skips nothing.

   A 5 ns step ceiling on the whole-modulator decks cut the tone circuit's time points over 25 cycles from 10,775
   to 9,010 and its time by 8 %, with each phase ending within 2.6 uV of y1 and 1.3 uV of y2 and the same bits;
   10 ns and 20 ns ceilings moved y2 by 34 and 55 uV for 2 % more. With the ceiling on every whole-modulator
   deck, the agreement bench stopped with a timestep too small at tt (32.9 us, trouble with node clk) and at
   fast_hot (3.2 us, node vinp), while the wake-up bench ran through at the three corners. The ceiling was
   taken out again and kept only on the tone bench, which sets the length of the whole run. With the input
   capacitance below it ran through in 1,666 s alone on the machine (hand run of signoff sim, tt) with the
   same figures as without the ceiling, 91.310 dB and an amplitude ratio of 1.00090.

   With these changes the CI run of commit 8ae99a2 took 2,570 s (42.8 minutes, README). Its last seven minutes
   held only the wake-up bench at slow_cold and fast_hot, whose own rows come after every locked row, so that
   they waited for the top bench to free a place. Reading the wake-up rows from the top bench instead (cycle 128
   against the last cycle before done, short held by the logic) was tried and dropped: in a hand run of the top
   circuit at tt, y1's common mode at cycle 128 lay 2.67 mV from its value eight cycles later, against 0.16 mV
   in the wake-up bench, because the search's trim steps change y1's pattern and with it the common mode that
   the class AB stage sees. The wake-up bench keeps its held trim. Starting its three runs sooner (more places
   for the modulator's configuration while the long runs overlap) is the next step and was not tried.

Timestep too small on vinp in the agreement bench (agree, fast_hot)
   The input pins were fed through 100 ohm alone, so once the input switches opened a pin held only junction
   and wire capacitance, a picosecond pole. The whole-modulator benches (top, tone, agree, wake) now carry 10 pF
   at each input pin, the capacitance of the source that drives it (a driver's output or an anti-alias
   filter). With it, and without the step ceiling, every whole-modulator bench ran through at every corner in
   hand runs of signoff sim (10 runs side by side with other work): density error 0.0086 at the three
   corners, power 422.0 uW at tt, agreement 0, 0 and 0.0039, wake-up y1 common mode 0.16, 2.47 and 2.13 mV,
   and the tone 91.31 dB with an amplitude ratio of 1.0009 (93.1 dB and 1.0013 before, within the 88 to 94 dB
   that the estimator gives on ideal bits over eight phases). Over 25 cycles of the tone circuit the capacitors
   changed the time points by less than 0.2 %, so they cost and save nothing.

Two layout builds at once stopped with FileNotFoundError (first integrator's faults, CI run of commit 91baa6b)
   Importing the kit's PCell library writes a preprocessed module (bondpad_code_pre.py) under a fixed name in
   the temporary folder and deletes it again, so the two layout faults, whose builds start together, could
   take each other's file away. This was the cause of the earlier red CI that was not found. Every run of the
   drawing and picture scripts now gets its own TMPDIR from mktemp (layout/layout.mk). Four builds of ota1
   started together all ended with exit 0.

Capacitor array's rows on unequal pitches (sc1, centroid test)
   The new centroid test reads each unit's centre from the placement that the drawing script writes beside the
   GDS. The letters of the array were point-symmetric, but each row's channel below it was only as tall as the
   nets of that row needed, so the rows sat on unequal pitches. Cin1 p and Ci1 p then had centroids 0.96 um
   apart in y (x was exact). Every channel is now as tall as the fullest one, which brings all four groups to
   one centroid and makes sc1 24 um taller (302.6 um, 92,714 um2). The first integrator's configuration passed
   on the redrawn cell (signoff run signoff/int1.toml, hand run, 16:00).

Bottom plate of a MIM unit in the extraction (make mim-check)
   Finding 35 of the design review expected Magic to give the MIM bottom plate no area capacitance. One 20 um
   cap_cmim unit, drawn by the kit's PCell and extracted with signoff extract, has 5.541 fF from its bottom
   plate to substrate. That is exactly the whole 21.2 by 21.2 um Metal5 plate in Magic's rules (7.136 aF/um2
   and 27.527 aF/um), where the rim alone would give 2.687 fF. Metal5 under the MIM stays on the metal5 plane
   beside the MIM layer's own plane, so its area is counted. No estimate is added and no pending row is needed.

Calibration logic
-----------------

A 64-cycle wake-up wait passed the logic bench (logic, found in review)
   Every case handed offset_cal its own WINDOW, SETTLE and WAKE, so a wrong default in the RTL was never
   simulated, and the only timing check was a window of 65 cycles around the end of the search. One case now
   leaves offset_cal on its own defaults while the bench expects 8192, 16 and 128. Every case with a single
   start edge checks the exact cycle of each trial and of done, counted in falling edges from the one that raises
   start: 1 + WAKE + WINDOW for the second step's trial, then one SETTLE + WINDOW apart up to done. We ran the
   bench on copies of the RTL with the defect planted. A 64-cycle default WAKE failed the new case alone (done
   at cycle 41,089, due at 41,153), and one extra settling cycle failed the 37 cases that have one start edge.

Reset released straight into the state machine (logic, flow, found in review)
   With start already high, a release of rst_n within the reset tree's skew of a clock edge could let some
   registers take that edge and others not, so the search could run with short still low and the inputs
   connected. The release now goes through two flops on clk, and rst_n still clears every register at once. The reset test adds a release
   50 ps before, at and 50 ps after a rising edge with start high, and the logic bench checks that short rises on
   the third rising edge after a release 50 ps before or after an edge. Without the synchroniser, or with one
   flop, both of those cases failed. The flow times the synchroniser's output into the other registers' reset
   pins as recovery and removal, and rst_n is a false path into the synchroniser. After routing, the worst
   recovery slack was 197.81 ns (slow) and the worst removal slack 0.183 ns (fast, an unbuffered run from the
   last synchroniser flop).

comp_bit constrained 20 ns after the clock edge (flow)
   The constraint gave comp_bit the generic 20 ns input delay. The logic is clocked on the rise of p2 and the
   comparator decides at its fall, so the bit changes about 100 ns after each rising edge, which is now the
   input delay. The worst setup path now runs from comp_bit into the ones counter, with 98.12 ns of slack at the
   slow corner against 98.55 ns in the last recorded run.

Icarus traps met in the logic bench
   Icarus 13 stops on an inside expression ("sorry: not supported yet"), so the bench compares the scenario
   with each value in turn. A conditional between two string literals of different lengths padded the shorter one
   with a leading blank when printed with %s, which put a space into a case name, so the name is now assigned in
   an if statement.

First OTA, third review
-----------------------

The benches held the output common mode with four times the circuit's gain (ota1_ac, ota1_loop, ota1_noise)
   Each static bench drove the sense node cms to vbcm plus four times the output common-mode error, while the
   refresh and sense capacitors of the circuit settle it to vbcm plus the error itself. The benches therefore
   read the OTA about a quarter of its real common-mode error away from vcm. They now use a gain of 1, and
   with it the headroom bench showed the circuit's own static common mode at 26 mV below vcm at slow_cold
   and 31 mV above it at fast_hot (schematic, before the fix below).

Output common mode 26 mV low at slow_cold and 31 mV high at fast_hot (ota1_headroom, wake)
   The CMFB device xmcp carries the difference between the xm6 and xm5 currents. That difference is small
   beside either current, and it went from 2.8 uA at slow_cold to 9.4 uA at fast_hot, while vbcm came from a
   fixed 2.5 uA diode. vbcm is now made by replicas. Two single fingers of xm7 on xp and xn, a copy of xm10
   as their cascode and a copy of xm8 and half of xm6 as their mirror push a quarter of both sides' pull-up
   current into vbcm, and two quarter-size copies of xm5 on xp and xn pull a quarter of both pull-downs out,
   so the diode xmcb is left with half of what xmcp needs.

   The first version copied xm6 directly, with its gates on gp and gn. It centred the common mode just as
   well, but the extra gate load on the mirror nodes took 3.8 degrees off the margin (ota1_loop, tt,
   schematic). Its xm5 copies were single fingers of an xm5 drawn in four fingers, so that they matched, and
   that drawing alone took the extracted step at slow_cold from 76.3 to 86.2 ns (76.5 ns on the schematic).
   xm5 is therefore drawn in two fingers again, and its copies are 1.525 um wide, where a quarter would be
   1.425 um, because the narrow channel lost 9 % of the current at slow_cold and 5 % at fast_hot. The diode
   was sized last, at 2.2 um.

   With the fix the static common mode is -0.6, -12.8 and +6.4 mV (tt, slow_cold, fast_hot, schematic)
   against the bias cell's vcm, and the extracted step settles in 76.0 ns at slow_cold. The clocked circuit
   does not settle where the static bench does. The wake-up bench read y1's common mode at +6.2, -17.3 and
   +13.6 mV (tt, slow_cold, fast_hot, extracted), so the row of +/-10 mV is not met at slow_cold and
   fast_hot. The first version had read +8.6 mV (static +4.1) at slow_cold and -6.6 mV (static -7.9) at
   fast_hot, so the difference between the two benches moves with the design and cannot be set once. With xm5 in two fingers the CMFB device carries
   only 2.7 uA at slow_cold, and a narrower xm5 (5.2 um) that raised it to 6.5 uA cost 2.5 degrees of
   margin and took the extracted step to 88.4 ns, where the code 16 transfer overshot its final value by
   0.43 mV at 75 to 80 ns against a band of 0.27 mV. A reference that follows the clocked common mode
   itself was not tried.

   The replicas draw about 50 uA at tt (340 uA for the OTA in ota1_ac against 289 uA in attempt 3 of the
   noise records), about 60 uW. The margin is 50.3, 50.2 and 48.8 degrees (extracted), 0.7 to 0.8 degrees
   below the last CI run, whose benches still had the old common-mode gain.

The sampled noise was referred with a gain that included Cp (ota1_noise)
   The bench referred the summing node's noise at the end of p2 to the input with
   (Cin1 + Cdac1 + Cg + Cp)/Cin1 = 1.745, but only the capacitors that are reset every p1 carry the sampled
   error into Ci1. The gain is now (Cin1 + Cdac1 + Cg)/Cin1 = 1.253, and Cp stays in the feedback factor
   that sets the noise bandwidth. The sampled term is 0.99e-10, 0.80e-10 and 1.27e-10 V^2 (tt, slow_cold,
   fast_hot, estimate from .noise on the schematic), so its row is met. A fourth sizing attempt on the
   in-band row is recorded with the other three and left it at 9.63 uVrms at fast_hot.

Class AB headroom at the ends of the swing (ota1_headroom)
   The headroom bench now reads xm5, xm7, xm9, xm10, the CMFB device and xm6 at the centre and with the
   outputs held 0.23 V either side of the common mode, where y1 goes at -2 dBFS. The row is not met. At
   the low output the cascode xm9 has 25 to 45 mV across it against a vdsat of 130 to 180 mV, because the
   pull-down drains sit near 0.37 V for xm5, whose vdsat of 0.18 to 0.26 V follows the loads' overdrive.
   At slow_cold xm10 is out of saturation at the centre too (53 mV against 122 mV), as the cell's comment
   says, and xm6 keeps 20 mV at the top of the swing. The worst figures are -113, -108 and -126 mV (tt,
   slow_cold, fast_hot, schematic). Meeting 80 mV at both ends needs about 210 mV for the two vdsat together
   at a 0.37 V output, so the output stage has to be rebuilt (without the cascode, or with a pull-down at a
   lower overdrive), and that was not tried.

The first OTA's two crossing misses stay (crossings configuration)
   With the common-mode fix the first OTA's UGBW at ff_passive_slow is 28.1 MHz against 30 (28.3 before) and
   the loop margin at ss_passive_fast is 40.1 degrees against 45 (40.9 before), both extracted. They are the
   two ends of the first stage's gm over Cc. At ff_passive_slow the rppd current is low, gm per current falls
   at 70 C and Cc is at its largest. At ss_passive_fast all three go the other way, and the p1 crossover
   reaches 41.8 MHz against 36.1 MHz at slow_cold, where the margin is 50.2 degrees. A smaller Cc or a larger
   tail for the first corner takes margin from the second, and the settling at slow_cold (76.0 ns against
   80 ns) leaves no room for a larger Rz. Mending both needs a first-stage bias whose gm tracks 1/Cc over
   temperature, or a faster class AB stage, and neither was tried.

Crossings and dc inputs
-----------------------

Gain of 48.8 dB at the top of the y2 swing (ota2_ac, ff_hot_low)
   At ff, 1.08 V and 70 C an output at 0.85 V leaves 0.23 V for the top source and the PMOS cascode. The top
   source took 0.164 V of it and the cascode was left with 67 mV against a saturation voltage of 135 mV, so its
   gds (32 uS) came within a factor of three of its gm, and the gain fell from 55.5 dB at the centre to 48.8 dB at
   both ends of the swing. A wider cascode or a higher cascode gate alone gave at most 50.8 dB, because the top
   source then left saturation instead. The output branch now carries one unit (2.5 uA) in place of two, which
   lowers both saturation voltages and raises both output resistances. The CMFB sinks are halved with it, so the
   fold nodes balance with ctrl at vcmref and the output common mode stays at vcm. A first trial that kept 5 uA
   sinks made the dc sweep fall back on transient operating points at every step at slow_cold, since the servo
   had to pull ctrl well below vcmref. The cascode is drawn in 4 um fingers (the 24 um single finger was the
   wide-finger trap of the kit) with a stronger bias diode (10/3 um), and the NMOS cascode gate sits 0.13 V above
   the sinks (52 kohm) because the lower current lowered its gate voltage and raised the fold nodes. The swing
   gain is now 54.7 dB at ff_hot_low and 58.7, 58.5 and 57.1 dB at tt, slow_cold and fast_hot. The margin fell
   from 65.9, 67.3 and 64.8 to 62.7, 64.1 and 61.5 degrees, the step settles in 46, 57 and 39 ns against 34 ns,
   and the OTA draws 33.8 uA at tt against 38.7 uA (hand runs of signoff sim, schematic).

Operating points from the transient fallback (ota2_ac, ota2_loop, slow_cold and ss_passive_fast)
   With KLU, gmin and source stepping failed on both benches at slow_cold, and ngspice took a transient operating
   point, which signoff reports as possibly unsettled. With the mended OTA the old benches fell back 26 times in the
   loop bench at slow_cold, where no crossing was then found, and 4 times at ss_passive_fast, where the margin
   read 62.0 degrees against 62.8 from a converged point. Both benches now give .nodeset guesses for the bias cell
   and the OTA, the converged slow_cold values with the supply-following nodes written against vdd. Under KLU a
   node between two rppd segments takes no .nodeset, so those are left out. The gain sweep of ota2_ac drove the
   outputs into the rails beyond about 1 mV and fell back at 14 steps at ss_passive_fast, so it now spans +-4 mV,
   enough for a gain down to about 42 dB. No run of either bench at the six corners falls back now. The first
   point of the gain sweep (outputs at a rail) and one bisection step of the loop bench still need source
   stepping. Every figure is the same to 0.01 % at the corners where the old benches' ac runs had converged.

Timestep too small 0.6 ns into a rising clock edge at +0.9 of full scale (dc record, tt)
   The agreement bench's circuit with only its dc changed ran through at -0.9 of full scale with the earlier
   second OTA, and with the mended OTA stopped at +0.9 at 47.5 us, 0.6 ns into a rising clock edge with the step
   cut to 2.5e-21 s (trouble with node clk), the stop recorded above for the top bench. The clock pin held only
   its 50 fF wire estimate behind the clock buffer's 500 ohm. With 200 fF more at the pin, the output
   capacitance of that buffer, the same case ran through, and so did it with chgtol at its default in place of
   5e-14, in about 40 % more time. The agreement bench and the dc record now carry the 200 fF, and with it all five
   levels of the record ran through. That is one run at each level, and the cause inside the simulator is still
   not found.

Second OTA's swing sweep stopped on a mismatch sample (ota2_ac inside the cal bench, tt sample 7)
   Once ota2_ac no longer fell back on transient operating points, its swing sweep from -4 to +4 mV solved its
   first point from the nodesets with the output already at a rail, and at tt the mismatch sample 7 of the cal
   bench stopped there ("Timestep too small; vinp = -0.004", make datasheet-plots at 19:20), so its model had no
   second OTA gain and the offset rows would have had no value in CI. Each half of the sweep now starts at 0 V, the
   operating point that the ac run had found, and steps outwards. ota2_ac then ran at every one of 20 mismatch
   samples at each corner (swing gain 58.53 to 58.80 dB at tt, 58.21 to 58.61 at slow_cold, 56.59 to 57.18 at
   fast_hot, hand runs of signoff sim with --samples 20), and gave the same figures without mismatch (58.66 dB
   at tt, 54.74 dB at ff_hot_low). With mismatch, the centre gain of a sample whose offset drives
   the open-loop output off centre reads as low as 33.7 dB; the model takes only the swing gain, so this figure
   is not used.

Records and CI runs of the review repairs
-----------------------------------------

The first integrator's configuration on two clean clones
   Run 1: a clean clone of commit aec8206, ``make cosim gds merged`` and then ``signoff run signoff/int1.toml``
   alone, 18:39 to 18:42 on 2026-12-24 beside four record runs: SIGNOFF PASS, 5 passed (pex, lvs, drc, spec 3 of 3,
   faults 2 of 2), 140.9 s. Run 2: the CI run of commit d8de5a4 (``.ci/run`` on a clean clone with an empty HOME,
   every configuration side by side): SIGNOFF PASS, 5 passed, spec 180 s and faults 185 s. It passed a third time
   in the CI run of 9e0e4de (spec 149 s, faults 152 s). Both of its faults' layout builds ran together in every
   run, each in its own TMPDIR.

CI over 45 minutes (CI run of 9e0e4de)
   The CI run of 9e0e4de took 3,220 s with one record run beside it (README, Simulation time). The top and tone
   benches, each one ngspice thread, took about 45 minutes of wall time against about 30 in the run of 8ae99a2,
   and the agreement bench found a place only at 28 minutes and ended at 50.6. The work added under the review
   repairs is about 60 extra offset-deck runs in cal, seven more model conversions in each sndr run and the
   crossings configuration, and the wake-up runs now overlap the long benches from the start. A run with
   nothing beside it was not made, so whether it fits in 45 minutes is not known; starting the agreement bench
   with the long benches, or moving work out of the whole-modulator benches, is the next step.

Top bench stopped at fast_hot (CI run of commit d8de5a4)
   The CI run of d8de5a4 ended red: the top bench at fast_hot stopped 7.002 us into its run, 2 ns after a falling
   clock edge 22 cycles in, with a timestep too small and no node named. tt and slow_cold ran through, and every
   other row of the modulator's configuration was met. The same stop at a clock edge had been seen in the
   agreement deck at +0.9 of full scale and in the 10 ohm full-period tone record, where the clock pin held only
   its 50 fF wire estimate behind the buffer's 500 ohm, a 25 ps pole inside a 1 ns edge. The top deck now carries
   the clock buffer's own 200 fF at the clock pin as those decks do. The cause was not narrowed further (the
   run's log names no node). In the CI run of 9e0e4de the top bench ran through at all three corners with the
   same density errors at tt and slow_cold as before (0.00859 and 0.0125), 0.00859 at fast_hot and 477.2 uW at
   tt (477.2 before), and the modulator's configuration passed 30 of 30 rows with both faults caught.

Power at tt against the plan
   With the replica CMFB reference in the first OTA the top bench reads 477.2 uW at tt (CI run of d8de5a4) where it
   read 422.0 uW before (CI run of 8ae99a2): the reference's replica branch adds about 50 uA. The plan's power line
   (about 340 uA, 410 uW) does not count it, and its contact-range estimate (about 467 uW in all, 45 uW for the
   15 % bias step) now comes to about 522 uW against the 500 uW row. The plan's number is out of date here; the
   contact range's power has to be found in the CMFB reference (a replica at a fraction of the current) or
   elsewhere before that range is built, and this was not done under the review repairs.

Full-period tone records on the current circuits (make tone-record)
   On a clean clone of commit 6f8406c, started 18:34 beside other runs, the 20 ohm record ran through by 21:07
   (95.4 dB, second harmonic -96.0 dBc, third -117.4 dBc, noiseless transient), and the 10 ohm record stopped at
   156.1 us, 768 cycles in, at a rising clock edge with a timestep too small (trouble at vinp). Both record decks
   now carry the clock buffer's 200 fF at the clock pin, as the agreement and dc-record decks do, and the 10 ohm
   record was run again on commit d8de5a4 (README, Tone).

First integrator at 70 C
------------------------

Settling judged against the output at the end of p2 (int1_step, every corner)
   The step bench took its final value 0.5 ns before p2 fell, about 96 ns after the transfer began, while the
   output was still moving, so the band was centred on a value the output had not reached and a slow tail
   inside it read as settled. With the
   transfer phase lengthened to 196 ns (clock high 99 ns in a 300 ns period, p1, the edges and the input and DAC
   timing within their phases as before) the same circuit settled in 88.5 ns at slow_cold (code 31), not
   76.1 ns, and in 98.9 ns at ss, 1.08 V, 70 C with passives wcs. The bench now runs with the lengthened phase.

UGBW and settling short with slow and typical transistors at 70 C (ota1_ac, int1_step, crossings)
   The sign-off corners pair ss with 0 C and ff with 70 C, and no run had put slow or typical transistors at
   70 C. There the UGBW was 24.3 MHz (ss, 1.08 V, passives wcs) and 28.5 MHz (tt, 1.08 V), against 30. The
   pair runs near weak inversion, so its gm per current falls with kT/q (gm/Id 23 at tt, 25.6 at slow_cold,
   21.0 at ss and 70 C), the bias is vrefn over rppd and falls with the slow resistor, and the MIM Cc grows with
   the slow capacitor. Scaling the whole OTA's current showed that the UGBW there follows the current about in
   proportion, so 30 MHz needed about 1.24 times the current there, while the power row at tt left room for
   about 1.05 times.

   The OTA now runs every branch at 1.14 times the bias cell's current (xmbias at 7 um, xmrs at 3.5 um so that
   the output cascode gate stays where it was), paid for by running the CMFB reference's replicas at four times
   their length, which cuts them to a fraction of their current and keeps the OTA's own supply current at tt
   within 7 uA of the old one, and the output common mode within 5 mV at tt and fast_hot and 6 mV higher at
   slow_cold. The class AB mirror xm8 into xm6 is 0.85 um long in place of 1 um: its pole at gp and gn set the p1
   margin, which rose by 2 to 4 degrees. On the extracted layout the integrator now settles in 55.4, 75.2 and
   51.2 ns (tt, slow_cold, fast_hot) and in 74.0 ns at tt, 1.08 V, 70 C, with UGBW 39.5, 36.5 and 36.6 MHz,
   30.8 MHz at tt, 1.08 V, 70 C and 31.0 MHz at ff, 1.32 V, 70 C with passives wcs (28.1 before), which mends
   that crossing.

   Slow transistors at 70 C with passives wcs stay short: 26.6 MHz and 92.2 ns. Three attempts are recorded in
   reviews/ota1_hot. A larger nulling resistor lifts the open-loop gain near crossover and brought the settling
   there to 76 ns, but its zero falls below the crossover at 0 C, where the second stage's gm is higher, and the
   doublet's tail took slow_cold past 80 ns from 9.1 um on. A smaller Cc or more bias moved the UGBW at that
   corner by less than their share. An rsil section in Rz (positive temperature coefficient) gained 1.6 MHz in
   ac, and its thermal node made the integrator's transients 3.5 times slower and stop at slow_cold. Both rows
   stay open for that corner, with tt, 1.08 V, 70 C met in the same rows of the crossings configuration.

   The change costs in-band noise at fast_hot, 10.78 uVrms against 9.63 before (estimate from .noise on the
   schematic, an open row already), from the higher current and the shorter mirror. The class AB headroom at
   the swing ends improved slightly (-109, -105 and -125 mV against -113, -108 and -126). Keeping xmrs at 4 um
   had raised the cascode gate with the current and cost 25 mV of it. The p1 margin at ss, 1.08 V, 0 C with
   passives bcs is 42.6 degrees against 40.1, still short. In the CI run of commit 6a28a9f the top bench read
   485.2 uW at tt (477.2 before), and the wake-up bench put y1's settled common mode at +9.8, -13.4 and +12.7 mV
   (tt, slow_cold, fast_hot) against +6.2, -16.5 and +13.6 before: the row of +/-10 mV still holds at tt, with
   0.2 mV to spare.
