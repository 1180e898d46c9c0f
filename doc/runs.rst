Recorded runs
=============

The figures in the two model sections, "Extracted core" and "Crossings" have the drawn
core extracted in place, and the model sections also hold figures of the behavioural
model, which their tables name. So do the power-up runs and the sign-off runs of the
power-up change and of the substrate tie diffusion. Every other figure is from the schematic: the leaf
cells netlisted by xschem, with junction areas and estimated wire loads, simulated in
ngspice 45 with the IHP SG13G2 models. The sign-off run of the substrate tie diffusion
was made on 2026-12-26, the power-up runs on 2026-12-25, the
model runs on 2026-12-24 and the runs after them on 2026-12-23. The core rework runs name their commit, and the
sections after them were made on the source of commit e1bd755, the first circuit.

Sign-off run of the substrate tie diffusion
-------------------------------------------

``.ci/run`` on a clean clone of commit 43ea5be, whose core has substrate tie diffusion
between the transconductor rows (design notes, substrate ties of the transconductor
array), ran ``signoff run signoff/balix.toml`` whole, extracted core. It ended SIGNOFF
OPEN with im3_margin and the followers' one-emitter fault pending; its spec check took
18.2 minutes and its faults 8.7 minutes of wall time. Every row reads as in the sign-off
run of the power-up change below, to the precision of that table, but function at
ss_3v0_m40 (3.281 against 3.280 dB) and im3_margin. OP1dB and the gains of the model
bench are those of 3374f9d to the last digit. The model's OIP3 and the block OIP3s from
which the bench fits it moved:

=======================================  ========================  ========================  ========================
Figure, model bench                      tt, 3374f9d / 43ea5be     ss_3v0_m40                ff_3v6_85
=======================================  ========================  ========================  ========================
im3_margin, OIP3 - OP1dB (dB)            13.922 / 14.019           16.033 / 15.919           13.396 / 13.370
OIP3 (dBm)                               10.844 / 10.941           13.421 / 13.307           9.512 / 9.486
IM3 slope (dB/dB)                        2.986 / 2.972             3.235 / 3.102             3.136 / 3.164
OIP3 - OP1dB, 10 dB under OP1dB (dB)     12.721 / 12.714           13.514 / 13.512           11.959 / 11.957
IM3 at 20 mV (dBc)                       -63.459 / -63.541         -61.831 / -61.801         -66.321 / -66.303
TCA alone, OIP3 (dBm)                    23.861 / 24.042           29.201 / 28.742           21.640 / 21.264
TIA alone, OIP3 (dBm)                    13.614 / 13.707           15.240 / 15.200           12.141 / 12.088
followers alone, OIP3 (dBm)              13.894 / 13.739           15.901 / 15.876           11.993 / 11.992
=======================================  ========================  ========================  ========================

The two netlists differ by 6.5 to 7.3 fF on each gate track. The 3:1 reading is taken at
the lowest pair of levels 3 dB apart (10 and 14 mV at tt and ff_3v6_85, 7 and 10 mV at
ss_3v0_m40), where the model's IM3 lies 69 to 82 dBc down (43ea5be). There the reading
moved by up to 0.11 dB, while the IM3 at 20 mV moved by 0.08 dB at most. At tt the row
is met by 0.02 dB, less than that movement.

Power-up breakdown
------------------

The powerup bench ramps vcc linearly from 0 to 3.6 V with the LO and IF ports idle
behind their 50 ohm and reads the Vce of every npn13G2 from the end of the ramp over the
next 10 us, extracted core, at each corner's process and temperature at 3.6 V and at
ff, 3.6 V, -40 C. Before is ``signoff sim`` of the bench (commit dc2ed8e) on the netlists
of commit d5ce6b3, after is the sign-off run of commit 3374f9d below.

======  ==============  ==============  ==============  ==============
Ramp    tt, 27 C        ss, -40 C       ff, 85 C        ff, -40 C
        before / after  before / after  before / after  before / after
        (V)             (V)             (V)             (V)
======  ==============  ==============  ==============  ==============
10 ns   2.733 / 1.202   2.876 / 1.291   2.571 / 1.231   2.648 / 1.284
100 ns  1.903 / 1.173   1.847 / 1.247   1.904 / 1.102   1.884 / 1.226
300 ns  2.145 / 1.177   2.070 / 1.250   1.615 / 1.106   2.016 / 1.227
1 us    1.272 / 1.143   1.310 / 1.223   1.242 / 1.080   1.300 / 1.201
1 ms    1.196 / 1.140   1.228 / 1.213   1.163 / 1.077   1.220 / 1.195
======  ==============  ==============  ==============  ==============

Before, the quad set the 10 ns figures and the level follower Q5 the 100 ns and 300 ns
ones. After, the quad sets the 10 ns figure at tt and ss_3v0_m40, Q5 at ff_3v6_85 and the
TIA's reference device Qr at ff, -40 C, and Q11, which rests at 1.4 Vbe, sets the rest.
Ramps between the bench's five, ``signoff sim`` of the same bench on commit 3374f9d:

======  ==============  ==============
Ramp    ss, -40 C (V)   ff, -40 C (V)
======  ==============  ==============
3 ns    1.328, quad     1.306, quad
20 ns   1.258, quad     1.300, Q5
50 ns   1.250, Q11      1.283, Qr
200 ns  1.249, Q11      1.227, Q11
500 ns  1.249, Q11      1.226, Q11
======  ==============  ==============

Sign-off run of the power-up change
-----------------------------------

``signoff run signoff/balix.toml`` on 6 cores on the netlists of commit 3374f9d,
extracted core, ended SIGNOFF FAIL only because the two powerup rows were still listed
in signoff/pending, which was then cleared. Its spec check took 17.5 minutes and its
faults 7.6 minutes of wall time. im3_margin and the followers' one-emitter fault stay
pending, and the start-up fault was caught.

==========================  =======  ==========  =========  ==========
Row                         tt       ss_3v0_m40  ff_3v6_85  Limit
==========================  =======  ==========  =========  ==========
function (dB)               0.721    3.280       -2.337     >= -3
conversion_gain (dB)        0.754    3.314       -2.284     >= -3
compression (dB)            0.033    0.015       0.054      <= 1
im3_margin, model (dB)      13.92    16.03       13.40      >= 14
lo_leakage, worst (dB)      32.20                           >= 30
output_return_loss (dB)     16.25    17.17       15.33      >= 10
breakdown, 3.6 V (V)        1.423    1.452       1.386      <= 1.5
power (mW)                  88.97                           <= 90
tia_stability (deg)         71.7     73.4        72.0       >= 45
replica_stability (deg)     69.7     73.6        65.7       >= 45
bias_startup, 10 ns (us)    3.49     5.31        2.30       <= 10
bias_startup, 1 ms (us)     0        0           0          <= 10
model_agreement (dB)        0.008    0.040       0.009      <= 0.5
powerup_breakdown (V)       1.202    1.291       1.231      <= 1.5
flatness, model (dB)        1.01     1.29        0.83       <= 1, stretch
==========================  =======  ==========  =========  ==========

powerup_breakdown_cold read 1.284 V. The worst LO leakage sample is 6 of 16, and the
wanted sideband of the 16 samples lies between -22.02 and -22.36 dBm. The powerup bench
took 11.5 CPU minutes over its 20 runs, and the whole spec check 102 CPU minutes
(``tools/run_times.py``).

Behavioural model (make model-check)
------------------------------------

The model bench ran on commit 3374f9d at the three corners side by side, with the
extracted core in every block run, as the first step of ``make model-check``. The whole
step took 6 minutes of wall time, and its figures are those of the sign-off run's
model bench to the last digit. The block figures are the transistors' own, the rest the
model's. OIP3 is the 3:1 reading of the im3 bench's rule.

