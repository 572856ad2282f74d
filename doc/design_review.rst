Design review findings
======================

The architecture's design review lists ten findings, R1 to R10, and its review of the revised plan five more, R11 to R15. We keep them here with the run or test that covers each one in this repository. A finding whose part is not built yet names the part that will cover it, and its rows stay in ``signoff/pending`` until then.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Flip-flops have no DC path from D to Q, so a DC sweep of the DAC never loads a code and INL comes out NaN.
     - high
     - Retime with ``sky130_fd_sc_hd__dlxbp_1`` latches that are transparent while CLK is high, sweep codes with one warm-started ``dc`` analysis, and print no figure when I(255) is under 200 uA.
     - In part. The logic row retimes every segment with a ``dlxbp_1`` latch. The row ``logic_static`` of ``signoff/primitives.toml`` holds CLK high and shows, on the extracted row at tt, ss_cold and ff_cold, every switch drive at its rail for codes 0, 127, 128 and 255, from operating points alone. ``make icarus`` checks all 256 codes in static mode on the structural netlist. On the DAC's schematic, the DAC's sign-off run at 091a2b7 (``signoff run signoff/csdac8.toml -D build=build/csdac8``, as ``make test`` runs it) sweeps the dc bench's 44 short-form codes with CLK high in one ``dc`` analysis at all eight corners, and the release form sweeps all 256. Both forms' post script prints no figure when I(255) is under 200 uA. ``test_dc_prints_nothing_when_the_latch_gates_are_held_low`` and ``test_dc_full_scale_limit_of_200_ua`` cover the guard in both forms. The extracted DAC is not built yet.
   * - R2
     - A copy stack cascoded by VBC cannot start, because VBC is 0 V at power-on.
     - high
     - The 4-unit copy feeding the pfet mirror has no cascode. A start-up row ramps the supply and IREF from zero.
     - In part. The mirror's copy has no cascode. The row ``bias_startup`` of ``signoff/primitives.toml`` ramps the supply and IREF from zero in 1 us on the extracted mirror, loaded by sixteen segments, at tt, ss_cold and ff_hot, on all three parameter sets, and holds VBN, VBC and a segment's current to 0.5 % within 25 us. ``benches/README.md`` gives the results. On the DAC's schematic, the start-up bench ramps the supply and IREF from zero in 1 us with code 255 held, and the DAC's sign-off run at 091a2b7 gave full scale within 0.5 LSB after 4.43 us (ff_hot) to 5.29 us (ss_hot_high) at all eight corners, against 50 us (``xschem/benches/README.md``). The extracted DAC is not built yet.
   * - R3
     - Segments measured alone sit near the supply, so their sum misses I(255) by more than the model agreement allows.
     - medium
     - Segment weights come from code differences, and the agreement row is locked.
     - In part. ``embra.model`` takes the 19 segment weights from code differences of a bench's written currents, from the 21 weight codes or the 256-code sweep, on IOUTP and on IOUTN. The dc bench's short form compares the model of its weights with 23 spot codes that no weight uses, and its release form with all 256 codes. ``tests/test_model.py`` checks the weights recovered from currents made from known unequal weights on both sides. On the DAC's schematic, the DAC's sign-off run at 091a2b7 meets ``spec:model_agreement`` at all eight corners with at most 0.00018 LSB at ss_cold, and the mc bench builds all 256 codes from the 21 weight codes. The extracted DAC is not built yet.
   * - R4
     - A fixed supply limit passes a corner whose full scale is low but whose overhead is high.
     - medium
     - A second row holds the supply current minus the measured I(255) to 60 uA.
     - In part. On the DAC's schematic, the DAC's sign-off run at 091a2b7 meets ``spec:supply_excess`` at all eight corners with at most 24.5 uA at ff_cold, and ``test_dc_segment_2_pct_low`` checks the figure against a hand value. The extracted DAC is not built yet.
   * - R5
     - Symbols written straight into the committed folder were compared with themselves, so a stale symbol could stay on main.
     - medium
     - ``embra build`` writes symbols into ``build/xschem/``, and ``[[rebuilt]]`` compares them with the committed ``xschem/``.
     - In part. The ``rebuilt`` check of every run of ``signoff/primitives.toml`` in ``make test`` (the default, rebuild and DAC sets and the ring sets A and B) compares the primitives' symbols, and ``signoff run signoff/heads.toml -D build=build/csdac8`` compares the heads' and their rings'. ``test_renamed_port_fails_rebuilt`` renames a port of a symbol in a copy and expects the comparison to fail. The DAC's own symbols, ``embra_csdac8``, ``csdac8_array`` and ``csdac8_bias``, are built into ``build/csdac8/xschem/`` but not committed or compared yet, which ``signoff/pending`` lists as ``embra:view:symbol``.
   * - R6
     - A short cascode passes compliance at tt but not hot, and the worst corner, ss at 125 C and 1.98 V, was missing.
     - high
     - Weak-inversion units with a longer cascode and the sources near 0.2 V, sized at 125 C at both supplies, and the corner ss_hot_high.
     - In part. The sizing's own hot-corner check: ``embra size params/csdac8.toml`` runs a 16-unit segment biased by the real mirror at ss_hot, ss_hot_high and ff_hot for each cascode candidate, and chose a 6.13/4.6 um unit under a 6.13/3 um cascode a unit of weight (``doc/sizing.md``). The row ``segment_compliance`` of ``signoff/primitives.toml`` holds the extracted segment, with the mirror's VBN and VBC, to 0.098 % at all eight corners of the specification on the default, rebuild and DAC sets. On the DAC's schematic, the compliance bench forces both outputs to 0.4 V and 1.2 V, and the DAC's sign-off run at 091a2b7 gave a full-scale shift of at most 0.142 LSB and a segment shift of at most 0.063 %, both at ff_cold, against 0.25 LSB and 0.098 %. The extracted DAC is not built yet.
   * - R7
     - CI time was estimated at 95 to 150 minutes on 2 cores.
     - high
     - One warm-started ``dc`` sweep per corner, the 21-code short form for mismatch, and both mismatch rows read from the same 40 runs.
     - Met on the schematic. ``make test`` runs the DAC's configuration since 091a2b7, with the dc bench's 44-code short form and a 305 ns step deck, and a clean-clone ``.ci/run`` of 091a2b7 held to two cores took 46.4 min, of which the DAC's run took 16.2 min (``doc/ci_budget.md``). Both mismatch rows read the same 40 runs of the mc bench. The sweep cannot be warm-started in ``signoff``'s HSPICE mode, which R12 takes up. The extracted DAC will cost more per point, which R11 and the issue that lays out the whole DAC (issue 18) take up.
   * - R8
     - The layout check looked at the array's ring only, and its centroid tolerance was either too tight or too loose.
     - medium
     - Check every guard-ring instance by cell name, with 5 nm for even groups and half a pitch for odd ones.
     - Not built yet. Every ring is already a subcell named ``guard_ring_CELL`` so that the check can find it. The layout check and its faults ``ring_gap`` and ``nwell_ring_gap`` will cover it, and ``signoff/pending`` lists them as ``embra:check:layout`` and ``embra:fault:ring_gap``, whose reason names both faults.
   * - R9
     - Shorting every cascode says nothing about one, and one shorted MSB cascode moves full scale by less than the total row sees.
     - medium
     - A per-segment compliance row with the total's relative limit of 0.098 %, and faults for one cascode and for all of them.
     - In part. The row ``segment_compliance`` of ``signoff/csdac8.toml`` takes every segment's shift from code differences on both outputs. The faults ``shorted_cascode`` (one thermometer head) and ``shorted_cascode_all`` (the head primitive) stand in the configuration against both ``segment_compliance`` and ``compliance``. At tt on the schematic one shorted head moved its segment by 2.97 % and full scale by 0.57 LSB, and all of them moved full scale by 7.6 LSB (``xschem/benches/README.md``). ``tests/test_dac_faults.py`` checks what each patch changes in the netlist. The extracted DAC is not built yet.
   * - R10
     - The floorplan's area did not fit the locked area goal.
     - medium
     - One area figure of 40,000 um2 in the lock, with a region budget in the plan.
     - Not built yet. The DAC layout will report it through the stretch row ``area``.

