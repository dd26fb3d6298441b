The output buffer's pfet mirror sat in the level shift's path
=============================================================

At ss, 85 C, 1.71 V the output buffer's XP2 (the 5:1 pfet that fed the follower gate bias
and the sink reference) delivered 22 to 24 % less than its ratio, and 4.6 % less at tt.

Cause
  XP2 fed a 15 kohm level shift stacked on the sink diode, so its drain sat at the follower
  gate bias, 1.54 V at tt and up to 1.57 V at ss, 85 C. The level shift grew with the
  resistor's corner, its temperature and the PTAT current together, and left XP2 0.14 V
  against its 0.22 V Vdsat.

Fix
  No pfet mirror is left in the output buffer. The bias block sources 50 uA into the sink
  diode XD2 through ib_out, at 0.8 V. The gate bias hangs 0.2 V below vdd on a 10 kohm
  res_high_po carrying 20 uA, sunk by a cascoded 2:5 copy of XD2, and a 1 pF MIM holds it
  against supply ripple. Every output buffer ratio now lies within 4 % at the five corners
  and the crossings, and the normal-mode supply at tt fell from 3.582 to 3.579 mA.
