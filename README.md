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

## Results

Figures are from the schematic netlists (no layout yet) at the typical corner (tt, 1.2 V, 25 C) unless a corner is named. Each names the run that made it; `signoff sim` runs are single benches, the CI run is `signoff run signoff/idac.toml` in `.ci/run`.

| row | specification | figure | run |
|---|---|---|---|
| function_tt: ramp INL, whole DAC with the decoder | at most 0.5 LSB | RAMP_INL LSB | RAMP_RUN |
| INL after selection, nominal devices | at most 0.5 LSB | 0.042 LSB | `signoff sim signoff/idac.toml linearity --corner tt --samples 0` |
| DNL after selection, nominal devices | at most 0.5 LSB | 0.045 LSB | same run |
| full scale against 16 x IREF, nominal devices | within 4 % | -0.62 % | same run |
| settling, full-scale step | at most 25 ns | 17.4 ns | `signoff sim signoff/idac.toml settling --corner tt` |
| TEST against the in-circuit step | at most 0.05 LSB | 0.0026 LSB | `signoff sim signoff/idac.toml testmatch --corner tt` |
| start-up, full scale 5 us after the supplies | within 4 % | -0.62 % | `signoff sim signoff/idac.toml startup --corner tt` |
| power at 25 MS/s | at most 0.3 mW | POWER_MW mW | POWER_RUN |

The rows over corners and 20 mismatch seeds are in the CI run's table (build/signoff/idac/); the rows still open, with their reasons, are listed in signoff/pending and printed by CI.

Mismatch sigmas from 20 seeds are in doc/mismatch.md (`make mismatch`), the saturation margin of every bias and unit device at each corner in doc/bias_margins.md (`make margins`), and the selection on 1,000 synthetic parts in doc/synthetic_selection.md (`make synthetic`).

## Running it

On a fresh machine of the project's kind, from the repository root:

| command | what it does |
|---|---|
| `make demo` | builds everything, converts the code ramp with the whole DAC at tt (decoder co-simulated), then runs the tester procedure on 20 simulated parts and prints the INL before and after selection |
| `bash .ci/run` | installs what is missing, builds from source, runs the tester tests and `signoff run signoff/idac.toml` |

The test command that CI calls is `make test`.

The project needs the sign-off command `signoff`, installed on the machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

CPU cost (R4 of the design review): LINEARITY_CPU for one linearity run and RAMP_CPU for one ramp run at tt; the whole CI run took CI_WALL on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: idac_bias, idac_unit, idac_split, idac_driver, idac_tgmux |
| spice/ | idac_array and idac_core, and the decoder's co-simulation wrapper |
| rtl/ | the selection decoder in SystemVerilog, its synthesis and power script |
| tester/ | the selection procedure in Tcl, the stream writer and the INL/DNL measurement |
| benches/ | ngspice decks and Tcl benches, one per row group |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | tester tests, test cases, planted faults |
| doc/ | design review, design notes, recorded studies |

## Tools

ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog 13 (for d_cosim), Yosys with read_slang, OpenSTA, Tcl 8.6 and the IHP SG13G2 kit under PDK_ROOT. Debian's tcl8.6 and make are installed by `.ci/run` where missing; the EDA tools and the kit come with the machine image, and `.ci/run` stops if one is missing.
