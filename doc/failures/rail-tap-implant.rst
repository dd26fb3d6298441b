Implant sliver where a rail tap meets its ring
==============================================

A test row with a p-tap under its vss rail passed Magic's rules but failed psdm.1 (minimum
width) four times in the KLayout deck, once at each end of the two rails.

Cause
  The psdm around the rail's tap stopped 0.175 um inside the rail ends, while the guard ring's
  psdm reached 0.125 um into the block. The 0.05 um left between them was not drawn, and the
  deck measured the narrow psdm shapes on either side of it.

Fix
  The rail tap's implant now runs 0.125 um beyond the rail ends, so it merges with the ring's
  implant wherever a rail reaches its ring.
