Method
======

flint-cv measures the kit's transistors in ngspice, stores the measurements as look-up tables, and predicts the input capacitance of standard cells from those tables. Timing tables come from direct transient runs of the same cell netlists. This page describes how each figure is taken, so that a reader can repeat it by hand or in another simulator.

Simulation set-up
-----------------

Every run uses the kit's combined model library (``libs.tech/combined/sky130.lib.spice``, sections ``tt``, ``ss`` and ``ff``) with ``ngbehavior=hsa``, ``ng_nomodcheck`` and one thread. libngspice is driven in-process. A deck is loaded once per process and rerun with ``alter`` and ``alterparam``, and after every ``reset`` the session writes the parameters, the temperature and the sources again, because ``reset`` returns the temperature to 27 C without a message. Each plot is destroyed as soon as its vectors are read. Any line that ngspice prints as an error stops the run.

A second deck load in one process parses the models more slowly than the first. Four loads of the same one-device deck in one process with ngspice 45 took 9.7, 26.0, 45.4 and 77.8 s, even with ``remcirc`` between the loads (``python tests/cases/reload_probe.py FOLDER`` at commit 580ca4b). So a process loads one deck, and the jobs that share a deck share its load: a host process loads the deck once and forks a child for each job, which starts from the state the load left and writes the circuit's whole state again before it begins (Jobs, below). A load takes 4.5 to 9 s on an idle machine and 10 to 13 s on a busy one, while ``alterparam`` with its ``reset`` took 17 ms and a fork with one operating point 10 ms on a loaded nfet deck (8.6 s load, 105 MB resident).

A size cannot be shared the same way. A size written as a number is binned by ngspice's half-open rule, but one written as a parameter is binned on a closed range and lands in the lower bin on a shared edge: pfet_01v8_hvt at W = 1.0 um took phighvt_model.32 as a number and phighvt_model.40 as ``w={w}``, also after ``alterparam`` to 0.94 and back to 1.0. Each size of a table therefore keeps a deck of its own, with its temperatures swept in one load.

Cell netlists
-------------

``netlist.py`` reads each cell from the kit CDL and writes ``build/netlist/CELL.spice`` with the kit's device subcircuits. Every transistor line comes from ``devices.instance()``, which sets AD = AS = 0.29 W and PD = PS = 2 (W + 0.29) (single-finger diffusion, in um) and carries ``sa``, ``sb``, ``sd`` and ``m`` from the CDL. The sign-off simulates exactly these files.

Device tables
-------------

A table holds one flavour, W/L, process corner and temperature, on axes in the device's own frame (a PMOS table is indexed by Vsg, Vsd and Vbs). The axes cover every terminal bias that a device of a cell can see between the rails, and they are sized from the flavour's swept supply, never from the cells of one run. The swept supply is 2.0 V for the 1.8 V devices, 50 mV above the highest corner supply, because at ff and -40 C internal nodes of nor3_1, mux2i_1, a21oi_2, xor2_1 and ebufn_2 sat up to 0.1 mV above VDD = 1.95 V in the pin sweeps and fell outside an axis that ended at the supply. It is 5.5 V for the 5 V devices. Vgs runs from minus the swept supply to plus it, Vds from 0 to the supply and Vsb from -0.1 V to the supply. A device whose Vds would be negative in its own frame is looked up with drain and source exchanged, as BSIM4 does internally, which holds because AD equals AS, so no table needs negative Vds. A value within 1 uV of an axis end is snapped onto it, and anything further out is refused with the device, the axis and the value.

Vgs well below zero is seen only by devices that are off in stacks. With A1 and A2 low, o22ai_1 holds its internal node pndA near VDD - Vt through B2, so MNB0, whose gate B1 is low, sits at Vgs = -1.360 V at tt (``tests/cases/o22ai_1_negative_vgs.py``). There the current is many decades below a picoampere and the capacitance changes slowly, so below -0.3 V the Vgs axis takes steps of 0.1 V on both grids (0.2 V for the 5 V devices), and the DC grid sweeps that run as a second nested ``.dc`` sweep. The fine steps start at -0.3 V. Run directly at one third of every coarse interval, crossed with Vds and Vsb at one third of their first, a middle and their last AC interval (204 biases a device at tt, -40 and 27 C), the tables of nfet_01v8 0.65/0.15 and pfet_01v8_hvt 1.0/0.15 held Cgg and Cgd within 0.40 and 0.67 of the off-grid bound of 5% or 0.05 fF (worst: pfet Cgg 1.153 against 1.193 fF at Vsg = -1.017 V, Vsd = 1.917 V, Vbs = 0.133 V, -40 C), and Id within 3% wherever the current is above 1 pA. Taken without a floor, Id missed by up to 30% where both figures lie below 1e-31 A, at -40 C (``python tests/cases/negative_vgs_probe.py FOLDER`` at commit 98e558c).

.. list-table:: Grid sizes of a 1.8 V table (Vgs x Vds x Vsb)
   :header-rows: 1

   * - grid
     - Vgs step
     - points
   * - AC
     - 0.1 V below -0.3 V, then 50 mV
     - 64 x 24 x 7 = 10,752
   * - DC
     - 0.1 V below -0.3 V, then 12.5 mV
     - 202 x 82 x 22 = 364,408

The AC grid holds the 4 x 4 capacitance and conductance matrices, taken from the imaginary and real parts of the admittance at 0.9, 1.0 and 1.1 MHz by a batched deck. The deck holds four Vgs slots, and each slot holds four copies of the device fed from shared DC sources, one terminal excited in each copy, so one AC analysis gives the full matrix at four biases. The sweep sets the slots to four Vgs points at a time with ``alter``. A deck with a slot for every Vgs point of the axis (63) was tried first, and it cost 1.9 ms a bias, because ngspice's time for one analysis grew faster than its device count (2.1 ms for 8 slots against 89 ms for 63, all plots destroyed). With four slots a 1.8 V AC table took 7 to 9 s a temperature in ``make run`` on 8 cores at commit cc67996.

``flint-cv bench`` times the batched deck against a bare single-excitation AC analysis of one device at the same 384 biases (the whole Vgs axis at every fourth Vds point, Vsb = 0), load time left out of both, and compares the gate column of the two at every bias. On nfet_01v8 0.65/0.15 at tt and 27 C, in three runs at commit f62871a, the batched deck cost 0.646 to 0.826 ms a full-matrix bias and the bare analysis 0.380 to 0.406 ms, ratios of 1.63, 1.86 and 2.03, and the two gate columns agreed to 3.5e-10 of their largest entry. Four bare analyses would cost about 1.6 ms for the same full matrix. The goal of a ratio of 0.5 or less is not met and stands on the pending list as ``bench:batched-ratio``. Each device copy costs ngspice about 0.1 ms an analysis, so no batching of separate copies can bring a full matrix below one device's own analysis.

The Vds = 0 row of the AC grid is taken at Vds = 10 uV. At exactly 0 V BSIM4 chooses forward or reverse mode from the sign of the solver's residue on the internal drain and source nodes, and the four copies of one bias did not always choose alike. The gate row then failed to close by up to 48% of Cgg (pfet_01v8 1.0/0.15 at ss and 125 C, Vsg = Vsd = 0, Vbs = -0.1 V), always at Vgs = Vds = 0, and the invariants found it. The forward limit is the value the lookup wants, since it exchanges drain and source below zero. The bare analysis of ``flint-cv bench`` takes the same 10 uV, and without it the two disagreed by 1.5 times the column's largest entry at that bias.

