An o2 load without a resistor drifts with temperature
=====================================================

Two loads were tried before the o2 load was rebalanced, to take the poly resistor's corner
out of the gain. With no load at o2 beyond the devices' own capacitance, V(o2)/V(b1) at tt
was 22.8 dB at code 31 (10.4 dB too high), its spread between the locked corners fell to
0.44 dB at code 31 but rose to 0.87 dB at code 0, and the whole gain moved by -0.59 dB at
85 C and 1.71 V against 27 C and 1.8 V. With 1.04 pF of MIM alone, cap high against low
moved V(o2)/V(b1) by 1.4 dB.

Cause
  Under iref's law (70 % proportional to absolute temperature) the pfet's gm falls by
  3.5 % from 27 to 85 C, while the nfet's stays within 1.5 %. The series resistor's
  temperature coefficient (3.4 % over the range) had been offsetting that, and without it
  the gain stage drifts by up to 0.4 dB. Bringing the gain down to its place without a
  passive would also need a third of the current, which would raise the noise figure by
  about 0.8 dB when the gain stage's share of the noise factor (0.44 at tt) is scaled.
  A MIM alone moves with its own 13 % corner.

Fix
  The series resistor and MIM stay, rebalanced so that their corners cancel (see the note
  on the o2 load's resistor). The gain stage then drifts by 0.15 dB at most.
