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
 LOAD --+   (SystemVerilog) --B[3:0]-> register (takes its line on the falling CLK edge),
 SDI  --+                              low-crossing stage, PMOS switch pair
 RST_N -+                                 | DMP
 TEST_EN+   --T[21:0]-------------->    idac_tgmux -----------> DUMP (held at 80 mV)
            SDO, ORDER_OK                             --> TEST (80 mV at the tester)
```

The bias takes the cascode gates from VBC, where the reference cascode is diode-connected, and sets VBP 0.2 V above them through an rppd resistor carried by half of the reference current, so every bias, unit, cascode and switch device stays at least 50 mV inside saturation at the corners (doc/bias_margins.md, doc/crossings.md). Its input stage passes IREF from the pin to VBC through a common-gate NMOS whose gate an amplifier drives, so that the pin sits at 0.13 to 0.21 V whatever VDD does. The amplifier is slow, with its loop crossing unity near 9 kHz, so that up to 200 pF on IREF, a tester's cable or a long route, leaves the loop stable. The switch pairs scale with the branch current: 4/0.3 um for a unit, down to 0.5/0.3 um for bit 0. Each branch's driver and test-mux channel form one slice (spice/idac_slice.sp), drawn at the pitch of the array's columns so that 22 of them can be placed under it. Each driver holds a register, a master latch transparent while CLK is high ahead of the present latch, clocked by the IP's own clock buffer, so it takes its line on the falling edge while the decoder's lines move during the high phase. Every bench takes IREF from the same transistor reference, an NMOS mirror of 30/20 um fed a clean 4 uA from its own supply (benches/fixture.sp), and judges full scale against the current at the pin. Full scale moves by 0.042 to 0.055 % as VDD and VDDD go from 1.08 to 1.32 V (row supply_rejection). The loop bench (bias_loop) opens the amplifier's loop between its output and the common-gate device's gate on the whole core, with 0 to 200 pF on IREF and no node held, and a transient bench (iref_step) steps the reference by 1 % with 0, 100 and 200 pF on the pin.

The unit array (idac_array: 22 source devices in point-symmetric halves, their cascodes, the split section's 64 cascodes, dummies and a tap ring) is drawn by a Magic script, layout/idac_array.tcl, and every bench simulates it from its extracted layout. The switch slice is drawn the same way by layout/idac_slice.tcl, 4.64 x 41.80 um, in four cells that differ only in the switch width: idac_slice (units and bit 3) and idac_slice_bit0 to idac_slice_bit2. CLK, VDDD, VSS, OUT, DUMP and TEST cross each slice edge to edge, so the slices join by abutment, and every bench simulates them from their extracted layouts too. The bias and the drivers' clock buffer (idac_clkbuf) are simulated from their schematics, which carry junction areas through the kit's device subcircuits, and the core's routing between the blocks (OUT, TEST, DUMP and CLK) is an estimate of plain capacitors in spice/idac_core.sp.

![idac_array layout, 221 x 40 um](doc/idac_array_layout.png)

## Results

Every figure below is from the CI run of commit 8f9528a (`.ci/run` on a fresh clone beside the shared folder, with an empty HOME), except where a record names its own run. The source column says which netlists were simulated: the drawn array and the 22 drawn slices (driver and test-mux channel) run from their extracted layouts (signoff's run folders hold the extracted netlists), the bias, the drivers' clock buffer and the benches' kit buffers from their schematics, with the decoder's RTL co-simulated in the whole-DAC transients; signoff's own table labels these rows "schematic" because the bias is not drawn. *Model* rows come from the real-number model with its parameters from block runs of the same netlists at the same corner and seed. IREF comes from the benches' transistor reference, an NMOS mirror of 30/20 um fed a clean 4 uA from its own supply. Rows with seeds give the worst seed at each corner (tt is 1.2 V and 25 C, slow is ss, 1.08 V, -40 C with wcs passives, fast is ff, 1.32 V, 125 C with bcs passives).

| row | specification | tt | slow | fast | seeds | source |
|---|---|---|---|---|---|---|
| INL after selection (inl) | at most 0.5 LSB | 0.190 | 0.224 | 0.188 | 20 | extracted array and slices |
| DNL after selection (dnl) | at most 0.5 LSB | 0.212 | 0.242 | 0.218 | 20 | extracted array and slices |
| full scale against 16 x IREF (full_scale) | within 4 % | -0.96 to +0.24 % | -1.30 to +0.07 % | -0.63 to +0.38 % | 20 | extracted array and slices |
| settling after a full-scale step, from the falling CLK edge (settling) | at most 25 ns | 18.7 ns | 22.4 ns | 15.7 ns | | extracted array and slices |
| settling, signoff/idac_array.toml (the array's own configuration, schematic slices) | at most 25 ns | 18.1 ns | 21.6 ns | 15.2 ns | | extracted array |
| settling, signoff/idac_slice.toml (the slices' own configuration, schematic array) | at most 25 ns | 18.7 ns | 22.4 ns | 15.7 ns | | extracted slices |
| unit at TEST against its step at mid-scale (test_match) | at most 0.05 LSB | 0.0008 | 0.0008 | 0.0058 | 5 | extracted array and slices |
| start-up, full scale 5 us after the supplies (startup) | within 4 % | -0.28 % | -1.14 % | -0.09 % | | extracted array and slices |
| power at 25 MS/s (power) | at most 0.3 mW | 0.210 mW | | | | extracted array and slices, decoder from OpenSTA |
| whole DAC converting a ramp after a serial load, INL (function_tt, function) | at most 0.5 LSB | 0.008 | 0.012 | 0.042 | | extracted array and slices, decoder in d_cosim |
| model INL against the transistors' (model_inl) | at most 0.15 LSB | 0.0014 | 0.0031 | 0.0095 | 5 | model |
| decoder self-checking bench, failures (decoder_bench) | 0 | 0 (23,411 checks) | | | | RTL and model in Icarus |
| decoder outputs unknown after reset (decoder_reset) | 0 | 0 | | | | RTL in Icarus |
| decoder routing violations (flow_routing) | 0 | 0 | | | | routed decoder |
| decoder setup slack, worst of slow and fast, 5 % derate (flow_setup) | at least 0 | 16.78 ns (fast 18.61 ns) | | | | routed decoder |
| decoder hold slack, worst of slow and fast, 5 % derate (flow_hold) | at least 0 | 0.100 ns (slow 0.300 ns) | | | | routed decoder |
| reset recovery slack (project row flow_recovery) | at least 0 | 37.97 ns (fast 39.19 ns) | | | | routed decoder |
| reset removal slack (project row flow_removal) | at least 0 | 0.153 ns (slow 0.433 ns) | | | | routed decoder |
| smallest saturation margin (project row saturation_margin) | at least 50 mV | 93 mV | 66 mV | 63 mV | | extracted array and slices |
| OUT time constant into the row load (project row time_constant) | at most 3.5 ns | | 3.36 ns | | | extracted array and slices, model bench |
| model against the transistors over a full-scale step, settled window (project row model_step) | at most 0.15 LSB | 0.013 | 0.039 | 0.090 | | model, extracted array and slices |
| full-scale change from VDD 1.08 to 1.32 V (project row supply_rejection) | at most 0.1 % | 0.042 % | 0.055 % | 0.046 % | | extracted array and slices |
| phase margin of the bias's input loop, worst of 0, 10, 50, 100 and 200 pF on IREF (project row bias_loop_margin) | at least 60 deg | 73.1 deg | 75.4 deg | 69.0 deg | | extracted array and slices |
| code 255's peak-to-peak 14 to 18 us after a 1 % step of the reference, worst of 0, 100 and 200 pF on IREF (project row iref_ripple) | at most 0.5 LSB | 0.120 | 0.097 | 0.134 | | extracted array and slices |
| a line's hold at the slice (project row slice_hold) | at least 10 ns | 20.63 ns | 20.73 ns | 20.57 ns | | extracted slice |
| a line's setup at the slice, 2 ns less the register's setup (project row slice_setup) | at least 0 ns | 1.88 ns | 1.77 ns | 1.94 ns | | extracted slice |
| median INL improvement from selection (stretch, inl_improvement) | at least 3 x | 1.76 x | | | 20 | extracted array and slices |
| SFDR of a 1 MHz sine at 25 MS/s (stretch, sfdr) | at least 50 dBc | 65.6 dBc | 65.2 dBc | 65.5 dBc | 5 | model |

All three configurations end SIGNOFF PASS. The whole DAC's meets every row (25 of 25) and catches its seven planted faults; the stretch row inl_improvement is unmet (median 1.76 x at tt over 20 seeds, 1.03 to 2.82 x per seed), which gates nothing. The array's configuration passes DRC with no error, LVS with 68 devices and 27 ports matched, settling on the extracted array and its layout fault; the slices' passes DRC, LVS with 30 devices and 10 ports matched in each of its four cells, settling on the extracted slices and its layout fault. Power divides into the bias and array on VDD (0.110 mW), the slices, the drivers' clock buffer and the bench's stdcell buffers on VDDD (0.059 mW) and the decoder from OpenSTA (0.040 mW).

Each planted fault fails its row in that run: bias_common_gate_shorted, the input stage's common-gate device turned into a closed switch, fails supply_rejection (3.28 to 5.69 %); master_latch_transparent, the master latch's input NMOS tied on in schematic and layout alike, fails slice_hold (0.66 to 0.84 ns); tgmux_dump_gate_tied fails test_match (6.5 LSB) and test_select_swapped, two slices taking each other's test-select line, fails it too (0.17 LSB); stream_bit_order stops its ramp and leaves function_tt unmeasured; unit_switch_width, a unit switch pair ten times too wide, raises the model's time constant to 5.19 ns against time_constant's 3.5 ns; repeated_rank_accepted fails decoder_bench with 84 failures; second_halves_open, a second source half left off its channel track, fails the array's LVS; and slice_latch_strap_open, the present latch's N1 strap left out, fails the slices' LVS.

One item stays on signoff/pending, which CI prints: at the crossing of ss, 125 C and 1.08 V, outside CI's corners, the bias's common-gate device sits 58 mV short of saturation and its amplifier's tail 4 mV inside it, against the 50 mV that the row asks, though the loop still holds the pin there.

doc/datasheet.md gives the electrical table, the timing and the sampling window, the digital timing, power-up and reset, the rank register, the reference input, row-to-row matching and power. doc/tester_procedure.md is the production-test procedure with its bins.

Records made outside CI, each by its own make target or command:

| record | how | contents |
|---|---|---|
| doc/bias_margins.md | `make margins` | saturation margin of every bias, unit, cascode and switch device at tt, slow and fast |
| doc/mismatch.md | `make mismatch` | unit, binary, split-branch and reference sigmas over 20 seeds at tt and slow (made on the earlier design) |
| doc/crossings.md | `make crossings` | each block's shortest bench, the bias's loop bench and its reference-step bench at the eleven crossings of benches/crossings.toml (slow and cold, fast and hot at 1.08 V, slow and hot at 1.08 V with high passives, passives against transistors, VDD and VDDD apart, the reference's own supply at its extremes), with one miss: the bias's common-gate device at ss, 125 C and 1.08 V |
| doc/powerup.md | `make powerup` | the startup bench run on to 120 us at tt, slow and fast: when the pin and full scale settle after power-up |
| doc/synthetic_selection.md | `make synthetic` | the selection on 1,000 synthetic parts |
| doc/tester_procedure.md, INL and DNL limits | `make guard-band` | the guard bands of the tester's INL and DNL bins, from 2,000 synthetic parts with the reading error |
| doc/model_records.md | `make model-records` | the model's full-length spectra and its INL, DNL and SFDR over 200 seeds at tt (made on the earlier design) |
| the datasheet's plots (doc/*.png) | `make plots` after a whole `signoff run` and `make model-records` | INL and DNL of one seed, INL over the seeds, the full-scale step, the model's spectrum (made on the earlier design) |
| the datasheet's glitch rows | `signoff sim signoff/idac.toml glitch --corner tt,slow,fast` | the major carry's excess over the first-order step, 127 to 128 and back |
| the datasheet's power over the corners | `signoff sim signoff/idac.toml power --corner slow,fast` | power by supply at the slow and fast corners |

## The model

model/idac_model.sv is the whole DAC in real numbers around the decoder's own RTL: 22 branch currents, each branch's output conductance, the load's resistance and a first-order step of time constant tau that starts a fixed delay after the drivers' latches open. The model bench (benches/model.tcl) reads every parameter from block runs in one ngspice session at the corner and seed: the branch currents from the TEST readings at the corner less the none reading, the conductances from the selected order swept at OUT and at OUT raised by 80 mV, tau and the delay from a full-scale step up and back into the row load. In the same session it sweeps the selected order. The model samples its ramp 23.5 ns after the falling edge that starts each step, where OUT is settled at the worst crossing, and traces its own full-scale step every 0.1 ns against the transistors'. The bench prints the largest difference between the model's INL and the transistors' over the 256 codes, the largest difference between the two steps inside the settled window and over the whole step, and the model's SFDR and SNDR for a 1 MHz sine of 1,024 samples. `make model-test` runs the model's known-answer tests, and `make model-records` runs full-length spectra and the INL over 200 seeds (doc/model_records.md).

## Running it

On a fresh machine of the project's kind, from the repository root:

| command | what it does |
|---|---|
| `make demo` | builds everything, simulates the whole DAC at tt with mismatch seed 1 in test mode and writes its TEST readings, runs the tester procedure (doc/tester_procedure.md) on them and prints the bin, the chosen order and its INL and DNL before and after selection, then simulates the same part through reset, the serial load of that order and 12 codes, printing OUT, what the readings predict and the error in LSB at each code, and ends with one line that says whether the part passed and the DAC converted. It prints the elapsed time while ngspice runs. It took 5 min 30 s of wall time on two cores (10 min 10 s of CPU) on the circuits and benches of commit 9cf324d, with the part binned pass and the 12 codes within 0.040 LSB of its readings; the run counts two seeds because signoff sim takes at least two samples, and only seed 1 is read. The demo's reference master is set so that the pin carries the tester's 4 uA (benches/demo.sp) |
| `make ramp` | builds everything and converts the full code ramp with the whole DAC at tt (decoder co-simulated), about 21 CPU minutes |
| `make test` | builds everything from source, runs the tester and model tests, then `signoff run signoff/idac.toml` with `signoff run signoff/idac_array.toml` and then `signoff run signoff/idac_slice.toml` beside it, and prints the array's and the slices' logs after the whole DAC's |
| `bash .ci/run` | installs what is missing and calls `make test` |

The test command that CI calls is `make test`.

The project needs the sign-off command `signoff`, installed on the machine. The last line of each configuration's run is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

CPU cost: the CI run of commit 26b2252, whose circuits and benches are those of 8f9528a, took 30 min 20 s on 8 cores from a fresh clone (`bash .ci/run` between two `date` stamps, rc 0), 1,209 s of it in the whole DAC's rows and 606 s in its faults, with the array's and then the slices' configurations beside it. That is within the 45 minutes that the project allows CI and at the 30-minute aim. The CI run of commit 8f9528a, on the same circuits, took 56 min 34 s (2,384 s in the rows and 1,000 s in the faults) on a slower day of the machine, and the run of commit b84a219, before the bias's input stage was slowed, took 31 min 19 s (1,171 s and 702 s). The two benches that came with the new stage took 87 s (iref_step) and 57 s (the loop bench, whose old form took a few seconds) over the three corners in that run, from their run folders' times. Sign-off starts the three ramps, the power run and the decoder's flow first, so the 60 linearity runs fill the other cores beside them; the stream fault's ramp stops at code 15.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: idac_bias, idac_unit, idac_split, idac_driver, idac_tgmux, idac_clkbuf |
| spice/ | idac_array, idac_slice and idac_core, and the decoder's co-simulation wrapper |
| rtl/ | the selection decoder in SystemVerilog, its synthesis and power script |
| model/ | the real-number model, its run harness, its measurements, the records script |
| flow/ | the decoder's OpenROAD flow: configuration, constraints and run script |
| tester/ | the selection procedure in Tcl, the stream writer and the INL/DNL measurement |
| benches/ | ngspice decks and Tcl benches, one per row group, the crossings and power-up configurations and the record script |
| layout/ | the Magic scripts that draw idac_array and the slices, their make rules and the layout pictures' generator |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tester and model tests, the decoder's testbench, test cases, planted faults |
| doc/ | design review, design notes, recorded studies |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Magic (the array's and the slices' layouts), Icarus Verilog 13 (d_cosim, the model and the decoder's bench), Yosys with read_slang, OpenSTA, OpenROAD with the OpenROAD flow scripts under FLOW_HOME (the decoder's flow), Tcl 8.6 with tcllib (math::fourier for the model's spectrum) and the IHP SG13G2 kit under PDK_ROOT; signoff runs KLayout's DRC, Magic's extraction and Netgen's LVS on the array and the slices, and `make plot` draws the layout pictures with KLayout. Debian's tcl8.6, tcllib and make are installed by `.ci/run` where missing; the EDA tools, the flow scripts and the kit come with the machine image, and `.ci/run` stops if one is missing. `make plots` needs Debian's gnuplot-nox, which CI does not use.
