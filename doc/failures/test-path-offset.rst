The test path's offset moved with the test follower's gm
========================================================

The trim procedure subtracts a test-path offset characterised once at tt (-4.65 dB). With
the test follower's gate switched onto the normal follower's gate, the offset seen at the
tester condition (27 C, 1.8 V) ranged from -4.52 dB (tt, res low, cap high) to -4.91 dB
(ss, res high, cap low), and at ss, 85 C, 1.71 V with res high and cap low it reached
-5.18 dB.

Cause
  Three terms moved. The test follower drove the tester's 50 ohm at gm R near 2, so its
  gain moved about 3 dB per unit change of gm, and gm fell 14 % at ss, 85 C. In test mode
  its 130 fF hung on o2 through the coupling caps and cut the gain stage's output by 0.8 to
  1.0 dB, depending on o2's resistor and MIM corners. The 3 pF coupling divider against that
  input moved another 0.1 dB with the MIM corner.

Fix
  The test follower now takes its input from out, through a 100 ohm switch and 8 pF, so the
  tester reads the normal path itself and o2 sees the same load in both modes. It runs at
  12.7 mA with gm R near 5. The offset is -2.77 dB at tt, and moves -0.08 to +0.02 dB at the
  tester condition and -0.17 to +0.03 dB at each corner's own temperature and supply, over
  the five corners and the crossings. Under mismatch (16 seeds at each corner) it stays
  within -0.03 to +0.05 dB at the tester condition.
