# Design notes

Each entry is a failure met while building the DAC: what failed, why, and what we changed. Figures name the run that gave them.

## Full scale follows VDD through the reference

The bias takes the cascode gates from the IREF pin, where the reference cascode is diode-connected, so the pin sits about 0.82 V below VDD (0.27 V at slow) and follows it one for one. Every bench now feeds IREF from the same transistor reference, an NMOS mirror fed a clean 4 uA (benches/fixture.sp), and the supply bench moves VDD and VDDD together from 1.08 to 1.32 V with the reference on its own supply. With a mirror of 10/5 um full scale moved 7.25 % at tt, 8.95 % at slow and 5.39 % at fast, all of it the reference's own current (`signoff sim signoff/idac.toml supply --corner C`), against 0.1 % for the project row. A mirror of 4/10 um, which the benches now use, brings the reference within 4 % of 4 uA at every corner and the shift to 3.64 %, 4.58 % and 2.68 % (the same bench on commit 7923604). A cascoded sink does not fit in 0.27 V, so the fix has to come from the bias.

We tried three input stages of the bias's own, in a hand-written deck of the bias with one unit at a fixed drain of 0.6 V, fed by a cascoded PMOS mirror from its own supply at tt, slow and fast. In each the reference sources 4 uA into an NMOS diode at the pin, which then sits at 0.2 to 0.6 V whatever VDD does, and an NMOS mirror pulls the reference current out of the PMOS stack.

1. The NMOS mirror (4/4 um) with a cascode gated from the pin, pulling from VBP, with the reference cascode's drain moved to VBP. Full scale moved 0.61 %, 0.50 % and 0.94 % at tt, slow and fast, and at fast the reference cascode sat 56 mV inside triode, because VBP is only 0.105 V below the cascode's source there.
2. The sink moved to a node 0.13 V below VBP through an rppd carried by the diode pair's current, and VBC made by a replica of the diode pair, an rppd and its own NMOS sink. The reference cascode then kept 139 mV at fast, but full scale still moved 0.30 %, 0.47 % and 0.22 %, and the output NMOS kept only 3 mV of margin.
3. The same with the VBC sink cascoded and the mirror in weak inversion (40/10 um) for headroom. VBC then tracked VBP within 0.7 mV across the supply range, but full scale moved 0.50 %, 0.63 % and 0.43 %, the sink alone 0.41 %, 0.50 % and 0.37 %, and at fast the unit current ran 17 % above IREF, because the input leg's cascode fell 0.15 V into triode and the mirror's two devices sat at different drain voltages.

The limit is the kit's NMOS. A 40/10 um device at 4 uA and 0.25 V has an Early voltage of 2.6 V, and a cascode of two such devices gives 20 to 33 MOhm (hand decks at tt), where 0.24 V in 0.1 % of 4 uA needs 600 MOhm. A second cascode would give enough, but at slow VBP is 0.49 V above VSS, and the stack then needs about 0.43 V while the reference cascode needs the sink 0.1 V below VBP at fast. The bias was left unchanged at that point, with the supply row open, and the next attempt was a regulated cascode.

The fourth attempt keeps the current's direction and passes it straight through. The stack's diode node becomes the inner node VBC, and an NMOS common-gate device MCG (40/2 um, weak inversion) takes the reference's current from the pin into VBC, so the stack carries the pin's current exactly and no mirror error enters. With MCG's gate at a fixed VSS-referenced level the pin still moved 4 to 6 mV over the supply range, because MCG's own drain moves with VBC and its gm times ro is only 40 to 50, and the NMOS reference at 0.15 to 0.2 V has 0.5 to 1.5 MOhm, so full scale still moved 0.17 to 0.38 % (hand deck of the bias with one unit at a fixed drain of 0.6 V and the same reference, tt, slow and fast). A PMOS-input amplifier (MPA, MPB, MN1, MN2, 1 uA tail MT) now drives MCG's gate so that the pin sits at a set point VSET, the difference of two NMOS gate voltages at a current-density ratio of about 14 (MD1, MD2, MN3, fed by a cascoded 2 uA copy of the reference half). VSET rises with temperature, 0.127, 0.158 and 0.211 V at slow, tt and fast, which keeps MCG 66 mV into saturation at slow and the reference above its knee at fast. The pin now moves 0.17 to 0.30 mV over the supply range, and full scale 0.038, 0.047 and 0.051 % at tt, slow and fast against 0.1 % (`signoff sim signoff/idac.toml supply --corner tt,slow,fast`). The smallest saturation margin is 93, 66 and 72 mV with MCG and the amplifier in the row (`signoff sim signoff/idac.toml bias --corner tt,slow,fast`). The loop bench of that stage read 86, 86 and 85 degrees of phase margin with 1 pF on the pin and 72, 74 and 70 degrees with 5 pF, but it held VSET with 1 F, and the stage oscillated with tens of pF on IREF (next entries). The bench's reference is now a 30/20 um NMOS mirror in weak inversion, which stays within 6 % of 4 uA at the lower pin voltages, where the 4/10 um mirror would sit in triode.

