Leakage study
=============

The library exists for its sleep leakage, the current that a latch holding its state or a clock gate with its clock stopped draws while it waits. The study solves every sleep state of every ifk_ll cell and of the kit cells of the architecture's Cells table (sky130_fd_sc_hd dlxtp_1, dlrtp_1, dlxtn_1, dlrtn_1, dlclkp_1 and sdlclkp_1) on three extracted netlists each, at tt_025C_1v80, tt_100C_1v80 and ss_100C_1v60, and sets each library cell beside the kit cell of the same function. ``make leakage`` runs it and writes the raw tables in doc/leakage/. The tables below are generated from them.

::

    make leakage
    make leakage-picture

The second command draws build/leakage/leakage.svg, each library cell's mean beside its partner's at the three corners, from the raw tables.

The figures in this page come from ``make leakage`` at 27ce763 from an empty build/pex, on this machine with the run held to two cores (``taskset -c 2,3 make leakage NPROC=2``), which took 207 s, 201 s of them in ``cellchar leakage-study``. Each corner's joint solve took 86 to 99 s and its holds 16 to 33 s.

Sleep states
------------

A sleep state is one in which the cell waits with its clock stopped. Its inputs are held at the rails and its storage nodes at the stored value.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Cell
     - Sleep states
   * - positive latches
     - GATE low, RESET_B high, D at 0 and 1, stored 0 and 1
   * - negative latches
     - GATE_N high, RESET_B high, D at 0 and 1, stored 0 and 1
   * - clock gates
     - the enable latch opaque with EN = 0 stored and GATE at 0 and 1, and the latch transparent with GATE at 0 (RESET_B or SCE as the enabling state needs)

The figure of merit is the mean over a cell's sleep states, and the worst state is given beside it. The states of the kit cells are written in benches/kit/ in the kit's pin names, with the kit's storage nodes as the extracted netlists name them.

Netlists
--------

Each cell is solved on three netlists.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Netlist
     - Made by
   * - on
     - magic/pex.tcl with ``extresist on``, its devices given the areas and perimeters of the off netlist by ``pexcheck merge``
   * - off
     - magic/pex.tcl with ``extresist off``
   * - signoff
     - ``signoff extract``, the netlist that the Liberty files are characterised on and that signoff simulates

magic/pex.tcl follows the reference threads "Speeding up parasitic simulations with cthresh and rthresh" and "Source and drain area and capacitance in post-extraction netlists". It loads the cell, from build/mag or from the kit's own .mag under PDK_ROOT, flattens it into a copy that is never saved, sets ``SUB 0`` and extracts it. Both netlists are written with ``ext2spice -d``, which shares each net's diffusion area and perimeter among the devices on it, at a ``cthresh`` of 0.01 fF. ``rthresh`` is never set. Resistance is extracted with ``extresist tolerance 10``. The script states the reason for each value.

The off netlist is written first. Written after ``extresist`` in the same Magic session, Magic 8.3.629 gives every area and perimeter a ``u`` suffix at twice its value (``as=0.3328u`` for 0.1664 square um on sky130_fd_sc_hd__dlclkp_1), which the kit's ``scale`` of 1 um makes 3.3e-19 square um. The library's cells have their internal nets labelled on the throwaway copy from cellgen's net list (build/mag/CELL.nets), so that the timing descriptions' storage nodes (M, EN) are found by name. The kit's internal nets keep Magic's names (a_560_47). Magic lists the coupling capacitors in an order that changes from run to run, while the devices and resistors come out the same.

Magic leaves AD and AS at zero on the terminals of every net whose resistance it extracts, so the raw on netlist of every cell is refused by pexcheck (PX-006). The count of such devices is the fourth column of the second table below, from 10 of 16 to 16 of 22. The architecture's probe saw 10 of 18 on dlxtp_1, and this script gives 14 of 18. Each device of the on netlist then takes its four values from the device of the same name in the off netlist, the match being refused unless model, W, L and the base names of all four terminals agree, and the merged netlist passes pexcheck again. ``pexcheck`` is described in doc/cellchar.rst.

Bench
-----

``cellchar leakage-study`` runs cellchar's sleep-state solver (doc/cellchar.rst, Runs). At each corner one ngspice process holds every cell, netlist and state side by side, 108 states, so the models load once a corner. The operating point is solved at gmin 1e-17 S and again at 1e-18 S, each written to an ASCII raw file that cellchar reads at full precision. Every state must settle within 10% of the supply at its listed node levels, which for a latch is its stored value and for a clock gate includes EN = 0 (design review R8), and every figure must move by less than 1% at the smaller gmin (R5). The solver falls back to a deck for each state, and to a second point seeded from an rshunt solution, where the joint point fails. In this run every state converged side by side. Once per cell and corner, the hold state of the cell's timing description is written by edges and held for 1 ms on the on netlist, all of a corner's holds in one transient, and its mean supply power over the last 0.1 ms must lie within 5% of the operating point.

