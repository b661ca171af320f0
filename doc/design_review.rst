Design review
=============

The plan was reviewed before design work by reading and arithmetic. Each finding below has its
failing case, its severity, what we changed, and the test or run that covers it. Entries marked
*open* have their cover still on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A unit sigma of 1 % at 25 C, selected at 25 C and judged at -40 C where every
       threshold-driven error is about 1.25 times larger, leaves worst-of-20 DNL above 0.5 LSB
       in many seed sets at slow.
     - fatal
     - Unit source of 10 um2 (0.6 % at 25 C), binary section from four unit sources split into
       64 branches, 10 um2 split cascodes for 2 % a branch.
     - Rows ``inl`` and ``dnl`` over 20 seeds at every corner; ``make synthetic`` on 1,000
       synthetic parts (doc/synthetic_selection.md). *Open* at slow until the 20-seed runs pass.
   * - R2
     - VBP taken above a replica switch starves the reference at slow; a plain diode for VBC falls
       from slow to fast while the reference cascode needs it to rise.
     - fatal
     - VBP at the IREF pin; VBC from a 1/2 um PMOS diode fed from the IREF mirror, 0.29 V at
       slow and 0.57 V at fast. The reference cascode is still 0.10 V short of saturation at
       fast (*open*, see the design notes).
     - Rows ``startup`` and ``full_scale`` at every corner; ``make margins`` prints the margin
       of every bias and unit device at every corner (doc/bias_margins.md).
   * - R3
     - Full scale starts 0.39 % below 16 x IREF, and with 1.5 % systematic error and a small
       reference it reaches 4 % at slow.
     - serious
     - Reference of four unit source devices (two in series, two in parallel) with a cascode like
       a unit's.
     - Row ``full_scale`` over 20 seeds at every corner.
   * - R4
     - The whole-DAC ramp and the model bench cost far more CPU than planned, and CI grows past
       its aim.
     - serious
     - The ramp's cost is measured and reported; startup stops the clock; the linearity bench
       sweeps 32 codes by superposition (design notes).
     - CPU figures in the README from named runs.
   * - R5
     - The off TEST-side gates of 21 dumped branches leak 15 to 20 nA at the fast corner, beyond
       the TEST match allowance.
     - serious
     - Every branch reading is taken less the reading with none selected (code 22); the
       TEST-side gates are 2/1 um.
     - Row ``test_match`` at every corner (prints the none reading); the tester's reader
       subtracts ``none`` and its tests cover a missing ``none`` line.
   * - R6
     - The power row waited on a netlist from another bench, and an always-clocked rank register
       cost twice the decoder's allowance.
     - serious
     - ``make`` maps the decoder before sign-off; the rank register sits behind the kit's clock
       gate, clocked only while LOAD is high and one edge after.
     - Row ``power`` in a fresh clone (CI).
   * - R7
     - After reset or power-down the order is lost while ORDER_OK still reads 1, and a chain load
       slipped by one rank can still form a valid order.
     - serious
     - Reset clears ORDER_OK; a load sets it only when the frame checks; the host reloads after
       every reset and reads the order back through SDO.
     - Tester tests ``readback-1.*`` (a slipped load caught by the read-back comparison); ORDER_OK read in the ramp bench.
       The decoder bench cases are *open*.
   * - R8
     - Nominal devices give the same ramp for every order, so a stream sent in the wrong bit
       order passes every row while the INL doubles in silicon.
     - serious
     - The ramp loads the stream that the selection wrote for a committed part that parks units
       2, 14 and 15, checks every switch at every code, and voids its INL on a miss.
     - Row ``function_tt``; planted fault ``stream_bit_order``.
   * - R9
     - A driver latch transparent while CLK is high passes decoder glitches and settles before
       the falling edge.
     - serious
     - Latch transparent while CLK is low; DC benches hold CLK low.
     - Row ``settling`` at tt with a positive figure. The decoder's timing constraints
       (``flow_hold``) are *open*.
   * - R10
     - A brute-force reference that searches orders as well as subsets beats the alternating
       rule, so the 6-of-8 test would fail on a correct procedure.
     - minor
     - The reference searches the 28 subsets, each ordered by its own alternating rule, on cases
       with no near-ties.
     - Tester tests ``selection-1.*`` (6 of 8 against an independent search).
   * - R11
     - Settling at ss, 125 C, 1.08 V with high passives is not a CI corner and comes within
       about 1 ns of 25 ns.
     - minor
     - DAC capacitance at OUT kept small (two 2/0.3 um switches a branch).
     - Hand run ``signoff sim signoff/idac.toml settling --corner slow --at temp=125``:
       21.3 ns on the schematic. The extracted run waits for the layout (*open*).
   * - S1
     - Reading the order back shifts SDI in; with SDI idle the ranks become zeros, the check
       fails and the decoder falls back to the reset order while ORDER_OK stayed high.
     - serious
     - ORDER_OK takes the check's result at every fall of LOAD, so a readback that shifted
       zeros clears it. The host feeds the same stream into SDI during readback.
     - Decoder RTL; the decoder bench case for readback is *open*.
   * - S2
     - TSEL reversed between the decoder and the core passes every row, because only the DC
       benches use test mode and they drive the core directly.
     - serious
     - The ramp runs test mode through the decoder first, codes 0 to 22, and checks at each
       mux channel of the core that only the named branch reaches TEST.
     - Row ``function_tt`` (``test_select_misses`` voids the INL).
