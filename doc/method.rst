Method
======

flint-cv measures the kit's transistors in ngspice, stores the measurements as look-up tables, and predicts the input capacitance of standard cells from those tables. Timing tables come from direct transient runs of the same cell netlists. This page describes how each figure is taken, so that a reader can repeat it by hand or in another simulator.

Simulation set-up
-----------------

Every run uses the kit's combined model library (``libs.tech/combined/sky130.lib.spice``, sections ``tt``, ``ss`` and ``ff``) with ``ngbehavior=hsa``, ``ng_nomodcheck`` and one thread. libngspice is driven in-process. A deck is loaded once per process and rerun with ``alter`` and ``alterparam``, and after every ``reset`` the session writes the parameters, the temperature and the sources again, because ``reset`` returns the temperature to 27 C without a message. Each plot is destroyed as soon as its vectors are read. Any line that ngspice prints as an error stops the run.

A second deck load in one process parses the models more slowly than the first. Four loads of the same one-device deck in one process with ngspice 45 took 9.7, 26.0, 45.4 and 77.8 s, even with ``remcirc`` between the loads (``python tests/cases/reload_probe.py FOLDER`` at commit 580ca4b). Every job therefore runs in a fresh process with its own run folder under ``build/runs``.

Cell netlists
-------------

``netlist.py`` reads each cell from the kit CDL and writes ``build/netlist/CELL.spice`` with the kit's device subcircuits. Every transistor line comes from ``devices.instance()``, which sets AD = AS = 0.29 W and PD = PS = 2 (W + 0.29) (single-finger diffusion, in um) and carries ``sa``, ``sb``, ``sd`` and ``m`` from the CDL. The sign-off simulates exactly these files.

Device tables
-------------

A table holds one flavour, W/L, process corner and temperature, on axes in the device's own frame (a PMOS table is indexed by Vsg, Vsd and Vbs). The AC grid holds the 4 x 4 capacitance and conductance matrices, taken from the imaginary and real parts of the admittance at 0.9, 1.0 and 1.1 MHz by a batched deck with four copies of the device per Vgs point, one terminal excited in each copy. The DC grid holds Id, gm, gds and gmb from nested ``.dc`` sweeps. Capacitance is interpolated linearly. Current is interpolated as ln(Id / Vds) with tensor-product cubic splines through the points with Vds above zero, and Id is zero at Vds = 0. In Vgs and Vsb this is the spline of ln Id, and unlike ln Id it stays finite as Vds falls to zero. gm, gds and gmb are cubic splines of their own values. Temperatures between table temperatures are interpolated linearly, current included. That rule misses subthreshold current, which is exponential in 1/T, and stands on the pending list as ``heldout:temperature-current`` until current is interpolated as ln|Id| in 1/T.

Junction tables
~~~~~~~~~~~~~~~

A junction table holds -C[d,b] of one device against the reverse bias of its drain, from 0 V to the swept supply in 50 mV steps (100 mV for the 5 V devices). The gate and source sit on the body's potential, so the channel is off, and the body carries the 1 V AC source. The three frequencies must agree within 1% at each point, as on the AC grid. Every device that the tables stage sweeps gets one, at each table temperature.

Hand reference
~~~~~~~~~~~~~~

The analytic calculator (``flint-cv analytic``) gives each gate capacitance as the Meyer share of Cox Weff Leff in the region that Vgs, Vds and Vt select, plus the overlap terms CGSO Weff, CGDO Weff and CGBO Leff, as in Table 1 of section I of the IISME laboratory on the dynamic regime of CMOS gates. The region is cutoff for Vgs at or below Vt, linear while Vds is below Vgs - Vt, and saturation from there on. In cutoff the whole channel term goes to the body, in the linear region half to the source and half to the drain, and in saturation two thirds to the source. Leff is L - 2 DLC and Weff is W - 2 DWC.

The kit's models use ``permod = 1``, so their perimeter PD includes the gate edge, which has its own sidewall term. The calculator's junction is therefore CJ AD + CJSW (PD - Weff) + CJSWG Weff, each term graded by (1 + V/PB)^-M with its own M and PB, and CJ and PB moved linearly from TNOM by TCJ and TPB. The lab's CJ AD + CJSW PD reads 0.324 fF for the 0.65/0.15 nfet against 0.455 fF from the BSIM4 form, and no tolerance would separate a clean netlist from one that lost its junction geometry.