## Set point from a resistor collapsed

We first took VSET from the 2 uA copy through an rppd of about 45 kOhm, which is nearly flat over temperature and would have suited MCG's margin. VSET is then proportional to the reference current, and a pin that falls lowers the reference's current through its output conductance, which lowers VSET again. In the same hand deck the pin settled at 0.063 V with the reference at 2.75 uA at tt and 2.36 uA at fast. A set point from a difference of gate voltages hardly depends on the current, so the pin keeps its level whatever the reference's output resistance.

## Start-up pull-down stronger than its sense

The start-up circuit lifts VG while the stack is off (MSU) and is turned off by MSP, a copy of the reference half that pulls X to VDD once the stack conducts, against a weak NMOS pull-down MSN with its gate on VDD. With MSN at 0.15/20 um and a 0.5/4 um MSP, MSN won, X stayed near 0.1 V and MSU pushed 16 uA into VG at tt, which moved the pin with VDD (hand deck). MSP is now a full source half and MSN 0.15/40 um, so X sits at VDD and MSU passes 10 pA at tt and 1.4 nA at fast.

## Loop gain with the wrong sign at low frequency

The first loop bench opened the amplifier's loop at its sense gate and read a phase of -176 degrees at 1 kHz. With the sense gate held, a moving pin changes the reference's current, the stack's current and so VSET, and the open amplifier multiplies this into a positive loop of its own with a gain a little above 1. That bench then held VSET in AC with 1 F, which removed the path instead of measuring it, and it hid the oscillation of the next entry. The loop bench now opens the wire from the amplifier's output VG to the common-gate device's gate CG, which every loop of the stage passes, and combines a voltage and a current injection there (Middlebrook's double injection), so no node is held.

## Input loop oscillated with a cable on IREF

With 47 pF or more on IREF the input stage oscillated: after a 1 % step of the reference's master current, code 255 swung by 356, 393 and 2,109 LSB peak to peak at tt, slow and fast with 100 pF (iref_step bench on commit 78a66ee). The double-injection loop gain of the bias with the array gave 88 degrees of margin with no capacitance, 52 degrees with 20 pF and a negative margin from 50 pF at tt (a hand deck). The pin sees 1/gm of the common-gate device, about 8 kOhm at 4 uA, so its capacitance puts a pole at about 20 kHz per nF, well inside the amplifier's 1.2 MHz crossover. The pin's capacitor current also flows through MCG into the stack and moves VSET by about 15 kOhm times that current, which acts as a right-half-plane zero at 1/(15 kOhm x C).

We tried, with hand decks of the bias and the array at tt, slow and fast:

1. A resistor between the pin and MCG's source, with the amplifier sensing MCG's source. The reference's current drops I x R across it below the sensed node, and MCG has only 66 mV of margin at slow, so the resistor can be 4 kOhm at most, too small against 1/gm.
2. A diode-connected NMOS input with the current sourced into the pin and a regulated mirror into VBC. The mirror and its cascode must fit under VBC's 0.28 V at slow, while the input cascode needs the diode's Vgs 0.18 V above the mirror's drain at fast, where that Vgs is about 0.2 V. It also puts a mirror's mismatch into full scale.
3. A set point from a weak-inversion Vgs difference, which hardly depends on the current. At ff and 125 C the dense diode's Vgs falls to 80 mV and the set point collapses.
4. A slower amplifier on an NMOS gate capacitor. Its gate leakage at 125 C loads VG and cut the loop gain at fast to 17 dB.
5. A slower amplifier with a tail of 20 to 40 nA on a MIM capacitor. ngspice's gmin stepping failed at slow, and the PMOS start-up device's leakage moved the pin with VDD by 1.2 mV at fast.

