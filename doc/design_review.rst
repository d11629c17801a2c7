Design review
=============

This table keeps each case that a review of the plan found, with its severity, its fix and the test or
run that covers it. Where the part is not built yet, the last column names the part that will cover it,
and the case stands as a row in ``signoff/pending`` until then.
The figures in the failing cases are the review's own, except the island run at the end.

Severity is *function* when the part would not work or would fail the kit's checks, *specification*
when a locked row would be misread or not measured, *check* when a test or fault could not catch what
it names, and *budget* when CI time or the size of a step would overrun.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The input stage's PMOS has its source at V_int but sits in the NWell tied to VDD. Its
       body effect leaves 9 nA where 13.9 µA flows with the body at the source, so the converter
       does not switch. With VDD off and VINT on, its source junction conducts.
     - function
     - The template reserves a VINT island band at the VSS edge, NW.b1 away from any VDD well. The
       converters' V_t and K are refitted at each device's real source-to-body voltage, and a
       power-sequencing bench is added.
     - ``tests/test_template.py::test_a_clearance_5nm_past_its_rule_is_that_rule_alone`` holds the
       NW.b1 clearance of the island band. ``doc/kr.md``, which ``make kr`` rebuilds in
       ``make test``, refits V_t and K at each device's source-to-body voltage, the VDD-well PMOS
       with its source at V_int included. The converters' benches print ``i_vdd_off`` and
       ``i_vint_off``, and the locked rows hold them on the converters' extracted netlists in
       ``make test``. Both converters draw the island.
   * - 2
     - The first template numbers fail NW.c1 and pSD.i1 at the VDD edge, and a tap with its N+ tie
       under the VDD rail fails NW.e1.
     - function
     - PMOS Activ ends 0.40 µm below the cell's top, NWell reaches 0.31 µm past the edge, and the
       tap's N+ tie sits inside the PMOS band.
     - The ``drc`` and ``abutment`` checks of ``signoff run`` in ``make test``. ``abutment`` places
       every cell beside every other in every flip, and above and below a cell meets itself and a
       sample of the others.
   * - 3
     - The kit's ORFS platform sets PLACE_SITE and the tie cells after the design's config, so the
       floorplan looks for kit cells.
     - function
     - The routed block runs from its own platform folder under ``build/`` with a committed
       ``config.mk``.
     - ``tests/test_block_flow.py::test_the_flow_takes_every_value_that_we_set`` compares every
       variable that ``flow/platform/config.mk`` and ``flow/block/config.mk`` set with what the flow's
       ``make print-VAR`` gives. ``test_the_kit_platform_overrides_the_design`` shows the kit's
       platform replacing the same values. The ``routed`` check of ``signoff run`` passes DRC and LVS
       of the block in ``make test``.
   * - 4
     - The benches print no figure under the names the lock reads, so 18 of 22 binding rows read
       as missing.
     - specification
     - Each converter has one ``conv_CELL`` deck that prints every locked figure, and the rails
       bench prints the sum of the supply currents' magnitudes.
     - ``benches/rails.sp`` for the tap and fill rows, and ``benches/conv_ifsi_x1.sp`` and
       ``benches/conv_ifsb_x1.sp`` for the rows of the two converters, in ``make test``. The bench of
       ``ifsb_x4`` comes with the x4 cells.
   * - 5
     - RESET_B at 1.2 V reaches the bank's V_ext flip-flops, which read it as low and stay in
       reset.
     - function
     - CLK and RESET_B each pass one ``ifsb_x4``, and the bank's input pins carry V_int levels.
     - The bank, with ``logic`` on its pins and a bench that brings VINT up after VDD.
   * - 6
     - The fault ``vint_vext_swapped`` sits where the logic bench wires by name, and
       ``equal_length_dropped`` has no locked skew bound, so neither fault can be caught.
     - check
     - The first fault is caught by the positional ``conv_ifsb_x1`` deck and a second copy by the
       bank's LVS. The skew bound is locked from a written budget, and a hand Elmore estimate must
       predict at least twice the bound without the constraint.
     - The ``ifsb_x1`` converter for the first fault, and the bank's router and skew bench for the
       second.
   * - 7
     - A leak from VDD into VINT makes the two supply currents cancel in a signed sum, so a
       current row passes.
     - specification
     - Each current figure is the sum of the magnitudes of the VDD and VINT currents, and both are
       also printed signed.
     - ``tests/test_rails.py::test_rails_figures`` puts 1 MΩ between each pair of supplies and
       reads each leak within 1 %. The converters' benches print ``iq_lo`` and ``iq_hi`` as the same
       sum of magnitudes.
   * - 8
     - The first CI split needs 90 to 150 minutes on two cores.
     - budget
     - CI has a budget of 100 core-minutes, and every stage prints its wall and CPU time.
     - ``.ci/stage`` in every CI run, and ``doc/reports/ci_time.md`` from a run pinned to two
       cores. ``tests/test_char_cell.py::test_one_process_an_arc_and_counts_printed`` holds the
       characteriser to printing its run count and core-seconds for each cell and corner.
   * - 9
     - The flip-flop's 7 × 7 constraint tables need about 5,900 transients at two corners.
     - budget
     - Constraint tables are 3 × 3, bisection stops after a fixed count, and all points of an arc
       run in one ngspice process.
     - ``tests/test_constraint.py``, on a latch:
       ``test_a_three_by_three_table_keeps_index_1_in_rows`` runs a 3 × 3 table,
       ``test_a_count_past_the_limits_fails`` and ``test_the_largest_count_prints_exact_steps``
       hold the bisection count, and ``test_the_deck_runs_every_point_in_one_loop`` holds a table
       to one process. ``tests/test_char_cell.py::test_one_process_an_arc_and_counts_printed``
       holds a delay arc to one process. The flip-flop's own tables come with the flip-flop.
   * - 10
     - The block needs tie and fill cells that came last, and two steps each held two large parts.
     - budget
     - The tie and fill cells came with the first cells, the routed block comes third, and the
       converter faults come with ``ifsb_x1``.
     - The order of work. The tie and fill cells pass ``drc``, ``lvs`` and ``lef`` in
       ``make test`` today.
   * - 11
     - The bank's skew runs and proofs overrun the CI budget at two corners.
     - budget
     - The skew window is at most 40 ns with a stated step, and every proof has a conflict limit
       with its measured time.
     - The bank, with its times in ``doc/reports/ci_time.md``.
   * - 12
     - At K_r = 1 an inverted K_n/K_p gives the same numbers, so one hand check cannot catch it.
     - check
     - A second hand check at K_r = 4.
     - ``tests/test_sizing.py::test_figure_3_points`` at K_r = 1 and K_r = 4, each point to
       0.5 mV.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - D passes one ``ifsb_x1`` and CLK passes an ``ifsb_x4`` with sixteen loads, so new data can
       reach a bank flip-flop before the clock edge that launched it.
     - function
     - A D-to-CLK hold row in the bank's locked limits, a bench that changes D just after CLK, and
       setup and hold at the bank's pins in its Liberty.
     - The bank. Listed as ``review:bank:d_clk_hold``.
   * - 2
     - The flow buffers a V_int input port with a V_ext buffer, which reads a 1.2 V high as low,
       yet DRC and LVS pass.
     - function
     - Input-port buffering is off, V_int nets are don't-touch, and a test of the final netlist
       checks that each converter's A meets a V_int port.
     - ``flow/platform/config.mk`` sets ``DONT_BUFFER_PORTS``, and the flow inserts no port buffer.
       ``flow/platform/vint_nets.tcl`` marks each converter's V_int input net don't-touch after
       synthesis. ``make block`` runs ``python -m idle_swing.vint_ports`` on the final netlist of
       ``hv_block``, which places all four converters. ``tests/test_block_flow.py`` holds each
       converter's A to its port and fails on the final netlist with an ``hv_buf_x4`` put in.
   * - 3
     - An island PMOS whose drain is lifted towards V_ext forward-biases the VINT well.
     - function
     - No terminal of an island PMOS rises more than 0.3 V above VINT in any state or edge. The
       locked rows ``*_island_lift`` bound it.
     - ``benches/island_drain_lift.sp`` shows the case (results below). ``benches/conv_ifsi_x1.sp``
       and ``benches/conv_ifsb_x1.sp`` print ``island_lift_mv`` over the whole run, and the locked
       rows hold it on the converters' extracted netlists in ``make test``.
   * - 4
     - At 3.6 V an operating point solved afresh can land on the switched state of the feedback
       pair, so the static-current rows pass on a converter that would not switch.
     - specification
     - The static currents are read after a real input edge, and the locked rows ``*_vout_err``
       bound the output's distance from its correct rail.
     - ``benches/conv_ifsi_x1.sp`` and ``benches/conv_ifsb_x1.sp`` read ``iq_lo`` and ``iq_hi`` at
       the end of 100 ns holds, each after a real edge of A, and ``vout_err_mv`` at the same times.
       The locked rows hold both on the converters' extracted netlists in ``make test``.

