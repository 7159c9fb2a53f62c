ifk_ll_regbank
==============

ifk_ll_regbank is a latch register bank of four 8-bit words, an 8-bit shadow word and an 8-bit cleared word, placed and routed on the sky130hd platform so that the library's cells meet a real router, kit cells on both sides, the platform's tap cells and both row flips. Words 0 and 1 are built of ifk_ll__dlrtp_1 and words 2 and 3 of ifk_ll__dlrtn_1. Each of the four words is clocked through its own kit clock gate (sky130_fd_sc_hd__dlclkp_1), whose gated clock idles low. The negative words take it through a sky130_fd_sc_hd__clkinv_1, so GATE_N stays high while the word is idle. The shadow word is eight more ifk_ll__dlrtn_1 behind the library's negative-edge clock gate, ifk_ll__dlclkn_1. Its gated clock idles high and drives GATE_N directly, without an inverter. The cleared word is eight more ifk_ll__dlrtp_1 behind the library's clock gate with a clear, ifk_ll__dlclkrp_1, whose RESET_B is driven by rst_n. ifk_ll__dlrtp_1 is therefore placed 24 times, ifk_ll__dlrtn_1 24 times, and ifk_ll__dlclkn_1 and ifk_ll__dlclkrp_1 once each. Yosys maps the write decode and the read multiplexer to kit cells, and rst_n clears every latch without a clock, including those of the shadow and cleared words. The RTL, block/ifk_ll_regbank.v, is plain Verilog rather than generated from the cell list, and it takes each later cell of the library as it lands.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - clock of the four word gates, the shadow gate and the cleared word's gate
   * - rst_n
     - input
     - clears every word while low, without a clock, and closes the cleared word's gate; it must stay low through at least one high phase of clk with shadow_we low
   * - we
     - input
     - write enable
   * - waddr[1:0]
     - input
     - word written
   * - wdata[7:0]
     - input
     - data written
   * - raddr[1:0]
     - input
     - word read
   * - shadow_we
     - input
     - write enable of the shadow word
   * - clear_we
     - input
     - write enable of the cleared word
   * - rdata[7:0]
     - output
     - the word at raddr
   * - shadow_q[7:0]
     - output
     - the shadow word
   * - clear_q[7:0]
     - output
     - the cleared word

A word's clock gate takes we and waddr at the rising edge of clk that opens the word. wdata is written while clk stays high and must be steady at the falling edge that closes the word. The shadow word's clock gate takes shadow_we at the falling edge of clk instead. wdata is then written to the shadow word while clk stays low and must be steady at the next rising edge, which closes it. shadow_q shows the shadow word at all times, including while it is open. The shadow gate's enable latch has no reset and takes shadow_we only while clk is high (Cells, ifk_ll__dlclkn_1). If rst_n is released before clk has run, the shadow word takes wdata while clk is low and holds it. With clk held low from power-up and rst_n released before clk started, the shadow word took wdata (0xA5) while shadow_we was low and kept it after clk started, at tt_025C_1v80 and ss_100C_1v60, in transients that are not held in the repository. The first clear of ``make test-block`` keeps rst_n low across the first high phase of clk.

The cleared word's clock gate takes clear_we at the rising edge of clk, as the four word gates take we, and wdata is written while clk stays high. Its enable latch stores clear_we and rst_n together, so rst_n is timed like clear_we, with setup and hold against the rising edge of clk. A low rst_n clears the gate's enable while clk is low and never shortens a gated clock pulse already running. The latches themselves are cleared at once, without a clock. After rst_n is released, the word is written again from the next rising edge of clk, never within the high phase in which the release arrives. clear_q shows the cleared word at all times.

block/constraint.sdc sets a 5 ns clock with input and output delays of 20% of the period on every port, at the platform's typical corner. Because these delays are taken from the rising edge, shadow_we has half a period less its input delay (1.5 ns) to reach the shadow gate, while clear_we and rst_n have the whole period less their input delay (4 ns) to reach the cleared word's gate.

Flow
----