The stage now keeps its loop with a crossover near 9 kHz, below the pin's pole with 200 pF at every corner. The amplifier runs on a 0.12 uA tail (MT 0.5/8 um) with a long pair (MPA and MPB 0.6/24 um) and mirror (MN1 and MN2 0.5/16 um), the lowest current at which the operating point still converged at every corner, and drives a 70 x 70 um MIM capacitor, about 7.4 pF. The loop bench on the whole core gives 73.1, 75.4 and 69.0 degrees with 200 pF at tt, slow and fast, and the iref_step bench 0.120, 0.097 and 0.134 LSB peak to peak (CI run of commit 8f9528a); at the eleven crossings the worst are 68.8 degrees at ff, 125 C, 1.08 V and 0.146 LSB at ss with low passives (doc/crossings.md). With 500 pF the margin falls to 35 to 50 degrees and with 1 nF the loop is unstable again.

A slow loop needs a start-up that lifts VG quickly and then leaks nothing into it. The start-up follower MSU (NMOS, 0.15/8 um) lifts VG while X is high and is turned off by MSA, a copy of the amplifier's mirror, once the pair nears balance; with its gate below its source it leaks nothing into VG. The PMOS start-up device it replaces leaked 1.4 nA into VG at fast, which the slow amplifier could no longer hide. At power-up VBC starts near VDD and comes down only as fast as the pin's 4 uA discharges the cascode gates, and until then VSET's copy and the amplifier's tail are off and VSET floats high, so the start-up runs on and leaves the pin 108, 39 and 13 mV high at tt, slow and fast 5 us after the supplies (`signoff sim signoff/idac.toml startup --corner tt,slow,fast`); the loop then removes it with a time constant of about 17 us (doc/powerup.md). A start-up device MSV that joined VBC to the pin while X was high let the stack start before VG and cut that to 65 mV, but the extra path made the slice bench's operating point fail at slow: with MSV at 0.15/4 um when the master latch's fault was planted, at 0.15/8 um without it (CI runs of commits 4bf1dc4 and 3d79f97). MSV is gone. A MSV to VSS, which pulled more current out of VBC, had also leaked into the stack at fast and moved full scale by 0.12 % over the supply range.

## Common-gate device in triode at ss, 125 C, 1.08 V

At the crossing of slow process, 125 C and 1.08 V, VBC is 0.303 V and VSET 0.212 V, so MCG has 0.09 V across it where the model's saturation voltage is 0.15 V: a margin of -58 mV (`signoff sim benches/crossings.toml bias --corner ss_hot_low`). The slow amplifier's tail MT keeps only 4 mV there, below the 50 mV that the row asks, and every other device at least 62 mV. The amplifier still holds the pin, and full scale moves 0.064 % over the supply range at that crossing (`signoff sim benches/crossings.toml supply --corner ss_hot_low`). At that point VBC leaves no window: MCG needs about 0.2 V and the reference about 0.14 V to stay out of its weak-inversion knee at 125 C. A set point that falls with temperature at the slow process would move the miss to the reference, and it stays a listed crossing miss.

## Codes loaded through the falling-edge register

Each driver kept one latch, transparent while CLK is low, that closed on the rising edge which also launches the decoder's lines, so a line held only for the decoder's clock-to-line delay (slice hold of 0.52 ns at tt against the 10 ns row). The register that the architecture asks for puts a master latch, transparent while CLK is high, ahead of that latch, and the IP's own two-stage clock buffer in idac_core drives the 22 slices. On the slice bench it holds a line that moves up to 20.58, 20.65 and 20.55 ns before 0.5 ns after the rising edge at tt, slow and fast, with 1.86 ns or more of setup margin left (`signoff sim signoff/idac.toml slice --corner tt,slow,fast`).

