# suwen

Suwen sizes low-noise CMOS operational amplifiers on the IHP SG13G2 open PDK with the 1.2 V devices `sg13_lv_nmos` and `sg13_lv_pmos`, and writes the views that a chip needs: the xschem schematic and its netlist, the ngspice testbenches and the KLayout layout. The first block is a two-stage Miller OTA for sensor front ends. Its sizes (`design/miller_ota/sizes.toml`) are made by `suwen size` from the specification, and `doc/miller_ota/sizing.md` gives the constraint that set each size and the prediction of every row. `doc/miller_ota/sized_block.md` gives what the sized block reached at sign-off, at its nominal points and at the ends of its operating ranges, `doc/miller_ota/benches.md` its rejection, slew rate, input common-mode range, output swing and inverting gain at every corner, `doc/miller_ota/rejection.md` the sizing's CMRR, PSRR and slew predictions against sign-off at every point, `doc/miller_ota/cases.md` every specification case with the margins it reached and one case carried through sign-off, and `doc/miller_ota/monte_carlo.md` its offset and rejection under mismatch. The hand-sized first cut that came before it is described in `doc/miller_ota/first_cut.md`.

The layout (`doc/miller_ota/layout.md`) is drawn from the record by KLayout scripts, and `make check` holds the pair's matching, its tap rings, LU.b, the wide-metal spacings and the antenna rules on it. The generator draws any record that the sizing writes, and `make drawn` holds that on eleven records of other sizes in `tests/cases/records/`, one of them with the pair's well on the other net and one with three bias devices of odd finger count.

The typed specification of the block is `specs/miller_ota.toml`, and `suwen spec specs/miller_ota.toml --limits signoff/miller_ota.limits.toml` prints it and compares it with the locked sign-off limits. The equation engine in `src/suwen/engine` holds the hand equations of the two-stage and folded-cascode amplifiers, their noise and their offset, in square-law and table mode (`doc/engine.md`). Its table mode reads the gm/ID tables that suwen sweeps from the kit with ngspice for both devices at every corner and temperature (`doc/tables.md`), and `suwen lookup` prints a device's bias and figures at a gm/ID. `suwen size specs/miller_ota.toml` (or `make size`) sizes the block from the specification with the engine and the tables, and writes the sizing record and its report under `build/`. Each row is sized to a margin inside its limit, 1.6 dB for the gain, 12 deg for the phase margin and 20 % for the others. The margins are preferences: where they can't all be held the sizing lowers the rows that miss towards their limits, and it refuses a specification only where a limit itself can't be met, naming the row, the best prediction and the constraint that binds. The record and the report give every margin asked for, sized to and reached. The specification's operating ranges (input common mode 0.25 to 0.45 V, output 0.25 V from either rail, load 0.5 to 4 pF and bias current 8 to 12 uA) are sized too: the gain, UGBW and phase margin hold at each end of each range, and the noise at each end of the bias current's, at every corner and temperature, and sign-off's `range_*` rows judge them on the extracted netlist. The report also gives the capacitance at the inverting input and the rule for the capacitor that resistive feedback needs across its feedback resistor. `suwen limits SPEC OUT --record RECORD` writes the sign-off limits file of a specification, and beside it a configuration that judges a build against it, with the range rows taken from the specification's ranges and the inverting row's capacitor from the record.

## Setting up a machine

Two commands set up a fresh machine and run the work. They work on a fresh clone in either order and with an empty HOME, and each makes what it needs and is missing: the Python environment in `.venv` (from PyPI), the gm/ID tables, the sizing record and report under `build/`, and the views.

| Command | What it does | Time on 2 cores |
|---|---|---|
| `make` | builds the tables, sizes the block, builds the schematic, netlist and layout, and runs the whole sign-off, `signoff run signoff/miller_ota.toml`, which ends `SIGNOFF OPEN` while the block misses the row `range_buffer_below` and the quartered pair's UGBW stays inside its row, both listed in `signoff/pending` | 14.2 min on a fresh clone |
| `make test` | builds the tables and views, runs the unit tests, `make check` and `make drawn`, and then runs `make` | 31.8 min on a fresh clone as `.ci/run` runs it at c93b76c on eight cores (the tests 22.2 min, `make drawn` 75 s); 20.5 min at 9b0983e, before the operating ranges; 25.3 min on two cores at 55f3932, before the margins work (the tests 4.7 min) |