``make block`` runs OpenROAD-flow-scripts from ``$FLOW_HOME`` in its own run folder, build/block, with block/config.mk. The library's LEF and GDS come from build/lef and build/gds and its typical Liberty from build/lib, as ``make`` has just written them (``ADDITIONAL_LEFS``, ``ADDITIONAL_GDS`` and ``ADDITIONAL_LIBS``). Taps, fill, the power grid, placement density, routing layers and pin access are the platform's defaults. ``CORE_UTILIZATION`` is 40%, as in the flow's own gcd example. One setting differs from the flow's defaults: ``DETAILED_ROUTE_ARGS`` repeats the flow's own detailed-route arguments (``-droute_end_iter 64 -verbose 1``) with a report after every iteration instead of every fifth, so that each iteration's violations can be placed against the library's cells. It does not change how the router routes.

The flow stops after the final GDS, because its own ``make lvs`` fails as installed. signoff's routed check then runs DRC and LVS on build/block/results/sky130hd/ifk_ll_regbank/base/6_final.gds with its 6_final.odb, and checks that the block uses every row cell as now drawn.

After the flow, block/cell_boxes.tcl writes the placed box of every ifk_ll instance from the final database, and block/route_report.py reads the detailed router's log and its report of each iteration into build/block/route_report.txt. A marker touches a library cell when its sources name the instance or its box meets the cell's box, edges included. The router writes no report after iteration 0, so that iteration's count has no such split. The report fails when the log and a report disagree on a count, when a report or the log cannot be read, and when violations remain after the last iteration. Both scripts have unit tests under ctest (tests/test_route_report.py, on cases of their own and on the logs of one flow run kept in tests/fixtures/block, and tests/block_boxes.sh).

``make test-block`` runs block/ifk_ll_regbank_tb.v in Icarus Verilog on the RTL and on the routed netlist (6_final.v), with the cells' functional models (build/verilog/ifk_ll.v and the kit's). It clears the bank, writes each word, reads every word back, holds them through cycles with we low and rewrites one word. It then writes the shadow word with shadow_we high across a falling edge and wdata held to the next rising edge, and checks that the shadow word holds across a falling edge with shadow_we low while wdata changes. The cleared word is written with clear_we high across a rising edge and checked to hold through two cycles with clear_we low.

The second clear is asserted with clear_we high, within the cleared word's gated clock pulse. Every word then reads 0, and the cleared word stays 0 through two more cycles while wdata changes. The latches' own RESET_B holds them at 0 there, so it is the release that tests the gate's clear. rst_n is released 1 ns after a rising edge of clk, with clear_we still high and new data on wdata. The cleared word must read 0 for the rest of that cycle and take the data written in the next one. With a model of the gate that ignores RESET_B, the word opens as soon as rst_n rises and these checks fail. Both clears check the shadow and cleared words, 36 checks in all.

Results
-------

The figures below come from ``make block`` on 8 cores of this machine at commit 8469c82, with the cells' views built at that commit, from OpenROAD and OpenSTA reading that run's final database, and from ``signoff run`` on that block.

.. list-table::
   :header-rows: 1

   * - Kind
     - Cells
     - Instances
   * - library latches
     - ifk_ll__dlrtp_1, ifk_ll__dlrtn_1
     - 24, 24
   * - library clock gates
     - ifk_ll__dlclkn_1, ifk_ll__dlclkrp_1
     - 1, 1
   * - word clock gates
     - sky130_fd_sc_hd__dlclkp_1
     - 4
   * - clock inverters of words 2 and 3, cloned by clock-tree synthesis
     - sky130_fd_sc_hd__clkinv_1
     - 16
   * - clock tree and its load cell
     - sky130_fd_sc_hd__clkbuf_4, bufinv_8
     - 21, 1
   * - read multiplexer
     - sky130_fd_sc_hd__mux4_2
     - 8
   * - write decode
     - sky130_fd_sc_hd__and3_1, and3b_1, nor3b_1
     - 4
   * - port buffers
     - sky130_fd_sc_hd__clkdlybuf4s25_1, dlymetal6s2s_1
     - 36, 4
   * - rst_n buffer
     - sky130_fd_sc_hd__buf_4
     - 1
   * - taps
     - sky130_fd_sc_hd__tapvpwrvgnd_1
     - 31
   * - fill
     - sky130_fd_sc_hd__fill_1, fill_2, fill_4, fill_8
     - 199
   * - all
     -
     - 375

