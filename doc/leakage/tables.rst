Generated file, written by benches/leakage/tables.py from the raw tables in doc/leakage/.

.. list-table:: Sleep leakage at tt_025C_1v80 (pW)
   :header-rows: 1

   * - Cell
     - Mean, on
     - Mean, off
     - Mean, signoff
     - Worst, on
     - Worst state, on
     - Ratio, on
     - Ratio, off
     - Ratio, signoff
   * - ifk_ll__dlrtp_1
     - 7.22
     - 7.23
     - 7.23
     - 9.91
     - ``RESET_B&!D&!GATE&Q``
     - 0.862
     - 0.864
     - 0.864
   * - sky130_fd_sc_hd__dlrtp_1
     - 8.37
     - 8.36
     - 8.36
     - 10.9
     - ``RESET_B&D&!GATE&Q``
     -
     -
     -
   * - ifk_ll__dlrtn_1
     - 10.5
     - 10.5
     - 10.5
     - 13.2
     - ``RESET_B&!D&GATE_N&Q``
     - 1.03
     - 1.01
     - 1.01
   * - sky130_fd_sc_hd__dlrtn_1
     - 10.2
     - 10.4
     - 10.4
     - 12.2
     - ``RESET_B&D&GATE_N&!Q``
     -
     -
     -
   * - ifk_ll__dlclkn_1
     - 4.72
     - 4.71
     - 4.71
     - 7.25
     - ``CLK&!GATE&GCLK``
     - 0.578
     - 0.577
     - 0.577
   * - sky130_fd_sc_hd__dlclkp_1
     - 8.17
     - 8.16
     - 8.16
     - 8.22
     - ``CLK&GATE&!GCLK``
     -
     -
     -
   * - ifk_ll__dlclkrp_1
     - 6.69
     - 6.69
     - 6.69
     - 7.78
     - ``CLK&GATE&RESET_B&!GCLK``
     - 0.640
     - 0.642
     - 0.642
   * - sky130_fd_sc_hd__sdlclkp_1
     - 10.5
     - 10.4
     - 10.4
     - 14.9
     - ``CLK&GATE&!SCE&!GCLK``
     -
     -
     -
   * - sky130_fd_sc_hd__dlxtp_1
     - 9.02
     - 9.02
     - 9.02
     - 12.3
     - ``D&!GATE&!Q``
     -
     -
     -
   * - sky130_fd_sc_hd__dlxtn_1
     - 9.02
     - 9.01
     - 9.01
     - 12.3
     - ``D&GATE_N&!Q``
     -
     -
     -

.. list-table:: Sleep leakage at tt_100C_1v80 (pW)
   :header-rows: 1

   * - Cell
     - Mean, on
     - Mean, off
     - Mean, signoff
     - Worst, on
     - Worst state, on
     - Ratio, on
     - Ratio, off
     - Ratio, signoff
   * - ifk_ll__dlrtp_1
     - 27.1
     - 27.1
     - 27.1
     - 35.6
     - ``RESET_B&!D&!GATE&Q``
     - 0.332
     - 0.332
     - 0.332
   * - sky130_fd_sc_hd__dlrtp_1
     - 81.6
     - 81.6
     - 81.6
     - 89.5
     - ``RESET_B&D&!GATE&Q``
     -
     -
     -
   * - ifk_ll__dlrtn_1
     - 31.1
     - 31.1
     - 31.1
     - 42.0
     - ``RESET_B&!D&GATE_N&Q``
     - 0.373
     - 0.373
     - 0.373
   * - sky130_fd_sc_hd__dlrtn_1
     - 83.3
     - 83.3
     - 83.3
     - 89.7
     - ``RESET_B&D&GATE_N&Q``
     -
     -
     -
   * - ifk_ll__dlclkn_1
     - 34.9
     - 34.9
     - 34.9
     - 37.2
     - ``CLK&!GATE&GCLK``
     - 0.486
     - 0.486
     - 0.486
   * - sky130_fd_sc_hd__dlclkp_1
     - 71.8
     - 71.8
     - 71.8
     - 75.3
     - ``CLK&GATE&!GCLK``
     -
     -
     -
   * - ifk_ll__dlclkrp_1
     - 22.6
     - 22.6
     - 22.6
     - 24.2
     - ``CLK&GATE&RESET_B&!GCLK``
     - 0.266
     - 0.266
     - 0.266
   * - sky130_fd_sc_hd__sdlclkp_1
     - 85.2
     - 85.2
     - 85.2
     - 97.5
     - ``CLK&GATE&!SCE&!GCLK``
     -
     -
     -
   * - sky130_fd_sc_hd__dlxtp_1
     - 78.5
     - 78.4
     - 78.4
     - 82.1
     - ``D&!GATE&!Q``
     -
     -
     -
   * - sky130_fd_sc_hd__dlxtn_1
     - 77.8
     - 77.7
     - 77.7
     - 82.0
     - ``D&GATE_N&!Q``
     -
     -
     -

