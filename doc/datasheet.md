# keiselect-idac datasheet

keiselect-idac is an 8-bit current-steering DAC for one row input of an analog in-memory compute accelerator on IHP SG13G2. It sources 0 to 63.75 uA (LSB 250 nA) at 25 MS/s into the row's input stage, modelled as 2.5 kOhm of rppd in parallel with 1 pF, so OUT swings from 0 to 160 mV. The four MSBs are unary and the four LSBs binary. Eighteen identical 4 uA PMOS units are drawn and fifteen are used. At production test the tester measures every unit at the TEST pin, picks the fifteen units and the switching order that give the lowest INL, and loads that order into the selection decoder through a serial chain (doc/tester_procedure.md). The devices are sg13_lv throughout, biased from a 4 uA reference.

```
             VDD                                        VDD
              |                                          |
 IREF -+- idac_bias ---VBP----> idac_array: 18 idac_unit + idac_split (8/4/2/1 of 64 branches)
       +------------------VBC-->
                                          | 22 branch currents
 CLK  --+                                 v
 CODE --+-> idac_decoder --U[17:0]--> idac_slice x22 ----------------> OUT (2.5 kOhm || 1 pF)
 LOAD --+   (SystemVerilog) --B[3:0]-> register (takes its line on the falling CLK edge),
 SDI  --+                              low-crossing stage, PMOS switch pair
 RST_N -+                                 | DMP[21:0]
 TEST_EN+   --T[21:0]--------------> idac_tgmux x22 --> DUMP (held at 80 mV)
            SDO, ORDER_OK                             --> TEST (80 mV at the tester)
```

Every unit is always on. A unit that the present code does not switch to OUT is steered to DUMP, which the system holds at 80 mV, the middle of the output range, so a unit sees nearly the same drain voltage in both states. The cascode gates sit at VBC, where the reference cascode is diode-connected, and VBP is set 0.2 V above them by an rppd resistor carried by half of the reference current. The bias's input stage passes IREF from the pin to VBC through a common-gate device and holds the pin at a level referenced to VSS, so the reference never sees VDD move. Each branch's switch driver and test-mux channel form one slice (idac_slice), drawn at the pitch of the array's columns (doc/idac_slice_layout.png), with one cell for each switch width.

## Pins

| pin | direction | description |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V for the sources and bias |
| VDDD | supply | 1.08 to 1.32 V for the drivers, test mux and decoder |
| VSS | ground | |
| IREF | input | 4 uA drawn out of the pin by the reference; the pin sits at 0.13 to 0.21 V whatever VDD (see Reference input) |
| OUT | output | 0 to 63.75 uA into the row input |
| DUMP | inout | held at 80 mV by the system, takes every branch not switched to OUT |
| TEST | output | held at 80 mV by the tester, carries one branch in test mode |
| CLK | input | 25 MHz |
| RST_N | input | reset, active low, asserted asynchronously and released through two flops on CLK |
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
| DUMP, TEST (held) | 0 | 80 | 160 | mV |
| OUT | 0 | | 0.25 | V |
| CLK | | 25 | | MHz |
| CLK duty cycle | | 50 | | % |
| row load | | 2.5 kOhm rppd in parallel with 1 pF | | |

The figures below hold at 25 MHz and a 50 % duty cycle, which is what every bench uses; other frequencies and duty cycles were not simulated.

## Electrical characteristics

The corners are tt (1.2 V, 25 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 125 C, bcs passives). IREF comes from the benches' reference, an NMOS mirror of 30/20 um fed a clean 4 uA from its own supply, and full scale is judged against the current that flows at the pin. The order is selected at 25 C and 1.2 V with a 5 nA rms reading error and held at the corner, as the tester does it. Rows with seeds give the worst seed unless a median is named. The source column says which netlist made the figure: *extracted* is the drawn array and the drawn slices from their extracted layouts beside the bias and the drivers' clock buffer from their schematics (the decoder as RTL where it runs), *schematic* is a block from its schematic, and *model* is the real-number model with parameters from block runs at the same corner. The run column names the run, listed under the table.

