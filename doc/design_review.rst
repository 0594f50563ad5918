Design review table
===================

This is the library's review table. It holds every failing case raised against the design,
with its severity, its fix and the test or run that covers it. The rows come from the design
review of the library architecture (R1 to R9), the review of the revision after edff_1 (F1 to
F4) and the second review of the plan (C1 to C5, whose runs are given below). Every fix is part
of the Ivmon library architecture.

F1 to F4 keep the severity that their review gave them. The other rows are rated by one rule.
A row is high where a sign-off check, the block flow, the CI budget or a user's timing would
fail, or where such a failure would pass unseen. It is medium where a figure or model would
mislead while every check passes.

Where the part that covers a row is not built yet, the cover names that part and its row in
``signoff/pending``, and the row is open until the part lands.

.. list-table::
   :header-rows: 1
   :widths: 22 8 35 35

   * - Finding
     - Severity
     - Fix
     - Cover
   * - R1. Pin access judged at one track phase
     - high
     - ``ivmon.pinaccess`` counts the met1 track crossings of each pin at all 17 x phases in
       N and FS, and fails a pin with fewer than two at its worst phase.
     - Covered. ``tests/test_pinaccess.py`` checks a pin that passes at every phase
       (``test_long_bar_passes_at_every_phase``), a pin short at one phase
       (``test_one_short_phase_fails``), the worst count in either order
       (``test_worst_takes_lower_count_in_either_order``), met1 obstacles 0.13 and 0.14 um from
       the via pad, li1 obstacles 0.16 and 0.17 um from the mcon and a pad on the VGND rail
       (``test_spacing_limits``), a met1 obstacle just too close in x
       (``test_met1_obstacle_beside_the_pad_in_x``) and unreadable LEF files
       (``test_unreadable_lef_stops``). ``tests/test_width.py::test_cell_lef`` runs it on every
       committed cell LEF.
   * - R2. Load index too narrow or flat
     - high
     - index_2 runs from the four-copy load to the larger of ten times that load and the kit's
       largest load index for the flop of the same drive at that corner. The characteriser
       stops on a repeated index.
     - Covered. ``ivmon.characterise`` builds index_2 that way at each corner, from four
       times the charge over swing of the cell's own load pin, and stops on a point that does not
       increase (``tests/test_characterise.py``: ``test_index_stops_on_a_point_that_does_not_increase``,
       ``test_load_index_ends_at_the_larger_of_kit_and_ten_copies``, with the kit's load
       exactly ten copies and just past it).
   * - R3. First slew point out of reach for heavy pins
     - high
     - index_1 starts at the edge the bare driver chain gives into the heaviest input of the
       library. The characteriser stops, and never clamps, when a target slew cannot be
       reached.
     - Covered. index_1 starts at the slowest edge that the bare chain gives into any input
       of the library, with the other inputs at rest in either clock state (cnff_1 D at
       tt_025C_1v28, tdff_1 D at ss_n40C_1v28), and a target faster than a pin's bare chain
       stops the run with the pin and the point
       (``test_slew_point_below_the_bare_chain_stops``). The table runs themselves drive the
       pins with the chain's edge as an ideal source (F5), so their edges are exactly the
       index points.
   * - R4. Detector checks searched on Q
     - high
     - edff setup_falling and hold_falling and tdff hold_rising are searched on ERR and equal
       the window's closing edge. The block flow repairs these holds at a stated clock period.
     - Open for the window characterisation (``library:characterise:window``). The block's
       flow repairs these holds at a 20 ns period with a 2.5 ns high phase (see Block runs).
   * - R5. Liberty function cannot express tdff and cnff detection
     - high
     - edff keeps a CLK-enabled latch as its second state group. tdff and cnff use an ff on
       CLK with next_state D, so ERR stays low in slow vectors as in the real cell, and
       detection is carried by the window attributes and benches. ERR arcs that slow vectors
       cannot reach are characterised from a late D transition.
     - Covered. The characterised Liberty passes ``signoff``'s logic check for all four
       cells at both corners. The stubs showed that slow vectors never give tdff_1's and
       cnff_1's ERR two levels (see R5 runs on the stubs), so the Liberty states their second
       flop by its complement (``ITN`` and ``ICN`` with next_state ``!D``, ERR =
       ``IQ^!ITN``), which is the same function, and ``signoff/ivmon.toml`` starts both cells
       in the state that Liberty takes at power-up (Q low, the pulsed latch or canary high,
       ERR high). ERR then falls at the first edge, the logic check sees both levels, and the
       arcs check exercises CLK to ERR falling. The CLK to ERR rise of tdff_1 and cnff_1 is
       characterised from a late D transition (``cells/CELL.pins.toml``), and ``signoff``
       reports it as not simulated, since no allowed input sequence shows it, and the same
       holds for edff_1's CLK to ERR rise, which Liberty gives as the earliest ERR movement
       after the edge. Our own second simulation (``benches/second/err_rise.py``,
       ``make second``) runs the extracted cells at the first table point with ideal sources
       and plain capacitors: a late D of each direction and an early one for tdff_1 and
       cnff_1, and for edff_1 a D change in the high phase (ERR falls at the next edge) and
       one in the low phase (ERR may glitch). At tt_025C_1v28 it gives tdff_1 1.0207 ns
       against 1.0225 ns in Liberty, cnff_1 1.3968 against 1.3984 ns and edff_1 1.2501
       against 1.2191 ns, within the 10 % it allows
       (``test_clk_to_err_rise_against_second_simulation``). For edff_1 both take the earliest
       ERR fall at the edge, and Liberty's runs include the falls through the shadow alone.
   * - R6. window_halved cannot fail its row
     - high
     - The fault moves tdff_1's closing edge halfway to its opening edge in the lib/ files of
       the fault's copy, and names spec:tdff_1_quiet_outside_close.
     - Open. The fault on tdff_1 (``library:fault:window_halved``).
   * - R7. Cells wider than 29 sites cannot be placed
     - high
     - The template limits cells to 29 sites (13.34 um). The sizing study reports any balance
       given up for width.
     - Covered. ``ivmon.template.MAX_SITES`` is 29 and ``ivmon.place`` refuses a plan over it.
       ``tests/test_width.py`` passes 29 sites (``test_29_sites_pass``), fails 30 sites and a
       width off the 0.46 um grid (``test_bad_outline_fails``) and checks every committed cell
       LEF (``test_cell_lef``). edff_1 is 28 sites, tdff_1 28, cnff_1 28 and errsticky4_1 27.
   * - R8. Whole-check pending rows hide central-cell failures
     - high
     - Pending rows name only the items that still fail once their part lands, and no row
       covers a central cell once its issue is closed. The block uses exactly the library's
       cell list.
     - Covered for ``signoff/pending``, which lists items and not whole checks. These are
       logic and arcs of each drawn cell for its missing Liberty, the window rows per cell, the routed
       block's run and the abutment rows of the tool fault. A row under which nothing fails
       must be removed, so ``ivmon:goals`` and ``ivmon:faults`` of the locked list are not in
       the project's copy. The block uses the four central cells, and the cells not drawn yet
       join it as they land (``library:block:pipe_err``).
   * - R9. Characterisation far over budget
     - high
     - ``alter`` instead of reset, time steps from the edge rate, bracketed searches of about
       six steps and cut-down load copies. The stage budget is set again from the first cell
       timed at both corners on 2 cores.
     - Open for the whole library. The characteriser uses ``alter``, time steps from the slot
       and searches from a bracket with a fixed count of steps, and the load copies are no
       longer simulated (F5). Each constraint search starts from the points of its table already
       found, and errsticky4_1's E1 to E3 from E0's table. The four central cells take 514 s on
       2 cores (see Characterisation run), inside the 20-minute stage, so ``make`` and CI
       characterise them and ``signoff``'s rebuilt check compares ``lib/``. Five more flops at
       the same cost would take about 20 minutes.
   * - F1. The tt hold corner cannot load
     - high
     - The platform copy prunes the ss Liberty to one explicit list that includes the flow's
       own cells (or empties the adder map). Our characteriser writes tt for exactly that list
       with the kit's ss indices, and a test checks that both corners name the same cells.
     - Covered. ``block/kit_cells.txt`` lists the kit cells that the block may use, the adder
       map is empty and every other kit cell is a dont-use cell. ``python -m ivmon.kitcells``
       prunes the kit's ss_n40C_1v28 Liberty to that list for the platform copy and writes
       ``lib/ivmon_kit__tt_025C_1v28.lib`` for the same cells with the kit's indices, and
       ``tests/test_kitcells.py`` checks that both corners name exactly the listed cells. The
       flow loads both corners (see Block runs).
   * - F2. Characterisation over budget
     - high
     - Transients start from .ic values, and every arc that one transient shows is taken from
       it. The characteriser reports transients and seconds a transient per cell and corner,
       against a target of 0.34 s a transient. CI still characterises every cell.
     - Open. Each transient starts from forced storage nets and every arc that it shows is
       taken from it, and the characteriser prints transients and seconds a transient for each
       cell and corner. The Characterisation run took 0.15 to 0.27 s a transient for the flops
       and 0.12 s for errsticky4_1, against 0.34 s, and the four cells fit the stage (R9).
   * - F3. Timed detector of tdff and cnff a cycle early
     - medium
     - cnff is modelled with a second register sampling D through a transport delay, and tdff
       with a flag latched at the edge for changes in [open, 0) and ERR set for changes in
       (0, close]. Neither has a notifier on Q or ERR, and the tests judge ERR at the next
       sampling edge.
     - Open. The generated Verilog models and their tests
       (``library:view:verilog_specify``).
   * - F4. cnff does not fit 29 sites as sized
     - medium
     - The placement search runs on draft schematics before a cell is drawn, delay elements use
       series stacks of minimum-length devices until long channels are drawn, and the
       generator's routing capacity is part of the cell work. A cell that does not fit is
       redesigned, never split.
     - Covered. The placement search (``python -m ivmon.plansearch CELL``) writes the plan
       file ``cells/CELL.toml``, whose first line gives the command. It places the pins with
       the devices, and after each failed routing it moves a pin, widens a contact column into
       a passage for an li1 strap across the channel, or adds an empty column, in that order.
       The p fingers hang from the top of their strip with at most two contact rows, so that
       each channel carries li1 along the cell as well as met1. cnff_1 (52 devices) routes in
       23 columns with five passages, 28 sites, tdff_1 (52) in 28 sites and edff_1 (40) in 28.
       errsticky4_1 (40 devices) is 27 sites.
   * - F5. The thesis bench does not give Liberty's tables
     - high
     - Liberty's tables and checks are taken with the driver chain's normalised edge as an
       ideal source at the pin and a plain capacitor of the index value, as Liberty defines
       them and as ``signoff`` simulates them. The chain sets index_1's first point and the
       waveform, and four load pins set index_2's first point through their charge over
       swing. Table runs take at least 25 time steps a slot at a relative tolerance of 1e-4.
     - Covered in the characteriser (see Bench runs). ``ivmon.characterise`` stops when the
       chain's edge differs from the configured ``[models] waveform``
       (``test_a_driver_edge_past_the_configured_one_stops``), and the ideal source's edge
       has its slew and its middle at the event
       (``test_ideal_source_edge_has_its_slew_and_its_middle_at_the_event``). The arcs
       figures are those of the Characterisation run.
   * - C1. Falling-edge hold checked one cycle early
     - high
     - edff's falling-edge checks carry ``set_multicycle_path -setup 2 -through`` the D pin
       with ``-fall_to`` the clock and the default hold, in the block's SDC and the shipped
       SDC.
     - Covered. ``lib/ivmon.sdc``, which the block uses, carries the exception on every edff
       D pin. ``make timing`` times the routed block with it and bypasses the hold padding in
       front of sum_flop_1/D in a copy, which must then fail the hold at the falling edge and
       only there (``test_edff_without_hold_padding_fails_its_falling_edge_hold``). Run
       ``benches/review/sta/run.sh``.
   * - C2. Hold repaired at the slow corner only
     - high
     - tt_025C_1v28 is a hold corner too, with the kit cells characterised there by our
       characteriser. The SDC states a high phase that meets setup and hold at both corners.
     - Covered. The flow repairs hold at both corners, and ``make timing`` requires every rule
       met at both (see Block runs). A 5 ns high phase could not be padded at tt_025C_1v28
       within the resizer's buffer limit, so the block runs a 2.5 ns one. Run
       ``benches/review/run_hold_path_ratio.sh``.
   * - C3. One window figure for both D directions
     - high
     - The window attributes are given for a rising and a falling D apart. The bench runs both
       directions and prints the lowest flag of the inside points and the highest of the
       outside points.
     - Open. The window characterisation (``library:characterise:window``) and the window
       benches (``library:bench:window``). Run
       ``python3 benches/review/run_window_direction.py``.
   * - C4. tdff and cnff Verilog models never raise ERR
     - medium
     - tdff and cnff models keep the Liberty function for logic and add a timed detector whose
       window comes from the Liberty attributes, tested with one D change inside the window and
       one outside.
     - Open. The generated Verilog models (``library:view:verilog_specify``). There is no run,
       because the case follows from the way the plan builds the models.
   * - C5. D to ERR timed in the wrong cycle
     - high
     - Ordinary D to ERR paths are cut, and each ERR to collector path carries
       ``set_max_delay`` of the period less the window's closing time and the D to ERR delay.
     - Covered. ``lib/ivmon.sdc`` cuts D to ERR through every detector and bounds each ERR to
       collector path, with the bound counted from the launching edge through the cell's CLK to
       ERR arc, because OpenSTA takes no ERR pin as a start point. ``make timing`` checks that
       a 10 ns ERR route fails the bound and that D to ERR is timed once the cut is taken out.
       The bound's figures are taken from Liberty by hand in ``block/config.mk`` and the window
       attributes do not exist yet (``library:characterise:window``). Run
       ``benches/review/sta/run.sh``.
   * - D1. D drove transmission gates directly
     - high
     - D enters each flop through one inverter. setup_falling bounds the push-out of D to ERR at
       10 %.
     - Covered. ``benches/second/kit_driven.py`` drives the extracted edff_1 through kit cells at
       both corners.
   * - D2. A D at the sampling point neither taken nor flagged
     - high
     - The slave reads m through its own inverter, in edff_1 and tdff_1.
     - Open. cnff_1 does not fit it yet, and edff_1 leaves the collector undecided once
       (``library:defect:master_regeneration``).

