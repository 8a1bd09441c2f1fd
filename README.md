# taucompare

taucompare characterises the IHP SG13G2 flip-flops and latches `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2`, `sg13g2_sdfbbp_1`, `sg13g2_dlhq_1` and `sg13g2_dllrq_1` three ways. The reference is ngspice with the kit's PSP models, and its results become a small Liberty library that OpenSTA and Yosys read. The second method is a MOTIS timing simulator of the project's own, and the third is the same solver with iterated timing analysis. The study measures clock-to-Q, setup, hold and the metastability constants tau and T0, and states with numbers where the cheap method breaks on a regenerating latch. Every figure is of the kit's CDL netlists with no wiring parasitics, as the specification allows. The project characterises no extracted netlist, and the laid-out cells of the kit differ from these figures beyond the specification's bounds.

## 1 What is built

The current release has the reference tables and the metastability constants of the five cells at the typical corner, the MOTIS solver checked on a square-law inverter chain (stages 1 to 4 of the build order), and stage 5: device current tables and node capacitances from ngspice, the node order of each cell, and the `motis` and `ita` methods on the sample cells, with their clock-to-Q, setup, hold and tau against ngspice, the frozen band of event skipping and where `motis` breaks on the regenerating loop. The methods on the other three cells are not built yet and stand as a row of `signoff/pending`.

The library holds, for each cell, its pin capacitances, clock-to-Q (or enable-to-Q at the opening edge) and data-to-Q of the latches, and setup and hold of D. Q and Q_N carry the same load in every run, which is the table's index load in a clock-to-Q run. The tables of Q therefore do not cover a Q_N loaded much more heavily than Q.

Setup and hold are found by lockstep bisection in ngspice to 0.1 ps, at ten data slews and nine clock slews. That many keep the tables within 3 ps of ngspice between grid points. A point passes when Q captures the new value with one crossing within 1.1 times its relaxed clock-to-Q, or its relaxed data-to-Q on a latch, measured with the data edge ended 0.5 ns before the reference edge. A latch's hold point passes when Q keeps its old value. Q_N is not judged, and its clock-to-Q can be pushed out by more than 10% at these setup and hold values. A latch point opens the enable about 0.45 ns before the first edge that moves and closes it at the reference edge. The latch tables hold for an enable opened so shortly before the data edge, and a latch whose enable has been open much longer needs setup and hold beyond these tables by more than 3 ps.

Each characterisation also searches the balance point of each data edge to 1e-19 s, times the tail on the cell's regenerating loop, whose two storage nets `config/cells.toml` names, fits the resolution time of that loop pair on both sides of the balance point, measures the lag from the loop to the settling of every output in the far slew band of its final rail, and writes tau, T0 and the MTBF of the configured scenario to `build/results/CELLSET_metastability.csv`. `doc/metastability.rst` describes the method and gives the figures.

The MOTIS solver in `taucompare/motis/` is a compiled kernel (numba) of backward Euler with one Newton step a node in a given order, event skipping with a threshold eps, and iterated timing analysis (ITA), which repeats the sweep of each step until it converges. `make test` checks it on the four-inverter example of the reference page (Timing simulation, section Example) against a Runge-Kutta reference, a full backward Euler Newton solve and the same chain in ngspice with a level 1 model, within the bounds of the architecture's section 8.1. On the cells the kernel looks up each transistor's drain current in a table swept by ngspice DC runs, and each node has one grounded capacitance from ngspice charge runs. `doc/motis.rst` gives the method, the check on the chain, and the error and cost of both methods on the sample cells.

## 2 Make targets

Each target below makes `.venv` from Debian's Python and installs the pinned packages of `pyproject.toml` first, where that is not done yet. The table gives what each target does and its wall time on 8 and on 2 cores, with the run that measured it under the table.

| Target | What it does | 8 cores (min) | 2 cores (min) |
|---|---|---|---|
| `make test` | runs the tests | 2.0 | 3.2 |
| `make sample` | characterises `sg13g2_dfrbp_1` and `sg13g2_dlhq_1`, the sample that CI builds, into `build/lib/sample/` | 16.7 | 32.1 |
| `make library CELLSET=all` | characterises a cell set, `sample` or `all`, into `build/lib/CELLSET/` | 30.0 | not measured |
| `make signoff CELLSET=sample` | runs `signoff` on the written library of a cell set | 1.6 | 2.0 |
| `make tables CELLSET=sample` | builds the device current tables and terminal capacitances of a cell set's geometries into `build/motis/` | 0.3 | 1.0 |
| `make motis CELLSET=sample POINTS=ci` | runs the delay points of a cell set, `ci` or `all`, by ngspice, `motis` and `ita` and splits the error, then searches setup and hold and measures tau by both methods against the ngspice tables of `make sample` | 0.2 | 0.3 |
| `make study` | characterises the five cells, writes their metastability summary into `build/doc/`, signs them off, runs `motis` and `ita` on the whole delay and constraint index of the sample, and measures tau by `motis` at every step and skip threshold of the study | 34.4 | not measured |
| `make bench` | times the MOTIS kernel, then the sample's reference runs afresh into `build/bench/` | 16.8 | not measured |
| `make refresh` | runs the generators of the committed outputs at a clean commit and copies their outputs over the committed files (section 4) | not measured | not measured |

