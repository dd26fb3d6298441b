mitvga datasheet
================

mitvga is an inductorless variable-gain LNA for the 401 to 406 MHz MedRadio band in SKY130,
the receive input of an implant microcontroller. It takes a 50 ohm antenna at ``rfin`` and
drives the on-chip mixer (0.5 pF parallel 5 kohm) at ``out``. A 5-bit code sets the gain from
about 12 to about 24 dB in steps under 1 dB, and production test trims the code to
20 dB through the test output ``tout``. The microcontroller writes the code and the test mode
over SPI into a small register block, mitvga_ctrl. Gain means V(out) over V(rfin) at
403.5 MHz throughout.

The IP is delivered as transistor-level SPICE (cells/), with the core (input stage and
inter-stage buffer) drawn by layout/core.py, the register block as synthesisable
SystemVerilog (rtl/mitvga_ctrl.sv), and a Verilog-A model (model/mitvga.va) for system
simulation. Every figure in this sheet says whether it comes from the extracted core, from a
schematic or from the model, and names the run that made it.

Ports
-----

The analog IP:

========= ========= ===========================================================================
Port      Direction Description
========= ========= ===========================================================================
rfin      input     RF input, 50 ohm, DC blocked on chip by 72 pF
out       output    to the mixer, 0.5 pF parallel 5 kohm to vss
tout      output    test output into the tester's AC-coupled 50 ohm, driven only in test mode
code[4:0] input     gain code, 1.8 V CMOS, 31 is the highest gain
test_en   input     test mode, 1.8 V CMOS, active high
iref      input     reference current sourced into the pin, see the operating conditions
vdd, vss  supply    1.71 to 1.89 V, the amplifier
vddt      supply    drain and deep n-well of the test follower, 1.71 to 1.89 V, bonded to its
                    own pad
vsst      supply    source of the test follower's sink, bonded to its own ground pad (the
                    sink's body is the substrate, vss)
========= ========= ===========================================================================

The test follower's 12.7 mA into the tester's 50 ohm flows only through vddt and vsst, so
bond wire on vdd and vss does not move the test reading. Every figure in this sheet was
simulated with vddt tied to vdd and vsst to vss, both ideal.

The register block, mitvga_ctrl, sits between the microcontroller's SPI port and the IP's
``code`` and ``test_en`` pins:

======== ========= ==========================================================================
Port     Direction Description
======== ========= ==========================================================================
rst_n    input     asynchronous reset, active low
sclk     input     serial clock, idle low (SPI mode 0), up to 20 MHz
cs_n     input     chip select, active low
sdi      input     serial data, sampled on the rising edge of sclk
sdo      output    read-back data, changed on the falling edge of sclk, low when not reading
code     output    gain code to the IP (5 bits)
test_en  output    test mode to the IP
======== ========= ==========================================================================

Registers
---------

A frame is 16 bits sent MSB first while ``cs_n`` is low: bit 15 is read (1) or write (0),
bits 14:8 the address and bits 7:0 the data. A write takes effect on the 16th rising edge of
``sclk``, and all five code bits change on that one edge. A frame cut short by ``cs_n``
changes nothing. During a read, ``sdo`` carries the data byte while frame bits 7 to 0 are
clocked. For example, 0x001F sets code 31, and 0x8000 reads it back as 0x1F in the second
byte.

======= ===== ==== ===== ==================================================
Address Name  Bits Reset Function
======= ===== ==== ===== ==================================================
0x00    GAIN  4:0  16    gain code, bits 7:5 read as zero
0x01    MODE  0    0     test_en, bits 7:1 read as zero
others        none       read as zero, writes are ignored
======= ===== ==== ===== ==================================================

Two rules of the bus need care. sdo is driven low whenever the block is not reading, so it
needs a line of its own or a three-state driver in the pad ring to share the
microcontroller's data input. The timing constraints assume that ``rst_n`` and ``cs_n`` move
only while ``sclk`` is idle, so release reset with the bus idle. doc/control_logic.rst
describes the block, its testbench and its timing constraints.

Operating conditions
--------------------

==================== ==========================================================================
Condition            Value
==================== ==========================================================================
Supply               1.71 to 1.89 V
Temperature          -20 to 85 C
iref                 10 uA at 27 C, of which 70 % is proportional to absolute temperature and
                     30 % is constant: iref = 10 uA (0.7 T / 300.15 K + 0.3)
