Behavioural model
=================

mitvga has a Verilog-A model (model/mitvga.va) that follows the transistor IP stage for stage.
It is compiled with OpenVAF and loaded in ngspice with ``pre_osdi``, and it stands in for the
``mitvga`` subcircuit with the same ports. We use it for the records that are too long to run
on transistors in CI (doc/model_records.rst) and for system work around the amplifier. Its
parameters are fitted at one corner from block simulations of the extracted core and the
schematic blocks, so every corner has its own parameter card.

Ports
-----

========== ========= =====================================================================
Port       Direction In the model
========== ========= =====================================================================
rfin       input     pad capacitance, then Cin into the input stage's node x
out        output    output follower with its own output admittance and DC level
tout       output    test follower, driven only while test_en is high, else the keeper's
                     conductance
code0..4   input     one bit each, a smooth threshold at half of V(vdd, vss)
test_en    input     as the code bits
iref       input     a resistor to vss, so the pin's current scales every bias current
vdd, vss   supply    draws the fitted supply current, with the gain stage's share by code
========== ========= =====================================================================

How it works
------------

The model keeps the circuit's nodes where they carry the signal and replaces each device by
its small-signal element and a limiter.

Input stage. rfin sees the pad's ``c_pad`` and then ``c_in`` into x. The stage's gain
``a_1`` with its pole ``tau_o1`` drives o1, and M1 (``g_1``) feeds o1 back into x through its
AC-coupled gate (``tau_fb``). Rin is then near 1 / (g_1 (1 + a_1)) in the band, and the pole at
o1 gives the input its reactance.

Inter-stage follower. M5 is a transconductance ``g_5`` with a pole ``tau_5`` from its AC-coupled
gate (``a_5``, ``tau_g5``) to b1, against its own output, with ``c_b1`` at b1.

Gain stage. The DAC's law gives the stage current for code k,
I = mirror i_unit (pedestal + k), scaled by iref's current against its value at the fit.
The stage's gm follows that current as gm = gm_ref (I / i_ref)^alpha, the law behind the
datasheet's bound on the step. A share of gm sits on M7's gate, which is AC coupled from b1 (``c_7``)
and fed back from o2 through R7 (``g_r7``). The rest sits on M8's gate (``c_8``, ``g_r8``) and
reaches o2 through the pole at the cascode's source (``tau_8``, which falls as 1/I). o2 carries
the output conductance, which grows with I, its capacitance and the series RC of the load
network. The self-bias through R7 makes M7 a diode below a few megahertz, which gives the
response its peak near 40 MHz.

Output buffer and test path. The normal follower (``g_fn``) copies the AC-coupled o2 onto out
at the DC level ``v_out``. In test mode the tap on out (``r_tap`` with ``c_tap``) is switched in,
and the test follower (``g_ft``) copies out onto tout at ``v_tout``.