Findings of the review of the revised plan
------------------------------------------

The review of the revised plan, before the DAC's layout, added five findings, R11 to R15. R13, R14 and R15 are met now that the DAC is laid out whole and signed off on its own extraction, R13 but for the comparison of settling with the whole extraction. R11 is met but for the CI budget, and R12 in part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The CI budget priced the DAC from its schematic, and the fault copies are built without Magic, so a patch of the layout would never reach the extracted netlist.
     - high
     - Time the first extracted netlist as soon as it exists, then the whole block, and build and extract each fault copy as the design is.
     - In part. ``make test`` runs ``signoff/csdac8.toml`` on the DAC's own extraction, and every fault copy is built with Magic and extracted as the design is (``make dac-extraction benches``), so the narrowed MSB patch now narrows the array's units in the layout too and reaches the simulated netlist. ``doc/ci_budget.md`` times a clean-clone ``.ci/run`` of 77cd999 held to two cores with the extracted DAC in it: 80.8 min, over the 60 min budget, of which the DAC's run took 37.9 min, so ``signoff/pending`` lists ``embra:miss:ci_budget`` with the next step.
   * - R12
     - At ss_hot, ss_cold, ff_hot and ff_cold every dc point falls back on gmin stepping.
     - high
     - Bring the cost of a point there down before the layout lands, without weakening the design or loosening tolerances.
     - In part. Since 091a2b7 the dc, mc and compliance decks go straight to gmin stepping below 0 C and above 100 C, where every point's first Newton attempt fails in the kit's cells of the logic row. ``doc/ci_budget.md``, section The cost of a dc point at the hot and cold corners, gives the time of a point at each corner before and after, 0.47 of it at ss_hot, 0.37 at ff_hot and 0.47 at ff_cold, with the currents unchanged to 38 pA. At ss_cold it is 0.57 to 0.62, above half, and six other attempts there gave no more, so ``signoff/pending`` lists ``embra:miss:dc_point_ss_cold``.
   * - R13
     - A whole-block ``rc`` extraction gives the logic row and the array's VSS tens of thousands of resistors.
     - high
     - The project's own extracted netlist, with resistance where a row depends on it and capacitance alone on the logic row.
     - Yes. ``embra.extraction`` writes the DAC's own netlist with resistance on the array, the bias, the heads, the drain lines and the output buses and capacitance alone on the logic row (``--capacitance-only logic_row``): 1,604 resistors against the 189,280 of ``signoff``'s whole extraction. At tt its I(127), I(128) and I(255) agree with the whole extraction's within 0.002 %. The whole extraction's transient stopped at its first picoseconds, so the step bench's settling is not compared (embra_csdac8, section Own extraction of the block). The source array and the switch row keep their own extractions too.
   * - R14
     - A legal unit cell set fails LU.2, because its cascode and switch rows get no p-tap.
     - high
     - A p-tap strip on VSS beside every n-device row of a head, for every legal set.
     - Yes. ``embra.cells.head`` draws every unit cell and head, alone and in the switch row, with a p-tap strip on VSS below and above every device row, so a row's farthest point lies half its width and about 0.7 um from a tap. ``embra build`` refuses a width beyond the 14.915 um that Magic checks, with one message, and ``tests/test_switch_row.py`` takes each device 10 nm past its widest. The set the review reported, ``tests/cases/params/unit_cell_lu2.toml``, was already clean at 5190fc8 and stays in ``make test``'s range runs through DRC and LVS, as does the head sweep (``tests/cases/head_sweep.py``), whose sets take the widest rows, both ends of the cascode's length and of its fingers to a row, and two rings.
   * - R15
     - The area budget added regions without their widths.
     - medium
     - Plan in widths and heights, with the array setting the width, and report the figure as it is.
     - Yes. ``embra build`` prints the box of each part and of the block: the array 134.84 by 139.81 um, the switch row 120.86 by 131.89 um, the bias strip 92.35 by 25.33 um and the block 143.87 by 356.36 um, 51,268 um2 (embra_csdac8, section Block layout). The area stretch row reads 51,286 um2 from the block's box against 40,000 um2, and ``signoff/pending`` lists it as ``embra:miss:area``.

