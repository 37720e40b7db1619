# opal-drift

opal-drift re-characterises IHP SG13G2 standard cells with ngspice 45 on the kit's own transistor netlists and PSP models, writes one Liberty file per cell and corner, and holds the result to the kit's tables and to fresh transistor-level runs. Every number in a written file comes from the project's own ngspice runs. Only the index grids, units and thresholds are read from the kit's shipped Liberty, never its table values.

## Set-up

On a fresh machine two commands do everything:

    make lib      # installs into .venv and writes the CI library to build/lib/tt_1p20V_25C/
    make check    # the tests, the project's own gates and signoff on the library just written

`make check` is also the test command that CI runs (`.ci/run`).

## Tools

The machine must provide these, on PATH:

| tool | used for |
|---|---|
| ngspice 45 | every simulation, in batch mode, one thread a run |
| OpenSTA (`sta`) | reading the written Liberty, in the tests and in signoff |
| Yosys | mapping `synth/adder4.v` onto the written library, in `opal-drift check`, and reading the written Liberty, in signoff |
| `signoff` | the project's sign-off (see below) |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`). ngspice runs with `PDK=ihp-sg13g2` and the kit's `.spiceinit` copied beside each deck.

The Python dependencies are numpy, scipy, lmfit, Jinja2, liberty-parser, matplotlib and pytest. PyPI serves all of them under these names, so none was replaced.

## Sign-off

`signoff` is the sign-off command installed on the machine. The project configures it in `signoff/sg13g2.toml`, which includes the specification's limits in `signoff/sg13g2.limits.toml`, and `make check` runs `signoff run signoff/sg13g2.toml` whole on the library it has just written. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list, `signoff/pending`, which CI prints.

`signoff/pending` is the one list of what is not built or not met yet. An accuracy gate never stands on it, and `opal-drift check` fails when a row names signoff's `arcs` or `reference` checks or one of the project's own accuracy gates. The one exception is a row whose reason starts with 'tool:' and which names exactly one signoff `arcs` item of a three-state output. signoff simulates such an output's load index without the pin's own capacitance, which OpenSTA adds, and `opal-drift convention` judges each of these items again after signoff runs (see `doc/method.rst`, Load of a three-state output).

## Commands

| command | does |
|---|---|
| `opal-drift characterize --corner C` | truth table, tables with grid refinement and pin capacitances of the built cells, written to `build/lib/C/CELL.lib` |
| `opal-drift check --corner C` | the pending-list rule, the Yosys mapping gate, and the unseen-point gate one third into every interval of the written tables (`--ceiling`, 20,000 points) |
| `opal-drift convention --corner C` | after signoff, every signoff delay and slew of a three-state output judged at its load index plus the pin's own capacitance, within 5 % or 2 ps |

`characterize` exits 1 and writes nothing for a cell when an ngspice run fails, a measure still fails after its retries, or an output line does not parse. It also fails, naming the cell, when the run would pass its count of table points (`--ceiling`, 14,000 for CI).

## Runs and budget

Each deck runs in its own folder under `build/runs/`, and its result is cached in `build/cache/` by the SHA-256 of the deck text. The deck begins with the ngspice version and the SHA-256 of every model, OSDI, netlist and `.spiceinit` file it can load, so a kit or simulator change misses the cache.

| figure | value | run |
|---|---|---|
| table points of the CI library, eight cells | 13,070 in 578 decks (ceiling 14,000) | `.ci/run` on a clean clone of commit 42fc734 |
| CPU time of `opal-drift characterize`, ngspice included | 2,638.0 s, 0.202 s a table point | the same run |
| unseen-point gate | worst 0.881 of 5 % or 2 ps, over 22,398 points of 101 tables from 18,009 simulated points (ceiling 20,000) | the same run |
| CPU time of `opal-drift check`, ngspice and Yosys included | 3,671.6 s | the same run |
| `make check` wall time, with the venv install | 57 min 48 s on 2 cores (`taskset -c 0,1`) | the same run |
| pytest | 208 passed and 2 expected failures, 154 s | the same run |

The machine's other cores were idle for most of that run, and in its last four minutes three ngspice runs used three of them. In an earlier session a machine of the same kind ran the seven-cell library at commit ae78a88 in 38 min 58 s, with 1,868.0 CPU seconds for 11,962 table points (0.156 s a point). On the machine of the run above, the eight-cell library at commit 59092b7, whose decks called `reset` for every point, took 3,413.6 CPU seconds for the same 13,070 points (its run was stopped during the gates). On this machine 57.8 minutes leaves little of the 60-minute limit. A pilot with a largest step of a hundredth of its length in place of a two-hundredth took 14 % less CPU time over three cells with no repeated run, in a trial outside the repository, and is the next saving.

## Layout

| path | contents |
|---|---|
| `opaldrift/` | the Python package |
| `decks/` | Jinja2 SPICE deck templates |
| `synth/` | the small design that Yosys maps, and its Yosys script |
| `config/` | cell and corner tables |
| `signoff/` | signoff configurations, the locked limits and `pending` |
| `results/baseline/` | the committed CI library, held equal to a fresh build by signoff's `rebuilt` check |
| `doc/` | method and the design review table |
| `tests/` | pytest, with `cases/` for inputs the project writes and `faults/` for planted patches |
