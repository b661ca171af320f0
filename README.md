# keiselect-idac

keiselect-idac is an 8-bit current-steering DAC for the row inputs of an analog in-memory compute accelerator on IHP SG13G2 (sg13_lv devices). Full scale is 64 uA (LSB 250 nA) at 25 MS/s into the row's input stage, 2.5 kOhm of rppd with 1 pF, from a 4 uA reference. The four MSBs are unary: eighteen identical 4 uA PMOS units are drawn and fifteen are used. At production test the tester measures every unit at the TEST pin, picks the fifteen units and the switching order that give the lowest INL, and loads that order into the selection decoder through a serial chain. The four LSBs come from a split unit, whose 16 uA is divided into 64 equal branches.

```
             VDD                                        VDD
              |                                          |
 IREF --- idac_bias --VBP,VBC--> idac_array: 18 idac_unit + idac_split (8/4/2/1 of 64 branches)
                                          | 22 branch currents
 CLK  --+                                 v
 CODE --+-> idac_decoder --U[17:0]--> idac_driver x22 ---------------> OUT (2.5 kOhm || 1 pF)
 LOAD --+   (SystemVerilog) --B[3:0]-> latch (open while CLK is low),
 SDI  --+                              low-crossing stage, PMOS switch pair
 RST_N -+                                 | DMP[21:0]
 TEST_EN+   --T[21:0]--------------> idac_tgmux x22 --> DUMP (held at 80 mV)
            SDO, ORDER_OK                             --> TEST (80 mV at the tester)
```

The leaf cells carry junction areas through the kit's device subcircuits and estimated wire loads as plain capacitors, which stand for routing until the array is drawn and extracted.

## Results

Every figure below is from the schematic netlists, as no layout is drawn yet. The CI run is `signoff run signoff/idac.toml` from `.ci/run` on a fresh clone (commit 072463d); rows with 20 seeds give the worst seed at each corner (tt is 1.2 V and 25 C, slow is ss, 1.08 V, -40 C, fast is ff, 1.32 V, 125 C).

| row | specification | tt | slow | fast | run |
|---|---|---|---|---|---|
| INL after selection, worst of 20 seeds | at most 0.5 LSB | 0.227 | 0.251 | 0.229 | CI |
| DNL after selection, worst of 20 seeds | at most 0.5 LSB | 0.238 | 0.287 | 0.236 | CI |
| full scale against 16 x IREF, worst of 20 seeds | within 4 % | -1.40 % | -1.54 % | -1.42 % | CI |
| settling after a full-scale step | at most 25 ns | 17.4 ns | 20.8 ns | 14.6 ns | CI |
| unit at TEST against its step at mid-scale | at most 0.05 LSB | 0.0026 | 0.0003 | 0.032 | CI |
| start-up, full scale 5 us after the supplies | within 4 % | -0.76 % | -0.81 % | -0.87 % | CI |
| power at 25 MS/s (analog 0.120, drivers and buffers 0.018, decoder 0.036 mW) | at most 0.3 mW | 0.174 mW | | | CI |
| whole DAC converting a ramp, INL (function_tt, function) | at most 0.5 LSB | 0.014 | 0.026 | 0.030 | CI |
| median INL improvement from selection (stretch) | at least 3 x | 2.31 x | 2.27 x | 2.09 x | CI |

The stretch row for INL improvement is unmet: selection halves the INL but does not divide it by 3, as the synthetic study predicted (doc/synthetic_selection.md, median 1.9 x on 1,000 parts). The rows still open, each with its reason, are listed in signoff/pending, which CI prints.

Mismatch sigmas from 20 seeds are in doc/mismatch.md (`make mismatch`), the saturation margin of every bias and unit device at each corner in doc/bias_margins.md (`make margins`), and the selection on 1,000 synthetic parts in doc/synthetic_selection.md (`make synthetic`). The settling case at ss, 125 C and 1.08 V with high passives gave 21.3 ns (`signoff sim signoff/idac.toml settling --corner slow --at temp=125`).

## Running it

On a fresh machine of the project's kind, from the repository root:

| command | what it does |
|---|---|
| `make demo` | builds everything, converts the code ramp with the whole DAC at tt (decoder co-simulated), then runs the tester procedure on 20 simulated parts and prints the INL before and after selection |
| `bash .ci/run` | installs what is missing, builds from source, runs the tester tests and `signoff run signoff/idac.toml` |

The test command that CI calls is `make test`.

The project needs the sign-off command `signoff`, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

CPU cost (R4 of the design review): one linearity run takes about 190 s at tt (`signoff sim signoff/idac.toml linearity --corner tt --samples 0`), a third of it in the 23-point test-mode sweep, and one ramp run takes 33 CPU minutes at tt (`signoff sim signoff/idac.toml ramp --corner tt`), against the plan's 60 s and 15 minutes. The ramp's time goes into about 800 PSP devices evaluated at some 130 time points a clock cycle over 356 cycles; the design notes give the history. The whole CI run took 84 minutes on 8 cores, against an aim of 30 minutes: the three ramps run side by side for about 35 minutes, and the planted stream fault reruns the tt ramp for another 30.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: idac_bias, idac_unit, idac_split, idac_driver, idac_tgmux |
| spice/ | idac_array and idac_core, and the decoder's co-simulation wrapper |
| rtl/ | the selection decoder in SystemVerilog, its synthesis and power script |
| tester/ | the selection procedure in Tcl, the stream writer and the INL/DNL measurement |
| benches/ | ngspice decks and Tcl benches, one per row group |
| layout/ | the Magic script that draws idac_array, its make rules and the layout picture's generator |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | tester tests, test cases, planted faults |
| doc/ | design review, design notes, recorded studies |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog 13 (for d_cosim), Yosys with read_slang, OpenSTA, Tcl 8.6 and the IHP SG13G2 kit under PDK_ROOT. Debian's tcl8.6 and make are installed by `.ci/run` where missing; the EDA tools and the kit come with the machine image, and `.ci/run` stops if one is missing.