.. list-table:: Sleep leakage at ss_100C_1v60 (pW)
   :header-rows: 1

   * - Cell
     - Mean, on
     - Mean, off
     - Mean, signoff
     - Worst, on
     - Worst state, on
     - Ratio, on
     - Ratio, off
     - Ratio, signoff
   * - ifk_ll__dlrtp_1
     - 11.2
     - 11.2
     - 11.2
     - 12.2
     - ``RESET_B&!D&!GATE&Q``
     - 0.546
     - 0.547
     - 0.547
   * - sky130_fd_sc_hd__dlrtp_1
     - 20.5
     - 20.5
     - 20.5
     - 22.0
     - ``RESET_B&D&!GATE&!Q``
     -
     -
     -
   * - ifk_ll__dlrtn_1
     - 12.4
     - 12.4
     - 12.4
     - 15.6
     - ``RESET_B&!D&GATE_N&Q``
     - 0.604
     - 0.600
     - 0.600
   * - sky130_fd_sc_hd__dlrtn_1
     - 20.6
     - 20.7
     - 20.7
     - 21.8
     - ``RESET_B&D&GATE_N&!Q``
     -
     -
     -
   * - ifk_ll__dlclkn_1
     - 19.3
     - 19.3
     - 19.3
     - 20.0
     - ``CLK&!GATE&GCLK``
     - 1.02
     - 1.02
     - 1.02
   * - sky130_fd_sc_hd__dlclkp_1
     - 18.9
     - 18.9
     - 18.9
     - 19.8
     - ``!CLK&!GATE&!GCLK``
     -
     -
     -
   * - ifk_ll__dlclkrp_1
     - 11.7
     - 11.7
     - 11.7
     - 12.1
     - ``CLK&GATE&RESET_B&!GCLK``
     - 0.562
     - 0.563
     - 0.563
   * - sky130_fd_sc_hd__sdlclkp_1
     - 20.9
     - 20.9
     - 20.9
     - 22.2
     - ``CLK&GATE&!SCE&!GCLK``
     -
     -
     -
   * - sky130_fd_sc_hd__dlxtp_1
     - 21.2
     - 21.2
     - 21.2
     - 21.9
     - ``D&!GATE&!Q``
     -
     -
     -
   * - sky130_fd_sc_hd__dlxtn_1
     - 21.0
     - 21.0
     - 21.0
     - 21.9
     - ``D&GATE_N&!Q``
     -
     -
     -

.. list-table:: Devices, junction area and the raw extresist-on netlist
   :header-rows: 1

   * - Cell
     - Devices
     - Junction area, AD + AS (um2)
     - Devices with a zero area, raw on netlist
     - Partner
   * - ifk_ll__dlrtp_1
     - 16
     - 3.25
     - 10 of 16
     - sky130_fd_sc_hd__dlrtp_1
   * - sky130_fd_sc_hd__dlrtp_1
     - 20
     - 4.44
     - 15 of 20
     -
   * - ifk_ll__dlrtn_1
     - 16
     - 3.25
     - 10 of 16
     - sky130_fd_sc_hd__dlrtn_1
   * - sky130_fd_sc_hd__dlrtn_1
     - 20
     - 5.04
     - 15 of 20
     -
   * - ifk_ll__dlclkn_1
     - 18
     - 4.00
     - 13 of 18
     - sky130_fd_sc_hd__dlclkp_1
   * - sky130_fd_sc_hd__dlclkp_1
     - 20
     - 4.82
     - 15 of 20
     -
   * - ifk_ll__dlclkrp_1
     - 20
     - 4.11
     - 14 of 20
     - sky130_fd_sc_hd__sdlclkp_1
   * - sky130_fd_sc_hd__sdlclkp_1
     - 22
     - 5.12
     - 16 of 22
     -
   * - sky130_fd_sc_hd__dlxtp_1
     - 18
     - 3.78
     - 14 of 18
     -
   * - sky130_fd_sc_hd__dlxtn_1
     - 18
     - 3.81
     - 14 of 18
     -

