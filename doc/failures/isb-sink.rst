A wider buffer and a quieter-looking sink cost gain
===================================================

The first cut at a lower-noise inter-stage buffer put M5 at 600 um in weak inversion and moved
M6 into moderate inversion (240 um) to lower ib_isb. The buffer's loss grew from 1.19 to
1.68 dB at tt, M6's share of the noise factor doubled to 0.076 and NF at ff_hot rose from 6.31
to 6.53 dB. A later try that cut M6's source resistor drop from 0.2 to 0.12 V, again to lower
ib_isb, doubled M6's share once more (0.035 to 0.079) and cost 0.1 dB of NF.

Cause
  M5's gate is fed through Xc5, then 3.6 pF. A wide M5 adds gate to drain capacitance that is
  not bootstrapped, so the divider at g5 lost about 0.3 dB, and the wider M6 added drain
  capacitance at b1. M6's noise current at b1 falls with the drop across its source resistor,
  roughly as 4kT/R when gm R is large, so a smaller drop means a noisier sink.

Fix
  Xc5 is 10.8 pF and M5 stays at 400 um (gm/ID 19.7 at tt). M6 keeps 0.2 V across its 300 ohm
  source resistor, and ib_isb comes down instead by a shorter level-shift resistor Rs6 and a
  mirror diode at 2.5 uA/um, which leaves ib_isb at 1.10 V at ss_hot and M6 at least 0.08 V
  above its saturation voltage at every corner.
