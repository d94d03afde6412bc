Logic flow
==========

The control logic (top ``brusk_ctrl``, the five files in ``rtl/``) is taken from SystemVerilog to a
routed block and a GDS by the stock OpenROAD-flow-scripts installed with the kit, on the sky130hd
platform with the sky130_fd_sc_hd cells. Nothing of the flow is copied into the project. The files
``flow/config.mk`` and ``flow/constraint.sdc`` are given to the flow's own Makefile, which reads the
RTL through the slang front end built into yosys (``SYNTH_HDL_FRONTEND = slang``).

The flow bench (``python3 benches/flow.py``, bench ``flow`` in the sign-off configuration, ``make
flow``) runs the whole flow in its own folder, ``$SIGNOFF_DIR`` under signoff and ``build/flow``
otherwise, after removing the flow's ``logs``, ``objects``, ``reports`` and ``results`` from any
earlier run. The flow uses ``FLOW_CORES`` threads (2 if unset) and the detailed router's seed is
fixed at 1. A flow step that fails, a time-out (55 minutes for the flow, 5 for each check) or a
report that cannot be read makes the bench exit with an error and print no figure.

Constraints
-----------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Clock or ports
     - Constraint
     - Reason
   * - ref_clk
     - 10 ns
     - the 100 MHz reference
   * - div_out
     - 8 ns
     - nominally 100 MHz, but the band search reaches 2.92 GHz, which is 121 MHz after the divide
       by 24
   * - APB inputs, rst_n
     - input 0.5 to 3.0 ns
     - the APB master and the reset synchroniser run on ref_clk outside the block
   * - prdata, pready, pslverr
     - output 0 to 3.0 ns
     - leaves 4 ns for pslverr, the only path from inputs to outputs
   * - en_bias, en_vco, kick, hold, cp_en, band, locked
     - output 0 to 2.0 ns
     - levels for the analog blocks, routed across the macro
   * - up_mon, dn_mon
     - input 0 ns, at most 2.0 ns to the first flop, no hold check
     - asynchronous pulses, sampled on the falling edge ahead of a two-flop synchroniser

Every input is driven by a sky130_fd_sc_hd__buf_4 and every output carries 20 fF. The clock
uncertainty is 0.2 ns for setup and 0.05 ns for hold.

div_out is asynchronous to ref_clk, because it comes from the oscillator. Only the Gray count of
``brusk_freqcnt`` crosses from div_out to ref_clk, and its paths into the first synchroniser flop are
held to 5 ns (under one div_out period) with no hold check, so that the bits of one count cannot
skew into the next. The paths from ref_clk to div_out are false. Only rst_n takes them, and its
release in the div_out domain is unsynchronised by design (see the control logic's section on clock
domains and timing exceptions).

Corners and derate
------------------

The flow repairs at two corners at once (``CORNERS = slow fast``) with a setup and a hold margin of
0.1 ns. The bench then times the routed design (``6_final.odb``) with the flow's extracted
parasitics (``6_final.spef``), one corner to an OpenROAD session, as sign-off does.

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

The SDC derates every cell and net delay by 5 %, with 0.95 on early and 1.05 on late paths, so the
derate holds in every stage of the flow and in both corner sessions. The platform's extraction rules
have one RC corner, which serves both.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``setup_slack_ns``, ``hold_slack_ns``
     - worst slack of the two corners (rows ``flow_setup`` and ``flow_hold``), with recovery and
       removal and the bounded crossings included
   * - ``setup_slack_slow_ns`` and so on
     - worst slack of each corner
   * - ``drc_violations``
     - violations in the detailed router's final report (``5_route_drc.rpt``)
   * - ``antenna_violations``
     - nets that break the antenna rule, from check_antennas on the routed design
   * - ``unrouted_nets``
     - signal nets with two or more pins and no wire
   * - ``violations``
     - the sum of the three (row ``flow_violations``)
   * - ``cell_count``, ``cell_area_um2``
     - standard cells of the routed design, without fill and tap cells
   * - ``core_area_um2``
     - the core's area
   * - ``flow_wall_s``, ``cpu_s``
     - wall time of the flow, and processor time of every tool the bench ran

Results
-------

The figures below come from the flow bench in the CI run (``.ci/run``) of commit 0712c76, with
``FLOW_CORES`` at 2 (OpenROAD 26Q2, Yosys 0.69), while the other benches shared the machine. The
flow took 802 s of wall time, and the bench 1292 s of processor time. A design run of the same
files with ``signoff sim`` gave the same figures in 808 s, in which global routing with its repairs took
3.7 minutes and detailed routing 7.9 minutes, and the detailed router's pin access, which both
steps make, took 3 minutes of each.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow
     - fast
     - Worse
   * - setup slack (ns)
     - 0.4066
     - 1.7991
     - 0.4066
   * - hold slack (ns)
     - 0.2156
     - 0.1442
     - 0.1442

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - ``drc_violations``
     - 0
   * - ``antenna_violations``
     - 0
   * - ``unrouted_nets``
     - 0
   * - ``cell_count``
     - 1923
   * - ``cell_area_um2``
     - 19707.7
   * - ``core_area_um2``
     - 41852.6

The worst setup path at the slow corner is in ``brusk_seq``. The band search keeps each count as its
distance from the window and its side when the count is made, so the choice among three counts in
one reference cycle is compares alone (see the design failure "Band choice too slow at the slow
corner").
