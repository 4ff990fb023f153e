Design review
=============

The plan was read by three reviewers who worked its common cases, its limits and error paths, and its budgets. Each finding below came with a failing case, and the plan was changed for each. The table gives the test or run that covers each fix. A row whose test comes with a later part names that part, and stands on ``signoff/pending`` under the key in the last column until the part lands.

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
     - The axis and snap tests in ``tests/test_tables.py``; the least Vgs of every sweep in ``reports/pincap_tt_025C_1v80.md``. The named cells (ebufn_2 Z, a21oi_2 B1, xor2_1 A) come with those cells (pending ``review:1``).
   * - 2
     - ``reset`` after ``alterparam`` silently returns the temperature to 27 C, so a size change at 125 C gave the 27 C current.
     - high
     - One function reapplies parameters, temperature and sources after every reset; the cache key holds the effective state, the ngspice version, the ``.spiceinit`` lines and every included model file's hash.
     - Session sequences against fresh loads and the cache-key tests in ``tests/test_spice.py``.
   * - 3
     - The cutoff rule fails on a correct table under reverse body bias (Cgb below Cgs at Vsb = 1.95 V).
     - high
     - Region rules are gated on the Vsb = 0 plane only; other planes are reported.
     - Comes with ``invariants.py`` (pending ``review:3``).
   * - 4
     - Current interpolated on the capacitance grid misses by up to 56% near threshold.
     - high
     - A separate fine DC grid for Id, gm, gds and gmb, interpolated as ln|Id| with cubic splines.
     - The DC grid and its interpolation tests in ``tests/test_tables.py``; the 3% off-grid gate comes with ``verify.py`` (pending ``review:4``).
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
     - Comes with ``analytic.py`` and its planted fault (pending ``review:7``).
   * - 8
     - NLDM refinement at 2% with no floor grew each arc to about 456 runs.
     - medium
     - Refine where the miss exceeds 4% or 1.6 ps, with two extra slew points in the top interval.
     - The unseen-point gate with refinement counts per arc in ``tests/test_nldm.py`` and in the ``nldm`` stage of ``make test``.

Second review
-------------

A second reading of the plan raised three more cases. All three held for the plan as written.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 4 34 34 28

   * - #
     - case
     - what was run and what changed
     - status
   * - 1
     - The off-grid check of the device tables gated on the same interval centres that its refinement adds to the grid, so a refined point reads back with no error and the new half-intervals are never probed.
     - Nothing was simulated, because ``verify.py`` is not built yet. The rule is now in ``doc/method.rst``: refine on interval centres, gate on one third of every final interval in each axis including the last, and never add a gate point to the grid.
     - not built yet (pending ``second-review:1``)
   * - 2
     - Keeping only the slowest side state of an arc makes the earliest arrival too late, so hold checks read optimistic.
     - ``tests/test_review_cases.py`` runs a21oi_2 B1 falling into 100 fF at a 100 ps slew with A1A2 = 00, 01 and 10. The 00 edge was about 25% faster than the other two (542, 720 and 742 ps in the first run of that test). ``nldm.py`` and ``liberty.py`` now write one timing group per sensitising side state, each with its own ``when``.
     - rule built; the case comes with a21oi_2 (pending ``second-review:2``)
   * - 3
     - The three-state disable arc of ebufn_2 had no measurement, because a capacitive load keeps Z at its rail after the driver turns off.
     - ``tests/test_review_cases.py`` raises TE_B on ebufn_2 with A = 1 and 20 fF on Z: Z starts at 1.80 V and never falls below it. The disable measurement is now defined in ``doc/method.rst`` (a resistive pull to the opposite rail).
     - not built yet (pending ``second-review:3``)
