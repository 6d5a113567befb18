# Ecmis

Ecmis characterises standard cells for double-patterned gate poly. The two poly exposures print two populations of gate length, so every transistor of a cell belongs to exposure group 1 or group 2, taken from the x order of its connected poly shape in the layout (read with Magic). Ecmis runs each cell at each corner in its own ngspice session, which loads the models once and loops over the splits. It moves the two groups apart by 4, 8 and 12 percent of drawn length in both directions, and writes one Liberty library per split corner. Each library holds every cell in both colorings: C12 under the kit's name and C21 as `CELL_c21`.

For the fitted cells Ecmis also moves each transistor alone and the two groups together. Each transistor's delay and slew response is taken from its own runs (a monotone piecewise cubic on each side of the drawn length, with finer steps only for transistors that move an arc past the change floor), and the group runs fit the interaction of the two groups by least squares with Eigen. The sensitivity grid is refined per arc where the fit misses the 12% splits at cell centres. The fits are checked against direct ngspice runs at splits they never saw, against central differences, and against the NAND direction rule on each side of the drawn length. It also compares the coloring cost rules of the ICCAD 2009 slides, derived from each netlist, with the same cost weighted by the fitted sensitivities (`build/costs/`). The published sensitivity model (`build/sensitivities/`) leaves out every arc that misses the unseen-split or finite-difference check, and every miss stands in `signoff/pending` by name. The libraries are written from direct runs and keep every arc.

For the same cells Ecmis sweeps every pair of inputs that switch together over skew and load, fits them in the same two layers, and writes its own skew model (`build/skew/`, described in `doc/skew_model.rst`). No timing tool reads that model, so it is played back in ngspice against the golden split netlists, and a pair table that misses playback or the pair finite differences is left out of the published model and stands in `signoff/pending`.

## Cells and corners

| kit | cells | mapping cells | fitted and paired at tt_025C and tt_125C |
|---|---|---|---|
| sky130_fd_sc_hd | a21oi_1, nand3_2, nor2_8, mux2_1 | inv_1, buf_1, nand2_1 | a21oi_1, nand3_2, nor2_8, mux2_1 |
| sg13g2_stdcell | nand2_2, a21oi_1 | inv_1, buf_1 | nand2_2, a21oi_1 |

The mapping cells are there so that Yosys can map with every written library, because ABC maps nothing without an inverter, a buffer and a gate of two inputs. Both kits are built at the base corners tt_025C and tt_125C (nominal supply, 25 C and 125 C), each with its six split corners, so a kit has 14 libraries under `build/lib/KIT/`. The kits ship no tables at 125 C, so only direct ngspice runs judge the hot corner. Everything else that the requirements name is listed in `signoff/pending`.

## Commands

Two commands do everything on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | the main job: installs missing Debian packages, builds Ecmis, characterises and fits the main set, writes the libraries, sweeps the pairs and writes the skew models, runs the own checks, playback and their gates, `signoff run` on the four configurations and the Yosys mapping check, then writes the reports under `reports/` and prints their check histograms and `signoff/pending` |
| `make test` | what CI runs through `.ci/run`: the unit tests and the same steps on the CI sample, then the reports and `signoff/pending` |

The whole main job does not fit CI's 20 minutes on this 8-core machine, so CI builds a fixed sample. It keeps what is fitted and paired at tt_025C on sky130 and, at tt_125C, the inverter, together with the buffer and the two-input gate that each library needs to map. Of sky130 a21oi_1 at tt_025C, CI sweeps three arcs (A1-Y/rise, A1-Y/fall and B1-Y/rise) and two pairs ((A1, B1) rising and falling), while the main job sweeps every arc and every pair.

| kit and corner | main job (`make`) | CI sample (`make test`) |
|---|---|---|
| sky130 tt_025C | a21oi_1, nand3_2, nor2_8, mux2_1, inv_1, buf_1, nand2_1; fitted and paired: a21oi_1, nand3_2, nor2_8, mux2_1 | a21oi_1, inv_1, buf_1, nand2_1; fitted and paired: a21oi_1 |
| sky130 tt_125C | a21oi_1, nand3_2, nor2_8, mux2_1, inv_1, buf_1, nand2_1; fitted and paired: a21oi_1, nand3_2, nor2_8, mux2_1 | inv_1, buf_1, nand2_1 |
| sg13g2 tt_025C | nand2_2, a21oi_1, inv_1, buf_1; fitted and paired: nand2_2, a21oi_1 | nand2_2, inv_1, buf_1 |
| sg13g2 tt_125C | nand2_2, a21oi_1, inv_1, buf_1; fitted and paired: nand2_2, a21oi_1 | nand2_2, inv_1, buf_1 |

The sets are chosen by the make variable `SET` (`main`, or `sample` under `make test`), and `make cells` prints them. Both commands run one job per core, and a cell job runs up to `SESSIONS` (3) ngspice sessions at once, each single-threaded. A fitted cell's characterisation, sweep and unseen-split and finite-difference runs make up the longest chain and run up to `FITTED_SESSIONS` (6). Results are cached per split under `build/cache`, keyed by the deck and every file it includes, so a second run reruns only the splits whose deck changed. A library is written again when the cell set of its corner changes, so `make` and `make test` can follow each other in one build folder.

## Sign-off

Sign-off is the machine's `signoff` command, a tool the project needs (`signoff help`), and its last line is its verdict. Only `SIGNOFF PASS` is signed off. There is one configuration for each kit and base corner: `signoff/sky130.toml` and `signoff/sg13g2.toml` for tt_025C, and `signoff/sky130_tt_125C.toml` and `signoff/sg13g2_tt_125C.toml` for tt_125C. signoff judges every listed cell at every corner of a configuration, and it runs whole on what the command built, so each configuration takes its cell list from `signoff/cells/NAME.SET.toml` through `include` and the entry `set` of its `[vars]`. The entry is `main` by default, and `make test` passes `-D set=sample`. The two planted faults, the pull-up moved into the other group and the skew lead swapped in the skew model writer, stand in `signoff/sky130.toml` only.

signoff reads every written library with OpenSTA and Yosys, runs the cells' logic, compares delays and slews with fresh ngspice runs of the golden split netlists, and compares the nominal and split corners with the kit's own tables. At tt_125C it has no kit table to compare with, so its reference check has nothing to judge there and the arcs check alone judges the tables. The configurations name `build/`, so `make signoff` runs only with the default build folder.

## Tools

Ecmis needs ngspice, Magic, netgen, OpenSTA, Yosys, signoff and the process kits under `$PDK_ROOT`, which come with the machine, and the Debian packages that `scripts/install-deps.sh` installs (CMake, ccache, Eigen, toml++, nlohmann-json, OpenSSL, GoogleTest). The build runs through ccache, so that signoff's copies of the tree, in which the planted faults rebuild Ecmis, compile only the patched file again.

## Layout

| folder | contents |
|---|---|
| `src/` | the C++ library and the `ecmis` command |
| `kits/` | one TOML file per kit: models, devices, supplies, corners, cells |
| `decks/` | the ngspice session template |
| `magic/` | the Magic script that reads devices and poly shapes |
| `yosys/` | the mapping script and its small design |
| `signoff/` | signoff configurations, their cell lists under `signoff/cells/`, and the list of open items |
| `tests/` | unit tests, `tests/cases` (the project's own inputs), `tests/faults` (planted bugs), `tests/scripts` (tests of the shell scripts) |
| `doc/` | the reference manual, the design review and the budget |
| `reports/` | one short report per kit and base corner, with its run id |