=======================================  ========  ==========  =========
Figure                                   tt        ss_3v0_m40  ff_3v6_85
=======================================  ========  ==========  =========
transistor gain, 20 MHz (dB)             0.754     3.314       -2.284
model gain, 20 MHz (dB)                  0.746     3.274       -2.275
gain error (dB)                          0.008     0.040       0.009
OP1dB (dBm)                              -3.079    -2.612      -3.884
OIP3 (dBm)                               10.844    13.421      9.512
OIP3 - OP1dB (dB)                        13.922    16.033      13.396
IM3 slope (dB/dB)                        2.986     3.235       3.136
lower level of the OIP3 pair (mV)        10.000    7.000       10.000
highest floor (dBm)                      -115.553  -113.805    -111.175
tone 10 dB under OP1dB (dBm)             -13.130   -12.682     -13.933
OIP3 there (dBm)                         9.642     10.901      8.075
OIP3 - OP1dB there (dB)                  12.721    13.514      11.959
IM3 at 20 mV (dBc)                       -63.459   -61.831     -66.321
IM3 at 40 mV (dBc)                       -50.108   -46.144     -53.531
flatness, 10 to 200 MHz (dB)             1.012     1.295       0.830
gain at 10 MHz (dB)                      0.620     3.053       -2.335
gain at 200 MHz (dB)                     1.632     4.347       -1.505
TCA alone, OIP3 (dBm)                    23.861    29.201      21.640
TIA alone, OIP3 (dBm)                    13.614    15.240      12.141
followers alone, OIP3 (dBm)              13.894    15.901      11.993
TCA share of compression at OP1dB (dB)   0.015     0.007       0.034
TIA share (dB)                           0.488     0.696       0.382
followers share (dB)                     0.785     0.673       0.803
block: TIA IM3, 0.15 V tones (dBc)       -65.498   -68.854     -62.288
block: TIA IM3, 0.30 V tones (dBc)       -50.863   -52.518     -48.566
block: load IM3, 0.15 V tones (dBc)      -59.506   -63.494     -55.680
block: load IM3, 0.30 V tones (dBc)      -44.990   -48.163     -41.320
block: transimpedance at 2.44 GHz (ohm)  562.453   501.273     568.432
block: quad transconductance (mS)        4.408     6.596       3.115
=======================================  ========  ==========  =========

Model against transistors (make model-check)
--------------------------------------------

The check step of the same target ran the model at every level of the ``make im3`` runs
on commit 3374f9d, with the card that the model bench fitted at each corner, and set the
two side by side. The levels of the 3:1 reading are marked. At ff_3v6_85 the model's IM3
agrees with the transistors' within 0.51 dB at every level. At tt it agrees within 0.50
dB but for the lower product at 10 mV, which it reads 1.18 dB low, 11 dB over the
bench's floor. At ss_3v0_m40 it reads 1.8 to 2.1 dB high in the upper product and 2.9
dB in the lower at the levels of the 3:1 reading, so the model misses the 1 dB of design
review DR9 there and reads the main figure 1.1 dB low (16.03 against 17.12 dB). The
design notes give the attempt to mend it.

==========  ================================  ===========  =======  ==========
Corner      Figure                            Transistors  Model    Difference
==========  ================================  ===========  =======  ==========
tt          OP1dB (dBm)                       -3.22        -3.08    0.15
tt          10 mV, 3:1 pair, tone (dBm)       -26.63       -26.89   -0.26
tt          10 mV, 3:1 pair, lower IM3 (dBc)  -78.35       -79.53   -1.18
tt          10 mV, 3:1 pair, upper IM3 (dBc)  -75.90       -75.44   0.45
tt          14 mV, 3:1 pair, tone (dBm)       -23.71       -23.97   -0.26
tt          14 mV, 3:1 pair, lower IM3 (dBc)  -71.15       -71.61   -0.46
tt          14 mV, 3:1 pair, upper IM3 (dBc)  -69.89       -69.65   0.24
tt          20 mV, tone (dBm)                 -20.61       -20.88   -0.27
tt          20 mV, lower IM3 (dBc)            -64.21       -64.15   0.06
tt          20 mV, upper IM3 (dBc)            -63.51       -63.46   0.05
tt          28 mV, tone (dBm)                 -17.70       -17.98   -0.27
tt          28 mV, lower IM3 (dBc)            -57.82       -57.65   0.17
tt          28 mV, upper IM3 (dBc)            -57.35       -57.22   0.13
tt          40 mV, tone (dBm)                 -14.64       -14.92   -0.28
tt          40 mV, lower IM3 (dBc)            -50.82       -50.37   0.45
tt          40 mV, upper IM3 (dBc)            -50.42       -50.11   0.31
tt          47.6 mV, tone (dBm)               -13.15       -13.45   -0.29
tt          47.6 mV, lower IM3 (dBc)          -47.10       -46.61   0.50
tt          47.6 mV, upper IM3 (dBc)          -46.67       -46.29   0.38
ss_3v0_m40  OP1dB (dBm)                       -2.90        -2.61    0.28
ss_3v0_m40  10 mV, 3:1 pair, tone (dBm)       -24.16       -24.31   -0.15
ss_3v0_m40  10 mV, 3:1 pair, lower IM3 (dBc)  -79.30       -76.44   2.86
ss_3v0_m40  10 mV, 3:1 pair, upper IM3 (dBc)  -76.88       -75.09   1.79
ss_3v0_m40  14 mV, 3:1 pair, tone (dBm)       -21.24       -21.39   -0.15
ss_3v0_m40  14 mV, 3:1 pair, lower IM3 (dBc)  -72.33       -69.48   2.85
ss_3v0_m40  14 mV, 3:1 pair, upper IM3 (dBc)  -70.80       -68.74   2.06
ss_3v0_m40  20 mV, tone (dBm)                 -18.14       -18.30   -0.16
ss_3v0_m40  20 mV, lower IM3 (dBc)            -65.20       -62.20   2.99
ss_3v0_m40  20 mV, upper IM3 (dBc)            -64.10       -61.83   2.27
ss_3v0_m40  28 mV, tone (dBm)                 -15.23       -15.40   -0.17
ss_3v0_m40  28 mV, lower IM3 (dBc)            -58.16       -55.08   3.07
ss_3v0_m40  28 mV, upper IM3 (dBc)            -57.17       -54.73   2.43
ss_3v0_m40  40 mV, tone (dBm)                 -12.18       -12.37   -0.19
ss_3v0_m40  40 mV, lower IM3 (dBc)            -47.82       -46.61   1.21
ss_3v0_m40  40 mV, upper IM3 (dBc)            -46.40       -46.14   0.26
ss_3v0_m40  36.78 mV, tone (dBm)              -12.89       -13.08   -0.19
ss_3v0_m40  36.78 mV, lower IM3 (dBc)         -50.86       -48.72   2.14
ss_3v0_m40  36.78 mV, upper IM3 (dBc)         -49.60       -48.31   1.29
ff_3v6_85   OP1dB (dBm)                       -4.02        -3.88    0.13
ff_3v6_85   10 mV, 3:1 pair, tone (dBm)       -29.51       -29.94   -0.43
ff_3v6_85   10 mV, 3:1 pair, lower IM3 (dBc)  -84.14       -84.65   -0.51
ff_3v6_85   10 mV, 3:1 pair, upper IM3 (dBc)  -78.94       -79.11   -0.16
ff_3v6_85   14 mV, 3:1 pair, tone (dBm)       -26.59       -27.02   -0.43
ff_3v6_85   14 mV, 3:1 pair, lower IM3 (dBc)  -75.12       -75.16   -0.04
ff_3v6_85   14 mV, 3:1 pair, upper IM3 (dBc)  -72.76       -72.87   -0.11
ff_3v6_85   20 mV, tone (dBm)                 -23.50       -23.93   -0.44
ff_3v6_85   20 mV, lower IM3 (dBc)            -67.43       -67.26   0.16
ff_3v6_85   20 mV, upper IM3 (dBc)            -66.33       -66.32   0.01
ff_3v6_85   28 mV, tone (dBm)                 -20.58       -21.02   -0.44
ff_3v6_85   28 mV, lower IM3 (dBc)            -60.83       -60.62   0.21
ff_3v6_85   28 mV, upper IM3 (dBc)            -60.26       -60.19   0.07
ff_3v6_85   40 mV, tone (dBm)                 -17.51       -17.95   -0.44
ff_3v6_85   40 mV, lower IM3 (dBc)            -54.02       -53.73   0.29
ff_3v6_85   40 mV, upper IM3 (dBc)            -53.71       -53.53   0.17
ff_3v6_85   61.67 mV, tone (dBm)              -13.82       -14.28   -0.46
ff_3v6_85   61.67 mV, lower IM3 (dBc)         -45.39       -44.99   0.39
ff_3v6_85   61.67 mV, upper IM3 (dBc)         -45.16       -44.79   0.37
==========  ================================  ===========  =======  ==========

