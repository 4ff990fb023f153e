# flint-cv

flint-cv characterises sky130 standard cells from the transistors up. It sweeps the kit's `sky130_fd_pr` devices in ngspice (libngspice, driven in-process through ctypes) and turns the sweeps into C-V and I-V look-up tables. From those tables it predicts the swing capacitance of every cell input by solving the cell's small-signal network at the operating points of a DC sweep, and it checks each prediction against a direct AC run of the whole cell. Delay and slew tables come from direct transient runs on the same cell netlists. The results are written as Liberty that OpenSTA and Yosys read, with the kit's cell names, pg_pins and LEF areas. Every number comes from our own ngspice runs on the kit's models; the kit's Liberty is read only for its header thresholds and as a comparison column in the reports.

On a fresh machine:

    make run
    make test

`make run` creates a virtual environment (`.venv`, or the folder that `VENV` names), installs the package and runs the default job. `make test` creates the environment the same way, prints the core count, characterises the CI sample and writes its Liberty, runs the tests on one pytest-xdist process per core and prints the 25 slowest, runs the sign-off with the environment's `python` first on `PATH` (the planted faults run `python -m flintcv.cli` in signoff's copies of the project) and writes the comparison report of the CI sample. The slow tests read one set of device tables (inv_2's two devices at tt and ss), which they link from the sample's build where a table's key is the key they would sweep it under, and sweep otherwise, so `pytest` alone gives the same verdicts. Each prints the time of every stage, and every run of jobs its jobs, model loads and busy share. `WORKERS=N` sets the worker count of both, and `taskset -c 0,1 make test` measures the two-core budget. `.ci/run` puts the environment outside the project, because signoff copies the project once for each planted fault.

## The default job and the CI sample

Both are lists of device table sets and cells in `flintcv/default.toml`. The default job sweeps the six flavours (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_hvt, nfet_g5v0d10v5 and pfet_g5v0d10v5) at tt, ss and ff and at -40, 27 and 125 C, at 28 sizes inside their model bins plus a same-bin W pair of each flavour, on the AC, DC and junction grids, and writes every table under `build/tables/PROCESS/TEMPC/` with its provenance in a JSON sidecar. It characterises nine cells (inv_2, nor3_1, a21oi_2, mux2i_1, xor2_1, ebufn_2, and nand2_1, nor2_1 and buf_2, which a design needs to be mapped) at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 and writes one merged library per corner, `build/lib/flint_cv__CORNER.lib`.

The CI sample of `make test` is a fixed part of that, to fit the two-core budget:

| part | CI sample | `make run` beyond it |
|---|---|---|
| Liberty | the nine cells at tt_025C_1v80, inv_2, nand2_1 and buf_2 at ss_100C_1v60 and ff_n40C_1v95 | nor3_1, a21oi_2, mux2i_1, xor2_1, ebufn_2 and nor2_1 at ss_100C_1v60 and ff_n40C_1v95 |
| device tables | the cells' sizes at the table temperatures of those corners | every size at tt, ss and ff at -40, 27 and 125 C |
| timed paths | both designs with the tt library | both designs with the ss and ff libraries |
| W pairs | the narrow width at -40, 27 and 125 C and the temperatures that refinement added, the wide width at 27 C | the wide width at -40 and 125 C |

The libraries of the CI sample are committed under `lib/`, and signoff rebuilds and compares them. signoff judges every cell at every corner, so the cells that the CI sample leaves out at ss and ff stand on the pending list under `flint-cv:liberty:CELL/CORNER/present`, each with what `make run` gave for it.

Both check the invariants of every table they wrote (`build/reports/invariants.md`; `reports/invariants.md` is the committed one of the default job), draw Cgg against Vgs at Vds = 0 and VDD for each flavour (`build/reports/cgg_FLAVOUR.png`), run the off-grid gate of every flavour's tables (`build/reports/verify.md`; `reports/verify.md` is a committed one of the CI sample), and characterise their cells. The off-grid gate compares table lookups with direct runs at one third of every final grid interval in each voltage axis, at one third of every temperature interval and at a W inside the pair, and a miss or a flavour whose gate did not run fails the run. The grids and table temperatures it checks were refined by `flint-cv refine`, which writes `flintcv/refined.toml`; neither `make run` nor `make test` refines again. The method is described in `doc/method.rst`, sections Off-grid check and Jobs.

| command | what it does |
|---|---|
| `flint-cv tables --job default` | only the tables of the default job (or `--job sample`) |
| `flint-cv invariants --job default` | the frequency, charge and region rules on the written tables |
| `flint-cv cin` | the input capacitance of inv_2 and of two-device inverters against Vin, its minimum and maximum (`build/reports/cin.md`, curves in `build/reports/cin_INVERTER.png`; `reports/cin.md` is a committed one) |
| `flint-cv verify` | the off-grid gate of every flavour's W pair (voltage, temperature and width rows) |
| `flint-cv refine` | refines each flavour's grid axes and table temperatures and writes `flintcv/refined.toml` |
| `flint-cv compare` | after signoff has run: delay, slew and pin capacitance against the kit and the tables against direct runs, as histograms, the kit medians and the pin capacitance gate (`build/reports/compare_CORNER.md` and `compare_CORNER_*.png`); `--job sample` takes the cells and corners of the CI sample |
| `flint-cv bench` | the cost of the batched AC deck against a bare AC analysis, and their ratio |
| `flint-cv map` | maps `flintcv/designs/alu4.v` with Yosys onto every merged library and proves it equivalent, checks the chain of each library's cells, places both designs with OpenROAD and reads their SDF back in OpenSTA (`build/reports/mapping.md`; `reports/mapping.md` is a committed one); `--design FILE --top NAME [--sdc FILE]` takes a design of one's own |
| `flint-cv paths` | maps and places both designs with every merged library, takes OpenSTA's ten worst paths to a rising and to a falling output, finds a sensitising vector for each and runs it in ngspice on the whole design with its SPEF, and gates the worst \|OpenSTA / ngspice - 1\| at 10% (`build/reports/paths_CORNER.md` and `.png`; `reports/paths_CORNER.md` are committed ones); `--design FILE --top NAME [--sdc FILE]` takes a design of one's own, and `--nets-only` holds the deck's capacitance on every net against OpenSTA's `report_net` alone. `make run` and `make test` run it as their `paths` stage |
| `flint-cv --scheduler tcp://HOST:8786 run` | the same jobs on a Dask cluster |

Jobs that share a deck (a cell's NLDM bench at a corner, a device's calculator runs) run in children forked from one process that loaded it, so they pay one model load (`doc/method.rst`, section Jobs). Under `--scheduler` the jobs of each deck start one process of their own inside a Dask worker. The workers need the package installed, the same paths on a shared file system and `PDK_ROOT` in their environment.

## Tools the project needs

| tool | use |
|---|---|
| ngspice 45 with libngspice | every simulation |
| the sky130A kit under `$PDK_ROOT` | device models, cell CDL, LEF and the shipped Liberty |
| Netgen | compares each written cell netlist with the kit CDL in the tests |
| Yosys 0.69 | maps the designs onto each written library with ABC and proves them equivalent |
| OpenROAD | places the designs on the kit's LEF, routes them globally and writes their SPEF |
| OpenSTA 3.1.0 (`sta`) | writes the designs' SDF and reads it back, lists and times their worst paths, and writes the path deck of the second simulation |
| `signoff` | the project's sign-off (`signoff run signoff/flint-cv.toml`) |

`signoff` judges the written Liberty by simulating the same netlists again. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, `signoff/pending`, which also lists every part of the specification that is not built yet, each with its reason.

## The libraries

`lib/flint_cv__CORNER.lib` holds the cells of the CI sample at each corner, with the corner's own header, operating conditions and `nom_` values, and one `lu_table_template` for each table size. The libraries are characterised on the CDL netlists, which hold no layout parasitics, so a laid-out cell has a larger pin capacitance and longer delays than its tables give. Extraction is not built (`part:extract`). Every arc is written as one timing group per sensitising side state, each with its own exclusive `when`, and each group is gated against its own direct runs at unseen points. ebufn_2 has `three_state` on Z, `three_state_disable` arcs from TE_B at both levels of A, and a `three_state_enable` arc from TE_B at !A. Its enable at A is left out and stands on the pending list, because no single table holds within the gate both after a short disable and from the settled disabled state (`doc/method.rst`, section Three-state arcs). The capacitance of Z with its driver off is given in a comment of the cell and not written on the pin, because OpenSTA adds a three-state pin's capacitance to the load of the net it drives, whose tables already hold it (`doc/method.rst`, section Timed paths). The comparison report `reports/compare_CORNER.md` holds the errors against the kit's tables and against direct runs, with histograms under `build/reports/`. The pin capacitance reports are `reports/pincap_CORNER.md`. The method is described in `doc/method.rst` and the design review table in `doc/design_review.rst`.

## Other cells

Any hd cell whose transistors are among the six flavours can be characterised into a build folder of its own, with the tables of its own transistors alone:

    flint-cv run --cells sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__o21ai_1 --build run3

The device tables come from the sizes in the cells' CDL, and a cell with another device (for example the `special_nfet_01v8` of the flip-flops) is refused before anything runs. Each stage can also be run on its own (`flint-cv netlist`, `tables`, `invariants`, `analytic --check`, `logic`, `pincap`, `nldm`, `liberty`, `check`), with `--build` and `--workers` before or after the stage name. `make run WORKERS=4` and `make test WORKERS=4` set the worker count.

The `liberty` stage writes each cell's own Liberty file and then runs the transient charge check on every pin that file gives a capacitance, at the side state with the largest direct value, against the file's `rise_capacitance` and `fall_capacitance`. Each cell keeps its own record of the check under `build/charge/CORNER/`, so the written library does not depend on the order of the cells or on which stages were rerun. A cell whose run fails, or that misses a gate, is left out of the written library, and the other cells go on. The `check` stage then asks for a row on the pending list that names the cell and holds its figure, under signoff's key `flint-cv:liberty:CELL/CORNER/present` for a cell of the sign-off configuration and under `left-out:CELL/CORNER` for any other cell. The `liberty` stage writes a merged library of exactly the cells it is given and names any per-cell file of the folder that it did not merge. An error of use (a mistyped cell, a stage run before the one that makes its inputs, a missing pending list) ends the command with one line and exit status 2.

## The hand reference

`flint-cv analytic` prints the overlap, channel and junction terms of one transistor at one bias, by operating region. It takes W, L and the model parameters on the command line (the worked 0.35 um example of the IISME laboratory on the dynamic regime of CMOS gates, section I, is `--w 2 --l 0.35 --tox 8e-9 --cgso 0.296e-9 --cgdo 0.296e-9 --cj 1.06e-3 --cjsw 0.47e-9 --ad 1 --as 1 --pd 3 --ps 3 --vt 0.5` with a bias), or a sky130 flavour and size (`--flavour nfet_01v8 --w 0.65 --l 0.15 --process tt --temp 27 --vgs 1.8`), whose bin parameters and Vt it reads from ngspice. Every run holds the device tables against it in its `analytic` stage, and a miss fails the run.

## Layout

| path | contents |
|---|---|
| `flintcv/` | the package, one module per stage |
| `flintcv/decks/` | SPICE deck templates |
| `tests/` | pytest tests, with `cases/` for inputs we write, `fixtures/` for files from elsewhere and `faults/` for the planted faults that sign-off applies to a copy |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `lib/` | the committed Liberty samples, one a corner |
| `reports/` | short committed reports |
| `build/` | everything generated (not committed) |