.. list-table:: The 1 ms hold against the operating point, on netlist
   :header-rows: 1

   * - Cell
     - Corner
     - Hold (pW)
     - Operating point (pW)
     - Difference (%)
   * - ifk_ll__dlrtp_1
     - ss_100C_1v60
     - 10.3
     - 10.3
     - 0.20
   * - ifk_ll__dlrtp_1
     - tt_025C_1v80
     - 4.57
     - 4.52
     - 1.09
   * - ifk_ll__dlrtp_1
     - tt_100C_1v80
     - 18.7
     - 18.7
     - 0.15
   * - sky130_fd_sc_hd__dlrtp_1
     - ss_100C_1v60
     - 20.4
     - 20.4
     - -0.04
   * - sky130_fd_sc_hd__dlrtp_1
     - tt_025C_1v80
     - 5.85
     - 5.82
     - 0.51
   * - sky130_fd_sc_hd__dlrtp_1
     - tt_100C_1v80
     - 70.7
     - 70.7
     - 0.00
   * - ifk_ll__dlrtn_1
     - ss_100C_1v60
     - 9.29
     - 9.28
     - 0.10
   * - ifk_ll__dlrtn_1
     - tt_025C_1v80
     - 7.79
     - 7.76
     - 0.40
   * - ifk_ll__dlrtn_1
     - tt_100C_1v80
     - 20.2
     - 20.2
     - 0.06
   * - sky130_fd_sc_hd__dlrtn_1
     - ss_100C_1v60
     - 20.1
     - 20.3
     - -1.05
   * - sky130_fd_sc_hd__dlrtn_1
     - tt_025C_1v80
     - 9.69
     - 9.60
     - 0.90
   * - sky130_fd_sc_hd__dlrtn_1
     - tt_100C_1v80
     - 73.4
     - 73.5
     - -0.18
   * - ifk_ll__dlclkn_1
     - ss_100C_1v60
     - 18.9
     - 18.9
     - -0.09
   * - ifk_ll__dlclkn_1
     - tt_025C_1v80
     - 3.45
     - 3.45
     - -0.05
   * - ifk_ll__dlclkn_1
     - tt_100C_1v80
     - 33.9
     - 33.9
     - -0.06
   * - sky130_fd_sc_hd__dlclkp_1
     - ss_100C_1v60
     - 18.5
     - 18.5
     - 0.17
   * - sky130_fd_sc_hd__dlclkp_1
     - tt_025C_1v80
     - 8.27
     - 8.22
     - 0.60
   * - sky130_fd_sc_hd__dlclkp_1
     - tt_100C_1v80
     - 75.3
     - 75.3
     - 0.06
   * - ifk_ll__dlclkrp_1
     - ss_100C_1v60
     - 12.1
     - 12.1
     - 0.20
   * - ifk_ll__dlclkrp_1
     - tt_025C_1v80
     - 7.82
     - 7.78
     - 0.55
   * - ifk_ll__dlclkrp_1
     - tt_100C_1v80
     - 24.2
     - 24.2
     - 0.13
   * - sky130_fd_sc_hd__sdlclkp_1
     - ss_100C_1v60
     - 22.4
     - 22.2
     - 0.48
   * - sky130_fd_sc_hd__sdlclkp_1
     - tt_025C_1v80
     - 15.0
     - 14.9
     - 0.70
   * - sky130_fd_sc_hd__sdlclkp_1
     - tt_100C_1v80
     - 97.6
     - 97.5
     - 0.09
   * - sky130_fd_sc_hd__dlxtp_1
     - ss_100C_1v60
     - 20.3
     - 20.4
     - -0.06
   * - sky130_fd_sc_hd__dlxtp_1
     - tt_025C_1v80
     - 9.82
     - 9.81
     - 0.13
   * - sky130_fd_sc_hd__dlxtp_1
     - tt_100C_1v80
     - 73.4
     - 73.4
     - -0.01
   * - sky130_fd_sc_hd__dlxtn_1
     - ss_100C_1v60
     - 20.3
     - 20.3
     - 0.02
   * - sky130_fd_sc_hd__dlxtn_1
     - tt_025C_1v80
     - 9.84
     - 9.82
     - 0.25
   * - sky130_fd_sc_hd__dlxtn_1
     - tt_100C_1v80
     - 73.4
     - 73.3
     - 0.01

