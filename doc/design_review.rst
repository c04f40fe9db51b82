Design review
=============

The table below follows the design review of the plan (Design review of the
architecture). It has one row for each finding, DR-1 to DR-12. Each row names
the test or run of this repository that covers the finding, or says "not
covered yet" and gives the part of the plan (Edpal architecture) that will
cover it. When a row names a test or a signoff check, you can repeat it with
``make test``.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR-1
     - serious
     - Magic extracts a 0.36 um nfet under ``areaid.standardc`` as
       ``sky130_fd_pr__special_nfet_01v8``, which Netgen does not equate
       with ``sky130_fd_pr__nfet_01v8``, and the kit has no ngspice model
       for ``nfet_01v8`` under 0.42 um. A CDL that names ``nfet_01v8`` at
       W = 0.36 therefore fails LVS on device kind and cannot be simulated.
     - A schematic names ``sky130_fd_pr__special_nfet_01v8`` for an nfet
       under 0.42 um and ``sky130_fd_pr__nfet_01v8`` for one of 0.42 um or
       more. The delay study takes its per-square figures only from devices
       of 0.42 um and up.
     - ``tests/test_cdl.py`` reads every committed CDL and refuses either
       wrong pairing, with cases just below and just above 0.42 um.
       Signoff's lvs runs on every cell, and ``edpal_inv_1`` (an
       ``nfet_01v8`` at 0.42 um) passes it. The delay study part is not
       covered yet (Edpal architecture, section Delay model study).
   * - DR-2
     - serious
     - With A low, a low on B leaves ``edpal_gdif1_1`` at a weak low near
       the switching point of ``edpal_inv_1``. The review gave 0.79 V at
       tt, 0.74 V at ss and 0.91 V at the kit's ``sf`` section 1 ns after
       the edge. The receiver margin deck of this repository
       (``edpal.char.margin --weak-low-ns 1``, now ``edpal.study.margin``,
       run on 2026-12-19) gives 0.731 V, 0.636 V and 0.808 V there, and
       0.689 V, 0.587 V and
       0.775 V at the stated 2 ns settle time (``make margin``,
       ``doc/characterisation.md``). The review put the switching point of
       ``edpal_inv_1`` near 0.8 V (0.79 V at ``sf``), so at ``sf`` the next
       inverter reads a 1. The review also found that a
       B-path ring of gdif1_1 and inv_1 then runs at about 70 ns instead of
       2 to 3 ns, and that static timing misses such a ring by about +86%
       because NLDM tables cannot show the slow tail. Those two figures
       have not been repeated here.
     - A new receiver, ``edpal_rinv_1``, has a high switching point and an
       nfet keeper, and its switching point must clear gdif1_1's stated
       highest low by at least 0.1 V at every corner. The stated swing
       carries a settle time. The gdif1_1 acceptance ring is driven through
       A with B tied high, and a second ring through B reports stretch rows.
     - Partly covered. ``tests/test_margin.py`` runs the receiver margin
       deck (``edpal.study.margin``) at all five corners and asserts a low
       and a high margin of at least 0.1 V at tt and ss. The ff and sf
       corners miss and stand in ``signoff/pending`` with their numbers.
       The ``rings`` bench is not built yet.
   * - DR-3
     - serious
     - The order of central cells, then their routed block, then the other
       cells deadlocks. The routed block was the whole test macro, which
       needs ``conb_1``, ``buf_2``, ``einvp_1``, ``inv_4`` and
       ``tgxor2_1``, and those cells were to wait for the block.
     - The first routed block is the rings block with only the central cells
       and ``edpal_rinv_1``. Signoff's ``routed`` item stays pending until
       every row cell is drawn.
     - Not covered yet by a run. The first routed block will be the rings
       block with the central cells and ``edpal_rinv_1``, and the
       ``routed`` item stays in ``signoff/pending`` until every row cell is
       drawn (Edpal architecture, section Test macro).
   * - DR-4
     - serious
     - ``edpal_npmux2_1`` built from minimum devices fails at the kit's
       ``fs`` section (slow nfet, fast pfet). The inner node reaches only
       0.90 V against a 0.99 V switching point, and the pass nfet cannot
       pull the node back below that point against the keeper. At ss the
       restore margin is -15 mV at 1 ns, while the CI runs at tt and ss show
       0.3 to 0.5 V of margin and never find the fault.
     - The pass nfet, the restoring inverter and the keeper are sized
       against ss and ``fs``, the keeper may take a longer channel, and both
       margins are printed. The plan also notes that the kit's ``sf`` and
       ``fs`` sections are named against their letters.
     - ``tests/test_ratio.py`` runs the ratio deck (``edpal.study.ratio``,
       ``make ratio``) at all five corners, on the cell's schematic in the
       unit tests and on its extracted netlist in the build tests, and
       requires 0.1 V on both margins at each. A stated level that a corner
       misses must stand in ``signoff/pending``. The same test runs the deck
       on the minimum devices of the finding (``tests/cases/ratio/minimum.cdl``)
       and requires it to miss. There the high margin at 2 ns is 5 mV at ss
       and -61 mV at ``fs``, and the low margin at ``fs`` is -26 mV. The
       sizing sweep (``make sizing``) set the cell to 0.44 um pass nfets,
       three 0.44 um restoring nfet fingers, a restoring pfet of
       0.42/0.25 um and a keeper of 0.42/0.3 um. The tables are in
       ``doc/characterisation.md``.
   * - DR-5
     - serious
     - If one chain swing is stated for every corner, ``sf`` sets k while
       the faults run only at tt and ss. For gdif1_1 chains with a 1.00 V
       limit k is 2, and with one restorer removed the 4-stage segment
       reaches 0.891 V at tt and 0.841 V at ss. Both still pass, and the
       fault is never caught.
     - A chain's figure is the margin between the worst level at a restorer
       input and that restorer's own switching point at the same corner, and
       it must be at least 0.1 V. k is the largest stage count that keeps
       the margin at tt and ss, so a segment of 2k stages always fails at
       the corner that set k.
     - Not covered yet. The ``chains`` bench and the restorer fault will
       cover it (Edpal architecture, sections Benches and acceptance,
       Choosing k and Planted faults).
   * - DR-6
     - moderate
     - The macro needs k to place its restorers, but k was to come from a
       study on the extracted macro. No step extracted the macro, and a
       committed k was never derived again.
     - The study runs on a netlist of extracted cells before the macro is
       built and writes ``macro/chains.yaml``. A unit test derives k again
       at tt and ss, and a macro extraction step follows place and route.
     - Not covered yet. ``make study`` and the k test will cover it (Edpal
       architecture, section Choosing k).
   * - DR-7
     - moderate
     - ``make test`` ran the default build, which contained ``signoff run``
       and ``make corners``, and then ran signoff again. This took about
       70 minutes against the 60-minute limit and ran ff, fs and sf in every
       CI run.
     - ``make test`` runs pytest, build steps 1 to 7 and one
       ``signoff run``. Views, corners and studies have targets of their
       own.
     - ``make test`` runs the unit tests, the build steps, the tests that
       need the built library and one ``signoff run signoff/edpal.toml``.
       Views, corners and studies are separate targets, and ``.ci/run``
       prints the time of each stage and of each cell's characterisation in
       the CI log.
   * - DR-8
     - serious
     - A pin capacitance taken from the full-swing charge made static timing
       9.9% slow at tt and 9.1% slow at ss on a plain inverter chain,
       because the next gate's Miller and pfet charge arrives after the
       driver's 50% point. That error alone uses the whole 10% ring budget
       before any wire or enable stage is added.
     - Pin capacitance is the charge delivered up to the delay threshold,
       clamped to signoff's bound of 1.35 on the pin's own full-swing value.
       The driver edge is taken from an inverter inside a chain in steady
       state, and the inv_1 ring decides between the two definitions.
     - Partly covered. The chain bench (``make chains-sta``, run by
       ``make test``) times a ring of nine ``edpal_inv_1`` on extracted cells
       against OpenSTA. With the charge to the 50% point it read 10.2% to
       5.9% short at tt, and with the full-swing charge 5.3% to 0.1% long, so
       ``edpal.char`` now writes the full-swing charge for every pin
       (``make chains-steps``, Modelling steps in
       ``doc/characterisation.md``). The driver edge comes from an
       ``edpal_inv_1`` chain at tt (``tech/driver_waveform.yaml``), and a
       straight ramp gives larger errors on the same rings. The routed
       inv_1 ring is not built yet (Edpal architecture, section Test macro).
   * - DR-9
     - serious
     - An ``edpal_tgmux2_1`` ring through A0, driven by ``edpal_inv_1``, was
       23% (tt) and 27% (ss) slow in static timing with a straight ramp,
       7.5% slow with the capacitance fix and 12% slow with 3 fF of wire.
       The planned fallback moved about 19 ps of back-loading into arcs of
       27 to 38 ps, which put them 50 to 70% away from an ideal-source
       re-simulation, and blamed signoff for it in a ``tool:`` row.
     - The fallback is dropped, and every Liberty table stays consistent
       with an ideal-source re-simulation. The pin-capacitance definition is
       tried first, then receiver-capacitance tables indexed by load if
       OpenSTA is shown to use them. A ring that still misses keeps its row
       pending with the measured error.
     - Partly covered. The tables of ``edpal_inv_1`` and ``edpal_tgmux2_1``,
       through-arcs included, agree with signoff's ideal-source
       re-simulation (signoff's ``arcs`` check at both CI corners). The
       chain bench sets the ``max_capacitance`` of X to the largest load at
       which none of its rings through X reads more than 10% short (3.17 fF
       at tt, 5.14 fF at ss), and the tgmux2_1 ring reads 1.2% and 6.8%
       short at 0 and 1 fF per net at tt.
       ``tests/test_receiver_capacitance.py`` shows that this machine's
       OpenSTA leaves the driver's delay unchanged by receiver-capacitance
       tables. The routed ``rings`` bench is not built
       yet (Edpal architecture, section The stated driver).
   * - DR-10
     - serious
     - A 2,000-transistor RC netlist took 2.5 to 3 s of run time for each
       simulated ns. A flat macro with its array readout (256 ns), its rings
       (50 to 110 ns) and two faults that repeat the whole place and route
       came to 60 to 70 CPU-minutes against a 35-minute sign-off budget.
     - The macro is made of three blocks (rings, chains, array) from the
       start, and each is extracted and simulated alone. Ring periods stay
       under 5 ns at ss, and bench times are recorded in the CI log.
     - Not covered yet. The split into three blocks and the bench times in
       the CI log will cover it (Edpal architecture, sections Test macro and
       Budgets).
   * - DR-11
     - moderate
     - A poly contact needs 0.235 um to pdiff (licon.9 with psdm.5a) and not
       0.19 um, so a contact in the 0.52 um channel needs 0.595 um. Split
       poly for two gate nets in one column needs about 1.08 um, so the
       second gate contact of a transmission gate must sit beside the
       diffusion.
     - The template table carries the corrected spacing, and the width
       targets count the extra contact column.
     - Partly covered. The template places the poly licon of a gate contact
       190 nm above the ndiff below it and 110 nm below the psdm edge (psdm
       from y = 1.075 um, pdiff from 1.20 um), and ``edpal_inv_1``, whose
       gate contact sits beside the diffusion, passes signoff's drc. The
       ``tgate`` template splits the poly of a column by running the nfet
       gate out on a channel track and taking the pfet gate up to a band or
       a licon above the pfet, and ``edpal_tgmux2_1`` (9 sites) passes
       signoff's drc, abutment and lvs. ``edpal_tgxor2_1`` is not drawn
       yet.
   * - DR-12
     - moderate
     - The 7-site target for ``edpal_tgxor2_1`` was wrong. At 8 sites the
       cell is 8,758,400 nm2, exactly the area of xor2_1, and the two
       floating-point products differ in the last digit. The claim that any
       rail up to 0.60 um leaves tracks 1 to 5 free was also wrong, because
       a via1 pad beside a 0.60 um rail is only 0.08 um away from it.
     - tgxor2_1 may take 8 sites, and areas are compared in whole nm2. The
       rail text claims only what a 0.48 um rail gives.
     - Partly covered. Signoff's goals check compares areas with the locked
       limits in whole figures. In this repository's signoff run
       ``edpal_inv_1`` is 3.2844 um2 against 3.7536 um2 and the tap is
       1.0948 um2 against 1.2512 um2, and the rail is 0.48 um wide. The area
       report and its unit test (tgxor2_1 at 8 sites) are not built yet, so
       that part is not covered yet (Edpal architecture, section Views).

Second review
-------------

A second reading of the plan found cases 1 to 5, a re-simulation of the Liberty tables found case 6, and runs outside the benches, at -40 C and through B of ``edpal_gdif1_1``, found case 7. The table gives how this repository answers each.

.. list-table::
   :header-rows: 1
   :widths: 4 40 40

   * - case
     - failing case
     - answer
   * - 1
     - A mapper would use ``edpal_gdif1_1`` for every AND-type function and
       let any cell read its weak low.
     - Both GDI cells are ``dont_use`` in every Liberty file. The Yosys map
       ``lib/edpal_gdi_map.v`` places gdif1_1 only with ``edpal_rinv_1``,
       and ``edpal.check.gdi`` refuses any other reader on its Y
       (``tests/test_gdi_check.py``).
   * - 2
     - Ring outputs leave the macro undivided, faster than shuttle pads
       can carry.
     - Not built yet. The divider comes with ``edpal_rings``.
   * - 3
     - The keeper pulls a poor low to 0 V before the bench reads it, so any
       chain that switches passes.
     - The margin deck holds the keeper's gate at VGND for a falling input
       and at VPWR for a rising one. The chains bench and the swing study,
       which must do the same, are not built yet.
   * - 4
     - Static timing leaves out the load that a pass input's driver charges
       through the pass device.
     - The chain bench times rings of extracted cells at 0, 1, 3 and 6 fF
       per net against OpenSTA at both corners and sets ``max_capacitance``
       on each pass output to the largest load at which none of its rings
       through that output reads more than 10% short, never below its
       reader's pin capacitance plus 1 fF (``tech/load_limits.yaml``,
       ``doc/characterisation.md``).
       Every ring that misses the 5% goal stands in ``signoff/pending``.
   * - 5
     - A rising input must lift ``edpal_rinv_1``'s input past its switching
       point against the keeper, worst at sf.
     - The margin deck drives B through ``edpal_inv_1`` with the keeper held
       on and asks for 0.1 V above the switching point. A 0.15 um keeper held
       the input at 0.17 V at tt, so the keeper is now 1 um long. The margin
       is 0.21 V at sf and misses by 2 mV at ff, which stands in
       ``signoff/pending``.
   * - 6
     - A step cap set by a slow input edge skipped over a fast output edge.
     - The step is also capped by the output edge, and ``make fine-step``
       re-simulates slow-slew entries with a 0.2 ps step.
   * - 7
     - The README named no corners, and bounded timing by
       ``max_capacitance`` on rings the chain bench lacks, through B.
     - The README names the five corners checked, the failures at -40 C, and
       that nothing bounds timing through B.