Both need the tools listed below. A second run of either sizes the block again and repeats sign-off, and skips the environment and the tables while they are current.

## Other targets

Each target makes the Python environment and the tables that it reads when they are missing.

| Command | What it does | Needs | Time on 2 cores |
|---|---|---|---|
| `make tables` | builds the missing or stale gm/ID tables of the five corners under `build/tables/` | ngspice | 21 s from nothing, about 1 s while current |
| `make size` | sizes the block from `specs/miller_ota.toml` and writes `build/design/miller_ota/sizes.toml` and `build/doc/miller_ota/sizing.md` | the tables | 33 s (`make bench-size` on eight shared cores) |
| `make built` | builds the schematic, symbol, netlist and layout under `build/` from the committed record (or one view with `make schematic`, `make netlist` or `make gds`) | xschem, KLayout | 3 s |
| `make views` | sizes the block and copies the record, the report, the schematic, the symbol and the netlist to their committed paths | the tables, xschem, KLayout | 39 s on eight shared cores |
| `make signoff` | the same as `make` | as `make` | as `make` |
| `make check` | runs the three checks of our own on the layout below, which `make test` runs too | signoff, KLayout | 10 s |
| `make drawn` | draws the default record and the eleven in `tests/cases/records/`, each under `build/drawn/NAME`, and judges each with `signoff run ... --only drc,lvs` and `make check`; `make test` runs it (`make drawn CORES=1` to use fewer cores) | signoff, xschem, KLayout | 213 s on two cores in the working clone |
| `make records` | makes the records of `tests/cases/records/` again, two sized from specifications in `tests/cases/specs/` and nine derived from the default record | the tables | 13 s on eight shared cores |
| `make load-area` | sizes the default specification for loads of 0.5 to 5 pF, one load at a time, draws each and writes `build/load_area/table.md` | the tables, KLayout | 199 s on four cores |
| `make layout-check` | extracts the layout with `signoff extract` and checks the pair's centroids, the end dummies, the tap rings and the wiring capacitance of both inputs (`doc/miller_ota/layout.md`) | signoff | 4 s |
| `make rules` | measures LU.b and the wide-metal spacings on the layout (`rules/`) | KLayout | 5 s |
| `make antenna` | runs the kit's antenna deck on the layout and fails on any violation | KLayout | 3 s |
| `make examples` | runs the engine on the textbook reference examples | none | 1 s |
| `make table-point` | compares one table point at ss and 125 degC with a direct operating point of each device | the tt and ss tables, which its test builds | 1 s |
| `make first-cut` | runs the engine beside the ac and noise benches at every corner and temperature and writes `doc/miller_ota/first_cut_probe.md` | the netlist (built on the way), ngspice | 3 s |
| `make prediction` | sizes the default specification and ten cases of `tests/cases/specs/`, runs the benches on each schematic at tt and 27 degC and writes `doc/miller_ota/prediction.md` with every case's margins, supply current and errors | the tables, xschem, ngspice | 2.8 min on 8 cores, in the working clone |
| `make rejection` | compares the sizing's CMRR, PSRR and slew rate with the last sign-off run in `build/signoff/miller_ota` at every point and writes `doc/miller_ota/rejection.md` | a sign-off run, the tables | 4 s |
| `make case NAME=...` | sizes `tests/cases/specs/NAME.toml` into `build/cases/NAME`, writes its limits file and configuration with `suwen limits`, draws it and runs sign-off on it (`CORES=3` by default) | signoff, xschem, KLayout | 11 min on three cores for `load_5pf`, in the working clone |
| `make bench-size` | times the sizing and writes `doc/miller_ota/sizing_bench.md` | the tables | 11 s |
| `make mc` | runs the offset bench with 500 mismatch samples at tt and 27 degC, runs the CMRR and PSRR benches with 40 samples at all nine points and checks that each rejection row under mismatch sits where its least sample reads least, runs 200 samples there, runs a 3 % gds mismatch of each pair device on the schematic, and writes `doc/miller_ota/monte_carlo.md` with its histograms (`make mc CORES=3` to use fewer cores) | signoff, ngspice, the layout (built on the way) | 16.7 min on a fresh clone |
| `make mismatch` | checks the kit's mismatch card against a Monte Carlo of pairs and writes `doc/tables_mismatch.md` | ngspice | 16 s |
| `make bench-tables` | times the full table set and writes `doc/tables_bench.md` | ngspice | 2.1 min |
| `make clean` | removes `build/` | none | under 1 s |

