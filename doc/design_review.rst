Review findings
===============

This page gives you each fault in "anshift architecture" that "Design review of the architecture" and issue 4, "Cases from a second review of the plan", found, with its fix and the test or run that covers it.
Where the part that will carry a test is not built yet, the table says so and names that part, and it claims no result for it.

Design review
-------------

The first issue built anshift_tspcdff_1 in the hd template. The last column says what covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 3 30 6 28 33

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - The retarget equivalence check compared netlists from ``signoff extract`` that still hold Magic's wiring capacitors, and netgen reports property errors when only those differ. Every correct retarget would fail, and the drop_finger fault could not show as caught.
     - high
     - Remove wiring R and C from both netlists before netgen and compare devices, nets and total W and L only (anshift architecture, Checks).
     - ``anshift retarget-check`` drops every C and R element before netgen. The clean pair anshift_tspcdff_1 and anshift_tspcdff_1_dh passes in ``make checks``, and tests/test_retarget_check.py passes a copy whose wiring capacitors differ by 10 %. signoff extract writes no netlist for a dh cell that no longer matches the schematic, so the drop_finger fault is caught by signoff's lvs and never reaches this check (pending row ``misses:drop_finger:retarget``). The narrow_finger fault, one finger 5 nm narrow, passes lvs and fails this check on total W.
   * - 2
     - Read literally, the VGS range flags every off transistor whose source sits above its gate, such as a pass gate or the upper nFET of a stack. No correct cell could pass, the kit's included.
     - high
     - Bound VDS, VGS and VGD by 1.95 V in magnitude and keep VBS as stated. Count samples with VGS of the wrong sign in the report and list them as a miss (anshift architecture, Checks).
     - anshift/checks/validity.py bounds VDS, VGS and VGD by 1.95 V in magnitude, keeps VBS as stated and counts samples with VGS of the wrong sign in each run's report. tests/test_validity.py passes an off stacked nFET with its source at 0.8 V, flags a 1.96 V supply and passes a 1.95 V one. The wrong-sign samples are the pending row ``misses:validity:negative_vgs``.
   * - 3
     - Clock edges couple floating nodes above the supply (2.12 V in the kit's dfxtp_1 at tt), so a zero bound on every terminal fails even the kit. The versus bench also scanned the kit cell, whose special_nfet_01v8 devices have no row in the table.
     - high
     - Scan anshift instances only. Allow no sample out of range on ports and supplies and at most 100 mV beyond it on internal terminals. Treat an unknown model as an error. Check the TSPC schematic for coupling before layout (anshift architecture, Checks and Risks).
     - The model validity scan reads anshift instances only, allows no sample past the range on a port or supply and 100 mV on an internal terminal, and fails on a model with no row (tests/test_validity.py judges a lift 99 and 101 mV past the range on both sides). The stimulus_1v96 fault sets VPWR to 1.96 V on the schematic's transient bench and must fail the scan. The validity rows of the retention, pulse and versus benches wait for those benches. The schematic check exists. ``anshift schematic-check`` reports the highest and lowest internal node voltages at tt and ss, of the schematic and of the extracted layout. The schematics and the extracted layouts of all four drawn cells meet the internal bounds. The layout of anshift_tspcdff_1 with full-height li1 on its diffusion contacts did not, and the short contacts of the negotiated-congestion router removed that miss (doc/schematic.md, section "Simulation after layout"). The schematic reader refuses unknown device types, widths under 0.42 um and lengths under 0.15 um (tests/test_netlist.py).
   * - 4
     - One ngspice process per measurement pays the 7.7 s model load each time, about 14 h for the 15,600 measurements of 18 cells at 2 corners on 2 cores.
     - high
     - One process per cell and corner with a .control loop, many cell copies per transient and a 10 ps maximum step. Time the stage on two cores before more cells are added (anshift architecture, Characterisation).
     - ``anshift characterize`` runs one job per cell and corner, each of its five decks in an ngspice process of its own, and ``make test`` runs one job per core. Each transient holds one copy per table point or search candidate, at a 10 ps maximum step. The searches run in three transients, one per clock slew, each stopping when its own searches are done. "CI times", section "Characterisation on two cores", gives the stage's time and the estimate for 18 cells, which is over the 10 to 20 minutes that the plan allows.
   * - 5
     - lclayout draws every gate alike, so the raw layout carries no HVTP or LVTN. A cell with pfet_01v8_hvt then extracts as pfet_01v8 and fails LVS.
     - high
     - One threshold flavour per polarity per cell, and the finish step covers the band with the marker the schematic names. Mixed flavours wait for a cell that needs them (anshift architecture, Synthesis).
     - The schematic reader refuses mixed threshold flavours in one band (tests/test_netlist.py). The finish step covers the pMOS band of anshift_tspcdff_1 with HVTP, and signoff's lvs check of that pfet_01v8_hvt cell covers the finding.
   * - 6
     - Magic writes LEF pins in its own port order, which differs from the order of the .subckt line, and signoff requires the two to agree. No step knew the schematic's order.
     - medium
     - The views script tech/magic/views.tcl numbers Magic's ports in the .subckt order before ``lef write`` (anshift architecture, Views).
     - signoff's lef and lvs checks of anshift_tspcdff_1.
   * - 7
     - The pending row ``anshift:drc:anshift_tspcdff_1*`` matched both the hd and the dh cell. A planted 0.05 um met1 sliver in the hd cell showed as open and the run exited 0.
     - medium
     - One pair of rows per cell and check (``CELL`` and ``CELL/*``), each removed when that cell is drawn (anshift architecture, Specification).
     - The first issue removed the hd rows of anshift_tspcdff_1 for drc, abutment, lvs, pex, lef and original, and the run still ended OPEN, not FAIL. The second removed the rows of anshift_tspcdff_1_dh for the same checks once each passed, and kept the rows of every cell not yet drawn. The run still ends OPEN.
   * - 8
     - Retention was judged at tt and ss only, yet ff at 100 C leaks most. A textbook TSPC held about 4.7 times shorter at ff than at tt, so a cell passing at tt could fail at ff unseen.
     - medium
     - Bound retention at 500 ns at 100 C at tt and ss until ff is characterised, and keep ff as a pending row (anshift architecture, Specification).
     - Not built yet. The retention bench will carry the retention rows of every TSPC cell. The pending row ``next:corner:ff`` stands for the missing corner.
   * - 9
     - Area goals were the kit's areas cut to one decimal, which ruled out a cell of the kit's own size by one site (spdff_1 at most 20.0 um2 against 20.0192).
     - medium
     - Bounds at whole sites of 1.2512 um2 with a sliver of slack (anshift architecture, Specification).
     - The specification's bounds are whole sites. signoff's goals check reads anshift_tspcdff_1.area_um2.
   * - 10
     - Some dh goals were tighter than the hd bound allows. A plat_1 of 11 hd sites needs at least 6 dh sites (15.014 um2) against a 15.0 um2 bound.
     - medium
     - A dh cell may be as large as its kit counterpart or half its hd bound rounded up to a dh site plus one dh site, whichever is larger (anshift architecture, Specification).
     - The specification's dh bounds follow this rule. signoff's goals check judges each dh cell once it is drawn. anshift_tspcdff_1_dh is 7 dh sites, 17.517 um2 against its 20.020 um2 bound, and anshift_tspcdff_2_dh is 11 dh sites, 27.526 um2, a listed miss.
   * - 11
     - The validity scan's raw files had no budget. A 9 ns run at 10 ps writes 0.7 MB, some 11 GB over the characterisation, and one 10 us retention run at 10 ps writes 0.74 GB.
     - medium
     - Each worker scans its raw file and deletes it. Retention runs use a 1 ns maximum step after the last edge (anshift architecture, Characterisation).
     - Every run of ``anshift schematic-check``, ``anshift characterize`` and ``anshift second-check`` saves only the nodes of anshift devices and those its measures read, scans its own raw file and deletes it (anshift/checks/validity.py). "CI times", section "Characterisation on two cores", gives the size of build/ after a full CI run.

Router and energy review
------------------------

R1, R4 and R5 are covered so far. R2 (the pulse bench) and R3 (the clock energy check) wait for the parts that carry them.

.. list-table::
   :header-rows: 1
   :widths: 3 30 6 28 33

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - The hold-margin row paired the smallest clock-to-Q of a table with its largest hold, and the TSPC flip-flop raced itself even when the row was paired correctly (Q rose 134 ps after CLK, while D had to stay low for 153 ps).
     - high
     - A race bench of two cells of one kind on one clock edge, at tt and ss and at clock slews of 10 ps and 1.5 ns, with the margin paired at the same slew and data sense. Change the TSPC circuit until it passes, first as a case of the schematic check (anshift architecture, Characterisation).
     - ``anshift schematic-check CELL --race`` chains two cells through a wire of 100 ohm and 1 fF and runs every case at tt and ss, for a second cell that keeps its value and one that must change it. It fails a wrong capture and a margin under 20 ps, and tests/test_schematic_check.py covers its limits. The 13-device TSPC failed it. anshift_tspcdff_1 and anshift_tspcdff_2 now carry MN7 and MP8 and no MP5, and both pass in ``make schematic`` (doc/schematic.md gives the margins). The race row of the extracted netlists belongs to the characteriser and is not built.
   * - R4
     - A conflict limit bounds no total time in CP-SAT, and a model built from a set of net names changes with PYTHONHASHSEED, which a test in one process cannot see.
     - medium
     - Stop at a fixed deterministic time, accept a feasible answer at the limit, cap the placements per cell, keep a wall-clock watchdog that only fails, build the model in sorted order, and test two fresh processes with different PYTHONHASHSEED (anshift architecture, Synthesis).
     - The negotiated-congestion router that replaced CP-SAT has no solver limit. It stops after a count of 60 iterations, the placer yields at most 20 placements per cell, and the path search, the net order and every tie are deterministic. tests/test_router.py builds anshift_tspcdff_1 in two fresh processes with PYTHONHASHSEED 1 and 2 and compares the GDS, the pin file and the placement file byte for byte, and routes a placement with one iteration to a failure that names the nets that still clash and draws no layout. ``make layout-CELL`` and ``make retarget-CELL`` run under a watchdog of 3000 s. The synthesis times are in doc/ci_times.md.
   * - R5
     - Compacting the dh cell by rule spacings moves strips off the li1 track grid, and with the column order and tier split fixed a failed dh solve had no next step.
     - medium
     - Compact only in whole 0.46 um sites. On a failed dh route, try the next tier split, then one empty column at the cut, then fail and keep the placement file (anshift architecture, Retarget to double height).
     - The retarget pass moves blocks in whole sites only (tests/test_retarget.py, test_compact_moves_whole_sites and test_compact_keeps_a_break_between_blocks). It routes each split with the same router as the hd cell. With every routing made to fail, it tries its three best splits and then the best one a site wider, fails, and keeps the placement file with four failures (test_failed_routing_tries_each_split_then_a_wider_one). A routing that the finish step refuses counts as a failed try. The pass also ranks splits whose tiers are placed anew by the hd placer, which the plan does not name, because in a trial with splits in hd order only, none of anshift_tspcdff_1 routed within 8 sites.

Second review
-------------

Each case names the part that must follow the rule and the pending row that stands for it until that part exists.

.. list-table::
   :header-rows: 1
   :widths: 3 12 35 12 38

   * - #
     - title
     - case
     - status
     - rule
   * - 1
     - hold overwritten by the pulsed latch
     - anshift_plat4_1 stays open for its whole internal pulse (100 to 500 ps after CLK), so a D edge at 300 ps passes the clock-to-Q test and is then written through, and the bank keeps the old value. The true hold time is near 500 ps.
     - built for the flip-flops, which fail it once CLK stays high past the searches' window

       The characteriser's searches fail a candidate whose clock-to-Q grows by more than 10 %, whose Q crosses half supply a second time after the measured edge, or whose Q ends more than 10 % of the supply from the captured value, through 3 ns of CLK high, the falling clock edge and at least 1 ns after it. The copy has no next rising edge, so the window stops short of the one the rule names. tests/test_characterize.py judges the push-out bound, the second crossing and the capture band in the Python judgement of the search lines, which every run applies after the ngspice loop. The race deck's lone cells turn D back at the Liberty hold and must keep the captured value. The pulsed latch, whose pulse closes after the clock edge, is not drawn yet.
     - In the characteriser, a hold or setup candidate passes only if clock-to-Q grows by less than 10 % and Q keeps the captured value, with no second transition, from the close of the pulse to the next active clock edge. Pending row ``review:hold_overwrite``.
   * - 2
     - retention with D held
     - A TSPC bench that keeps D at its captured value keeps X driven, so Y leaks only through an off nMOS. When D changes after the edge, as it does in use, X floats, leaks up through the off clocked pMOS and turns on Y's pull-down, so Q flips much sooner.
     - not built yet (the retention bench)

       The retention probe of ``anshift schematic-check`` runs this case on the schematic of anshift_tspcdff_1, with D turned over 0.5 ns after the last edge. Q held for the whole 2 us window at 100 C at tt and ss. Layout parasitics are not in that run.
     - The retention bench takes the worst case over both clock phases, both stored values and both D levels, including D changed just after the hold time and kept there while the clock is stopped. Pending row ``review:retention_d_change``.
   * - 3
     - no closing edge at GATE
     - The Liberty view of anshift_pulsegen_1 models only the rising output edge, so timing analysis checks nothing against the edge that closes a latch. Treated as a clock buffer, GATE closes at half the clock period and late D passes as time borrowing long after the latch has shut.
     - not built yet
     - The pulse generator's Liberty view models both output edges as launched by the rising CLK, with the measured pulse width between them. An OpenSTA test makes both late and early D at a pulsed latch violate. Pending row ``review:pulse_closing_edge``.
   * - 4
     - retention of the pulsed latches
     - You may stop the clock of plat_1, plat_2 or plat4_1, yet only the TSPC cells and spdff_1 have retention rows. A latch drawn without its keeper passes every row and loses its bit with the clock gated for microseconds.
     - not built yet
     - The pulsed latches are static cells and hold their state with the clock stopped for 10,000 ns at 100 C, as spdff_1 does. The project's configuration adds this row for plat_1, plat_2 and plat4_1 in both templates, each pending until its bench and cell exist.
   * - 5
     - pulse margin without mismatch
     - Only plat_1_pulse_margin is judged over mismatch samples. A plat4_1 sample with a fast delay chain and a weak latch can have a margin of 10 % while its nominal row passes.
     - not built yet
     - The project's configuration adds, for each of the other five pulse-margin rows, a row with 30 mismatch samples on the same figure, pending until its bench and cell exist. The bench measures the pulse and the minimum write pulse on the same sample.
   * - 6
     - clock energy at the CLK pin
     - The kit flip-flop charges its clocked gates from VPWR, but a TSPC cell's clocked gates load the CLK pin and draw from the clock driver. With 20 fJ and a 2 fF pin for the kit against 15 fJ and a 6 fF pin for TSPC, the ratio is 0.75 from the supply alone and 1.30 with each pin's C V squared.
     - not built yet
     - The versus bench adds the energy delivered into the CLK pin in each cycle to each cell's supply energy. The figure is the worse ratio of D held at 0 and D held at 1, since D at 1 avoids the toggling of the precharged node. The limits stay. Pending row ``review:clock_pin_energy``.

Cell style, router and block review
-----------------------------------

C1 and C5 are covered so far.

.. list-table::
   :header-rows: 1
   :widths: 3 30 6 28 33

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - C1
     - The CI estimates added up to 43 minutes on two cores against an aim of 30. signoff runs every bench deck once per corner and mismatch sample, each run loading the models for about 7.5 s, so a race deck per cell and corner with a hold search inside costs an hour on two cores by the schematic stage's own rate.
     - high
     - Every bench deck holds every cell that its rows judge, the race deck is one fixed transient per corner with the hold from the Liberty file, and the characteriser stays under 10 minutes on two cores (anshift architecture, CI).
     - The race deck holds the pairs and lone cells of every drawn flip-flop in one transient per corner. The race case runs on a schematic only while its cell has no layout. Every simulation stage runs one ngspice process per core. The characterisation stage took 845 s on two cores in run O, over the 10 minutes, and doc/ci_times.md gives every stage of runs O and P and names what would bring the stage back.
   * - C5
     - A present-congestion factor that starts at zero and grows by a ratio stays zero, so two nets with equal alternatives move together for ever and the cell fails after its iterations.
     - low
     - The factor is zero in the first iteration only, then starts at 0.5 and grows by 1.3 to 1.5 each iteration, as in VPR.
     - anshift/layout/route.py starts the factor at 0.5 in the second iteration and raises it by 1.4 in each one after. In tests/test_router.py two nets, each with a mirror-image alternative of equal cost, settle apart in 3 iterations, and with the factor started at zero they swap sides together in every iteration and fail after 60.

Characterisation findings
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 3 40 30 27

   * - #
     - finding
     - fix
     - test that covers it
   * - L1
     - Searches stopped within 3 % of the ramps, so setup and hold at 1.5 ns slews lay up to 84 ps safe.
     - Stop within 1 ps or 2.5 %, at a 10 ps step.
     - second-check sweeps at 1.5 ns slews
   * - L2
     - High-pulse copies kept CLK low 0.5 ns before the pulse, so widths at ss lay up to 67 ps wide.
     - 2 ns of the other phase before each pulse.
     - second-check sweep after 10 ns low
   * - L3
     - Every flip-flop loses a 1 held from the Liberty hold of D falling past 3 ns of CLK high, tspcdff_1 fails its dfxtp_1 rows, and the kit columns used other models.
     - The documents say so.
     - pending rows