| parameter | specification | tt | slow | fast | source | run |
|---|---|---|---|---|---|---|
| resolution | | 8 | | | | |
| full scale, nominal | 63.75 uA | | | | | |
| IREF from the benches' reference, median of 20 seeds | 4 uA | 3.88 uA | 3.77 uA | 4.08 uA | extracted | A |
| INL after selection, worst of 20 seeds | 0.5 LSB max | 0.190 | 0.224 | 0.188 | extracted | A |
| INL after selection, median of 20 seeds | | 0.115 | 0.133 | 0.105 | extracted | A |
| DNL after selection, worst of 20 seeds | 0.5 LSB max | 0.212 | 0.242 | 0.218 | extracted | A |
| INL in the reset order, median of 20 seeds | | 0.180 | 0.206 | 0.159 | extracted | A |
| INL improvement from selection, median | 3 x min at tt (stretch, unmet) | 1.76 | 1.64 | 1.71 | extracted | A |
| full scale against 16 x IREF, every seed | within 4 % | -0.96 to +0.24 % | -1.30 to +0.07 % | -0.63 to +0.38 % | extracted | A |
| full-scale change, VDD and VDDD from 1.08 to 1.32 V | 0.1 % max (project row) | 0.042 % | 0.055 % | 0.046 % | extracted | A |
| settling to 0.5 LSB, full-scale step, from the falling CLK edge | 25 ns max | 18.7 ns | 22.4 ns | 15.7 ns | extracted | A |
| unit at TEST against its step in OUT, worst of 5 seeds | 0.05 LSB max | 0.0008 | 0.0008 | 0.0058 | extracted | A |
| TEST reading with no branch selected, median of 5 seeds | | 0.02 nA | 0.003 nA | 6.8 nA | extracted | A |
| full scale 5 us after both supplies ramp from 0 V | within 4 % | -0.28 % | -1.14 % | -0.09 % | extracted | A |
| smallest saturation margin, bias, unit, cascode and switch devices | 50 mV min | 93 mV | 66 mV | 63 mV | extracted | A |
| phase margin of the bias's input loop, worst of 0 to 200 pF on IREF | 60 deg min (project row) | 73.1 deg | 75.4 deg | 69.0 deg | extracted | A |
| code 255's peak-to-peak after a 1 % step of the reference, worst of 0 to 200 pF on IREF | 0.5 LSB max (project row) | 0.120 | 0.097 | 0.134 | extracted | A |
| a line's hold at the slice, from the rising edge | 10 ns min (project row) | 20.63 ns | 20.73 ns | 20.57 ns | extracted slice | A |
| a line's setup at the slice, 2 ns less the register's setup | 0 min (project row) | 1.88 ns | 1.77 ns | 1.94 ns | extracted slice | A |
| INL of the whole DAC converting a ramp after a serial load, nominal devices | 0.5 LSB max | 0.008 | 0.012 | 0.042 | extracted | A |
| power at 25 MS/s | 0.3 mW max | 0.210 mW | 0.184 mW | 0.247 mW | extracted and OpenSTA | A, D |
| model INL against the transistors', largest difference over the codes, worst of 5 seeds | 0.15 LSB max | 0.0014 LSB | 0.0031 LSB | 0.0095 LSB | model | A |
| model OUT against the transistors' in the settled window, full-scale step | 0.15 LSB max (project row) | 0.013 LSB | 0.039 LSB | 0.090 LSB | model | A |
| SFDR, 1 MHz full-scale sine at 25 MS/s, 1,024 samples, worst of 5 seeds | 50 dBc min (stretch) | 65.6 dBc | 65.2 dBc | 65.5 dBc | model | A |
| SFDR, same sine, 16384 samples, nominal devices | | 68.8 dBc | 68.8 dBc | 68.9 dBc | model | B |
| SNDR, 16384 samples | | 50.0 dB | 50.0 dB | 50.0 dB | model | B |
| OUT time constant into the row load, the larger of rising and falling | 3.5 ns max (project row, at slow) | 2.83 ns | 3.36 ns | 2.37 ns | extracted | A |
| smallest unit output resistance, from the model's conductances, nominal devices | | 2,850 MOhm | 2,910 MOhm | 2,470 MOhm | extracted | A |

