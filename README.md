# keiselect-idac

keiselect-idac is an 8-bit current-steering DAC for the row inputs of an analog in-memory compute accelerator on IHP SG13G2 (sg13_lv devices). Full scale is 64 uA (LSB 250 nA) at 25 MS/s into the row's input stage, 2.5 kOhm of rppd with 1 pF, from a 4 uA reference. The four MSBs are unary: eighteen identical 4 uA PMOS units are drawn and fifteen are used. At production test the tester measures every unit at the TEST pin, picks the fifteen units and the switching order that give the lowest INL, and loads that order into the selection decoder through a serial chain. The four LSBs come from a split unit, whose 16 uA is divided into 64 equal branches.

```
             VDD                                        VDD
              |                                          |
 IREF -+- idac_bias ---VBP----> idac_array: 18 idac_unit + idac_split (8/4/2/1 of 64 branches)
       +------------------VBC-->
                                          | 22 branch currents
 CLK  --+                                 v
 CODE --+-> idac_decoder --U[17:0]--> idac_slice x22: idac_driver ------> OUT (2.5 kOhm || 1 pF)
 LOAD --+   (SystemVerilog) --B[3:0]-> latch (open while CLK is low),
 SDI  --+                              low-crossing stage, PMOS switch pair
 RST_N -+                                 | DMP
 TEST_EN+   --T[21:0]-------------->    idac_tgmux -----------> DUMP (held at 80 mV)
            SDO, ORDER_OK                             --> TEST (80 mV at the tester)
```

The bias takes the cascode gates straight from the IREF pin, where the reference cascode is diode-connected, and sets VBP 0.2 V above them through an rppd resistor carried by half of the reference current, so every bias, unit, cascode and switch device stays at least 50 mV inside saturation at the corners and at the crossings of the specified ranges (doc/bias_margins.md, doc/crossings.md). The switch pairs scale with the branch current: 4/0.3 um for a unit, down to 0.5/0.3 um for bit 0. Each branch's driver and test-mux channel form one slice (spice/idac_slice.sp), the cell that is to be drawn under the array's columns. Every bench takes IREF from the same transistor reference, an NMOS mirror of 4/10 um fed a clean 4 uA from its own supply (benches/fixture.sp), and judges full scale against the current at the pin. Because the pin follows VDD, full scale then follows the reference's own output resistance across the supply range; the bias's own input stage that would stop this is not built (signoff/pending, doc/design_notes.md).