.. list-table:: Devices that carry the worst state's current at tt_100C_1v80, on netlist
   :header-rows: 1

   * - Cell
     - State
     - Rank
     - Device
     - Model
     - Region
     - Channel (pA)
     - Drain to bulk (pA)
     - Share (%)
   * - ifk_ll__dlrtp_1
     - ``RESET_B&!D&!GATE&Q``
     - 1
     - X8
     - nfet_01v8
     - off
     - 7.06
     - 1.12
     - 41.4
   * - ifk_ll__dlrtp_1
     - ``RESET_B&!D&!GATE&Q``
     - 2
     - X5
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.36
     - 14.8
   * - ifk_ll__dlrtp_1
     - ``RESET_B&!D&!GATE&Q``
     - 3
     - X3
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.36
     - 14.8
   * - ifk_ll__dlrtp_1
     - ``RESET_B&!D&!GATE&Q``
     - 4
     - X12
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.36
     - 14.8
   * - ifk_ll__dlrtp_1
     - ``RESET_B&!D&!GATE&Q``
     - 5
     - X9
     - nfet_01v8
     - off
     - 0.440
     - 0.960
     - 7.1
   * - ifk_ll__dlrtn_1
     - ``RESET_B&!D&GATE_N&Q``
     - 1
     - X9
     - nfet_01v8
     - off
     - 7.06
     - 1.12
     - 35.1
   * - ifk_ll__dlrtn_1
     - ``RESET_B&!D&GATE_N&Q``
     - 2
     - X15
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.87
     - 14.7
   * - ifk_ll__dlrtn_1
     - ``RESET_B&!D&GATE_N&Q``
     - 3
     - X4
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.87
     - 14.7
   * - ifk_ll__dlrtn_1
     - ``RESET_B&!D&GATE_N&Q``
     - 4
     - X1
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.87
     - 14.7
   * - ifk_ll__dlrtn_1
     - ``RESET_B&!D&GATE_N&Q``
     - 5
     - X3
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.85
     - 14.7
   * - ifk_ll__dlclkn_1
     - ``CLK&!GATE&GCLK``
     - 1
     - X11
     - nfet_01v8
     - off
     - 6.81
     - 1.31
     - 39.3
   * - ifk_ll__dlclkn_1
     - ``CLK&!GATE&GCLK``
     - 2
     - X9
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.85
     - 16.6
   * - ifk_ll__dlclkn_1
     - ``CLK&!GATE&GCLK``
     - 3
     - X8
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.85
     - 16.6
   * - ifk_ll__dlclkn_1
     - ``CLK&!GATE&GCLK``
     - 4
     - X7
     - pfet_01v8_hvt
     - off
     - 0.419
     - 2.16
     - 12.5
   * - ifk_ll__dlclkn_1
     - ``CLK&!GATE&GCLK``
     - 5
     - X10
     - nfet_01v8
     - off
     - 1.08
     - 1.32
     - 11.6
   * - ifk_ll__dlclkrp_1
     - ``CLK&GATE&RESET_B&!GCLK``
     - 1
     - X19
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.85
     - 25.5
   * - ifk_ll__dlclkrp_1
     - ``CLK&GATE&RESET_B&!GCLK``
     - 2
     - X6
     - pfet_01v8_hvt
     - off
     - 0.570
     - 2.85
     - 25.5
   * - ifk_ll__dlclkrp_1
     - ``CLK&GATE&RESET_B&!GCLK``
     - 3
     - X10
     - pfet_01v8_hvt
     - off
     - 0.724
     - 2.23
     - 22.0
   * - ifk_ll__dlclkrp_1
     - ``CLK&GATE&RESET_B&!GCLK``
     - 4
     - X14
     - nfet_01v8
     - off
     - 1.08
     - 1.32
     - 17.9
   * - sky130_fd_sc_hd__dlxtp_1
     - ``D&!GATE&!Q``
     - 1
     - X7
     - nfet_01v8
     - off
     - 8.45
     - 1.28
     - 21.3
   * - sky130_fd_sc_hd__dlxtp_1
     - ``D&!GATE&!Q``
     - 2
     - X12
     - pfet_01v8_hvt
     - off
     - 5.66
     - 3.24
     - 19.5
   * - sky130_fd_sc_hd__dlxtp_1
     - ``D&!GATE&!Q``
     - 3
     - X11
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 17.8
   * - sky130_fd_sc_hd__dlxtp_1
     - ``D&!GATE&!Q``
     - 4
     - X0
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 17.8
   * - sky130_fd_sc_hd__dlxtp_1
     - ``D&!GATE&!Q``
     - 5
     - X16
     - pfet_01v8_hvt
     - off
     - 1.58
     - 2.55
     - 9.1
   * - sky130_fd_sc_hd__dlxtp_1
     - ``D&!GATE&!Q``
     - 6
     - X17
     - nfet_01v8
     - off
     - 3.06
     - 0.949
     - 8.8
   * - sky130_fd_sc_hd__dlrtp_1
     - ``RESET_B&D&!GATE&Q``
     - 1
     - X6
     - nfet_01v8
     - off
     - 8.45
     - 1.28
     - 19.6
   * - sky130_fd_sc_hd__dlrtp_1
     - ``RESET_B&D&!GATE&Q``
     - 2
     - X13
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 16.3
   * - sky130_fd_sc_hd__dlrtp_1
     - ``RESET_B&D&!GATE&Q``
     - 3
     - X1
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 16.3
   * - sky130_fd_sc_hd__dlrtp_1
     - ``RESET_B&D&!GATE&Q``
     - 4
     - X11
     - pfet_01v8_hvt
     - off
     - 5.66
     - 1.87
     - 15.1
   * - sky130_fd_sc_hd__dlrtp_1
     - ``RESET_B&D&!GATE&Q``
     - 5
     - X12
     - pfet_01v8_hvt
     - off
     - 5.66
     - 1.87
     - 15.1
   * - sky130_fd_sc_hd__dlrtp_1
     - ``RESET_B&D&!GATE&Q``
     - 6
     - X19
     - nfet_01v8
     - off
     - 3.06
     - 0.949
     - 8.1
   * - sky130_fd_sc_hd__dlxtn_1
     - ``D&GATE_N&!Q``
     - 1
     - X4
     - nfet_01v8
     - off
     - 8.45
     - 1.28
     - 21.4
   * - sky130_fd_sc_hd__dlxtn_1
     - ``D&GATE_N&!Q``
     - 2
     - X8
     - pfet_01v8_hvt
     - off
     - 5.66
     - 3.19
     - 19.4
   * - sky130_fd_sc_hd__dlxtn_1
     - ``D&GATE_N&!Q``
     - 3
     - X0
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 17.8
   * - sky130_fd_sc_hd__dlxtn_1
     - ``D&GATE_N&!Q``
     - 4
     - X3
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 17.8
   * - sky130_fd_sc_hd__dlxtn_1
     - ``D&GATE_N&!Q``
     - 5
     - X15
     - pfet_01v8_hvt
     - off
     - 1.58
     - 2.55
     - 9.1
   * - sky130_fd_sc_hd__dlxtn_1
     - ``D&GATE_N&!Q``
     - 6
     - X5
     - nfet_01v8
     - off
     - 3.06
     - 0.949
     - 8.8
   * - sky130_fd_sc_hd__dlrtn_1
     - ``RESET_B&D&GATE_N&Q``
     - 1
     - X14
     - nfet_01v8
     - off
     - 8.45
     - 1.28
     - 19.5
   * - sky130_fd_sc_hd__dlrtn_1
     - ``RESET_B&D&GATE_N&Q``
     - 2
     - X0
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 16.3
   * - sky130_fd_sc_hd__dlrtn_1
     - ``RESET_B&D&GATE_N&Q``
     - 3
     - X6
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 16.3
   * - sky130_fd_sc_hd__dlrtn_1
     - ``RESET_B&D&GATE_N&Q``
     - 4
     - X4
     - pfet_01v8_hvt
     - off
     - 5.66
     - 1.80
     - 15.0
   * - sky130_fd_sc_hd__dlrtn_1
     - ``RESET_B&D&GATE_N&Q``
     - 5
     - X15
     - pfet_01v8_hvt
     - off
     - 5.66
     - 1.80
     - 15.0
   * - sky130_fd_sc_hd__dlrtn_1
     - ``RESET_B&D&GATE_N&Q``
     - 6
     - X10
     - nfet_01v8
     - off
     - 3.06
     - 0.949
     - 8.0
   * - sky130_fd_sc_hd__dlclkp_1
     - ``CLK&GATE&!GCLK``
     - 1
     - X16
     - pfet_01v8_hvt
     - off
     - 5.66
     - 3.21
     - 21.2
   * - sky130_fd_sc_hd__dlclkp_1
     - ``CLK&GATE&!GCLK``
     - 2
     - X5
     - pfet_01v8_hvt
     - off
     - 5.66
     - 3.19
     - 21.2
   * - sky130_fd_sc_hd__dlclkp_1
     - ``CLK&GATE&!GCLK``
     - 3
     - X3
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 19.4
   * - sky130_fd_sc_hd__dlclkp_1
     - ``CLK&GATE&!GCLK``
     - 4
     - X8
     - special_nfet_01v8
     - off
     - 3.27
     - 1.19
     - 10.7
   * - sky130_fd_sc_hd__dlclkp_1
     - ``CLK&GATE&!GCLK``
     - 5
     - X7
     - nfet_01v8
     - off
     - 3.06
     - 0.949
     - 9.6
   * - sky130_fd_sc_hd__dlclkp_1
     - ``CLK&GATE&!GCLK``
     - 6
     - X4
     - nfet_01v8
     - off
     - 3.06
     - 0.949
     - 9.6
   * - sky130_fd_sc_hd__sdlclkp_1
     - ``CLK&GATE&!SCE&!GCLK``
     - 1
     - X12
     - pfet_01v8_hvt
     - off
     - 5.66
     - 3.19
     - 16.3
   * - sky130_fd_sc_hd__sdlclkp_1
     - ``CLK&GATE&!SCE&!GCLK``
     - 2
     - X1
     - pfet_01v8_hvt
     - off
     - 5.66
     - 3.19
     - 16.3
   * - sky130_fd_sc_hd__sdlclkp_1
     - ``CLK&GATE&!SCE&!GCLK``
     - 3
     - X10
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.71
     - 15.0
   * - sky130_fd_sc_hd__sdlclkp_1
     - ``CLK&GATE&!SCE&!GCLK``
     - 4
     - X13
     - pfet_01v8_hvt
     - off
     - 5.41
     - 2.08
     - 13.8
   * - sky130_fd_sc_hd__sdlclkp_1
     - ``CLK&GATE&!SCE&!GCLK``
     - 5
     - X19
     - special_nfet_01v8
     - off
     - 3.59
     - 0.998
     - 8.5
   * - sky130_fd_sc_hd__sdlclkp_1
     - ``CLK&GATE&!SCE&!GCLK``
     - 6
     - X17
     - special_nfet_01v8
     - off
     - 4.06
     - 0.453
     - 8.3
   * - sky130_fd_sc_hd__sdlclkp_1
     - ``CLK&GATE&!SCE&!GCLK``
     - 7
     - X8
     - pfet_01v8_hvt
     - off
     - 1.58
     - 2.68
     - 7.9
   * - sky130_fd_sc_hd__sdlclkp_1
     - ``CLK&GATE&!SCE&!GCLK``
     - 8
     - X11
     - nfet_01v8
     - off
     - 3.06
     - 0.949
     - 7.4

.. list-table:: Means on the extresist-on netlist more than 1% from the extresist-off netlist
   :header-rows: 1

   * - Cell
     - Corner
     - Mean, on (pW)
     - Mean, off (pW)
     - Difference (%)
     - Largest imbalance, on (pA)
   * - sky130_fd_sc_hd__dlrtn_1
     - tt_025C_1v80
     - 10.2
     - 10.4
     - -1.9
     - 0.173