Second review of the plan
-------------------------

A second reading of the architecture raised five cases against the timing of edff, tdff and
cnff. We ran the shortest simulation or timing run that could show each one. Four of them
showed the fault, and the fifth holds by the way the plan builds the Verilog models. The runs
can be repeated from the repository root:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - What it runs
   * - ``benches/review/sta/run.sh``
     - OpenSTA on a small netlist of kit flops around edff_1, with the edff_1 Liberty stub, at
       ss_n40C_1v28
   * - ``benches/review/run_hold_path_ratio.sh``
     - ngspice, one hold-padding path of kit cells at both corners
   * - ``python3 benches/review/run_window_direction.py``
     - ngspice on edff_1 at both corners, window closing edge per D direction
       (``--netlist build/extracted/edff_1.spice`` for the layout)

The figures below are those printed by these commands at commit 7d84999. The Liberty stub's
delays are placeholders, so the timing runs show the effect and its size, not datasheet
values.

C1. Falling-edge hold checked one cycle early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA pairs a falling-edge check with the next falling edge for setup and with the one a
cycle earlier for hold. With a 10 ns clock and a 5 ns high phase, a short path into edff's D
that arrives at 2.35 ns shows a hold_falling slack of +7.23 ns against the -5 ns edge, although
the shadow is open until 5 ns and takes that data. A legal path arriving at 8.12 ns fails
setup_falling by 3.46 ns against the 5 ns edge.

