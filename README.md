# keiselect-idac

keiselect-idac is an 8-bit current-steering DAC for the row inputs of an analog in-memory compute accelerator on IHP SG13G2 (sg13_lv devices). Full scale is 64 uA (LSB 250 nA) at 25 MS/s into the row's input stage, 2.5 kOhm of rppd with 1 pF, from a 4 uA reference. The four MSBs are unary: eighteen identical 4 uA PMOS units are drawn and fifteen are used. At production test the tester measures every unit at the TEST pin, picks the fifteen units and the switching order that give the lowest INL, and loads that order into the selection decoder through a serial chain. The four LSBs come from a split unit, whose 16 uA is divided into 64 equal branches.

```
             VDD                                        VDD
              |                                          |
 IREF -+- idac_bias ---VBP----> idac_array: 18 idac_unit + idac_split (8/4/2/1 of 64 branches)
       +------------------VBC-->
                                          | 22 branch currents
 CLK  --+                                 v
 CODE --+-> idac_decoder --U[17:0]--> idac_driver x22 ---------------> OUT (2.5 kOhm || 1 pF)
 LOAD --+   (SystemVerilog) --B[3:0]-> latch (open while CLK is low),
 SDI  --+                              low-crossing stage, PMOS switch pair
 RST_N -+                                 | DMP[21:0]
 TEST_EN+   --T[21:0]--------------> idac_tgmux x22 --> DUMP (held at 80 mV)
            SDO, ORDER_OK                             --> TEST (80 mV at the tester)
```

The bias takes the cascode gates straight from the IREF pin, where the reference cascode is diode-connected, and sets VBP 0.2 V above them through an rppd resistor carried by half of the reference current, so every bias, unit, cascode and switch device stays at least 50 mV inside saturation at the corners and at the crossings of the specified ranges (doc/bias_margins.md, doc/crossings.md). The switch pairs scale with the branch current: 4/0.3 um for a unit, down to 0.5/0.3 um for bit 0.