The first build of the register was taken out again because the DC benches could not load codes through it. A register that captures on an edge is transparent at no static CLK level, so the DC sweeps stepped CLK inside the sweep, and the present latch then flipped against its own feedback in one step. Newton failed there, and the gmin stepping that ngspice fell back to upset the latches that were meant to hold: with mismatch, 8 of 9 linearity runs (3 seeds at tt, slow and fast) stopped on a switch in the wrong state.

The DC benches now load their codes with transients in the same ngspice session, so the selection and the sweeps still share one mismatch draw. Every code is one clock cycle at the bench's pins. The lines move with the rising edge of CLK at the bench's source, CLK reaches the IP through the kit's sg13g2_buf_4, the register takes the code on the falling edge 1.8 ns later, and the currents at OUT and TEST are read through their loads at the end of a 1 us hold, where every switch gate is checked against the code. The test selects, which no register holds, move without a clock edge and are read after 50 ns. The bias bench loads code 255 the same way. All the codes of one temperature and supply go in one transient, Gray order and the superposition of thermometer and binary sweeps stay as they were.

The hold is long because of the cascode gates. Their node carries the gates of the 18 unit cascodes and of the split section's 64, and the reference cascode's diode takes a few hundred ns to remove the kick that each clock edge couples into them. The figures in this paragraph and the next were measured before the bias's input stage was merged, when that node was the IREF pin; it is now VBC behind the input stage, and the comparison with DC sweeps was not repeated on it. With a 40 ns hold the thermometer codes read up to 1.07 nA (0.004 LSB) below the DC sweep, and after a 2 us hold a single unit step still drifted by 5 pA. Against the single latch's DC sweeps on main at tt with nominal devices, the 1 us hold reads every thermometer code within 57 pA (0.0002 LSB), every binary code within 6.5 pA and every TEST reading within 5.3 pA. The first code of a run follows an operating point that may hold any switch state, and read after 1 us it was 441 pA off, so it gets 5 us.

Most of the cost is in the clock edges, not in the hold. A code takes 34 to 38 time points, about 16 of them while the time step doubles back from the falling edge to the hold's 1 us limit and most of the others on the edges, so a 1 us hold costs only about 4 points more than a 40 ns one. The loading runs with chgtol raised to 1e-12, which halves the Newton iterations against 1e-13 and quarters them against ngspice's default of 1e-14. Large steps over an edge can then resolve a latch the wrong way (clock edges of 1 ns did so at one code at tt) or stall a capture with the timestep too small at the IREF node. With edges of 0.5 ns that happened at the first capture of the model bench's sweeps with OUT raised (seed 2 at tt), where every switch may flip at once, and in the test-match steps at fast in both seeds tried, whose retry at 1e-13 took 22,868 Newton iterations in all. Edges of 0.3 ns pass those cases at 1e-12 (6,283 and 6,422 iterations for the test-match steps at fast) for 8 % more iterations at tt. A run that fails or ends with a switch in the wrong state is still run again at 1e-13 and then at the default, and the log names each retry.

A linearity run now does about as many Newton iterations as the DC sweeps did: 9,813 to 9,863 at tt, 11,563 to 11,781 at slow and 9,455 to 9,885 at fast over three seeds, against 8,292 to 9,382, 13,022 to 14,360 and 5,897 to 6,988 on main. Each iteration costs about 1.4 times as much, because the register adds 12 devices to each driver. `signoff sim signoff/idac.toml linearity --corner tt,slow,fast --samples 3 -j 2` took 548 s of CPU against 354 s on main (1.55 times), and the test-match bench at the three corners with two seeds 304 s against about 223 s (1.36 times), where its iterations fell from 66,000 to 51,000. At tt alone with two seeds and `-j 1`, linearity took 87.3 s against 67.6 s and testmatch 74.7 s against 62.5 s.

Moving the OUT switches' n-wells from VDDD to VDD was tried on the register's slice in a copy of the settling deck at tt: a 50 mV VDDD step at a rising edge moved OUT by 1.006 mV (1.61 LSB) with the wells on VDDD and 0.983 mV (1.57 LSB) with them on VDD, so the wells carry little of the coupling and they stay on VDDD.

## No VBC window at the fast corner