``set_multicycle_path -setup 2 -through [get_pins EDFF/D] -fall_to [get_clocks clk]`` moves
setup to the 15 ns edge (+6.54 ns) and, with the default hold, hold to the 5 ns edge, where the
short path now violates (-2.77 ns). ``-hold 1`` would move hold back to -5 ns. Written with
``-to`` on the pin, OpenSTA drops ``-fall_to`` without a warning and applies the multicycle to
the rising-edge check too, so the exception must use ``-through``.

C2. Hold repaired at the slow corner only
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A hold-padding path of eight ``dlygate4sd1_1`` and eight ``buf_1``, simulated on the kit
layouts as ``signoff extract`` gives them, takes 15.28 ns at ss_n40C_1v28 and 6.74 ns at
tt_025C_1v28, a ratio of 2.27. A path padded to arrive at 5.2 ns at ss therefore arrives at
about 2.3 ns at tt, inside the high phase, and the shadow catches it. The falling edge does not
move with the corner, so a 50% duty cycle may not close at both.

As a second source, OpenSTA with the kit's ss_n40C_1v28 Liberty gives 14.76 ns for the same
path, 3.5% under our ss figure. The kit ships no tt Liberty at 1.28 V. Note that the kit's
schematic SPICE netlists, which carry no junction areas, ran the same path 1.8 times faster
than its Liberty, so benches that need kit timing use the extracted netlists.

