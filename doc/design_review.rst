Design review findings
======================

The plan of the library was read by three reviewers, each hunting one kind of failure (ordinary
operation, limits and mode changes, budgets), and later by a fourth reader who added the cases
R2-1 to R2-4. This table keeps each finding with the test or run that covers it. A test that does
not exist yet says so, and the missing part stands in ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 26 35

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - 1
     - The hold floor taken at the least leaky hot corner (mos_ss, 1.08 V, 125 C leaks about half
       of mos_ff, 1.32 V, 125 C), while the pin that floats longest is the third divide-by-2
       stage at CLK_IN/20, so the SDC could accept a slowest period several times too long.
     - high
     - hold_floor on every TSPC cell that the block clocks, at typ, slow, typ at 1.32 V and
       125 C, and our own run at mos_ff, 1.32 V, 125 C. The SDC test goes pin by pin with the
       longest phase, the worst corner and a margin of 2.
     - Not built yet: the hold_floor bench (``plan:bench:hold_floor``) and the SDC test
       (``plan:block:sdc_hold_floor``).
   * - 2
     - At the falling clock edge the stage-three NMOS on CLK still conducts while Y precharges,
       and a high QN loses charge (about 0.3 to 0.6 V on 3 fF at a 300 ps edge).
     - high
     - Glitch bench on both edges with Q and QN probed, clock_slew with QN held through falling
       edges, both also at mos_ff, 1.32 V, -40 C. The precharge PMOS and the stage-three NMOS
       are sized for the race (0.42 um and 0.30 um in og_tspc_dff_2), with one hand calculation
       of the droop.
     - The sizes of og_tspc_dff_2 were chosen from schematic-level sketches at tt, ss and ff,
       which are not kept as a bench. The glitch and clock_slew benches and the hand
       calculation are not built yet (``plan:bench:glitch``, ``plan:bench:clock_slew``).
   * - 3
     - A 10 kHz flop run at 125 C stops with "timestep too small" on the floating node between
       the stage-one PMOS, so the paper bench and the hold-floor search fail CI at the slow
       corner.
     - high
     - A solver setting found and pinned by a pytest case on that exact run and placed in
       ``[spice]``. Searches step down from a passing point and stop one step after the first
       failure. An aborted run stays a failure.
     - Not built yet (``plan:spice:solver_125C``, ``plan:bench:paper``).
   * - 4
     - ORFS synthesis ends with ``check -assert``, which counts each three-state output on OBS
       as a conflicting driver, so no ODB is written.
     - high
     - Our own Yosys step whose netlist ORFS takes through SYNTH_NETLIST_FILES.
     - Not built yet (``plan:block:single_driver``, ``ogee:routed:run``).
   * - 5
     - ORFS ``remove_buffers`` deletes og_clkbuf_8, and repair can swap og_tspc_dff_2 for
       og_tspc_dff_4.
     - high
     - ``set_dont_touch`` on every og\_ instance in PRE_FLOORPLAN_TCL.
     - Not built yet (``plan:block:master_count``).
   * - 6
     - Characterisation wrote straight into the committed ``lib/``, so the rebuilt check
       compared a file with itself.
     - high
     - Generators write only under ``build/``, ``make views`` copies into the committed
       folders, CI never runs it, and ``[[rebuilt]]`` compares the two.
     - ``ogee lef`` and ``ogee char`` write only under ``build/``, ``make views`` copies the
       LEF, Liberty and Verilog into ``lef/``, ``lib/`` and ``verilog/``, and the three rebuilt
       entries of ``signoff run`` compare each committed folder with its twin.
   * - 7
     - The CI budget's 2-core column added up to 59 of 60 minutes before installs and pytest.
     - high
     - A 45-minute budget with install and pytest rows, benches run once inside ``signoff``,
       each bench's ``minutes`` at twice its measured time.
     - ``.ci/run`` prints the wall time of install, pytest, build and ``signoff run`` with the
       core count on every run. No bench exists yet.
   * - 8
     - Listing all twelve cells made the build stop on the first cell with no schematic, so CI
       could never reach SIGNOFF OPEN.
     - medium
     - Only drawn cells (schematic and generator present) are built. The configuration keeps
       every cell, which fails into its pending rows.
     - ``tests/test_config.py``: the drawn cells and the pending rows together cover the
       configured list, and no drawn cell hides under a row.
   * - 9
     - One session per corner meant about 15,000 transients and the memory of two sessions.
     - medium
     - Plots destroyed after each measurement, 5 by 5 delay and 3 by 3 constraint tables, kit
       cells only at the comparison points, and a 200-run calibration deck timed first.
     - ``tools/calibrate_char.py`` times a 200-run session, and ``doc/characterisation.rst``
       records it with the run count, wall time and peak memory of each corner's session.
   * - 10
     - A TSPC clock max_transition set at the measured tolerance puts the last column of every
       CLK table at the failure cliff, and nothing held the block's clock pins to it.
     - medium
     - max_transition at half the smallest tolerance over the corners, with a spec row that the
       tolerance is at least twice max_transition.
     - ``ogee char`` fails when the smallest clock slew tolerance over typ, slow and our own
       fast run is under twice CLK's committed max_transition, and the spec row
       ``clock_slew_margin`` holds the ``clock_slew`` bench to the same margin at both corners.
       The OpenSTA test on the routed block is not built yet (``plan:block:clock_slew_sta``).
   * - 11
     - Two corners run in parallel, and if slow aborts after typ has been moved into place, the
       views mix two layouts.
     - medium
     - Every corner's files are written to temporary names and moved together at the end.
     - ``tests/test_char_views.py`` plants a deck that ngspice cannot run in the slow corner's
       session and finds every Liberty and Verilog view unchanged byte for byte, after the
       typical session has run to its end.
   * - 12
     - The kit's NWell lower edge is 1.75 um in most cells but lower in some flops (1.65 um in
       sg13g2_dfrbpq_2), so a template test that rereads "the kit" is ambiguous.
     - low
     - The reader reports the spread and takes the majority over named cells.
     - ``tests/test_template.py`` rereads the named kit cells and compares with the committed
       template, and checks the spread names sg13g2_dfrbpq_2. The abutment check of
       ``signoff run`` places og_tspc_dff_2 beside kit cells.
   * - R2-1
     - clock_slew only runs a divide-by-2, which never holds D=0 and Q=0 through a slow rising
       edge. There the stage-three pull-down drains QN while the precharge PMOS still holds Y
       high against stage two, so QN droops and Q may pulse.
     - high
     - The precharge PMOS of og_tspc_dff_2 was cut from 0.84 um to 0.42 um, so that stage two
       overcomes it earlier on a slow edge. clock_slew adds rising edges with D=0 and Q=0 and
       holds Q and QN within 10% throughout, and glitch runs at max_transition, for every TSPC
       cell.
     - The case holds. Short runs of the extracted cell (D and Q low, one slow rising edge) showed
       the QN droop passing 10% at the fast corner for slower edges, and less so after the
       precharge PMOS was made weaker. Q itself stayed near ground. The bench rows are not built
       yet (``plan:review2:rising_edge_slew``), and this state will set the clock slew tolerance
       at the fast corner.
   * - R2-2
     - The 5% clock-to-Q rule accepts a hold time after which X floats a few hundred mV above
       ground, the stage-two NMOS leaks, Y drains and Q falls back later in the phase.
     - high
     - A setup or hold point is accepted only if X, Y and QN also settle within 10% of their
       rails and Q holds to the end of the longest allowed phase.
     - The case holds. In short runs of the extracted cell at mos_ff, 1.32 V and 125 C, with a
       slow clock edge and a 30 ns clock-high phase, Q held when D fell long after the edge, but
       not when D fell just before the clock's midpoint, where clock-to-Q had not grown by even
       1% and the 5% rule would accept the point. X was left floating above ground there. The
       characterisation's searches require Q to end within 10% of the captured value, but they
       do not yet check X, Y and QN or hold Q to the end of the longest phase
       (``plan:review2:hold_acceptance``).
   * - R2-3
     - LEF abstracts left Metal2 inside a cell out of OBS, so a router could cross a strap and
       short two nets.
     - high
     - Every shape on every routing and via layer that belongs to no pin is written under OBS.
     - ``tests/test_lef.py`` draws a cell with an internal Metal2 strap and its Via1 and checks
       both under OBS. og_tspc_dff_2 itself uses Metal1 only.
   * - R2-4
     - max_transition comes from the clock_slew bench, which runs only inside ``signoff run``
       after Liberty and the block are built, so a layout change can leave a stale limit.
     - medium
     - max_transition becomes a committed input, and clock_slew must pass at twice it for every
       TSPC cell at every corner. The SDC test runs after hold_floor.
     - CLK's max_transition of og_tspc_dff_2 is committed in ``cells/char.toml``, and ``ogee
       char`` fails when the clock slew tolerance at typ, slow or our own fast run is under twice
       it. Only og_tspc_dff_2 is drawn, so the other TSPC cells come under the same rule when
       they are drawn. The SDC test is not built yet (``plan:block:sdc_hold_floor``).
