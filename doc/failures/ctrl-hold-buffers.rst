Hold buffers filled the control logic's first routed block
==========================================================

The first pass of the register block through the flow routed clean with positive slack, but
the repair after the clock tree found 46 endpoints short of hold and inserted 69 delay
buffers, which raised the cell area by 44 % (to 217 cells and 2243 um2). The final report
also listed four max-slew violations at the inputs.

Cause
  The constraints gave sclk 0.5 ns of uncertainty for setup and hold alike, so every
  shift-register hop (one flop into the next, a few hundred ps) needed buffering on top of
  the flow's hold margin. cs_n and rst_n had a minimum input delay of 0 after a falling edge,
  so the removal check of the falling-edge flops that cs_n clears was timed against that very
  edge, which never comes while cs_n moves. The 2 ns input transition was over the slow
  library's 1.5 ns limit.

Fix
  We kept 0.5 ns of uncertainty for setup and took 0.05 ns for hold, where the propagated
  tree's own skew is timed. cs_n and rst_n now move no sooner than 10 ns after a falling edge
  (in mode 0 they move only while sclk is idle low), and the inputs and sclk have 1 ns edges.
  The flow then found no hold violation after the clock tree and the block came out at 148
  cells and 1553 um2, with 0.17 ns of hold slack at the fast corner.
