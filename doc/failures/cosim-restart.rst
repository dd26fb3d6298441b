Chain bench lost its register block on the second run
=====================================================

With the code loaded through the register block, the chain bench kept its old two runs: the
supply ramp with code 31, then ``alterparam`` and ``reset`` for the code step. The first run
read code 31 and 24.04 dB at tt. The second read 12.34 dB after the step, and ngspice printed
"This VVP simulation has already run and can not be reused" and "mismatched XSPICE/co-simulator
input counts: 4/0".

Cause
  d_cosim starts Icarus once per ngspice session. After ``reset`` the instance has no
  simulator behind it, so its outputs stayed low and the DAC saw code 0 for the whole run.

Fix
  The bench is one transient. The supply ramps with the block in reset, frame A writes code 31
  and the gain is read at 4 us, then frame B writes code 0 and frame C writes code 31 again
  for the settling windows. A block that stops answering leaves code 0 or 16 at the pins,
  which the function row's 22 dB catches, and the bench prints the code it found there
  during the gain reading (code_loaded) to show why. At tt it reads 24.04 dB and 0.27 us of
  settling.