Extracted core
--------------

These runs simulate the main configuration with the drawn core extracted (capacitance
only, self-heating off in its npn13G2) and the other blocks on the schematic, with
``signoff sim`` at -j 4. The first layout is that of commit 95e9cb6, the second that of
commit 2bef7eb (paired quad rows).

=============================  =============  ==========  =========  ==========
Row                            tt             ss_3v0_m40  ff_3v6_85  Limit
=============================  =============  ==========  =========  ==========
conversion, first layout (dB)  0.31           3.51        -3.14      >= -3
conversion, second layout      1.00           4.12        -2.36      >= -3
lo_leakage, second layout      31.50                                 >= 30
output_return_loss (dB)        12.85          11.44       13.38      >= 10
breakdown at 3.6 V (V)         1.200          1.321       1.168      <= 1.5
power (mW)                     88.38                                 <= 90
tia_stability (deg)            77.0           77.9        77.6       >= 45
replica_stability (deg)        69.7           73.6        65.7       >= 45
M1 Vds margin, oppoint (V)     0.714          0.259       1.130      >= 0.2
=============================  =============  ==========  =========  ==========

The lo_leakage run used an IF of 17.1 mV, which puts the wanted sideband at -22.0 dBm.
Its 16 samples read, in order: 36.9, 40.5, 36.3, 38.7, 36.9, 34.6, 41.1, 49.2, 41.8,
47.9, 36.5, 48.2, 36.4, 31.5, 37.6 and 34.6 dB. With the first layout and 16.2 mV of
IF (wanted -23.3 to -22.9 dBm) the worst read 32.42 dB at sample 7. ``signoff run
signoff/balix_core.toml`` on the second layout ended SIGNOFF PASS (DRC, LVS,
extraction, core_conversion_gain at three corners, and the planted layout fault),
with an area of 0.306 mm2.

Crossings
---------

``make crossings`` ran on commit 0b94881 (second layout, extracted core, third cut of
the TIA and followers) at -j 3, after it first ran on commit 95e9cb6 (first layout).
Every figure is on the extracted core.

=======================  ==========  ==========  =========  =================  ================
Figure                   ff_3v0_85   ff_3v6_m40  ss_3v6_85  ss_3v0_m40_rc_bcs  ff_3v6_85_rc_wcs
=======================  ==========  ==========  =========  =================  ================
conversion (dB)          -2.36       1.27        -0.63      0.61               -0.16
output return loss (dB)  15.44       12.65       21.82      13.81              19.92
TIA phase margin (deg)   no op       72.3        74.5       78.1               71.0
replica margin (deg)     65.5        70.7        68.5       71.5               67.3
start-up, 10 ns (us)     2.43        3.05        3.80       3.49               3.48
M1 Vds margin (V)        0.717       0.895       0.940      0.226              1.174
TIA tail Vds (V)         1.05        1.35        1.60       0.72               1.66
follower sink Vds (V)    1.08        1.37        1.63       0.75               1.68
quad Vce, LO peak (V)    0.426       0.555       0.535      0.471              0.505
=======================  ==========  ==========  =========  =================  ================

Start-up after the 1 ms ramp read 0 at every crossing. The output match, which read 7.98
dB at ff_3v6_m40 and 8.88 dB at ss_3v0_m40_rc_bcs on commit 95e9cb6, now holds 12.65 dB
or more with the rppd series resistors (design notes, "Output match at two crossings").
The operating point of the tia_loop deck did not converge at ff_3v0_85 (dynamic gmin,
true gmin and source stepping all failed), so its phase margin there is not measured;
on commit 95e9cb6 the same crossing failed in the output_match deck instead and read
77.8 deg in tia_loop. That item stays in ``signoff/pending``.

Sign-off run of the merged circuit
----------------------------------

``.ci/run`` on a clean clone of commit cd38169 with an empty HOME took about 10 minutes
of wall time on 8 cores and ended SIGNOFF OPEN, with lo_leakage, im3_margin and
model_agreement on ``signoff/pending``. The planted start-up fault was caught. All
figures are schematic.

===========================  ======  ==========  =========  ==========
Row                          tt      ss_3v0_m40  ff_3v6_85  Limit
===========================  ======  ==========  =========  ==========
function (dB)                1.31    4.42        -1.79      >= -3
conversion_gain (dB)         1.50    4.56        -1.76      >= -3
compression (dB)             0.033   0.017       0.052      <= 1
lo_leakage, worst of 16      27.74                          >= 30
output_return_loss (dB)      12.81   11.42       13.35      >= 10
breakdown at 3.6 V (V)       1.199   1.366       1.167      <= 1.5
power (mW)                   88.38                          <= 90
tia_stability (deg)          73.9    75.0        74.5       >= 45
replica_stability (deg)      69.7    73.6        65.7       >= 45
bias_startup, 10 ns (us)     3.47    5.28        2.28       <= 10
bias_startup, 1 ms (us)      0       0           0          <= 10
===========================  ======  ==========  =========  ==========

Every npn13G2 has self-heating on in this run, so conversion and breakdown above are
the runs with self-heating on at every corner. The crossings, ``make im3`` and
``make oppoint`` have not run on this circuit. ``make oppoint`` on the merged circuit
before the TIA tail change (commit after the merge, schematic) gave the lowest margins
M1 0.30 V at ss_3v0_m40, quad Vce at the LO peak 0.45 V at ss_3v0_m40 and cascode Vce
0.46 V.

Core rework runs
----------------

These runs were made with ``signoff sim`` at -j 3 on the source of commit 9017142
(grounded TCA with M1 and M2 of 68/15.6 um and M3 and M4 of 48/11 um units, npn
cascode, 16 quad units a device, LO at 0.35 on the bases, vlob made in the quad) with
balix_tia and balix_outbuf as in the first circuit. They are schematic runs. Function,
output_match, breakdown, tia_loop and the sign-off itself were not rerun with this
core, so the figures for them in the next section belong to the first circuit.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_3v0_m40
     - ff_3v6_85
     - Limit
   * - lo_leakage, worst of 16 samples (dB)
     - 32.37
     -
     -
     - >= 30 dB
   * - conversion_gain (dB)
     - 1.94
     - 3.35
     - -0.27
     - >= -3 dB
   * - compression (dB)
     - 0.094
     - 0.318
     - 0.033
     - <= 1 dB
   * - replica_stability (deg)
     - 68.6
     - 72.1
     - 65.1
     - >= 45 deg
   * - bias_startup, 10 ns ramp (us)
     - 3.79
     -
     -
     - <= 10 us
   * - bias_startup, 1 ms ramp (us)
     - 0
     -
     -
     - <= 10 us
   * - power (mW)
     - 82.9
     -
     -
     - <= 90 mW

The 16 LO leakage samples read, in order of sample: 32.7, 36.4, 37.2, 32.4, 35.7, 37.0,
35.7, 46.4, 45.4, 43.9, 38.4, 45.9, 47.2, 36.2, 38.1 and 41.6 dB, with the wanted
sideband between -22.27 and -21.93 dBm (IF 15.1 mV peak per side). ``make lo-leakage``
writes the list and ``doc/lo_leakage_hist.png``. The attempts before it are in the design
notes. Five full 16-sample runs were made on this branch.

