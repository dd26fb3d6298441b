The extracted core took minutes a bench
=======================================

With Magic's netlist of the drawn core in place of the schematic, the ac bench took 3 min 43 s
at tt against 4 s before, so the transient benches would have run for hours at five corners.
Magic extracts every finger as a transistor of its own, and the core has 1,475 of them, each
a full BSIM4 evaluation at every point and every reset.

Cause
  The schematic gives each device as one instance with nf fingers, which ngspice evaluates
  once. The extraction has the same devices, finger by finger, in parallel.

Fix
  layout/merge_fingers.py folds fingers that share gate, body, length and their pair of
  diffusion nets into one instance with the summed width, areas and perimeters and nf set to
  their count. It drops only dummies whose four terminals sit on one net and keeps every
  extracted capacitance and every dummy that still loads a net through its junctions. The
  sign-off simulates that netlist (24 transistors) and the ac bench takes 17 s at tt. Against
  the unfolded netlist at tt, the folded one reads the gain at codes 0 and 31 0.04 dB lower,
  S11 0.06 dB higher and NF 0.04 dB higher (5.760 against 5.716 dB), all from the crossings
  runner's deck on each netlist. signoff/core.toml still runs its own row on Magic's unfolded
  netlist.
