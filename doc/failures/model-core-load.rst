The core's block simulation read its gain 0.13 dB high
======================================================

The first model at tt read 0.12 to 0.18 dB above the transistors at every code. The core's
own deck gave V(b1)/V(rfin) = 13.14 dB at code 16, where the whole circuit gave 13.01 dB, and
the input stage alone agreed within 0.01 dB. With the real gain stage, DAC and output buffer
hung on b1 in place of the lumped load, the deck read 13.02 dB.

Cause
  The lumped load stood in for the gain stage's input as a resistor and a capacitor to ground
  at b1. The resistor (3.2 kohm) also carried DC, about 120 uA from b1's 0.38 V, which added
  to M5's current and raised its gm. The real input is AC coupled and takes no DC.

Fix
  The load's resistor now hangs from b1 through 1 uF, so it takes no DC. The core deck reads
  13.02 dB, and the model bench's worst code at tt moved from 0.18 dB to 0.16 dB, now set by
  the gain law alone (see the gain law's note).
