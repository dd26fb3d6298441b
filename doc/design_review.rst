Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and the first
whole circuit was reviewed again by running copies of its decks. Each table keeps the finding
with its failing case, its severity, the fix, the run that covers it and its status. The
statuses of the first two tables are those of the first whole circuit, from the sign-off run
of 2026-12-23 on the schematic. The third table's statuses come from the sign-off run of
2026-12-24 (``make ci``), which simulates the extracted core, and from the crossings and
mismatch runs recorded in doc/crossings.rst.

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - 1
     - The inter-stage buffer could not drive the gain stage's Miller-multiplied input (1.5 to
       5.6 pF), so gain_top fell to 14 to 21 dB.
     - blocks gain_top, function, trim
     - Cascoded NMOS in the gain stage, self-loaded output, 0.36 mA at code 31.
     - ac bench stage ratios, every corner
     - Fixed. The gain stage's input is 0.86 to 0.96 pF in its own block deck, V(b1)/V(o1) is
       -1.0 to -1.3 dB and gain_top is 24.4 to 24.9 dB.
   * - 2
     - The gain window was not centred and had no margin.
     - blocks gain_top
     - Centre near 18.5 dB on the schematic, range above 11.5 dB, spread under 2.5 dB.
     - ac bench centre and range, every corner
     - Held. Centre 18.5 to 19.0 dB, range 11.65 to 11.93 dB, spread at a fixed code 0.54 dB
       (code 31) and 0.37 dB (code 0). The range keeps only 0.15 dB over 11.5 dB at ff_hot.
   * - 3
     - Follower body effect would cost over 2 dB in each follower.
     - risks gain_top
     - Followers in isolated p-wells with the body on the source.
     - ac bench stage ratios
     - Fixed. The p-well junctions are estimated capacitances, because the kit's pw2dn model
       injects current in ngspice (doc/failures/pw2dn-diode.rst). LVS of M5's body waits for the
       drawn core.
   * - 4
     - The later stages' noise was budgeted 2 to 6 times too low.
     - risks nf_top
     - M5 at 13 mS, long M6, inverter at 1.2 mA, recut budget.
     - noise bench shares, every corner
     - Still a risk. NF is 5.9 dB at tt and 6.7 dB at ff_hot against the 7 dB limit. In the
       core's block deck the kit's channel-noise factor came out at 1.5 to 2.6, not 1, and the
       gain stage adds 0.40 to F at tt against the 0.45 budgeted for all later stages. The
       stretch row of 5.5 dB is missed.
   * - 5
     - Replica diodes at another drain voltage than their devices put the ratio 1.3 to 1.8
       times off.
     - risks gain_top, gain_bottom, idd_top
     - Cascoded M4 and M8 with replicas at their drain voltage.
     - supply bench mirror ratios
     - Fixed, with wide-swing replicas in place of stacked diodes (see the new findings).
       I(M8)/4 I(M8r) is 1.007 and I(M4)/24 I(M4r) 1.004 at tt.
   * - 6
     - The buffer's sink cut off each cycle at -30 dBm.
     - blocks ip1db_top
     - b1 load near 1 pF, sinks at twice the peak load current at -27 dBm.
     - p1db bench least sink current
     - Fixed. IP1dB is -19.1 to -18.3 dBm. At -30 dBm the isb sink keeps 0.57 mA or more and
       the output sink 0.47 mA or more.
   * - 7
     - Normal and test followers do not track, so the trim offset drifts by 0.27 to 0.5 dB.
     - risks trim, trim_mismatch
     - Body-tied followers, drift budgeted at 0.35 dB.
     - trim bench offset at every corner and seed
     - Held. The offset seen is -4.61 to -4.78 dB against -4.65 dB characterised, a drift of
       0.17 dB over corners and seeds.
   * - 8
     - Trim picked an end code silently when 20 dB was out of reach.
     - minor
     - The procedure reports the span and exits non-zero.
     - tests/test_trim.py, the curve whose top is 19 dB
     - Fixed.
   * - 9
     - Bias time constants did not fit the transient benches.
     - risks function, p1db, CI time
     - Every bias network settles within 2 us, coarse settling before the tone.
     - chain bench settling
     - Fixed. 0.27 to 0.42 us after a code step from 0 to 31. The whole sign-off run took
       2 minutes on 8 cores.
   * - 10
     - The smallest step shrank at the top.
     - minor
     - Removed by the cascode of finding 1.
     - ac bench steps, every corner and 16 seeds
     - Fixed. The smallest step is 0.175 dB over corners and seeds.
   * - 11
     - CI time was undercounted.
     - minor
     - signoff runs benches side by side.
     - README
     - Held. 2 minutes for the whole run.

