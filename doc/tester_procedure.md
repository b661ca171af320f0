# Tester procedure

Every part gets its own switching order at production test. The tester measures the current of each of the 22 branches (18 units and 4 binary bits) at the TEST pin, and tester/select.tcl picks the 15 units and the order that give the lowest INL for that part. The order is written as a 72-bit stream, which is shifted into the decoder's rank register and read back through SDO. The readings are taken once, at 25 C with VDD and VDDD at 1.2 V, and the order chosen there is held at every corner. The rank register is made of flops, so the stream is stored with the part's record and loaded again after every power-up and every reset.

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
| value | the TEST current in amperes as a decimal number with an optional exponent (4.03017e-06), with no unit |
| branch reading | 0 or more |
| none reading | -25 nA or more (five times the tester's error), so that a reading near zero may read low |
| comment | from `#` to the end of the line |
| blank line | skipped |
| order of lines | free |
| count | every name exactly once |

Any other file is rejected, and the error names the file and the line. The options `-units` and `-bits` change the ranges of the names. The committed garbled cases are written for 8 units and 2 bits, and give these errors (`tclsh tester/select.tcl FILE -units 8 -bits 2 -n 6`):

| fault | error |
|---|---|
| reading missing | `select: tests/cases/tester/garbled_short.meas:6: expected NAME VALUE, got "u5"` |
| unit after the value | `select: tests/cases/tester/garbled_extra.meas:3: expected NAME VALUE, got "u2 1.0004e-06 A"` |
| value not a number | `select: tests/cases/tester/garbled_value.meas:4: reading of u3 is not a number: "9.8345e-O7"` |
| negative branch reading | `select: tests/cases/tester/garbled_negative.meas:10: reading of b1 is negative: -4.9908e-07` |
| unknown name | `select: tests/cases/tester/garbled_unknown.meas:5: unknown branch "unit4"` |
| name read twice | `select: tests/cases/tester/garbled_duplicate.meas:10: second reading of u2 (first on line 3)` |
| branch missing | `select: tests/cases/tester/garbled_missing_unit.meas:10: end of file without a reading of u6` |
| none missing | `select: tests/cases/tester/garbled_missing_none.meas:10: end of file without a reading of none` |

A name beyond the range gives `u18 is out of range (u0 to u17)`, a none reading below -25 nA gives `reading of none is below -25 nA, five times the tester's error`, and a file that cannot be opened gives `cannot open: no such file or directory`. Inf and NaN are not numbers here.

## Selection

The selection is run by

```
tclsh tester/select.tcl MEASUREMENT_FILE [-n 15] [-bits 4] [-units 18] [-out PREFIX]
```

| option | default | meaning |
|---|---|---|
| -n | 15 | units used |
| -bits | 4 | binary bits |
| -units | 18 | units drawn |
| -out | none | writes PREFIX.ranks and PREFIX.stream |

It tries all 816 subsets of 15 of the 18 units. Each subset is ordered by the alternating sorted-error rule (largest, smallest, second largest, second smallest and so on, ties to the lower unit), and the subset whose endpoint-fit INL over all 256 codes is lowest, with the measured bits, is kept. The three units left out get rank 15 and are never switched to OUT. The predicted INL and DNL of the reset order, which puts ranks 0 to 14 on units 0 to 14, are printed beside those of the chosen order.

For the committed part, `tclsh tester/select.tcl tests/cases/tester/part_outliers.meas -out build/part_outliers` printed

```
subset = 0 1 3 4 5 6 7 8 9 10 11 12 13 16 17
order = 0 9 7 10 1 3 16 17 5 11 12 8 6 4 13
ranks = 0 4 15 5 13 8 12 2 11 1 3 9 10 14 15 15 6 7
inl_lsb = 0.3463
dnl_lsb = 0.3104
inl_reset_lsb = 0.7181
dnl_reset_lsb = 0.4870
stream = 011101101111111111101010100100110001101100101100100011010101111101000000
```

and wrote the ranks line to build/part_outliers.ranks and the stream to build/part_outliers.stream. The two outliers of this part (u2 at 4.102 uA and u14 at 4.122 uA) and u15 are left out. The order starts with the largest unit in the subset (u0), then the smallest (u9). The selection halves this part's predicted INL, from 0.72 to 0.35 LSB.

| output | contents |
|---|---|
| subset | the 15 units used, in unit order |
| order | the units used, from rank 0 to rank 14 |
| ranks | the rank of each unit from u0 to u17, 15 for a unit left out |
| inl_lsb, dnl_lsb | predicted INL and DNL of the chosen order, endpoint fit, in LSB |
| inl_reset_lsb, dnl_reset_lsb | the same for the reset order |
| stream | the 72 bits to load, first bit first |

The command exits with 0 after a selection. After any error it exits with 1, prints one line starting with `select:` on stderr and writes no output file. Both output files are written together, so a run that fails partway leaves neither.

## Loading the order

The stream holds the rank of every unit in 4 bits, unit 17 first and each rank MSB first. In the stream above, the first bits 0111 are unit 17's rank 7, 0110 is unit 16's rank 6, and 1111 and 1111 park units 15 and 14. The stream is loaded as follows:

1. Hold TEST_EN low.
2. Set LOAD high and present the first bit on SDI before the next rising edge.
3. Present each following bit before the next rising edge, for 72 rising edges in all.
4. Set LOAD low before the 73rd rising edge.
5. Check that ORDER_OK is high after the first rising edge that sees LOAD low.

While LOAD is high every branch is steered to DUMP, so OUT carries no current, and ORDER_OK keeps its old value. When LOAD falls, the decoder checks that ranks 0 to 14 each appear exactly once in the last 72 bits, and sets ORDER_OK if they do. A load that is not a whole number of 72-bit frames fails the check. An order that fails is replaced by the reset order, so the output stays monotonic. The ramp bench (benches/ramp.sp) loads the stream of part_outliers.meas in this way, and the whole DAC then converts its ramp with that order. `make demo` does the same for one synthetic part with a short code sequence, and prints the units that each code switches on.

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

Reset clears ORDER_OK and puts the reset order into the register, and the flops lose the order at power-down. The stored stream must therefore be loaded, read back and checked after every power-up and every reset, in production test and in the system. Test mode does not change the loaded order or ORDER_OK.

## Failures

| case | action |
|---|---|
| select.tcl rejects the file | No stream is loaded. The part is measured again from the first reading, and it fails if the new file is rejected too. |
| read-back differs from the stream | The stream is loaded and read back once more, and the part fails if it differs again. |
| ORDER_OK low after the load | The stream is loaded and read back once more, and the part fails if ORDER_OK is still low. |

A rejected file's stream from an earlier part must never be loaded in its place. A part whose ORDER_OK stays low still converts monotonically with the reset order, but without the INL that the selection gives.
