An inversion-coefficient law missed the gain stage's bottom code
================================================================

The first fit of the gain stage took gm = 2 I / (n Ut) / (1 + sqrt(1 + 4 I / Is)), with the
cascode's pole at n8 following 1/gm. Fitted to all 32 codes at 403.5 MHz, it read 0.33 dB
low at code 0 and 0.11 dB low at code 31, and 0.05 dB high in between. It settled on n = 0.88.

Cause
  The stage's gm over its current falls only from 30 to 28 per volt over its 4.3 to 1 range
  of current, and Md's degeneration, which is bypassed at RF but sets the bias, does not follow
  the law of a single device. The law's curvature was wrong for the range the DAC spans.

Fix
  gm = gm_ref (I / I_ref)^alpha, the power law behind the bound on the step, with the
  pole at n8 as before. On the same data it stays within 0.13 dB at code 0 and 0.05 dB
  elsewhere (alpha 0.87 at tt), and the model bench's worst code is 0.14 to 0.18 dB at the
  five corners.
