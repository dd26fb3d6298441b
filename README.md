# mitvga

mitvga is an inductorless variable-gain low-noise amplifier for the 401 to 406 MHz MedRadio
band, built in SKY130 on nfet_01v8 and pfet_01v8 devices. It is the receive input of an implant
microcontroller: it takes the antenna's 50 ohm at `rfin`, drives the on-chip mixer (0.5 pF
parallel 5 kohm) at `out`, and sets its gain from a 5-bit code. Production test trims the code to
20 dB through a test output, `tout`. It runs from 1.71 to 1.89 V over -20 to 85 C. The
microcontroller writes the code and the test mode over SPI into a small register block
(rtl/mitvga_ctrl.sv), and a Verilog-A model (model/mitvga.va) stands in for the IP in system
simulation.

```
          in_stage                      isb               gv_stage                   out_buf
rfin -Cin-+- x -Cp,Cn-> M3,M3b/M4l/M4 -> o1 -C5-> M5 -> b1 -Cg-> M7/M8c/M8/Md -> o2 -C-> follower --+--> out
          |  ^                            |                          ^                          |
          |  +------ M1 <-Cf-- fb <-------+ (fb tied to o1)          |       test_en -> switch -+-> test follower -> tout
          +- M2 sink                                                 |
iref -> bias -> in_stage, isb, out_buf, dac        code[4:0] -> dac -+ (9 + code units into the M8 replica)
```

The input stage is a complementary common-source current-reuse inverter whose input match comes
from an active shunt feedback: the M1 follower returns o1 to the input node, so Rin is about
1/(gm1 (1 + A)) with no inductor. The input stage and the inter-stage buffer form the core,
which is drawn by layout/core.py (110,258 um2, 290 by 380 um) and simulated from its extraction.

iref must be 10 uA at 27 C, 70 % proportional to absolute temperature and 30 % constant, and
rfin expects a pad and ESD load of 0.5 pF. The datasheet gives the operating conditions.

## Results

Every figure was made by the sign-off run of 2026-12-24 (`.ci/run` on a clean clone), which
ended SIGNOFF PASS for both configurations. The transistor figures are from the extracted core,
with the bias, DAC, gain stage and output buffer as schematics. The full tables, with the source
of every figure, the stage gains, noise shares and mismatch spreads, are in
[doc/results.rst](doc/results.rst), and the crossings and mismatch at the other corners in
[doc/crossings.rst](doc/crossings.rst).

| Figure | tt | ss_cold | ff_hot | ss_hot | ff_cold | Specification |
|---|---|---|---|---|---|---|
| Gain at 403.5 MHz, code 31 (dB) | 24.04 | 24.25 | 23.60 | 24.10 | 23.70 | at least 22 |
| Gain, code 0 (dB) | 12.35 | 12.52 | 12.00 | 12.25 | 12.25 | at most 14 |
| Steps between codes (dB) | 0.18 to 0.89 | 0.18 to 0.89 | 0.18 to 0.88 | 0.18 to 0.90 | 0.18 to 0.87 | 0.05 to 1.0 |
| Largest drift of a code from 27 C, 1.8 V (dB) | 0 | 0.07 | 0.21 | 0.29 | 0.05 | |
| S11, 401 to 406 MHz, worst code (dB) | -14.3 | -15.7 | -12.1 | -15.2 | -12.9 | at most -9 |
| Noise figure, code 31, source at 290 K (dB) | 5.74 | 5.12 | 6.46 | 6.48 | 5.15 | at most 7 |
| Input P1dB, code 31 (dBm) | -25.7 | -26.7 | -24.3 | -24.6 | -26.8 | at least -30 |
| Gain after trim at 27 C, 1.8 V, read at the corner (dB) | 19.95 | 19.80 | 19.87 | 19.62 | 20.01 | 20 +/- 1 |
| Gain after trim, 16 mismatch seeds at tt (dB) | 19.89 to 20.21 | | | | | 20 +/- 1 |
| Supply current, code 31 (mA) | 3.74 | | | | | at most 4.0 at tt |
| Whole-circuit gain, code 31 written over SPI after the supply ramp (dB) | 24.04 | 24.27 | 23.59 | 24.11 | 23.69 | at least 22 |
| Input-loop phase margin, input open (deg) | 80.9 | 77.1 | 86.9 | 77.4 | 85.8 | at least 45 |
| Model against transistors, worst of 32 codes (dB) | 0.16 | 0.18 | 0.14 | 0.16 | 0.17 | at most 0.5 |

The register block has no analog corner:

| Figure | Value | Specification |
|---|---|---|
| Testbench failures, 4000 transactions in Icarus | 0 | 0 |
| Outputs unknown after reset | 0 | 0 |
| Setup slack, slow and fast libraries, 5 % derate, 20 MHz sclk (ns) | 12.18 | at least 0 |
| Hold slack (ns) | 0.175 | at least 0 |
| Detailed route violations | 0 | 0 |
| Cell area, taps included (um2) | 1553 | |

The stretch rows give S11 at most -12 dB (met, -12.1 dB at ff_hot) and noise figure at most
5.5 dB (missed at tt, ff_hot and ss_hot), which signoff/pending lists. The core alone
(signoff/core.toml) passes Magic's full DRC and the kit's KLayout deck with no error, matches
its schematic in netgen, and keeps S11 at -12.2 dB or better behind the pad on Magic's own
netlist. That deck does not hold the kit's licon.15 (npc around every contact on poly by
0.1 um); a pytest case checks it on the drawn core, and it is met. All four planted faults
are caught: two in the DAC, one in the core's layout and one in the register block.

## Running it

The project needs ngspice, OpenVAF, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, netgen and KLayout, Python 3.11 with pytest,
gdstk and NumPy, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every
failing item is on the pending list.

Simulate the IP at tt and print its results (every analog bench and the model bench once, on
the extracted core):

    make sim

Run the tests as CI does (tests, then the whole sign-off run, then the open items):

    make ci

`.ci/run` checks that the tools are installed, installs the Python packages and then runs
`make ci`, which draws and extracts the core, compiles the model and the register block, runs
the tests and signs off both configurations. It took 8 min 31 s on 8 cores here.

Other targets:

| Target | What it does |
|---|---|
| `make logic`, `make flow` | the register block's testbench with its reset test, and its OpenROAD run |
| `make model`, `make model-records` | compile the model, and record gain against power and frequency with it |
| `make results` | renew doc/results.rst and the plots from the last sign-off run (needs matplotlib) |
| `make layout-png`, `make flow-png` | the pictures of the core and of the routed register block |
| `make mismatch` | the run outside CI at the other corners' seeds |
| `make offset` | the test-path offset, after a change to the circuit |

## Layout of the tree

| Folder | Contents |
|---|---|
| cells/ | one block a file (bias, in_stage, isb, core, gv_stage, dac, out_buf) and the top level mitvga.spice |
| layout/ | the gdstk script that draws the core, its picture script, and the folding of its extracted fingers |
| benches/ | the ngspice decks, the simulated production tester, the trim bench and the register block's Icarus testbench |
| model/ | the Verilog-A model, its block simulations and fit, and the model bench |
| rtl/ | the register block in SystemVerilog |
| flow/ | the OpenROAD-flow-scripts run of the register block on sky130hd |
| sizing/ | the table sweep (`make tables`), the sizing script and the devices' design points |
| trim/ | the production trim procedure and the characterisation of its test-path offset |
| signoff/ | the sign-off configurations (the whole IP and the drawn core), the copied locked limits and the pending list |
| tests/ | the pytest suite, with the project's own cases in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, the model and control logic notes, the design review, the failure notes and the results |
