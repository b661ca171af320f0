# Tester procedure

Every part gets its own switching order at production test. The tester measures the current of each of the 22 branches (18 units and 4 binary bits) at the TEST pin, and tester/select.tcl picks the 15 units and the order that give the lowest INL for that part. The order is written as a 72-bit stream, which is shifted into the decoder's rank register and read back through SDO. The readings are taken once, at 25 C with VDD and VDDD at 1.2 V, and the order chosen there is held at every corner. The rank register is made of flops, so the stream is stored with the part's record and loaded again after every power-up and every reset. Every part ends in one bin. Only a part that passes gets a stream, and a part that fails a check is binned with its own exit code and a one-line reason (see Bins).

## Pins

| pin | during test | use |
|---|---|---|
| VDD, VDDD | 1.2 V | supplies of the sources and bias, and of the drivers, mux and decoder |
| IREF | 4 uA drawn out of the pin | bench reference |
| TEST | held at 80 mV by the tester's meter | carries the selected branch while TEST_EN is high |
| DUMP | held at 80 mV | takes every branch that is not selected |
| OUT | on its row load | carries no current while TEST_EN or LOAD is high |
| CLK | 25 MHz | CODE, TEST_EN, LOAD and SDI are taken on the rising edge |
| RST_N | low once after power-up, then high | clears ORDER_OK and puts back the reset order |
| TEST_EN | high for the readings, low otherwise | test mode |
| CODE[4:0] | 0 to 22 | branch selected at TEST (CODE[7:5] are ignored in test mode) |
| LOAD | high for exactly 72 rising edges | shift enable of the rank register |
| SDI | stream bit, set up before each rising edge | serial rank data in |
| SDO | sampled while CLK is low, before each rising edge of a load | serial rank data out, for the read-back |
| ORDER_OK | high after a valid load | checked after every load |

The benches drive CODE, TEST_EN, LOAD and SDI 10 ns before the rising edge that takes them, at 25 MHz.

## Test-mode readings

With TEST_EN high every branch is steered to the dump side, and CODE[4:0] routes one branch to TEST through its mux channel instead of DUMP. The sequence is as follows:

1. Power up at 25 C with VDD and VDDD at 1.2 V, IREF at 4 uA, and TEST and DUMP held at 80 mV.
2. Pulse RST_N low, then hold it high.
3. Set TEST_EN high.
4. Set CODE to each value from 0 to 22 in turn and read the TEST current once it has settled.
5. Set TEST_EN low.

| CODE | branch at TEST | name in the file |
|---|---|---|
| 0 to 17 | unit 0 to 17 | u0 to u17 |
| 18 to 21 | binary bit 0 to 3 | b0 to b3 |
| 22 | none | none |

The reading with no branch selected is not zero. Each dumped branch's DMP node sits a few tens of mV above DUMP, and the off TEST-side gates leak into TEST (about 1 nA each at 125 C). Every branch reading carries the same leakage, so the none reading is subtracted from every branch. The file holds the raw readings, and tester/idac_tester.tcl does the subtraction, so the tester must not subtract it again.

## Reading accuracy

Every reading must be good to 5 nA rms, the none reading included. This is 0.12 % of a unit. A study made during the design on 200 synthetic parts at the budgeted sigmas gave a median INL after selection of 0.160 LSB with exact readings, 0.171 LSB at 5 nA rms, 0.206 LSB at 10 nA rms and 0.247 LSB at 20 nA rms, where one part in five ended with more INL than the reset order. No make target repeats that study. The selection on 1,000 synthetic parts with exact readings is recorded in doc/synthetic_selection.md (`make synthetic`). The linearity bench adds a fixed-seed error of 5 nA rms to every reading before it selects, so the INL and DNL rows of the specification carry the tester's error.

## Measurement file

The tester writes one file for each part, one reading a line. The file of a committed part, tests/cases/tester/part_outliers.meas, holds the 18 units, then the 4 bits and the none reading:

```
# TEST readings at 25 C and 1.2 V
u0 4.03017e-06
u1 4.01758e-06
u2 4.10189e-06
...
b3 2.03526e-06

# none selected
none 1.89e-09
```