The 8-core figures of `make test`, `make sample` and `make signoff` are the items tests, sample and signoff of `.ci/run` on a clean clone of main at commit c42c321 with an empty HOME, whose signoff item runs the command of `make signoff CELLSET=sample`, where `make test` read the sample's decks from the cache that `make sample` had just filled. `make study` was run on a clean clone at commit df1630a with an empty HOME and no cache, and its 34.4 minutes include about one for making `.venv`. Its steps that build the sample's device tables and run `motis --points all` came later and were not timed within it. On their own they took 0.3 minutes in CI and 16.0 s at commit d70b4f6 with the ngspice points from the cache. `make library CELLSET=all` is the time of its first step, `characterize --cellset all`. `make bench` was run on a clean clone at commit 8c238cb after a `make study` of that commit, and ended with exit status 1 from the command, since the sample misses both targets of stage 1 that stand on the pending list. The 2-core figures are the items of `.ci/run` on a clean clone of main at commit 2b8ffd7 with an empty HOME and no cache, confined to cores 0 and 1 by `taskset` with no other job running, which took 38.0 minutes in all and ended with CI PASS. Its sample item makes no `.venv`, which its install item of 0.7 minutes made. `make library CELLSET=all`, `make study` and `make bench` were not run on 2 cores. The 8-core figures of `make test`, `make sample` and `make signoff` are older than the cheaper setup and hold search, whose own figures `doc/budget.rst`, section 7, gives. The 8-core figure of `make tables` is the item of `.ci/run` on a clean clone of main at commit 94e5bf8 with an empty HOME, where it ran its decks with no cache, and its 2-core figure the item of `.ci/run` on a clean clone of main at commit 9dfd028, confined to cores 0 and 1, which ended with CI PASS in 57.5 minutes (`doc/budget.rst`, section 8). The 8-core figure of `make motis` is the item of `.ci/run` on a clean clone of main at commit edc385a, and its 2-core figure the command confined to cores 0 and 1 at commit 756e06b (`doc/budget.rst`, section 9).

`make test` reads the decks of the setup and hold gate and of the metastability gate from the cache of `make sample`. Without that cache the gate tests run the same decks as `make sample` themselves before they judge anything. `make signoff` builds nothing. It judges `build/lib/CELLSET/taucompare_tt_1p20V_25C.lib` and `build/netlists/`, so `make sample` or `make library` must run first, and its faults check rebuilds the library of the cell set on patched copies.

The commands run as many ngspice processes at once as the machine has cores, one thread each. `WORKERS=N` on any target sets another number, and 0 means one for each core that the command may run on, so that `taskset -c 0,1` gives two. The Makefile passes it on as `TAUCOMPARE_WORKERS`, which every command, the tests and the faults check of `signoff` read. Without it the count is the `workers` key of the study configuration, which is 0. Two commands that share a build folder take turns at each batch of decks, and each batch prints one line of progress on standard error.

## 3 Commands

`python -m taucompare COMMAND` runs one step. `--help` on each command gives its options with their defaults and choices. `--config` names the study configuration and `--build` the build folder, which are `config/sg13g2_tt.toml` and `build` by default. The commands are listed below.

| Command | What it does | Writes |
|---|---|---|
| `netlists` | writes the ngspice netlists of the configured cells from the kit's CDL | `build/netlists/` |
| `characterize --cellset S` | characterises a cell set, with the tau of each side of each data edge | `build/lib/S/`, `build/results/` |
| `index-error --cell C` | simulates every delay table of a cell again halfway between grid points and compares each with its bilinear look-up, within 5% or 2 ps | `build/doc/index_error.md` |
| `bench` | times the MOTIS kernel and the characterisation of a cell set with no cache, against the targets of stage 1. `--part search` runs the cell set's setup and hold the stage-2 way and the configured way, gives the points, CPU seconds and efficiency of each and the points a search by wave, and compares their tables. `--part methods` builds the device tables afresh, then times the same delay points by ngspice with no cache and by `motis` and `ita`, against the aims of stage 5 | `build/bench/` |
| `constraint-gate --cellset S` | characterises the cell set again into a library of its own, then searches setup and hold by direct ngspice bisection at the unseen slew pairs and compares them with that library's tables, within 3 ps | `build/gate/S/library.lib` |
| `tau-summary --cellset S` | runs the second sources of tau, the lags, the failure windows and the MTBF of each cell, writes the summary with each side's lags and quiet sides, with T0 and MTBF only for the cells whose windows, MTBF and lags passed, draws their MTBF curves, and writes nothing when a check cannot be made | `build/doc/metastability.csv`, `build/doc/figures/` |
| `tau-check --cell C` | searches tau of one cell again and compares it with the committed summary `doc/metastability.csv`, within 5%, and ends with a line of PASS or FAIL | nothing |
| `seed-widths` | measures how well the bilinear interpolation of each wave predicts the next in the committed setup and hold tables, and sizes each wave's seed bracket for the fewest points a search | `build/config/seed_widths.toml` |
| `compare-tables BEFORE AFTER` | compares the setup and hold tables of two Liberty files entry by entry, within the search's resolution of 0.1 ps, and ends with a line of PASS or FAIL | nothing |
| `tables --cellset S` | runs the DC sweeps and charge runs of every device geometry of the cell set and writes its current tables and terminal capacitances | `build/motis/` |
| `motis --cellset S --points P` | prints each cell's node order, runs the delay points `ci` or `all` by ngspice and by four settings of `motis` and `ita`, and prints their errors and the split into model and solver error. It then searches setup and hold (`ci`: setup of both data edges at `motis.ci_constraint_pair`, `all`: the whole constraint index) and measures tau by each method, with d*(eps), against the ngspice tables of `characterize --cellset S`, and times one point near balance by each method and by ngspice. `--part defaults` runs the sweeps of step and skip threshold that chose the configuration's finest step and default threshold, and `--part tau-sweep` measures tau by `motis` at every step and skip threshold of the study | `build/results/S_motis.csv`, `S_motis_split.csv`, `S_motis_constraint.csv`, `S_motis_tau.csv`, `S_motis_resolution.csv`, `S_motis_tau_sweep.csv` |

