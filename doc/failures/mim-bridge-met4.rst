Wide met4 too close at the MIM plate bridge
===========================================

A first test of the MIM field had 596 met4.5b errors in Magic's full rules and 3 m4.5ab
errors in the KLayout deck, all along the rows of via3 that join an Xcin top plate (x) to the
x bottom plate of the Xcp or Xcn unit beside it.

Cause
  Met4 wider than 3 um needs 0.4 um to other met4. The via3 row sat 0.32 um outside the
  neighbour's capm, the bridge's met4 enclosed it by 0.065 um, and the neighbour's top plate
  sat 0.1 um inside the same capm, which left 0.355 um between them.

Fix
  Every top plate now sits 0.2 um inside its capm, which leaves 0.455 um between the bridge and
  the neighbouring plate. The via3 cuts inside a unit start 0.3 um in, so they keep 0.1 um of
  met4 around them.
