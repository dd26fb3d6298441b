A contact slot off the end of the widest resistors' heads
=========================================================

The kit's rule licon.15 asks that npc enclose every contact on poly by 0.1 um. The core broke
it 16 times, at both heads of the four 1.41 um wide res_high_po bodies: each head's outer two
slots reached 0.1 um past the poly's side, and npc enclosed the part on the poly by only
0.095 um. The sign-off's KLayout deck has no licon.15 rule and Magic's full rules did not flag
the slots, so the core's sign-off passed. The 16 markers came from the kit's older KLayout
deck, run on 2026-12-25 on the layout of commit 975f49e with its front-end rules switched on,
outside the sign-off.

Cause
  layout/core.py counted head slots with its own rule, one more than fits in 1.41 um, and
  spread three slots 0.71 um apart over a head 1.41 um wide.

Fix
  layout/core.py counts the slots as Magic's generator cuts them (80 nm border, 190 nm slot,
  520 nm space): one slot in the 0.35 and 0.69 um heads, two in the 1.41 um heads, each 0.35 um
  inside npc. The same older deck, run the same day on the new layout, reports no licon.15
  marker. Magic's extraction of the core (make layout, the same day) is unchanged byte for
  byte, so no simulated figure moves. A pytest case grows every contact on poly in the drawn
  core by 0.1 um and finds none of it outside npc; on the old slot count it fails.
