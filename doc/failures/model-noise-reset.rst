The whole-circuit noise figure read 0.1 dB low in the model bench
==================================================================

The model bench's transistor run read NF 5.64 dB at code 31, tt, where the noise bench
reads 5.74 dB on the same extracted core.

Cause
  The deck moved the source resistor to 290 K with ``alter rsrc dtemp`` once at its start, and
  then ran its code sweep with ``alterparam`` and ``reset``. In ngspice-45 ``reset`` sets every
  instance back to its netlist values, so the noise ran with the source at the circuit's
  27 C (300 K) and the noise factor's excess read 290/300 of its value.

Fix
  The source goes to 290 K after the last ``reset``, just before ``noise``. The transistors
  now read 5.74 dB, as the noise bench does. The core's block deck runs no ``reset``.