Later findings
--------------

These came out of the first block simulations and a second reading of the plan. Each changed
the design. The second reading was done by reading alone, and each case was then run. They
are lettered, because the review of the first whole circuit took the numbers 12 to 18.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - a
     - At ss_cold the kit's pfet needs about 1.0 V of VSG, so o1 sits at 0.70 V and o2 at
       0.75 to 0.83 V. DC-coupled followers then leave x, b1 and out at 0 to 0.16 V.
     - blocks every row at ss_cold
     - M1, M5 and the output followers are AC coupled and biased from their own diode legs
       (doc/failures/follower-headroom.rst).
     - ac and p1db benches at ss_cold
     - Fixed.
   * - b
     - Two stacked replica diodes put M8 at VDS = VGS (0.7 V), leaving M8c 80 mV and the DAC
       0.15 V at ss_cold. Range fell to 11.5 dB.
     - blocks range, step_max at ss_cold
     - Wide-swing replicas in the DAC and in the input stage (doc/failures/stacked-replicas.rst).
     - ac and supply benches
     - Fixed.
   * - c
     - A resistive inverter load in the input stage moved its gain by 3.6 dB over corners, and a
       plain MIM load at o2 moved the gain stage by 1.3 to 1.8 dB.
     - blocks the 2.5 dB spread
     - A diode-connected share of M3 (M3b) loads o1, and o2 is loaded by 415 ohm in series with
       1.04 pF, whose resistor and capacitor corners cancel.
     - ac bench at every corner
     - Fixed. The whole circuit spreads by 0.54 dB at code 31.
   * - d
     - Plain ngspice bins the kit's models by total width, the sign-off runs by finger width,
       so ratios checked one way are 7 to 32 % off the other.
     - blocks every mirror
     - Every deck and script starts ngspice as the sign-off runs do (doc/failures/model-bins.rst).
     - supply bench mirror ratios, tests/test_netlist_sizes.py
     - Fixed.
   * - e
     - The trim bench divided by V(rfin), which a tester cannot see. A die of Rin = 40 ohm
       (S11 -19 dB) reads 1 dB low from S21 alone and trims 1 dB high.
     - risks trim on real parts
     - The trim procedure takes only the tester's complex S21 and S11 at 403.5 MHz and uses
       V(tout)/V(rfin) = S21/(1 + S11).
     - bench trim_rin40 (200 ohm across rfin), every corner; tests/test_trim.py
     - Fixed. The 40 ohm die trims to 19.96 to 20.07 dB. Trimmed from abs(S21) alone, the same
       die would land at 20.63 to 21.09 dB.

Review of the first whole circuit
---------------------------------

