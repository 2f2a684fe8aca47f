Crossings
=========

The corners of the specification pair slow transistors with cold and a low supply, and fast transistors with hot
and a high supply. The crossings run each block's shortest bench once where those pairings break: fast transistors
at 70 C on the low supply, and passives at the opposite end from the transistors. They are run by ``make
crossings`` from ``reviews/crossings.toml``, outside CI, with the first integrator extracted as in the sign-off.
The rows in that file copy the specification's limits and the project's own. The three rows that missed at the
crossings in the first run are also kept, each at its own crossing, in the crossings configuration
(signoff/crossings.toml), which CI runs with every other configuration.

========================  ===========================================================
Crossing                  Conditions
========================  ===========================================================
ff_hot_low                ff, 1.08 V, 70 C, resistors and capacitors bcs
ss_passive_fast           ss, 1.08 V, 0 C, resistors and capacitors bcs
ff_passive_slow           ff, 1.32 V, 70 C, resistors and capacitors wcs
========================  ===========================================================

Results
-------

Every figure below is from one ``make crossings`` run of commit aec8206 on this machine, 18:52 to 19:03 on
2026-12-24, side by side with other runs (ota1 and sc1 extracted with their fingers merged, every other cell from
its schematic). The second OTA's swing sweep was split into two halves from 0 V after this run; at ff_hot_low the
split sweep gave the same 54.74 dB (hand run of signoff sim on the crossings configuration). Misses are in bold.

==========================  ================  ==========  ===============  ===============
Figure                      Limit             ff_hot_low  ss_passive_fast  ff_passive_slow
==========================  ================  ==========  ===============  ===============
ota1_ac.dc_gain_db          >= 60             64.88       73.44            73.46
ota1_ac.ugbw_mhz            >= 30             33.20       40.56            **28.11**
ota1_loop.pm_deg            >= 45             46.51       **40.12**        57.34
ota1_loop.cm_pm_deg         >= 45             104.2       102.3            100.6
int1_step.settle_ns         <= 80             62.40       68.34            62.48
int1_plate.plate_error_pct  <= 0.1            0.000426    0.00270          0.000264
ota2_ac.dc_gain_db          no row            57.92       59.17            58.47
ota2_ac.dc_gain_db_swing    >= 50 (own)       54.74       58.04            57.69
ota2_ac.gbw_mhz             no row            51.84       60.57            41.21
ota2_loop.pm_deg            >= 45             61.83       62.75            62.84
ota2_loop.cm_pm_deg         >= 45             86.52       86.92            85.73
comparator.decision_ns      no row            0.843       1.443            0.616
comparator.resolution_mv    no row            0.5         0.5              0.5
comparator.wrong_decisions  no row            0           0                0
dac.settle_ns               no row            14.52       24.40            14.96
dac.settle_vcm_ns           no row            52.92       38.05            80.26
clock.phase_min_ns          >= 90             97.31       96.42            97.05
clock.gap_min_ns            >= 0              0.313       0.4987           0.216
bias_start.iref_ua          >= 2.5            5.667       5.668            4.691
bias_start.ib_settled_ua    4.4 to 6.1 (own)  5.667       5.668            4.691
bias_start.vcm_v            no row            0.6         0.6              0.6
==========================  ================  ==========  ===============  ===============

The first run (first integrator from commit 6cb4f48, other blocks from 000b4c9) read 28.26 MHz, 40.87 degrees and
48.77 dB for the three figures that missed. Since then the benches' common-mode loops have the circuit's gain,
the first OTA has its replica CMFB reference, and the second OTA was rebuilt for the top of its swing (design
notes).

Misses
------

Two figures miss a row at the crossings; each is a row of the crossings configuration and stands in
signoff/pending.

- The first OTA's UGBW is 28.1 MHz at ff_passive_slow against the specification's 30 MHz. The reference current
  is vrefn across an rppd resistor, so at the slow resistor corner the bias falls to 4.69 uA, while the slow
  capacitor corner makes Cc larger and gm per current falls at 70 C.
- The first integrator's margin is 40.1 degrees at ss_passive_fast against the specification's 45. There the fast
  resistor corner raises the bias to 5.67 uA and the fast capacitor corner shrinks Cc, so the p1 crossover moves
  up to 41.8 MHz, towards the class AB stage's poles, which the slow transistors keep low.

The two are the ends of one ratio, the first stage's gm over Cc: a smaller Cc or more tail current mends the first
by breaking the second. A bias whose gm tracks 1/Cc over the passive corners (a reference current set across a
capacitor rather than a resistor) or a faster class AB stage would hold both, and neither was tried.

The second OTA's gain over the y2 swing, 48.8 dB at ff_hot_low in the first run, is 54.7 dB since its output
branch carries one unit and its PMOS cascode was widened (design notes), and its row is met there.

The DAC's vcm return settles in 80 ns at ff_passive_slow, where no row applies; it is well inside the 100 ns phase
but the slowest figure of that bench at any corner run.