Each command fails with one line of error and a non-zero exit status when a run, a check or an input fails. `--output`, `--figures` and `--library` write elsewhere.

## 4 Committed outputs

The Liberty samples in `lib/`, the summary `doc/metastability.csv` with the curves in `doc/figures/`, `doc/index_error.md` and the seed widths `config/seed_widths.toml` are outputs of the commands above, committed with the commit that made them in their first lines. No command writes them by default. `make refresh-libraries`, `make refresh-metastability`, `make refresh-index-error` and `make refresh-seed-widths` each run their generator into `build/` and then copy the outputs over the committed files, and `make refresh` does the first three. The seed widths are measured on `lib/all`, so they are refreshed after the libraries, at a later commit, and a test checks that the committed widths are those of the committed tables. Each refuses to start on a tree with uncommitted changes, since the outputs name the commit.

## 5 Tools

The project needs the tools below on PATH and the process kit under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| ngspice 45 | reference simulations, with the kit's OSDI PSP models |
| OpenSTA (`sta`) | reads the written Liberty in `signoff`; times paths in later stages |
| Yosys | reads the written Liberty in `signoff`; maps designs in later stages |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | cell netlists, device models, the typical Liberty header and the LEF areas |
| `signoff` | the project's sign-off of the written Liberty |
| Debian's `python3-venv`, `make`, `git` and `patch` | the virtual environment, the targets, the commit of each output, and the planted-fault copies |

## 6 Sign-off

`signoff` is the project's sign-off, and the project needs it. `signoff run signoff/taucompare.toml -D cellset=sample` judges the sample, and `-D cellset=all` the five cells, once their library is built. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, the one list of unmet figures, and the work is not signed off.

CI's sign-off of the sample ends with a last line of SIGNOFF PASS, and its fault check runs the solver's proof tests on two planted solver faults. The pending list still holds the tails of `motis` and `ita` that miss their residual bound or give no tau, and the methods on three cells, which `signoff` does not judge, ten cases in which the measures of a MOTIS run read a window's edge otherwise than ngspice does, the node capacitances of four input pins that lie a third below their Liberty pin capacitance, the cost of `motis` a point against its aim, the T0 and MTBF of two cells, whose failure window misses its second source, and two misses of the cheaper setup and hold search, half the CPU seconds and three table entries a few femtoseconds past the resolution. The study is therefore not complete.

## 7 Documents

The documents below describe the design and give the measured figures, each with the run that made it.

| Document | Contents |
|---|---|
| `doc/metastability.rst` | the loop pair, the balance search, the fit of the resolution time, the definition of failure, the output lag and quiet sides, T0 and MTBF, their second sources, and the figures of the five cells |
| `doc/motis.rst` | the MOTIS kernel, its check on the square-law inverter chain, the device tables, node capacitances and node order of the cells, the error and cost of `motis` and `ita` against ngspice on clock-to-Q, setup, hold and tau, and where `motis` breaks on the loop |
| `doc/budget.rst` | the measured CPU and wall time of each stage against the architecture's budget, and the CI minutes |
| `doc/index_error.md` | the interpolation error of the delay index of `sg13g2_dfrbp_1`, written by `index-error` |
| `doc/design_review.rst` | every finding of the reviews, with its severity, fix and covering test or run |

## 8 Layout

The package is `taucompare/`, with the MOTIS solver in `taucompare/motis/`. The study configuration is `config/sg13g2_tt.toml`, and the cell descriptions are `config/cells.toml`, which the configuration's `descriptions` key names. The square-law example of the solver proof is `config/square_law_example.toml`. `.ci/run` is the CI job, and it passes with an empty HOME.