Headroom from ``make oppoint``. Every margin must be at least 0.2 V: Vds less the
overdrive for M1 and the replica M3R, Vce at the LO peak for the quad, and the lowest
Vce over the LO cycle for the cascode.

==========================  =====  ==========  =========
Figure (V)                  tt     ss_3v0_m40  ff_3v6_85
==========================  =====  ==========  =========
M1 Vds                      1.678  1.428       1.842
M1 overdrive                0.976  1.132       0.824
M1 margin                   0.701  0.296       1.018
M3R margin                  0.521  0.654       0.369
VB                          0.850  0.954       0.746
quad Vce, DC                0.527  0.549       0.439
quad Vce, LO peak           0.410  0.438       0.323
cascode Vce, DC             0.451  0.471       0.450
cascode Vce, lowest         0.448  0.466       0.449
level follower sink Vds     0.963  0.739       1.125
==========================  =====  ==========  =========

``make tca-dc`` with the grounded TCA:

==========================  =====  ==========  =========
Figure                      tt     ss_3v0_m40  ff_3v6_85
==========================  =====  ==========  =========
TCA current (mA)            6.69   11.24       3.97
A0, square law (V)          0.134  0.150       0.118
Gm (mS)                     6.70   10.10       4.60
flat range, 1 dB (V)        1.64   1.68        1.60
==========================  =====  ==========  =========

At ss_3v0_m40 each cascode unit carries 2.8 mA, under the kit's 3 mA for an Nx=1
npn13G2 but close to it.

``make offset-split`` split sample 2 of the TCA offset deck (-67.6 uV) into its device
groups. The design notes give the table.

``make dr3`` with this core read 211.3 dB with mismatch off. With the planted 0.53 mV
offset it read 27.09 dB against 20 log10(Vif/2Vos) = 26.49 dB for 22.4 mV of IF at the
gates, an error of +0.60 dB, so the check failed its 0.5 dB tolerance. An AC run of
balix_tca with balix_bias gives a Gm of 7.22 mS at 20 MHz against 6.72 mS at DC
(+0.62 dB), because the followers lag on the M3 and M4 gates. The planted DC offset is
therefore converted 0.6 dB more weakly than the IF, and the bench reads the circuit
correctly. The check now allows for the ratio: tca_dc prints it from an AC run of the
TCA gates to its drains at 1 kHz and 20 MHz, and ``make dr3`` passes it to the check.
On the third core cut (commit after 09e1798, schematic, tt) ``make dr3`` read 212.2 dB
with mismatch off and 27.70 dB with the planted offset, against 27.71 dB expected from
24.0 mV of IF at the gates and a Gm ratio of +0.61 dB, an error of -0.01 dB.

TIA and followers, second cut
-----------------------------

These benches were run with ``signoff sim`` on the second cut (two runs at a time), at the
three corners and power at tt alone. Self-heating is on in every npn13G2 of balix_tia and
balix_outbuf and off in the quad, so the conversion and breakdown runs below are the ones
with self-heating on. function, lo_leakage, replica_loop, startup and the make targets
tca-dc, oppoint and dr3 were not rerun, and their figures further down are for the first
circuit.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_3v0_m40
     - ff_3v6_85
     - Limit
   * - conversion_gain (dB)
     - 0.60
     - 3.45
     - -1.92
     - >= -3 dB
   * - compression (dB)
     - 0.032
     - 0.018
     - 0.045
     - <= 1 dB
   * - output_return_loss (dB)
     - 12.8
     - 11.4
     - 13.4
     - >= 10 dB
   * - breakdown, at 3.6 V (V)
     - 1.332
     - 1.442
     - 1.214
     - <= 1.5 V
   * - power (mW)
     - 86.9
     -
     -
     - <= 90 mW
   * - tia_stability (deg)
     - 72.2
     - 73.1
     - 72.8
     - >= 45 deg

The compression search settled at 54.2 mV (tt), 39.0 mV (ss) and 72.6 mV (ff) peak per
side. Highest Vce per device at 3.6 V:

==================  =====  ==========  =========
Device              tt     ss_3v0_m40  ff_3v6_85
==================  =====  ==========  =========
quad Q1, Q2         0.909  1.009       0.777
quad Q3, Q4         0.912  1.014       0.778
TIA Q1, Q2          1.332  1.442       1.214
TIA reference Qr    0.923  1.061       0.788
follower Q1, Q2     1.188  1.346       1.028
==================  =====  ==========  =========

The TIA reaches 1.442 V at ss_3v0_m40, under the limit but above the 1.35 V aimed at. Its
collector can now rise by up to the 1.0 V drop when the pair is driven hard, and the
bench's 0.2 V IF, with 3.4 dB of gain at ss, puts the output near OP1dB.

The start-up bench was rerun at tt alone on the second cut: 6.16 us after the 10 ns
ramp and 0 after the 1 ms ramp, against 6.14 us and 0 before.

Two scratch checks on the same circuit are in the design notes: the OTA loop that holds
the quad collectors (73 to 78 deg) and the TIA loop with Rf = 500 ohm (68 to 69 deg).

Two-tone linearity, third cut
-----------------------------

The im3 bench ran on scratch copies of the netlists of commit 0b94881 (the same netlists
as the commit, compared line by line), with the extracted core in place, tones of 20 and
40 mV per tone per side and the OP1dB sweep, one corner per thread. ``make im3`` on the
commit itself was started but had not finished its ff_3v6_85 corner when these records
were written; its 28 mV runs at tt and ss_3v0_m40 read -58.0 and -58.6 dBc at the load.

=============================  =======  ==========  ====================
Figure                         tt       ss_3v0_m40  ff_3v6_85
=============================  =======  ==========  ====================
OIP3 (dBm)                     11.15    13.80       no figure (floor)
OP1dB (dBm)                    -3.02    -1.77       about -4.0 (sweep)
OIP3 - OP1dB (dB)              14.17    15.56       no figure
tone at the load, 20 mV (dBm)  -20.67   -18.21      -23.53
IM3 quad current, 20 mV (dBc)  -76.8    -80.2       -80.1
IM3 TIA output, 20 mV (dBc)    -69.6    -71.9       -73.2
IM3 load, 20 mV (dBc)          -64.1    -65.1       -66.9
tone at the load, 40 mV (dBm)  -14.69   -12.23      -17.54
IM3 quad current, 40 mV (dBc)  -64.3    -69.3       -67.4
IM3 TIA output, 40 mV (dBc)    -57.1    -58.1       -60.7
IM3 load, 40 mV (dBc)          -51.2    -50.9       -54.3
=============================  =======  ==========  ====================

At ff_3v6_85 the 20 mV products at the load read -90.4 dBm, under the bench's -90 dBm
floor, so the bench found no pair of levels on the 3:1 slope and printed no OIP3. The
section below is the second cut, kept as it was recorded.

Two-tone linearity (make im3)
-----------------------------

``make im3 IM3_CORNERS=3 IM3_JOBS=2`` ran the im3 bench on commit 3374f9d with the
extracted core, the three corners side by side with two runs each, in 55 minutes of wall
time, and ``python -m balix_meas.im3 record`` wrote the table below from the three
summaries. Each corner made two-tone runs at 10, 14, 20, 28 and 40 mV per tone per side,
floor runs with the 25 MHz tone alone at 10 and 40 mV, the OP1dB sweep and one two-tone
run 10 dB under OP1dB a tone. OIP3 is read on the 3:1 asymptote from the worse product,
against each product's own floor (balix_meas/README.md), and IM3 is the worse product at
each stage.

