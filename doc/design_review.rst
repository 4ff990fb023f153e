Design review
=============

flint-cv predicts pin capacitance from device tables and takes delay and slew from direct transient runs, and each of these steps has limits, error paths and a time budget. The findings below are faults of that plan, each shown by a failing case, and the plan was changed for each. The figures in the failing cases come from the short ngspice runs of the design review of the architecture (Design review of the architecture, findings 1 to 8). The table gives the test or run that covers each fix. A row whose test comes with a later part names that part, and stands on ``signoff/pending`` under the key in the last column until the part lands.

.. list-table:: Findings of the design review
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - 1
     - Off devices in stacks sit below Vgs = 0 (ebufn_2 MMN0 at -15 mV, a21oi_2 MMNA0 at -23 mV), outside axes that started at 0, so those pins got no capacitance.
     - high
     - Vgs axes start at -0.3 V and Vsb at -0.1 V; values within 1 uV of an end snap onto it.
     - The axis and snap tests in ``tests/test_tables.py``; the least Vgs of every sweep in ``reports/pincap_tt_025C_1v80.md``. The named cases are measured at tt by the CI sample and at tt, ss and ff by the default job, with the least Vgs of each sweep (``reports/pincap_CORNER.md``): a21oi_2 B1 at A1 = A2 = 0, xor2_1 A at B = 1 and ebufn_2 Z with its driver off are within the pin gate at the three corners. Z and xor2_1 B were measured once their points whose three frequencies disagree at 1 MHz were taken in a lower band (``doc/method.rst``, Pin capacitance). Covered.
   * - 2
     - ``reset`` after ``alterparam`` silently returns the temperature to 27 C, so a size change at 125 C gave the 27 C current.
     - high
     - One function reapplies parameters, temperature and sources after every reset; the cache key holds the effective state, the ngspice version, the ``.spiceinit`` lines and every included model file's hash.
     - Session sequences against fresh loads and the cache-key tests in ``tests/test_spice.py``.
   * - 3
     - The cutoff rule fails on a correct table under reverse body bias (Cgb below Cgs at Vsb = 1.95 V).
     - high
     - Region rules are gated on the Vsb = 0 plane only; other planes are reported.
     - The invariants of the default job, 252 tables of six flavours at three corners and three temperatures (``reports/invariants.md``, ``make run`` at commit cc67996), gate the region rules on the Vsb = 0 plane and report the other planes. The check does not pass on clean tables, because the cutoff and saturation rules miss at Vsb = 0 on all six flavours, so the covering run stands open (pending ``review:3`` and the ``invariant:`` rows).
   * - 4
     - Current interpolated on the capacitance grid misses by up to 56% near threshold.
     - high
     - A separate fine DC grid for Id, gm, gds and gmb, interpolated as ln Id with cubic splines.
     - The DC grid and its interpolation tests in ``tests/test_tables.py``; the off-grid gate of ``verify.py`` (``flint-cv verify``, a stage of ``make test``) holds Id within 3% of the larger of the magnitude of Id and 1 pA on the DC grid of every flavour at one third of every final interval of each axis, the last Vsb interval included, with five Vgs points within 0.1 V of Vt (``reports/verify.md``), and ``tests/test_verify.py`` tests its bounds and worst-point choice. Covered.
   * - 5
     - Four AC analyses a bias and plots kept in memory overran the time budget and grew to 1.5 GB.
     - high
     - Plots destroyed once read, a four-copy batched deck, coarser 5 V grids, and faults that rebuild only what their check reads.
     - The 20,000-analysis memory test in ``tests/test_spice.py``; the stage times that ``make test`` prints.
   * - 6
     - The cells' sizes sit on lower bin edges, and 0.42e-6 is just below 4.2e-7 in floating point.
     - medium
     - Half-open bins with a relative tolerance, the bin read back from ngspice and recorded, no interpolation across bins.
     - Bin lookup of W 0.42, 0.94 and 1.0 at L 0.15 and the refused cross-bin set in ``tests/test_devices.py``.
   * - 7
     - The lab's junction formula could not tell a clean netlist from one without junction geometry.
     - medium
     - The BSIM4 ``permod = 1`` form CJ AD + CJSW (PD - Weff) + CJSWG Weff.
     - The BSIM4 form against a hand sum in ``tests/test_analytic.py``; the ``analytic`` stage of ``make test``, which holds the zero-bias junction of nfet_01v8 0.65/0.15 and pfet_01v8_hvt 1.0/0.15 to it within 3%; and the sign-off fault ``drop-junction-geometry`` (``tests/faults/drop_junction_geometry.patch``), caught by that stage.
   * - 8
     - NLDM refinement at 2% with no floor grew each arc to about 456 runs.
     - medium
     - Refine where the miss exceeds 4% or 1.6 ps, with two extra slew points in the top interval.
     - The unseen-point gate with refinement counts per arc in ``tests/test_nldm.py`` and in the ``nldm`` stage of ``make test``.