The first unit stack (source device 4/2.5 um, cascode 4/0.5 um) left no value of VBC that kept the source device, the unit cascode and the reference cascode all 50 mV into saturation at ff, 1.32 V, 125 C. The reference cascode's drain sits at the IREF pin, so its room is the source device's Vsg less both saturation voltages, and the PSP saturation voltage of a W/L = 8 cascode at 4 uA and 125 C is about 0.2 V. We widened the cascode to 10/0.4 um (two fingers) and moved the source device to 5/2 um, which keeps 10 um2 of gate for the unit sigma. At fast the reference cascode still reads about 30 mV below the model's saturation voltage, but the unit current then differs from IREF by only -0.5 % (hand sweep of VBC on the unit stack at each corner), which the full-scale row covers.

VBC comes from a 1/2 um PMOS diode carrying 4 uA from the IREF mirror. The bias bench (make margins, doc/bias_margins.md) gives 0.29 V at slow, 0.42 V at tt and 0.57 V at fast. At fast the reference cascode is 0.10 V short of the model's saturation voltage while the unit source devices keep 0.17 V, so VBC should rise about 0.1 V more toward fast. A diode alone does not give that slope, because its Vsg would have to fall faster with temperature than a strongly inverted device does. The next entry shows why no VBC could do it, and the fix.

## Reference cascode out of saturation at fast

The record of the first bias showed the reference cascode 0.10 V inside triode at ff, 1.32 V, 125 C, and the plan was to give VBC a steeper slope. A slope cannot help. The reference stack runs from VDD to the IREF pin, which is VBP, so the source device and the cascode share the source device's Vsg, and at fast that is 0.447 V against saturation voltages of 0.233 V and 0.164 V. A sweep of a forced VBC on the reference stack alone found 13 mV as the best smallest margin at fast, and a cascode four times wider gained only 8 mV, because it already sits at the weak-inversion floor of its saturation voltage.

We now take VBP above the pin. Half of IREF flows through a diode pair (MB1, MB2) and a 110 kOhm rppd from VBP down to the pin, and the other half through the cascoded reference (MR, MRC), whose cascode is diode-connected at the pin. The pin is then the cascode bias itself, about 0.2 V below VBP, and the separate VBC branch (MF, MN1, MN2, MD) is gone, along with its NMOS diode that had 39 mV of margin at fast. MR is one source half exactly as a unit draws it (3/2.4 um). A 6/4.8 um device of the same W/L ran 3.4 % high against the drawn halves (startup bench at tt), and a series pair of halves loses about 25 mV of margin to its upper device. The diode pair's width is trimmed to centre the full-scale error between the corners: the startup bench gives -0.5 %, -0.3 % and 0.0 % at slow, tt and fast on the extracted array, where 255/256 of sixteen units alone is -0.39 %. The bias bench at code 255 now gives a smallest margin of 94, 100 and 66 mV at tt, slow and fast on the extracted array (`signoff sim signoff/idac.toml bias --corner C`), and 61 mV at ss, 125 C, 1.08 V, the worst of the crossings.

## Unit cascode and bit switches near triode

With the new bias the unit cascode had 40 mV left at slow with VDDD at 1.32 V and 16 mV at ss, 125 C, 1.08 V, because the switch's source, the cascode's drain, sits at the switch's Vsg. A unit switch of 4 um in place of 2 um lowers it by about 35 mV. The same width on the bit switches, which carry 2 uA down to 0.25 uA, left the bit 0 switch 43 mV into saturation at fast and 23 mV at fast with VDDD at 1.08 V, because a switch at low current holds its source close to OUT. The switch width is now a parameter of idac_driver: 4 um for the units and 4, 2, 1 and 0.5 um for bits 3 to 0. xschem leaves a symbol's parameters off the .subckt line of a top-level netlist, so the make rule copies the symbol template's defaults onto it.

## Binary section sigma at its budget

