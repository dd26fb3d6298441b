The bias block's pfet outputs ran out of compliance at ss, 85 C
===============================================================

With the in_stage and isb pins near 1.47 V, ib_m2 delivered 12.5 % and ib_isb 10.5 % less
than iref at ss, 85 C, 1.71 V. With the pins forced, every sourced output fell by more than
5 % above vdd - 0.31 V, and even at low pin voltages the outputs were 1.3 % low there.

Cause
  The pfets (W/L 8 at 10 uA) ran in strong inversion, with a VSG of 1.14 V and a Vdsat of
  0.22 V for the main devices and 0.25 V for the cascodes at ss, 85 C. The cascodes needed
  vdd - 0.43 V at their drains. The high VSG also pulled p_cascode down to 0.36 V, which
  left XN1C 0.18 V against its 0.21 V Vdsat, so the pfet reference itself ran 1.3 % low.

Fix
  The main pfets are W/L 32 at L 1 and the cascodes W/L 64 at L 0.5, near weak inversion
  (Vdsat 0.09 to 0.13 V), and the level-shift resistor is 10 kohm. Every sourced output now
  stays within 1 % of its ratio up to vdd - 0.3 V at all five corners, and within 2 % up to
  vdd - 0.21 V at ss, 85 C.
