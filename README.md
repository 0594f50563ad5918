# Ivmon

Ivmon is a standard-cell library of error-detecting flip-flops for SKY130. The cells sit in double-height sky130_fd_sc_hd rows (site `ivmon_dbl`, 0.46 by 5.44 um) next to the kit's own cells, and are sized for a 1.28 V supply. Each flop raises `ERR` when its `D` input changes too late, so a low-voltage SoC can run Razor-style timing monitors in dense blocks.

Every cell is generated in Python with gdstk from a CDL schematic and a placement plan, extracted by Magic, and signed off with `signoff`.

| Cell | Function | State |
|---|---|---|
| edff_1 | master-slave flop with a shadow latch that is open while CLK is high, ERR = Q xor shadow | drawn, passes drc, lvs, pex, lef and original |
| tdff_1, cnff_1, errsticky4_1 | transition-detector flop, canary flop, sticky error collector | planned |
| edff_2, edff_4, edff_4h, tdff_2, cnff_2 | larger drives | planned |

What is not met yet is listed in `signoff/pending`.

## Set-up

On a fresh machine, from the repository root:

```
make        # installs the Python package, builds GDS and LEF of every cell and extracts them
make test   # unit tests, the abutment array, and signoff run
```

`.ci/run` runs the same two commands with an empty HOME and prints each stage's time and `signoff/pending`.

## Tools

| Tool | Used for |
|---|---|
| Python 3.11 with gdstk, numpy, scipy, networkx, pytest, liberty-parser | the generator and the tests (`pyproject.toml`) |
| `signoff` | the project's sign-off: DRC, abutment, LVS, extraction, LEF, originality and later logic, Liberty, arcs, the window rows and the routed block |
| KLayout and Magic with the sky130A decks | our own abutment array (`make abutment`) |
| ngspice 45, OpenSTA, Yosys, OpenROAD | simulation and timing benches, the test block |
| make, patch | the build and the fault patches |

The PDK is taken from `$PDK_ROOT` (sky130A) and the flow from `$FLOW_HOME`. Every Python package is the one named in `pyproject.toml` from PyPI.

Only a run of `signoff run signoff/ivmon.toml` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ivmon/` | technology, template, netlist reader, placement and its search, primitives, router, cell assembly, LEF writer, pin access, abutment array |
| `cells/` | `CELL.cdl` schematics and `CELL.toml` placement plans |
| `lef/`, `verilog/` | committed views; `lef/` is copied from `build/lef` by `make lef` |
| `signoff/` | `ivmon.toml`, the locked `ivmon.limits.toml`, and `pending` |
| `docs/` | the design review table and study notes |
| `benches/` | simulation and timing benches |
| `tests/` | pytest tests, `cases/` for inputs we write, `faults/` for the planted test bugs |

## A new cell

1. Write `cells/CELL.cdl` with ports in the order CLK D VGND VNB VPB VPWR Q ERR (or the collector's).
2. Run `python -m ivmon.plansearch CELL`, which writes `cells/CELL.toml`: the gate columns from left to right, each naming the device in `n_lower`, `p_lower`, `p_upper` and `n_upper`, and the pins as li1 bars on met1 tracks. The edff_1 plan took about 17 minutes, and the command it was run with stands in the plan's first line.
3. `make gds lef`, then `python -m ivmon.pinaccess lef/CELL.lef` and `signoff run signoff/ivmon.toml --only drc,lvs,lef`.