Runs:

- A: CI run (`.ci/run` on a fresh clone, with an empty HOME) of commit 8f9528a, which printed SIGNOFF PASS for the whole DAC, the array and the slices.
- B: `make model-records` on commit 00a4cac, on the first design, which ran the model bench at each corner with nominal devices and the model on a sine of 16384 samples with each corner's parameters (doc/model_records.md). It was not made again after the reference, the drivers and the model's sampling instant changed.
- C: `signoff sim signoff/idac.toml glitch --corner tt,slow,fast` on commit 8f9528a.
- D: `signoff sim signoff/idac.toml power --corner slow,fast` on commit 8f9528a; the decoder's share there is the OpenSTA figure of the typical Liberty, the same at every corner.
- E: `make margins` (doc/bias_margins.md) and `make crossings` (doc/crossings.md) on commit 8f9528a.
- G: `signoff sim signoff/idac.toml bias --corner tt --samples 20` on commit 8f9528a; the pin ran from 0.154 to 0.166 V over the 20 seeds.
- H: `make powerup` (doc/powerup.md), the startup bench's deck run on to 120 us at tt, slow and fast, on the circuits of commit 8f9528a.

The output resistance comes from conductances of a few pA across 80 mV, which the transient code loading reads to within tens of pA, so the figure carries that error: the DC sweeps of the single-latch design gave 8,190 MOhm at tt.

The model's spectrum is set by the 8-bit quantization, because the same 16384 codes taken as ideal levels give 68.8 dBc and 50.0 dB (`::idac::spectrum` on the codes themselves, run B). Over 200 seeds at tt, the model gave a median INL after selection of 0.110 LSB and a worst of 0.224 LSB, and the 1,024-sample SFDR that CI measures stayed above 63.6 dBc for every seed (doc/model_records.md, made on the first driver and bias before the reference and the model's sampling instant changed).

## Timing

The decoder registers CODE on the rising CLK edge, and its lines settle during the high phase. Each driver holds a register, a master latch transparent while CLK is high ahead of a latch transparent while CLK is low, clocked by the IP's own clock buffer (idac_clkbuf in idac_core). Every driver therefore takes its line on the falling edge and keeps it until the next falling edge, so OUT starts to move half a clock after the code was taken, without the decoder's glitches, and the decoder's next lines cannot reach a switch early: on the slice bench a line is held if it moves no earlier than 20.6 ns after the rising edge that launched it, at every corner (project row slice_hold, run A). OUT begins its step 1.0 to 1.6 ns after the falling edge (the model bench's delay, run A) and settles as a first-order step into the row load. The switch gates that change on the falling edge couple a short kick into OUT, which the settling figures include.

| event, from the rising edge that takes code k | tt | slow | fast | worst crossing |
|---|---|---|---|---|
| OUT starts toward code k (falling edge) | 20 ns | 20 ns | 20 ns | 20 ns |
| OUT within 0.5 LSB of code k, full-scale step | 38.7 ns | 42.4 ns | 35.7 ns | 43.0 ns |
| OUT leaves code k (next falling edge) | 60 ns | 60 ns | 60 ns | 60 ns |