Cases of the second review
--------------------------

A second reading of the plan found two more cases. Both hold for the plan as written. The step and compliance benches now carry both rules.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Case
     - Rule for the bench
     - Where it stands
   * - No figure reads IOUTN, so a broken complementary side passes every row.
     - The dc, mc and compliance benches work out each figure from IOUTP against the code and from IOUTN against 255 minus the code, and print the worse of the two. They print no figure when IOUTP + IOUTN is not full scale at every code.
     - The unit cell's bench steers one segment to IOUTP and a second to IOUTN, prints the worse shift and the worse off-side current, and prints nothing unless each segment's two sides add up to the reference. ``test_shift_is_the_worse_side`` and ``test_unit_cell_prints_nothing_when_a_segment_misses_the_reference`` cover this. The DAC's dc and mc benches take INL and DNL from both outputs and print the worse, and print nothing when IOUTP + IOUTN strays more than 1 % from its full scale, in the DAC's sign-off run at 091a2b7. ``test_dc_takes_ioutp_when_it_is_worse``, ``test_dc_short_form_takes_ioutp_when_it_is_worse``, ``test_dc_takes_ioutn_when_it_is_worse`` and ``test_dc_prints_nothing_when_one_ioutn_side_is_tied_off`` cover them. The compliance bench takes both shifts on both outputs and prints the worse, and ``test_compliance_of_one_segment_0p2_pct_high`` covers either output.
   * - No bench shows that the latches hold the code while CLK is low.
     - The step bench also changes D from 0 to 255 and from 255 to 0 while CLK is low, and prints no figure unless both outputs keep the old code until CLK rises.
     - In part. The logic row's bench steps the code from 0 to 255 and back while CLK is low and times every drive after the next rising edge, so a drive that moved early leaves its measure without a crossing and the run without figures. ``make icarus`` checks the hold of all 256 codes on the structural netlist. The DAC's step bench, in the DAC's sign-off run at 091a2b7, changed D from 0 to 255, 255 to 0, 0 to 127 and 127 to 128 while CLK was low, and at all eight corners both outputs held the old code within 0.5 LSB until CLK rose. ``test_step_prints_nothing_when_the_latch_follows_d_while_clk_is_low`` covers the guard. On the extracted DAC the latches still hold, but the code's change couples into the switch drives and the outputs move by up to 16.7 LSB for about 2 ns, so the step bench prints no figures and the settling row stays open (embra_csdac8, section Block sign-off).
