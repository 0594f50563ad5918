# Ivmon

Ivmon is a standard-cell library of error-detecting flip-flops for SKY130. The cells sit in double-height sky130_fd_sc_hd rows (site `ivmon_dbl`, 0.46 by 5.44 um) next to the kit's own cells, and are sized for a 1.28 V supply. 1.28 V is the lowest supply at the cells, and the library is characterised and verified at that supply alone, with no tolerance below it. Each flop raises `ERR` when its `D` input changes too late, so a low-voltage SoC can run Razor-style timing monitors in dense blocks.

Every cell is generated in Python with gdstk from a CDL schematic and a placement plan, extracted by Magic, and signed off with `signoff`.

| Cell | Function | Sites | State |
|---|---|---|---|
| edff_1 | master-slave flop with a shadow latch that is open while CLK is high, ERR = Q xor shadow | 28 | drawn, passes drc, lvs, pex, lef and original; characterised at tt_025C_1v28 and ss_n40C_1v28 (`lib/`) |
| tdff_1 | master-slave flop with a pulsed latch that is open for a fixed time after the rising CLK edge, ERR = Q xor pulsed latch | 28 | drawn, passes drc, lvs, pex, lef and original; characterised at tt_025C_1v28 and ss_n40C_1v28 (`lib/`) |
| cnff_1 | master-slave flop with a canary flop that takes D through a delay line, ERR = Q xor canary | 28 | drawn, passes drc, lvs, pex, lef and original; characterised at tt_025C_1v28 and ss_n40C_1v28 (`lib/`) |
| errsticky4_1 | sticky OR: ERR takes ERR or E0 to E3 at each rising CLK edge, RESET_B low clears it | 27 | drawn, passes drc, lvs, pex, lef and original; characterised at tt_025C_1v28 and ss_n40C_1v28 (`lib/`) |
| edff_2, edff_4, edff_4h, tdff_2, cnff_2 | larger drives | | planned |

What is not met yet is listed in `signoff/pending`.

## Set-up

On a fresh machine, from the repository root:

```
make        # installs the Python package, builds, extracts and characterises every cell, and routes the test block
make test   # unit tests, second simulations, timing rules, function benches, abutment array, block report, signoff run
```

`.ci/run` runs the same two commands with an empty HOME and prints each stage's time and `signoff/pending`.

## Characterisation

`make lib` characterises every cell of `signoff/ivmon.toml` at tt_025C_1v28 and ss_n40C_1v28 on the extracted netlists and writes `build/lib/ivmon__CORNER.lib`, and `make verilog` writes the Verilog models in `build/verilog` from the tt_025C_1v28 Liberty. `make views` copies both to `lib/` and `verilog/`. Both are generated files: edit the characteriser or the cell, never the views.

`python -m ivmon.characterise` runs one ngspice session a cell and corner, in `build/char/CORNER/CELL`. Three of the kit's sky130_fd_sc_hd__inv_2 with a capacitor on the last set the driver edge: the bare chain's slowest edge into any input is the slew index's first point, and its edge into edff_1 CLK at the middle slew point, normalised, is `[models] waveform` in `signoff/ivmon.toml`. The tables, constraints, pulse widths, capacitances and leakage are then taken as Liberty defines them, with that edge as an ideal source at each pin and a plain capacitor of the index value on each output. A setup or hold of the main flop is the offset at which CLK to Q is pushed out by 10 %. edff's `setup_falling`, the close of its window, is the last D change after which ERR still follows D within 10 % of its delay from a D far before the falling edge, because a shadow latch that closes on a moving D takes several ns to resolve at ss_n40C_1v28. A chain that no longer gives the configured edge stops the run, and `build/lib/waveform.toml` holds the new one. `cells/CELL.pins.toml` describes the cell to it: its pins, the storage nets that each run starts from and their Liberty state, and for tdff and cnff the D offsets that the main flop misses and the detector takes. The slew index runs from the bare chain's edge into the heaviest input of the library to the kit's largest slew, 5 ns, and the load index from four times the charge over swing of the cell's load pin (D, or E0 for errsticky4_1) to the larger of ten times that and the kit's largest load on sky130_fd_sc_hd__dfxtp_1, both from the kit's ss_n40C_1v28 Liberty, since the kit has none at tt_025C_1v28.

### Kit drivers

The tables are taken with ideal sources, so `benches/second/kit_driven.py` (part of `make second`) checks edff_1's `setup_falling`, the close of its window, in a real neighbourhood. The extracted cell gets CLK through the kit's inv_1, inv_2 and buf_4 and D through inv_1, inv_1 and buf_1, each chain from an ideal 100 ps source, with 5 fF of wire on every net. Q drives input A of two xor2_1, and ERR drives E0 of an errsticky4_1 on the same CLK. The clock has a 10 ns period and a 5 ns high phase. D moves once in the high phase after an edge that stored the old level, and a bisection finds the last D that the collector still flags at the next edge, both ends run again in fresh ngspice sessions. That offset, from D's middle to CLK's falling middle at the pins, must not exceed `setup_falling` read from `lib/` at the slews measured at the pins by more than 5 % or 2 ps.

