Crossings and mismatch at the corners
=====================================

The sign-off corners pair slow devices with high poly resistance and fast ones with low, and
mismatch runs at tt only. The crossings are therefore the corners of a sign-off configuration
of their own, signoff/crossings.toml, which CI runs with the ac, noise and stab
benches and rows at the specification's limits (gain at codes 0 and 31, steps, S11, NF at
code 31, phase margin and drift). The ac and trim benches were also run with 16 fixed
mismatch seeds at the four corners other than tt, outside CI.

The table below is from the first release, made on 2026-12-24 by the crossings script that
the configuration replaced (it also ran the trim, which the configuration does not), and by
``make mismatch`` (``signoff sim`` with ``--samples 16``, logs in build/mismatch/). The
configuration's own figures are in build/signoff/crossings/ after ``make ci``.

Crossings
---------

The passives are crossed with the kit's rescap files, which the sign-off corners cannot name.
Trim runs as in production: the tester and the procedure at 27 C and 1.8 V with the crossing's
process and passives, and the chosen code read at the crossing's own temperature and supply.

================================ ===== ===== ======== ======== ========= ========= =========
Figure                           sf    fs    ff, 85 C ss, 85 C tt, res   ss_hot,   tt, res
                                             1.71 V   1.89 V   high, cap res high, low, cap
                                                               low       cap low   high
================================ ===== ===== ======== ======== ========= ========= =========
Gain, code 31 (dB)               24.10 23.99 23.41    24.29    24.62     24.39     23.28
Gain, code 0 (dB)                12.50 12.23 11.81    12.44    12.99     12.58     11.55
Largest step (dB)                0.863 0.910 0.880    0.902    0.883     0.900     0.892
Worst drift from 27 C, 1.8 V     0     0     0.398    0.099    0         0.317     0
S11, code 31 (dB)                -14.3 -14.2 -12.0    -15.4    -13.6     -13.5     -14.8
Noise figure, code 31 (dB)       5.72  5.77  6.50     6.45     5.71      6.54      5.81
Phase margin, input open (deg)   81.3  80.6  87.0     77.3     81.6      80.6      80.8
Supply current, code 31 (mA)     3.72  3.77  4.21     4.26     3.74      4.20      3.74
Worst bias ratio                 1.037 0.977 1.016    0.996    0.986     0.975     0.994
Gain after trim (dB)             20.02 19.90 19.68    19.80    20.21     19.93     20.13
Offset at the tester (dB)        -2.76 -2.77 -2.76    -2.75    -2.80     -2.85     -2.74
Offset at its own condition (dB) -2.76 -2.77 -2.88    -2.79    -2.80     -2.93     -2.74
================================ ===== ===== ======== ======== ========= ========= =========

Every row of the specification holds at every crossing. The offset characterised at tt is
-2.76 dB, so the largest offset error is 0.17 dB (ss_hot with res high and cap low, at its own
condition). The supply current exceeds 4.0 mA only at the hot crossings, where the
specification does not hold it. The noise figure is 6.54 dB with ss_hot's devices and
temperature, res high and cap low, 0.04 dB over the design's own aim of 6.5 dB and under the
specification's 7 dB. Nothing had to be mended, so no crossing was added as a row.

Mismatch at the corners other than tt
-------------------------------------

Sign-off runs the 16 seeds at tt. ``make mismatch`` runs the same seeds at the other four
corners; the table is from its run of 2026-12-24 on the final circuit (logs in build/mismatch/,
one per seed).

======================================= ================ ================ ================ ================
Figure, 16 seeds                        ss_cold          ff_hot           ss_hot           ff_cold
======================================= ================ ================ ================ ================
Gain, code 31 (dB)                      23.61 to 24.66   23.14 to 23.90   23.57 to 24.40   23.14 to 24.10
Gain, code 0 (dB)                       11.73 to 13.01   11.42 to 12.35   11.60 to 12.62   11.54 to 12.71
Smallest step (dB)                      0.169 to 0.182   0.170 to 0.180   0.173 to 0.184   0.166 to 0.177
Largest step (dB)                       0.855 to 0.919   0.846 to 0.900   0.868 to 0.923   0.829 to 0.892
Worst drift from 27 C, 1.8 V (dB)       0.04 to 0.13     0.14 to 0.26     0.22 to 0.34     0.03 to 0.10
S11, code 31 (dB)                       -17.1 to -15.2   -12.8 to -11.9   -16.2 to -14.9   -13.9 to -12.6
Gain after trim (dB)                    19.78 to 20.15   19.69 to 20.00   19.51 to 19.95   19.72 to 20.13
Offset at the tester (dB)               -2.79 to -2.68   -2.81 to -2.69   -2.79 to -2.68   -2.81 to -2.69
======================================= ================ ================ ================ ================

The largest step stays under 0.93 dB. Nominally it is the step from code 0 to 1, whose bound
is 20 log10(10/9) = 0.92 dB with the pedestal of 9 units; which step is largest in each seed
was not read. At ss_hot the trimmed gains at the tester's 27 C and 1.8 V run from 19.80 to
20.20 dB, and the same codes read 0.2 to 0.35 dB lower at 85 C and 1.71 V, which gives the
lowest trimmed gain of 19.51 dB. At ff_hot five seeds of 16 put S11 above the stretch aim of
-12 dB (worst -11.9 dB), with 2.9 dB left to the specification's -9 dB.