C3. One window figure for both D directions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On edff_1 as ``signoff extract`` gives it (commit 7d84999), the last D change that still
raises ERR lies at these offsets from the falling CLK edge (D and CLK at 50%, ideal 50 ps
edges, 1.5 ps resolution). The schematic, with estimated junctions and no wiring, gives the
figures in brackets.

================  ====================  ====================  ====================
Corner            Rising D              Falling D             Difference
================  ====================  ====================  ====================
tt_025C_1v28      -94.2 ps (-54.7)      +50.8 ps (+39.1)      145.0 ps (93.8)
ss_n40C_1v28      -270.0 ps (-130.9)    +99.1 ps (+69.8)      369.1 ps (200.7)
================  ====================  ====================  ====================

On the schematic with D and CLK driven through ``inv_2`` (``--driver inv2 --bracket-ps -1500
500``) the difference grows to 173 ps at tt and 470 ps at ss. A rising D reaches the shadow
node through the hvt pfet alone while clkn has risen and clkp has not yet fallen, so the two
directions close at different times, and no single figure within the bench's margin serves
both.

C4. tdff and cnff Verilog models never raise ERR
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan modelled tdff's pulsed latch and cnff's canary as a second ff on CLK with next_state
D, and built the Verilog from the Liberty. Both state variables then always hold the same
value, so ERR = Q xor the second state is 0 in every state, and a user's timing simulation can
never exercise the collector. No run was made for this case.

C5. D to ERR timed in the wrong cycle
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A D arrival at 9.43 ns meets edff's setup_rising, but OpenSTA carries it through the D to ERR
arc and requires it at the collector by the next rising edge, which fails by 2.47 ns. With that
arc cut (``set_false_path -through EDFF/D -through EDFF/ERR`` or ``set_disable_timing -from D
-to ERR``) only CLK to ERR remains, and it leaves about 6 ns for ERR's route where the real
budget is about 1.7 ns.

``set_max_delay V -from [get_pins EDFF/ERR] -to [get_pins COLLECTOR/D]`` removes both paths
and bounds the route alone, at the cost of OpenSTA warning 1554 (ERR is not a valid start
point). OpenSTA subtracts the collector's setup from V itself, so V is the period less the
window's closing time and the D to ERR delay, 3.41 ns in this run. Taking the setup off V as
well counts it twice.

Effects seen on the way
~~~~~~~~~~~~~~~~~~~~~~~

The same runs showed that ERR pulses high after each rising edge that changes Q, because the
shadow takes the new D before the slave updates sb. On the extracted cell the pulse stays above
half the supply for 354 ps at tt and 890 ps at ss. The value sampled one setup before the next
edge is right, so this costs energy and is no error. The local clock pair is slow at ss (clkp
falls 699 ps after CLK on the extracted cell), and near the closing edge the shadow node shares
charge with the XNOR node and can take nanoseconds to resolve. These go to the sizing study
(``library:study:balancing``).

R5 run on the edff_1 stub
-------------------------

