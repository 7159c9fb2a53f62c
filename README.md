# ifk_ll

ifk_ll is a library of low-leakage D latches and integrated clock gates for SKY130, built for the functions that sky130_fd_sc_hd does not ship. The cells sit in the kit's own rows beside sky130_fd_sc_hd cells and are tapped by the kit's sky130_fd_sc_hd__tapvpwrvgnd_1. Each cell is sized for its sleep states, the states in which it waits with its clock stopped, and is compared after extraction with the nearest kit cell.

Every layout is generated from the cell's schematic by the project's own generator, `cellgen`, which writes a Magic .mag file. Magic then writes the GDS and the LEF abstract from it.

## Row template

| item | value |
|---|---|
| site | unithd, 0.46 x 2.72 um, cell width a whole number of sites |
| rails | met1 0.48 um wide over li1 0.17 um wide, VGND at y = 0 and VPWR at y = 2.72 um |
| n-well | x from -0.19 um to width + 0.19 um, y from 1.305 um to 2.91 um |
| bands | full width, hvtp y 1.25 to 2.72 um, nsdm y -0.19 to 1.015 um, psdm y 1.355 to 2.91 um |
| pins | li1, labelled in the top cell, at least two access points on the met1 track grid |
| supplies | VPWR, VGND, VPB on the n-well and VNB on the p-well, no taps inside the cell |
| devices | sky130_fd_pr__pfet_01v8_hvt and sky130_fd_pr__nfet_01v8, at least 0.42 um wide |

## Cells

| cell | function | pins |
|---|---|---|
| ifk_ll__dlrtp_1 | D latch, transparent while GATE is high, active-low reset | D GATE RESET_B Q |
| ifk_ll__dlrtn_1 | D latch, transparent while GATE_N is low, active-low reset | D GATE_N RESET_B Q |
| ifk_ll__dlclkn_1 | integrated clock gate for negative-edge clocks, GCLK = CLK + !EN with EN latched while CLK is high | CLK GATE GCLK |
| ifk_ll__dlclkrp_1 | integrated clock gate for positive-edge clocks with active-low clear, GCLK = CLK & EN with EN = GATE & RESET_B latched while CLK is low | CLK GATE RESET_B GCLK |

Each cell has its schematic (`cells/CELL/CELL.spice`), its layout file (`cells/CELL/CELL.layout`), its Verilog function (`cells/CELL/CELL.v`) and its timing description (`cells/CELL/CELL.char`) under cells/. The LEF abstracts in lef/, the Liberty files in lib/ (lib/ifk_ll__tt_025C_1v80.lib and lib/ifk_ll__ss_100C_1v60.lib) and the library's Verilog with specify values (verilog/ifk_ll.v) are committed and must equal the ones that the build writes, Liberty figures within 1% or 0.5 ps. After a change to a cell, run `make lef-update lib-update` and commit lef/, lib/ and verilog/.

The cells are placed and routed in a small block, ifk_ll_regbank (block/), a latch register bank of four 8-bit words behind the kit's clock gates and a shadow word behind ifk_ll__dlclkn_1, a cleared word behind ifk_ll__dlclkrp_1, with kit cells for decode and the read multiplexer. OpenROAD-flow-scripts builds it on the sky130hd platform with the library's LEF, GDS and typical Liberty added, and signoff's routed check runs DRC and LVS on its final GDS. Its figures and the routing violations by iteration are in doc/block.rst.

The cells' figures, with their size, timing and leakage against the kit's cells and the CI stage times, are in doc/cells.rst. The leakage study, every cell's sleep leakage beside the kit cells of the same function at three corners and on three extractions, is doc/leakage.rst, with its raw tables in doc/leakage/. The project's table of design-review findings and the tests that cover them is doc/design_review.rst, the generator is described in doc/cellgen.rst and the characteriser in doc/cellchar.rst.

## Building

    make
    make check

`make` builds the C++ tools with CMake, writes each cell's .mag, GDS and LEF under build/, extracts each cell with `signoff extract`, characterises it into build/lib and build/verilog, and places and routes the block in build/block. `make check` also runs the unit tests, the leakage study, the block's bench, the views test, the checks of the committed timing views and the whole sign-off, and then prints signoff/pending. Each stage prints its wall time (`stage cells: 12 s`).