The review ran the landed schematic at the crossings, on a corner grid, with the source at
290 K, with a trim made at 27 C and 1.8 V, and at the bias mirrors' operating points. Its
findings added ss_hot (ss, 1.71 V, 85 C, res and cap high) and ff_cold (ff, 1.71 V, -20 C, res
and cap low) to the locked corners.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - The noise bench's source sat at 317 K (``temp=16.85`` is not a noise temperature in
       ngspice-45), so NF read 0.3 dB low. With the source at 290 K and 0.5 pF of pad at rfin,
       ff_hot read 7.11 dB against the limit of 7.
     - blocks nf_top
     - The bench moves the source to 290 K with ``dtemp`` once it has read the circuit
       temperature. A known-answer deck reads matched 3 and 6 dB pads. The top level carries
       0.5 pF of pad and ESD at rfin. M1 runs short and in weak inversion at 0.16 mA, the M2
       sink is a 16:1 mirror with 0.15 V of degeneration, the inverter runs at 1.6 mA, and M5
       is wider (doc/failures/inverter-density.rst, isb-sink.rst).
     - noise and noise_pad benches, every corner
     - Fixed. NF is 5.1 to 6.48 dB on the extracted core, worst at ss_hot (6.50 dB at most is
       the aim). The pads read 3.00 and 6.00 dB at every corner. The stretch of 5.5 dB is
       missed at ff_hot and ss_hot.
   * - 13
     - The gain rose 1.1 dB from -20 to 85 C and 1.0 to 1.5 dB from low to high poly, so
       gain_bottom read 14.20 dB at ss_hot.
     - blocks gain_bottom
     - Two causes, each cut where it arises. The nfets' gm rose 14 % over temperature at PTAT
       current while the pfets' stayed flat, so iref is now 70 % PTAT and 30 % constant, a law
       a bandgap core gives (datasheet). The input stage's gain was nfet over pfet gm, so its
       load is now M3b beside an nfet share M4l, a ratio of like devices. The o2 load's resistor
       and MIM are rebalanced so their corners cancel (doc/failures/o2-load-corners.rst).
     - ac bench: gain, steps and drift_max_db at every corner; crossings run
     - Fixed. gain_bottom is 12.00 to 12.52 dB and gain_top 23.60 to 24.25 dB at the five
       corners, so 1.08 and 1.20 dB of margin against 13.6 and 22.4. The largest drift of a code
       from 27 C, 1.8 V is 0.29 dB at the corners, 0.40 dB at the crossings and 0.34 dB over 16
       seeds at ss_hot. A die with res high and cap low reads 0.6 dB above a nominal one at tt
       (crossings run), a case that no locked corner holds.
   * - 14
     - The trim bench trimmed at the corner it judged. Trimmed at 27 C and 1.8 V, one ss seed
       read 18.99 dB at -20 C and 1.71 V.
     - blocks trim
     - The trim bench runs the tester and the procedure at 27 C and 1.8 V with the corner's
       process, passives and seed, and reads the chosen code at the corner's own temperature
       and supply. The offset is characterised once at tt on the extracted core.
     - trim bench, every corner and 16 seeds at tt; mismatch run at ss_hot and ff_cold
     - Fixed. 19.62 to 20.01 dB at the five corners, 19.89 to 20.21 dB over the seeds at tt,
       19.51 to 20.13 dB over the seeds at ss_hot and ff_cold, 19.68 to 20.21 dB at the
       crossings.
   * - 15
     - The test follower drove 50 ohm with gm R near 2, so the offset moved 0.54 dB at ss,
       85 C, res high and cap low.
     - risks trim
     - The test follower now takes its input from out, after the normal follower, through a
       100 ohm switch and 8 pF, and runs at gm R near 5. The tester then reads the normal path
       itself (doc/failures/test-path-offset.rst).
     - trim bench prints the offset at the tester and at the corner's own condition
     - Fixed. The offset is -2.76 dB at tt. The largest error is 0.17 dB, at ss_hot with res
       high and cap low at its own condition, and under 0.11 dB over 16 seeds at ss_hot and
       ff_cold.
   * - 16
     - At ss_hot the bias block's pfet cascodes kept 0.10 V on ib_m2 and ib_isb (12.5 and
       10.5 % low) and out_buf's XP2 delivered 24 % low.
     - margin
     - The core's level-shift legs are shorter, so its bias pins sit under vdd - 0.5 V. The
       bias block's pfets are wide enough to hold 1 % up to vdd - 0.3 V. out_buf's gate bias
       hangs from vdd on a resistor and a sunk current, with no pfet in its path
       (doc/failures/bias-pfet-compliance.rst, out-buf-gate-bias.rst).
     - supply bench prints every delivered current over its ratio, a row each at every corner
     - Fixed. Every ratio lies within 0.975 to 1.031 at the five corners and 0.975 to 1.037 at
       the crossings. The core's own mirrors are read on the schematic only, because the
       extraction renumbers their devices.
   * - 17
     - The gain rose 1.6 dB at -24 dBm before it compressed, because M8's gate DC was held
       while its average current followed the swing.
     - quality
     - Md, an nfet of M8's size in triode under M8 and bypassed by 36 pF, lets half of the
       rectified current reach the stage, which keeps the gain flat with level. A held current
       made it compress instead (doc/failures/gain-stage-expansion.rst,
       held-stage-current.rst). The p1db bench prints the gain as V(out) over V(rfin) and
       expansion_max_db.
     - p1db bench, every corner
     - Fixed. The expansion is under 0.03 dB at every corner, also with a dwell of 400 cycles
       (a scratch copy of the deck, schematic core). IP1dB is -26.8 to -24.3 dBm, now set by the
       input stage (finding g).
   * - 18
     - A shunt at rfin cancels in S21/(1 + S11) and in V(out)/V(rfin), so trim_rin40 always
       reads as trim.
     - quality
     - Kept as the test of the S11 correction, and its description says so. The same part
       trimmed from abs(S21) alone lands up to 0.68 dB higher (ss_cold).
     - trim_rin40 bench
     - Held, as the test of the correction only.