The mismatch record gave the binary total 0.41 % against the unit mean at slow, against a budget of 0.4 %. With the same 20 seeds, split cascodes of twice the area (4/5 um) gave 0.28 %, so the 0.25 uA cascodes, which run near weak inversion, set much of it. By arithmetic the split's four source devices against the 18-unit mean add about 0.36 % at slow on their own (0.66 % x sqrt(1/4 + 1/18)), which leaves the cascodes little of the budget, and a 20-seed sigma scatters by about 16 %: after the bias and the halves moved every seed's draws, the same design read 0.473 %. The split cascodes are now 6/5 um (30 um2), whose W/L keeps the split source 70 mV into saturation at fast where 4/5 um left 53 mV, and every source half is 4.2/3.36 um, twice the area at the same W/L, so the unit sigma falls to about 0.4 % at 25 C. With the same 20 seeds as the 0.473 % run, the binary total now reads 0.324 % at slow and the reference against the unit mean 0.368 % (`signoff sim signoff/idac.toml sigma --corner slow --samples 20`, extracted array). The DC benches then dropped their line buffers, which moved the draws once more, and the mismatch record (doc/mismatch.md) gives 0.252 % at tt and 0.291 % at slow.

## TEST reading 8 nA high at fast

Test match read 0.032 LSB at fast on nominal devices, with 15 nA in the none reading, and the selected branch's dump-side gate at 1/0.13 um was the first suspect. Device currents in a copy of the bench's deck (fast, unit 3 selected) showed otherwise: the selected DMP node sits only 8 mV above DUMP, and that gate carries 50 pA. The error came from the TEST-side NMOS itself. At 2/1 um and fully on, its gate tunnels about 8 nA into its channel at 125 C, and all of it reaches TEST, so every unit read 8 nA high whatever the none reading. The long channel had been chosen for low off leakage, but at the few mV across an off gate a 2/1 um NMOS leaks 0.43 nA against 0.027 nA for 1/0.13 um. The TEST-side NMOS is now 1/0.13 um, and test match at fast over 5 seeds fell from 0.033 to 0.0045 LSB, with 6.9 nA in the none reading (`signoff sim signoff/idac.toml testmatch --corner fast --samples 5`, schematic array). About 0.7 nA of n-well junction leakage from the PMOS gates and the dump switch into the selected DMP remains.

## Binary section 1 % low against the units

The first test-mode readings (linearity bench at tt, no mismatch) gave a binary total 1 % below 15/16 of a unit, which is 0.15 LSB of DNL at every 16-code carry that selection cannot remove. The 49 always-dumped split branches had their drains on DUMP (80 mV) while the switched ones sat behind a switch at about 0.5 V, so channel-length modulation of the 0.25 uA split cascodes steered current toward the dumped ones. An always-on PMOS (MLD in idac_split) now holds the dumped branches near the switched branches' drain voltage. At 16/0.3 um it overcorrected (+0.32 % at tt, sigma bench with no mismatch); at 64/0.3 um the binary total is +0.04 % at tt and -0.04 % at slow.

## Unit sigma above its budget

The first mismatch record (make mismatch, 20 seeds) gave a unit sigma of 0.70 % at tt and 0.79 % at slow with 10 um2 source devices, against 0.6 % and 0.75 %. The Vth term dominates, so the source devices grew to 6/2.4 um (14.4 um2, same W/L), in the units, the split section and the reference. The record made again with them (doc/mismatch.md) gives 0.58 % at tt and 0.66 % at slow.

## Time constant up with the slices extracted

Once the slices ran from their extracted layouts, the model bench's time constant at slow rose to 3.368 ns, against 3.286 ns with the schematic slices and the 3.5 ns of the project row, and the step's delay from the clock edge went from 0.849 to 1.164 ns (`signoff sim signoff/idac.toml model --corner slow`, on this design and on its parent commit). The falling step had become the slower one (3.368 ns, from 3.259 ns). Its units leave OUT as GON rises through the weak pull-up, and the extraction put 8.8 fF of wiring on GON, 4.0 fF of it to GDM, whose strap ran beside GON's through the mux row and which falls as GON rises. We moved GDM's strap to the far side of DMP's, which left 1.6 fF between the two and gave 3.360 ns and a delay of 0.970 ns. The rest is the gate nets' own wiring. The rising step got faster (3.224 ns), because the C nodes lost their 20 fF estimates and carry 2.4 fF of extracted wiring.

## Schematic faults hidden by the extracted slices

