The cascode block's ground ran through its guard ring
=====================================================

The first full drawing of the core was clean in both DRC decks and matched in LVS, but the
1.6 mA of M4, M4l and M4r reached the vss bus only through the guard ring of the cascode block.
Each vss rail ended on the ring's sides, and the ring is 0.29 um of met1 (0.125 ohm/sq). Over
the 34 to 66 um from the upper rails to the ring's two vias, this is 15 to 30 ohm by hand
estimate. The extraction is capacitance only, so no simulation of the drawn core would have
shown it.

Cause
  The block's met3 straps covered the signal tracks, and no strap took the rails down. The
  resistor heads and the rail crossings of the power straps also had a single via1 and via2
  each, a few ohms apiece.

Fix
  Five met3 straps now cross every vss rail of the block with a column of via1 and via2, and
  they join below the block in a 24 um met3 plate down to the 5 um met4 vss bus. Power straps of
  the other blocks widen into plates the same way, and every resistor head and rail crossing
  carries a via array.