The worst case inside the specified ranges is ss at 125 C and 1.08 V with the passives at their high corner (doc/crossings.md), where OUT settles 23.01 ns after the falling edge (run E). OUT therefore holds code k, settled, from 3.1 ns after the next rising edge until the next falling edge, everywhere in the specified ranges. A row integrator that samples in that window sees every code settled. The settling row of the specification is measured from the falling edge that starts the step, and the rising-edge figures above add the half clock. The model samples its ramp 23.5 ns after the falling edge, the start of that window rounded up.

The model's OUT follows the transistors' within 0.013, 0.039 and 0.090 LSB at tt, slow and fast inside the settled window over a full-scale step up and back (project row model_step, run A); over the whole step from the falling edge they differ by up to 40, 31 and 51 LSB. That difference lies before the settled window, where the model's first-order step leaves out the transistors' switching kick and the shape of their step's start; the bench prints its size, not where it falls.

The major carry, 127 to 128 and back, leaves this much on OUT beyond the first-order step of the time constant fitted on a 0 to 127 step in the same run (glitch bench, run C):

| glitch at the major carry | tt | slow | fast |
|---|---|---|---|
| net area beyond the step, 127 to 128 | +12.3 LSB ns | +12.3 LSB ns | +10.6 LSB ns |
| net area beyond the step, 128 to 127 | -12.0 LSB ns | -7.3 LSB ns | -12.4 LSB ns |
| largest excursion beyond the step, 127 to 128 | 2.9 LSB | 2.9 LSB | 3.5 LSB |
| largest excursion beyond the step, 128 to 127 | 5.0 LSB | 3.9 LSB | 6.4 LSB |
| time constant fitted on the 0 to 127 step | 2.79 ns | 3.23 ns | 2.33 ns |

## Digital timing

The host's inputs are constrained in the decoder's flow at 20 ns after the rising edge that launches them and held to that edge, and its outputs are due 20 ns after the rising edge (flow/idac_decoder.sdc). The flow meets these at its slow and fast corners with a 5 % derate (run A).

| parameter | min | max | unit | note |
|---|---|---|---|---|
| CLK period | 40 | | ns | 25 MHz; duty cycle 50 % |
| setup of CODE, TEST_EN, LOAD, SDI to the rising CLK edge | 20 | | ns | constrained; the flow's setup slack is 16.8 ns on top |
| hold of CODE, TEST_EN, LOAD, SDI after the rising CLK edge | 0 | | ns | hold slack 0.10 ns |
| SDO and ORDER_OK valid after the rising CLK edge | | 20 | ns | |
| SDO and ORDER_OK held after the rising CLK edge | 0 | | ns | |
| RST_N low pulse | 1 | | CLK period | asserted asynchronously |
| first rising edge that takes inputs after RST_N rises | 3rd | | | recovery slack 38.0 ns, removal 0.15 ns |

## Power-up and reset

The startup bench ramps VDD and VDDD together from 0 V in 1 us with IREF already flowing, and full scale is then within the specification 5 us later at every corner (row startup); other supply orders were not simulated, so the supplies should come up together and IREF should flow by the time they are up. The pin then settles with the input loop's time constant of about 17 us, so with a reference of finite output resistance full scale keeps moving until the pin has settled (Reference input). With the benches' 30/20 um mirror, full scale comes within 0.5 LSB of its settled value 64, 51 and 25 us after the supplies start to ramp at tt, slow and fast (run H), and a host should wait that long before it converts or calibrates against full scale. RST_N is held low while the supplies come up and released once they are inside their range, with CLK running. Reset clears ORDER_OK and puts back the reset order, in which ranks 0 to 14 sit in units 0 to 14, so the output is monotonic but unselected.

The rank register is made of flops and loses the order at every power-down and reset. The host keeps each row's 72-bit stream, which the tester wrote at production test, and after every power-up or reset it:

1. waits for the third rising CLK edge after RST_N rises;
2. holds LOAD high for 72 rising edges while presenting the stream on SDI, unit 17 first;
3. sets LOAD low, and checks that ORDER_OK is high after the next rising edge;
4. loads the same 72 bits again while reading SDO before each rising edge, and compares what comes out with the stream (doc/tester_procedure.md, Read-back).