The planted faults tgmux_dump_gate_tied and unit_switch_width patched only the schematic or the slice's subcircuit. With the slices listed with their layouts the benches simulate the extracted cells, so the fault never reached them. Both now patch the slice's script as well, as a designer who carried the slip into the layout would, and LVS still matches.

## Code sweeps too slow for CI

A 256-code DC sweep of idac_core needed gmin stepping at most codes and took about 10 minutes at tt (first linearity bench). PSP in OSDI has no voltage limiting, so Newton fails when a code change flips several lines at once. The linearity bench now sweeps the 16 thermometer codes and the 16 binary codes in Gray order, one line changing a step, and builds each code as its thermometer part plus its binary part less code 0. From the full 256-code reset sweep of that first run, the superposition differs from the simulated codes by at most 0.0017 LSB, with an INL of 0.042 LSB. That comparison was made once at tt on the nominal devices; it was not repeated at the other corners.

## Settling deck took 15 minutes

The first settling deck stepped at 20 ps for 1.2 us with the clock running. It now lets ngspice choose its steps over 440 ns, with one step up and one down, and takes 75 s at tt.

## Bench errors met while building

- The first settling run turned on all 18 units at code 255 and gave 75.5 uA. Code 255 turns on 15 units in any order, so the bench holds units 15 to 17 on the dump side.
- The linearity bench first failed on every run, because it took ngspice's "gmin stepping failed" warning for an error. It now stops on error lines and aborted analyses, and it checks the state of every switch at every swept code.
- With the slices extracted, `make demo` stopped at the tester's bins: the none reading was 151.8 nA against a window of 51 nA, and every branch read about 240 nA high. The demo deck used the ramp's trapezoidal rule, under which TEST, held through 10 Ohm and now carrying the slices' coupling capacitance, rang by about 3 uA from one time point to the next, and the mean over each reading's last 20 ns did not cancel it. Damping the rule (xmu = 0.49) moved the bias to -108 nA at none. With Gear the none reading is -3.3 nA and bit 0 reads 245.8 nA, against -0.4 nA and 247.8 nA with the schematic slices, and the demo converts within 0.025 LSB of its own readings. The power bench, also trapezoidal, gave the same VDDD power with Gear (0.0387 against 0.0390 mW at tt).
- `make crossings` stopped at its first bench once the bias's input stage missed its margin at ss, 125 C and 1.08 V, because signoff sim exits non-zero on a missed row and the record took that for a failed run. The record now goes on when the only failure is a missed row, writes the miss with its margin, and still stops on a run that printed no figure. That stop had also left doc/crossings.md empty, because the record opened its output before the runs; it now writes beside it and takes its place only when whole.
- The startup bench stopped at the crossing of ss with low passives, 0.66 us into the supplies' ramp, with ngspice's "timestep too small" at the IREF pin. Up to that point every node rose smoothly: the pin sat at 0.4 mV, held down by the reference, while the start-up device pulled VG up through its capacitor. With steps of at most 2 ns the run completes and full scale comes within -0.74 % (the crossing's deck run by hand), and the three corners give the same figures as with 5 ns steps (`signoff sim signoff/idac.toml startup --corner tt,slow,fast`).
- With the 30/20 um reference mirror, `make demo` binned its part at level: the unit median read 3.855 uA against the window of 3.860 to 4.140 uA, which holds the median against the 4 uA that a tester applies. The benches' mirror gives 3.885 uA at the pin from its 4 uA master at tt (its output sits at the pin's 0.16 V while its diode sits higher), so the demo fed the part 2.9 % less than a tester would. The fixture's master current is now a parameter, 4 uA by default, and the demo sets it to 4.118 uA, so the pin carries the tester's 4 uA.
- The decoder's OpenSTA power first annotated only the top-level ports. The VCD must cover the leaf cells (dumpvars depth 2), and the script stops unless every pin is annotated.

## Ramp too slow, then noisy

