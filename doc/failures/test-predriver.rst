A separate pre-driver for the test follower loaded o2 in normal mode
====================================================================

With the test follower behind out, XFN's extra 0.3 pF in test mode moves the offset by up to
-0.08 dB when XFN's gm falls at ss, 85 C. A copy of XFN was tried as a pre-driver, its gate
on follower_gate and its sink switched on in test mode only, so that XFN never saw the test
load. Over the corners tried, the offset then stayed within -0.09 to +0.10 dB at both the
tester condition and the corners' own conditions.

Cause
  The idle copy, with no current in normal mode, hung on follower_gate unbootstrapped. The
  load on o2 rose to 35 fF (17 fF with the old switched test follower, 11 fF now), and the
  normal path lost 0.07 dB from o2 to out. The copy also
  tracked XFN only to 0.07 dB, because it drove a capacitor while XFN drives 5 kohm and
  0.57 pF and carries the mixer's DC current.

Fix
  Dropped. The test follower takes its input from out through a switch, and the offset's
  spread at the tester condition is smaller that way (-0.08 to +0.02 dB).