In a chain of rows, the streams are sent farthest row first, and LOAD stays high for 72 edges a row.

## Rank register

| stream bits | content |
|---|---|
| 0 to 3 | rank of unit 17, MSB first |
| 4 to 7 | rank of unit 16 |
| ... | ... |
| 4 (17 - u) to 4 (17 - u) + 3 | rank of unit u |
| 68 to 71 | rank of unit 0 |

| rank | meaning |
|---|---|
| 0 to 14 | switching order: unit u is switched to OUT when its rank is below CODE[7:4]; each rank appears exactly once |
| 15 | parked: the unit is never switched to OUT (three units) |

A load that does not hold ranks 0 to 14 exactly once leaves ORDER_OK low and the reset order in place.

## Reference input

IREF is a current drawn out of the pin. The bias's input stage passes it straight to the reference stack through a common-gate NMOS, so the stack and every unit carry the pin's own current and the stage adds no error of its own to full scale. An amplifier drives the common-gate device so that the pin sits at a set point referenced to VSS. The set point is the difference of two NMOS gate voltages and rises with temperature, which keeps the reference above its knee when hot. The amplifier is slow on purpose: its loop crosses unity near 9 kHz, below the pole that the pin's capacitance makes with the common-gate device (70 to 120 kHz with 200 pF), so that the cable of a bench instrument or a long route on the accelerator leaves it stable.

| | tt | slow | fast | run |
|---|---|---|---|---|
| IREF pin at the corner's VDD | 0.158 V | 0.127 V | 0.211 V | A |
| pin movement, VDD and VDDD from 1.08 to 1.32 V | 0.23 mV | 0.19 mV | 0.34 mV | A |
| reference current change over that range, benches' mirror | 0.014 % | 0.014 % | 0.015 % | A |
| full-scale change over that range (project row supply_rejection) | 0.042 % | 0.055 % | 0.046 % | A |
| capacitance on IREF | 0 to 200 pF | 0 to 200 pF | 0 to 200 pF | A |
| loop phase margin, worst of 0, 10, 50, 100 and 200 pF on IREF (project row bias_loop_margin) | 73.1 deg | 75.4 deg | 69.0 deg | A |
| loop phase margin with no capacitance on IREF | 90.5 deg | 90.5 deg | 90.7 deg | A |
| loop crossover with 200 pF on IREF | 8.9 kHz | 8.9 kHz | 8.7 kHz | A |
| code 255's peak-to-peak 14 to 18 us after a 1 % step of the reference, worst of 0, 100 and 200 pF (project row iref_ripple) | 0.120 LSB | 0.097 LSB | 0.134 LSB | A |
| pin 5 us after the supplies ramp from 0 V, above its level | 108 mV | 39 mV | 13 mV | A |
| pin voltage sigma from the stage's mismatch, 20 seeds | 3.3 mV | | | G |

The reference must sink 4 uA with its output anywhere from 0.12 to 0.22 V, and up to 0.28 V while the pin settles after power-up. The pin sits from 0.127 V at slow to 0.212 V at ss, 125 C, 1.08 V (the bias bench in runs A and E), the stage's offset moves it by 6.6 mV at two sigma, and after power-up it peaks at 0.273 V at tt (run H). Less the reference's own change, full scale moves by up to 0.041 % over the supply range (the stack's and the units' own share, at slow), which leaves 0.059 %, 2.4 nA, of the project's 0.1 % to the reference. The pin moves 0.34 mV at most, so the reference needs an output resistance of at least 0.15 MOhm at the pin. We recommend 0.4 MOhm or more, which the benches' 30/20 um mirror gives (0.35 to 0.55 MOhm, the pin's movement over its current's change). The set point also rises by about 3 mV when IREF rises by 5 % (a hand deck of the bias at tt), so a reference of very low output resistance would feed its own change back; at 0.4 MOhm that path has a gain of about 0.04.