Noise. White noise currents stand at rfin (the core's own noise, referred to the input), at
o2 (the gain stage's, growing with gm) and at out. With a 50 ohm source, ``.noise`` on the
model gives the noise figure at each code.

Compression. Each stage's drive passes through a limiter
y = u (1 + e r / (1 + r)) / (1 + r^m)^(1 / 2m), with r = (u / L)^2. L is where it clips, m the
sharpness of the knee and e the gain change below the knee, positive for the expansion that
a stage shows before it compresses. The gain stage's L follows its current.

Fit
---

The model bench (model/bench.py) runs the block decks of model/blocks.py at the corner that
signoff gives, fits them with model/fit.py and model/compression.py, compiles the model into
its run folder and compares it with the whole circuit. Each block is loaded by its next stage.

================ ================================ ===============================================
Deck             Blocks and loads                 Fitted from it
================ ================================ ===============================================
gain_stage       bias, DAC, gain stage, out_buf   DAC law and gain stage over all 32 codes at
                 and the mixer, b1 driven         403.5 MHz, plus a sweep at code 16, and the
                                                  stage's output noise
core             bias and the extracted core      input impedance, V(o1) and V(b1) over
                 behind the pad, 50 ohm source,   frequency, the follower's output admittance
                 the gain stage's fitted input    and the core's noise at 290 K
                 at code 16 on b1
buffer           bias and out_buf into the        both followers, the tap, DC levels, supply
                 mixer and the tester, both modes and noise
core_tran,       the same blocks, each driven     the limiters, from staircases stepped as the
stage_tran,      with the levels it sees in the   whole circuit's (40 cycles a level)
buffer_tran      whole circuit
================ ================================ ===============================================

The fits run a fixed number of Levenberg-Marquardt steps. The input stage, the follower and
the output buffer are then set so that each one's gain at 403.5 MHz equals its block
simulation with the model's own loads. What remains is the gain law's shape over the codes,
which reads up to 0.2 dB low at code 0.

The bench prints ``gain_error_db``, the largest difference of the model's gain at 403.5 MHz
from the transistors' over the 32 codes, which the specification holds to 0.5 dB at every
corner. It also prints the model's and the transistors' gain at codes 0 and 31, noise figure
at code 31, worst S11 from 401 to 406 MHz at code 31, IP1dB at code 31 from one short
staircase (-40 to -14 dBm, 40 cycles a level) and the test path's offset at code 16. Those
gate nothing.

At the five corners, from ``signoff sim signoff/mitvga.toml model --corner C --samples 0`` on
2026-12-24 (extracted core, other blocks as schematics):

======= ========== ============= ============= ============= ================= ===========
Corner  Gain error NF, model and S11, model    IP1dB, model  Test offset,      Bench time
        (dB)       transistors   and           and           model and         (s)
                   (dB)          transistors   transistors   transistors (dB)
                                 (dB)          (dBm)
======= ========== ============= ============= ============= ================= ===========
tt      0.161      5.70 / 5.74   -13.98 /      -25.24 /      -2.760 / -2.763   115
                                 -14.29        -25.28
ss_cold 0.182      5.08 / 5.12   -15.45 /      -26.80 /      -2.731 / -2.733   133
                                 -15.72        -25.86
ff_hot  0.144      6.42 / 6.46   -11.66 /      -23.25 /      -2.826 / -2.831   108
                                 -12.11        -24.32
ss_hot  0.161      6.43 / 6.48   -14.88 /      -23.25 /      -2.832 / -2.835   114
                                 -15.21        -24.14
ff_cold 0.170      5.12 / 5.15   -12.59 /      -26.10 /      -2.732 / -2.736   139
                                 -12.94        -26.47
======= ========== ============= ============= ============= ================= ===========

The worst code is code 0 at every corner. The bench times are wall times with a second bench
running beside each one.

Using it
--------

``make model`` compiles the model into build/model/mitvga.osdi. Each run of the model bench
leaves its card in its run folder (mitvga_fit.spice, for example under
build/signoff/mitvga.sim.model/spec/model/tt/ after ``signoff sim signoff/mitvga.toml model
--corner tt --samples 0``). A deck then reads::

    .include mitvga_fit.spice
    ndut rfin out tout code0 code1 code2 code3 code4 test_en iref vdd 0 mitvga_fit
    .control
    pre_osdi build/model/mitvga.osdi
    ...

``make model-records`` makes the fit at tt itself and writes doc/model_records.rst.

Limits
------

The fitted elements are effective values rather than the drawn ones. At tt the fit puts M7's
gate coupling at 1.8 pF where the drawn MIMs make 9 pF, because it weighs the band and the
codes above the response below 10 MHz. The card holds one corner. Temperature and supply enter only through iref's current, so
the gain's drift with them (under 0.4 dB) is not in the model. The limiters have no memory,
while the circuit's bias moves with the swing over 0.1 to 2.6 us, so the model's compression
holds for the staircase it was fitted on. At tt, code 31, the transistors settle to an IP1dB
near -26.1 dBm with 400 cycles a level, where the 40-cycle staircase reads -25.3 dBm. The noise
is white. From 100 MHz to 1 GHz the model stays within 2.5 dB of the transistors at codes 0
and 31, and below 100 MHz within 6.4 dB, where only the shape of the response holds. The test
follower has no limiter.