`benches/second/sampling_sweep.py` sweeps D across the main flop's sampling point in the same neighbourhood, with D held for a cycle and moved once near the judged rising edge. A bisection finds the last D that Q takes at that edge. Trials at the D source run 0.5 ps apart from 12 ps before it to 12 ps after it, for a rising and a falling D, and for tdff_1 at ss_n40C_1v28 also 10 ps apart beyond that, out to 52 ps before it and 202 ps after it (72 trials). Q is read 0.2 ns before the next rising edge and the collector after it. A tdff or edff must take each change into Q or flag it, and a cnff must flag each change that Q takes, since its canary misses every D near the main flop's sampling point. Every level must lie outside 20 to 80 % of the supply. `make second` runs it on edff_1, tdff_1 and cnff_1 at both corners, JOBS cases at a time, each in its own ngspice and run folder. At ss_n40C_1v28 a D at the sampling point can still be lost without a flag: cnff_1 keeps a master whose closed latch the open slave holds between the rails (no plan of it with the slave's own inverter fits 29 sites yet), and a falling D 0.185 ns before the edge leaves its Q at 0.89 V; in edff_1 a rising D 0.891 ns before the edge is taken, but its ERR pulse ends at errsticky4_1's sampling point and leaves the collector at 0.90 V (`signoff/pending`, `library:defect:master_regeneration`).

`make` runs the characterisation after the extraction, with one job a core, and prints its time as the stage `characterisation`. `signoff`'s rebuilt check then compares the committed `lib/` and `verilog/` with the ones just built.

## Routed block

`block/` holds pipe_err, a four-bit pipeline register of cnff_1, edff_1 and tdff_1 stages with an adder and a mixing function between them, whose ERR outputs a tree of errsticky4_1 collects into one sticky `err` cleared by `reset_b`. `make block` (part of `make`, stage `block flow`) runs the OpenROAD flow of `$FLOW_HOME` on it with `block/config.mk`, in `build/block/`. The flow reads a copy of the sky130hd platform in `build/block/platform`, whose Liberty is the kit's ss_n40C_1v28 file cut down to the kit cells of `block/kit_cells.txt` (`python -m ivmon.kitcells prune`), and every other kit cell is a dont-use cell. `lib/ivmon.sdc` is the SDC of the block and of any block that uses our cells; it takes the clock port, period, high phase and the bound of the ERR routes from the environment (`IVMON_CLOCK_PORT`, `IVMON_CLOCK_PERIOD`, `IVMON_CLOCK_HIGH`, `IVMON_ERR_MAX_DELAY`) or from Tcl variables of the same names in lower case. `signoff`'s routed check takes the final ODB and GDS.

Two faults of this OpenROAD are worked round in `block/`. pdngen takes its followpin pitch from the first row, and the ivmon_dbl rows come first, so they are taken out while the grid is built. The flow's reference SDC defines each clock again with `-period` only, so the clock is defined again from the CTS constraints after global routing.

`make block-report` reads the detailed router's log (`build/block/logs/sky130hd/pipe_err/base/5_2_route.log`) and the final netlist, and prints a table with one row for each cell master of the block: its instances, the pin-access failures that the router names for it, and for our cells the met1 access points that `ivmon.pinaccess` counts in `lef/`, per pin at its worst track phase and orientation. The last line gives the total, and the same text is written to `build/block_report.txt`. `ROUTE_LOG` and `BLOCK_NETLIST` point it at another run.

The command exits with 1 when the router names a failure, and with 2 when the log or the netlist cannot be read, when the log has no pin-access section, or when a pin-access line cannot be parsed. Note that the router checks pin access once for each class of instances with the same master, orientation and track offset and names only one instance of the class, so the count is of named instances. A missing access point (DRT-0073) is an error that stops the run. Because the flow runs pin access first in global routing, such a failure ends in `5_1_grt.log`, and `ROUTE_LOG` should then name that log.

### Kit cells of the block

The test block uses our cells and the kit cells listed in `block/kit_cells.txt`, one name a line. Setup is timed at ss_n40C_1v28 with the kit's own Liberty, and hold at ss_n40C_1v28 and tt_025C_1v28. OpenROAD needs every cell at every corner, and the kit has no tt_025C_1v28 Liberty, so both corners are generated from the one list:

| Command | Writes |
|---|---|
| `python -m ivmon.kitcells prune OUT` (part of `make block`) | `build/block/platform/lib/ivmon_kit__ss_n40C_1v28.lib`, the kit's ss_n40C_1v28 Liberty with only the listed cells; it is a copy of a kit file and is never committed |
| `python -m ivmon.kitcells characterise` (part of `make lib`) | `build/lib/ivmon_kit__tt_025C_1v28.lib`, which `make views` copies to `lib/` |

The tt_025C_1v28 Liberty keeps the kit's cells, pins, functions, areas, pg_pins, timing groups and every table's indices, and takes its figures from the kit's SPICE subcircuits in our bench: one ngspice session a cell, one transient a table point. Each run walks the inputs one edge at a time through every side state that an arc or an input's own power needs, with the models waveform as an ideal source and the index's capacitor on the output. A listed cell that the kit lacks, a group or attribute that the generator does not write, or an output that does not follow its function stops the run. The whole list takes about 80 s and 625 transients on two cores.

At tt_025C_1v28 every delay is shorter than the kit's ss_n40C_1v28 figure. Output transitions are shorter too wherever the load sets them, but where the input edge is the slower one (the kit's ss transition below the input slew) they are up to 1.4 times longer, because the transfer curve at 25 C is less steep than at -40 C.