Findings of the second round
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - f
     - Magic's netlist of the core holds 1,475 transistor fingers, and one ac bench took
       3 min 43 s on it against 4 s on the schematic.
     - blocks CI time
     - layout/merge_fingers.py folds parallel fingers into one instance each and keeps every
       capacitance. It reads 0.04 dB lower gain and 0.04 dB higher NF than the unfolded
       netlist at tt (doc/failures/extracted-fingers.rst). signoff/core.toml keeps its row on
       the unfolded netlist.
     - tests/test_merge_fingers.py; the whole sign-off run in CI
     - Fixed. The whole sign-off run takes about 5 minutes on 8 cores.
   * - g
     - With the expansion gone, the input stage sets the compression: rfin to o1 falls 0.3 dB
       by -31 dBm and 1 dB near -25 dBm.
     - margin
     - None yet. IP1dB keeps 3.2 dB over the limit at its worst corner.
     - p1db bench
     - Open as a margin, not a miss.
   * - h
     - The drawn core adds 0.52 pF of MIM bottom plate at rfin and 0.45 pF at x, which costs
       1.1 dB of gain, 4.6 to 5.9 dB of S11 and 0.4 to 0.45 dB of NF against the schematic.
     - margin
     - The gain stage's o2 load is 5 % lighter than the schematic's centre, which puts the
       window back in the middle. S11 and NF keep their margins.
     - ac and noise benches on the extracted core
     - Held. S11 is -12.1 dB at ff_hot, NF 6.48 dB at ss_hot.

Findings of the model and the control logic
-------------------------------------------

