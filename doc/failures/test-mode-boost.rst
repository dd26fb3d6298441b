Raising XFN's current in test mode made the offset drift more
=============================================================

A sink switched onto out in test mode (60 or 120 fingers beside XSN) was tried, to raise
XFN's gm so that the test follower's 0.3 pF would cost less and move less. At 60 fingers
the offset at ss, 85 C, 1.71 V with res high and cap low moved -0.20 dB from tt instead of
-0.17 dB, and -0.34 dB at 120 fingers. The normal-mode gain fell 0.03 to 0.07 dB.

Cause
  At L 0.2 and 30 uA/um XFN is near velocity saturation, so 1.8 times the current gave only
  1.24 times the gm. The extra sink put its drain junction and gds on out in both modes,
  which cost more than the gm won.

Fix
  Dropped. XFN keeps one sink in both modes.
