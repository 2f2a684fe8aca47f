Crossings
=========

The corners of the specification pair slow transistors with cold and a low supply, and fast transistors with hot
and a high supply. The crossings run each block's shortest bench once where those pairings break. ``make
crossings`` (``reviews/crossings.toml``, outside CI) takes fast transistors at 70 C on the low supply and passives
at the opposite end from the transistors. ``make crossings-grid`` takes the first integrator's three benches
(ota1_ac, ota1_loop, int1_step) at every crossing of 1.08 and 1.32 V with 0 and 70 C, for tt, ss and ff
transistors, each with slow, typical and fast passives. The first integrator is extracted as in the sign-off.
The worst cases are kept as rows, each at its own crossing, in the crossings configuration
(signoff/crossings.toml), which CI runs with every other configuration.

========================  ===========================================================
Crossing                  Conditions
========================  ===========================================================
ff_hot_low                ff, 1.08 V, 70 C, resistors and capacitors bcs
ss_passive_fast           ss, 1.08 V, 0 C, resistors and capacitors bcs
ff_passive_slow           ff, 1.32 V, 70 C, resistors and capacitors wcs
ss_hot_low                ss, 1.08 V, 70 C, resistors and capacitors wcs
tt_hot_low                tt, 1.08 V, 70 C, typical resistors and capacitors
tt_hot_low_slow           tt, 1.08 V, 70 C, resistors and capacitors wcs
ff_hot_low_slow           ff, 1.08 V, 70 C, resistors and capacitors wcs
tt_cold_low_fast          tt, 1.08 V, 0 C, resistors and capacitors bcs
========================  ===========================================================

The first three are the crossings of ``make crossings``; the other five are the grid's worst cases that the
crossings configuration keeps as rows.

Every block at three crossings
-----------------------------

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
notes). The first OTA has changed since this run (next section), so its figures here are those of the earlier
OTA, and the settling figures were read against the output at the end of p2.

First integrator over supply and temperature
--------------------------------------------

One ``make crossings-grid`` run on the circuits of commit 6a28a9f, 09:32 to 09:58 on 2026-12-25, beside three
wake-up bench runs (solver without KLU, as in ``reviews/crossings.toml``; ota1 and sc1 extracted with their
fingers merged, every other cell from its schematic). Each figure is the worst of trim codes 0, 16 and 31. The
margin is the worst of both phases, and the settling is measured to the value that the output settles to in a
196 ns transfer phase (int1_step). Misses are in bold.