The unit array (idac_array: 22 source devices in point-symmetric halves, their cascodes, the split section's 64 cascodes, dummies and a tap ring) is drawn by a Magic script, layout/idac_array.tcl, and every bench simulates it from its extracted layout. The other blocks are simulated from their schematics, which carry junction areas through the kit's device subcircuits and estimated wire loads as plain capacitors.

![idac_array layout, 221 x 40 um](doc/idac_array_layout.png)

## Results

The transistor rows below are from the CI run of commit e0d56d7 (`.ci/run` on a fresh clone), whose benches and netlists have not changed since, and the model, decoder and flow rows from `signoff sim signoff/idac.toml BENCH` runs (the model bench over its 5 seeds at each corner on commit 8865879, the decoder bench on 6660fca, the flow on 7cc95e9). The source column says what was simulated. *Extracted* runs take idac_array from its extracted layout (signoff's run folders hold the extracted netlist) and the bias, drivers, test mux and stdcell buffers from their schematics; signoff's own table labels these rows "schematic" because not every block is drawn. *Model* rows come from the real-number model with its parameters from block runs of the extracted netlists at the same corner and seed. Rows with seeds give the worst seed at each corner (tt is 1.2 V and 25 C, slow is ss, 1.08 V, -40 C with wcs passives, fast is ff, 1.32 V, 125 C with bcs passives).

| row | specification | tt | slow | fast | seeds | source |
|---|---|---|---|---|---|---|
| INL after selection (inl) | at most 0.5 LSB | 0.196 | 0.225 | 0.193 | 20 | extracted |
| DNL after selection (dnl) | at most 0.5 LSB | 0.158 | 0.187 | 0.183 | 20 | extracted |
| full scale against 16 x IREF (full_scale) | within 4 % | -0.97 % | -1.30 % | +0.66 % | 20 | extracted |
| settling after a full-scale step, from the falling CLK edge (settling) | at most 25 ns | 18.2 ns | 21.6 ns | 15.3 ns | | extracted |
| settling, signoff/idac_array.toml (array alone extracted) | at most 25 ns | 18.2 ns | 21.6 ns | 15.3 ns | | extracted |
| unit at TEST against its step at mid-scale (test_match, test_match_corners) | at most 0.05 LSB | 0.0002 | 0.0016 | 0.0083 | 5 | extracted |
| start-up, full scale 5 us after the supplies (startup) | within 4 % | -0.25 % | -0.48 % | -0.04 % | | extracted |
| power at 25 MS/s (power) | at most 0.3 mW | 0.166 mW | | | | extracted, decoder from OpenSTA |
| whole DAC converting a ramp after a serial load, INL (function_tt, function) | at most 0.5 LSB | 0.022 | 0.025 | 0.042 | | extracted, decoder in d_cosim |
| model INL against the transistors' (model_inl) | at most 0.15 LSB | 0.0021 | 0.0057 | 0.0101 | 5 | model |
| decoder self-checking bench, failures (decoder_bench) | 0 | 0 (21,547 checks) | | | | RTL and model in Icarus |
| decoder outputs unknown after reset (decoder_reset) | 0 | 0 | | | | RTL in Icarus |
| decoder routing violations (flow_routing) | 0 | 0 | | | | routed decoder |
| decoder setup slack, worst of slow and fast, 5 % derate (flow_setup) | at least 0 | 16.74 ns (fast 18.69 ns) | | | | routed decoder |
| decoder hold slack, worst of slow and fast, 5 % derate (flow_hold) | at least 0 | 0.133 ns (slow 0.332 ns) | | | | routed decoder |
| smallest saturation margin (project row saturation_margin) | at least 50 mV | 97 mV | 99 mV | 69 mV | | extracted |
| OUT time constant into the row load (project row time_constant) | at most 3.5 ns | | 3.29 ns | | | extracted, model bench |
| median INL improvement from selection (stretch, inl_improvement) | at least 3 x | 1.98 x | | | 20 | extracted |
| SFDR of a 1 MHz sine at 25 MS/s (stretch, sfdr) | at least 50 dBc | 65.6 dBc | 65.6 dBc | 65.5 dBc | 5 | model |

Power divides into the bias and array on VDD (0.111 mW), the drivers, mux and the bench's stdcell buffers on VDDD (0.019 mW) and the decoder from OpenSTA (0.036 mW). The drawn array (signoff/idac_array.toml) passes DRC with no error and LVS with 68 devices and 27 ports matched, and its planted layout fault (a second source half left off its channel track) fails LVS. Each planted fault fails its row: tgmux_dump_gate_tied and dmp_lines_swapped fail test_match, stream_bit_order stops its ramp and leaves function_tt unmeasured, unit_switch_width (a unit switch pair ten times too wide) raises the model's time constant past time_constant, and repeated_rank_accepted (the order check ignores a repeated rank) fails decoder_bench.

The stretch row for INL improvement is unmet: selection roughly halves the INL but does not divide it by 3 (median 1.98 x over the 20 seeds at tt; doc/synthetic_selection.md gives 1.9 x on 1,000 synthetic parts at the earlier unit sigma, and doc/model_records.md gives 1.78 x over 200 seeds). The rows still open, each with its reason, are listed in signoff/pending, which CI prints.

doc/datasheet.md gives the electrical table, the timing, the row-to-row matching of full scale, the power by supply and the plots. doc/tester_procedure.md is the production-test procedure.

Records made outside CI, each by its own make target on the same netlists as the CI run:

| record | make target | contents |
|---|---|---|
| doc/bias_margins.md | `make margins` | saturation margin of every bias, unit, cascode and switch device at tt, slow and fast |
| doc/mismatch.md | `make mismatch` | unit, binary, split-branch and reference sigmas over 20 seeds at tt and slow |
| doc/crossings.md | `make crossings` | each block's shortest bench at the nine crossings of benches/crossings.toml (slow and cold, fast and hot at 1.08 V, slow and hot at 1.08 V with high passives, passives against transistors, VDD and VDDD apart), no misses |
| doc/synthetic_selection.md | `make synthetic` | the selection on 1,000 synthetic parts |
| doc/model_records.md | `make model-records` | the model's full-length spectra at tt, slow and fast, and its INL, DNL and SFDR over 200 seeds at tt |
| the datasheet's plots (doc/*.png) | `make plots` after a whole `signoff run` and `make model-records` | INL and DNL of one seed, INL over the seeds, the full-scale step, the model's spectrum |
| the datasheet's glitch row | `signoff sim signoff/idac.toml glitch --corner tt` | the major carry's glitch, 127 to 128 and back |

## The model

model/idac_model.sv is the whole DAC in real numbers around the decoder's own RTL: 22 branch currents, each branch's output conductance, the load's resistance and a first-order step of time constant tau that starts a fixed delay after the drivers' latches open. The model bench (benches/model.tcl) reads every parameter from block runs in one ngspice session at the corner and seed: the branch currents from the TEST readings at the corner less the none reading, the conductances from the selected order swept at OUT and at OUT raised by 80 mV, tau and the delay from a full-scale step up and back into the row load. In the same session it sweeps the selected order, and it prints the largest difference between the model's INL and the transistors' over the 256 codes, and the model's SFDR and SNDR for a 1 MHz sine of 1,024 samples. `make model-test` runs the model's known-answer tests, and `make model-records` runs full-length spectra and the INL over 200 seeds (doc/model_records.md).

## Running it

On a fresh machine of the project's kind, from the repository root:

| command | what it does |
|---|---|
| `make demo` | builds everything, runs the tester procedure (doc/tester_procedure.md) on one synthetic part and prints the chosen order with its INL and DNL before and after selection, then simulates the whole DAC at tt through reset, the serial load of that order and 12 codes, printing OUT and the units switched on at each code. It took 4 min 22 s on one core from a clean build (259 CPU seconds, `/usr/bin/time make demo` after `make clean`) |
| `make ramp` | builds everything and converts the full code ramp with the whole DAC at tt (decoder co-simulated), about 21 CPU minutes |
| `make test` | builds everything from source, runs the tester and model tests, then `signoff run signoff/idac.toml` with `signoff run signoff/idac_array.toml` beside it, and prints the array's log after the whole DAC's |
| `bash .ci/run` | installs what is missing and calls `make test` |

The test command that CI calls is `make test`.

The project needs the sign-off command `signoff`, installed on the machine. The last line of each configuration's run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

CPU cost (R4 and T1 of the design review): one linearity run takes 71 s at tt and 107 s at slow on the extracted array (`signoff sim signoff/idac.toml linearity --corner C --samples 0 -j 1`), against 190 s before the DC benches dropped their line buffers and moved the test-select lines in quarter steps. One ramp run takes 1,242 CPU seconds (21 minutes) at tt on the extracted array (`signoff sim signoff/idac.toml ramp --corner tt -j 1`), against 33 CPU minutes on the schematic before xtrtol=7 and reltol=1e-3. The ramp stops at the first unit out of the state that its loaded rank gives, so the planted stream fault's ramp ends at code 15 after 369 CPU seconds; a ramp that converts runs to the end (1,174 CPU seconds in the same comparison). One model bench run takes about 2.5 CPU minutes at tt and fast and 4 to 5 at slow, where the DC points at -40 C need more gmin stepping (`signoff sim signoff/idac.toml model --corner C`), the decoder's flow 4 min 40 s on two cores and the decoder's bench 6 s. The whole CI run of commit 65e740e took 33 minutes on 8 cores; the model bench, the flow and the decoder's bench add about 70 CPU minutes to it (the figures above), most of it in the 15 model runs.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: idac_bias, idac_unit, idac_split, idac_driver, idac_tgmux |
| spice/ | idac_array and idac_core, and the decoder's co-simulation wrapper |
| rtl/ | the selection decoder in SystemVerilog, its synthesis and power script |
| model/ | the real-number model, its run harness, its measurements, the records script |
| flow/ | the decoder's OpenROAD flow: configuration, constraints and run script |
| tester/ | the selection procedure in Tcl, the stream writer and the INL/DNL measurement |
| benches/ | ngspice decks and Tcl benches, one per row group, the crossings configuration and the record script |
| layout/ | the Magic script that draws idac_array, its make rules and the layout picture's generator |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tester and model tests, the decoder's testbench, test cases, planted faults |
| doc/ | design review, design notes, recorded studies |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Magic (the array's layout), Icarus Verilog 13 (d_cosim, the model and the decoder's bench), Yosys with read_slang, OpenSTA, OpenROAD with the OpenROAD flow scripts under FLOW_HOME (the decoder's flow), Tcl 8.6 with tcllib (math::fourier for the model's spectrum) and the IHP SG13G2 kit under PDK_ROOT; signoff runs KLayout's DRC, Magic's extraction and Netgen's LVS on the array, and `make plot` draws the layout picture with KLayout. Debian's tcl8.6, tcllib and make are installed by `.ci/run` where missing; the EDA tools, the flow scripts and the kit come with the machine image, and `.ci/run` stops if one is missing. `make plots` needs Debian's gnuplot-nox, which CI does not use.