The unit array (idac_array: 22 source devices in point-symmetric halves, their cascodes, the split section's 64 cascodes, dummies and a tap ring) is drawn by a Magic script, layout/idac_array.tcl, and every bench simulates it from its extracted layout. The other blocks are simulated from their schematics, which carry junction areas through the kit's device subcircuits and estimated wire loads as plain capacitors.

![idac_array layout, 221 x 40 um](doc/idac_array_layout.png)

## Results

Every figure below is from the CI run (`.ci/run` on a fresh clone, commit 65e740e). The runs simulate idac_array from its extracted layout (signoff's run folders hold the extracted netlist) and the bias, drivers, test mux and stdcell buffers from their schematics; signoff's own table labels these rows "schematic" because not every block is drawn. Rows with seeds give the worst seed at each corner (tt is 1.2 V and 25 C, slow is ss, 1.08 V, -40 C with wcs passives, fast is ff, 1.32 V, 125 C with bcs passives).

| row | specification | tt | slow | fast | seeds |
|---|---|---|---|---|---|
| INL after selection | at most 0.5 LSB | 0.196 | 0.225 | 0.193 | 20 |
| DNL after selection | at most 0.5 LSB | 0.158 | 0.187 | 0.183 | 20 |
| full scale against 16 x IREF | within 4 % | -0.97 % | -1.30 % | +0.66 % | 20 |
| settling after a full-scale step, from the falling CLK edge | at most 25 ns | 18.2 ns | 21.6 ns | 15.3 ns | |
| settling, signoff/idac_array.toml (array alone extracted) | at most 25 ns | 18.2 ns | 21.6 ns | 15.3 ns | |
| unit at TEST against its step at mid-scale (test_match, test_match_corners) | at most 0.05 LSB | 0.0002 | 0.0016 | 0.0083 | 5 |
| start-up, full scale 5 us after the supplies | within 4 % | -0.25 % | -0.48 % | -0.04 % | |
| power at 25 MS/s (analog 0.111, drivers and buffers 0.019, decoder 0.036 mW) | at most 0.3 mW | 0.166 mW | | | |
| whole DAC converting a ramp, INL (function_tt, function) | at most 0.5 LSB | 0.022 | 0.025 | 0.042 | |
| smallest saturation margin (project row) | at least 50 mV | 97 mV | 99 mV | 69 mV | |
| median INL improvement from selection (stretch) | at least 3 x | 1.98 x | | | 20 |

The drawn array (signoff/idac_array.toml) passes DRC with no error and LVS with 68 devices and 27 ports matched, and its planted layout fault (a second source half left off its channel track) fails LVS.

The stretch row for INL improvement is unmet: selection roughly halves the INL but does not divide it by 3 (median 1.98 x over the 20 seeds at tt; doc/synthetic_selection.md gives 1.9 x on 1,000 synthetic parts at the earlier unit sigma). The rows still open, each with its reason, are listed in signoff/pending, which CI prints.

Records made outside CI, each by its own make target on the same netlists as the CI run:

| record | make target | contents |
|---|---|---|
| doc/bias_margins.md | `make margins` | saturation margin of every bias, unit, cascode and switch device at tt, slow and fast |
| doc/mismatch.md | `make mismatch` | unit, binary, split-branch and reference sigmas over 20 seeds at tt and slow |
| doc/crossings.md | `make crossings` | each block's shortest bench at the nine crossings of benches/crossings.toml (slow and cold, fast and hot at 1.08 V, slow and hot at 1.08 V with high passives, passives against transistors, VDD and VDDD apart), no misses |
| doc/synthetic_selection.md | `make synthetic` | the selection on 1,000 synthetic parts |

## Running it

On a fresh machine of the project's kind, from the repository root:

| command | what it does |
|---|---|
| `make demo` | builds everything, then runs the tester procedure (doc/tester_procedure.md) on one synthetic part and prints its TEST readings, the chosen units and ranks, the INL and DNL before and after selection and the 72-bit stream. It then simulates the whole DAC at tt (decoder co-simulated, array extracted) through reset, the serial load of that stream and 12 codes, and prints OUT and the units switched on at each code. From a clean build it took 4 min 22 s and 4 min 43 s on one core, 259 and 279 CPU seconds (two runs of `/usr/bin/time make demo` after `make clean`, on a machine shared with other simulations) |
| `make ramp` | builds everything and converts the full code ramp with the whole DAC at tt (decoder co-simulated), about 21 CPU minutes |
| `make test` | builds everything from source, runs the tester tests, then `signoff run signoff/idac.toml` with `signoff run signoff/idac_array.toml` beside it, and prints the array's log after the whole DAC's |
| `bash .ci/run` | installs what is missing and calls `make test` |

The test command that CI calls is `make test`.

The project needs the sign-off command `signoff`, installed on the machine. The last line of each configuration's run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

CPU cost (R4 and T1 of the design review): one linearity run takes 71 s at tt and 107 s at slow on the extracted array (`signoff sim signoff/idac.toml linearity --corner C --samples 0 -j 1`), against 190 s before the DC benches dropped their line buffers and moved the test-select lines in quarter steps. One ramp run takes 1,242 CPU seconds (21 minutes) at tt on the extracted array (`signoff sim signoff/idac.toml ramp --corner tt -j 1`), against 33 CPU minutes on the schematic before xtrtol=7 and reltol=1e-3. The ramp stops at the first unit out of the state that its loaded rank gives, so the planted stream fault's ramp ends at code 15 after 369 CPU seconds (`signoff sim signoff/idac.toml ramp --corner tt` on a copy with the fault applied); a ramp that converts runs to the end (1,174 CPU seconds in the same comparison). The stop lines add time points at their times, and the ramp's INL at fast moved from 0.044 to 0.042 LSB with them. The whole CI run took 33 minutes (1,969 s) on 8 cores, against an aim of 30: the spec phase took 26 minutes (the three ramps 21 of them, with the 60 linearity runs beside them, then the settling, start-up, bias and test-match runs), and the three planted faults 7 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: idac_bias, idac_unit, idac_split, idac_driver, idac_tgmux |
| spice/ | idac_array and idac_core, and the decoder's co-simulation wrapper |
| rtl/ | the selection decoder in SystemVerilog, its synthesis and power script |
| tester/ | the selection procedure in Tcl, the stream writer and the INL/DNL measurement |
| benches/ | ngspice decks and Tcl benches, one per row group, the crossings configuration and the record script |
| layout/ | the Magic script that draws idac_array, its make rules and the layout picture's generator |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tester tests, test cases, planted faults |
| doc/ | design review, design notes, recorded studies |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Magic (the array's layout), Icarus Verilog 13 (for d_cosim), Yosys with read_slang, OpenSTA, Tcl 8.6 and the IHP SG13G2 kit under PDK_ROOT; signoff runs KLayout's DRC, Magic's extraction and Netgen's LVS on the array, and `make plot` draws the layout picture with KLayout. Debian's tcl8.6 and make are installed by `.ci/run` where missing; the EDA tools and the kit come with the machine image, and `.ci/run` stops if one is missing.