| target | result |
|---|---|
| `all` | the tools, the cells and the timing views |
| `tools` | build/cmake, with build/cmake/cellgen/cellgen, build/cmake/cellchar/cellchar and build/cmake/cellchar/pexcheck |
| `unit` | the unit tests through ctest: the Catch2 cases other than those tagged `[extracted]`, the route report's, the mid-pulse bench's and the leakage tables' unittest cases, and magic/pex.tcl on a generated buffer and on the inputs it must refuse |
| `cells` | build/mag, build/gds and build/lef for every cell in `CELLS` |
| `extract` | build/extracted/CELL.spice, the netlist that signoff simulates, from `signoff extract` |
| `lib` | build/lib/ifk_ll__CORNER.lib for both corners and build/verilog/ifk_ll.v, from cellchar |
| `leakage` | the leakage study: every cell and the kit cells of `STUDY_KIT_CELLS` extracted by magic/pex.tcl into build/pex, checked and merged by pexcheck, and solved by `cellchar leakage-study` at the corners of benches/leakage/corners.toml, writing the raw tables in doc/leakage/ |
| `leakage-picture` | build/leakage/leakage.svg, each cell's mean sleep leakage beside its kit cell's at the three corners, drawn from doc/leakage/ |
| `pex-one` | ifk_ll__dlrtp_1 alone through magic/pex.tcl and pexcheck in build/pex-one, the command of the zero-area fault |
| `compare` | build/compare/kit__CORNER.lib, the kit cells of `KIT_CELLS` extracted by `signoff extract` and characterised by cellchar from their descriptions in benches/kit/, for the comparison tables |
| `block` | ifk_ll_regbank through OpenROAD-flow-scripts in build/block, from the views just built, and build/block/route_report.txt with the detailed-routing violations by iteration |
| `block-picture` | build/block/ifk_ll_regbank.png, drawn from the block's final GDS with KLayout's Python module |
| `test-block` | the block's bench in Icarus Verilog, on its RTL and on its routed netlist |
| `test-views` | magic/views.tcl must reject an empty and a missing .mag |
| `test-models` | the committed specify values against the typical Liberty, and every leakage state against an operating point in a deck of its own |
| `test-steps` | the cellchar cases tagged `[extracted]`, which search constraints on the extracted netlists at the production time step and at a finer one |
| `signoff` | `signoff run signoff/ifk_ll.toml` |
| `check` | `tools`, `unit`, `cells`, `lib`, `leakage`, `block`, `test-block`, `test-models`, `test-steps`, `test-views` and `signoff`, in that order, each with its wall time, and then signoff/pending |
| `lef-update` | copies build/lef/*.lef to lef/ |
| `lib-update` | copies build/lib/*.lib to lib/ and build/verilog/ifk_ll.v to verilog/ |
| `clean` | removes build/ |

CI runs `.ci/run`, which installs the Debian packages and calls `make check`.

## Tools

| tool | use |
|---|---|
| CMake and g++ 12 | the C++ tools, built as C++17 |
| Boost Graph | the router of `cellgen` |
| Catch2 3 | unit tests, from Debian's catch2 package |
| Magic 8.3 | GDS and LEF from the .mag, and the leakage study's extraction (magic/pex.tcl) |
| Netgen | LVS |
| KLayout | DRC |
| ngspice | simulation, the characterisation by cellchar and the mid-pulse bench of ifk_ll__dlclkrp_1 |
| OpenROAD-flow-scripts, OpenROAD and Yosys | the routed block, under `$FLOW_HOME` (default /opt/orfs/flow) |
| Python 3 | the block's route report, and with KLayout's module its picture |
| Icarus Verilog | the block's bench |
| sky130A PDK | under `$PDK_ROOT` (default /opt/pdk) |
| `signoff` | the sign-off |

Magic, Netgen, KLayout, ngspice, OpenROAD, Yosys, Icarus Verilog, OpenROAD-flow-scripts, the PDK and `signoff` come with the machine image. The other tools are Debian packages.

## Sign-off

`signoff run signoff/ifk_ll.toml` judges the library as built. Its last line is the verdict. Only `SIGNOFF PASS` signs the library off. `SIGNOFF OPEN` means that every item that failed has a row in signoff/pending, with its reason. Rows whose key starts with `plan:` list the cells, views, corners, benches and faults that are not built yet.