The 3:1 reading is resolved at every corner, from the upper product on 10 and 14 mV:
14.50 dB at tt, 17.12 dB at ss_3v0_m40 and 13.89 dB at ff_3v6_85, which misses 14 dB by
0.11 dB there. 10 dB under OP1dB a tone the difference is 13.36, 14.81 and 12.33 dB.
Against the run of commit 4032988, before the power-up change, the 3:1 reading moves by
-0.01, -0.12 and -0.01 dB at tt, ss_3v0_m40 and ff_3v6_85, and the back-off reading by
0.06 dB or less. Against the circuit without the clamps (next section), on
commit 4032988, OP1dB fell 0.20, 1.13 and 0.03 dB, OIP3 0.25, 0.29 and 0.13 dB, and the
back-off reading moved by -0.11, +0.04 and -0.20 dB.

====================================  =================  =================  =================
Figure                                tt                 ss_3v0_m40         ff_3v6_85
====================================  =================  =================  =================
OP1dB (dBm)                           -3.2               -2.9               -4.0
OIP3, 3:1 reading (dBm)               11.3               14.2               9.9
OIP3 - OP1dB, 3:1 reading (dB)        14.5               17.1               13.9
product and slope of the 3:1 reading  upper, 3.06        upper, 3.08        upper, 3.12
levels of the 3:1 reading (mV)        10 and 14          10 and 14          10 and 14
floor, lower and upper product (dBm)  -116.3 and -133.6  -116.6 and -131.4  -116.9 and -133.8
tone 10 dB under OP1dB (dBm)          -13.2              -12.9              -13.8
IM3 at the load there (dBc)           -46.7              -49.6              -45.2
OIP3 there (dBm)                      10.1               11.9               8.3
OIP3 - OP1dB there (dB)               13.4               14.8               12.3
tone at the load, 10 mV (dBm)         -26.6              -24.2              -29.5
IM3 quad current, 10 mV (dBc)         -88.9              -88.1              -87.0
IM3 TIA output, 10 mV (dBc)           -81.0              -82.6              -85.0
IM3 load, 10 mV (dBc)                 -75.9              -76.9              -78.9
OIP3 from 10 mV (dBm)                 11.3               14.3               10.0
tone at the load, 14 mV (dBm)         -23.7              -21.2              -26.6
IM3 quad current, 14 mV (dBc)         -82.4              -86.3              -86.3
IM3 TIA output, 14 mV (dBc)           -74.8              -76.6              -78.5
IM3 load, 14 mV (dBc)                 -69.9              -70.8              -72.8
OIP3 from 14 mV (dBm)                 11.2               14.2               9.8
tone at the load, 20 mV (dBm)         -20.6              -18.1              -23.5
IM3 quad current, 20 mV (dBc)         -76.0              -82.1              -79.3
IM3 TIA output, 20 mV (dBc)           -68.5              -69.9              -72.0
IM3 load, 20 mV (dBc)                 -63.5              -64.1              -66.3
OIP3 from 20 mV (dBm)                 11.1               13.9               9.7
tone at the load, 28 mV (dBm)         -17.7              -15.2              -20.6
IM3 quad current, 28 mV (dBc)         -69.9              -74.8              -73.1
IM3 TIA output, 28 mV (dBc)           -62.4              -62.7              -65.9
IM3 load, 28 mV (dBc)                 -57.3              -57.2              -60.3
OIP3 from 28 mV (dBm)                 10.9               13.3               9.3
tone at the load, 40 mV (dBm)         -14.6              -12.2              -17.5
IM3 quad current, 40 mV (dBc)         -63.3              -62.0              -66.7
IM3 TIA output, 40 mV (dBc)           -55.6              -50.0              -59.5
IM3 load, 40 mV (dBc)                 -50.4              -46.4              -53.7
OIP3 from 40 mV (dBm)                 10.5               11.0               8.9
====================================  =================  =================  =================

Two-tone linearity before the clamps
------------------------------------

The same bench, with the same levels, on the netlists of commit dde8b91 (the circuit
without the clamps), one corner at a time with four runs side by side, each corner in
about 35 minutes of wall time. tt ran first, then ff_3v6_85, then ss_3v0_m40.

====================================  =================  =================  =================
Figure                                tt                 ss_3v0_m40         ff_3v6_85
====================================  =================  =================  =================
OP1dB (dBm)                           -3.0               -1.8               -4.0
OIP3, 3:1 reading (dBm)               11.5               14.6               9.7
OIP3 - OP1dB, 3:1 reading (dB)        14.6               16.4               13.7
product and slope of the 3:1 reading  upper, 3.06        upper, 3.07        lower, 3.28
levels of the 3:1 reading (mV)        10 and 14          10 and 14          20 and 28
floor, lower and upper product (dBm)  -116.4 and -133.7  -116.5 and -132.4  -117.0 and -133.8
tone 10 dB under OP1dB (dBm)          -13.0              -11.8              -13.8
IM3 at the load there (dBc)           -47.0              -49.7              -45.6
OIP3 there (dBm)                      10.5               13.1               8.6
OIP3 - OP1dB there (dB)               13.5               14.8               12.6
tone at the load, 10 mV (dBm)         -26.7              -24.2              -29.5
IM3 quad current, 10 mV (dBc)         -89.7              -86.9              -86.7
IM3 TIA output, 10 mV (dBc)           -82.1              -84.4              -86.0
IM3 load, 10 mV (dBc)                 -76.5              -77.8              -79.5
OIP3 from 10 mV (dBm)                 11.6               14.7               10.2
tone at the load, 14 mV (dBm)         -23.8              -21.3              -26.6
IM3 quad current, 14 mV (dBc)         -83.2              -84.3              -87.1
IM3 TIA output, 14 mV (dBc)           -76.0              -78.5              -79.8
IM3 load, 14 mV (dBc)                 -70.5              -71.8              -73.3
OIP3 from 14 mV (dBm)                 11.5               14.6               10.0
tone at the load, 20 mV (dBm)         -20.7              -18.2              -23.5
IM3 quad current, 20 mV (dBc)         -76.8              -80.2              -80.1
IM3 TIA output, 20 mV (dBc)           -69.6              -71.9              -73.2
IM3 load, 20 mV (dBc)                 -64.1              -65.1              -66.9
OIP3 from 20 mV (dBm)                 11.4               14.4               9.9
tone at the load, 28 mV (dBm)         -17.8              -15.3              -20.6
IM3 quad current, 28 mV (dBc)         -70.7              -75.9              -73.8
IM3 TIA output, 28 mV (dBc)           -63.6              -65.4              -67.1
IM3 load, 28 mV (dBc)                 -58.0              -58.6              -60.8
OIP3 from 28 mV (dBm)                 11.2               14.0               9.5
tone at the load, 40 mV (dBm)         -14.7              -12.2              -17.5
IM3 quad current, 40 mV (dBc)         -64.3              -69.3              -67.4
IM3 TIA output, 40 mV (dBc)           -57.1              -58.1              -60.7
IM3 load, 40 mV (dBc)                 -51.2              -50.9              -54.3
OIP3 from 40 mV (dBm)                 10.8               13.2               9.2
====================================  =================  =================  =================

At ff_3v6_85 the lower product stands within 10 dB of its floor at 10 mV and rises
3.53 dB per dB from 14 to 20 mV, so its 3:1 pair is 20 and 28 mV (OIP3 +9.75 dBm),
while the upper product gives +10.13 dBm from 10 and 14 mV. The worse one is the
figure, 13.74 dB.