For the worst state of each cell, the bench reads every device's BSIM4 currents from the same operating point and splits them into the channel current (id) and the current to the bulk (ibd, ibs, igidl, igisl and isub). A device passes leakage of its own through its channel only while it is off, with its gate below vth from whichever terminal acts as its source, because a conducting device in series carries the off device's current. Devices are ranked by that count plus their bulk and gate currents and listed until they hold 90% of the state's supply current.

The hand check of design review R7 is the cellchar case "the inverter's two sleep states each match the off current of the one device off in them". An inverter of nfet_01v8 and pfet_01v8_hvt at W = 0.42 um and L = 0.15 um is solved by the same solver at tt_025C_1v80, and each state is compared with the one device that is off in it, simulated alone with the same sizes, areas and gmin. The nfet-off state drew 30.70 fA against the nfet's 30.69 fA, the pfet-off state 2.2514 pA against the pfet's 2.2514 pA, and the mean 1.1410 pA against the average of 1.1411 pA, all within 0.02%. The two states differ by a factor of 73, so a bench with its states swapped, or one that compares with the sum of both devices (2.28 pA, twice the true mean), fails.

Results
-------

.. include:: leakage/tables.rst

The ratio is a library cell's mean over its partner's, the kit cell of the same function (the ``kit`` line of its timing description), on the same netlist at the same corner.

At tt_100C_1v80, the corner of the sizing target, every library cell leaks between a quarter and a half of its partner, against a target of a tenth. The release bound asks for less than the partner at every corner of the study. ifk_ll__dlrtp_1 and ifk_ll__dlclkrp_1 meet it. ifk_ll__dlrtn_1 misses it at tt_025C_1v80 and ifk_ll__dlclkn_1 at ss_100C_1v60, on all three netlists, and both are rows in signoff/pending. The cells are not sized for leakage yet.

The device table shows where sizing starts. In each latch and in ifk_ll__dlclkn_1 the largest share of the worst state is the output inverter's nfet, whose channel passes 6.8 to 7.1 pA at tt_100C_1v80 where the storage loop's nfets of W = 0.42 um and L = 0.18 um pass 0.44 pA. The output nfets are 0.52 and 0.65 um wide, and at those widths nfet_01v8 lies in a model bin that leaks about sixteen times more. The off pfets each add 2.2 to 2.9 pA to the bulk, the drain-to-bulk current that the architecture's probe found on pfet_01v8_hvt, and 0.42 to 0.72 pA through their channels.

The off and signoff netlists agree within 0.02% for every cell, corner and state. They differ in how each net's diffusion area is shared among its devices, since signoff's extraction puts the whole net's area on one device, but every junction of a net sits at the net's voltage, so the sum is the same. The on netlist differs from the off one by more than 1% in one place, sky130_fd_sc_hd__dlrtn_1 at tt_025C_1v80, where every state of the on netlist reads 0.1 to 0.3 pW lower. At DC the netlist's resistors carry only leakage current, so their drops are below a nanovolt, and the device currents of that cell's on and off netlists agree within 5 fA in every device. The difference lies in the supply source's current. The on netlist has resistors down to 1.8 milliohm, and rounding in the node voltages through such a conductance moves the source's current by tenths of a picoampere. In a deck of that state alone, the on netlist's VPWR source gave 5.728 pA and its VGND source 6.048 pA, where the off netlist's two agree within 0.2 fA, and with its 24 resistors below 1 ohm raised to 1 ohm the on netlist's VPWR current came within 1.1 fA of the off netlist's. The study keeps each state's imbalance, the sum of its source currents, in states.csv (imbalance_pA), and it is 0.17 pA at most on the on netlists and at most 0.0007 pA on the others. The on figures are therefore good to a few tenths of a picowatt, which matters only at tt_025C_1v80.

Checks and tests
----------------

``make check`` runs the study in its own stage (``stage leakage``) after characterisation, and CI prints that stage's time. The study's own code is tested by ctest: pexcheck's cases (tests/cases/pexcheck/), magic/pex.tcl's refusals of a missing or empty cell, a missing or garbled net list and a netlist that was not written (tests/pex_script.sh), the bench's cases in cellchar (a figure that moves by exactly 1% at gmin 1e-18 S fails and one just under passes, a clock-gate state that the pex-form ifk_ll__dlclkn_1 holds at EN = 1 is caught, the device split against a second simulation of one off device, the hand check above) and the tables script (tests/test_leakage_tables.py). The zero-area fault (tests/faults/pex_zero_area.patch) makes magic/pex.tcl write every AD, AS, PD and PS as 0, and signoff's faults check requires that ``make pex-one``, which extracts ifk_ll__dlrtp_1 with the patched script and runs pexcheck, then fails with PX-006.
