Wider inverter devices raised the noise figure
==============================================

With the inverter at 1.6 mA we tried lower current densities in M3 and M4, since the kit's
devices give more gm per current and less channel noise per gm there. M4 at 1.25 instead of
1.67 uA/um and M3 at 1.4 instead of 1.9 uA/um moved NF at ff_hot from 6.25 to 6.42 dB, cut the
rfin to b1 gain at tt by 0.7 dB and worsened S11 at ff_hot from -15.6 to -13.4 dB. Each device alone
did the same in a smaller way.

Cause
  The inverter's gates hang on x through Cp and Cn. A wider M3 adds gate capacitance and a
  larger Miller term from its drain at o1, a wider M4 adds gate capacitance, and both divide
  the signal against the coupling capacitors and load x. At 403.5 MHz that loss outweighs the
  10 % of gm and the 10 % of channel noise that the lower density gains.

Fix
  The densities stay near where they were (M3 2.4 uA/um at L 0.2, M4 2.1 uA/um at L 0.15) and
  the coupling capacitors grew instead (Cp 23.4 to 32.4 pF, Cn 16.2 to 23.4 pF), which took
  0.09 dB off NF at ff_hot. Smaller devices than these gave another 0.03 to 0.04 dB.
