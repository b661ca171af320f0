# keiselect-idac datasheet

keiselect-idac is an 8-bit current-steering DAC for one row input of an analog in-memory compute accelerator on IHP SG13G2. It sources 0 to 63.75 uA (LSB 250 nA) at 25 MS/s into the row's input stage, modelled as 2.5 kOhm of rppd in parallel with 1 pF, so OUT swings from 0 to 160 mV. The four MSBs are unary and the four LSBs binary. Eighteen identical 4 uA PMOS units are drawn and fifteen are used. At production test the tester measures every unit at the TEST pin, picks the fifteen units and the switching order that give the lowest INL, and loads that order into the selection decoder through a serial chain (doc/tester_procedure.md). The devices are sg13_lv throughout, biased from a 4 uA reference.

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

Every unit is always on. A unit that the present code does not switch to OUT is steered to DUMP, which the system holds at 80 mV, the middle of the output range, so a unit sees nearly the same drain voltage in both states. The cascode gates sit at the IREF pin, where the reference cascode is diode-connected, and VBP is set 0.2 V above them by an rppd resistor carried by half of the reference current.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V for the sources and bias |
| VDDD | supply | 1.08 to 1.32 V for the drivers, test mux and decoder |
| VSS | ground | |
| IREF | input | 4 uA drawn out of the pin by the reference |
| OUT | output | 0 to 63.75 uA into the row input |
| DUMP | inout | held at 80 mV by the system, takes every branch not switched to OUT |
| TEST | output | held at 80 mV by the tester, carries one branch in test mode |
| CLK | input | 25 MHz |
| RST_N | input | asynchronous reset, active low |
| CODE[7:0] | input | sampled on the rising CLK edge |
| TEST_EN | input | test mode, sampled on the rising CLK edge |
| LOAD | input | shift enable for the rank register |
| SDI | input | serial rank data, 72 bits, unit 17 first, each rank MSB first |
| SDO | output | serial rank data out, for the read-back and the next row |
| ORDER_OK | output | a valid order has been loaded since reset |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, VDDD | 1.08 | 1.2 | 1.32 | V |
| temperature | -40 | 25 | 125 | C |
| IREF | | 4 | | uA |
| DUMP, TEST (held) | | 80 | | mV |
| CLK | | 25 | | MHz |
| row load | | 2.5 kOhm rppd in parallel with 1 pF | | |

## Electrical characteristics

The corners are tt (1.2 V, 25 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 125 C, bcs passives). The order is selected at 25 C and 1.2 V with a 5 nA rms reading error and held at the corner, as the tester does it. Rows with seeds give the worst seed unless a median is named. The source column says which netlist made the figure: *extracted* is the drawn array from its extracted layout beside the bias, drivers and mux from their schematics, *schematic* is every block from its schematic, and *model* is the real-number model with parameters from block runs at the same corner. The run column names the run, listed under the table.

| parameter | specification | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| resolution | | 8 | | | | |
| full scale, nominal | 63.75 uA | | | | | |
| INL after selection, worst of 20 seeds | 0.5 LSB max | 0.196 | 0.225 | 0.193 | extracted | A |
| INL after selection, median of 20 seeds | | 0.103 | 0.122 | 0.099 | extracted | A |
| DNL after selection, worst of 20 seeds | 0.5 LSB max | 0.158 | 0.187 | 0.183 | extracted | A |
| INL in the reset order, median of 20 seeds | | 0.202 | 0.232 | 0.183 | extracted | A |
| INL improvement from selection, median | 3 x min (stretch, unmet) | 1.98 | 1.94 | 1.66 | extracted | A |
| full scale against 16 x IREF, every seed | within 4 % | -0.97 to +0.61 % | -1.30 to +0.50 % | -0.66 to +0.66 % | extracted | A |
| settling to 0.5 LSB, full-scale step, from the falling CLK edge | 25 ns max | 18.2 ns | 21.6 ns | 15.3 ns | extracted | A |
| unit at TEST against its step in OUT, worst of 5 seeds | 0.05 LSB max | 0.0002 | 0.0016 | 0.0083 | extracted | A |
| TEST reading with no branch selected | | 0.04 nA | 0.004 nA | 7.0 nA | extracted | A |
| full scale 5 us after both supplies ramp from 0 V | within 4 % | -0.25 % | -0.48 % | -0.04 % | extracted | A |
| smallest saturation margin, bias, unit, cascode and switch devices | 50 mV min | 97 mV | 99 mV | 69 mV | extracted | A |
| INL of the whole DAC converting a ramp after a serial load, nominal devices | 0.5 LSB max | 0.022 | 0.025 | 0.042 | extracted | A |
| power at 25 MS/s | 0.3 mW max | 0.166 mW | | | extracted and OpenSTA | A |
| model INL against the transistors', largest difference over the codes, nominal devices | 0.15 LSB max | 0.0007 LSB | 0.0023 LSB | 0.0093 LSB | model | B |
| SFDR, 1 MHz full-scale sine at 25 MS/s, 16384 samples, nominal devices | 50 dBc min (stretch) | 68.8 dBc | 68.8 dBc | 68.9 dBc | model | B |
| SNDR, same sine | | 50.0 dB | 50.0 dB | 50.0 dB | model | B |
| OUT time constant into the row load, the larger of rising and falling | 3.5 ns max (project row, at slow) | 2.75 ns | 3.29 ns | 2.28 ns | extracted | B |
| glitch at the major carry, net area of OUT less its final value over 40 ns, 127 to 128 and back | | +5.6 and -5.8 LSB ns | | | extracted | C |
| largest excursion of OUT from its final value at the major carry, 127 to 128 and back | | 3.7 and 4.8 LSB | | | extracted | C |