Pad at rfin          bond pad and ESD clamp of 0.5 pF to vss, the load the IP was designed for
Source               50 ohm
Load at out          0.5 pF parallel 5 kohm
Code and test_en     1.8 V CMOS, through up to 1 kohm
==================== ==========================================================================

A bandgap core gives both parts of iref, its PTAT current and a constant one from its output
voltage over a resistor. The share matters. With iref fully PTAT the first whole circuit's
nfets gained about 14 % of gm from -20 to 85 C while its pfets stayed flat, and its gain rose
1.1 dB over that range (schematic operating points at tt, before this release). With the 70/30
law the gain at a fixed code stays within 0.29 dB of its 27 C, 1.8 V value at the five corners
(sign-off run of 2026-12-24) and within 0.40 dB at the crossings (crossings run of
2026-12-24), both on the extracted core.

Normal operation
----------------

After power-up the microcontroller holds ``rst_n`` low until the supply is up, which sets code
16 and normal mode, and then writes the code it wants. The chain bench does exactly this at
every corner: it ramps the supply with the register block in reset, writes code 31 over SPI at
10 MHz, and reads the gain from a tone at -50 dBm once the bias has settled.

The input stage is a complementary current-reuse inverter (M3 over the cascoded M4) at 1.6 mA.
Its load is a diode share of M3 (M3b) beside a share of M4 (M4l), each about a seventh of the
main device at the same current density, so its gain is a ratio of like devices and holds over
temperature. The M1 follower, in weak inversion, returns the inverter's output o1 to its input
x, so the input resistance is about 1/(gm1 (1 + A)) and the 50 ohm match needs no inductor.
The follower M5, in its own p-well over deep n-well with its body on its source, carries o1 to
the gain stage.

The gain stage is a second current-reuse inverter whose current follows the code. The DAC
sources (9 + code) units into a replica of M8 and its cascode, and M8 is four times that
replica, so the stage runs from about 80 uA at code 0 to 360 uA at code 31. Near weak
inversion its gm follows that current, and its output is loaded by 316 ohm in series with
0.87 pF, whose resistor and MIM corners cancel. The gain goes as (9 + code) to a power near 0.9,
and no step can exceed 20 log10(10/9) = 0.92 dB. An nfet in triode (Md) under M8, bypassed by
36 pF, lets half of the current that a large swing rectifies reach the stage, so the gain stays
flat with level instead of rising 1.6 dB before it compresses.

The output buffer is a body-tied follower, AC coupled from o2. Every current is a mirror of
iref, so the IP needs no start-up circuit. After a write from code 0 to code 31 the gain
settles to 0.1 dB within 0.4 us.

The gain is not flat outside the band. It rises by about 3 dB for every 100 MHz below
403.5 MHz and falls by about 2.5 dB for every 100 MHz above it (codes 0 and 31 from 200 to
600 MHz, extracted core, tt: Model records, section Gain against frequency, ``make
model-records`` of 2026-12-24), and it peaks near 50 MHz, so a strong signal well below the
band reaches the mixer with more gain than the wanted one.

Test mode and trim
------------------

With ``test_en`` high (MODE = 1), a switch joins ``out`` to a test follower that drives
``tout``. Its sink takes 12.7 mA at tt (supply bench of the sign-off run of 2026-12-24), which
the tester's supply must provide. The tester reads S21 and S11 at 403.5 MHz for every code.
The test follower takes its input after the normal follower, so the tester measures the normal
path itself and the test path adds only the test follower's own gain into 50 ohm. The trim
procedure (trim/trim.py) turns each reading into V(tout)/V(rfin) = abs(S21/(1 + S11)), so a
die whose input is not exactly 50 ohm still reads right. It subtracts one test-path offset,
characterised once at tt with the extracted core (trim/offset.toml, written by
trim/characterise.py), and picks the code whose predicted normal-mode gain is nearest 20 dB.
If 20 dB lies outside the measured span it reports the span and fails. The chosen code is then
written to GAIN at every power-up.

A part is trimmed once, at 27 C and 1.8 V. The trim bench does the same: it runs the tester at
that condition with the corner's process, passives and mismatch seed, then reads the chosen
code in normal mode at the corner's own temperature and supply. It starts from the reset code,
16.

Behavioural model
-----------------

model/mitvga.va is a Verilog-A model of the IP with the same ports, for system simulation and
for records too long to run on transistors. It follows the circuit stage by stage: the pad
and Cin into the input stage with M1's feedback, which gives Rin and its reactance, the
inter-stage follower, the gain stage whose gm goes as a power of the DAC's current, the o2 load
and the two followers. White noise sources at rfin, o2 and out give the noise figure in
``.noise``, and a limiter in each stage gives the compression. The code bits and test_en enter
as voltages with a smooth threshold at vdd/2, and the model uses no event functions, since
OpenVAF compiles only continuous-time models.

