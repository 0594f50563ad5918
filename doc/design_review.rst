Second review of the plan
=========================

A second reading of the architecture raised five cases against the timing of edff, tdff and
cnff. We ran the shortest simulation or timing run that could show each one. Four of them
showed the fault, and the fifth holds by the way the plan builds the Verilog models. None
of the parts they concern (the characteriser, the window bench, the generated Verilog, the
block and its SDC) exists yet, so the rule for each part is written below and in that part's
row of ``signoff/pending``, where it stays until the part lands.

The runs can be repeated from the repository root:

============================================  ==================================================
Command                                       What it runs
============================================  ==================================================
``benches/review/sta/run.sh``                 OpenSTA on a small netlist of kit flops around
                                              edff_1, with the edff_1 Liberty stub, at ss_n40C_1v28
``benches/review/run_hold_path_ratio.sh``     ngspice, one hold-padding path of kit cells at both
                                              corners
``python3 benches/review/run_window_direction.py``
                                              ngspice on edff_1 at both corners, window closing
                                              edge per D direction; ``--netlist
                                              build/extracted/edff_1.spice`` for the layout
============================================  ==================================================

The figures below are those printed by these commands at commit 7d84999. The Liberty
stub's delays are placeholders, so the timing runs show the effect and its size, not
datasheet values.

1. Falling-edge hold checked one cycle early
--------------------------------------------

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

Rule for the block and the shipped SDC: edff's falling-edge checks carry a setup multicycle
of 2 with the default hold, and a short path that must violate hold is part of their test.

2. Hold repaired at the slow corner only
----------------------------------------

A hold-padding path of eight ``dlygate4sd1_1`` and eight ``buf_1``, simulated on the kit
layouts as ``signoff extract`` gives them, takes 15.28 ns at ss_n40C_1v28 and 6.74 ns at
tt_025C_1v28, a ratio of 2.27. A path padded to arrive at 5.2 ns at ss therefore arrives at
about 2.3 ns at tt, inside the high phase, and the shadow catches it. The falling edge does not
move with the corner, so a 50% duty cycle may not close at both.

As a second source, OpenSTA with the kit's ss_n40C_1v28 Liberty gives 14.76 ns for the same
path, 3.5% under our ss figure. The kit ships no tt Liberty at 1.28 V. Note that the kit's
schematic SPICE netlists, which carry no junction areas, ran the same path 1.8 times faster
than its Liberty, so benches that need kit timing use the extracted netlists.

Rule for the block: tt_025C_1v28 is a hold corner too, with the kit cells characterised there
by our characteriser, and the SDC states a high phase that meets setup and hold at both
corners.

3. One window figure for both D directions
------------------------------------------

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
500``) the difference grows to 173 ps at tt and 470 ps at ss. A rising D reaches the shadow node through the hvt pfet alone while clkn has risen and
clkp has not yet fallen, so the two directions close at different times, and no single figure
within the bench's margin serves both.

Rule for the characteriser and the window bench: the window attributes are given separately
for a rising and a falling D, the bench runs both directions, and it prints the lowest flag
of the inside points and the highest of the outside points.

4. tdff and cnff Verilog models never raise ERR
-----------------------------------------------

The plan models tdff's pulsed latch and cnff's canary as a second ff on CLK with next_state D,
and builds the Verilog from the Liberty. Both state variables then always hold the same value,
so ERR = Q xor the second state is 0 in every state, and a user's timing simulation can never
exercise the collector.

Rule for the Verilog views: tdff and cnff models keep the Liberty function for logic, and add
a timed detector whose window comes from the Liberty attributes, tested with one D change inside
the window and one outside.

5. D to ERR timed in the wrong cycle
------------------------------------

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

Rule for the shipped SDC and the block: ordinary D to ERR paths are cut, and each ERR to
collector path carries that bound.

Effects seen on the way
-----------------------

The same runs showed that ERR pulses high after each rising edge that changes Q, because
the shadow takes the new D before the slave updates sb. On the extracted cell the pulse stays
above half the supply for 354 ps at tt and 890 ps at ss. The value sampled one setup before
the next edge is right, so this costs energy and is no error. The local clock pair is slow at
ss (clkp falls 699 ps after CLK on the extracted cell), and near the closing edge the shadow node
shares charge with the XNOR node and can take nanoseconds to resolve. These go to
the sizing study (``library:study:balancing``).
