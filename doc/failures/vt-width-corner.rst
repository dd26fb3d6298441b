A one-finger mirror leg drifts from a five-finger reference at the corners
==========================================================================

The first copy of XD2 for the gate bias level shift was one finger (W 1.5 um) against
XD2's five fingers (W 7.5 um), both at L 0.5 and one finger width. Cascoded, it carried
+0.7 % at tt but -3.4 % at ss, 85 C, -4.7 % at ss_cold, +5.2 % at ff_hot and +4.5 % at
ff_cold.

Cause
  The kit's nfet_01v8 scales its corner shift of VT by (0.035 x 7 / W + 0.965), with W the
  total width, so a narrow device moves 13 % more than a wide one when the corner shifts VT.
  Equal finger widths keep the model bin the same, but not this term.

Fix
  The leg is two fingers (W 3 um) at 20 uA, which halves the term. It now lies within
  -2.2 to +3.7 % of its ratio at every corner and crossing. A mirror whose legs differ in
  total width by more than a few times should be checked at ss and ff, not at tt alone.
