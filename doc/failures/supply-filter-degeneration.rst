A small supply filter degenerated the input inverter
===================================================

A first supply filter fed the core and the gain stage from an internal rail behind four
res_high_po legs (about 50 ohm) and about 7 pF of MIM to vss. At tt with the extracted core the
input stage's gain fell from 14.16 to 12.06 dB at code 0, the gain at code 31 from 24.04 to
22.45 dB and S11 from -14.3 to -11.1 dB. At ff_hot the gain at code 31 read 22.34 dB and both
S11 stretch rows missed (-10.95 and -10.02 dB against -12 dB). These are ``signoff sim`` ac
runs of 2026-12-24.

Cause
  The current-reuse inverter's signal current returns through its supply. Against 7 pF the
  rail has about 56 ohm of reactance at 403.5 MHz, which sits in series with M3's source and
  takes its share of the inverter's transconductance.

Fix
  The filter is taken out again, and the core and the gain stage run from vdd, until a filter
  of 25 to 70 pF with a resistance of 15 to 20 ohm, whose rail impedance in band is a few ohm,
  is sized against the headroom of M2 and M6.
