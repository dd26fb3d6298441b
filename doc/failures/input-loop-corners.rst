The input loop's low crossing left the stability bench's window
===============================================================

Raising the bias resistors at the inverter's gates (Rp to 21 kohm, Rn to 10 kohm) cut their
noise and took up to 0.13 dB off NF, but the stab bench then printed no margin at tt,
ss_cold and ss_hot. Its log showed the loop gain at 1 MHz above 0 dB, so the measure of the
rising crossing found nothing. The nfet share of the inverter load did the same when its
gate network (3.6 pF and 4.4 kohm) had its corner near 10 MHz.

Cause
  With the input open, the loop gain rises through 0 dB at a few MHz behind the high-pass
  corners of Cf with Rb1, Cp with Rp and Cn with Rn. The larger inverter gain and coupling
  capacitors had already brought that crossing at ss_hot from 1.6 MHz down to 1.2 MHz, and a
  larger Rp or Rn pulls it under the 1 MHz where the bench's sweep starts. A load whose
  nfet share acts only above 10 MHz leaves a larger gain at 1 MHz for the same reason.

Fix
  Rb1 is 10 kohm with 1.8 pF on ib_m2 and Cf is 0.75 pF, so M1's gate corner sits near
  20 MHz. Rp is 15 kohm, Rn 3.3 kohm, and the load's gate network is 7.2 pF with 41 kohm
  (0.5 MHz). The loop gain at 1 MHz is now -4.9 dB at ss_hot and below -5 dB at the other
  corners, and the rising crossing has 103 to 109 degrees of margin.
