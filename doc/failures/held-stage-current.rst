Holding the gain stage's current makes it compress
==================================================

Two simpler fixes for the gain stage's expansion were tried first, each with a 1 us dwell
at tt. A 600 ohm source resistor under M8 (0.2 V at code 31, with a matching one under M8r
and a 20 pF bypass) held the average current within 8 % at -24 dBm. The gain stage then
compressed by 0.3 dB at -30 dBm and 1.25 dB at -24 dBm, which put IP1dB near -25 dBm at
tt and closer to the -30 dBm limit at the cold corners, where nVt is smaller. A 127 ohm
source resistor (46 mV at code 31) gave a flat gain at code 31, but at code 0 the gain
expanded by 1.9 dB at -24 dBm.

Cause
  At a fixed average current, the fundamental transconductance of an exponential device
  falls as 2 I1(x) / (x I0(x)), so some rectified current must get through to keep the gain
  flat. Half of it cancels the second-order term, which a source resistance of nVt over the
  stage current gives. A fixed resistor gives that at one code only, because the stage
  current changes 4.4 times over the codes and the resistor's share of the feedback changes
  with it.

Fix
  The source resistance is Md, a triode nfet whose resistance follows 1 / I at every code
  (see the note on the gain stage's expansion).
