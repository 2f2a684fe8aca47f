Crossings
=========

The corners of the specification pair slow transistors with cold and a low supply, and fast transistors with hot
and a high supply. The crossings run each block's shortest bench once where those pairings break: fast transistors
at 70 C on the low supply, and passives at the opposite end from the transistors. They are run by ``make
crossings`` from ``reviews/crossings.toml``, outside CI, with the first integrator extracted as in the sign-off.
The rows in that file copy the specification's limits and the project's own.

========================  ===========================================================
Crossing                  Conditions
========================  ===========================================================
ff_hot_low                ff, 1.08 V, 70 C, resistors and capacitors bcs
ss_passive_fast           ss, 1.08 V, 0 C, resistors and capacitors bcs
ff_passive_slow           ff, 1.32 V, 70 C, resistors and capacitors wcs
========================  ===========================================================

Results
-------

Every figure below is from one ``make crossings`` run on this machine (schematic cells, ota1 and sc1 extracted).
The first integrator's benches ran from the commit that brought in the third noise attempt of the first OTA
(6cb4f48), the other blocks' benches from the commit before it (000b4c9), whose cells for those blocks are the
same. Misses are in bold.

==========================  ================  ==========  ===============  ===============
Figure                      Limit             ff_hot_low  ss_passive_fast  ff_passive_slow
==========================  ================  ==========  ===============  ===============
ota1_ac.dc_gain_db          >= 60             64.75       73.38            73.39
ota1_ac.ugbw_mhz            >= 30             33.39       40.84            **28.26**
ota1_loop.pm_deg            >= 45             47.24       **40.87**        58.09
ota1_loop.cm_pm_deg         >= 45             104.3       102.4            100.7
int1_step.settle_ns         <= 80             63.39       66.79            63.38
int1_plate.plate_error_pct  <= 0.1            0.000434    0.002232         0.0002955
ota2_ac.dc_gain_db          no row            55.51       57.03            56.27
ota2_ac.dc_gain_db_swing    >= 50 (own)       **48.77**   54.3             55.13
ota2_ac.gbw_mhz             no row            53.87       62.72            42.79
ota2_loop.pm_deg            >= 45             65.16       66.16            65.87
ota2_loop.cm_pm_deg         >= 45             87.85       88.2             87.13
comparator.decision_ns      no row            0.843       1.443            0.616
comparator.resolution_mv    no row            0.5         0.5              0.5
comparator.wrong_decisions  no row            0           0                0
dac.settle_ns               no row            14.52       24.39            14.96
dac.settle_vcm_ns           no row            52.92       38.05            80.26
clock.phase_min_ns          >= 90             97.31       96.42            97.05
clock.gap_min_ns            >= 0              0.313       0.4987           0.216
bias_start.iref_ua          >= 2.5            5.667       5.668            4.691
bias_start.ib_settled_ua    4.4 to 6.1 (own)  5.667       5.668            4.691
bias_start.vcm_v            no row            0.6         0.6              0.6
==========================  ================  ==========  ===============  ===============

Misses
------

Three figures miss a row at the crossings. None of them is mended yet; each stands in signoff/pending.

- The first OTA's UGBW is 28.3 MHz at ff_passive_slow against the specification's 30 MHz, most likely because the
  reference current is vrefn across an rppd resistor. At the slow resistor corner the bias falls to 4.69 uA, while
  the slow capacitor corner makes Cc larger. A bias resistor of another kind, or a Cc that tracks it, would hold
  the bandwidth.
- The first integrator's margin is 40.9 degrees at ss_passive_fast against the specification's 45. There the fast
  resistor corner raises the bias to 5.67 uA and the fast capacitor corner shrinks Cc, so the crossover moves up
  towards the class AB stage's poles while its slow transistors keep those poles low.
- The second OTA's gain over the y2 swing is 48.8 dB at ff_hot_low against the project's own 50 dB row. Its cause
  is not examined yet. A similar loss at the swing limit in an earlier hand run came from the PMOS cascode (design
  notes).

The DAC's vcm return settles in 80 ns at ff_passive_slow, where no row applies; it is well inside the 100 ns phase
but the slowest figure of that bench at any corner run.
