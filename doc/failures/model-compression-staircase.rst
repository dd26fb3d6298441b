The model's 1 dB compression point read 1.2 dB high
====================================================

Fitted from block transients with their own amplitude steps, the model's IP1dB at code 31,
tt, was -24.06 dBm against the transistors' -25.28 dBm from the same short staircase. Run
alone, the gain stage kept its gain flat up to 60 mV at b1, yet inside the whole circuit it
had lost 0.45 dB at 50 mV.

Cause
  Each stage's bias moves with its swing through AC-coupled gates and self-bias resistors
  with time constants of 0.1 to 2.6 us, so the gain read after 40 cycles depends on how far
  the level last jumped. In the whole circuit at -30 dBm, after -40 dBm, the input stage had
  gained 0.13 dB and the gain stage lost 0.45 dB with a 40-cycle dwell, and with a 120-cycle
  dwell the input stage had lost 0.31 dB and the gain stage gained 0.13 dB. The model's
  limiters have no memory.

Fix
  Every block's staircase now steps through the levels that it sees in the whole circuit's
  staircase (from its small-signal share of each level), with the same 40-cycle dwell. The
  model then reads -25.24 dBm against -25.28 dBm at tt. At the other corners the two differ by
  0.37 to 1.07 dB (ff_hot), which the model bench prints and which gates nothing. The p1db
  bench (60 cycles, 1 dB steps) remains the figure that the specification is judged on.
