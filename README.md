# taucompare

taucompare characterises the IHP SG13G2 flip-flops and latches `sg13g2_dfrbp_1`, `sg13g2_dfrbpq_2`, `sg13g2_sdfbbp_1`, `sg13g2_dlhq_1` and `sg13g2_dllrq_1` three ways. The reference is ngspice with the kit's PSP models, and its results become a small Liberty library that OpenSTA and Yosys read. The second method is a MOTIS timing simulator of the project's own, and the third is the same solver with iterated timing analysis. The study measures clock-to-Q, setup, hold and the metastability constants tau and T0, and states with numbers where the cheap method breaks on a regenerating latch.

## 1 Commands

Two commands do all the set-up on a fresh machine and then the work. The table below says what each builds in the current release, which has the reference tables and the metastability constants of the five cells at the typical corner, and the MOTIS solver proved on a square-law inverter chain (stages 1 to 4 of the build order). The `motis` and `ita` methods on the cells are not built yet, and each stands as a row of `signoff/pending`.

| Command | What it does today |
|---|---|
| `make test` | makes `.venv` from Debian's Python, installs the pinned packages of `pyproject.toml`, and runs the tests |
| `make study` | the same set-up, then characterises the five cells at the typical corner into `build/`, writes `build/lib/all/taucompare_tt_1p20V_25C.lib`, writes the metastability summary `doc/metastability.csv` with its MTBF curves, and runs `signoff` on the library |

The library holds, for each cell, its pin capacitances, clock-to-Q (or enable-to-Q at the opening edge) and data-to-Q of the latches, and setup and hold of D. Setup and hold are found by lockstep bisection in ngspice to 0.1 ps, at ten data slews and nine clock slews. That many keep the tables within 3 ps of ngspice between grid points.

Each characterisation also searches the balance point of each data edge to 1e-19 s, fits the tail of clock-to-Q on both sides of it, and writes tau, T0 and the MTBF of the configured scenario to `build/results/CELLSET_metastability.csv`. `doc/metastability.rst` describes the method and gives the figures. `python -m taucompare tau-check` searches `sg13g2_dfrbp_1` again and fails when its tau moves by more than 5% from the committed summary.

The MOTIS solver in `taucompare/motis/` is a compiled kernel (numba) of backward Euler with one Newton step a node in a given order, event skipping with a threshold eps, and iterated timing analysis (ITA), which repeats the sweep of each step until it converges. `make test` proves it on the four-inverter example of the reference page (Timing simulation, section Example) against a Runge-Kutta reference, a full backward Euler Newton solve and the same chain in ngspice with a level 1 model. `doc/motis.rst` gives the method and the proof's figures.

`make sample` characterises the fixed sample of `sg13g2_dfrbp_1` and `sg13g2_dlhq_1`, which is what CI builds. `make signoff CELLSET=sample` signs the sample off. `make bench` times the MOTIS kernel on an eight-inverter chain and then the sample's reference runs afresh, and `python -m taucompare bench --part kernel` times the kernel alone. `python -m taucompare constraint-gate` searches setup and hold again at four slew pairs between grid points and compares them with the written tables, within 3 ps. The tests run the same gate on the sample, and after `make sample` they read the grid's decks from the cache. `.ci/run` is the CI job, and it passes with an empty HOME.

The commands run as many ngspice processes at once as the machine has cores, one thread each. `WORKERS=N` on any of the make targets above, or `--workers N` on `python -m taucompare characterize`, `bench`, `index-error`, `constraint-gate`, `tau-summary` and `tau-check`, sets another number, and 0 means one for each core that the command may run on, so that `taskset -c 0,1` gives two. Without it the count is the `workers` key of the study configuration, which is 0. Two commands that share a build folder take turns at each batch of decks.

CI's sign-off of the sample ends with a last line of SIGNOFF PASS, and its fault check runs the solver's proof tests on two planted solver faults. The pending list still holds the `motis` and `ita` methods on the cells, which `signoff` does not judge, the three cells whose metastable tail misses its fit, and the CI budget on two cores, which this release misses. The study is therefore not complete. Everything unmet stands on `signoff/pending`.

## 2 Tools

The project needs the tools below on PATH and the process kit under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| ngspice 45 | reference simulations, with the kit's OSDI PSP models |
| OpenSTA (`sta`) | reads the written Liberty in `signoff`; times paths in later stages |
| Yosys | reads the written Liberty in `signoff`; maps designs in later stages |
| IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | cell netlists, device models, the typical Liberty header and the LEF areas |
| `signoff` | the project's sign-off of the written Liberty |
| Debian's `python3-venv` and `patch` | the virtual environment, and the planted-fault copies |

## 3 Sign-off

`signoff run signoff/taucompare.toml -D cellset=sample` judges the sample, and `-D cellset=all` the five cells. Only a last line of SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, the one list of unmet figures, and the work is not signed off.

## 4 Layout

The package is `taucompare/`, with the MOTIS solver in `taucompare/motis/`. The study configuration is `config/sg13g2_tt.toml`, the cell descriptions are `config/cells.toml`, and the square-law example of the solver proof is `config/square_law_example.toml`. The committed Liberty samples are in `lib/`, written by the project's own runs. The metastability summary `doc/metastability.csv` and the curves in `doc/figures/` are written by `python -m taucompare tau-summary`. The design review table is `doc/design_review.rst`.