Second review
-------------

A second reading of the plan raised four more cases, and all four held for the plan as written. Cases 2 and 3 were run afterwards as short transients at tt_025C_1v80 by ``python tests/cases/second_review_probe.py FOLDER`` at commit e2d3e4c, which ``tests/test_review_cases.py`` runs in every test pass.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - case
     - what was run and what changed
     - status
   * - 1
     - The off-grid check of the device tables gated on the same interval centres that its refinement adds to the grid, so a refined point reads back with no error and the new half-intervals are never probed.
     - ``verify.py`` refines on interval centres (``flint-cv refine``, recorded in ``flintcv/refined.toml``) and gates on one third of every final interval in each axis including the last, all three axes off the grid at once, and on one third of every final temperature interval. ``tests/test_verify.py::test_no_gate_point_is_in_the_final_grid`` checks every flavour and grid on its final axes, and ``gate_job`` refuses a gate point on the grid or a gate temperature that is a table temperature.
     - covered: ``tests/test_verify.py`` and the gate of ``make test`` (``reports/verify.md``)
   * - 2
     - Keeping only the slowest side state of an arc makes the earliest arrival too late, so hold checks read optimistic.
     - The probe runs a21oi_2 B1 falling into 100 fF at a 100 ps slew with A1A2 = 00, 01 and 10, and gave 542, 720 and 742 ps, so the 00 edge is about 25% faster than the other two. The test asserts that 00 is faster than 0.85 times each of the others. ``nldm.py`` and ``liberty.py`` now write one timing group per sensitising side state, each with its own ``when``.
     - covered: a21oi_2 is in the CI sample at tt. ``tests/test_cells.py`` reads the committed tt library, finds three B1 groups with the exclusive ``when`` of A1A2 = 00, 01 and 10, runs each state directly at slew 100 ps and a load between grid points, and asserts that each group meets the arc gate against its own run and that the groups keep the direct order and spread (00 the fastest, the slowest more than 1.2 times it, on Y rising). Each group also meets the unseen-point gate in ``make test``.
   * - 3
     - The three-state disable arc of ebufn_2 had no measurement, because a capacitive load keeps Z at its rail after the driver turns off.
     - The probe raises TE_B on ebufn_2 with A = 1 and 20 fF on Z. Z started at 1.800 V, its least value was 1.800 V, and it ended at 1.838 V, pushed up through the driver's coupling. The test asserts that Z starts above 95% of VDD and stays above half of VDD, so the edge never crosses the delay threshold. The disable arc is now measured with Z pulled through 500 kohm to the opposite rail, to where Z has left its rail by 10% of VDD (``doc/method.rst``, Three-state arcs). ``tests/test_liberty.py`` requires both ``three_state_enable`` and ``three_state_disable`` groups on a three-state output, and ``tests/test_three_state.py`` runs the four TE_B groups of ebufn_2 at tt on a 2 x 2 grid against ngspice's ``meas``. ``flint-cv run --cells sky130_fd_sc_hd__ebufn_2`` at commit 3cfb0f3 put every group within the unseen-point gate at tt.
     - covered: ebufn_2 is in the CI sample at tt, and each of its TE_B groups meets the unseen-point gate in ``make test``. ``tests/test_cells.py`` requires ``three_state``, a capacitance on Z and both ``three_state_enable`` and ``three_state_disable`` groups in the committed tt library, and ``tests/test_three_state.py`` runs the four TE_B groups of ebufn_2 on a small grid against ngspice's own ``.meas``.
   * - 4
     - CI built only the cells' sizes (nfet_01v8 W 0.42 and 0.65 sit in different model bins) and one 27 C table of each other flavour, so no width or temperature lookup of any flavour was checked in CI, and a wrong lookup would leave ``.ci/run`` green.
     - The bin split of W 0.42 and 0.65 is read from the kit's model file by ``devices.bin_for`` and asserted in ``tests/test_devices.py``. The CI sample holds a same-bin W pair of every flavour at tt (``[[pair]]`` in ``flintcv/default.toml``), the narrow width at -40, 27 and 125 C and the temperatures refinement added, the wide width at 27 C, where the width gate reads it (the default job holds it at -40 and 125 C too). ``make test`` prints a voltage, a temperature and a width row of the off-grid gate for each grid of each of the six flavours, and ``tests/test_verify.py`` fails a flavour whose row is absent.
     - covered: ``make test`` (the verify stage) and ``tests/test_verify.py``

