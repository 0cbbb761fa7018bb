==========================
pelmdll controller flow
==========================

The controller (``rtl/pelmdll_ctrl.sv`` and the modules it instantiates) is
placed and routed by OpenROAD-flow-scripts on the asap7 platform with the LVT
cells. ORFS reads the SystemVerilog through the Yosys slang frontend, as
``rtl/synth.sh`` does, and runs to the routed and filled database
(``6_final.odb``), its parasitics (``6_final.spef``) and the GDS. The flow
bench ``benches/flow.sh`` runs it below its own run folder and times the
routed database again with OpenSTA, one corner loaded at a time.

.. image:: controller_layout.png
   :width: 50%

The picture shows the routed block with metal 1 to 6 and is drawn by
``$PYTHON_EXE doc/layout_png.py GDS doc/controller_layout.png`` from the
flow's ``6_final.gds``.

1 Configuration
===============

The ORFS variables set in ``flow/config.mk`` are listed below.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Variable
     - Value
   * - PLATFORM, ASAP7_USE_VT
     - asap7, LVT
   * - SYNTH_HDL_FRONTEND
     - slang
   * - CORNER
     - WC, so synthesis maps against the slow Liberty
   * - CORNERS
     - slow (WC_NLDM_LIB_FILES) and fast (BC_NLDM_LIB_FILES), the
       sequential library included in each list
   * - SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN
     - 30 ps, 20 ps
   * - CORE_UTILIZATION, CORE_ASPECT_RATIO, CORE_MARGIN
     - 35%, 1, 2 um
   * - PLACE_DENSITY
     - 0.45
   * - SKIP_CTS_REPAIR_TIMING
     - 1, the repair after the tree runs in ``flow/post_cts.tcl``
   * - POST_CTS_TCL
     - sets ``::clock_tree_built``, reads the SDC again from PELMDLL_SDC,
       repairs setup and hold at both corners and legalises
   * - NUM_CORES
     - 2, set by the bench

ORFS unsets SDC_FILE before the hook runs, so the path of the SDC is passed
again as PELMDLL_SDC. The flow's ``make lvs`` is not run.

2 Constraints
=============

The SDC (``flow/pelmdll_ctrl.sdc``) is in ps and fF. Its clocks are given
below.

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Clock
     - Period
     - Domain
   * - ref
     - 4000 ps
     - every register of the controller except the watchdog and the tc
       count, with the codes launched on the falling edge
   * - tc
     - 1250 ps
     - tc Gray count on the rising edge, watchdog on the falling edge
       (``tc_fall``)

Both clocks carry 25 ps of uncertainty. The inputs are driven by
BUFx2_ASAP7_75t_L, and every output is loaded with 4 fF. The port delays are
given against ref in the next table.

.. list-table::
   :header-rows: 1
   :widths: 45 20 35

   * - Ports
     - Delay
     - Budget
   * - paddr, psel, penable, pwrite, pwdata, hit, rst_n (inputs)
     - 1600 ps
     - 40% of the period
   * - ratio, band, pump_en, inj_en, preset (outputs)
     - 1000 ps
     - 1000 ps after the falling edge that launches them
   * - prdata, restart, pd, clk_en, lock, error, ref_lost (outputs)
     - 1600 ps
     - 2400 ps after the rising edge

The exceptions name ports and leaf pins only, because sign-off reads the
layout flat. They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 48 52

   * - Exception
     - Reason
   * - false path from rst_n
     - asserted asynchronously, released by a two-flop reset synchroniser
       in each domain
   * - false path from hit to ``hit_sync.first/D``
     - hit comes from the sampler clocked by refpd, untimed against ref
   * - false path from tc to ``lost_sync.first/D`` and ``gap_sync.first/D``
     - single-bit flags into two-flop synchronisers of the ref domain
   * - false path from ref to ``watchdog.ack_sync.first/D`` and
       ``watchdog.locked_sync.first/D``
     - single-bit flags into two-flop synchronisers of the tc domain
   * - max delay 1250 ps, clock latency ignored, from tc to
       ``tc_sync.first*/D``, and no hold check
     - the Gray count may skew by less than one tc period, so that one bit
       moves at a time
   * - max delay 4000 ps, clock latency ignored, from ref to
       ``watchdog.ref_sync.first*/D``, and no hold check
     - the same for the Gray count of ref
   * - false path from tc to inj_en, pump_en, clk_en and ref_lost
     - the watchdog cuts pump, injection and the tile clock while ref has
       no edge

3 Results
=========

The flow bench prints the figures below (signoff sim of commit 22eb0ee,
``signoff sim signoff/pelmdll.toml flow``). Slacks carry a derate of 1.05
late and 0.95 early on the routed database with its extracted parasitics.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit or note
   * - setup_slack_ns (slow corner)
     - 0.4259
     - at least 0, path paddr to prdata
   * - hold_slack_ns (fast corner)
     - 0.0149
     - at least 0, path ``tc_sync.out[9]`` to ``band_search.start[9]``
   * - route_violations
     - 0
     - at most 0
   * - core_area_um2
     - 619.71
     -
   * - cells
     - 2059
     - without fill, decap and tap cells
   * - cpu_s
     - 548.77
     - the whole flow, its tools included

The detailed router takes 177 s of the 315 s of wall time. At 40%
utilisation and a placement density of 0.60 it took 234 s and the flow
619 CPU s (commit 14d587b), with slacks within 6 ps of these. Synthesis maps
each falling-edge register with an inverter of its own on the clock, so the
tree builder skips those one-sink nets (CTS-0041), and 162 hold buffers are
added after the tree.

4 Planted fault
===============

``tests/faults/flow_false_path.patch`` drops the false path into
``watchdog.locked_sync.first``. The crossing from lock is then timed from a
rising edge of ref to the falling edge of tc 125 ps later. The flow still
ends, and on a copy of commit 22eb0ee with the patch applied the flow bench
gives setup_slack_ns = -0.0672 (hold 0.0145 ns, no route violation, cpu_s
592.66), so flow_setup_slack is missed, as the fault entry in
``signoff/pelmdll.toml`` expects. The repair after the tree shortens the data
path but cannot move the clock edges, which leave too little time.