The placer inserts all 40 port buffers as clkdlybuf4s25_1, and setup repair after global routing resizes four of the shadow_q buffers to dlymetal6s2s_1. Both latches are placed in both row flips (ifk_ll__dlrtp_1 12 times N and 12 times FS, ifk_ll__dlrtn_1 9 times N and 15 times FS), ifk_ll__dlclkn_1 once N and ifk_ll__dlclkrp_1 once FS. The die is 56.395 um square and the core 53.82 by 51.68 um (2781.4 um2). The placed cells other than fill cover 1852 um2, 67% of the core, as the flow's final report gives it. The same report gives a least clock period of 3.59 ns against the 5 ns clock, with no negative slack, and global routing found no antenna violation. ``make test-block`` passes all 36 checks on the RTL and on the routed netlist.

signoff counted 375 instances in the routed block (``routed_instances``), matched 1774 devices in LVS and found no violation in Magic's or KLayout's DRC. signoff's routed check does not judge timing, antennas or density.

OpenSTA takes both library clock gates as clock-gating checks, from their Liberty cells' ``clock_gating_integrated_cell``. ifk_ll__dlclkn_1 is checked against the falling edge of clk and ifk_ll__dlclkrp_1 against the rising edge, on GATE and on RESET_B alike. The margins are the Liberty setup and hold times of each enable pin (``setup_rising`` and ``hold_rising`` on both pins of ifk_ll__dlclkrp_1), which OpenSTA reports as library setup and hold time. The slacks below were read with the typical Liberty files, the flow's final constraints and its extracted parasitics (6_final.spef) on that run's 6_final.odb. The Liberty times are those at the slews of that run.

.. list-table::
   :header-rows: 1

   * - Pin
     - Driven by
     - Clock edge at the pin (ns)
     - Liberty setup (ns)
     - Setup slack (ns)
     - Liberty hold (ns)
     - Hold slack (ns)
   * - shadow_gate/GATE
     - shadow_we
     - 2.78, falling
     - 0.49
     - 1.03
     - -0.16
     - 3.65
   * - clear_gate/GATE
     - clear_we
     - 0.28, rising
     - 0.43
     - 3.58
     - -0.18
     - 1.17
   * - clear_gate/RESET_B
     - rst_n, through the buf_4
     - 0.28, rising
     - 0.43
     - 3.30
     - -0.24
     - 1.51

rst_n also releases the cleared word's latches, which OpenSTA times as recovery and removal against the falling edge of their gated clock, with 1.36 ns of recovery slack and 3.56 ns of removal slack at the worst latch.

One kit cell is kept out of the block. In the first run with the shadow word, hold repair placed a sky130_fd_sc_hd__clkdlybuf4s15_1, and Magic's full DRC in signoff's routed check reported licon.8a at two of its poly contacts, where 0.07 um of poly lies beside the licon. The same cell alone, flattened in either flip, gave no such report, so the cause was not found. block/config.mk adds the cell to ``DONT_USE_CELLS``, and the flow buffers the ports with clkdlybuf4s25_1 instead.

The detailed router's violations by iteration, and those that touch a library cell, are below for the block of 8469c82 with the cleared word, for the block of 96412c8 and for the four-word block of 13bf6f7, whose cells were drawn before cellgen's npc rule moved their poly contacts, and at 2495458. At 2495458 the cells' own met1 was 0.17 um wide, and the run, on 8 cores of this machine with the flow's report every fifth iteration, was stopped during its eighth iteration. Of the 41 markers in its report after iteration 5, 32 name an ifk_ll__dlrtp_1 instance as a source, and none names an ifk_ll__dlrtn_1 instance or a kit cell, as finding B1 of the design review foresaw. The other nine name only nets, and no database of that run was kept to place them. For comparison, the four-word RTL with sky130_fd_sc_hd__dlrtp_1 and dlrtn_1 in place of the library's latches was run once through the same flow settings on 4 cores of this machine, from a scratch folder outside the repository. It reached zero after iteration 2, on a core of 1981.9 um2 at 63% utilisation and a least clock period of 3.83 ns.