First review
------------

The landed first slice was run from a clean clone, probed at 120 random biases at 0 C, and read. The faults below were found, and each is fixed at its cause with a test that fails on the code as it landed.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 4 40 40 16

   * - #
     - failing case
     - fix
     - test
   * - 1
     - The transient charge check ran only when inv_2 was in the cell list, and the gate check said nothing when it had not run. The kit-median gate returned no problem when no cell was written. ``tables.py`` read a missing failed-bias count as zero.
     - The transient check runs on the first input of the first cell of every run, with the other inputs held at their first side state, and a missing or foreign result is the problem "not run: ...". No written cell is "nothing to judge: ...". ``failed`` is a required sidecar key and must equal the failed flags of the table.
     - ``tests/test_gates.py``, ``tests/test_pincap.py`` (transient), ``tests/test_tables.py`` (sidecar)
   * - 2
     - The kit's header is symmetric (50% in and out, 20/80 on both edges, derate 1), so a swapped threshold key or an inverted derate changed no number and no test failed.
     - Tests on a synthetic header with a distinct value for every key and a derate of 0.5, worked out in closed form on straight ramps, and a test in which each pair of keys is exchanged.
     - ``tests/test_levels.py``
   * - 3
     - ``default_max_transition`` was written as 1.5 in ``liberty.py`` and ``nldm.py``, the arc gate (5% or 2 ps) and the plain reference bound (25%) were written again in the code, and the second-review probe had its own supply, temperature and process.
     - ``default_max_transition`` is read from the kit header with the thresholds. The gate figures are read from ``signoff/flint-cv.limits.toml`` (``flintcv/limits.py``), the refinement rule is four fifths of the gate, and report prose is formatted from the constants. The probe reads the kit corner.
     - ``tests/test_kit.py``, ``tests/test_nldm.py``, ``tests/test_liberty.py``
   * - 4
     - A cached table would have been read after a change of the code that signs and orders the admittance matrices, and a pin capacitance or NLDM result was used after its model files, netlist or tables had changed. A cell device whose stress parameters differed from the table's instance line would have been looked up all the same.
     - The cache key holds a version of the admittance convention. Every pin capacitance and NLDM result records the SHA-256 of its inputs, and ``liberty.py`` and the gate check refuse a result whose inputs are gone or changed. Each cell device's instance line is compared with the line its tables were swept with.
     - ``tests/test_tables.py``, ``tests/test_stale.py``, ``tests/test_gates.py``, ``tests/test_pincap.py``
   * - 5
     - ``Circuit.apply()`` wrote the DC sources again after a ``reset`` but not the AC magnitudes, which the pin capacitance sweep and the direct device runs change.
     - The circuit holds its AC magnitudes as state and ``apply()`` writes them after the sources.
     - ``tests/test_spice.py``
   * - 6
     - Tests of an unknown kit, corner or flavour used kit-like names.
     - Every such test uses the name ``nokit``.
     - ``tests/test_kit.py``, ``tests/test_spice.py``, ``tests/test_tables.py``, ``tests/test_nldm.py``
   * - 7
     - Figures in the documents and docstrings did not name the run that made them, ``doc/method.rst`` said ln of the magnitude of Id where the code interpolates ln(Id / Vds), and the review page did not state what its disable test asserts.
     - ``doc/``, ``reports/`` and the module docstrings were searched for measured figures, and each one found now names its command and commit. Four figures were measured again by probes kept in ``tests/cases/`` (deck reloads, the NLDM time step, gm and gds against the terminal conductance, the second-review transients), and the conductance figure changed from 11% to 23%. The method page and this page say what the code and the tests do.
     - none (a reading)
   * - 8
     - At 0 C, between the -40 and 27 C tables, 36 of 120 random biases missed 3% in Id, worst +475% against its bound (pfet_01v8_hvt 1.0/0.15 at Vsg 0.404, Vsd 1.635, Vbs 0.573 V). The draw was made at review, and its points are kept in ``tests/fixtures/temperature-current-0C.csv``.
     - Current is interpolated as ln(Id / Vds) in 1/T, and refinement adds a table temperature at the centre in 1/T of an interval where its probe misses. On the refined temperatures every point of the draw is within 3% or 1 pA, worst +0.4%.
     - ``tests/test_heldout.py``
   * - 9
     - The fourth case of the second review was not in its table.
     - Added above as case 4.
     - the row of case 4