The DC grid holds Id, gm, gds and gmb from nested ``.dc`` sweeps. Capacitance is interpolated linearly. Current is interpolated as ln(Id / Vds) with tensor-product cubic splines through the points with Vds above zero, and Id is zero at Vds = 0. In Vgs and Vsb this is the spline of ln Id, and unlike ln Id it stays finite as Vds falls to zero. gm, gds and gmb are cubic splines of their own values. Between table temperatures, C and the AC conductance are interpolated linearly in T. Current is taken as ln(Id / Vds), and gm, gds and gmb as the logarithm of their magnitude with their sign, each as a polynomial in 1/T (T in kelvin), because subthreshold current is exponential in 1/T. With two table temperatures the polynomial is a line. With three or more it is a quadratic through the bracketing pair and the nearer of the pair's two neighbours (the colder on a tie). Where gm, gds or gmb is zero or changes sign among the temperatures used, that quantity alone is taken linearly in 1/T on its own value. At a table temperature the lookup returns that table. Outside the table temperatures the two nearest are used in the same way, and the result is marked ``extrapolated``. The 0 C draw of the first review (120 biases, nfet_01v8 0.65/0.15 and pfet_01v8_hvt 1.0/0.15) missed 3% at 13 of its 120 points between the -40 and 27 C tables alone, all on pfet_01v8_hvt below threshold, worst -7.6%, and direct runs at -40 and 27 C mixed by the same rule miss at the same 13 points, so the rule between two temperatures was at fault. Every table set is swept at the temperatures that refinement gave its flavour inside its span as well, in every job and run, and a lookup at a Liberty corner reads them (``tables.corner_temps``), so a cell run at tt reads pfet_01v8_hvt at -40, -10.7 and 27 C and at ss at 27, 69.1, 94.9 and 125 C. On those tables the 0 C draw is within 3% or 1 pA at every point, worst -0.7% on nfet_01v8, which has no temperature between -40 and 27 C (``tests/test_heldout.py``). The second review drew 160 further points between table temperatures (tt between -40 and 27 C, ss between 27 and 125 C, Id, Cgg, Cgs, Cgd and Cgb each) on tables of a run that had only the corners' own temperatures, and two pfet_01v8_hvt currents missed by -3.79% (ss, 90.48 C) and -3.28% (tt, 10.15 C). On the tables with the refined temperatures none of the 800 figures misses its bound, worst Cgg +3.00% at 0.47 of its bound (pfet_01v8_hvt, ss, 113.8 C), and the 40 points beyond the table temperatures are each marked ``extrapolated``, worst Id +2.07% (``tests/test_heldout_draw.py``, on ``tests/fixtures/offgrid-temperature-draw-20261221.csv`` and ``extrapolated-temperature-draw-20261221.csv``).

A size between two table widths of one model bin is looked up by ``tables.WidthPair``, which takes each width to the asked temperature and then interpolates C, G and Id linearly in W. Id follows W less a fixed offset, which a line in W reproduces. A pair across two bins, tables whose recorded bins differ, and a W outside the pair are refused.

Junction tables
~~~~~~~~~~~~~~~

A junction table holds -C[d,b] of one device against the reverse bias of its drain, from 0 V to the swept supply in 50 mV steps (100 mV for the 5 V devices). The gate and source sit on the body's potential, so the channel is off, and the body carries the 1 V AC source. The three frequencies must agree within 1% at each point, as on the AC grid. Every device that the tables stage sweeps gets one, at each table temperature.

Invariants
~~~~~~~~~~

``flint-cv invariants`` reads the written tables back, both grids, and judges five rules. The frequency and charge rules hold at every bias. The three region rules describe grounded-body C-V curves, so they gate only the Vsb = 0 plane, and the worst margin on the body-biased planes is reported beside them. Vt is the Vgs where Id reaches 100 nA x W/L at Vds = 50 mV and Vsb = 0, interpolated in ln Id on the DC grid. A bias that fails the frequency rule is left out of the other rules.

.. list-table:: Invariants of a device table
   :header-rows: 1

   * - rule
     - bound
   * - frequency
     - the gate row agrees within 1% of Cgg over 0.9, 1.0 and 1.1 MHz
   * - charge
     - Cgs + Cgd + Cgb equals Cgg within 0.1% of Cgg
   * - saturation
     - where Vgs > Vt + 0.1 V and Vds > Vgs - Vt + 0.1 V, Cgd is within 10% of Cgd at Vgs = 0 and the same Vds
   * - cutoff
     - where Vgs < Vt - 0.3 V, Cgb is the largest of Cgs, Cgd and Cgb
   * - linear against saturation
     - where Vgs > Vt + 0.2 V, Cgg at Vds = 0 exceeds Cgg at Vds = VDD (1.8 V, or 5 V for the 5 V devices)

Each rule gives a margin in percent, positive inside the bound, and ``reports/invariants.md`` lists the worst margin of each rule per flavour, corner and temperature over the sizes of the default job. A rule that a flavour's clean tables miss stands on the pending list under ``invariant:RULE:FLAVOUR`` with its worst figure, and the rule is not loosened. One row covers the flavour's sizes, corners and temperatures. A miss with no row fails the check. When the default job runs, a row whose rule every table of its flavour meets fails the check too. The CI sample does not judge that, because it holds fewer sizes than the rows were measured on.

Over the 252 tables of the default job (``make run`` at commit cc67996), the frequency, charge and linear against saturation rules hold on every table. The cutoff rule does not: on every flavour Cgb is still below the larger of Cgs and Cgd more than 0.3 V below Vt, mostly at Vds = 0, on 210 of the 252 tables, worst by 42.9% of Cgg (pfet_g5v0d10v5 1.0/0.7 at ss and 125 C). The saturation rule, where Cgd in saturation must lie within 10% of its Vgs = 0 value, misses on 164 tables: every table of pfet_01v8, pfet_01v8_hvt and nfet_g5v0d10v5, and the longer channels of the other three (nfet_01v8 at L = 0.75 um, nfet_01v8_lvt at 0.35 and 0.75 um, pfet_g5v0d10v5 at 1.5 um and at two of the nine 0.7 um tables). The rows of the pending list give each flavour's worst figure.

The planted fault ``swap-vds-tables`` exchanges the Vds = 0 and Vds = VDD slices in the table writer. On nfet_01v8 0.65/0.15 it turns the linear against saturation margin from +13% to -13%, and the saturation rule misses with it.

Hand reference
~~~~~~~~~~~~~~

The analytic calculator (``flint-cv analytic``) gives each gate capacitance as the Meyer share of Cox Weff Leff in the region that Vgs, Vds and Vt select, plus the overlap terms CGSO Weff, CGDO Weff and CGBO Leff, as in Table 1 of section I of the IISME laboratory on the dynamic regime of CMOS gates. The region is cutoff for Vgs at or below Vt, linear while Vds is below Vgs - Vt, and saturation from there on. In cutoff the whole channel term goes to the body, in the linear region half to the source and half to the drain, and in saturation two thirds to the source. Leff is L - 2 DLC and Weff is W - 2 DWC.

The kit's models use ``permod = 1``, so their perimeter PD includes the gate edge, which has its own sidewall term. The calculator's junction is therefore CJ AD + CJSW (PD - Weff) + CJSWG Weff, each term graded by (1 + V/PB)^-M with its own M and PB, and CJ and PB moved linearly from TNOM by TCJ and TPB. The lab's CJ AD + CJSW PD reads 0.324 fF for the 0.65/0.15 nfet against 0.455 fF from the BSIM4 form, and no tolerance would separate a clean netlist from one that lost its junction geometry.

For a sky130 device the calculator loads one instance written by ``devices.instance()``, reads the bin's parameters with ``showmod`` and Vt with ``show`` at the bias, and refuses any parameter that ngspice does not print as a number. The geometry is the kit's single-finger rule, never the instance line, so a device line that lost its geometry is caught. The ``analytic`` stage of every run holds the tables of the cells' devices against it at each table temperature. Cgg at Vgs = VDD and Vds = 0 must agree within 15%, which catches a factor of 2, and the zero-bias junction within 3%. Cgg in cutoff and saturation is printed and not gated, because the Meyer partition leaves out the depletion charge under the gate and the charge sharing of a short channel. ``reports/analytic.md`` lists the comparison for one size of each of the six flavours.

Off-grid check
~~~~~~~~~~~~~~

The off-grid check (``verify.py``) compares table lookups with the device run directly in ngspice, on the same decks and sweep code that make the tables, at points that no grid holds. Its refinement and its gate use different points, and no gate point is ever added to a grid: a refined point would otherwise read back with no error while the two half-intervals beside it went unprobed. It works on one same-bin W pair of each flavour (``[[pair]]`` in ``flintcv/default.toml``), at tt.