The stubs ``tests/cases/edff_1_stub_tt_025C_1v28.lib`` and
``tests/cases/edff_1_stub_ss_n40C_1v28.lib`` model edff_1 as one ff group (IQ) clocked on CLK
with next_state D, one latch group (IS) enabled by CLK with data_in D, Q = IQ and
ERR = IQ ^ IS. Their timing figures are placeholders. They were copied to
``lib/ivmon__CORNER.lib`` in a scratch copy of the repository at commit 7d84999, outside the
committed views and with that commit's edff_1 layout, and
``signoff run signoff/ivmon.toml --only liberty,logic -v`` was run there. The arcs check was
not run.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - What ``signoff`` said
   * - logic, Q and ERR against the Liberty function
     - 46 steps agree, at tt_025C_1v28 and at ss_n40C_1v28
   * - logic, Q and ERR against ``verilog/edff_1.v``
     - 46 steps agree, at both corners
   * - liberty, OpenSTA and Yosys
     - 0 complaints from OpenSTA, Yosys read the files, at both corners
   * - liberty, pins, senses, completeness
     - 0 pins disagree, 0 arcs go against the function, 0 arcs are missing
   * - liberty, area
     - fail, 35.034 um2 in Liberty and 65.062 in LEF (the stub's area is a placeholder)
   * - liberty, specify
     - fail, CLK to Q, CLK to ERR and D to ERR have no delay in the Verilog model, which has
       no specify block yet

The edff model with a CLK-enabled latch is therefore exact enough for ``signoff``'s slow
vectors, and ERR's function, both state groups and the ``define`` attributes are accepted. The
two failures belong to the stub and to the Verilog model that the Liberty will generate. Note
that the stub declares one window figure for both D directions
(``detection_window_open``, ``detection_window_close`` and ``detection_window_close_edge``
set to "falling"), not the per-direction attributes of the Ivmon library architecture, section
Characterisation.

R5 runs on the tdff_1 and errsticky4_1 stubs
--------------------------------------------

``python3 tests/cases/liberty_stubs.py`` writes the stubs ``tests/cases/tdff_1_stub_CORNER.lib``
and ``tests/cases/errsticky4_1_stub_CORNER.lib`` and takes each cell's area from its LEF. The
stub of tdff_1 holds two ff groups on CLK with next_state D (IQ for the main flop, IT for the
pulsed latch), Q = IQ, ERR = IQ ^ IT and the window attributes per D direction. The stub of
errsticky4_1 holds one ff group with next_state ``(IQ|E0|E1|E2|E3)`` and clear ``!RESET_B``,
and ERR = IQ. Their timing figures are placeholders. With ``--library DIR`` the script also
writes ``ivmon__CORNER.lib`` with the edff_1 stub and both new stubs. These files were put in
``lib/`` of a scratch copy of the repository at commit 7cc78ab, with that commit's layouts and
extracted netlists, and ``signoff run signoff/ivmon.toml --only liberty,logic -v`` was run
there. The arcs check was not run.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Item
     - What ``signoff`` said
   * - liberty, OpenSTA and Yosys
     - 0 complaints from OpenSTA, Yosys read the files, at both corners
   * - liberty, pins, area, tables, senses and completeness of tdff_1 and errsticky4_1
     - pass at both corners, with the areas of the LEF views (72.57 and 67.565 um2)
   * - liberty, specify of tdff_1 and errsticky4_1
     - fail, CLK to Q and CLK to ERR of tdff_1, and CLK to ERR and RESET_B to ERR of
       errsticky4_1, have no delay in the Verilog models, which have no specify block yet
   * - logic, errsticky4_1 ERR against the Liberty function and ``verilog/errsticky4_1.v``
     - 200 steps agree, at both corners
   * - logic, tdff_1 Q against the Liberty function and ``verilog/tdff_1.v``
     - 23 steps agree, at both corners
   * - logic, tdff_1 ERR
     - fail, "the model never gave ERR two known levels in 24 steps; give vectors that do, or
       start (and an initial value in Verilog) where no input sets the cell's state", against
       both models at both corners

The ff-plus-ff model of tdff_1 is what R5 asks for, and it leaves ERR at 0 in every state
that slow vectors reach, as the real cell does. ``signoff``'s logic check then has no second
ERR level to compare, and a start state cannot give one, because Liberty takes the state at
power-up as 0 for both state variables. So ``ivmon:logic:tdff_1/*`` stays open once the
Liberty lands, with this reason, and the function bench of tdff_1 (``make function``) is
where ERR is driven, by D transitions inside and outside the window on the extracted cell.
The errsticky4_1 model, with its clear and its OR feeding back the state, is exact for slow
vectors.

R5 run on the cnff_1 stub
-------------------------

``python3 tests/cases/liberty_stubs.py`` also writes ``tests/cases/cnff_1_stub_CORNER.lib``,
which holds two ff groups on CLK with next_state D (IQ for the main flop, IC for the canary),
Q = IQ, ERR = IQ ^ IC and placeholder window attributes per D direction, with the area taken
from ``lef/cnff_1.lef``. The script's ``--library DIR`` output, which now holds all four
stubs, was put in ``lib/`` of a scratch copy of the working tree of this change, with its
layouts and extracted netlists and the 29-site cnff_1, and
``signoff run signoff/ivmon.toml --only liberty,logic -v`` was run there. The arcs check was
not run.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Item
     - What ``signoff`` said
   * - liberty, pins, area, tables, senses and completeness of cnff_1
     - pass at both corners, with the area of the LEF view (72.57 um2)
   * - liberty, specify of cnff_1
     - fail, CLK to Q and CLK to ERR have no delay in ``verilog/cnff_1.v``, which has no
       specify block yet
   * - logic, cnff_1 Q against the Liberty function and ``verilog/cnff_1.v``
     - 23 steps agree, at both corners
   * - logic, cnff_1 ERR
     - fail, "the model never gave ERR two known levels in 24 steps", against both models at
       both corners

The canary is the second ff of R5, and as in tdff_1 it holds what the main flop took in every
state that slow vectors reach, so ERR stays at 0 and ``ivmon:logic:cnff_1/*`` stays open with
that reason. The function bench of cnff_1 (``make function``) drives ERR with D transitions
inside and outside the canary's window on the extracted cell.

F4 runs
-------

The placement search was run on the draft schematics of tdff_1 (48 devices) and errsticky4_1
(40 devices) before they were drawn. These drafts differ from the committed schematics only in
the fingers of MPTT in tdff_1 and of the NAND3 pfets in errsticky4_1, which the extracted
cells showed to be too weak. As the search stood at commit 7b26761, with the pins placed after
the devices and no passages, neither cell routed within 29 sites. Four seeds of tdff_1
(250,000 moves, 3 restarts) gave 24 to 26 columns and found no plan within 29 sites. Three
seeds of errsticky4_1 gave 21 and 22 columns; one found no plan within 29 sites and two
stopped with no room left for a pin. The conflicts lay around the pins and where an n and a
p contact of one net met across a channel, since the poly contacts in every column leave li1
no way through there and each such net walls off the met1 tracks of the channel.

With the pins in the search, the passages and the pin moves (commit 7cc78ab,
``--iterations 2000000 --restarts 1`` for tdff_1 and ``--iterations 1000000 --restarts 1`` for
errsticky4_1, the other options at their defaults):

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Cell
     - Seed
     - Result
   * - tdff_1
     - 1
     - 25 columns, pins D, D and ERR moved, an empty column added, no plan within 29 sites
   * - tdff_1
     - 2
     - 26 columns, pin D moved, an empty column added, no plan within 29 sites
   * - tdff_1
     - 3
     - 25 columns, 3 passages, 29 sites, routed
   * - tdff_1
     - 4
     - 25 columns, an empty column added, no plan within 29 sites
   * - tdff_1
     - 5
     - 24 columns, 5 passages, 29 sites, routed
   * - tdff_1
     - 6
     - 26 columns, one pin moved, an empty column added, no plan within 29 sites
   * - errsticky4_1
     - 1
     - 23 columns, 3 passages, 27 sites, routed (``cells/errsticky4_1.toml``)
   * - errsticky4_1
     - 2
     - 25 columns, 3 passages, 29 sites, routed

Seeds 1 and 2 of tdff_1 were run on the search of commit 7cc78ab, two at a time on an
8-core machine; they took 42 and 34 minutes. The other searches ran up to eight at a time on the same
machine; their times were not recorded. Two of six seeds of tdff_1 and both seeds of
errsticky4_1 gave a plan that routes.

F4 runs for cnff_1 and the routing capacity
-------------------------------------------

The search was run on the committed schematics of edff_1 (36 devices) and cnff_1 (50
devices) with ``--columns 26 --capacity 3 --iterations 1000000 --restarts 1`` and the other
options at their defaults, once with the generator and search of commit 2d9b7c2 (before) and
once with those of this change (after). The annealing did not change, so a seed places the
devices in the same columns before and after, and the two differ in what the routing makes of
that placement. Three things changed:

- Before, the search widened every contact column where an n and a p contact of one net face
  each other into a passage, as long as the cell stayed within 29 sites, and only then routed.
  Now it routes first, and after each failed routing it moves a pin beside the worst
  conflicts, widens a contact column there into a passage, or adds an empty column there, the
  narrowest remedy first. A passage that takes the only room of a pin is dropped and not
  tried again.
- The p fingers hang from the top of their strip (at 2.485 um in the lower half, mirrored in
  the upper), or stand 180 nm inside the n-well where they are too wide to hang, and carry at
  most two contact rows. The channel between a row of poly contacts and the p contacts above
  it then holds at least one li1 track along the cell, broken only where a passage's strap
  crosses it, besides the six met1 tracks of each half (``tests/test_strips.py``). Before,
  the li1 over the contacts of every p finger came within 0.425 um of the li1 over the poly
  contacts, li1 could only cross the channel, and all wiring along the cell was on met1.
- The plan names the net order that settled in the search (``route_order``), and the router
  tries that order first. A plan without it starts at the first order, as before.

.. list-table::
   :header-rows: 1
   :widths: 14 8 12 33 33

   * - Cell
     - Seed
     - Columns placed
     - Before
     - After
   * - edff_1
     - 1
     - 21
     - 8 passages, 28 sites, routed
     - no passage, 24 sites, routed
   * - edff_1
     - 2
     - 22
     - 5 passages, 27 sites, routed
     - no passage, 25 sites, routed
   * - edff_1
     - 3
     - 21
     - 8 passages, 28 sites, routed
     - no passage, 24 sites, routed
   * - cnff_1
     - 1
     - 25
     - pins ERR, Q and Q moved, an empty column added, no plan within 29 sites
     - pins Q, ERR and ERR moved, three passages and an empty column added, no plan within 29
       sites
   * - cnff_1
     - 2
     - 26
     - an empty column added, no plan within 29 sites
     - pins Q, CLK and Q moved, a passage and an empty column added, no plan within 29 sites
   * - cnff_1
     - 3
     - 24
     - a passage dropped for the room of pin ERR, an empty column added, no plan within 29
       sites
     - a passage taken and dropped for the room of pin ERR, pins CLK, Q and D moved, three
       passages and two empty columns added, no plan within 29 sites
   * - cnff_1
     - 4
     - 25
     - pin D moved twice, an empty column added, no plan within 29 sites
     - a passage and two empty columns added, no plan within 29 sites
   * - cnff_1
     - 5
     - 26
     - pin ERR moved, an empty column added, no plan within 29 sites
     - no passage, 29 sites, routed at the first try
   * - cnff_1
     - 6
     - 25
     - pin Q moved, an empty column added, no plan within 29 sites
     - two passages added and pin D moved, 29 sites, routed
   * - cnff_1
     - 7
     - 24
     - an empty column added, no plan within 29 sites
     - three empty columns added and pin Q moved, no plan within 29 sites

Before, no seed of cnff_1 routed within 29 sites, and edff_1 came out at 27 or 28 sites, wider
than the 26 of its plan of commit 7d84999, because the passages were taken whether the routing
needed them or not. After, two of seven seeds of cnff_1 routed within 29 sites, and edff_1
came out at 24 or 25 sites, so edff_1 was re-planned with seed 1 (24 sites, 60.06 um2 against
65.06). The after runs of seeds 1, 2 and 4 to 7 used the search before its last change, which
stops a dropped passage from being tried again; none of them dropped a passage, so the change
does not touch their results, and seed 3, which did, was run again with it. The searches ran
up to ten at a time on an 8-core machine, so their times are not given. The edff_1 runs of
the same seeds on the generator with the passages taken after a failed routing but the p
fingers still standing on the floor of their strip gave the same 24, 25 and 24 sites; on that
generator cnff_1 routed for none of seeds 1 to 7, which is what the li1 along the channels
changed.

F4 runs with the input inverter
-------------------------------

D enters edff_1, tdff_1 and cnff_1 through one inverter (MNI and MPI), which adds two devices to
each. The placement search of commit c50e2f9 was run again on these schematics. Its logs were
not kept, so only the column count and the outcome of each seed are given, and the first line of
each committed plan gives its whole command.

.. list-table::
   :header-rows: 1
   :widths: 14 34 16 36

   * - Cell
     - Options
     - Seeds
     - Result
   * - edff_1
     - ``--columns 26``
     - 2
     - 25 sites, routed
   * - tdff_1
     - ``--columns 26``
     - 1, 2
     - no plan within 29 sites
   * - tdff_1
     - ``--columns 25``
     - 3
     - 26 columns, one passage, 29 sites, routed
   * - tdff_1
     - ``--columns 25``
     - 4 to 6
     - no plan within 29 sites
   * - cnff_1
     - ``--columns 26``
     - 1 to 3
     - no plan within 29 sites
   * - cnff_1
     - ``--columns 25``
     - 4 to 8, 10 to 12
     - no plan within 29 sites
   * - cnff_1
     - ``--columns 25``
     - 9
     - 23 columns, five passages, 28 sites, routed (``cells/cnff_1.toml``)

Bench runs
----------

The Liberty of commit 49bbe87 was characterised on the thesis bench: three kit inv_2 stages
drove each input, and four cut-down copies of the D pin plus a capacitor loaded each output.
``signoff``'s arcs check failed 33 items of it. We re-ran failing points on the
characteriser's own bench at that commit with its drive and its load changed one at a time.
These runs were made with throw-away scripts outside the repository, so only their figures
are given here.

The load copies are not a capacitor. D of edff_1 went through a transmission gate into the
latches at that commit, and only 47 % of the copies' charge arrived between 20 and 80 % of the
output swing.
With the copies replaced by a plain capacitor of the index value, and nothing else changed,
the table entries moved as follows (ps, time steps as below).

================================================  =========  ===========  ==========
Point                                             Copies     Capacitor    ``signoff``
================================================  =========  ===========  ==========
edff_1 tt, CLK to Q rise slew, 2740 ps, 44.3 fF   445        651          640
edff_1 ss, CLK to Q rise slew, 524 ps, 89.9 fF    2298       2958         2934
edff_1 ss, D to ERR rise slew, 2028 ps, 41.7 fF   715        1400         1401
edff_1 ss, CLK to Q rise delay, same point        3745       4025         4050
cnff_1 tt, CLK to Q rise delay, 247 ps, 181 fF    2610       2773         2785
================================================  =========  ===========  ==========

The cut-down copy of tdff_1 also held its pulsed latch open (a NAND output tied low), so its
copies drew 77 to 90 fF against the 55 fF of the index.

The chain's edge followed the state of the pin it drove. Into edff_1's D it stalled near 85 %
while the shadow latch opened onto it, which moved D to ERR fall by up to 20 % at the fastest
D slew against an ideal source of the same slew. For the constraints the effect was larger:
edff_1's hold_falling for a rising D at ss_n40C_1v28 (CLK 1292 ps, D 334 ps) came out at
70 to 76 ps with the chains and at 258 to 264 ps with ideal sources, the same with copies or a
capacitor. From the forced operating point alone, Q came 30 to 40 ps earlier than after a D
edge of its own, which is how a real cycle reaches the state, so a hold's D now reaches its
old level through such an edge.

The push-out that decides a setup or hold is taken against CLK to Q with the same slews and
the least load of the tables (four load pins), and its reference run puts the constrained change
at least the table's CLK to output time plus two slews from the edge. With no load and one
reference a clock slew, taken from the first bracket of the search, edff_1's hold of a falling
D at tt_025C_1v28 (CLK and D at 823 ps) came out at 476 ps. Near the boundary, Q's delay moves
by only 3 ps for 10 ps of D offset, so a reference a few ps off moves the hold by tens of ps.

The second simulation of edff_1 needed 317 ps for that hold against 269 ps in Liberty. Its
reference run put D's edge 2 ns after the CLK edge, and a D edge of 823 ps begins 0.58 ns
before its middle, while Q crosses half the supply 1.74 ns after the edge. In the
characteriser's bench that reference gave Q 1738 ps after the edge, a D 1 ns away 1747 ps and
one 4.9 ns away 1751 ps, so the second simulation's push-out limit was 14 ps tighter. With its
reference D 4 ns away it needs 277 ps for a falling D and 563 ps for a rising D, against 269 and
555 ps in Liberty. On the Liberty of the Characterisation run, at slews of 579 ps, both setups and both holds
agree with the characteriser (a falling D's setup 324 ps in both).

The table runs took their longest time step as a 25th of the slot, which left two to four
stored points on a slow output edge. At a 250th, slews moved by up to 43 % (errsticky4_1 CLK
to ERR rise) and delays by up to 3.3 %; a 1000th moved slews by less than 0.4 % more. Those
runs used ngspice's default relative tolerance of 1e-3. At 1e-4 the steps shorten only where
something moves, and a 25th of the slot kept delays and slews within 1.8 % and energies within
2 % or 0.1 fJ of a 1000th at 1e-3. That was checked at two corner points of every cell at
tt_025C_1v28 and at two or three corner and middle points of each flop at ss_n40C_1v28, where a
250th at 1e-3 was up to 2.5 % off in energy and took more than twice as long.

Three further misses came from what was counted, not from the bench:

- The leakage of a held state took the supply current alone. A storage net held high draws
  its leakage from its forcing source, and an output high fed its load copies' leakage from
  the cell's supply. With the held nets' current counted and no load copies, every state
  that ``signoff`` simulated on the Liberty of commit b5a5739 agreed within 8 % (tdff_1 with D
  and Q high and CLK low: 49.24 pW in Liberty against 52.52 pW, where it was 88 pW before).
  The leakage is taken at ngspice's default gmin, as ``signoff``'s check takes it, and gmin
  carries almost all of it. In the report of that ``signoff`` run, the
  states at tt_025C_1v28 drew 38 to 60 pW at the default gmin and 0.42 to 0.63 pW at 1e-15.
  The kit's sky130_fd_sc_hd__dfxtp_1 gives 0.15 pW at ss_n40C_1v28 in its Liberty, so our
  leakage figures must not be compared with the kit's.
- An input's own energy was one mean over every side state. errsticky4_1's E1 costs 47 fJ
  a rise and fall while CLK is low and ERR low, 22 fJ with CLK high and 0.03 fJ with E0 high.
  Each input's own energy is now kept per side state under a ``when``.
- cnff_1's least high CLK pulse was searched from one start state. From the state that
  ``signoff`` starts it in (the canary high, ERR high) the canary slave must pull its node up
  through a minimum-size pass gate. The pulse search now takes each D level from every storage
  state that does not already hold it, and the least high pulse at the fastest CLK slew is
  1.35 ns at tt_025C_1v28 and 3.28 ns at ss_n40C_1v28 in the Liberty of commit b5a5739, against
  0.56 and 1.09 ns before. This is a weakness of the canary's sizing.

Characterisation run
--------------------

The committed Liberty was written by ``make lib verilog JOBS=8`` on an 8-core machine, with the
characteriser of the change that gave the slave its own inverter (row D2), while ``make
second``'s sampling sweep ran four jobs beside it, so the times are longer than the machine
gives alone. ``s a transient`` is ngspice's time in the session over its transients, ``job`` the
whole single-thread job of the eight-job run.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Transients
     - s a transient
     - Job, s
   * - edff_1
     - tt_025C_1v28
     - 859
     - 0.19
     - 173
   * - tdff_1
     - tt_025C_1v28
     - 466
     - 0.28
     - 139
   * - cnff_1
     - tt_025C_1v28
     - 458
     - 0.24
     - 115
   * - errsticky4_1
     - tt_025C_1v28
     - 1069
     - 0.13
     - 144
   * - edff_1
     - ss_n40C_1v28
     - 982
     - 0.19
     - 191
   * - tdff_1
     - ss_n40C_1v28
     - 470
     - 0.30
     - 148
   * - cnff_1
     - ss_n40C_1v28
     - 481
     - 0.26
     - 133
   * - errsticky4_1
     - ss_n40C_1v28
     - 1165
     - 0.12
     - 146

The run took 202 s for 5,934 transients. The same characteriser on two cores (``taskset -c 2,3
python -m ivmon.characterise --jobs 2``, while ``make second JOBS=2`` ran on two other cores)
took 514 s and wrote the same Liberty byte for byte. The table runs take 25 steps a slot at a relative
tolerance of 1e-4 (see Bench runs), each constraint search starts from the points of its table
already found, so that it takes its six steps without widening its bracket, errsticky4_1's E1
to E3 start from E0's table with five, the reference run of a check is shared by the pin's
slews (edff's falling checks keep one for each D slew, since their reference is a D to ERR
delay), and a pulse width tries the start state that failed last first. An edff setup_rising
run must also leave ERR within half its swing of where it stood, which ``signoff`` asks of an
output that should stand.

``signoff run signoff/ivmon.toml --only liberty,logic,arcs,rebuilt`` on that Liberty passed
rebuilt (12 items, the Liberty among them), logic (29) and liberty (52). arcs failed three
items, all listed in ``signoff/pending``: edff_1's setup of a rising D at ss_n40C_1v28 (ERR
moves by 51 % of its swing at 2057 ps, against 1950 ps in Liberty) and cnff_1's CLK to ERR
fall at each corner.

Block runs
----------

``make block`` on commit 5c3386b's block settings, on two cores (``taskset -c 0,1``): pipe_err
with four cnff_1, four edff_1, four tdff_1 and four errsticky4_1, a 20 ns clock with a 2.5 ns
high phase and a core utilisation of 50 % (51 % effective, 1,250 um2 of cells). The flow's own
stages took 110 s. The floorplan made nine ivmon_dbl rows over eighteen unithd rows and placed
every double-height cell with its rails on the unithd rails, with no legalisation error. The
resizer inserted 43 hold buffers (sky130_fd_sc_hd__buf_1), and the block holds 309 instances.
``signoff run signoff/ivmon.toml --only routed`` then passed: DRC clean in Magic and KLayout,
and LVS with 1,124 devices matched.

OpenSTA on the final netlist and SPEF with ``lib/ivmon.sdc`` (``benches/sta/rules.py``) gave
these worst slacks (ns).

=====================  ===============  ===============
Rule                   ss_n40C_1v28     tt_025C_1v28
=====================  ===============  ===============
setup, all paths       3.82             10.69
hold, all paths        0.070            0.052
edff falling-edge hold 3.98             0.070
edff rising-edge hold  6.64             2.73
tdff window hold       0.070            0.052
ERR route bound        3.82             10.69
=====================  ===============  ===============

The worst setup path at both corners is the ERR route of input_flop_1 into input_collector,
whose set_max_delay counts cnff_1's CLK to ERR fall. The edff's falling-edge hold binds at
tt_025C_1v28, where the paths are fastest. With a 5 ns high phase, repaired at both corners,
the resizer stopped at its buffer limit (RSZ-0060) after 105 hold buffers with the hold at
sum_flop_1/D still 1.25 ns short, where the same block repaired at ss_n40C_1v28 alone had met
hold with 25, so the high phase was halved.

``make block-report`` found no pin-access failure on any of the 15 masters, and the router's
summary gave ``#stdCellPinNoAp 0``. Our cells have two or three met1 access points on each pin
at their worst track phase and orientation in ``ivmon.pinaccess``.

Two faults of this OpenROAD needed a workaround in ``block/``. pdngen takes the followpin pitch
from the first row, which is an ivmon_dbl row, so an unmodified run put VDD on every second
VGND rail and failed only in the final report (PSM-0069 on VSS), with no router error. The
flow's reference SDC defines each clock again with ``-period`` only, which moved the falling
edge to 10 ns and showed a false edff hold violation.