Third review
------------

The third review stacked random rows of the seven cells and ran the kit's KLayout deck on them, and read
the plan for faults at the row's edges. Cases 1 to 3 come from those deck runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Rows stack at any site offset. With ``hv_fill_4 hv_tap hv_fill_4`` in the lower row and
       ``hv_fill_4 hv_fill_1 hv_fill_1 hv_fill_1 hv_tap hv_fill_1`` in a mirrored row that shares the
       VDD edge, the two rows' pSD meet at one corner. The kit's deck reports pSD.a and pSD.b at
       (3.36, 5.88). ``signoff``'s abutment rows do not place this arrangement.
     - function
     - The edge rule. A well or implant shape that reaches the VSS or VDD edge spans the cell's whole
       width, and any other stays half its space rule inside the edge. ``hv_tap`` now has a
       full-width pSD strip, pSD.a tall, along the VDD edge above its N+ tie.
     - ``tests/test_template.py::test_every_drawn_cell_meets_the_edge_rule`` holds every drawn cell
       to the rule. ``test_the_tap_as_drawn_before_its_vdd_strip_fails`` runs the same check on the
       old tap, kept in ``tests/cases/template/hv_tap_before.toml``. The cases one grid step inside
       half the space rule and at half test the check itself. ``signoff``'s ``drc``, ``abutment`` and
       ``routed`` checks run on the new tap in ``make test``.
   * - 2
     - An island NWell that reaches the VSS edge meets a mirrored row's island at a site offset with
       a neck narrower than NW.a or a gap narrower than NW.b.
     - function
     - The island's NWell moves to y = 0.31 … 1.22, half of NW.b inside the VSS edge, with its P+
       Activ at 0.62 … 0.91 and its pSD at 0.22 … 1.31. An island column keeps its NMOS at
       1.71 … 2.62.
     - ``tests/test_template.py::test_an_island_number_one_step_past_its_rule_is_reported`` and
       ``test_a_rule_changed_by_10nm_moves_the_island_numbers_it_sets`` hold the numbers to the
       rule table. The edge rule test holds each drawn cell, ``ifsi_x1`` and ``ifsb_x1`` included,
       and ``tests/test_island.py::test_the_drawn_island_keeps_the_template_numbers`` holds their
       drawn islands to the template. ``signoff``'s ``abutment`` rows place both converters
       beside every cell in every flip, and above and below each meets itself and a sample of the
       others, with no violation.
   * - 3
     - Two islands that face each other across a VSS edge are 0.62 µm apart. The kit's deck takes an
       NWell's net from drawn connections only, so unless both rows' VINT straps meet in metal it
       reports NW.b1, which asks for 1.8 µm.
     - function
     - ``hv_tap`` has a Metal2 bridge, 0.20 µm wide at its centre, from its VINT strap to the VSS
       edge. Wherever taps stack, the two rows' VINT joins there. The block's tap script puts a tap at
       the same x in every row, and ``flow/platform/bridges.tcl`` stops the flow when a VSS via comes
       within Metal2 spacing of a bridge.
     - ``tests/test_cells.py::test_hv_tap_bridges_its_vint_strap_to_the_vss_edge`` holds the drawn
       bridge. ``tests/test_block_flow.py`` runs the bridge check on the routed block and on a tap
       moved one grid step inside the spacing and to the spacing. ``signoff``'s ``drc``,
       ``abutment``, ``lvs``, ``lef`` and ``routed`` checks run on the new tap in ``make test``.
       ``signoff``'s ``abutment`` rows put 22 pairs of converter islands face to face across a VSS
       edge, 0.62 µm apart, with taps at the same x in every row, and the kit's deck finds nothing.
   * - 4
     - Both converter schematics give M2 six fingers of 0.42 µm, wider than the island's 0.29 µm, so
       no legal column exists and the order solve ends INFEASIBLE.
     - function
     - M2 becomes nine fingers of 0.28 µm, and the order solver checks each finger against its band
       before it solves. Every locked row still holds on the schematic with them.
     - The schematic rule in ``idle_swing/converters.py`` takes the island's finger limit from the
       template. ``tests/test_converters.py`` runs it on fingers of 0.29 µm and 0.30 µm, and
       ``tests/test_island.py::test_an_island_finger_of_030_um_is_refused_naming_the_rule`` runs the
       order and cells commands on a copy of ``ifsi_x1`` with fingers of 0.30 µm.
   * - 5
     - Every VINT strap is a full-width Metal2 band and Metal2 runs vertically, so the bank router's
       Metal2 tracks cannot cross a row. A CLK net to flip-flops three rows apart has no path.
     - function
     - The bank routes on Metal3 and Metal4, with Metal2 only for pin access inside a row.
     - The bank's router. Listed as ``review:bank:metal2_rows``.
   * - 6
     - The plan put taps 36 µm apart, and OpenROAD's default tap placement is a checkerboard with
       72 µm between the taps of a row. What is built does not fail, because our own tap script sets
       the pitch.
     - function
     - The plan now describes ``flow/platform/tapcell.tcl``. It puts a tap at every row's start, every
       76 sites and at the row's end, at the same x in every row.
     - ``tests/test_template.py::test_the_tap_pitch_keeps_every_point_within_lu_of_a_tie`` holds the
       pitch to LU.a and LU.b. ``signoff``'s ``routed`` check runs the kit's DRC deck on the block
       in ``make test``.

