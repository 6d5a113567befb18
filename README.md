# Ecmis

Ecmis characterises standard cells for double-patterned gate poly. The two poly exposures print two populations of gate length, so every transistor of a cell belongs to exposure group 1 or group 2, taken from the x order of its connected poly shape in the layout (read with Magic). Ecmis runs each cell at each corner in its own ngspice session, which loads the models once and loops over the splits. It moves the two groups apart by 4, 8 and 12 percent of drawn length in both directions, and writes one Liberty library per split corner. Each library holds every cell in both colorings: C12 under the kit's name and C21 as `CELL_c21`.

The first cells are sky130_fd_sc_hd a21oi_1, inv_1 and buf_1 and sg13g2_stdcell nand2_2, inv_1 and buf_1, at tt_025C and its six split corners. Everything else that the requirements name is listed in `signoff/pending`.

## Commands

Two commands do everything on a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make` | installs missing Debian packages, builds Ecmis, characterises the cells, writes the libraries under `build/lib/KIT/` and the reports under `reports/` |
| `make test` | the above, the unit tests, `signoff run` on both kits, the Yosys mapping check, and prints `signoff/pending` |

Both commands run one job per core, and each cell job at a corner is one ngspice session at a time (started again for a grid refinement round, a longer window or a restart). Results are cached per split under `build/cache`, keyed by the deck and every file it includes, so a second run reruns only the splits whose deck changed.

## Tools

Ecmis needs ngspice, Magic, netgen, OpenSTA, Yosys and the process kits under `$PDK_ROOT`, which come with the machine, and the Debian packages that `scripts/install-deps.sh` installs (CMake, Eigen, toml++, nlohmann-json, OpenSSL, GoogleTest).

Sign-off is the machine's `signoff` command, configured in `signoff/sky130.toml` and `signoff/sg13g2.toml`. It reads every written library with OpenSTA and Yosys, runs the cells' logic, compares delays and slews with fresh ngspice runs of the golden split netlists, and compares the nominal and split corners with the kit's own tables. Its last line is its verdict, and only `SIGNOFF PASS` is signed off.

## Layout

| folder | contents |
|---|---|
| `src/` | the C++ library and the `ecmis` command |
| `kits/` | one TOML file per kit: models, devices, supplies, corners, cells |
| `decks/` | the ngspice session template |
| `magic/` | the Magic script that reads devices and poly shapes |
| `yosys/` | the mapping script and its small design |
| `signoff/` | signoff configurations and the list of open items |
| `tests/` | unit tests, `tests/cases` (the project's own inputs), `tests/faults` (planted bugs) |
| `doc/` | the reference manual and the design review |
| `reports/` | one short report per kit and base corner, with its run id |