| item | rule |
|---|---|
| line | a name and a value separated by white space, nothing else |
| name | u0 to u17, b0 to b3, or none, with no leading zeros |
| value | the TEST current in amperes as a decimal number with an optional exponent (4.03017e-06), with no unit, at most 1 mA |
| any reading | -25 nA or more (five times the tester's error), so that a dead branch or the none reading may read a little below zero |
| comment | from `#` to the end of the line |
| blank line | skipped |
| order of lines | free |
| count | every name exactly once, and not every reading 0 |
| line ends, separators | LF or CRLF, spaces or tabs, and a UTF-8 byte-order mark at the start of the file is skipped |

Any other file is rejected with an error that names the file and the line (see Rejected files and arguments).

## Selection

The selection is run by

```
tclsh tester/select.tcl MEASUREMENT_FILE [-n 15] [-bits 4] [-units 18] [-out PREFIX]
```

| option | default | meaning |
|---|---|---|
| -n | 15 | units used, 1 to 15 (rank 15 parks a unit) |
| -bits | 4 | binary bits, 0 to 4 |
| -units | 18 | units drawn, 1 to 18 (the rank register's 72 bits) |
| -out | none | writes PREFIX.ranks and PREFIX.stream for a passing part |

The windows and limits below are those of the product, so a smaller configuration (as in the 6-of-8 test cases) is binned against a 4 uA unit too.

It first checks the readings against their windows (see Bins). A unit outside its window is parked, and the selection tries every subset of 15 of the remaining units, all 816 subsets of 15 of the 18 when none is parked. Each subset is ordered by the alternating sorted-error rule (largest, smallest, second largest, second smallest and so on, ties to the lower unit), and the subset whose endpoint-fit INL over all 256 codes is lowest, with the measured bits, is kept. The three units left out get rank 15 and are never switched to OUT. The predicted INL and DNL of the reset order, which puts ranks 0 to 14 on units 0 to 14, are printed beside those of the chosen order.

For the committed part, `tclsh tester/select.tcl tests/cases/tester/part_outliers.meas -out build/part_outliers` printed

```
bin = pass: predicted INL 0.3463 LSB and DNL 0.3104 LSB, within 0.37 and 0.32 LSB; parked outside the unit window: u14 4.1200 uA
subset = 0 1 3 4 5 6 7 8 9 10 11 12 13 16 17
order = 0 9 7 10 1 3 16 17 5 11 12 8 6 4 13
ranks = 0 4 15 5 13 8 12 2 11 1 3 9 10 14 15 15 6 7
inl_lsb = 0.3463
dnl_lsb = 0.3104
inl_reset_lsb = 0.7181
dnl_reset_lsb = 0.4870
stream = 011101101111111111101010100100110001101100101100100011010101111101000000
```

and wrote the ranks line to build/part_outliers.ranks and the stream to build/part_outliers.stream. The two outliers of this part (u2 at 4.102 uA and u14 at 4.122 uA) and u15 are left out. u14 lies 3.16 % above the part's unit median and outside the unit window of 2.99 %, so it is parked before the search, which then tries 136 subsets and picks the same order as a search over all 816. The order starts with the largest unit in the subset (u0), then the smallest (u9). The selection halves this part's predicted INL, from 0.72 to 0.35 LSB.

| output | contents |
|---|---|
| bin | the bin and its reason, on one line (see Bins) |
| subset | the 15 units used, in unit order |
| order | the units used, from rank 0 to rank 14 |
| ranks | the rank of each unit from u0 to u17, 15 for a unit left out |
| inl_lsb, dnl_lsb | predicted INL and DNL of the chosen order, endpoint fit, in LSB |
| inl_reset_lsb, dnl_reset_lsb | the same for the reset order |
| stream | the 72 bits to load, first bit first |

The command exits with 0 for a passing part, with the exit code of its bin for a failing part, and with 1 after an error. A failing part prints its bin line alone, and an error prints one line starting with `select:` on stderr. Before it reads the file, the command deletes PREFIX.ranks and PREFIX.stream (and their `.partial` files) where they exist, and it writes both files only for a passing part, together, so a run that fails or bins its part leaves no file of that prefix, old or new.

## Loading the order

The stream holds the rank of every unit in 4 bits, unit 17 first and each rank MSB first. In the stream above, the first bits 0111 are unit 17's rank 7, 0110 is unit 16's rank 6, and 1111 and 1111 park units 15 and 14. The stream is loaded as follows:

1. Hold TEST_EN low.
2. Set LOAD high and present the first bit on SDI before the next rising edge.
3. Present each following bit before the next rising edge, for 72 rising edges in all.
4. Set LOAD low before the 73rd rising edge.
5. Check that ORDER_OK is high after the first rising edge that sees LOAD low.

While LOAD is high every branch is steered to DUMP, so OUT carries no current, and ORDER_OK keeps its old value. When LOAD falls, the decoder checks that ranks 0 to 14 each appear exactly once in the last 72 bits, and sets ORDER_OK if they do. A load that is not a whole number of 72-bit frames fails the check. An order that fails is replaced by the reset order, so the output stays monotonic. The ramp bench (benches/ramp.sp) loads the stream of part_outliers.meas in this way, and the whole DAC then converts its ramp with that order. `make demo` reads the branches of one simulated part at TEST (the whole DAC at tt with mismatch seed 1), runs this procedure on those readings, loads the stream into the same part and converts 12 codes, printing the units that each code switches on and OUT against what the readings predict.

Where several rows are chained through SDO and SDI, LOAD stays high for 72 edges a row and the stream of the row farthest along the chain is sent first. Each row checks the 72 bits that stay in it.

## Read-back

SDO gives the bit that has been in the register longest, so during a load it returns the order that the register held before, first bit first. The order is read back by loading the same stream again and sampling SDO while CLK is low before each of the 72 rising edges. The register then holds the same order, and ORDER_OK stays high. A read-back with SDI held low would load an invalid order and fall back to the reset order.

The 72 bits read back are compared with the stream by `::idac::compare_readback SENT READBACK` in tester/idac_tester.tcl. It returns an empty string when they are equal, and otherwise the first bit that differs, with its unit, its rank bit (3 is the MSB) and both values. For the stream of part_outliers.meas, a read-back with bit 10 flipped and one slipped by a bit gave these results in tclsh:

```
% source tester/idac_tester.tcl
% set sent [string trim [read [open build/part_outliers.stream]]]
% ::idac::compare_readback $sent [string replace $sent 10 10 0]
bit 10 unit 15 rank_bit 1 sent 1 read 0
% ::idac::compare_readback $sent 0[string range $sent 0 end-1]
bit 1 unit 17 rank_bit 2 sent 1 read 0
```

A slipped load can still hold a valid order in some parts, and only this comparison catches it.

When a load has failed the check, the register holds the reset order, and the read-back returns its stream:

```
111111111111111011011100101110101001100001110110010101000011001000010000
```

## Power-up and reset

RST_N low clears ORDER_OK and puts the reset order into the register at once, and the flops lose the order at power-down. The release passes through two flops on CLK, so the decoder takes its first input on the third rising edge after RST_N rises, and the load must start there or later. The stored stream must therefore be loaded, read back and checked after every power-up and every reset, in production test and in the system. Test mode does not change the loaded order or ORDER_OK.

## Bins

Every part that the command reads ends in exactly one bin. The checks run in the order of the table, and the first one that fails names the bin. Only a passing part gets its ranks and stream, printed and written. A failing part prints its bin line alone on stdout. The messages below come from the committed cases in tests/cases/tester/.

| bin | exit code | condition | message |
|---|---|---|---|
| pass | 0 | every check below is met | `bin = pass: predicted INL 0.3463 LSB and DNL 0.3104 LSB, within 0.37 and 0.32 LSB; parked outside the unit window: u14 4.1200 uA` |
| none | 2 | none reading above 51 nA | `bin = none: none reading 2000.0 nA is above its window of 51.0 nA` |
| level | 3 | unit median outside 3.860 to 4.140 uA | `bin = level: unit median 3.7967 uA is outside its window of 3.8600 uA to 4.1400 uA` |
| bits | 4 | a bit outside its window, taken against the unit median | `bin = bits: b1 carries -0.0005 uA, outside its window of 0.4631 uA to 0.5360 uA (against the unit median 3.9967 uA)` |
| units | 5 | fewer than 15 units inside the unit window | `bin = units: 14 units in their window of 3.8816 uA to 4.1212 uA, 15 needed; outside: u1 -0.0018 uA, u5 -0.0018 uA, u9 4.2982 uA, u13 3.6982 uA` |
| monotonic | 6 | the predicted current of the chosen order does not rise at some step of the 256 codes (a step of zero counts) | `bin = monotonic: predicted current changes by -22.5 nA from code 31 to code 32` |
| inl | 7 | predicted INL above 0.37 LSB | `bin = inl: predicted INL 0.6102 LSB at code 15 is above 0.37 LSB, the specification's 0.5 LSB less a guard band of 0.13 LSB` |
| dnl | 8 | predicted DNL above 0.32 LSB | `bin = dnl: predicted DNL 0.3601 LSB at code 136 is above 0.32 LSB, the specification's 0.5 LSB less a guard band of 0.18 LSB` |

Exit code 1 is no bin. It means that the file or an argument was rejected (see Rejected files and arguments), and the part is measured again.

The readings are the raw TEST currents, and every window below applies to a branch current, which is the reading less the none reading. A unit outside the unit window is parked (rank 15) and left out of the search. We park a dead unit (0 A) and a shorted one (40 uA) alike, because a parked unit never reaches OUT and the other readings show that the bias is intact. A parked unit's current still flows from VDD into DUMP at every code, so the 40 uA case adds 36 uA to both (43 uW at 1.2 V).

### Reading windows

Each window is 6 sigma wide, plus the systematic offset where the records give one. The sigmas are the larger of the tt and slow figures in the mismatch record (Mismatch sigmas), so that they bound the spread at 25 C at any process, and the 5 nA rms reading error is added in quadrature. The units and the split section take their gates from the same VBP and VBC, so the reference current and the mirror's process spread move every branch together. The units and the bits are therefore taken against the part's own unit median, and only the median is held against the nominal 4 uA. We use the median rather than the mean because one dead unit moves the mean by 1/18 (5.6 %), which would put every other unit outside its window.

| window | against | width | derivation |
|---|---|---|---|
| none | absolute | -25 nA to 51 nA | leakage of the 21 off TEST-side gates, about 1 nA each at 125 C and far less at 25 C, plus 6 x 5 nA; the lower edge is the file's own floor |
| unit level | 4 uA | 3.50 % (3.860 to 4.140 uA) | 6 x (0.427 % unit mean against IREF at slow, with 0.143 % for the median against the mean) + 0.8 % systematic mirror offset, the budget at every corner |
| each unit | unit median | 2.99 % | 6 x (0.483 % unit sigma at slow, with 0.125 % reading error) |
| b0 | median / 16 | 13.2 % | 6 x (0.291 % binary total, 0.798 % split branch, 2.0 % reading error, 0.143 % median) + 0.141 % binary offset |
| b1 | median / 8 | 7.30 % | as b0 with 2 branches and 1.0 % reading error |
| b2 | median / 4 | 4.44 % | as b0 with 4 branches and 0.5 % reading error |
| b3 | median / 2 | 3.12 % | as b0 with 8 branches and 0.25 % reading error |

The figures in parentheses are combined in quadrature. A bit of b branches has a branch sigma of 0.798 % divided by the square root of b. The median's own sigma is about 1.25 times the unit sigma over the square root of 18. At 6 sigma a good unit falls outside its window about twice in a billion units, so the window parks defects and gross outliers and leaves mismatch to the selection.

### INL and DNL limits

The selection predicts the INL and DNL of its order from readings that carry the 5 nA rms error, and the true figures of that order differ from the prediction. The guard band is 3 sigma of that difference, rounded to 0.01 LSB, and the limit is the specification's 0.5 LSB less the band. `make guard-band` (tester/guard_band.tcl) draws 2,000 synthetic parts, reads each with a fixed-seed error of 5 nA rms on every reading, the none reading included, selects from the readings, and compares the peak INL and DNL that the selection predicts with those of the same order on the true currents. It gave, in LSB:

| sigmas | figure | mean | sigma | 3 sigma | highest | limit | parts above the limit | passed parts above 0.5 LSB |
|---|---|---|---|---|---|---|---|---|
| budget (0.6 %, 0.4 %, 2 %) | INL | -0.0076 | 0.0434 | 0.130 | +0.145 | 0.37 | 18 | 0 |
| budget | DNL | -0.0211 | 0.0612 | 0.184 | +0.199 | 0.32 | 192 | 0 |
| record at tt (0.422 %, 0.252 %, 0.677 %) | INL | -0.0167 | 0.0409 | 0.123 | +0.102 | 0.37 | 0 | 0 |
| record at tt | DNL | -0.0308 | 0.0539 | 0.162 | +0.116 | 0.32 | 19 | 0 |

The bands come from the budgeted sigmas, the larger case: 0.13 LSB for INL and 0.18 LSB for DNL. Both lie above the one-sided 3-sigma point of the difference (mean plus 3 sigma: 0.123 and 0.163 LSB), because the prediction is pessimistic on average. The reading error adds apparent mismatch, which the true currents do not have. The parts above the limit are counted from the unrestricted selection on the readings, without the reading windows. At the recorded sigmas about one part in a hundred is binned on DNL.

The limits cover the reading error only. The order is chosen at 25 C and held at every corner, where the units' errors grow (about 1.25 times at -40 C, as the architecture's Budgets section gives). The INL and DNL rows of the sign-off show the effect on the transistors.

## Rejected files and arguments

A rejected file or argument gives no bin. The command exits with 1, prints one line starting with `select:` on stderr, and leaves no output file of the prefix. The committed cases give these errors (`tclsh tester/select.tcl FILE`, with `-units 8 -bits 2 -n 6` for the garbled cases):

| fault | error |
|---|---|
| empty file | `select: tests/cases/tester/reject_empty.meas: holds no readings` |
| reading missing | `select: tests/cases/tester/garbled_short.meas:6: expected NAME VALUE, got "u5"` |
| unit after the value | `select: tests/cases/tester/garbled_extra.meas:3: expected NAME VALUE, got "u2 1.0004e-06 A"` |
| value not a number | `select: tests/cases/tester/garbled_value.meas:4: reading of u3 is not a number: "9.8345e-O7"` |
| NaN, inf | `select: tests/cases/tester/reject_nan.meas:6: reading of u4 is not a number: "NaN"` |
| comma decimals | `select: tests/cases/tester/reject_comma.meas:2: reading of u0 is not a number: "3,96908e-06"` |
| 1e308, 1e999 | `select: tests/cases/tester/reject_1e308.meas:6: reading of u4 is 1e308 A, above 1 mA, which no TEST reading reaches (readings are in amperes)` |
| readings in uA, one or all | `select: tests/cases/tester/reject_microamperes.meas:2: reading of u0 is 3.96908 A, above 1 mA, which no TEST reading reaches (readings are in amperes)` |
| negative reading | `select: tests/cases/tester/garbled_negative.meas:10: reading of b1 is negative, below -25 nA: -4.9908e-07` |
| unknown name | `select: tests/cases/tester/garbled_unknown.meas:5: unknown branch "unit4"` |
| extra unit | `select: tests/cases/tester/reject_extra_unit.meas:20: u18 is out of range (u0 to u17)` |
| name read twice | `select: tests/cases/tester/garbled_duplicate.meas:10: second reading of u2 (first on line 3)` |
| branch missing | `select: tests/cases/tester/garbled_missing_unit.meas:10: end of file without a reading of u6` |
| none missing | `select: tests/cases/tester/garbled_missing_none.meas:10: end of file without a reading of none` |
| every reading 0 | `select: tests/cases/tester/reject_all_zero.meas:26: every reading is 0 A, so the meter read no current` |
| a folder given as the file | `select: tests/cases/tester: is a directory, not a measurement file` |
| file missing | `select: tests/cases/tester/absent.meas: cannot open: no such file or directory` |
| -n 16 | `select: -n 16 is too large: the rank register's 4-bit ranks hold 0 to 14 for the units used and 15 for a parked unit (-n 15 at most)` |
| -units 19 | `select: -units 19 is too large: the rank register holds 18 units in 72 bits (-units 18 at most)` |
| -bits 5 | `select: -bits 5 is too large: the DAC has 4 binary bits (-bits 4 at most)` |
| -out naming a folder | `select: -out build is a directory; PREFIX names files PREFIX.ranks and PREFIX.stream` |

A prefix ending in `/`, a prefix whose folder does not exist, a folder at PREFIX.ranks or PREFIX.stream and a prefix that would overwrite the measurement file are rejected in the same way, before any file is deleted. A none reading below -25 nA gives `reading of none is below -25 nA, five times the tester's error`.

The 1 mA ceiling lies above anything the TEST pin can carry. The TEST-side NMOS of 1/0.13 um passes 0.66 mA with 1.32 V on its gate and drain at ff and -40 C (one ngspice operating point of the device alone, not a committed bench), and a file written in uA, nA or mA exceeds 1 mA by far.

Some forms are a matter of choice. We accept CRLF line ends, tabs and a UTF-8 byte-order mark at the start of the file, because a tester host on another system writes them and none of them can change a reading. We reject comma decimals, because a comma may be a decimal mark or a field separator, and neither reading can be told from the file. A file whose readings are all exactly 0 is rejected and not binned, because a meter that reads every branch to all its digits as 0 has measured nothing, and the part is measured again. A part whose branches all read the same as none is binned on its level.

## Failures

| case | action |
|---|---|
| select.tcl rejects the file (exit code 1) | No stream is loaded. The part is measured again from the first reading, and it fails if the new file is rejected too. |
| select.tcl bins the part (exit codes 2 to 8) | No stream is loaded, and the part fails in that bin. |
| read-back differs from the stream | The stream is loaded and read back once more, and the part fails if it differs again. |
| ORDER_OK low after the load | The stream is loaded and read back once more, and the part fails if ORDER_OK is still low. |

A rejected or binned part's stream, or one from an earlier part, must never be loaded in its place. The command deletes the earlier files of its prefix, so a stale stream cannot be picked up by mistake. A part whose ORDER_OK stays low still converts monotonically with the reset order, but without the INL that the selection gives.

## Tester time

A part takes 0.04 to 0.05 s of tester time, most of it in the 23 readings. The settling and aperture figures are estimates for a tester of the usual kind (a source-measure channel holding TEST at 80 mV on its 10 uA range, and a second channel sourcing IREF), not measurements.

| step | time | basis |
|---|---|---|
| settling, 23 readings | 23 x 0.15 ms = 3.5 ms | estimate: the hold's range resistance of 100 kOhm with 200 pF of cable and fixture gives a time constant of 20 us, and a 4 uA step settles to 5 nA in 6.7 time constants |
| aperture, 23 readings | 23 x 1 ms = 23 ms | estimate: a reference source and meter with 50 nA rms of white noise in 100 kHz (160 pA per root hertz at TEST) average to 3.5 nA rms in 1 ms, half of the 5 nA budget's variance, which leaves the other half to the meter's accuracy |
| load and read-back | 144 CLK cycles, 5.8 us at 25 MHz | 72 rising edges to load and 72 to read back, plus the ORDER_OK checks; 0.14 ms at a 1 MHz serial clock |
| selection and bins | 12 to 19 ms | measured, see below |
| total | 0.04 to 0.05 s | without the handler's index time and the power-up |

The IP itself settles far faster than the tester. The selected branch's DMP node moves to TEST through the 1/0.13 um NMOS in well under a microsecond, and OUT carries no current in test mode. The estimate covers white noise only. Flicker noise and mains pickup are not averaged by a 1 ms aperture, and a fixture that picks up mains hum needs an aperture of one power-line cycle (20 ms at 50 Hz), which raises the readings to about 0.5 s a part.

The selection and binning time was measured with `time {::idac::bin $measurement} 20` in tclsh on tests/cases/tester/part_typical.meas, whose 18 units are all inside the window, so that the search runs over all 816 subsets. Ten such runs gave 11.7 to 19.3 ms a part on an Intel Xeon at 2.60 GHz (Tcl 8.6.16) while other jobs shared the machine's 8 cores. The whole command, with tclsh's start-up and the file, took 0.02 s of wall time (`/usr/bin/time tclsh tester/select.tcl tests/cases/tester/part_typical.meas`).