Fourth review
-------------

The first drawn converters lost about 1 ns to their in-cell wiring at the slow corner. The fourth
review read the plan's answer, wire length in the order and NMOS stacked over the island, for faults
in ordinary use of the generator. The figures of the fixes come from run S5 of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The solver took each device's finger count from the schematic. M1 was one finger of 1.00 µm and
       M7 two of 1.50 µm, both wider than the 0.91 µm that the band over the island holds, so nothing
       could stack and the converters stayed 22 columns wide.
     - function
     - In a cell with an island, an NMOS that fits the band over the island may stand there, and a
       wider one is also offered the least finger count that fits. The solver picks the count and the
       band. M1 became 2 × 0.50 µm and M7 4 × 0.75 µm, both over the island, and the converters are
       19 columns wide. LVS merges the parallel fingers.
     - ``tests/test_stacking.py::test_a_1_um_nmos_on_the_island_gate_stands_over_it_as_two_halves``
       and ``test_an_nmos_finger_past_the_nmos_band_is_refused_before_any_split``. ``signoff``'s
       ``lvs`` matches both converters with their split fingers.
   * - 2
     - Column span weighed every net alike. b, pulled up by a 0.3 µm PMOS, costs about three times
       more delay per fF than z, and A's span counted though the bench drives A from a source.
     - specification
     - Each net's span is weighed by the delay that 1 fF on it adds, measured on the extracted netlist
       with its wiring capacitors removed, at least 1. The net-by-net router prices a net's steps by
       the same weight and twice over beside a net that switches the other way.
     - ``cells/weights/ifsi_x1.toml`` and ``ifsb_x1.toml`` from run W1, each with its heaviest net
       weighed again at 4 fF. ``tests/test_net_weights.py`` holds the measurement to an RC stand-in, and
       ``tests/test_weighted_order.py`` holds the order and the router to unequal weights in both
       orders.
   * - 3
     - A stacked M7 with VSS over an island contact of n1 leaves both VSS and n1 needing the one
       Metal1 track between the island's pads and the stacked pads.
     - function
     - The model knows the net of each contact over and under the island. A rail never stands over an
       island signal contact, and an island contact under another signal counts two slots of its net
       in the wire length, for its run along the track. A VSS strap over the island is wired to the
       rail by the router, down a gate column.
     - ``tests/test_stacking.py::test_legal_takes_one_flip_of_the_stacked_nmos_and_refuses_the_other``
       runs both flips, and ``test_a_vss_strap_over_the_island_floats_and_the_router_drops_it_to_the_rail``
       follows each floating strap to the rail. ``signoff``'s ``drc`` and ``lvs`` of both converters.
   * - 4
     - The break stage of ``ifsb_x1`` stopped at its conflict limit, and a wire-length stage before it
       has no stronger bound, so each converter could run to the limit in every stage.
     - budget
     - Each stage starts from the last stage's placement, holds that placement's own value, and gets
       lower bounds from the island (its gate net spans every island gate). The limits are 20,000
       conflicts and 10 units of deterministic time a stage.
     - ``tests/test_order.py::test_an_order_cut_short_holds_each_stage_at_its_placements_figures``.
       The order stage's CPU time on two cores is in ``doc/reports/ci_time.md``.

