Via cuts split by a half-grid centre
====================================

The first full drawing of the core failed the kit's KLayout deck with 32 via.1a_b and 12
via2.1a_b errors, and Magic's full rules with 56 via.5a errors, all at resistor heads. The
cuts there came out 0.145 or 0.155 um instead of 0.15 um. Once the heads carried via arrays,
both decks also found cuts 0.165 um apart (13 errors in KLayout, 36 in Magic).

Cause
  A head's met1 runs from 0.055 um below the head to 2.05 um above it, so its centre falls on
  2.5 nm. The drawing snapped each edge of a cut to the 5 nm grid on its own, which rounded
  the two edges in different directions, and cut arrays centred in such a box had the same
  fault between neighbouring cuts. The 0.35 um resistor's head met1 was also 0.25 um wide,
  5 nm narrower than a via1 pad, and Magic read the steps as a short met1 enclosure.

Fix
  layout/core.py snaps every via centre and the origin of every cut array to the grid before
  it adds the half sizes and pitches, so each cut keeps its exact size and spacing. The narrow
  resistor's head met1 is 0.26 um wide.