Runs:

- A: CI run (`.ci/run` on a fresh clone) of commit e0d56d7. The benches and netlists behind these rows have not changed since; a linearity run of the same seed at tt on the present commit gave the same figures to the printed digits.
- B: `make model-records` on commit 00a4cac, which runs the model bench at each corner with nominal devices (`signoff sim signoff/idac.toml model --corner C --samples 0`) and the model on a sine of 16384 samples with each corner's parameters (doc/model_records.md).
- C: `signoff sim signoff/idac.toml glitch --corner tt` on commit 90af379.
- D: `signoff sim signoff/idac.toml flow` on commit 7cc95e9, and `signoff sim signoff/idac.toml decoder` on commit 6660fca.

The model's spectrum is set by the 8-bit quantization, because the same 16384 codes taken as ideal levels give 68.8 dBc and 50.0 dB (`::idac::spectrum` on the codes themselves). Over 200 seeds at tt the model gives a median INL after selection of 0.110 LSB and a worst of 0.224 LSB, and the 1,024-sample SFDR that CI measures stays above 63.6 dBc for every seed (doc/model_records.md).

## Timing

The decoder registers CODE on the rising CLK edge, and its lines settle during the high phase. Every driver latch is transparent while CLK is low, so all of them open together on the falling edge, and OUT starts to move half a clock after the code was taken, without the decoder's glitches. OUT begins its step about 0.8 ns after the falling edge and settles as a first-order step into the row load. The switch gates that change on the falling edge couple a short kick into OUT, about -30 mV for under 1 ns on a full-scale step at tt (the step plot below), which the settling figures include.

| event, from the rising edge that takes code k | tt | slow | fast |
|---|---|---|---|
| OUT starts toward code k (falling edge) | 20 ns | 20 ns | 20 ns |
| OUT within 0.5 LSB of code k, full-scale step | 38.2 ns | 41.6 ns | 35.3 ns |
| OUT leaves code k (next falling edge) | 60 ns | 60 ns | 60 ns |

OUT therefore holds code k, settled, from 1.6 ns after the next rising edge until the next falling edge at every corner, a window of at least 18.4 ns. A row integrator that samples on the high phase of CLK, 2 ns or more after the rising edge, sees every code settled. The settling row of the specification is measured from the falling edge that starts the step, and the rising-edge figures above add the half clock.

## Row-to-row matching

Each row has its own DAC and its own reference mirror, so neighbouring rows differ in full scale by the mirror's mismatch. Over the 20 seeds of run A, the full scale against 16 x IREF is:

| corner | mean | sigma | lowest | highest | range in LSB |
|---|---|---|---|---|---|
| tt | -0.33 % | 0.36 % | -0.97 % | +0.61 % | 4.0 |
| slow | -0.57 % | 0.41 % | -1.30 % | +0.50 % | 4.6 |
| fast | -0.12 % | 0.30 % | -0.66 % | +0.66 % | 3.4 |

The 0.39 % offset of 255/256 is part of the mean. Rows that must match more closely than about 1 % need a gain trim at the system level, which this IP does not provide.

## Power

Power at 1.2 V, 25 C and 25 MS/s, with alternating and random codes (run A):

| supply or block | power |
|---|---|
| VDD: bias and unit array | 0.111 mW |
| VDDD: drivers, test mux and the bench's stdcell buffers | 0.019 mW |
| decoder, OpenSTA on its mapped netlist with the same codes | 0.036 mW |
| total | 0.166 mW |

## Decoder

The selection decoder (rtl/idac_decoder.sv) is synthesisable SystemVerilog on the kit's sg13g2_stdcell library. Synthesis in the stock OpenROAD flow gives 530 cells (9,133 um2 of cells), which the flow places and routes in a 170 x 170 um block with its power ring. Its rank register is clocked through the kit's clock gate only while LOAD is high, so it costs no power in conversion.

| figure | slow | fast | row |
|---|---|---|---|
| routing violations | 0 | | flow_routing |
| worst setup slack, 5 % derate | 16.7 ns | 18.7 ns | flow_setup |
| worst hold slack, 5 % derate | 0.33 ns | 0.13 ns | flow_hold |
| outputs unknown after reset | 0 | | decoder_reset |
| self-checking bench failures | 0 (21,547 checks) | | decoder_bench |

The lines to the drivers are constrained to be settled at the falling CLK edge at the drivers and unchanged until the rising edge there, with the drivers' clock 0.02 to 0.14 ns behind the decoder's. The host's inputs have half a clock, and SDO and ORDER_OK are taken by the host on the next rising edge. The slow and fast corners use the kit's Liberty at 1.08 V and 125 C and at 1.32 V and -40 C, each with the extracted wiring scaled to the kit's worst and best interconnect (run D).

## Plots

![INL and DNL before and after selection](linearity_tt.png)

INL and DNL of one part (seed 1 at tt, run A) in the reset order and in the order that the selection chose.

![INL over the seeds at each corner](inl_seeds.png)

INL of each of the 20 seeds at each corner (run A), in the reset order and after selection.

![full-scale step](settling_step.png)

A full-scale step at tt from the model bench (run B), with the model's first-order step of the fitted time constant.

![model spectrum](model_spectrum.png)

The model's spectrum for a 1 MHz full-scale sine of 16384 samples at tt, from `make model-records` (doc/model_records.md).

![idac_array layout](idac_array_layout.png)

The unit array as drawn by layout/idac_array.tcl, 221 x 40 um.
