# suwen

Suwen sizes low-noise CMOS operational amplifiers on the IHP SG13G2 open PDK with the 1.2 V devices `sg13_lv_nmos` and `sg13_lv_pmos`, and writes the views that a chip needs: the xschem schematic and its netlist, the ngspice testbenches and the KLayout layout. The first block is a two-stage Miller OTA for sensor front ends. Its sizes (`design/miller_ota/sizes.toml`) are made by `suwen size` from the specification, and `doc/miller_ota/sizing.md` gives the constraint that set each size and the prediction of every row. `doc/miller_ota/sized_block.md` gives what the sized block reached at sign-off. The hand-sized first cut that came before it is described in `doc/miller_ota/first_cut.md`.

The typed specification of the block is `specs/miller_ota.toml`, and `suwen spec specs/miller_ota.toml --limits signoff/miller_ota.limits.toml` prints it and compares it with the locked sign-off limits. The equation engine in `src/suwen/engine` holds the hand equations of the two-stage and folded-cascode amplifiers, their noise and their offset, in square-law and table mode (`doc/engine.md`). Its table mode reads the gm/ID tables that suwen sweeps from the kit with ngspice for both devices at every corner and temperature (`doc/tables.md`), and `suwen lookup` prints a device's bias and figures at a gm/ID. `suwen size specs/miller_ota.toml` (or `make size`) sizes the block from the specification with the engine and the tables, and writes the sizing record and its report under `build/`.

## Setting up a machine

Two commands set up a fresh machine and run the work:

| Command | What it does |
|---|---|
| `make` | builds every view of the Miller OTA from source and runs sign-off |
| `make test` | runs the unit tests and the whole sign-off, `signoff run signoff/miller_ota.toml` |

Other targets: `make tables` builds the missing or stale gm/ID tables under `build/tables/` (`make test` does it first), `make bench-tables` times the full table set and writes `doc/tables_bench.md`, `make mismatch` checks the kit's mismatch card against a Monte Carlo of pairs and writes `doc/tables_mismatch.md`, `make examples` runs the engine on the textbook reference examples, `make first-cut` runs the engine beside the ac and noise benches at every corner and temperature and writes `doc/miller_ota/first_cut_probe.md`, `make prediction` sizes the default specification and the four in `tests/cases/specs/`, runs the benches on each schematic at tt and 27 degC and writes `doc/miller_ota/prediction.md`, and `make bench-size` times the sizing and writes `doc/miller_ota/sizing_bench.md`.

`.ci/run` is what CI runs on a clean clone. It installs the Debian packages and the Python environment, builds every view under `build/`, runs `make test` (which sizes the block afresh) and prints the open list. It never runs `make views`, so a committed view that is out of date fails sign-off.

## Tools

The project needs these tools on the PATH, with the PDK under `$PDK_ROOT` (default `/opt/pdk`):

| Tool | Used for |
|---|---|
| `signoff` | sign-off: DRC, LVS, extraction, the specification over corners and mismatch, planted faults and rebuilt views |
| ngspice 45 | benches, table sweeps and the kit's PSP models through OSDI |
| xschem | netlisting the schematic in batch mode |
| KLayout | drawing the layout with the kit's PCells |
| Python 3.11 | the `suwen` package, in `.venv` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means every failing item is listed in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `specs/` | specifications, one a block |
| `design/miller_ota/` | sizing record made by `suwen size`, and the committed schematic, symbol and netlist |
| `benches/miller_ota/` | ngspice testbenches read by sign-off |
| `layout/` | KLayout scripts, run as `klayout -zz -r` |
| `signoff/` | sign-off configuration, the locked limits and the open list |
| `src/suwen/` | the Python package |
| `tests/` | pytest, with `cases/` written here, `fixtures/` taken from elsewhere and `faults/` patches |
| `doc/` | design notes, the engine and table notes, generated study reports and the review table |

Every generator writes under `build/`. `make views` copies the sizing record and its report first, then builds and copies the schematic, symbol and netlist to `design/miller_ota/`, and sign-off holds each committed copy equal to the one just built.