The pin may carry anything from 0 to 200 pF, which covers the route, a probe and a tester's cable. The loop bench opens the loop on the wire from the amplifier to the common-gate device's gate, through which every loop of the stage passes, and combines a voltage and a current injection there, so no node of the IP is held. Beyond 200 pF the margin falls (about 58 degrees with 300 pF at fast in a hand deck of the bias and the array), and with 1 nF the loop oscillates.

The price of the slow loop is the pin's settling after power-up. The start-up lifts the amplifier's output until the amplifier sees the pin at its set point, but the set point itself comes up only with the reference stack, which the pin's 4 uA must first pull down from VDD, so the pin overshoots, and the loop then removes the excess with a time constant of about 17 us. Full scale follows the pin's current all the while, because the current passes straight through the stage (row startup), but a reference of output resistance R delivers the pin's excess over R more than its set current until the pin has settled. 5 us after the ramp, with the pin as high as the table gives, full scale with the benches' mirror is 3.4, 1.2 and 0.45 % above its settled value at tt, slow and fast, and the pin comes within 1 mV of its level 83, 68 and 51 us after the supplies start to ramp (run H). A reference of 5 MOhm would add about 0.5 % at tt 5 us after the ramp.

At ss, 125 C and 1.08 V, a crossing outside CI's corners, the pin sits at 0.212 V, the common-gate device 58 mV short of saturation and the amplifier's tail 4 mV inside it. The loop still holds the pin there, and full scale moves 0.064 % over the supply range (doc/crossings.md, run E).

## DUMP, TEST and OUT

DUMP takes every branch that the code does not switch to OUT, 88 uA less OUT's current at nominal currents: 88 uA at code 0, 56.0 uA at code 128 and 24.25 uA at code 255 (the three parked units and the split section's 49 dump branches are always there). In test mode DUMP takes every branch but the selected one. TEST carries the selected branch, at most 4 uA, and the none reading, under 10 nA at 125 C.

A branch's switch keeps its cascode's drain at the switch's own source voltage, so the branch current depends on the voltage at DUMP, TEST or OUT only through the unit's output resistance, at least 2,470 MOhm at the corners (model bench, run A). A hold anywhere from 0 to 160 mV, the range of OUT, then moves a branch by less than 0.1 nA, under 0.001 LSB. TEST and DUMP must be held at the same level during the readings, because the none reading is subtracted from every branch and the leakage of the dumped branches into TEST depends on their difference; the tester procedure holds both at 80 mV. OUT may range from 0 to 0.25 V; at the slow corner full scale into the row load reaches 173 mV with every device at least 50 mV into saturation (row saturation_margin).

## Row-to-row matching

Each row has its own DAC and its own reference mirror, so neighbouring rows differ in full scale by the mirror's mismatch. Over the 20 seeds of run A, full scale against the pin's own current is:

| corner | mean | sigma | lowest | highest | range in LSB |
|---|---|---|---|---|---|
| tt | -0.36 % | 0.34 % | -0.96 % | +0.24 % | 3.1 |
| slow | -0.63 % | 0.40 % | -1.30 % | +0.07 % | 3.5 |
| fast | -0.13 % | 0.28 % | -0.63 % | +0.38 % | 2.6 |

The 0.39 % offset of 255/256 is part of the mean. The current passes straight through the bias's input stage, so the stage adds no mismatch to full scale against the pin's current. Its offset moves the pin's voltage instead, with a sigma of 3.3 mV over 20 seeds at tt (run G), and a reference of output resistance R turns that into a current change of 3.3 mV over R: 0.19 % sigma of full scale for the benches' mirror at about 0.43 MOhm, and 0.017 % for 5 MOhm. The reference that feeds each row adds its own mismatch on top. A system that wants rows to match must feed them from a well-matched reference of high output resistance or trim them. This IP has no trim yet.