The first whole-DAC ramp, gear steps at a relative tolerance of 1e-4 with a 1 ns step limit, was stopped after 19 CPU minutes; a 400 ns slice of it took 107 s, which puts the whole 14.3 us near an hour. The time goes into the PSP evaluations of about 800 devices at some 130 time points a clock cycle. Trapezoidal steps, a tolerance of 3e-4 and a 5 ns step limit cut that to 31 CPU minutes at tt (`signoff sim signoff/idac.toml ramp --corner tt`). That run passed every switch and test-select check but gave 1.16 LSB of INL, because trapezoidal integration rings in capacitor currents and the bench read the current into the whole load (R and C). The ramp now reads the load resistor's current alone, and the same run then gave 0.014 LSB of INL and 0.025 LSB of DNL (33 CPU minutes).

## DC sweep lost at one seed

At slow, one of 20 seeds (sample 7) stopped the linearity bench: the selected-order sweep failed to converge at the third thermometer code, with ngspice naming the IREF node. A sweep that fails now runs again from the other end, and the bench fails only when both directions fail. Sample 7 then passed (INL 0.13 LSB, DNL 0.16 LSB). The DC sweeps, and this retry with them, have since given way to clocked transients (see Codes loaded through the falling-edge register).

## Model sampled before the worst crossing had settled

The model sampled its ramp 22.5 ns after the falling edge, the worst crossing's settling of 22.13 ns rounded up. With the bias's input stage, the register and the extracted slices, the worst crossing (ss, 125 C, 1.08 V, wcs passives) settles in 23.01 ns (`make crossings` on commit c93aa07), so the sample fell half a nanosecond before OUT was settled there. The model bench now samples 23.5 ns after the falling edge, and the model_step row's settled window starts there.

## Model bench's step took 4.5 minutes

The model bench first ran its full-scale step with a 0.02 ns step limit over 200 ns, and at tt that transient took 4.5 of the bench's 6 CPU minutes (`signoff sim signoff/idac.toml model --corner tt --samples 0`). The time constant is fitted between the 20 % and 80 % crossings, where a 0.1 ns step limit interpolates well inside a picosecond, so the transient now uses 0.1 ns over 160 ns, with the steps on the falling edges at 20 and 100 ns.

## Model samples raced its output refresh

The model writes i_out and v_out every 0.1 ns from its step equation, and the run harness first read i_out at 58 ns after each rising edge, on the refresh grid. Which of the two ran first at that time was up to Icarus, so a sample could be 0.1 ns old, and the known-answer test for a 20 ns time constant missed by 0.1 % of full scale. The harness now evaluates the step equation at the sample time.

## A bias slip that the model figures barely moved

For the planted fault that must move a figure of the model, we first shortened the level-shift resistor RL in the bias tenfold (l=5u for 50u). At slow over 5 seeds the smallest unit output resistance fell from about 5,000 MOhm to 450 to 480 MOhm, still far above the 62.5 MOhm that the output compliance budget asks for, while the transistors' INL rose to 0.40 to 0.50 LSB and the model still tracked it within 0.005 LSB (`signoff sim signoff/idac.toml model --corner slow` on a copy). A unit switch pair ten times too wide (40 um from a slip in the driver symbol's default) moves the model's time constant instead, to 4.96 ns on the falling step at slow against 3.32 ns, and its start from 0.83 to 4.37 ns after the edge. That fault fails the project row time_constant (3.5 ns, the settling budget's worst case), and it is the one planted.

## Tool traps

- ngspice lowers the case of an XSPICE string parameter and expands no environment variable in it. The d_cosim model names `$ROOT/build/rtl/idac_decoder.vvp`, which signoff replaces with the project's path.
- The adc_bridge delays default to 1 ns. The decoder wrapper sets 10 ps.
- xschem in batch mode needs a HOME with a .xschem folder and `set undo_type memory` when several runs start together, and `set top_is_subckt 1` to write a leaf as a subcircuit. The make rule gives it a HOME under build/.
- The machine's environment sets PDK to another kit, so the Makefile exports PDK=ihp-sg13g2.
- OpenSTA adds a pin's unconditioned internal_power group on top of its conditioned ones, so the decoder's figure from the kit's Liberty (0.036 mW at typ) is about 25 % above the conditioned sum (0.028 mW by hand). The power bench keeps the higher figure.
- Icarus 13 has no associative arrays, no `automatic` declarations inside a static block, no string result from `?:` and no `foreach` over a string. The model reads its parameter file through a fixed name table and forks its delayed steps from an automatic task.