These came out of building the Verilog-A model, the register block and the chain bench that
runs them together. Figures are from the runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Status
   * - i
     - The gain peaks below the band. At tt, code 31 reads 37.9 dB near 50 MHz, 13.7 dB above
       its in-band gain, and code 0 reads 31.0 dB near 25 MHz, 18.5 dB above (transistor sweep
       of ``make model-records``, extracted core). M7's self-bias through R7 makes it a diode
       below a few megahertz, and above that o2 sees the stage's full output resistance until
       its capacitance takes over. A blocker at 25 to 60 MHz gets 14 to 18 dB more gain than
       the wanted signal.
     - integration
     - None in this release, since no row covers it and reshaping the gain stage's low end
       moves the gain law and its settling. The datasheet states it and plots it.
     - ac bench's sweep at every corner; ``make model-records``
     - Open.
   * - j
     - IP1dB depends on how long each level is held. At tt, code 31, 400 cycles a level give
       about -26.1 dBm, against -25.7 dBm from the p1db bench (60 cycles) and -25.3 dBm from
       the model bench's staircase (40 cycles). The input stage keeps compressing after
       150 ns.
     - margin
     - None. About 4 dB stays over the limit of -30 dBm. The model's limiters have no memory,
       which its documentation states.
     - a scratch deck with 400 cycles a level, not committed
     - Open as a margin.
   * - k
     - With the code loaded through the register block, the chain bench's second run read
       12.34 dB after the code step, because d_cosim's Icarus session can't be restarted by
       ``reset``.
     - blocks function
     - The chain bench is one transient with three SPI frames
       (doc/failures/cosim-restart.rst).
     - chain bench, every corner
     - Fixed.
   * - l
     - sdo is driven low whenever the block is not reading, so it can't share the
       microcontroller's data-in line with another SPI device.
     - integration
     - None in the block. The datasheet asks for a line of its own or a three-state driver in
       the pad ring.
     - datasheet
     - Open, stated.
   * - m
     - After a write the five code bits reach the DAC up to 0.33 ns apart at the slow corner
       (0.09 ns at fast), and code[4], the only flop that resets to 1, comes last. A write
       from 15 to 16 can show code 0 for about 0.3 ns.
     - minor
     - None. The glitch is far shorter than the DAC's settling (0.2 to 0.4 us), but it was not
       simulated, because the chain bench runs the RTL with zero delay.
     - not run
     - Open, not simulated.
   * - n
     - The constraints assume that rst_n and cs_n move only while sclk is idle. A reset
       released while the microcontroller clocks the bus could corrupt the frame in progress.
     - minor
     - None in the block. The datasheet says to release rst_n with the bus idle.
     - flow's constraints
     - Open, stated.

Review of the first release
---------------------------

