Control logic
=============

A microcontroller sets the gain code and the test mode through a small SPI register block,
mitvga_ctrl (rtl/mitvga_ctrl.sv). It is plain synthesisable SystemVerilog with 34 flip-flops
and no clock of its own. Everything runs on sclk, so the block is idle whenever the bus is.

Ports
-----

======== === =============================================================================
Port     Dir Function
======== === =============================================================================
rst_n    in  asynchronous reset, active low (the microcontroller's or a power-on reset)
sclk     in  serial clock, idle low (SPI mode 0)
cs_n     in  chip select, active low
sdi      in  serial data, sampled on the rising edge of sclk
sdo      out read-back data, changed on the falling edge of sclk, low when not reading
code     out gain code to the DAC (5 bits), 31 is the highest gain
test_en  out test mode
======== === =============================================================================

Frames
------

A frame is 16 bits, MSB first, sent while cs_n is low.

========= ===============================
Bits      Field
========= ===============================
15        read (1) or write (0)
14:8      register address
7:0       data
========= ===============================

A write lands on the 16th rising edge of sclk, and all five code bits change on that one edge,
so the DAC never sees a code between the old and the new one. During a read, sdo gives data
bits 7 down to 0 while frame bits 7 down to 0 are clocked, and the data bits on sdi are
ignored. If cs_n rises before the 16th bit, nothing changes, and the next frame starts again
at bit 15. Bits beyond the 16th are ignored until cs_n rises.

For example, to set code 20 we send 0x0014. To read it back we send 0x8000, and sdo carries
0x14 during the second byte.

Registers
---------

======= ===== ======== ===== ========================================
Address Name  Bits     Reset Function
======= ===== ======== ===== ========================================
0x00    GAIN  4:0      16    code to the DAC, bits 7:5 read as zero
0x01    MODE  0        0     test_en, bits 7:1 read as zero
others  none  none     none  read as zero, writes are ignored
======= ===== ======== ===== ========================================

Implementation
--------------

The bit counter and the two shift registers are reset by rst_n and by cs_n high, both
asynchronously, because sclk may stop between frames and can't be relied on to clear them.
GAIN and MODE are reset by rst_n alone. The read data is chosen after the 8th rising edge,
when the read flag and the address are in, and the following falling edge puts bit 7 on sdo.

Verification
------------

The testbench (benches/logic/tb_mitvga_ctrl.sv, run by benches/logic/run_logic.py with
iverilog and vvp) checks the block against its own model of the register map. It sends a
directed set of frames, then random writes, reads, short frames, long frames, frames broken
by cs_n pulses and resets with a fixed seed until 4000 transactions have run. Long frames
hold 17 to 40 bits under one cs_n, and many carry a second whole word after the first. A
cs_n pulse of 12.5 ns, a quarter period after a falling edge, starts a new frame. The model
takes the first 16 bits of each frame and ignores the rest. The code and test_en are compared
with the model 1 ns after every rising edge of sclk, so a write that lands on any edge but the
16th is caught where it happens, and every sdo bit is compared too, which must be zero
outside the data byte of a read. The testbench also counts the code's changes in each burst
against the model's, and flags any change of sdo while sclk is high.

Before any of this, the reset test holds rst_n low with every flop unknown and sclk, cs_n
and sdi unknown, then idles the bus and releases reset. Every output bit that is x or z
while reset is held or just after it is released is counted.

Two faults are planted as patches on a copy of the block, and the testbench must fail each:

======================================== ============================================ ========
Patch                                    Bug                                          Failures
======================================== ============================================ ========
tests/faults/ctrl_write_falling_edge     GAIN and MODE load on the falling edge       1484
tests/faults/ctrl_bit_count_wraps        the bit counter wraps after 16 bits, so a    6238
                                         second word under one cs_n writes
======================================== ============================================ ========

The failure counts are from ``benches/logic/run_logic.py --root`` on patched copies
(2026-12-24).

The stock OpenROAD flow (flow/run_flow.py, flow/config.mk, flow/constraint.sdc) takes the
block through synthesis (Yosys's read_slang) to a routed layout on sky130hd.

================ ==================================================================
Constraint       Value
================ ==================================================================
sclk             20 MHz, 0.5 ns setup and 0.05 ns hold uncertainty, 1 ns edges
sdi              valid 10 ns at most after a falling edge
cs_n, rst_n      move 10 ns or later after a falling edge, while sclk is idle low
sdo              needed 10 ns before the master's rising edge
code, test_en    timed to the next rising edge, 20 fF loads
corners          slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries
derate           5 % (0.95 early, 1.05 late)
hold margin      0.1 ns in the flow's repair
================ ==================================================================

Common microcontrollers run SPI at a few MHz up to about 20 MHz, so 20 MHz covers a fast
master. The libraries lie outside the chip's range (-20 to 85 C, 1.71 to 1.89 V) at both
ends. The routed block is shown below (doc/ctrl_routed.png, from ``make flow-png``).

.. image:: ctrl_routed.png
   :width: 60%

Results
-------

=============================== ========= ==========================================
Figure                          Value     Command
=============================== ========= ==========================================
Transactions                    4000      signoff sim signoff/mitvga.toml logic
Testbench failures              0         signoff sim signoff/mitvga.toml logic
Unknown outputs after reset     0         signoff sim signoff/mitvga.toml logic
Setup slack, worst corner       12.18 ns  signoff sim signoff/mitvga.toml flow
Hold slack, worst corner        0.17 ns   signoff sim signoff/mitvga.toml flow
Detailed route violations       0         signoff sim signoff/mitvga.toml flow
Cell area (taps included)       1553 um2  signoff sim signoff/mitvga.toml flow
Cells (taps included, no fill)  148       signoff sim signoff/mitvga.toml flow
=============================== ========= ==========================================

The setup slack is set by the half-period path from a falling edge to sdo, and the hold slack
by a shift-register hop at the fast corner. The flow takes about 75 s on two cores.