The model bench fits a parameter card at each corner from block simulations (the core's input
impedance and gain, the gain stage with the DAC at all 32 codes, the output buffer in both
modes), then compares the model's gain at 403.5 MHz with the whole circuit's over the 32
codes. doc/model.rst describes the equations and the fit, and doc/model_records.rst holds the
records made with it (gain against input power and against frequency). ``make model``
compiles it, and a deck loads it with ``pre_osdi`` and the card that the bench writes.

The card holds one corner. Temperature and supply enter only through iref, so the model does
not show the gain's drift with them (at most 0.29 dB at the five corners), and its limiters
have no memory, so its compression holds for the staircase it was fitted on (40 cycles a
level).

Results
-------

The tables below are generated by doc/results.py from the sign-off run of 2026-12-24
(``.ci/run`` on a clean clone, 8 min 31 s on 8 cores), which ended SIGNOFF PASS. Every row of
the specification is met at all five corners, and the model agrees with the transistors
within 0.18 dB over the 32 codes. The stretch aim of 5.5 dB for the noise figure is missed.

.. include:: results.rst

The crossings of process, supply, temperature and the passives, and mismatch at the corners
other than tt (``make mismatch`` of 2026-12-24), are in crossings.rst.

The plots come from the same sign-off run, with the extracted core. The gain law at the five
corners:

.. image:: gain_vs_code.png

S11 and the noise figure at code 31 from the ac and noise benches' sweeps. The band is the grey
line near 400 MHz. S11 is best near 250 MHz and stays under -12 dB across the band.

.. image:: match_and_noise.png

Compression at code 31, 60 cycles a level:

.. image:: compression.png

The trimmed gain at each corner, nominal and with 16 mismatch seeds (tt from the sign-off run,
the other corners from ``make mismatch`` of 2026-12-24):

.. image:: trim.png

Layout
------

.. image:: core_layout.png

The core is 290 by 380 um. A field of 81 MIM units of 30 by 30 um (Cin, the inverter's gate
couplings, M4l's and M5's couplings) takes the top three quarters. Under it sit, from left to
right, the M2 sink and M1, M3 with M3b interdigitated, M4 with M4l and M4r in common-centroid
rows with dummies and their cascodes in rows stacked A B B A, the bias resistors, and M5 in its
deep n-well above the M6 sink. Magic's full DRC and the kit's KLayout deck, as the sign-off
runs it, find no error. That deck does not hold licon.15 (npc around every contact on poly by
0.1 um); a pytest case checks it on the drawn core, and it is met. netgen matches
the schematic, and Magic extracts capacitance only.

The register block routes in 80 by 80 um on sky130hd (doc/control_logic.rst). The bias, DAC,
gain stage and output buffer are not drawn in this release.

Limits of this release
----------------------

The noise figure is 6.46 dB at ff_hot and 6.48 dB at ss_hot on the extracted core, against the
specification's 7 dB and its stretch aim of 5.5 dB, which is missed at tt, ff_hot and ss_hot.
IP1dB is set by the input stage, which starts to compress near -30 dBm, and lies at -24.3 to
-26.8 dBm with 60 cycles a level. The input stage keeps compressing for a while, so a level
held for 1 us reads about 0.4 dB lower (-26.1 dBm at tt, from a deck outside CI).

The gain peaks below the band, at 37.9 dB near 50 MHz for code 31 and 31.0 dB near 25 MHz for
code 0 at tt (``make model-records``, extracted core), so a blocker between 25 and 60 MHz
reaches the mixer with 14 to 18 dB more gain than the wanted signal. No filter ahead of the
IP was assumed.

Only the core is drawn. The bias, DAC, gain stage and output buffer are schematics with
estimated wire loads, and the p-well junctions of the two output followers are estimated
capacitances, because the kit's pw2dn diode injects current in ngspice. The register block is
routed on its own and simulated as RTL. No gate-level simulation of its routed netlist was
run, and its layout was not compared with its netlist.

The model's card holds one corner, its limiters have no memory, and it does not follow the
gain's drift with temperature and supply. From 100 MHz to 1 GHz it stays within 2.5 dB of the
transistors, and below 100 MHz only the shape of its response holds (doc/model.rst).
