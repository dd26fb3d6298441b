The o2 load's resistor outweighed its MIM
=========================================

The o2 load was 415 ohm of res_high_po in series with 1.04 pF of MIM, with omega R C near 1
so that the two corners would cancel. At tt and 27 C, res and cap high against low still
moved V(o2)/V(b1) by about 1 dB, and res high with cap low against res low with cap high
by 1.5 dB. With an ideal resistor in the load the same passive corners moved it by only
0.37 dB.

Cause
  The device capacitance at o2 sits in parallel with the load, so at omega R C near 1 the
  gain depends on the resistor about five times as much as on the MIM (0.62 dB against
  0.13 dB for each corner alone). The two cancel only where the resistor's share of the
  admittance is smaller.

Fix
  The load is now 300 ohm with 0.92 pF (omega R C near 0.7). Between the locked corners
  V(o2)/V(b1) spreads 0.28 dB at code 0 and 0.15 dB at code 31, against 0.60 and 1.01 dB
  before, and the gain window between the lowest code-31 gain and the highest code-0 gain
  grew from 9.98 to 10.74 dB. Each corner alone still moves the gain by about 0.4 dB, so
  a die with res high and cap low, which the locked corners do not hold, sits 0.7 dB high.
