The gain stage's current follows the signal
===========================================

At code 31 the gain rose by 1.13 dB (p1db bench, tt) before it compressed, and by 1.6 dB
when each input level was held for 1 us instead of 150 ns. With the level held, M7 and M8
drew 0.37 mA at -40 dBm, 0.58 mA at -24 dBm and 0.81 mA at -20 dBm, and V(o2)/V(b1) rose
by 1.61 dB at -24 dBm. The other stages moved less than 0.15 dB up (the input stage) or
compressed (the output buffer). b1 swings 51 mV peak at -24 dBm.

Cause
  M8 runs near weak inversion with its gate DC held at vg8 through R8. The average current
  of an exponential device with a held gate grows with the swing as I0(x), the modified
  Bessel function of x = swing / nVt, and M7's self-bias lets M7 follow. The larger average
  current raises gm faster than the large-signal drop of the exponential lowers it, so the
  gain expands. The bias network's 60 to 100 ns time constants set the build-up.

Fix
  Md, an nfet of M8's size with its gate on vg8, sits under M8, and the DAC's replica has
  the same device under M8r. Md runs in triode near 30 mV, and its resistance at DC is close
  to nVt over the stage current at every code, so half of the rectified current gets
  through. The rise of the average current then cancels the large-signal drop of gm to
  second order. A 36 pF MIM keeps Md off the signal. With a 1 us dwell the largest
  expansion at code 31 is at most 0.025 dB at the five locked corners (0.03 dB at code 0, tt),
  and IP1dB is -20.4 to -22.9 dBm (-21.7 dBm at tt, against -20.1 dBm before).
