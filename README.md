# opal-drift

opal-drift re-characterises IHP SG13G2 standard cells and I/O pads with ngspice 45 on the kit's own transistor netlists and PSP models, writes one Liberty file per cell and corner with NLDM delay and slew tables and, where they pass playback and the unseen points, ECSM output waveforms at every point of a driven table, and holds the result to the kit's tables and to fresh transistor-level runs. Every number in a written file comes from the project's own ngspice runs. Only the index grids, units and thresholds are read from the kit's shipped Liberty, never its table values.

## Set-up

On a fresh machine two commands do everything:

    make lib      # installs into .venv and writes the CI libraries to build/lib/tt_1p20V_25C/ and build/lib/typ_1p2V_3p3V_25C/
    make -j2 check    # the tests, the project's own gates and signoff on the libraries just written

`make -j2 check` is also the test command that CI runs (`.ci/run`, which adds `--output-sync=target` to keep each step's output together). With two jobs pytest runs beside the characterisation, because it keeps one core busy for most of its run; `make check` takes the same steps one after the other. It builds the cells' typical corner, tt_1p20V_25C, and the pads `sg13g2_IOPadOut4mA` and `sg13g2_IOPadIn` at the io corner typ_1p2V_3p3V_25C, on two supplies (1.2 V core, 3.3 V pad ring). The pads are simulated with a change of the kit's antenna diodes, without which no pad transient runs in ngspice 45 (method document, section Pads).

`make check` ends with the supply-sensitivity sample: the first driven arc of every cell and a ring oscillator of eleven `sg13g2_inv_1` at tt_1p20V_25C, both steps. `make sensitivity` runs the study on every driven arc and the ring at every corner, each corner a target of its own (`sensitivity-CORNER`), and `make sensitivity-report RUN="..."` writes the committed report of the typical corner with the paper's claims.

`make check` also prints the drift of the library it has just written against `results/baseline/` (`make drift`). `make drift-check CELLS=...` and `make drift-netlist CELLS=...` are the commands of signoff's planted drift faults.

`make corners` characterises and checks every corner of the release and runs `signoff run signoff/sg13g2_corners.toml` on all eight corners of `config/corners.toml`. A corner that the release leaves out (`left_out` in the corner table, ff_1p65V_m40C) is characterised for signoff but not checked, because it misses the project's own gates (method document, section Corners). Each corner is a target of its own, so `make -j4 corners JOBS=2` runs four corners side by side in one build folder, each with two ngspice runs at a time. The count ceilings of the characterisation and of the unseen-point gate follow from each corner's grids and cells (method document, section Grid refinement). `make release` takes the same steps with `--release`, which fails while the pending list holds a row.

## Tools

The machine must provide these, on PATH:

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| OpenSTA (`sta`) | reading the written Liberty, timing the fixture chains and the mapped adder and writing its SDF, in `opal-drift check`, the tests and signoff |
| Yosys | mapping `synth/adder4.v` onto the written library, in `opal-drift check`, and reading the written Liberty, in signoff |
| `signoff` | the project's sign-off (see below) |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`). ngspice runs with `PDK=ihp-sg13g2` and the kit's `.spiceinit` copied beside each deck.

The Python dependencies are numpy, scipy, lmfit, Jinja2, liberty-parser, matplotlib and pytest. PyPI serves all of them under these names, so none was replaced.

## Sign-off

`signoff` is the sign-off command installed on the machine. The project configures it in `signoff/sg13g2.toml`, which includes the specification's limits in `signoff/sg13g2.limits.toml`, and `make check` runs `signoff run signoff/sg13g2.toml` whole on the library it has just written, then `signoff run signoff/sg13g2_io.toml` whole on the pads, which includes `signoff/sg13g2_io.limits.toml`. signoff compares no pad with the kit's tables (its `reference` check says N/A), so `opal-drift check` compares them itself and `make check` prints that kit median after signoff. `make check` ends with `make devices`, which prints the HBT figures at the three model sections and runs `signoff run signoff/sg13g2_hbt.toml` whole, which includes `signoff/sg13g2_hbt.limits.toml`. Three HBT figures of the kit's models miss the limits of `signoff/sg13g2_hbt.limits.toml` and stand on the pending list with their values; the two VA rows hold as a minimum the 150 V that the SG13G2 Process Specification gives as a target. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, `signoff/pending`, which CI prints.

`signoff/pending` is the one list of what is not built or not met yet, except timed paths that miss. The tests keep those as listed misses, because an accuracy gate never stands on the pending list (design review R70 and R71). `opal-drift check` fails when a row names signoff's `arcs` or `reference` checks or one of the project's own accuracy gates. The one exception is a row whose reason starts with 'tool:' and which names exactly one signoff `arcs` item of a three-state output. signoff simulates such an output's load index without the pin's own capacitance, which OpenSTA adds, and `opal-drift convention` judges each of these items again after signoff runs (the method document, section Load of a three-state output). An item that still misses there stays open only on a row that names the fixed-step run of the same circuit which contradicts signoff's own simulation, and the test that keeps that run.

## Commands

| command | does |
|---|---|
| `opal-drift characterize --corner C` | truth table, tables with grid refinement, ECSM waveforms and pin capacitances of the built cells, written to `build/lib/C/CELL.lib`; then the playback of every written waveform (`--playback-ceiling`, 2,000 points), the fixture chains and the ECSM crossings at the unseen points, and the file written again without the waveforms of each group that misses playback or its crossings, and without each group whose chain misses, each listed on the pending list |
| `opal-drift check --corner C` | the pending-list rule, the Yosys mapping gate, the unseen-point gate one third into every interval of the written tables and their ECSM crossings (`--ceiling`, by default the most points it can judge on its cells' grids with eight points added on every axis, 55,350 for CI), the left-out rule, the playback gate at six fixed points of every driven group (`--playback-ceiling`, 2,000 points), and the timed paths: every arc's fixture chain and the mapped adder's carry path by OpenSTA against ngspice, the adder's DC truth check and its SDF written and read back. At an io corner it runs the pending-list rule, the kit median of the pads against the kit's `sg13g2_io` tables (at most 25 %), the unseen-point gate and the left-out rule, and fails when the pending rows of the pad parts not built yet are missing |
| `opal-drift convention --corner C` | after signoff, every signoff delay and slew of a three-state output judged at its load index plus the pin's own capacitance, within 5 % or 2 ps |
| `opal-drift corners-report --run R --out results/corners.rst` | after `make corners`, the figures of every corner (table points, time points, CPU seconds, kit median, worst unseen and playback points, groups left out) as a short RST table |
| `opal-drift sensitivity --corner C` | the supply sensitivity of every driven arc (`--sample`: the first of each cell) in the supply-sensitivity paper's fixture at 5 and 10 % steps, its driver fed through one, two and, where those differ by more than 1 %, three shaping copies, and of a ring oscillator of eleven `sg13g2_inv_1`, beside the paper's closed form from an alpha-power fit of `sg13_lv_nmos` and `sg13_lv_pmos` and the paper's two-point estimate on the same sweep; printed and written to `build/reports/sensitivity_C.csv`. `--claims` adds the paper's load and sizing independence as measured and the ring's VDD sweep, plotted to `build/reports/ring_sweep_C.png`. A step whose VDD(1+h) passes 1.5 V is refused and named (document Supply sensitivity, section The range of the models). It fails when an arc whose S does not settle has no row `opal-drift:sensitivity:source:ARC/CORNER` on the pending list |
| `opal-drift diff --reference SPEC --candidate SPEC` | the drift of a candidate configuration against a reference, group by group, worst first, on one common grid: a SPEC is `lib=FOLDER`, `default`, or `reltol=`, `method=`, `corner=` and `netlist=PATCH` joined by commas; printed and written to `build/reports/drift_CANDIDATE.csv`, `--check` exits 1 when a group is out of tolerance (document Drift) |
| `opal-drift devices --corner SECTION` | the process specification's figures of `npn13G2`, `npn13G2l` and `npn13G2v` at an HBT model section of `cornerHBT.lib` (`hbt_typ`, `hbt_bcs`, `hbt_wcs`) from the benches in `benches/`, printed beside the specification's limits with BVCEO and the reasons why the models give no BVCBO or BVEBO, and written to `build/reports/devices_SECTION.csv` with the Gummel plot and fT against IC as PNG (method document, section HBT devices); `opal-drift diff` with two `hbt=SECTION` configurations, each joined only with `reltol=` or `method=`, prints every figure's change worst first, and `--check` exits 1 past 1 % on any figure |
| `opal-drift report --corner C` | after signoff, error histograms per arc class and quantity against the kit's tables, signoff's ngspice, the unseen points and playback, printed and written as PNG under `build/reports/C/` |

`characterize` exits 1 and writes nothing for a cell when an ngspice run fails, a measure still fails after its retries, or an output line does not parse. It also fails, naming the cell, when the run would pass its count of table points (`--ceiling`, by default the most that its cells can need with eight points added on every axis, 68,962 for CI).

## Runs and budget

Each deck runs in its own folder under `build/runs/`, and its result is cached in `build/cache/` by the SHA-256 of the deck text. The deck begins with the ngspice version and the SHA-256 of every model, OSDI, netlist and `.spiceinit` file it can load, so a kit or simulator change misses the cache.

Every deck ends with ngspice's `rusage`, and the runner adds up the accepted time points and transient iterations of every run. `characterize` and `check` print them for their step, with the time points a point and the CPU seconds. Time points are the budget's unit, because they do not depend on the machine. The budget of every step of `make check`, built and to come, is the CI budget table of the method document (section CI budget).

| figure | value | run |
|---|---|---|
| table points of the CI library, eight cells | 13,722 (computed ceiling 68,962) | `.ci/run` on a clean clone of commit 9082e80, on 2 cores of its own (`taskset -c 0,1`) |
| work of `opal-drift characterize`: tables | 2,247,770 accepted time points, 163.8 a table point, 859.7 CPU s | the same run |
| work of `opal-drift characterize`: playback | 326,439 accepted time points over 1,428 points, 256.5 CPU s | the same run |
| work of `opal-drift characterize`: timed paths, with the chains through default groups | 49,808 accepted time points over 208 fixture runs, 91.4 CPU s | the same run |
| work of `opal-drift characterize`: the unseen points, which the gate then reads from the cache | 3,206,690 accepted time points, 164.0 a point, over 19,551 points (computed ceiling 56,250), 1,152.3 CPU s | the same run |
| unseen-point gate | worst 0.882 of 5 % or 2 ps, over 19,836 points of 84 tables | the same run |
| ECSM crossings at the unseen points | worst 0.990 of 5 % of the point's slew or 2 ps, over 55,920 crossings of the 24 tables that keep their waveforms; 58 driven tables are written without them (design review R59) | the same run |
| playback gate | worst 0.804 of 5 % or 2 ps, over 144 points of 24 groups, every deck read from the cache | the same run |
| timed-path gate | worst +9.13 % over 64 fixture chains; one-gate paths through real receivers miss by up to +13.1 %, and a bus whose drivers overlap reads up to 18.4 % fast, both listed misses; the adder's carry path +2.23 % for a falling cin; 18 chains of states left out timed through the default groups and not judged | the same run; the listed misses from runs of `tests/test_paths.py` with printed output at commits 3fd6897 and 47f55e4 |
| signoff of the cells | SIGNOFF OPEN on eleven 'tool:' rows of `sg13g2_ebufn_2`, nine of the three-state load convention and two whose own simulation a fixed-step run contradicts; kit median 2.35 %, its four planted drift faults caught in 113 s | the same run |
| the two pads at typ_1p2V_3p3V_25C | 383 table points and 762 unseen points, 429,370 accepted time points, 190.3 CPU s; kit median 4.1 %, worst unseen point 0.609 and crossing 0.764 of their bounds; `sg13g2_IOPadIn` rise left out (design review P6); signoff SIGNOFF PASS | the same run |
| supply-sensitivity sample, with its shaping copies | 74,051 accepted time points over 132 runs, 115.3 CPU s | the same run |
| pytest | 805 passed and 14 listed misses, 892 s beside the characterisation | the same run |
| `make -j2 check` wall time, with the venv install and the HBT benches | 33 min 11 s, about 35 min 10 s at the speed of the run of commit 3c8dfd1 (0.405 ms a time point against this run's 0.382 ms in the characterisation), and about 37 min 8 s at this machine's 0.362 ms of the run of commit 47f55e4, whose steps ran one after the other | the same run |
| the HBT figures at three model sections and signoff's benches | about 51 s on 2 cores, no transient run; three figures miss the specification's limits (method document, section HBT devices) | `make devices` at commit 2334431 |
| the same work at commit 3c8dfd1 | 29 min 19 s, 13,070 table points and 12,975 unseen points | `.ci/run` on a clean clone, on 2 cores of its own (`taskset -c 2,3`) |
| work of the characterisation before the one-run decks | 7,095,325 accepted time points, 542.9 a table point | commit 79b6f5b with `rusage` added to a copy of its decks, 8 cores |

The counts of runs of the same decks are equal to the last time point, while their CPU seconds a time point differ by up to a factor of 1.5 between runs on these shared machines (0.39 to 0.56 ms in the characterisation). The error summaries, the in-context table and the left-out groups of the CI library at commit 30c512c are in `results/report_tt_1p20V_25C.txt`.

## HBT figures

`make devices` at commit 2334431 gave these figures at 27 C (BVCEO at commit ec6e5d6), one device (`Nx=1`) for BETA, IC07, VA and BVCEO and four (`Nx=4`) for fT and fmax. The specification's limits hold at `hbt_typ` (method document, section HBT devices). The misses of the limits file at `hbt_typ` are in bold, and they stand on the pending list.

| figure | `npn13G2` typ / bcs / wcs | `npn13G2l` typ / bcs / wcs | `npn13G2v` typ / bcs / wcs | limit at `hbt_typ` |
|---|---|---|---|---|
| BETA at VBE = 0.7 V, VCB = 0 | 722.1 / 1,347 / 403.4 | 717.6 / 1,336 / 401.4 | 772.9 / 1,439 / 432.4 | 300 to 1,200 |
| IC07 (uA) | 3.687 / 4.648 / 2.729 | 3.824 / 4.821 / 2.830 | 4.724 / 5.955 / 3.497 | 2.6 to 5.2 (`npn13G2v` 3.4 to 6.2) |
| VA (V), IB held | **18.62** / 9.92 / 31.82 | **19.04** / 10.16 / 32.50 | 231.8 / 230.4 / 229.1 | at least 150 |
| fT (GHz), VCE = 1.2 V | 353.3 / 429.1 / 295.9 | 351.9 / 428.2 / 294.2 | 105.2 / 124.4 / 90.5 | at least 300, 280, 90 |
| fmax (GHz), VCE = 1.2 V | 456.4 / 591.3 / 361.3 | 457.2 / 591.8 / 363.1 | **267.7** / 341.2 / 215.0 | at least 400, 380, 280 |
| BVCEO (V), base open, extrapolated over JC = 0.3 to 0.75 mA/um2 | 1.603 / 1.492 / 1.721 | 1.608 / 1.497 / 1.727 | 2.540 / 2.386 / 2.705 | none |

The models give no BVCBO or BVEBO, because VBIC feeds no avalanche back with the emitter open and has no base-emitter breakdown.

## Layout

| path | contents |
|---|---|
| `opaldrift/` | the Python package |
| `decks/` | Jinja2 SPICE deck templates |
| `benches/` | the HBT benches, plain ngspice decks with a title line that signoff and `opal-drift devices` run |
| `sta/` | Jinja2 templates of the OpenSTA scripts |
| `synth/` | the small design that Yosys maps, and its Yosys script |
| `config/` | cell and corner tables |
| `signoff/` | signoff configurations, the locked limits and `pending` |
| `results/baseline/` | the committed CI library, held equal to a fresh build by signoff's `rebuilt` check |
| `results/corners.rst` | the figures of every corner from one build of `make corners`, written by `opal-drift corners-report` |
| `results/corners/` | the written `sg13g2_inv_1` and `sg13g2_buf_8` of every corner but the typical one, whose whole library is in `results/baseline/` |
| `results/pads/typ_1p2V_3p3V_25C/` | the two pads as written by `opal-drift characterize --corner typ_1p2V_3p3V_25C` in the CI run of commit b6bda82 |
| `results/report_tt_1p20V_25C.txt` | error summaries per arc class, the in-context table and the left-out groups of one CI run, written by `opal-drift report --out` |
| `results/sensitivity_tt_1p20V_25C.txt` | the supply sensitivity of every driven arc at the typical corner, written by `opal-drift sensitivity --out` |
| `doc/` | method, the supply-sensitivity study with its derivations, drift, and the design review table |
| `tests/` | pytest, with `cases/` for inputs the project writes and `faults/` for the planted patches of signoff's `[[fault]]` entries |

## Package layers

The modules of `opaldrift/` stand in eight layers. A module imports from its own layer and the layers below it, and no chain of imports comes back to where it started. `LAYERS` in `opaldrift/__init__.py` holds the table, and `tests/test_layers.py` reads every import of the package, at the top of a module and inside its functions, against it.

| layer | modules |
|---|---|
| facts | `kit`, `cells` |
| runs | `decks`, `spice`, `runs` (run setup and the work count of a step) |
| models | `measure`, `liberty` (the writer), `library` (written files and the pending list read back) |
| characterisation | `refine`, `characterize` (the tables of one cell) |
| gates | `unseen`, `playback`, `paths`, `adder`, `synth`, `convention`, `supply` (the study's supply steps and the paper's closed form) |
| build | `build` (characterise, write, play back, time, judge the unseen crossings and write again), `checks` (the gates on a written library and the pending rule) |
| studies | `sensitivity`, `ring`, `drift`, `report`, `devices` (the HBT figures) |
| command line | `cli` |