Later findings
--------------

These cases were found after the four reviews, by simulating the built cells.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With VINT off, powering VDD up leaves g of ``ifsi_x1`` floating, and its output stage conducts.
     - specification
     - M18 holds g low while b is high. The benches ramp each supply from 0 V.
     - ``ifsi_x1_i_vint_off`` after extraction.
   * - 2
     - At ss, 25 °C, V_int 0.9 V and V_ext 3.6 V, M18 holds g of ``ifsi_x1`` low while b rests
       half-way, so the cell never switches.
     - specification
     - M9 takes its gate from n1.
     - ``ifsi_x1_vout_err_low_wide`` and its static-current rows.

Island drain-lift run
---------------------

``benches/island_drain_lift.sp`` biases one ``sg13_hv_pmos`` of W/L 1/0.45 with source, gate and
NWell at 1.2 V and sweeps its drain, with the kit's typical models at 25 °C. The table gives the
current magnitudes in µA from run D1 on commit ``796394d``, which ran
``PDK=ihp-sg13g2 ngspice -b island_drain_lift.sp`` beside the kit's ``.spiceinit``.

.. list-table::
   :header-rows: 1

   * - Drain (V)
     - 1.5
     - 1.8
     - 2.1
     - 2.6
     - 3.3
   * - Into the VINT well
     - 1.2e-8
     - 4.6e-4
     - 11.9
     - 145.9
     - 354.3
   * - Through the channel
     - 4.8e-3
     - 4.19
     - 25.9
     - 61.4
     - 125.6

A hand estimate agrees that the well current is the drain junction's. The model card's
saturation currents (``idsatrbot``, ``idsatrsti``) give 3.3e-20 A for a drain of 0.34 µm² and an
STI edge of 1.68 µm at 25 °C. An ideal diode with the card's series resistance (``rjundo`` plus
``rwello``, 3250 Ω) then passes 146 µA at 2.6 V, with 0.93 V across the junction. The PSP model has no vertical PNP, so the share
that the substrate collects is not simulated. The first column is the 0.3 V bound of case 3.