===========  ========  ======  ====  =======  ========  ==========  =============  ===========
Transistors  Passives  Supply  Temp  Gain dB  UGBW MHz  Margin deg  CM margin deg  Settling ns
===========  ========  ======  ====  =======  ========  ==========  =============  ===========
tt           wcs       1.08 V  0 C   72.4     39.7      52.3        102.4          72.0
tt           wcs       1.08 V  70 C  67.4     **28.1**  55.5        103.9          78.4
tt           wcs       1.32 V  0 C   76.6     41.9      52.0        100.3          65.5
tt           wcs       1.32 V  70 C  72.2     **29.6**  57.9        100.9          62.7
tt           typical   1.08 V  0 C   71.7     43.3      49.0        102.8          59.3
tt           typical   1.08 V  70 C  65.6     30.8      51.3        104.6          74.0
tt           typical   1.32 V  0 C   76.1     45.8      49.9        100.4          56.0
tt           typical   1.32 V  70 C  70.8     32.4      54.4        101.0          63.9
tt           bcs       1.08 V  0 C   70.8     47.7      **44.7**    103.4          52.0
tt           bcs       1.08 V  70 C  63.2     33.8      46.6        105.7          65.5
tt           bcs       1.32 V  0 C   75.5     50.4      47.0        100.5          53.6
tt           bcs       1.32 V  70 C  68.6     35.6      50.5        101.3          56.2
ss           wcs       1.08 V  0 C   73.1     36.5      50.9        102.4          75.2
ss           wcs       1.08 V  70 C  68.5     **26.6**  52.4        103.8          **92.2**
ss           wcs       1.32 V  0 C   77.0     38.8      52.8        99.8           66.7
ss           wcs       1.32 V  70 C  73.0     **28.1**  55.7        100.5          78.4
ss           typical   1.08 V  0 C   72.5     40.1      47.1        103.0          69.9
ss           typical   1.08 V  70 C  67.0     **29.3**  48.1        104.6          **80.9**
ss           typical   1.32 V  0 C   76.6     42.6      50.2        100.0          55.5
ss           typical   1.32 V  70 C  71.7     31.0      52.1        100.7          70.1
ss           bcs       1.08 V  0 C   71.7     44.5      **42.6**    103.7          63.4
ss           bcs       1.08 V  70 C  64.8     32.3      **43.8**    105.8          69.9
ss           bcs       1.32 V  0 C   76.0     47.3      46.7        100.2          53.1
ss           bcs       1.32 V  70 C  69.7     34.5      48.5        101.0          60.4
ff           wcs       1.08 V  0 C   71.7     43.1      52.1        102.7          68.8
ff           wcs       1.08 V  70 C  66.0     **29.6**  58.4        104.1          67.3
ff           wcs       1.32 V  0 C   76.2     45.2      50.8        100.9          61.7
ff           wcs       1.32 V  70 C  71.1     31.0      59.3        101.3          62.4
ff           typical   1.08 V  0 C   71.0     46.7      49.7        103.0          57.2
ff           typical   1.08 V  70 C  64.0     32.1      54.3        104.8          64.9
ff           typical   1.32 V  0 C   75.7     49.1      49.4        100.9          55.0
ff           typical   1.32 V  70 C  69.4     33.7      56.3        101.4          52.4
ff           bcs       1.08 V  0 C   70.0     50.9      46.2        103.6          53.0
ff           bcs       1.08 V  70 C  61.1     34.9      50.0        105.8          61.2
ff           bcs       1.32 V  0 C   75.0     53.7      47.1        101.0          53.2
ff           bcs       1.32 V  70 C  66.9     36.6      53.0        101.6          51.2
===========  ========  ======  ====  =======  ========  ==========  =============  ===========

The bandwidth is lowest at 70 C with slow passives and the low supply, for every transistor corner: the input
pair's gm per current falls with kT/q, the bias current is vrefn over rppd and falls with the slow resistor, and
the MIM Miller capacitor grows with the slow capacitor. The margin is lowest at 0 C with fast passives and the low
supply, the other end of the same ratio. The settling misses only with slow transistors at 70 C on the low
supply.

Misses
------

The crossings configuration holds each miss at its worst crossing, and each stands in signoff/pending.

- The first OTA's UGBW at 1.08 V, 70 C with wcs passives is 26.6 MHz (ss), 28.1 MHz (tt) and 29.6 MHz (ff)
  against the specification's 30 MHz (row crossing_hot_ugbw_slow_passives). With typical passives tt reaches
  30.8 MHz there (row crossing_hot_ugbw, met), and ff at 1.32 V with wcs passives 31.0 MHz (row
  crossing_ota1_ugbw, met since the OTA runs at 1.14 times its bias).
- The first integrator settles in 92.2 ns at ss, 1.08 V, 70 C with wcs passives against 80 ns (row
  crossing_hot_settling_slow_transistors). tt at 1.08 V and 70 C settles in 74.0 ns with typical passives and
  78.4 ns with wcs passives (row crossing_hot_settling, met).
- The first integrator's margin at 1.08 V and 0 C with bcs passives is 42.6 degrees (ss) and 44.7 degrees (tt)
  against 45 (row crossing_ota1_phase_margin).

Three attempts on the rows at 70 C are recorded in reviews/ota1_hot and summed up in the design notes. A larger
nulling resistor brought the settling at ss, 1.08 V, 70 C inside 80 ns and took slow_cold past it, a smaller Cc
or more bias moved the bandwidth by less than their share, and an rsil section in Rz made the transients too
slow to run. A bias whose gm tracks 1/Cc over the passive corners would need a reference current set by a
capacitor, which the static benches (ac, loop, noise) cannot bias, and was not tried.

The second OTA's gain over the y2 swing, 48.8 dB at ff_hot_low in the first run, is 54.7 dB since its output
branch carries one unit and its PMOS cascode was widened (design notes), and its row is met there.

The DAC's vcm return settles in 80 ns at ff_passive_slow, where no row applies; it is well inside the 100 ns phase
but the slowest figure of that bench at any corner run.