## Power

Power at 25 MS/s with alternating and random codes, by supply (runs A and D):

| supply or block | tt | slow | fast |
|---|---|---|---|
| VDD: bias and unit array | 0.110 mW | 0.096 mW | 0.128 mW |
| VDDD: slices, the drivers' clock buffer and the bench's stdcell buffers | 0.059 mW | 0.048 mW | 0.079 mW |
| decoder, OpenSTA on its mapped netlist with the same codes | 0.040 mW | 0.040 mW | 0.040 mW |
| total | 0.210 mW | 0.184 mW | 0.247 mW |

The largest over the corners is 0.247 mW at fast, against the specification's 0.3 mW at typical. VDDD's share tripled over the single-latch drivers on their schematics (0.019 mW at tt): with those drivers, the extracted slices' wiring alone took it to 0.039 mW (`signoff sim signoff/idac.toml power --corner tt` on the slices' branch before the register was merged), and the register's second latch and the drivers' clock buffer, which switch on every clock edge, add the rest.

## Decoder

The selection decoder (rtl/idac_decoder.sv) is synthesisable SystemVerilog on the kit's sg13g2_stdcell library. Its rank register is clocked through the kit's clock gate only while LOAD is high, so it costs no power in conversion, and RST_N releases it through two flops on CLK.

| figure | slow | fast | row |
|---|---|---|---|
| routing violations | 0 | | flow_routing |
| worst setup slack, 5 % derate | 16.78 ns | 18.61 ns | flow_setup |
| worst hold slack, 5 % derate | 0.300 ns | 0.100 ns | flow_hold |
| recovery slack of the synchronised reset | 37.97 ns | 39.19 ns | flow_recovery |
| removal slack of the synchronised reset | 0.433 ns | 0.153 ns | flow_removal |
| outputs unknown after reset | 0 | | decoder_reset |
| self-checking bench failures | 0 (23,411 checks) | | decoder_bench |

All of these are from run A.

The lines to the drivers are constrained to be settled 0.25 ns before the falling CLK edge at the drivers and held past the falling edge before it, with the drivers' clock 0.15 to 0.62 ns behind CLK at the IP's pin, taken from the IP's own netlist with the slices extracted (clock delay deck, ss at 1.08 V and 125 C, ff at 1.32 V and -40 C, on commit b37f264). The slow and fast corners use the kit's Liberty at 1.08 V and 125 C and at 1.32 V and -40 C, each with the extracted wiring scaled to the kit's worst and best interconnect.

## Plots

![INL and DNL before and after selection](linearity_tt.png)

INL and DNL of one part (seed 1 at tt) in the reset order and in the order that the selection chose, from the CI run of the first design (commit e0d56d7), before the reference and the slices changed.

![INL over the seeds at each corner](inl_seeds.png)

INL of each of the 20 seeds at each corner in the reset order and after selection, from the same earlier run.

![full-scale step](settling_step.png)

A full-scale step at tt from the model bench of the earlier design, with the model's first-order step of the fitted time constant.

![model spectrum](model_spectrum.png)

The model's spectrum for a 1 MHz full-scale sine of 16384 samples at tt, from `make model-records` (doc/model_records.md) on the earlier design.

![idac_array layout](idac_array_layout.png)

The unit array as drawn by layout/idac_array.tcl, 221 x 40 um, with the split section's edge rows holding dump branches only.

![idac_slice layout](idac_slice_layout.png)

One switch slice as drawn by layout/idac_slice.tcl, 4.64 x 41.80 um at the array's column pitch. From the bottom edge, which faces the decoder: the master latch, the present latch, the clock inverter and gate drivers, the test-mux channel, and the switch pair, whose drain C leaves at the top edge toward the array. CLK, VDDD, VSS, OUT, DUMP and TEST run edge to edge, so neighbouring slices join by abutment.