For a sky130 device the calculator loads one instance written by ``devices.instance()``, reads the bin's parameters with ``showmod`` and Vt with ``show`` at the bias, and refuses any parameter that ngspice does not print as a number. The geometry is the kit's single-finger rule, never the instance line, so a device line that lost its geometry is caught. The ``analytic`` stage of every run holds the tables of the cells' devices against it at each table temperature. Cgg at Vgs = VDD and Vds = 0 must agree within 15%, which catches a factor of 2, and the zero-bias junction within 3%. Cgg in cutoff and saturation is printed and not gated, because the Meyer partition leaves out the depletion charge under the gate and the charge sharing of a short channel. ``reports/analytic.md`` lists the comparison for one size of each of the six flavours.

Off-grid check
~~~~~~~~~~~~~~

The off-grid check (``verify.py``, not built yet) compares table lookups with direct runs. Its refinement and its gate use different points. Refinement probes the centre of grid intervals and adds a point where the miss is too large, up to a fixed count of passes. The gate then runs a separate fixed set at one third of every final interval in each axis, including the last interval, and no gate point is ever added to the grid. A refined point would otherwise read back with no error while the two half-intervals beside it went unprobed.

Pin capacitance
---------------

A pin's capacitance is its swing capacitance: the AC input capacitance averaged over a DC sweep of the pin from 0 to VDD, with the other inputs at one side state and the output unloaded. The direct value runs that sweep on the whole cell with a 1 V AC source on the pin. The predicted value takes the node voltages of the same operating points, builds the cell's small-signal network from the device tables (each device's C matrix from the AC grid and its gm, gds and gmb from the DC grid, times ``m``), and solves it at 1 MHz with the rails grounded and the pin driven. Every side state of every input is run, and the Liberty value is the largest predicted value.

Before any lookup, each cell device's instance line is compared with the line its tables were swept with, and a device whose size, junction geometry or stress parameters (``sa``, ``sb``, ``sd``) differ is refused. A result records the SHA-256 of every file it was made from (the model files, the cell netlist and the device tables), and the Liberty writer and the gate check refuse it once any of them has changed.

As a second simulation of the same figure, the first input of the first cell of every run is ramped from 0 to VDD and back, 1 us each way, with the other inputs held at their first side state. The charge into the pin over each ramp, divided by VDD, must agree with the AC swing capacitance of that side state within 2%. A run in which this check did not run, or raised, fails the gate check, and a missed edge leaves out the cell it ran on. The two figures agree only when every internal node is driven. With a stack node held only by leakage (nand2_1 A with B low), the first edge starts from the node's settled voltage and later edges from wherever the previous one left it, so the charge of one edge differs from the AC figure. This case stands on the pending list as ``first-use:2``.

The three frequencies of every point must agree within 1% of C at 1 MHz, which catches an internal node whose pole lies near 1 MHz (a2bb2o_1 B1 at 0.35 V, ``first-use:1``). A point that misses fails its cell's run.

A cell whose run fails or that misses a gate is left out of the written library, and the other cells go on. It must stand on the pending list by name with its figure, under signoff's key ``flint-cv:liberty:CELL/CORNER/present`` when the sign-off configuration judges the cell and under ``left-out:CELL/CORNER`` otherwise.

NLDM tables
-----------

Delay and slew come from transient runs with a straight input ramp and a capacitive load, at the thresholds of the kit's Liberty header (50% for delay, 20% and 80% for slew). Each sensitising side state of an arc is a timing group of its own, with an exclusive ``when``, and is gated against its own direct runs. A single table at the slowest state would make the earliest arrival too late for hold checks (a21oi_2 B1 falling into 100 fF at a 100 ps slew took 542 ps at A1A2 = 00 against 720 and 742 ps at 01 and 10, in ``python tests/cases/second_review_probe.py FOLDER`` at commit e2d3e4c, which ``tests/test_review_cases.py`` runs).

The slew index ends at the ``default_max_transition`` of the kit's header, and ``max_capacitance`` is the load at which the slower output edge reaches it at that slew. The index is refined at the geometric centres of its intervals where bilinear interpolation misses the direct run by more than four fifths of the arc error, and then gated at one third of every interval in both axes, including the last, at the arc error itself. The arc error is read from the specification's limits file (``arc_error_pct`` and ``arc_error_ps`` in ``signoff/flint-cv.limits.toml``, the larger of the two applying), the same figures that the sign-off uses.

Three-state arcs
~~~~~~~~~~~~~~~~

Three-state cells are not built yet. The enable arc starts the output at the rail opposite to the one it will be driven to. The disable arc cannot be measured on a capacitive load alone, because the output keeps its level once the driver turns off. It is measured with the output pulled through a resistor to the opposite rail (the pull and its value are stated in the cell's report), from the 50% point of the enable input to the output moving 10% of VDD away from its driven level. Both ``three_state_enable`` and ``three_state_disable`` arcs will be written, and a test will require both on every three-state output.