.. list-table::
   :header-rows: 1

   * - Iteration
     - 8469c82, violations
     - 8469c82, touching a library cell
     - 96412c8, violations
     - 96412c8, touching a library cell
     - 13bf6f7, violations
     - 13bf6f7, touching a library cell
     - 2495458, violations
     - kit latches, violations
   * - 0
     - 143
     - no report
     - 51
     - no report
     - 18
     - no report
     - 125
     - 5
   * - 1
     - 39
     - 34
     - 44
     - 32
     - 19
     - 14
     - 89
     - 2
   * - 2
     - 25
     - 23
     - 48
     - 47
     - 12
     - 12
     - 84
     - 0
   * - 3
     - 0
     - 0
     - 2
     - 2
     - 0
     - 0
     - 84
     -
   * - 4
     -
     -
     - 2
     - 2
     -
     -
     - 43
     -
   * - 5
     -
     -
     - 0
     - 0
     -
     -
     - 41
     -
   * - 6
     -
     -
     -
     -
     -
     -
     - 41
     -

The block of 8469c82 has 50 library cells and routes to zero in three iterations, although iteration 0 leaves 143 violations against 51 at 96412c8. Of the 39 markers after iteration 1, 19 name net43, the buf_4 output that carries rst_n to the RESET_B of all 48 latches and of ifk_ll__dlclkrp_1, and 15 of the 25 after iteration 2 name it. No marker of either iteration names ifk_ll__dlclkrp_1 as a source. A first run, with the cell's views from an earlier drawing that held RESET_B's pin to the left, also routed to zero in three iterations, from 107, 64 and 64 violations.

The block of 96412c8 has 41 library cells against 32 and routes to zero in five iterations against three, and nearly every marker of iterations 1 to 4 touches a library cell. Of the 48 markers after iteration 2, 23 name net33, the buf_4 output that carries rst_n to the RESET_B of all 40 latches, together with a latch or a gated clock net.

The library's cells still cost the router more than the kit's, and ifk_ll__dlrtp_1 keeps over four times the met1 of the kit's dlrtp_1 (below).

The met1 that each cell keeps between its rails is an obstruction to the block's router. cellgen prints it for every cell it writes (``make cells``), and the kit's figure is the metal1 of its LEF between the rails.

.. list-table::
   :header-rows: 1

   * - Cell
     - Internal met1 (um2)
   * - ifk_ll__dlrtp_1
     - 2.737
   * - ifk_ll__dlrtn_1
     - 1.792
   * - ifk_ll__dlclkn_1
     - 3.245
   * - ifk_ll__dlclkrp_1
     - 3.604
   * - sky130_fd_sc_hd__dlrtp_1
     - 0.59

Stage time
----------

.. list-table::
   :header-rows: 1

   * - Run
     - Cores
     - ``make block``
   * - clean-clone CI run of 67713f3
     - 2
     - 111 s
   * - clean-clone CI run of e31f56a
     - 2
     - 136 s
   * - clean-clone CI run of 96412c8, with the shadow word
     - 2
     - 171 s
   * - ``make block`` on this machine after the comment change
     - 8
     - 104 s

The flow's own steps took 70 s of the 111 s, detailed routing 28 s of them, 90 s of the 136 s, detailed routing 38 s, and 134 s of the 171 s, detailed routing 97 s. The rest is the flow's own make and the scripts that follow it. The block is too small for the flow to use more cores, so the stage takes about as long on 8 cores as on 2. Its budget is 8 minutes on 2 cores.

Picture
-------

``make block-picture`` draws build/block/ifk_ll_regbank.png from the final GDS with KLayout's Python module and the platform's layer properties::

    make block-picture PYTHON_EXE=/opt/eda/bin/python3

The picture is not committed.