Refinement (``flint-cv refine``) runs on the narrow width of each pair at 27 C. On each grid it probes the centre of every interval of one axis at a time, crossed with every point of the other two axes, compares the lookups there with the direct runs, and a centre where any quantity misses becomes a point of that axis, with the probe's own runs as its plane of the table. The next pass probes the two halves of each interval that gained a point, up to three passes. A probe misses at four fifths of the gate on the AC grid, as in the NLDM refinement, and at a third of that on the DC grid, because a probe is off the grid in one axis while a gate point is off in all three and the errors of the axes add. With four fifths on both grids every probe of pfet_g5v0d10v5 met it and its current gate missed by 1.15 times the bound at 1.04 pA; with a third of four fifths on the AC grid too, the 5 V AC grids grew about threefold (runs of ``flint-cv refine`` and ``flint-cv verify`` made while this part was written, before commit 2f41051, and not at a commit). Over temperature refinement runs the narrow width at the centre in 1/T of each interval of its table temperatures (-40, 27 and 125 C to start), on the grid's own voltages, and a centre where a lookup misses by four fifths of the gate becomes a table temperature, up to two passes. What refinement added is written to ``flintcv/refined.toml``, which every sweep reads, so every table of a flavour is swept on its refined axes, and the narrow width of its pair at the added temperatures.

The gate (``flint-cv verify``, and a stage of ``make run`` and ``make test``) runs per flavour and grid:

- voltage: the narrow width at 27 C, at the product of one third of every final interval of each axis, the last included (every point off the grid in all three axes at once), with five Vgs points within 0.1 V of Vt added (Vt by the invariants' constant-current method);
- temperature: the narrow width at one third of every interval of its final table temperatures, so never at a table temperature, on the voltages of the base AC grid, which lie on both final grids, so that only the temperature is interpolated;
- width: W one third of the way from the narrow to the wide width (to 10 nm, since ngspice keeps six digits of W), at 27 C, on the same voltages.

Current is gated at 3% of the larger of the magnitude of Id and 1 pA, and Cgg, Cgs, Cgd, Cgb and Cdd at 1 MHz at 5% or 0.05 fF, whichever is larger. The floor of 1 pA stands beside ngspice's gmin of 1e-12 S, which puts about 1 pA a volt on every junction of a cell, so no cell run can tell smaller currents apart. It is stricter than the review's held-out bound of 3% or 1 pA, whichever is larger. Without a floor the current misses by tens of percent where both figures lie below 1e-30 A, as the coarse Vgs steps above showed; there the written nfet_01v8 0.65/0.15 table at tt and 27 C holds Id at 5.8e-37 A for every Vgs from -2.0 to -1.6 V (Vds = 0.2 V, Vsb = 1.4 V), where BSIM4 holds its subthreshold exponent at a limit, and ln Id bends where that limit lets go. A direct run that fails the three-frequency rule, a lookup that is refused, a missing table or a flavour of the jobs file without one of its rows fails the check.

Id linear in W holds the 3% bound below threshold only over pairs about a quarter of W apart, because the narrow-width shift of Vt bends Id against W. Over 0.65 to 0.9 um nfet_01v8 missed by 1.7 times the bound (at Vgs = 0.49 V, Vds = 25 mV, Vsb = 2 V, 1.3 pA), and over 1.0 to 2.0 um pfet_01v8 by 2.4 times and the 5 V pair by 4.0 times; over 0.65 to 0.8 um and 1.0 to 1.26 um every flavour met it (``python tests/cases/width_span_probe.py FOLDER`` at commit 63d5908). So each pair spans that much.

Between temperatures a quadratic in 1/T through -40, 27 and 125 C missed the current of pfet_01v8 1.0/0.15 at -10.7 C by 5.3 times the bound, of pfet_01v8_hvt by 4.5 times and of pfet_g5v0d10v5 by 3.2 times (``flint-cv refine`` at commit 8de0493), near threshold, where ln Id bends against 1/T as the device passes from below threshold when cold to moderate inversion when hot. Refinement therefore added tables at -10.7, 6.9, 46.7, 69.1 and 94.9 C for pfet_01v8, at -10.7, 69.1 and 94.9 C for pfet_01v8_hvt, and at -10.7 and 69.1 C for both 5 V devices; the two nfets needed none. The figures of the last gate run are in ``reports/verify.md``.

Pin capacitance
---------------

A pin's capacitance is its swing capacitance: the AC input capacitance averaged over a DC sweep of the pin from 0 to VDD, with the other inputs at one side state and the output unloaded. The direct value runs that sweep on the whole cell with a 1 V AC source on the pin. The predicted value takes the node voltages of the same operating points, builds the cell's small-signal network from the device tables (each device's C matrix from the AC grid and its gm, gds and gmb from the DC grid, times ``m``), and solves it at the frequency of the direct point (1 MHz, or the lower band below) with the rails grounded and the pin driven. Every side state of every input is run, and the Liberty value is the largest predicted value, written as ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` alike.

A three-state output gets its capacitance with its driver off. For each state of the other inputs where the logic stage finds the output floating (for ebufn_2, TE_B high with A low or high), the output itself is swept from 0 to VDD by its own source with the AC source on it, direct and predicted, and its Liberty value is the largest of those states. An enable such as TE_B is swept like any input.

The AC input capacitance at one point of a sweep can be negative. At A = 0 the output of xor2_1 follows B, so devices gated by B whose drain moves with B feed the pin a Miller current of the wrong sign, and C(V) of B falls to -95 fF near the switching point at tt while its swing stays at 3.43 fF. A point is therefore taken at either sign, the three frequencies must agree within 1% of its magnitude at the middle one, and a swing whose mean is not positive is refused with its figure.

A node whose pole lies near 1 MHz makes the three frequencies of a point disagree, and there C at 1 MHz is not the settled figure that the swing stands for. Such a point is taken again a decade lower, at 90, 100 and 110 kHz, then 10 and 1 kHz, and keeps the first band whose three frequencies agree within 1%; its prediction is solved at that band's middle frequency. At 1 MHz alone, ebufn_2 Z with its driver off missed the rule at every corner and xor2_1 B at !A at tt and ff (``flint-cv sample`` at commit f62871a). In the lower bands the same points agree: Z at 1.175 V at tt reads 3.938 fF at 1 MHz with a spread of 1.11% and 4.055 fF at 100 kHz with 0.012%, and xor2_1 B at 0.8328 V reads -57.56 fF at 1 MHz with 2.85%, -88.19 fF at 100 kHz with 1.07% and -90.70 fF at 10 kHz with 0.012% (``python tests/cases/pincap_band_probe.py FOLDER`` at commit ebfa60a). Both cells are then measured at the three corners, and every pin and side state of the six cells is within 0.21% of its direct value (``reports/pincap_CORNER.md``, ``flint-cv pincap`` at commit ebfa60a). A point whose bands all fail fails the cell's run at that corner, with the figure of each band, and the run stands on the pending list under ``pincap-run:CELL/CORNER``. A gate miss never stands there. The default job of ``make run`` runs the pin capacitance stage on the six cells at the three corners, the CI sample on the six cells at tt, and both run the Liberty stages on inv_2 and nor3_1 at tt.

Before any lookup, each cell device's instance line is compared with the line its tables were swept with, and a device whose size, junction geometry or stress parameters (``sa``, ``sb``, ``sd``) differ is refused. A result records the SHA-256 of every file it was made from (the model files, the cell netlist and the device tables), and the Liberty writer and the gate check refuse it once any of them has changed.

Transient charge check
~~~~~~~~~~~~~~~~~~~~~~

The written capacitance is held to a second simulation of the same figure. Once a cell meets the pin capacitance and NLDM gates, the liberty stage writes its own Liberty file, and every pin to which that file gives a capacitance is ramped from 0 to VDD and back in a transient run, 1 us each way with a 0.2 us hold before and after each ramp. The other pins are held at the side state whose direct swing capacitance is the largest, which the check reads from the cell's pin capacitance result and picks itself (the first in input order on a tie). The charge into the pin over the rising ramp and its hold, divided by VDD, must agree with the pin's ``rise_capacitance`` read back from the file within 2%, and the falling edge with its ``fall_capacitance``. Because the check compares with the written file and not with the AC value of the state it ran on, a writer that took the wrong side state is caught: nor3_1 B predicts 1.290 fF at A&!C, its least state, against 2.061 fF at !A&!C, its largest (``reports/pincap_tt_025C_1v80.md`` at commit 9023f5e), and ``tests/test_charge.py`` leaves the cell out when its file holds the least values.

The inputs of a cell share one bench deck, and a three-state output gets a deck of its own, in which the side state must turn the driver off (the truth table gives Z there) and the output is driven by the ramp source. Each cell's result is a record of its own under ``build/charge/CORNER/CELL.json``, with the SHA-256 of the model files, the netlist and the pin capacitance result, and of the Liberty file it read. A cell is written into the merged library only with a fresh record that covers every pin of its file and misses nothing. A check that raised or could not run fails its own cell only. So the written library and the left-out list do not depend on the order in which cells are named or on which stages were rerun, and the merged library lists its cells in the order of their names.

The two figures agree when every internal node is driven, because the gate current of the kit's models is purely capacitive (``igcmod = igbmod = 0``), so the charge between two settled states does not depend on the path. The written value stands for exactly that: the charge between the settled operating points at 0 and VDD, divided by VDD, which is the mean of the AC input capacitance over the DC sweep. A stack node held only by leakage settles far more slowly than any edge of interest (nand2_1 node sndA, with a time constant of 0.40 ms at A = 0 and B low). In such a state one edge from a settled start moves less charge than the settled-state figure (nand2_1 A at !B, 1.4372 fF on the first rising edge against 1.5259 fF, -5.8%, in ``python tests/cases/nand2_1_a_transient.py FOLDER`` at commit 7207730), and later edges depend on where the previous edge left the node. The written value is then the slow-edge limit of the pin's charge, not the charge of one fast edge. The check runs at the largest side state, which for such a cell may be a state with every node driven: for nand2_1 A it is B high (2.0841 fF), where both edges agree within 0.01% (``flint-cv pincap`` and ``flint-cv liberty`` on nand2_1, o21ai_1 and a2bb2o_1 at commit 98e558c). The nand2_1 case is kept in ``tests/cases/nand2_1_a_transient.py`` and on the pending list as ``first-use:2``.

Beside this check, the sign-off runs its own rough pin-capacitance check: it drives the pin in its own bench, takes the charge over the swing, and accepts the written capacitance within a factor of 1.35. It catches a gross error such as a lost unit or a dropped pin, but not a 5% difference of state or of edge, which is why our 2% check stands beside it.

The three frequencies of every point must agree within 1% of C at the middle one, which catches an internal node whose pole lies near 1 MHz (a2bb2o_1 B1 at 0.35 V, ``first-use:1``); such a point is taken again in the lower bands above, and a point that misses in every band fails its cell's run.

A cell whose run fails or that misses a gate is left out of the written library, and the other cells go on. It must stand on the pending list by name with its figure, under signoff's key ``flint-cv:liberty:CELL/CORNER/present`` when the sign-off configuration judges the cell and under ``left-out:CELL/CORNER`` otherwise.

Inverter input capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~

``cin.py`` (``flint-cv cin``, and a stage of ``make run`` and ``make test``) does the IISME laboratory's Application 1 (Work No. 4, section IV) on sky130: the input capacitance of an inverter against Vin from 0 to VDD with the output unloaded, its minimum and maximum and the Vin of each, in the laboratory's table form. The inverters are sky130_fd_sc_hd__inv_2 at the three Liberty corners, and two-device inverters of an nfet of width Wn and a pfet of width k Wn over the laboratory's Wn = 1 and 2 um and k = 2 and 3: nfet_01v8 with pfet_01v8 (L = 0.15 um) at 1.8 V and nfet_g5v0d10v5 with pfet_g5v0d10v5 (L = 0.5 um) at 3.3 V, at tt and 27 C. The two devices sit at the top level of their bench, so that ngspice prints each one's bin in full, and each size is read back from ngspice in its bin before the sweep.

The direct curve is the pin capacitance sweep of the input: 25 mV steps, bisection where C changes by more than 5%, the three frequencies within 1%, and a lower band where they disagree at 1 MHz. The maximum is then located by bisection between the two sampled points around the largest sample: each step measures C a millivolt either side of the bracket's middle and keeps the half into which C rises, eight steps at most, until the bracket is 5 mV wide, and its middle is measured too. A search that does not narrow the bracket to 5 mV fails. For inv_2 the predicted curve solves the cell's small-signal network from the device tables at the same Vin points, as for pin capacitance. The largest C is the maximum, the lowest Vin on equal values; the least is the minimum, the lowest Vin on equal values, and since it lies on a flat stretch it is reported with the stretch around it where C stays within 1% of it.

Two checks run on every curve. The reported maximum must be at least every sampled C and lie where the output is between 10% and 90% of VDD, and the reported minimum must be at most every sampled C. For inv_2 the predicted minimum and maximum must lie within 5% or 0.1 fF of the direct ones and the Vin of the maximum within 25 mV (an accuracy gate). The second simulation is a transient ramp of inv_2 A from 0 to VDD in 20 us at tt: C is the charge into A over 5 mV either side of the Vin of each extreme, over 10 mV, against the mean of the AC curve over the same window, within 2%. A factor of 2 in the AC formula or a swapped minimum and maximum puts it far outside. The planted fault ``cin-minimum`` (``signoff/faults/cin_minimum.patch``) takes the least C where the largest belongs, and the first check names the value it reported against the largest sampled one.

In ``reports/cin.md`` (``flint-cv cin`` at commit 5da897e) inv_2's predicted maximum lies within 1.33% of the direct one at the three corners (13.23 against 13.41 fF at ss_100C_1v60, the largest difference) at the same Vin, and the predicted minimum within 0.45%. The ramp at tt gives 12.02 fF at the maximum (0.8363 V) and 3.104 fF at the minimum (1.575 V), within 0.03% of the AC curve. The maximum lies at the switching point of each inverter, 0.836 V for inv_2 at tt against a switching Vin of 0.844 V, and the minimum on the flat stretch above it, where the pfet is off.

NLDM tables
-----------

Delay and slew come from transient runs with a straight input ramp and a capacitive load, at the thresholds of the kit's Liberty header (50% for delay, 20% and 80% for slew). The combinational arcs of a cell share one deck at a corner (``flintcv/decks/nldm_arc.spice``), in which every input has a ramp source whose low and high levels are parameters (the rails on the timed input, the side level twice on the others) and every output a load of its own, so that every arc and side state of the cell runs on one model load. On nor3_1 and ebufn_2 at tt (``flint-cv nldm`` at commit 01631c0) every one of the 1,918 table values agreed with the committed tt library, made with a deck for each arc, within 4e-9 of the value, which is the precision the library prints. Each sensitising side state of an arc is a timing group of its own, with an exclusive ``when``, and is gated against its own direct runs. A single table at the slowest state would make the earliest arrival too late for hold checks (a21oi_2 B1 falling into 100 fF at a 100 ps slew took 542 ps at A1A2 = 00 against 720 and 742 ps at 01 and 10, in ``python tests/cases/second_review_probe.py FOLDER`` at commit e2d3e4c, which ``tests/test_review_cases.py`` runs).

The slew index ends at the ``default_max_transition`` of the kit's header, and ``max_capacitance`` is the load at which the slower output edge reaches it at that slew. The index is refined at the geometric centres of its intervals where bilinear interpolation misses the direct run by more than four fifths of the arc error, and then gated at one third of every interval in both axes, including the last, at the arc error itself. The arc error is read from the specification's limits file (``arc_error_pct`` and ``arc_error_ps`` in ``signoff/flint-cv.limits.toml``, the larger of the two applying), the same figures that the sign-off uses.

Each refined table keeps its own index values, so a library holds tables of several sizes (9 x 7, 10 x 8 and so on), and the header writes one ``lu_table_template`` for each size, named ``flint_delay_NxM`` after its index counts. The template's index values are 1 to N and 1 to M, because every table gives its own. ABC's Liberty reader asserts that a table has as many index points as its template, and Yosys stopped with that assertion on the first libraries, which had one 2 x 2 template for every table (``tests/cases/single_template_tt.lib``, made from the tt sample by ``tests/cases/single_template_lib.py``).

Corners
~~~~~~~

Each corner gets a merged library of its own, ``flint_cv__CORNER.lib``, whose header holds the corner's ``nom_voltage``, ``nom_temperature`` and one ``operating_conditions`` group named after it, with the thresholds of the kit's header at that corner. The transient runs use the corner's process section, supply and temperature. Pin capacitance reads the device tables at the corner's table temperatures and interpolates between them: tt_025C_1v80 between -40 and 27 C, ss_100C_1v60 between 27 and 125 C, and ff_n40C_1v95 on its -40 C tables alone. In ``flint-cv --workers 6 run --cells`` on the nine cells at the three corners (commit 88f2cd1), every timing group of each corner met its gate except the enable group of ebufn_2 at A, which is left out alone (section Three-state arcs), and xor2_1 at ff_n40C_1v95 was left out by the transient charge check of pin B (falling at !A, 3.3974 fF by charge against the written 3.4672 fF, -2.01% against the 2% bound). signoff's logic, arcs and reference checks on that build (``signoff run --only logic,liberty,arcs,reference``) passed, with reference medians of 6.74%, 14.03% and 10.70% at tt, ss and ff (``reports/compare_CORNER.md``); its liberty check failed only on the ``present`` rows of the pending list, which stand for the CI sample's libraries and under which that wider build writes the cells, and on xor2_1 missing at ff, and it noted the enable of Z to 1 from TE_B as an arc that the library leaves out. That pin's curve holds a narrow negative region near 0.87 V, where the output switches, and the settled-state AC value and the charge of one edge differ by about the bound there.

Three-state arcs
~~~~~~~~~~~~~~~~

The logic stage finds the three-state arcs in the truth table. Where toggling an input moves an output between a driven level and Z at some state of the other inputs, that input gets a ``three_state_enable`` arc (Z to the driven level) and a ``three_state_disable`` arc (the driven level to Z), each sensitised at those states. The sense is that of the input edge that makes the event, so ebufn_2 is enabled by TE_B falling (``negative_unate``) and disabled by TE_B rising (``positive_unate``), at A = 0 and at A = 1. A to Z at TE_B = 0 stays a combinational arc. As for combinational arcs, each side state is a timing group of its own with its own ``when``, and it holds only the tables that its state produces.

.. list-table:: Timing groups of ebufn_2 Z
   :header-rows: 1

   * - related pin
     - timing_type
     - when
     - tables
   * - A
     - combinational
     - (one state, none written)
     - cell_rise, rise_transition, cell_fall, fall_transition
   * - TE_B
     - three_state_enable
     - !A
     - cell_fall, fall_transition
   * - TE_B
     - three_state_enable
     - A
     - cell_rise, rise_transition (left out at every corner, below)
   * - TE_B
     - three_state_disable
     - !A
     - cell_rise (0 to Z), rise_transition (scalar 0)
   * - TE_B
     - three_state_disable
     - A
     - cell_fall (1 to Z), fall_transition (scalar 0)

The three-state arcs of a cell share a deck of their own (``flintcv/decks/nldm_three_state.spice``), whose input levels and history times are parameters, with one timed input edge a run, ramped and scaled as for the combinational arcs. Each point of an enable group is run from two starts. The history start begins at the operating point of the cell enabled and driving the output to the rail opposite the level of the timed event (for ebufn_2 at A = 1, TE_B and A start low, so Z is low). TE_B disables it at 1 ns, A takes its own level at 2 ns while a 1 kohm switch holds Z at that rail, the switch opens 10 ps before the timed edge, and TE_B falls at 4 ns, 3 ns after the disable. The settled start holds every input from the operating point at the level it has just before the timed edge, so the cell starts disabled with its inner nodes at their DC levels, as in a driver that has been off for a long time, and the switch holds Z and opens as before. In either run the output is then driven into the load alone, and delay (50%) and transition (20% to 80%) are taken at the thresholds of the kit's header.

The two starts differ because the inner node between the two series pull-up devices of ebufn_2 (sndTEB) keeps the charge it was left with and leaks to its DC level only slowly. On TE_B to Z at A = 1 at tt, at a 1.28 ns slew into 0.806 fF, the node stood at 0.71 V after the 3 ns of the history start and the delay was 185.7 ps with a transition of 187.3 ps; after 200 ns, 1 us and 10 us off it stood at 0.52, 0.47 and 0.42 V, with delays of 198.5, 201.0 and 203.5 ps; from the settled start it stood at 0.41 V, with 203.9 and 170.1 ps (``python tests/cases/ebufn_2_enable_dwell.py FOLDER --dwells 3e-9,2e-7,1e-6,1e-5,settled --all-points`` at commit 88f2cd1). In those runs, at three points of each enable group, every dwell gave a delay and a transition between those of the two starts, or past one of them by at most 0.011 of the gate's bound (0.021 ps), and the inner nodes moved in one direction from the one start's level to the other's; ``tests/test_enable_dwell.py`` checks a 200 ns dwell at two points of each group, allowing a twentieth of the bound. A table that holds against both starts therefore holds, to within that part of the bound, for a driver that was off for any time from 3 ns on. The value written at each point is the one between the two starts that misses each by the same part of its own gate bound, the table is refined where it misses that value, and the group is gated at its unseen points and at its grid points against each start.

Where the two starts lie further apart than their two bounds together, no table holds against both, and the group is left out of the cell's Liberty alone, with a comment in the cell that gives its worst miss, and stands on the pending list under ``left-out:CELL/PIN/OUTPUT/three_state_enable/WHEN/CORNER``; the cell keeps its other groups. Any other miss of a group still leaves out its cell. The enable group of ebufn_2 at A is left out at the three corners (``flint-cv --workers 6 run --cells`` of the nine cells at the three corners, commit 88f2cd1). At a 1.5 ns slew into 0.5 fF its two starts lie 21.8 ps apart in delay at tt against bounds of 8.7 and 9.8 ps (table below), 29.9 ps apart in transition at ss against 11.5 and 10.0 ps, and 12.4 ps apart in delay at ff against 4.2 and 4.9 ps. The !A group holds against both starts at each corner, at 0.73, 0.77 and 0.62 of its bound at tt, ss and ff. OpenSTA therefore times no enable of Z to 1 from TE_B. A run is accepted as on the combinational arcs: the output must start, and stand just before the timed edge, within 0.1% of VDD of the opposite rail and end within 0.1% of its driven rail, or the run is made longer, and the time step must be at most 1/20 of the run's own output transition.

For a disable the switch stays closed, so once the driver lets go the pull moves the output away from its rail. With a capacitive load alone it would not move at all. The delay runs from the input's 50% crossing to where the output has left its rail by 10% of VDD, and Liberty reads it as ``cell_rise`` for 0 to Z and ``cell_fall`` for 1 to Z. The time step must be at most 1/20 of the time the output takes from 5% to 10% of VDD off its rail. A run is refused when the output starts more than 2% of VDD (a fifth of the share) from its rail or moves before the input edge, and an output that has not left its rail by 10% at the end of the run is run longer, three times at most, and then fails its arc with the level it reached.

The pull is the least value of the 1-2-5 series at which the enabled output sits within a fifth of the share of its rail at every Liberty corner. The output's own resistance sets that offset, and the weak hvt pull-up of ebufn_2 at ss sets the bound.

.. list-table:: Static offset of the enabled ebufn_2 Z from its rail under the pull, in % of VDD
   :header-rows: 1

   * - corner
     - 200 kohm, A = 0
     - 200 kohm, A = 1
     - 500 kohm, A = 0
     - 500 kohm, A = 1
   * - tt_025C_1v80
     - 0.726
     - 1.976
     - 0.290
     - 0.792
   * - ss_100C_1v60
     - 1.199
     - 2.676
     - 0.480
     - 1.072
   * - ff_n40C_1v95
     - 0.474
     - 1.677
     - 0.190
     - 0.673

These come from ``python tests/cases/ebufn_2_pull_offset.py FOLDER`` at commit 546c2b9, which also runs 2, 5, 10, 20, 50 and 100 kohm (5.34% of VDD at 100 kohm, ss, A = 1). With the driver off the output follows the pull to within 0.001% of VDD. The price of a weak pull is that the disable delay is mostly the pull's own RC. For ebufn_2 at tt it grows by 51 ps per fF of load for 0 to Z and 49 ps per fF for 1 to Z, against 53 ps per fF for 500 kohm times ln(1/0.9), so the figure is a statement about the bench as much as about the cell, and the Liberty file says so. Each disable group records the largest start offset of its runs, which in the run below was 0.290% of VDD at A = 0 and 0.787% at A = 1.

The transition of a disable group is a scalar zero. It is a format convention and not a measurement: Liberty's way to say that the output goes to high impedance and drives no edge, and the kit's library writes the same scalar zero in the disable groups of ebufn_2. The delay beside it is measured under the 500 kohm pull, while the transition would only restate the pull: once disabled the output moves at the rate that the pull and the load set, 1.39 RC from 20% to 80% (about 110 ns into 0.15 pF). OpenSTA takes the largest transition over all the arcs into a pin as that pin's slew on every path. In ``python tests/cases/sta_disable_slew.py FOLDER`` at commit 3cfb0f3 a disable transition of 5 ns made the slew of the buffer's output 5 ns on both edges, where the driven arcs give 0.06 ns, while the scalar zero left it at 0.06 ns and made its least slew zero, which errs early for hold checks. OpenSTA warns about a delay table without its transition, so the transition is written rather than left out.

Every arc that drives an edge into the load (the combinational arc and the enable arcs, an enable group that is left out among them) finds its own ``max_capacitance`` from its written values, and the output takes the least of them. The disable arcs do not set it. They run after the driving arcs of their cell and take their output's ``max_capacitance`` as the end of their load index, and a cell whose driving arc failed runs no disable arc. Each group is refined and gated against its own direct runs like any other, and the ``.meas`` second simulation runs on one point of each three-state group (``tests/test_three_state.py``), where our figure and ngspice's must agree within 1e-5 and the figure at half the step within 0.5%.

The Liberty pin Z carries ``three_state : "(TE_B)"`` and no capacitance (section Timed paths), and its cell holds this comment and one that gives Z's capacitance with its driver off::

    /* three_state_disable of Z: delay from the related pin's input threshold to Z leaving its driven rail by 10% of VDD, with Z pulled through 500 kohm to the opposite rail; its rise_transition and fall_transition are a scalar zero, Liberty's convention for an output that goes to high impedance and drives no edge, as in the kit's library, and not a measurement */

.. list-table:: ebufn_2 at tt_025C_1v80 (``flint-cv --workers 6 run --cells`` of the nine cells at the three corners, commit 88f2cd1)
   :header-rows: 1

   * - group
     - max_capacitance (pF)
     - delay at 5 ps, 0.5 fF (ns)
     - delay at 1.5 ns and the index's last load (ns)
     - worst error
   * - A to Z, !TE_B
     - 0.15697
     - 0.0661 rise, 0.0871 fall
     - 1.3153 rise, 0.9367 fall
     - unseen cell_rise -4.34 ps (-2.74%), 0.55 of its bound
   * - TE_B enable, !A
     - 0.39055
     - 0.0598 fall
     - 1.4790 fall
     - unseen cell_fall -6.26 ps (-3.66%) against the settled start, 0.73 of its bound
   * - TE_B enable, A (left out)
     - 0.1546
     - 0.0410 rise
     - 1.6122 rise
     - unseen cell_rise -8.32 ps (-6.22%) against the settled start, 1.24 of its bound; at the grid point of 1.5 ns and 0.5 fF the starts gave 174.6 and 196.4 ps, 21.8 ps apart against bounds of 8.7 and 9.8 ps
   * - TE_B disable, !A
     - (0.1546, the output's)
     - 0.5697 (0 to Z)
     - 8.5450 (0 to Z)
     - unseen cell_rise +56.5 ps (+2.37%), 0.47 of its bound
   * - TE_B disable, A
     - (0.1546, the output's)
     - 0.7603 (1 to Z)
     - 7.9054 (1 to Z)
     - unseen cell_fall +8.60 ps (+1.57%), 0.31 of its bound

Z's ``max_capacitance`` is 0.1546 pF, set by the enable at A = 1, whose rise edge is the slowest of the driving edges; the group is left out, but its limit stands. No refinement probe missed on any group, so every index stayed at 9 x 7, and the five groups took 1,224 runs. OpenSTA and Yosys read the written file with no warning, and in signoff's run on that build (section Corners) every arc item of ebufn_2 passed at the three corners, the enable group at !A included; signoff does not simulate the disable groups. ebufn_2 is in the CI sample at tt, and ``tests/test_three_state.py`` runs the four TE_B groups on a 2 x 2 grid against ngspice's own ``.meas``.

Designs
-------

A library is shown in use on two small designs under ``flintcv/designs/``, each with its constraints in an SDC file (a virtual clock of 5 ns, 0.5 ns of input and output delay, a 0.1 ns input transition and a 10 fF load on every output). ``alu4.v`` is a four-bit ALU slice in RTL, which adds, compares and selects an operand, so that ABC reaches for XOR, multiplexer and AOI cells. Its carry ripples through an OR propagate, the compare is an output of its own, and the select picks the operand port rather than the smaller operand, because a timed path needs a static vector (below). The earlier slice, which also subtracted and selected the smaller operand, gave static vectors to only 7 of its 20 listed paths at tt: most of them reconverge on their own launching input (the compare drives both inputs of an XOR, and the subtract line feeds the operand XORs and the carry-in). ``chain.v`` is a structural netlist that places every cell of the nine-cell library once on a chain from input ``a`` to output ``x``, with ebufn_2 last, driving an output port of its own, its TE_B on an input port. It is written by ``mapping.chain_netlist`` from the library's cells, combinational cells first, each group ordered by input count and name, and each library of a run gets the chain of its own cells, so the ss and ff libraries of the CI sample (inv_2, nand2_1 and buf_2) are checked on a chain of those three.

``flint-cv map`` maps the RTL with Yosys onto each merged library (``synth -flatten``, ``abc -liberty`` with ebufn_2 as don't-use, ``opt_clean``, ``stat -liberty``) and proves the mapped netlist equivalent to the RTL, with the cells' functions read from the same Liberty file (``read_liberty`` without ``-lib``, ``equiv_make``, ``equiv_simple -seq 1``, ``equiv_induct -seq 1``, ``equiv_status -assert``). The designs hold no state, so one step proves them, and a cell left unproven fails. Before ABC runs, the library must hold a two-input NAND or AND, an inverter and a buffer, because without them ABC stops with "Could not match both phases of AIG node" or fails with a bare status. A structural netlist is not mapped; it is checked against the library, every pin connected and every three-state output on an output port of its own. Every Yosys run has a run folder of its own that is also its TMPDIR, because Yosys 0.69 caches the SCL file that ABC reads from a Liberty file under a name hashed from the file's path and treats it as fresh while it is no older than the file in whole seconds, so a library rewritten at the same path in the same second would be served stale.

OpenROAD then places each design on the kit's tech and cell LEF at about 35% utilisation (``sta/place.tcl``), routes it globally and writes its DEF and its SPEF from ``estimate_parasitics -global_routing``. The routing tracks come from each layer's pitch and offset in the tech LEF, and the wire and via RC from its resistance and capacitance entries. OpenSTA reads the library, the netlist, the SPEF and the SDC, writes the SDF with ``write_sdf -digits 6``, and a fresh session reads the library, the netlist, the SDC and the SDF alone (``sta/paths.tcl``). The ten worst arrivals of the two sessions, one path to each endpoint, must agree within 1 ps, every timing arc must be annotated, and any warning or error that either tool prints fails the stage. With the default three digits every delay is rounded to 1 ps. ``reports/mapping.md`` gives the cells, area, proof, worst arrival and read-back of each design with each library.

The SPEF that OpenROAD 26Q2 writes from the global route leaves part of each net's wire capacitance out of its ``*CAP`` section. The stub wire from a pin to its routing cell is split in two, and the half that lands on the pin node is counted in the ``*D_NET`` total but not written, because the writer gives ``*CAP`` entries only to nodes that are not pins. OpenSTA reads ``*CAP``, so it sees 80.8 fF of alu4's 110.0 fF of totals at tt (a probe of the designs stage's SPEF at commit 745df91, pricing each route and stub at the tech LEF's per-layer capacitance). The read-back compares OpenSTA with itself and is not affected. The delays on these SPEFs are short by that wire capacitance.

OpenSTA 3.1.0 cannot write the disable arcs of a three-state output to SDF. It gives the enable pin one IOPATH for each condition that has an enable arc, with the enable edges alone, the kit's own library too (ebufn_2 has none at A, whose enable group is left out, so the disable arc at A gets no IOPATH either), so in the session that reads the SDF the TE_B to Z arcs of ebufn_2 stay unannotated and the arrival at Z comes from the enable arc. The chain's read-back at tt therefore stands on the pending list under ``sdf-readback:chain/flint_cv__tt_025C_1v80`` with a reason that begins with ``tool:``. While that row stands, the stand-in check requires that the SDF leaves out exactly those arcs and that every other endpoint agrees within 1 ps, and the port that ebufn_2 drives is left out of the comparison and named in the report. A row whose design left nothing out fails the stage.

Timed paths
-----------

``flint-cv paths`` (``flintcv/paths.py``), and the ``paths`` stage of a job's run, time each design with each library in OpenSTA and in ngspice and compare the two. For each design OpenSTA lists its ten worst paths to a rising output and its ten worst to a falling one, in its own order, one path to each endpoint and edge pair as ``report_checks`` gives them. For each path, the side inputs of every stage are set by a static vector. We search the design's other inputs in a fixed order and evaluate the mapped netlist with the Liberty functions, three-state conditions included, until the launching edge moves every stage of the path with the path's edges. A path with no such vector fails the stage with its name. OpenSTA then times the path again with ``set_case_analysis`` on every other input at its vector's level, so that each ``when`` selects the arc of the side state that the vector gives, and we read the arrival at the endpoint less the SDC input delay.

ngspice runs the whole design on one deck (``flintcv/design_deck.py``). Every instance is its cell's subcircuit from ``build/netlist``, the netlist that the library was characterised on. Every net is its SPEF RC network, in the SPEF's own units, with OpenSTA's view of the capacitance. The launching input is the library's straight ramp at the SDC input transition, the other inputs sit at their levels and every output carries its SDC load. Inputs and pulls are parameters of the deck, so the 20 paths of a design share one model load. The delay runs from the input's 50% crossing to the endpoint's 50% crossing by the library's thresholds. A three-state endpoint follows the NLDM bench. Z carries a 500 kohm pull to the opposite rail and starts there, an enable path ends at Z's 50% crossing, and a disable path ends where Z has left its rail by 10% of VDD.

The gate is the worst \|OpenSTA / ngspice - 1\| over the paths of both designs, at most 10% at every corner the run times. The CI sample times tt alone (``path_corners`` in ``flintcv/default.toml``), because the paths stage costs about four minutes a corner on two cores (section Budgets), and ``make run`` times every corner it writes. A corner whose worst path misses is left out: its merged library moves to ``build/lib/left_out/`` and the pending list must hold ``flint-cv:liberty:CORNER/present`` with the figure. A corner within the gate under such a row fails the stage. ``build/reports/paths_CORNER.md`` lists each path with its vector and both delays, names the command and commit, and has a histogram of the errors beside it.

Three checks tie the figure to something outside our deck writer. The deck's capacitance on every net, ground and coupling, must equal OpenSTA's own ``report_net`` reading of the same SPEF within 0.1%. Our own SPEF reader is not the reference, because a unit fault would corrupt both sides. The planted fault ``tests/faults/spef_femtofarad.patch`` reads ``*C_UNIT 1 PF`` as femtofarads, and this check catches it on chain's net ``a`` (0.0012 fF in the deck against 1.2 fF in OpenSTA). ngspice's own ``.meas`` on one whole-design run agrees with our crossing code within 0.1 ps (``tests/test_design_deck.py``). The second simulation is OpenSTA's own path deck. ``write_path_spice`` takes each stage's side levels from the first cube of its Boolean difference, not from the arc's ``when``, and ties the other inputs of the other gates on the path's nets to 0, so we take the first plain path on which every source of that deck holds the level that our vector gives the whole design, before and after the launching edge. A side state sets an input's capacitance: an alu4 path at ff whose load gates had their inputs at 0 in OpenSTA's deck came out 3.48% slower there than in the whole-design run (``flint-cv paths`` at commit 32c4156 on the libraries of ``flint-cv run --cells`` of the nine cells at the three corners). OpenSTA 3.1.0 leaves out the SDC's ``set_load`` on the output ports of that deck, which made chain's path from ``a`` to ``ebufn_2_z`` 28.6% faster than the whole-design run, so we add each port's load at the port node of its net before ngspice runs it. It must agree with the whole-design run within 3%. On chain at tt the two gave 1127.87 ps and 1127.94 ps (``flint-cv paths`` on the committed tt library at commit d5b7d83). ``write_path_spice`` dies with signal 11 on a path that enters ebufn_2 at TE_B, so such paths are not chosen.

The nine cells at the three corners, from ``flint-cv run --cells`` of the default job's nine cells at the three corners (commit d5b7d83, where xor2_1 is left out at ff by its transient charge check) and ``flint-cv paths`` on its libraries at commit 8b2134f, give these figures (``reports/paths_CORNER.md``):

.. list-table:: Worst errors of the timed paths, OpenSTA against ngspice, 20 paths a design
   :header-rows: 1

   * - corner
     - alu4
     - chain
     - second simulation
   * - tt_025C_1v80
     - +3.11%
     - -4.53%
     - -0.01% (chain)
   * - ss_100C_1v60
     - -2.64%
     - -6.24%
     - -0.00% (chain)
   * - ff_n40C_1v95
     - +8.12%
     - -4.38%
     - +0.38% (alu4)

The capacitance of a three-state output with its driver off (5.154 fF for ebufn_2's Z at tt) is measured by the pin capacitance stage but not written as the pin's ``capacitance``. OpenSTA 3.1.0 adds the Liberty capacitance of every pin on a net to the net's load, the driving three-state pin's own included, while the tables of Z were measured with Z's drain capacitance inside the cell. With the value written, ``report_net`` held 15.15 fF of pin capacitance on ebufn_2's 10 fF port, and at tt the chain's disable paths from TE_B came out 25.54% and 22.97% slower than ngspice and its enable path 21.32% slower, while every other path agreed within 4%. Without it they are +0.18%, +0.15% and -2.20% (``python tests/cases/ebufn_2_z_capacitance_probe.py LIBERTY FOLDER`` on the committed tt library of commit 083ba42 and on that of commit d5b7d83). The tables are indexed by the external load, as signoff simulates them and as the kit writes them, so the index could not absorb it. A bus with several drivers therefore sees no capacitance from the drivers that are off. The value is kept in a comment of the cell, and the omission stands on the pending list under ``left-out:sky130_fd_sc_hd__ebufn_2/Z/capacitance``.

Comparison with the kit
-----------------------

``flint-cv compare`` (``flintcv/compare.py``) reads what signoff wrote after its run and our own results, and writes ``compare_CORNER.md`` with three histograms per corner under ``build/reports``. The error of an entry is ours over the reference less one, and the kit median of a quantity is the median of its absolute error.

.. list-table:: Sources of the comparison
   :header-rows: 1

   * - histogram
     - ours
     - reference
   * - delay and slew against the kit
     - ``own_ps`` of signoff's ``models/reference.CORNER.csv``
     - ``kit_ps`` of the same row, the kit's table of that corner at its own index points
   * - pin capacitance against the kit
     - the Liberty value of each pin in ``build/pincap/CORNER/CELL.json``
     - ``capacitance`` of the kit's shipped tt Liberty, at every corner
   * - tables against direct runs
     - ``table_ps`` of signoff's arc items, and ``model`` of the worst unseen-point record of every table of our NLDM results
     - the greatest of the item's ``ngspice_ps``, and ``direct`` of the record

signoff's ``ngspice_ps`` holds the least and the greatest of its own runs for an item. They differ even on an arc with one side state (nor3_1 A to Y), and the report does not say what tells them apart, so we take the greatest, the slower run, which is the conservative end for a late arrival. The report lists every item whose two figures differ, with the error against each. Each cell's worst arc is our unseen-point record with the largest absolute error, named by related pin, output, ``when`` and table, because signoff's items name no side state. signoff computes its own kit median of delay and slew together, and the report prints ours beside it. The two are computed separately, ours from the rounded values of the reference table.

The pin capacitance median is gated at the plain reference bound of the limits file, by the same function that the ``check`` stage uses, with the kit column taken from the tt Liberty. A median past the bound makes the command exit with 1 after the report is written. A missing, unreadable or garbled input (no reference table, an unparsed row, a report without its arcs section, a cell with no figures in one of the sources) makes it exit with 2 before anything is written, for every corner asked.

Jobs
----

A job of the tables is one grid (AC, DC or junction) of one device at one process corner, swept at each of its table temperatures with one model load. ``flintcv/default.toml`` holds two lists of such table sets. The default job of ``make run`` sweeps the six flavours at tt, ss and ff and at -40, 27 and 125 C, at 28 sizes: the cells' own sizes, a second W in each bin that a cell uses, a W pair inside one bin for each other flavour, and the flavour's L points of the architecture (0.15, 0.35 and 0.75 um, or 0.5, 0.7 and 1.5 um for the 5 V devices) at one W. That made 252 tables of each grid. ``make run`` in a clean clone with an empty HOME on 8 cores took 23 min 56 s at commit cc67996, of which the tables took 1,209 s, the invariants 67 s, the plots 5 s and the two cells' stages 109 s; it has not been run since the W pairs of the off-grid check and their refined temperatures joined it. The default job now also holds each flavour's W pair at tt (``[[pair]]``), the narrow width at the temperatures that refinement added as well. The CI sample of ``make test`` sweeps the cells' five sizes at the temperatures of the tt corner (-40 and 27 C) and every flavour's W pair at tt, the narrow width at -40, 27 and 125 C and at its added temperatures and the wide width at 27 C, where the width gate reads it. Its junction tables are swept only for the cells' sizes at tt, where the analytic check reads them, because each junction job costs a model load of its own (about 6 s on two cores against well under a second of sweep). The 5 V tables of the CI sample use the product grid and not a coarser one, because with the four-slot deck the two grids of a 5 V table took about 45 s a temperature (``make run`` at commit cc67996), and CI then checks the tables that ``make run`` writes.

The jobs run on a local pool, longest first, or with ``--scheduler ADDRESS`` on a Dask cluster through its ``concurrent.futures`` executor. A job that names its deck (``jobs.Deck``) runs in a child forked from a host process that loaded that deck, and the pool keeps at most as many processes busy as it has workers, counting a host that loads. A loaded host with jobs left takes a free worker before another host starts, so the jobs of one deck run side by side on one load. The child enters the job's own run folder, writes the deck there, applies the circuit's whole state (parameters, temperature, sources) after a ``reset``, and may load no other deck, so a job whose ``Job.deck`` is not the deck it loads fails. A job that names no deck runs in a child of the run's one host that loads nothing, and loads its own deck, so a child costs a fork and not a new Python process. The decks shared this way are one cell's NLDM bench of each kind at a corner (every arc and side state), a device's calculator deck (its temperatures), and a cell's pin capacitance, transient charge and logic benches. Hosts stay idle after their run for a later run in the process that needs the same deck, or no deck (at most six, the least recently used going first, taken again only from the same working folder and environment), so a stage run again, or the disable arcs that run after a cell's driving arcs, load nothing. A child that dies runs once more alone in a host of its own, and then fails. Each run prints its jobs, loads, time, workers and busy share. Under Dask each deck's jobs go to the cluster as one task, which starts a fresh Python process as their host inside the Dask worker, because libngspice keeps its state per process. The workers need the package installed and the same paths on a shared file system, and the job takes ``PDK_ROOT`` from the worker's environment. Results come back in job order, and a table depends only on its deck, its temperature and the kit, so the same tables come out byte for byte from a run of two workers that swept -40 and 27 C in one job a grid, from runs of 27 C alone on four workers and on a two-worker Dask cluster, and after a worker was killed in the middle of a sweep and the run repeated (``tests/test_determinism.py``). Each cache entry carries a SHA-256 of its arrays, and an entry that is cut short, fails to load or no longer matches its digest is swept again.

An AC or DC table is a NumPy archive (``.npz``) of float64 arrays on the grid's own axes (C at the three frequencies, G at 1 MHz and the failed flags; or Id, gm, gds and gmb), with a JSON sidecar that holds the axes, the arrays' layout, the provenance and the SHA-256 of the archive; a junction table is a small CSV file with the same kind of sidecar. The table is the record of its sweep: the AC and DC sweeps are not kept in the run cache as well, and a job keeps a table already written under the same key, which is the cache key of the sweep with the table format and a SHA-256 of the source of the code that sweeps and writes the grid (``tables.table_code``). A change to that code, a damaged file or a missing sidecar sweeps the table again. This was done after the project's CI ran out of disk at commit 93b709a: the CI sample had written 2.8 GB of CSV tables and 2.4 GB of cache entries of the same sweeps, and signoff's six copies of the project for its planted faults, each with the virtual environment (490 MB) and 30 tables, filled the rest. ``.ci/run`` now keeps the virtual environment outside the project, and each planted fault lists only the tables its check reads and its build does not remake.


Budgets
-------

The two-core figures come from ``bash .ci/run`` in a clean clone with an empty HOME, pinned with ``taskset`` to two cores, which runs ``make test``. How fast ngspice runs depends on what the other cores of the machine do. With a second CI run on two other cores, the tables stage took 1,807 s at commit 5888d8e against 794 s on an otherwise quiet machine at commit 7afd0a3, so each figure below names its run and what else ran.

The two runs of the first table ran side by side, before and after the jobs of a deck came to share its load, each on two cores of its own (``taskset -c 0,1`` and ``taskset -c 2,3``). Before, every job loaded its deck in a fresh process, so the loads equal the jobs. The sample after it also sweeps pfet_01v8_hvt at the temperatures that refinement added (-10.7 C at tt, 69.1 and 94.9 C at ss).

.. list-table:: Two-core stage times of ``make test`` beside another run, in seconds, with jobs and loads
   :header-rows: 1

   * - stage
     - commit 5888d8e
     - commit 68c6712
   * - pytest
     - 1,438
     - 906 (after the sample, on its tables)
   * - sample, of which
     - 3,808
     - 3,763
   * - tables
     - 1,807 (43 jobs, 43 loads)
     - 1,851 (43 jobs, 43 loads)
   * - off-grid check
     - 729 (24, 24)
     - 750 (24, 24)
   * - inverter sweeps
     - 94 (12, 12)
     - 110 (12, 12)
   * - analytic check at tt
     - 58 (10, 10)
     - 45 (10, 5)
   * - logic, pin capacitance, NLDM and Liberty at tt
     - 34, 117, 666 (24, 24), 76
     - 39, 119, 559 (24, 7), 79
   * - the same at ss and ff
     - 88 and 102
     - 91 and 83
   * - signoff, faults included
     - 444
     - 423
   * - compare
     - 13
     - 13
   * - ``make test``
     - 5,703
     - 5,105

The budgets are those of the architecture's budget table; each row missed stands on the pending list under ``budget:``. The measured figures are those of the run at commit 68c6712 in the table above, beside another run, unless the row names another run.

.. list-table:: Two-core budgets of the CI sample and what was measured
   :header-rows: 1

   * - item
     - budget
     - measured
     - pending row
   * - an AC grid of a 1.8 V table, a temperature
     - 4 s
     - 13.7 to 25.6 s, in the tables stage
     - ``budget:ac-grid``
   * - a DC grid of a 1.8 V table, a temperature
     - 7 s
     - 14.1 to 19.0 s, in the tables stage
     - ``budget:dc-grid``
   * - both grids of a 5 V table, a temperature
     - 8 s
     - 130 to 165 s (AC 93.7 to 125.8 s, DC 36.6 to 41.6 s), in the tables stage
     - ``budget:5v-table``
   * - pytest
     - 8 minutes
     - 906 s; 875 s at commit 0e06fb8 (``taskset -c 0,1`` pytest alone, with no other run of the project on the machine, on the sample's tables); 703 s at commit 7afd0a3 on an otherwise quiet machine
     - ``budget:ci-pytest``
   * - tables
     - 8 minutes
     - 1,851 s; 793.6 s at commit 7afd0a3 on an otherwise quiet machine
     - ``budget:ci-sample-tables``
   * - off-grid check
     - 4 minutes
     - 750 s; 327 s at commit 7afd0a3
     - ``budget:ci-off-grid``
   * - NLDM on the schematic netlists
     - 5 minutes
     - 643 s over the three corners (559, 40 and 44 s); 329 s at commit 7afd0a3
     - ``budget:ci-nldm``
   * - other cell stages (logic, pin capacitance, charge, cin, analytic, Liberty)
     - 3 minutes
     - 482 s over the three corners, the charge check inside the Liberty stage
     - ``budget:ci-cell-stages``
   * - signoff, faults included
     - 5 minutes
     - 423 s, for the one configuration that is built
     - ``budget:ci-signoff``
   * - mapping, placement and SDF read-back of both designs with every library, and the timed paths
     - 3 minutes
     - 8.0 s for the designs stage at commit 745df91 (``taskset -c 2,3 bash .ci/run``, beside the run of commit b626ebe on two other cores for most of it); 230 s for the timed paths at tt at commit 6e11fdb (``taskset -c 2,3 flint-cv --workers 2 paths`` on the committed tt library, beside the sign-off step of a CI run on two other cores), of which alu4's 20 whole-design runs took 167 s
     - ``budget:ci-designs-paths``
   * - extraction and the extracted cell stages
     - 4 minutes
     - not built
     - ``part:extract``
   * - ``make test``
     - 40 minutes, inside the specification's 60
     - 5,105 s (85 minutes); 2,534 s at commit 7afd0a3 on an otherwise quiet machine
     - ``budget:ci-total``