The first release was run as a part that ships: trimmed, with bond wire on its supplies, on a
tester calibrated away from the pin, beside blockers, and through decks of supply rejection,
out-of-band gain and two-tone linearity. The digital, model and test parts were read for what
they can fail to catch. Findings 28 to 32 come from the review of the plan for the release
after this one and stand open until that work is built.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 22 16 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 19
     - With 2 nH and 0.2 ohm on each rail the trim picks code 11 and the part reads 18.91 dB
       (tt), because the test follower's 12.7 mA returns through the IP's own vdd and vss.
     - blocks trim on a real tester
     - The test follower takes its drain and deep n-well from its own pin vddt and its sink's
       source from its own pin vsst (body on vss). A damped supply filter for the
       current-reuse stages and the package in the trim and supply benches are still to come.
     - every bench drives vddt and vsst
     - Open. The pins are in. A first filter of 7 pF cost 2 dB of input-stage gain (gain
       22.45 dB at code 31, tt), because the inverter's signal current returns through the
       rail, so it was taken out again until a filter of 25 to 70 pF is sized.
   * - 20
     - NF at the trimmed code is 6.35 dB at tt, 7.04 dB at ff_hot and 7.21 dB at ss_hot.
     - quality
     - More gain-stage current with a lighter o2 load, and NF printed at the trimmed code.
     - noise bench
     - Open.
   * - 21
     - A 10 degree line between the tester's calibration plane and the pin trims to 19.20 dB
       at ff_hot.
     - risks trim in production
     - Centre the match nearer the band, add a trim case with the line, and state the plane.
     - trim bench
     - Open.
   * - 22
     - The gain near 50 MHz is 14 dB above the in-band gain, and a -30 dBm carrier at
       100 MHz costs 1.35 dB of wanted gain.
     - quality
     - Remove the o2 load's low-frequency rise, then high-pass corners near 150 to 200 MHz.
     - ac bench margin, blocker bench
     - Open.
   * - 23
     - Two-tone IM3 is lopsided by 9 to 25 dB and IIP3 is -21.7 dBm at code 31.
     - quality
     - Find the bias that follows the envelope and hold it.
     - two-tone bench
     - Open.
   * - 24
     - A bit counter that wraps passes 4000 transactions.
     - a class of bug passes CI
     - The testbench sends frames of 17 to 40 bits, two words under one cs_n and cs_n pulses
       inside a frame, and checks the code after every rising edge against a model that takes
       the first 16 bits of each frame. The wrapping counter is planted
       (tests/faults/ctrl_bit_count_wraps.patch).
     - logic bench and its two faults
     - Fixed. The wrapping counter gives 6238 failures and the falling-edge write 1484
       (``benches/logic/run_logic.py --root`` on patched copies, 2026-12-24).
   * - 25
     - A dropped minus sign in the stability bench's loop arithmetic reads a 20 degree loop
       as 160 degrees.
     - a slip passes CI
     - The loop-margin, S11, compression and demodulation arithmetic lives once, in lines
       that the benches include (benches/measure/), and each has a known-answer deck with
       tight rows: a two-pole loop of 64.58 deg margin, 100 ohm and 50 + j50 ohm loads, a cubic
       limiter of known 1 dB point, and tones of known amplitude.
     - known_loop, known_match, known_compression and known_tone rows at every corner
     - Fixed. At tt the errors are 1e-5 deg, under 1e-14 dB, -0.025 dB and -0.012 dB
       (``signoff sim`` of each known-answer deck, 2026-12-24).
   * - 26
     - The crossings script repeats what signoff does.
     - rule
     - The crossings are the corners of signoff/crossings.toml, run in CI with the ac,
       noise and stab benches and rows at the specification's limits. The script,
       its corner headers and its test are gone. The trim is not run at the crossings any
       more.
     - signoff run signoff/crossings.toml
     - Fixed. Moving the shared start-up lines, iref law and tester deck into one place that
       the scripts import without editing sys.path is still open.
   * - 27
     - No row judges a figure of the model.
     - a requirement not shown
     - Rows on the model's step law, NF and S11, and ss_cold in the core's configuration.
     - model bench; core_s11 at five corners
     - Open. ss_cold is in the core's configuration (core_s11 -15.74 dB there, ``signoff
       sim signoff/core.toml core --corner ss_cold``, 2026-12-24); the model's rows are still
       to come.
   * - 28 to 32
     - Findings of the review of the next release's plan (code tearing in per-bit
       synchronisers, power-down, NF at the trimmed code, out-of-band rejection from RC
       corners, the signal-strength range).
     - see the plan
     - Carried in the plan.
     - later work
     - Open.
   * - 33
     - The datasheet gave 2 dB per 100 MHz around the band; the model records give 3 below
       and 2.5 above.
     - a figure misstated
     - The datasheet gives both slopes and their run.
     - none
     - Fixed.
   * - 34
     - Both heads of the four 1.41 um resistors held a third contact slot half off the poly;
       npc enclosed it by 0.095 um against licon.15's 0.1 um (16 markers).
     - a broken kit rule
     - The heads take Magic's slot count, two slots each
       (doc/failures/resistor-head-slots.rst).
     - the layout contact test (pytest)
     - Fixed.

What was not run
----------------

Mismatch is run in CI at tt only. At the other four corners it was run once, outside CI, for
the ac and trim benches (``make mismatch``, recorded in doc/crossings.rst). The model bench was
not run under mismatch or at the crossings. The core's own mirror ratios (M4 to M4r and M4l,
M2 and M6 to their diodes) are read on the schematic only. The expansion with a long dwell was
read from a scratch copy of the p1db deck and not from a committed bench. The register block
was simulated as RTL only: no gate-level simulation of the routed netlist was run, and its
routed layout was not compared with its netlist, since the flow's ``make lvs`` fails as
installed.