The time of `.ci/run` (`make test` on a fresh clone) was measured at commit c93b76c in a fresh clone with an empty HOME on eight cores, at commit 9b0983e in the same way with a `make case` run sharing the cores, and at commit 55f3932 held to two cores by `taskset`, with `make drawn` within each. The tests run in one process, so more cores do not shorten them. Since the operating ranges the default specification sizes in about 33 s, every choice of gm/ID is tried at the full margins, and the cases that lower their margins or are refused take 16 to 154 s each, which is most of the growth. `make records` was timed at 55f3932 in the same way after `make venv tables`, and `make load-area` in the working clone on eight cores. The other times of `make`, `make test` and `make mc` were measured at commit c7ffd7a on 25 December 2026, each in a fresh clone with an empty HOME held to two of the machine's eight cores by `taskset`, with two other such clones on four more. One clone ran `.ci/run`, which installs its Debian packages and runs `make test`. Another ran `make` and then `make test`, and the third ran `make mc`, whose time includes the environment and the layout. The four check targets were timed at commit 4729136 in the same way, after `.ci/run`. The other targets were timed at commit cf7be22 in the same way, one after another in two clones after `make venv` (20 s) and `make tables`, so their times leave out the environment and the tables. The check of current tables (0.7 to 1.2 s in three runs) was added to `make prediction` and `make bench-size` after that run.

`.ci/run` is what CI runs on a clean clone. It installs the Debian packages that it uses, runs `make test` and prints the open list. Because `make test` ends by running plain `make`, a break in either command fails CI, and sign-off runs once. Neither command runs `make views`, so a committed view that is out of date fails sign-off.

## Tools

The project needs these tools on the PATH, with the PDK under `$PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the specification over corners and mismatch, planted faults and rebuilt views |
| ngspice 45 | benches, table sweeps and the kit's PSP models through OSDI |
| xschem | netlisting the schematic in batch mode |
| KLayout | drawing the layout with the kit's PCells, the own rule measurements and the kit's antenna deck |
| Python 3.11 | the `suwen` package, in `.venv`, with KLayout's Python module `klayout` 0.30.8 from PyPI for the layout check |
| GNU make, patch | the commands above, and the planted faults that sign-off applies to copies of the project |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `specs/` | specifications, one a block |
| `design/miller_ota/` | sizing record made by `suwen size`, and the committed schematic, symbol and netlist |
| `benches/miller_ota/` | ngspice testbenches read by sign-off |
| `layout/` | KLayout scripts, run as `klayout -zz -r` |
| `rules/` | our own KLayout measurements of LU.b and the wide-metal spacing rules |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `src/suwen/` | the Python package, with the own layout check and the antenna run in `src/suwen/checks/` |
| `tests/` | pytest, with `cases/` written here, `fixtures/` taken from elsewhere and `faults/` patches |
| `doc/` | design notes, the engine and table notes, generated study reports and the review table |

Every generator writes under `build/`. `make views` copies the sizing record and its report first, then builds and copies the schematic, symbol and netlist to `design/miller_ota/`, and sign-off holds each committed copy equal to the one just built.
