# Design review table

The design review of the architecture found nine faults, R1 to R9. This table names, for each, the test or run that covers it in the library as it stands, or the part of the library that will bring the cover. Rows marked "later" stay on `signoff/pending` under the named row until that part lands.

| Finding | Cover | Where |
|---|---|---|
| R1. Pin access judged at one track phase | covered | `ivmon.pinaccess` counts met1 track crossings at all 17 x phases in N and FS and fails a pin with fewer than two at its worst phase. `tests/test_pinaccess.py` has a pin that passes at every phase, a pin that is short at one phase, unequal counts in both orders, a met1 obstacle 0.13 and 0.14 um from the via pad, and a missing and a garbled LEF. `tests/test_width.py::test_cell_lef` runs it on every committed LEF. |
| R2. Load index too narrow or flat | later | the characteriser (`library:characterise:nldm`), with a test whose index repeats a point |
| R3. First slew point out of reach for heavy pins | later | the characteriser (`library:characterise:nldm`), which must stop rather than clamp |
| R4. Detector checks searched on Q | later | the window characterisation (`library:characterise:window`), searching edff setup_falling and hold_falling and tdff hold_rising on ERR |
| R5. Liberty function cannot express tdff and cnff | partly run | the edff_1 stub below; the stubs of tdff_1 and cnff_1 go through `signoff` when those cells are drawn (`library:cell:tdff_1`, `library:cell:cnff_1`) |
| R6. window_halved cannot fail its row | later | the fault `window_halved` on tdff_1 (`library:fault:window_halved`) |
| R7. Cells wider than 29 sites cannot be placed | covered | `ivmon.template.MAX_SITES` is 29, `ivmon.place` refuses a plan over it, and `tests/test_width.py` passes 29 sites, fails 30 sites and a width off the 0.46 um grid, and checks every committed LEF. edff_1 is 26 sites. |
| R8. Whole-check pending rows hide central-cell failures | covered | `signoff/pending` names items, not whole checks: logic and arcs only for edff_1's missing Liberty, the window rows per cell, the routed block's single missing database, and the abutment rows of the tool fault. `signoff run` fails a row under which nothing fails, which removed `ivmon:goals` and `ivmon:faults`. |
| R9. Characterisation far over budget | later | the characteriser (`library:characterise:nldm`), timed at both corners on 2 cores |

## R5 run on an edff_1 Liberty stub

The stubs `tests/cases/edff_1_stub_tt_025C_1v28.lib` and `tests/cases/edff_1_stub_ss_n40C_1v28.lib` model edff_1 as one ff group (IQ) clocked on CLK with next_state D, one latch group (IS) enabled by CLK with data_in D, Q = IQ and ERR = IQ ^ IS. Their timing figures are placeholders. They were copied to `lib/ivmon__CORNER.lib` in a scratch copy of the repository at commit 7d84999, outside the committed views and with that commit's edff_1 layout, and `signoff run signoff/ivmon.toml --only liberty,logic -v` was run there.

| Item | What `signoff` said |
|---|---|
| logic, Q and ERR against the Liberty function | 46 steps agree, at tt_025C_1v28 and at ss_n40C_1v28 |
| logic, Q and ERR against `verilog/edff_1.v` | 46 steps agree, at both corners |
| liberty, OpenSTA and Yosys | 0 complaints from OpenSTA, Yosys read the files, at both corners |
| liberty, pins, senses, completeness | 0 pins disagree, 0 arcs go against the function, 0 arcs are missing |
| liberty, area | fail: 35.034 um2 in Liberty, 65.062 in LEF (the stub's area is a placeholder) |
| liberty, specify | fail: CLK to Q, CLK to ERR and D to ERR have no delay in the Verilog model, which has no specify block yet |

So the edff model with a CLK-enabled latch is exact enough for `signoff`'s slow vectors, and ERR's function, both state groups and the `define` attributes are accepted. The two failures belong to the stub and to the Verilog model that the Liberty will generate.