First use on other cells
------------------------

The first slice was tried on three hd cells outside its list (nand2_1, o21ai_1 and a2bb2o_1) at tt_025C_1v80, as a new user would run it. The cases below stopped or misled that run. Each is fixed at its cause with a test, or kept as a case and listed on the pending list where the method cannot meet it yet. The figures of cases 2 and 8 come from the probes named in the table, run as ``python tests/cases/PROBE.py FOLDER`` from a clean clone at commit 7207730, and ``tests/test_frequency_case.py`` and ``tests/test_transient_case.py`` run both probes in every test pass.

.. list-table:: Cases of the first use
   :header-rows: 1
   :widths: 4 36 40 20

   * - #
     - case
     - what was run and what changed
     - test or status
   * - 1
     - Only the two first-slice devices were swept, so o21ai_1 (pfet_01v8_hvt 0.7/0.15) and a2bb2o_1 (nfet_01v8 and pfet_01v8_hvt 0.42/0.15) failed in ``pincap`` with "table file not found".
     - The set of tables is the set of (flavour, W, L) in the cells' netlists, swept at every table temperature of each corner's process. A cell with a device outside the six flavours (such as the ``special_nfet_01v8`` of dfrtp_1) is refused before anything runs, with the cell, instance and device named.
     - ``tests/test_tables.py``, ``tests/test_netlist.py``, ``tests/test_cli.py``
   * - 2
     - a2bb2o_1 pin B1 at !A1_N&A2_N&B2, B1 = 0.35 V: the three frequencies disagree by 1.003% of C at 1 MHz (0.96097, 0.95598 and 0.95138 fF at 0.9, 1.0 and 1.1 MHz), over the 1% rule.
     - The probe ``a2bb2o_1_b1_frequency`` injects a test current into the stack node sndNB1, which sits at 1.238 V held only by subthreshold conduction. The node has 4.26 nS and 0.611 fF, so its pole lies at 1.109 MHz. B1 moves the node through MMNaoi10's transconductance and the gate couples it back, so the input capacitance falls by about a tenth across the pole. A single-pole fit from 10 kHz to 100 MHz puts the pole at the same frequency. At 0.30 and 0.40 V the pole moves to 0.32 and 4.0 MHz and the spread falls to 0.34% and 0.22%. The rule stays, so the cell is left out of the run's library.
     - ``tests/test_frequency_case.py``. Since such a point is taken again a decade lower (``doc/method.rst``, Pin capacitance), a2bb2o_1 meets every gate at tt (``flint-cv run --cells sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__o21ai_1 sky130_fd_sc_hd__a2bb2o_1`` at commit 140e89c) and its left-out row is gone; pending ``first-use:1`` (a pole below 1 MHz, where the three frequencies at 1 MHz still agree)
   * - 3
     - That one point aborted the stage and threw away the finished nand2_1 and o21ai_1 results.
     - Jobs run on when one fails (``jobs.run(keep_going=True)``), and a process that dies is found by running the unfinished jobs again one at a time. A failed cell gets a failure record in place of its result. The ``liberty`` stage writes the cells that meet every gate and leaves out the others by name with their figures, and ``check`` asks for the pending row each left-out cell needs (signoff's key for a cell of the sign-off configuration, ``left-out:CELL/CORNER`` for any other).
     - ``tests/test_jobs.py``, ``tests/test_pincap.py``, ``tests/test_nldm.py``, ``tests/test_gates.py``
   * - 4
     - The frequency message printed "1.00% (limit 1%)" for a figure over its limit.
     - The spread is printed with the fewest decimals, two at least, at which it no longer reads as the limit ("1.003% (limit 1%)").
     - ``tests/test_pincap.py``
   * - 5
     - A mistyped cell, a missing table, a missing pin capacitance result or a missing pending list gave a 40-line traceback. ``--build`` and ``--workers`` were refused after the stage name, ``check`` read ``signoff/pending`` from the current folder, and ``make`` had no worker count.
     - Every error of the package ends the command with one line that names the file or cell and the stage to run, and exit status 2. Both options are accepted on either side of the stage name, the pending list is read at the project root, and ``make run`` and ``make test`` take ``WORKERS=N``.
     - ``tests/test_cli.py``, ``tests/test_gates.py``
   * - 6
     - The ``nldm`` stage was silent for 308 s in a log.
     - With no terminal, every long stage prints a line at least every 50 jobs or every tenth of its jobs, and a bar on a terminal.
     - ``tests/test_jobs.py``
   * - 7
     - ``netlist`` accepted ``--corner`` and ignored it, ``liberty`` with some cells silently rewrote the merged library with only those cells, and a report footer called a clean commit changed when the run's build folder sat untracked in the clone.
     - ``netlist`` refuses ``--corner``. The merged library holds exactly the cells given, and the stage names every per-cell file of the folder that it did not merge. The footer ignores untracked files under ``build/`` and under the run's own build folder.
     - ``tests/test_cli.py``, ``tests/test_pincap.py``
   * - 8
     - After the repairs the same run put its transient charge check on nand2_1 pin A at !B, the first side state of the first input of the first cell. The rising edge gave 1.4372 fF by charge against 1.5259 fF from the AC sweep (-5.81%, bound 2%).
     - The probe ``nand2_1_a_transient`` shows that with B low the stack node sndA is held only by leakage (time constant 0.40 ms at A = 0 and 8.9 us at A = VDD). The first rise lifts sndA from its settled 0.013 V and the fall leaves it at 0.95 V, so the charge at the pin depends on where sndA starts. A second cycle of the same ramp agrees within 0.5%, and a ramp ten times slower still misses by 6.2%. With B high both edges agree within 0.01%. The check stays at 2%, and a miss now leaves out the cell it ran on, with its figure.
     - ``tests/test_transient_case.py``; pending ``left-out:sky130_fd_sc_hd__nand2_1/tt_025C_1v80`` and ``first-use:2``

Second review of the landed code
--------------------------------

At this review, main at commit 32bfca7 was run from a clean clone with an empty HOME (SIGNOFF PASS), four hd cells outside the six were run through every stage, the structure was drawn, and the two changes of the plan were read. Each case below failed on the code at that commit and is fixed at its cause. The tests named in the last column fail on that commit and pass after the fix.

.. list-table:: Cases of the second review of the landed code
   :header-rows: 1
   :widths: 4 34 38 24

   * - #
     - case
     - fix
     - test
   * - T1
     - A cell outside the six failed in pin capacitance with ``nfet_01v8 0.65/0.15 tt -40 C: vgs = -1.36 V lies outside the axis -0.3 to 1.95 V``. In o22ai_1 with A1 and A2 low and B2 high, node pndA sits near VDD - Vt and MNB0, whose gate B1 is low, sees Vgs = -1.360 V. The table was wrong, not the cell.
     - Vgs runs from minus the flavour's swept supply to plus it, sized from the supply and never from the cells of one run, with 0.1 V steps below -0.3 V (0.2 V for the 5 V devices) and the fine steps above. The DC grid sweeps the coarse run as a second nested ``.dc`` sweep. Negative Vds is covered by the drain-source exchange the lookup already made. A lookup just past an axis end still fails with the device, axis and value.
     - ``tests/test_negative_vgs.py`` (the o22ai_1 state within the pin gate, its report row below -300 mV, and the coarse steps against direct runs at one third of each interval); ``tests/test_tables.py`` (the axes of every flavour and grid, and the one-line error past each end of each axis)
   * - T2
     - The transient charge check ran on the first input of the first cell, and its verdict lived in one file per corner that each pincap run deleted. ``--cells A B`` and ``--cells B A`` could leave out different cells, and ``pincap`` of one cell after ``pincap`` of two left the other cell written with no check behind it.
     - The check runs in the liberty stage on every pin that a cell's own Liberty file gives a capacitance, rising and falling, and keeps its result in the cell's own record with the hashes of its inputs and of the file it read. The gate asks for a fresh, passing record that covers every written pin. The merged library lists its cells by name.
     - ``tests/test_charge.py::test_same_library_whatever_the_order_or_rerun``, ``tests/test_gates.py::test_each_cell_is_judged_on_its_own_record``
   * - T3
     - The check compared the charge with the AC value of the state it ran on, so a writer that took the least side state (nor3_1 B at 1.290 fF, A&!C, instead of 2.061 fF, !A&!C) would pass.
     - The check picks the side state of the largest direct value itself and compares each edge with the ``rise_capacitance`` or ``fall_capacitance`` read back from the written Liberty, at the same 2% bound. The least-for-largest choice is planted as the sign-off fault ``least-for-largest`` (``tests/faults/least_for_largest.patch``).
     - ``tests/test_charge.py::test_least_for_largest_is_caught_on_a_value``, ``tests/test_charge.py::test_edges_compare_with_their_own_attribute``; the fault in ``signoff/flint-cv.toml``
   * - T4
     - The transient bench refused a pin that is not an input, and a check that raised failed the whole corner, so ebufn_2's Z would have taken every cell of its corner down.
     - A check that raised or could not run fails its own cell, listed with the error. The bench of a three-state output drives it from a source and refuses a side state in which the truth table does not float the output.
     - ``tests/test_charge.py::test_a_check_that_raised_leaves_only_its_cell_out``, ``tests/test_charge.py::test_three_state_output_is_driven_with_its_driver_off``, ``tests/test_charge.py::test_output_is_measured_only_with_its_driver_off``
   * - T5
     - ``WORKERS=2`` on an 8-core machine leaves signoff's fault builds on every core, and pytest ran its tests in one process.
     - ``make test`` prints the core count first and runs pytest with pytest-xdist on ``WORKERS`` processes (default: the cores). Each test process has one BLAS thread and a job pool of two. Tests that share a module fixture run on one process. The 2-core figures come from ``taskset -c 0,1 make test``.
     - ``tests/test_makefile.py``
   * - T6
     - ``junction.py`` and ``tables.py`` imported each other and junction used tables' underscore names. An NLDM job held a pin with all its side states, so one worker ran alone for the last 345 s of a 585 s stage.
     - What the two sweeps share moved to ``flintcv/sweep.py`` below both, and the table job list to ``flintcv/jobs.py``. An NLDM job is one arc at one side state, the record keeps the logic order, and the stage prints its busy share.
     - ``tests/test_imports.py``; ``tests/test_nldm.py::test_two_side_states_give_two_jobs_in_arc_order``, ``tests/test_nldm.py::test_busy_share_of_unequal_jobs_in_either_order``

Third review of the landed code
-------------------------------

At this review, main at commit 5888d8e was run from a clean clone with an empty HOME on two cores, five hd cells that the project had not run before went through ``flint-cv run --cells``, a random off-grid draw was run with a new seed, and the job runner was read. Each case below failed on the code at that commit. The tests named in the last column fail on that commit and pass after the fix.

.. list-table:: Cases of the third review of the landed code
   :header-rows: 1
   :widths: 4 34 38 24

   * - #
     - case
     - fix
     - test
   * - V1
     - Every job loaded its deck in a fresh process, at 4.5 to 9 s a load on an idle machine and 10 to 13 s on a busy one, so a cell with many arcs and side states paid a load for each (nand3_1 A to Y at one side state ran 237 transients in 26.0 s after an 11.1 s load).
     - A job names its deck. A host process loads it once and forks a child for each job of that deck, which starts from the state the load left, applies the circuit's whole state and may load no other deck. One NLDM deck serves every arc and side state of a cell at a corner, and one three-state deck every enable and disable group. Hosts stay idle for a later run of the same deck. Each run and stage prints its jobs and loads.
     - ``tests/test_jobs.py`` (one load for the jobs of a deck, a job after one that changed its session equal to a fresh load in either order, another deck refused, a deck that does not load, a child that dies, idle hosts and their run folders, stage lines); ``tests/test_spice.py::test_a_job_after_one_that_left_another_temperature_and_size_equals_a_fresh_load``; ``tests/test_three_state.py::test_the_te_b_groups_give_the_same_tables_on_one_load_as_on_their_own``; ``tests/test_determinism.py::test_tables_are_the_same_whether_their_jobs_share_hosts_or_load_their_own``
   * - V2
     - Refinement added table temperatures to each flavour's W pair alone, so the tables of a cell run interpolated pfet_01v8_hvt between 27 and 125 C at ss and between -40 and 27 C at tt. A random draw of 160 points missed on Id by -3.79% (ss, 90.48 C) and -3.28% (tt, 10.15 C).
     - Every table set is swept at the temperatures that refinement gave its flavour inside its span, in every job and run, and a lookup at a Liberty corner reads them (``tables.corner_temps``).
     - ``tests/test_heldout_draw.py`` (the draw, none of its 800 figures past its bound, and the 40 points beyond the table temperatures marked extrapolated); ``tests/test_tables.py::test_jobs_at_the_temperatures_of_each_process``; ``tests/test_plan.py::test_default_job_holds_every_flavour_corner_and_temperature``
   * - V3
     - pytest took 1635 s on two cores with the other cores busy, against a budget of 8 minutes, most of it in tests that swept the same device tables again and in model loads.
     - The slow tests read one shared set of inv_2's device tables, linked from the CI sample's build where the keys match, and ``make test`` runs the sample first. Jobs share loaded decks. ``make test`` prints the 25 slowest tests. The budget row is in the method, section Budgets.
     - ``tests/test_makefile.py::test_pytest_prints_its_slowest_tests_and_reads_the_sample_s_tables``; the budget row and the two-core run of the closing note. pytest still takes longer than its budget (906 s at commit 68c6712 beside another run), so ``budget:ci-pytest`` stands on the pending list.
   * - V4
     - ``invariants.main_check`` imported ``gates`` and ``pincap`` inside the function for the pending list reader and the commit stamp, so a device-table check reached up into the cell layer.
     - Both moved to ``flintcv/project.py``, below both layers.
     - ``tests/test_imports.py::test_no_device_table_check_reaches_up_into_the_cell_stages``
   * - V5
     - A disable group's scalar zero transition was stated only as "not a measurement".
     - The method and the cell's Liberty comment state that it is Liberty's format convention for an output that goes to high impedance, as in the kit's library.
     - ``tests/test_liberty.py::test_disable_transitions_are_the_kit_s_scalar_zero_and_stated_as_a_convention``


Review of the library in use and of extracted netlists
------------------------------------------------------

This review read the plan's parts on the cells that mapping needs, Liberty templates, designs and timed paths, SDF and SPEF, the extracted library and the CI sample, and tried each case with the tools on the machine. U1 and U5 were finished in the part on timed paths. U2 is finished in the part on extracted netlists and stands open until then.

.. list-table:: Cases of the review of the library in use
   :header-rows: 1
   :widths: 4 34 38 24

   * - #
     - case
     - fix
     - test or run
   * - U1
     - A structural design with ebufn_2's enable on an input has its two worst paths through the disable arcs, which a search over functions cannot sensitise and which never cross 50% under a capacitive load alone.
     - The path stage follows the NLDM's three-state rules: the vector search reads ``three_state``, Z carries the stated pull and starts at the opposite rail, and a disable path ends at the 10% departure. Z's capacitance with its driver off is no longer written on the pin, because OpenSTA counts it in the load of Z's own net, which put the disable paths 25.54% and the enable path 21.32% past ngspice (pending ``left-out:sky130_fd_sc_hd__ebufn_2/Z/capacitance``).
     - ``tests/test_paths.py::test_chain_ebufn_2_path_within_the_gate`` (an enable and a disable path); the paths stage of ``flint-cv sample`` (``reports/paths_tt_025C_1v80.md``)
   * - U2
     - Nine cells at tt, the mapping cells at ss and ff, an extracted library and whole-design path runs would take the CI sample to about 66 minutes on two cores.
     - One model load per deck and worker, a measured budget row for every new stage, and the CI sample shrinks where a stage does not fit.
     - Open: the two-core runs of the closing notes, and the ``budget:`` rows of the pending list while a budget is missed.
   * - U3
     - signoff fails a library that holds a cell its configuration does not list, and every library now holds the mapping cells.
     - ``signoff/flint-cv.toml`` lists the nine cells, and a cell absent at a corner keeps its ``present`` row.
     - ``tests/test_designs_stage.py::test_the_signoff_configuration_lists_every_cell_of_the_libraries``; ``signoff run`` in ``make test``
   * - U4
     - OpenSTA writes SDF with three digits by default, so every delay is rounded to 1 ps and arrivals read back moved by up to 2 ps.
     - ``write_sdf -digits 6``, and the ten worst arrivals read back within 1 ps.
     - ``tests/test_placement.py::test_readback_within_one_ps`` and ``test_edited_sdf_just_over_one_ps_fails``; the designs stage of ``flint-cv sample`` (``reports/mapping.md``)
   * - U5
     - Reading the SPEF's picofarads as femtofarads moved the worst path of a placed chain by less than the 10% path gate.
     - The deck's capacitance on every net is compared with OpenSTA's ``report_net`` on the same SPEF within 0.1%.
     - The ``[[fault]]`` ``spef-femtofarad`` of ``signoff/flint-cv.toml`` (``flint-cv paths --nets-only``); ``tests/test_spef_fault.py``; ``tests/test_paths.py::test_net_capacitance_just_past_the_share_fails``
   * - U6
     - ebufn_2's enable tables came from a 3 ns disable; after 1 us off, TE_B to Z at A took 201.0 ps, not 183.8 ps.
     - Enable points run from the settled state too; a group no table meets is dropped.
     - ``tests/test_enable_dwell.py``