`make timing` times the routed block with OpenSTA (`benches/sta/rules.tcl`) from its final netlist and SPEF, the Liberty files of a corner and `lib/ivmon.sdc` with the settings of `block/config.mk`, and the clock propagated as the flow has it after CTS. `python benches/sta/rules.py --liberty KIT --liberty OURS --netlist V --spef SPEF` prints the worst slack of each rule:

| Rule | Paths |
|---|---|
| all | every constrained path, setup (max) and hold (min) |
| edff_shadow | into edff_1 D against the falling edge, the shadow latch's checks |
| edff_flop | into edff_1 D against the rising edge |
| tdff | into tdff_1 D, whose hold is the close of the pulsed latch's window |
| d_to_err | from a detector's D through its ERR, which the false path must leave untimed |
| err_route | from a detector's ERR to a collector's E pin, bounded by the set_max_delay |

`tests/test_timing_rules.py` requires every rule to be met at ss_n40C_1v28 and tt_025C_1v28. The tt_025C_1v28 run needs `lib/ivmon_kit__tt_025C_1v28.lib`, the kit cells at that corner, and fails until it is there. The same tests plant a violation of each rule in a copy: the hold buffers in front of sum_flop_1/D and in the fan-in of mix_flop_0/D are bypassed, one ERR route is given 10 ns (`tests/cases/sta_err_route_long.tcl`), and the false path is taken out. `IVMON_BLOCK_RESULTS` and `IVMON_BLOCK_PLATFORM` point the tests at another flow run.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with gdstk, numpy, scipy, networkx, pytest, liberty-parser | the generator and the tests (`pyproject.toml`) |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality and later logic, Liberty, arcs, the window rows and the routed block |
| KLayout and Magic with the sky130A decks | our own abutment array (`make abutment`) |
| ngspice 45 | the characteriser (`make lib`), the function benches of the extracted cells (`make function`) and the review benches |
| Icarus Verilog | the tests of the generated Verilog models |
| OpenSTA, Yosys, OpenROAD | timing benches, the test block and its timing rules (`make timing`) |
| make, patch | the build and the fault patches |

The PDK is taken from `$PDK_ROOT` (sky130A) and the flow from `$FLOW_HOME`. Every Python package is the one named in `pyproject.toml` from PyPI.

Only a run of `signoff run signoff/ivmon.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ivmon/` | technology, template, netlist reader, placement and its search, primitives, router, cell assembly, LEF writer, pin access, abutment array, characteriser, Liberty and Verilog writers, kit cells of the block, block report |
| `cells/` | `CELL.cdl` schematics, `CELL.toml` placement plans and `CELL.pins.toml` descriptions for the characteriser |
| `lef/`, `lib/`, `verilog/` | committed views; `lef/` is copied from `build/lef` by `make lef`, `lib/` and `verilog/` by `make views` |
| `signoff/` | `ivmon.toml`, the locked `ivmon.limits.toml`, and `pending` |
| `block/` | the test block's RTL, flow settings and `kit_cells.txt`, the kit cells that it may use |
| `doc/` | the design review table (`design_review.rst`) with the runs behind it |
| `benches/` | `function/` for the function benches of the extracted cells, `second/` for the second simulations of the Liberty, `review/` for the runs of the design review |
| `tests/` | pytest tests, `cases/` for inputs we write, `fixtures/` for files taken from tool runs, `faults/` for the planted test bugs |

## A new cell

1. Write `cells/CELL.cdl` with ports in the order CLK D VGND VNB VPB VPWR Q ERR (or the collector's).
2. Run `python -m ivmon.plansearch CELL`, which writes `cells/CELL.toml`: the gate columns from left to right, each naming the device in `n_lower`, `p_lower`, `p_upper` and `n_upper`, the passages (contact columns widened by 0.24 um so that an li1 strap joins an n and a p contact of one net across the channel), the router's net order that settled (`route_order`), and the pins as li1 bars on met1 tracks, each on its own net's contact. The search places the pins with the devices and routes the plan. Each time the routing fails it takes the narrowest remedy beside the worst conflicts: it moves a pin, widens a contact column into a passage, or adds an empty column, until the plan routes or the cell would pass 29 sites. The command it was run with stands in the plan's first line. Run it with a few seeds, because the plans differ a great deal.
3. `make gds lef`, then `python -m ivmon.pinaccess lef/CELL.lef` and `signoff run signoff/ivmon.toml --only drc,lvs,lef`.
4. Add the cell to `library.cells` in `signoff/ivmon.toml` and a function bench under `benches/function/`.