Floor of the im3 bench
    At tt with 20 mV tones (scratch copies of the bench's decks on commit dde8b91), the
    25 MHz tone alone leaves -122.4 dBm at the lower product and -139.1 dBm at the upper
    at the load, while the two tones give -85.8 and -84.8 dBm there. With reltol 1e-5 in
    place of 1e-4 the single-tone record reads -122.4 and -139.2 dBm, so the floor is not
    the simulator's tolerance and a tighter tolerance would buy nothing. A third copy with
    a 2 ps step limit was stopped unfinished after 24 minutes. The lower product's floor is
    what the IF coupling's start-up leaves 5 MHz from the LO. The 20 mV upper product
    reads -64.1 dBc in these runs and in the im3 bench, not the -72.6 dBc that an earlier
    reading of commit 998bf68 gave. The model reads -64.2 dBc there.

Attempts at OIP3 - OP1dB, fourth cut
    OIP3 - OP1dB on transistors, extracted core, 3:1 reading and at 10 dB under OP1dB a
    tone, from the im3 bench unless a block run is named.

    ===========================================================  =======  ========  ========
    Circuit                                                      tt       ss        ff
    ===========================================================  =======  ========  ========
    dde8b91, 3:1 reading                                         14.55    16.40     13.74
    dde8b91, 10 dB under OP1dB                                   13.48    14.82     12.55
    de7a91b (TIA collector clamps), 3:1 reading                  14.51    17.24     13.90
    de7a91b, 10 dB under OP1dB (run on 4032988)                  13.37    14.86     12.35
    ===========================================================  =======  ========  ========

    The cross-coupled follower sinks were read in the TIA block run alone (design notes,
    cross-coupled follower sinks) and made the load's IM3 2.3 to 16.7 dB worse, so they
    were not run in the im3 bench. Earlier attempts are in the design notes (third cut)
    and in the planted-fault table of the model. No attempt reached the 16 dB aim at
    every corner, and ff_3v6_85 stays under 14 dB on both circuits.

Two-tone linearity, second cut
------------------------------

``make im3`` runs the im3 bench at the three corners, two at a time. Each corner runs the
OP1dB sweep and two-tone runs at 20, 28 and 40 mV per tone per side, on the second cut,
schematic, with self-heating as above. OIP3 comes from the upper product at the load, on
the lowest pair of levels that rises at 3:1, and IM3 is the worse of the two products at
each stage. ``python -m balix_meas.im3 record`` wrote the table below from the runs. The
whole target took about 27 minutes of wall time, the three corners on two cores.

OIP3 - OP1dB is missed at every corner, by 0.6 dB at tt, 0.7 dB at ss_3v0_m40 and 3.3 dB
at ff_3v6_85. The design notes give the attempts and the reason.

=============================  =======  ==========  =========
Figure                         tt       ss_3v0_m40  ff_3v6_85
=============================  =======  ==========  =========
OIP3 (dBm)                     10.5     11.7        7.5
OP1dB (dBm)                    -2.8     -1.6        -3.2
OIP3 - OP1dB (dB)              13.4     13.3        10.7
IM3 slope (dB/dB)              3.1      3.1         3.1
tone at the load, 20 mV (dBm)  -20.5    -17.7       -23.0
IM3 quad current, 20 mV (dBc)  -79.3    -68.0       -72.6
IM3 TIA output, 20 mV (dBc)    -66.6    -61.6       -63.2
IM3 load, 20 mV (dBc)          -62.3    -59.0       -61.2
tone at the load, 28 mV (dBm)  -17.6    -14.8       -20.1
IM3 quad current, 28 mV (dBc)  -78.4    -62.3       -66.5
IM3 TIA output, 28 mV (dBc)    -60.5    -55.7       -57.2
IM3 load, 28 mV (dBc)          -56.1    -52.9       -55.2
tone at the load, 40 mV (dBm)  -14.5    -11.7       -17.0
IM3 quad current, 40 mV (dBc)  -72.2    -56.3       -60.1
IM3 TIA output, 40 mV (dBc)    -53.8    -49.3       -50.9
IM3 load, 40 mV (dBc)          -49.2    -46.0       -48.8
=============================  =======  ==========  =========

Sign-off run
------------

``signoff run signoff/balix.toml`` on 8 cores took 10 min 5 s of wall time and 60 min of
CPU. lo_leakage was missed and the two model rows were not measured. Its verdict was
SIGNOFF FAIL, because lo_leakage was not yet listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - ss_3v0_m40
     - ff_3v6_85
     - Limit
   * - function (gain_db)
     - 1.04
     - 2.28
     - -0.86
     - >= -3 dB
   * - conversion_gain (dB)
     - 1.03
     - 2.35
     - -0.89
     - >= -3 dB
   * - compression (dB)
     - 0.069
     - 0.334
     - 0.022
     - <= 1 dB
   * - output_return_loss (dB)
     - 19.3
     - 18.9
     - 18.4
     - >= 10 dB
   * - breakdown, at 3.6 V (V)
     - 1.404
     - 1.364
     - 1.334
     - <= 1.5 V
   * - power (mW)
     - 78.9
     -
     -
     - <= 90 mW
   * - tia_stability (deg)
     - 79.3
     - 88.5
     - 75.0
     - >= 45 deg
   * - replica_stability (deg)
     - 83.5
     - 83.0
     - 84.4
     - >= 45 deg
   * - bias_startup, 10 ns ramp (us)
     - 6.14
     - 5.47
     - 6.94
     - <= 10 us
   * - bias_startup, 1 ms ramp (us)
     - 0
     - 0
     - 0
     - <= 10 us
   * - lo_leakage, worst of 16 samples (dB)
     - -0.56
     -
     -
     - >= 30 dB

The compression search settled at an IF of 52.0 mV (tt), 45.9 mV (ss) and 64.5 mV (ff)
peak per side for a wanted sideband of -12.0 dBm. The 1 ms ramps settle before the ramp
ends, so they read 0. The 16 LO leakage samples read, in order of sample: 32.5, -0.6,
22.7, 4.0, 4.4, 15.6, 23.3, 6.8, 12.3, 8.1, 13.2, 9.4, 36.4, 17.0, 29.6 and 20.8 dB. The
design notes give the cause.

The planted start-up fault (the start-up pull-down on nbias instead of the mirror gate)
was caught by bias_startup: every one of the six runs read 20 us, the whole record
after the ramp, because the bias never reached its operating point.

CPU time of each bench
----------------------

A whole ``.ci/run`` on a fresh clone with an empty HOME (venv, netlists, 121 pytest cases,
the sign-off and its fault) took 11 min 18 s of wall time and 66 min of CPU on 8 cores,
and ended SIGNOFF OPEN with every failure on ``signoff/pending``.

Taken from the log times of the sign-off run by ``tools/run_times.py
build/signoff/balix/spec``. ngspice runs on one thread, so wall time per run is CPU
time. The fault's six start-up runs took another 2.2 min of wall time.

======================  ====  =======  ==============================
Bench                   Runs  CPU min  Longest run (min)
======================  ====  =======  ==============================
breakdown               3     2.6      ss_3v0_m40, vdd 3.6 (0.9)
compression             3     7.9      ss_3v0_m40 (3.3)
conversion              3     2.9      ss_3v0_m40 (1.2)
function                3     5.0      ss_3v0_m40 (2.1)
lo_leakage              16    27.1     sample 16 (2.1)
output_match            3     0.3      ss_3v0_m40 (0.2)
power                   1     0.9      tt (0.9)
replica_loop            3     0.2      tt (0.1)
startup                 6     6.7      tt, 1 ms ramp (2.1)
tia_loop                3     0.5      ss_3v0_m40 (0.3)
all                           53.9
======================  ====  =======  ==============================

Breakdown against IF level
--------------------------

Highest Vce at 3.6 V, LO on, against the open-circuit IF peak per side, before the
clamps (netlists of commit dde8b91) and with them (commit de7a91b), extracted core. The 310 mV rows are
``signoff sim`` runs of the breakdown bench, the others scratch copies of its deck with
the IF scaled, which agree with the bench to 0.1 mV at 310 mV. The quad stays at or under
0.86 V, the cascode at or under 0.72 V and the TIA's reference device at 0.92, 1.06 and
0.79 V at tt, ss_3v0_m40 and ff_3v6_85. The clamps' own Vce is the pair's.

==========  ===============  ============  ===========  =================  ==================
Corner      IF per side      TIA pair      TIA pair     followers          level follower Q5
                             before (V)    after (V)    before/after (V)   before/after (V)
==========  ===============  ============  ===========  =================  ==================
tt          100 mV           1.203         1.204        1.216 / 1.218      1.200 / 1.200
tt          171 mV (OP1dB)   1.420         1.363        1.283 / 1.284      1.207 / 1.207
tt          310 mV           1.674         1.423        1.284 / 1.285      1.233 / 1.233
ss_3v0_m40  100 mV           1.388         1.350        1.318 / 1.310      1.231 / 1.231
ss_3v0_m40  146 mV (OP1dB)   1.576         1.428        1.398 / 1.392      1.235 / 1.235
ss_3v0_m40  310 mV           1.821         1.452        1.397 / 1.429      1.260 / 1.260
ff_3v6_85   100 mV           1.041         1.042        1.101 / 1.102      1.168 / 1.168
ff_3v6_85   217 mV (OP1dB)   1.290         1.278        1.195 / 1.194      1.185 / 1.185
ff_3v6_85   310 mV           1.445         1.386        1.197 / 1.196      1.208 / 1.208
==========  ===============  ============  ===========  =================  ==================

Other rows of the clamped circuit, from ``signoff sim`` of each bench on the netlists of
commit de7a91b: conversion gain 0.754, 3.317 and -2.283 dB, TIA loop margin 71.7, 73.4
and 72.0 deg and output return loss 16.25, 17.17 and 15.33 dB at tt, ss_3v0_m40 and
ff_3v6_85, supply power 88.81 mW at tt. A scratch single-tone run at ss_3v0_m40 with the
IF at 146 mV gives -2.19 dBm of wanted sideband against -1.50 dBm without the clamps.

The remaining rows ran with ``signoff sim`` on commit 4032988, whose netlists are those of
de7a91b: gain from power-up (function) 0.722, 3.284 and -2.336 dB, gain change at -12 dBm
wanted 0.033, 0.014 and 0.054 dB, replica loop margin 69.7, 73.6 and 65.7 deg and
start-up with the 10 ns ramp 3.49, 5.31 and 2.30 us (0 with the 1 ms ramp) at tt,
ss_3v0_m40 and ff_3v6_85. ``make lo-leakage`` read the 16 samples at tt as 36.9, 40.4,
36.3, 38.7, 36.8, 34.4, 41.4, 48.9, 41.8, 48.1, 36.5, 48.4, 36.4, 31.5, 37.7 and 34.6 dB,
worst 31.52 dB at sample 14, and redrew the histogram.

Breakdown at the crossings
--------------------------

``signoff sim tools/crossings.toml breakdown`` at the five crossings, one after another,
on the netlists of commit 4032988 (the clamped circuit of de7a91b), extracted core, 3.6 V
and 310 mV of open-circuit IF per side. The bench runs every crossing at 3.6 V, so
ff_3v0_85 repeats ff_3v6_85. The IF scan at the two cold crossings is from scratch copies of the same
decks with the IF scaled.

==================  ===========  ========  =========  ==================
Crossing            IF per side  TIA pair  followers  level follower Q5
                                 (V)       (V)        (V)
==================  ===========  ========  =========  ==================
ff_3v0_85           310 mV       1.386     1.196      1.208
ff_3v6_m40          310 mV       1.541     1.481      1.263
ss_3v6_85           310 mV       1.329     1.161      1.218
ss_3v0_m40_rc_bcs   310 mV       1.590     1.508      1.263
ff_3v6_85_rc_wcs    310 mV       1.280     1.119      1.204
ff_3v6_m40          100 mV       1.253     1.208      1.224
ff_3v6_m40          150 mV       1.392     1.345      1.230
ff_3v6_m40          200 mV       1.502     1.448      1.238
ff_3v6_m40          250 mV       1.533     1.468      1.248
ss_3v0_m40_rc_bcs   100 mV       1.277     1.240      1.232
ss_3v0_m40_rc_bcs   150 mV       1.418     1.370      1.237
ss_3v0_m40_rc_bcs   200 mV       1.521     1.462      1.243
ss_3v0_m40_rc_bcs   250 mV       1.573     1.491      1.251
==================  ===========  ========  =========  ==================

Cold with best-case resistors, the clamp's divider ratio and Vbe are both high, so the
TIA pair passes 1.5 V from about 200 mV of IF per side, and at 310 mV the followers
pass it too (1.508 V). The breakdown row is met at the three sign-off corners only.

Breakdown with the LO held still
    Scratch copies of the breakdown deck at ff_3v6_85 and 310 mV, extracted core. With
    the LO sources held at their peak (0.632 V DC a side, both signs) the quad's LO
    coupling capacitors pass nothing, the quad splits the IF evenly, and the TIA pair
    stays at 0.834 V. The highest Vce is then 1.207 V, on the level follower Q5. With the
    LO slowed to 1 GHz and to 500 MHz, still steering through the coupling, the TIA pair
    reaches 1.445 and 1.444 V, against 1.386 V at 2.42 GHz.

npn13G2 card range (make card)
------------------------------

``make card``, the card bench at each corner one after another, on the netlists of
commit 3374f9d, extracted core. The card's range is a collector current under 3 mA per
Nx and a Vce of 0.4 to 2.0 V. The OP1dB state covers one IF period at the IF of OP1dB
that the bench found. The level-shift followers' group holds Q5 and Q8 with the devices
over their collectors, Q11 at 1.4 Vbe among them.

======================================================  ==============  ==================  ==============
Figure                                                  tt              ss_3v0_m40          ff_3v6_85
======================================================  ==============  ==================  ==============
OP1dB (dBm)                                             -3.21           -2.83               -4.01
open-circuit IF peak per side at OP1dB (mV)             169.3           131.4               218.9
wanted in the OP1dB run (dBm)                           -3.18           -2.82               -4.00
quad, highest ic per Nx at rest (mA)                    0.149           0.246               0.092
quad, Vce at rest (V)                                   0.505 to 0.625  0.469 to 0.587      0.544 to 0.660
quad, highest ic per Nx at OP1dB (mA)                   0.190           0.298               0.129
quad, Vce at OP1dB (V)                                  0.436 to 0.671  0.398 to 0.645      0.465 to 0.714
cascode, highest ic per Nx at rest (mA)                 1.671           2.823               0.992
cascode, Vce at rest (V)                                0.493 to 0.586  0.495 to 0.581      0.529 to 0.620
cascode, highest ic per Nx at OP1dB (mA)                2.172           3.461               1.455
cascode, Vce at OP1dB (V)                               0.478 to 0.600  0.473 to 0.605      0.516 to 0.631
level-shift followers, highest ic per Nx at rest (mA)   0.253           0.197               0.351
level-shift followers, Vce at rest (V)                  0.713 to 1.145  0.572 to 1.223      0.750 to 1.077
level-shift followers, highest ic per Nx at OP1dB (mA)  0.262           0.199               0.376
level-shift followers, Vce at OP1dB (V)                 0.712 to 1.148  0.569 to 1.228      0.751 to 1.082
bias diodes, highest ic per Nx at rest (mA)             0.222           0.151               0.303
bias diodes, Vce at rest (V)                            0.797 to 0.808  0.850 to 0.860      0.747 to 0.758
bias diodes, highest ic per Nx at OP1dB (mA)            0.224           0.152               0.307
bias diodes, Vce at OP1dB (V)                           0.796 to 0.810  0.850 to 0.864      0.743 to 0.760
TIA pair, highest ic per Nx at rest (mA)                0.911           1.074               0.841
TIA pair, Vce at rest (V)                               0.851 to 0.894  0.922 to 0.970      0.788 to 0.826
TIA pair, highest ic per Nx at OP1dB (mA)               1.488           1.698               1.369
TIA pair, Vce at OP1dB (V)                              0.336 to 1.360  0.406 to 1.411      0.314 to 1.281
TIA reference, highest ic per Nx at rest (mA)           0.100           0.072               0.140
TIA reference, Vce at rest (V)                          0.929 to 0.929  1.079 to 1.079      0.788 to 0.788
TIA reference, highest ic per Nx at OP1dB (mA)          0.100           0.072               0.141
TIA reference, Vce at OP1dB (V)                         0.929 to 0.929  1.078 to 1.079      0.787 to 0.788
followers, highest ic per Nx at rest (mA)               0.642           0.796               0.575
followers, Vce at rest (V)                              0.929 to 0.957  0.936 to 0.968      0.894 to 0.920
followers, highest ic per Nx at OP1dB (mA)              1.292           1.456               1.182
followers, Vce at OP1dB (V)                             0.483 to 1.284  0.544 to 1.394      0.471 to 1.194
devices outside the card at rest                        0               0                   0
devices outside the card at OP1dB                       4               52                  4
quad outside at OP1dB                                   none            48, Vce -2 mV       none
cascode outside at OP1dB                                none            4, ic +0.461 mA/Nx  none
TIA pair outside at OP1dB                               4, Vce -64 mV   none                4, Vce -86 mV
======================================================  ==============  ==================  ==============

At rest every npn13G2 is inside the card at every corner. At the OP1dB peak the TIA pair
saturates to 0.336 and 0.314 V of Vce at tt and ff_3v6_85, 64 and 86 mV under the card's
0.4 V, and at ss_3v0_m40 the four cascode units reach 3.46 mA per Nx (1.15 times the
card's current) and 48 quad units fall 2 mV under 0.4 V while switched off. OP1dB and
every figure built on it are therefore computed with devices outside the card, and the
datasheet marks them so. Small-signal gain, LO leakage and the other rows taken at rest
have every device inside.

Transconductor DC sweep (make tca-dc)
-------------------------------------

``benches/tca_dc.sp`` with balix_bias and balix_tca, the quad emitters held by npn13G2
pairs with fixed bases. A0 is the overdrive of M3 at rest (Vgs less the replica M3's
threshold); the square-law A0 comes from the replica's current ratio. The flat range is
the differential gate swing over which Gm stays within 1 dB of its rest value.

==================  =====  ==========  =========
Figure              tt     ss_3v0_m40  ff_3v6_85
==================  =====  ==========  =========
tail (mA)           6.33   10.28       3.93
VB (V)              0.942  1.049       0.836
A0 (V)              0.155  0.205       0.109
A0, square law (V)  0.149  0.165       0.132
Gm (mS)             5.62   8.21        4.00
flat range (V)      1.05   1.05        0.94
common source (V)   0.301  0.328       0.266
==================  =====  ==========  =========

The replica holds A0 in proportion to VB, not at 0.15 V, so Gm moves +3.3 dB at ss and
-2.9 dB at ff, and the common source falls under 0.3 V at ff.

Headroom (make oppoint)
-----------------------

``benches/oppoint.sp``, the whole circuit with the LO on for 5 ns, no IF. The M1 margin
is Vds less (Vgs - Vth), with Vth taken from the replica M1, which sits at the same
source voltage. The quad's Vce at the LO peak is the lowest over the record.

=============================  =====  ==========  =========
Figure (V)                     tt     ss_3v0_m40  ff_3v6_85
=============================  =====  ==========  =========
TCA tail sink Vds              0.301  0.328       0.266
M1 Vds                         1.659  1.356       1.907
M1 overdrive                   1.090  1.245       0.939
M1 Vds margin                  0.569  0.111       0.967
M3 overdrive                   0.155  0.205       0.109
TIA tail sink Vds              1.811  1.558       1.942
follower sink Vds              1.781  1.614       1.877
PMOS source Vsd                0.640  0.542       0.854
quad Vce DC                    0.700  0.773       0.574
quad Vce at the LO peak        0.206  0.384       0.108
TIA Vce DC                     0.883  1.012       0.812
follower Vce DC                0.962  1.021       0.929
=============================  =====  ==========  =========

At ff the quad comes within 0.11 V of saturation at the LO peak, and at ss M1 has only
0.11 V of Vds margin. The crossing ff, 85 C, 3.0 V has not been run.

LO leakage bench checks (make dr3)
----------------------------------

- With mismatch off, lo_leakage at tt read 223.8 dB (the bench needs at least 50 dB).
- With a planted 0.53 mV input-referred offset (``tests/cases/planted_offset.patch``,
  applied to a copy), it read 28.74 dB against 20 log10(Vif/2Vos) = 28.43 dB for the
  27.97 mV peak differential IF at the TCA gates, an error of +0.32 dB (the check allows
  0.5 dB).

Third core cut
--------------

The core with 24 quad units a device, two cascode units a side and the LO at 0.35 on the
bases, with the second-cut TIA and followers. Every figure is a schematic run with
``signoff sim`` (at most three runs at a time) at the named corner. The netlists of
commits 09e1798, cf6cd63 and d20d086 are the same, since cf6cd63 only redrew the core's
schematics. The crossings other than ff_3v0_85, function, compression, output_match,
power, tia_loop and ``make im3`` were not rerun on this core.

==============================================  ======  ==========  =========  ==========  =======
Row or figure                                   tt      ss_3v0_m40  ff_3v6_85  Limit       Commit
==============================================  ======  ==========  =========  ==========  =======
conversion_gain (dB)                            1.34    4.40        -1.93      >= -3 dB    09e1798
breakdown at 3.6 V (V)                          1.199   1.359       1.167      <= 1.5 V    cf6cd63
replica_stability (deg)                         69.7    73.6        65.7       >= 45 deg   cf6cd63
bias_startup, 10 ns ramp (us)                   3.47                           <= 10 us    cf6cd63
bias_startup, 1 ms ramp (us)                    0                              <= 10 us    cf6cd63
lo_leakage, worst of 16 (dB), attempt 10        33.25                          >= 30 dB    09e1798
==============================================  ======  ==========  =========  ==========  =======

The ff_3v6_85 conversion run was made on cf6cd63. The highest Vce in the breakdown runs
is the TIA pair at ss_3v0_m40. The core's own npn13G2 read at most 0.723 V (quad), 0.664
V (cascode), 1.230 V (level follower Q5) and 0.842 V (level follower Q8), at any of the
three corners.

Headroom from ``oppoint`` on cf6cd63, and at the ff_3v0_85 crossing of
``tools/crossings.toml`` on 09e1798. Every margin must be at least 0.2 V.

==========================  =====  ==========  =========  =========
Figure (V)                  tt     ss_3v0_m40  ff_3v6_85  ff_3v0_85
==========================  =====  ==========  =========  =========
M1 Vds                      1.695  1.399       1.957      1.547
M1 overdrive                0.976  1.132       0.824      0.827
M1 margin                   0.719  0.267       1.132      0.720
M3R margin                  0.521  0.654       0.369      0.376
VB                          0.850  0.954       0.746      0.749
quad Vce, DC                0.607  0.566       0.644      0.543
quad Vce, LO peak           0.491  0.454       0.530      0.430
cascode Vce, DC             0.491  0.490       0.528      0.448
cascode Vce, lowest         0.487  0.485       0.525      0.445
level follower sink Vds     0.982  0.703       1.249      0.861
==========================  =====  ==========  =========  =========

Cascode units at ss_3v0_m40 (design review DR20), on 09e1798 and on a scratch copy with
four units a side (``make cascode-units`` repeats them): conversion gain 4.40 dB with two
units a side and 4.32 dB with four; IM3 of the quad output current -72.9 and -72.0 dBc at
20 mV per tone, -59.4 and -59.1 dBc at 40 mV; OIP3 11.98 and 11.95 dBm. The design notes
give the single-unit LO runs and the fT of one unit.

``make lo-leakage`` on d20d086, the last run, read 33.25 dB in sample 8 and every sample
exactly as attempt 10 did, which confirms that the redrawn schematics netlist to the same
circuit. ``doc/lo_leakage_hist.png`` is from this run. Two full 16-sample lo_leakage
runs and 15 single-sample runs were made on this branch.
