Logic flow
==========

The logic (``nikso_logic`` and the modules under it) goes through the kit's stock
OpenROAD-flow-scripts on ASAP7 by one command bench, ``bench/flow.py``. It has no corners,
because the flow times the logic on the kit's own slow and fast Liberty corners. The bench
runs the flow in ``build/flow/orfs`` (or ``$SIGNOFF_DIR/orfs``), times the routed design one
corner at a time and prints the figures.

::

   python3 bench/flow.py                                # flow, timing, figures
   python3 bench/flow.py --image doc/logic_layout.png   # the same, and a picture (make flow)
   python3 bench/flow.py --timing-only                  # time the routed design again

The bench is not yet in ``signoff/nikso.toml``, so CI does not run it. One flow took 40
minutes of wall time on two threads, 24 of them in detailed routing, longer than the whole
CI run of commit e448287 (25 minutes), and its setup slack is negative at both corners. The flow rows stand in ``signoff/pending`` with the figures below.
The layout fault (``tests/faults/logic_core_too_small.patch``) stops global placement, so
the bench exits without a figure, which signoff takes for an error rather than a catch. It
waits for a slip that leaves a failing figure.

Settings
--------

The flow's configuration is ``flow/config.mk`` with the constraints in
``flow/constraint.sdc`` and two hooks around clock tree synthesis. Nothing of the flow is
copied into the repository.

===================  ============================  =================================================
Setting              Value                         Why
===================  ============================  =================================================
Synthesis front end  ``SYNTH_HDL_FRONTEND=slang``  Yosys reads the SystemVerilog with ``read_slang``
Cells                ASAP7 LVT                     the RVT cells leave CK1G 229 ps short at slow
Synthesis corner     ``CORNER=WC``                 the flow's default corner is the fast one
Repair corners       ``CORNERS=slow fast``         slow and fast NLDM lists of the LVT cells
Derate               5% early and late             in the SDC, on cells and nets
Hold margin          10 ps                         ``HOLD_SLACK_MARGIN``
Timing repair        after the tree                ``SKIP_CTS_REPAIR_TIMING=1``, ``POST_CTS_TCL``
Floorplan            30% utilisation, density 0.5  routes in few iterations on two threads
Port buffers         inputs only                   an output buffer on ``ck1g`` stops the tree
Threads              2                             ``NUM_CORES=2``
===================  ============================  =================================================

The port budgets count from the mean clock arrival at the registers (``at_mean_arrival``
of the sign-off tool's SDC helper), so the flow reads the SDC again once the tree is built
and repairs timing there. The incremental repair after global routing is skipped to keep
the run short.

Clocks
------

=======  ==========  ==========================================================================
Clock    Period      Source
=======  ==========  ==========================================================================
CK2G     500 ps      port ``ck2g``, from the slice
CK1G     1000 ps     generated from CK2G, divided by two, on the inverter behind the divider
                     register of ``nikso_des2``
CKREF    1000 ps     port ``ckref``, unrelated to the recovered clocks
=======  ==========  ==========================================================================

CK1G is a generated clock of CK2G, so every path between the two is timed on their common
edges with the propagated latencies of both trees. That covers the half-word registers of
``nikso_des2`` (CK2G falling edge into the CK1G word register) and the code-bus stepper
``nikso_slew``, which takes the loop's code from the CK1G domain on the next CK2G falling
edge, a quarter of a CK1G period later.

The stock flow clones every clock inverter next to its registers. The divider's inverter
carries CK1G, so the pre-tree hook sizes it for the root buffer and fixes it, otherwise the
clone would take the generated clock's source pin with it and the tree builder crashes.

CKREF reaches the recovered clocks only through the synchronisers. The paths into the first
stage of each ``nikso_sync`` and into the data registers of each ``nikso_xfer`` keep a
maximum delay of one CKREF period without clock latency, and no hold check. The chip reset
``rst_n`` and the slice reset into the CK2G reset synchroniser are bounded the same way. No
clock group or blanket false path is set, so any other crossing would be timed as if the
clocks were related.

The CK2G reset also clears the CK1G divider, so CK1G makes no edge when the reset is
released and its first edge comes a CK2G cycle later. Its release into the CK1G registers
(the word registers of ``nikso_des2`` and the CK1G reset synchroniser) is bounded to 500 ps
and has no removal check. Timed as a plain CK2G to CK1G path, that removal check made hold
repair put a chain of 18 buffers on the reset net, which then missed recovery into the
half-word registers.

Timing
------

The bench opens ``6_final.odb`` in OpenROAD with one corner's Liberty files (the lists that
the flow itself used), reads the SDC and the flow's extracted ``6_final.spef``, and reports
the worst setup and hold slack of every path group. The 5% derate comes from the SDC. The
clock periods do not: the bench replaces the period of each clock that the SDC creates with
the specification's (CK2G 500 ps, CKREF 1000 ps) and checks that CK1G comes out at 1000 ps,
so a wrong period in the SDC is timed against the true one. Each corner's paths are kept in
the run folder (``paths_slow.setup.rpt`` and so on).

Figures
-------

The figures below come from ``python3 bench/flow.py`` on commit 5e10647 (its timing pass
run again with ``--timing-only`` after the run), on a machine shared with other runs. The
flow took about 40 minutes of wall time, 24 of them in detailed routing, whose first pass
left 1228 violations and its fourth none.

=========================  =========  ======  ===========================================
Figure                     Value      Limit   Binding path group
=========================  =========  ======  ===========================================
route_violations           0          0
setup_slack_slow_ps        -632.8     0       CK2G: loop code into the code-bus stepper
hold_slack_slow_ps         19.4       0       CKREF
setup_slack_fast_ps        -229.4     0       CK2G: loop code into the code-bus stepper
hold_slack_fast_ps         8.9        0       CKREF
=========================  =========  ======  ===========================================

Worst slack of each path group in the same run, in ps:

=================  ==========  =========  ==========  =========
Group              Setup slow  Hold slow  Setup fast  Hold fast
=================  ==========  =========  ==========  =========
CK2G               -632.8      38.3       -229.4      20.1
CK1G               -60.4       30.8       307.0       13.7
CKREF              185.1       19.4       424.5       8.9
asynchronous       -247.9      56.0       -22.9       25.8
path delay         669.6                  796.1
=================  ==========  =========  ==========  =========

The ``path delay`` group holds the crossings' maximum delays and ``asynchronous`` the
recovery and removal checks.

The routed logic misses setup at both corners. The binding path runs from the loop's code
register in ``nikso_cdr`` (CK1G) through the stepper's distance and step choice into its
bus register on the next CK2G falling edge. Its budget is a quarter of a CK1G period, 250
ps. CK1G leaves the divider register and crosses its own tree, so at the slow corner it
reaches its registers about 300 ps after CK2G reaches the stepper, which leaves the path
less than nothing before any logic. At the slow corner the loop itself (``nikso_cdr``,
CK1G) also misses by 60 ps. The asynchronous group is the recovery of the CK2G reset into the half-word
registers of ``nikso_des2``: hold repair put a chain of buffers on the shared reset net for
the removal check of the CK1G reset synchroniser. The design failures record the attempts.

.. image:: logic_layout.png
   :width: 400

The picture is the routed layout's M2 to M7 (``make flow``).
