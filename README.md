# Mabrik

Mabrik is a QA kit for standard-cell libraries, delivered with a SKY130 library of handshake cells for two-phase transition signalling. The cells sit on a tall template of 5.44 um rows (16 tracks of 0.34 um) with the site `unitmab` of 0.46 um, use `sky130_fd_pr__pfet_01v8` pull-ups and `sky130_fd_pr__nfet_01v8_lvt` pull-downs, and are sized for speed after extraction.

Every view is generated from three hand-written sources for each cell, a CDL netlist, a Python layout source and a function source (`cell.toml`), by the project's own geometry core, writers and characteriser. The template's numbers live in one rule file, `tech/template.toml`.

## 1. Set-up

The library is built and checked with exactly two commands, run from the project's root:

    make          # installs the package (pip install -e .) once, then builds GDS, LEF and Magic views,
                  # extracts every cell, characterises it and writes Liberty, Verilog and datasheets
    make check    # runs the counter testbench, places and routes the counter block, runs the unit
                  # tests, then signoff run signoff/mabrik.toml and the cross-checks

`make check` is the project's test command, and `.ci/run` calls it on a clean clone.

## 2. Tools

The project needs the tools below on the PATH, with `PDK_ROOT` pointing at the process kits.

| Tool | Used for |
|---|---|
| Python 3.11 with pip | the package `mabrik`, its unit tests (pytest), the read-back libraries gdstk and klayout, tqdm for the characteriser's progress bar and dask.distributed for its optional scheduler |
| `signoff` | the project's sign-off: DRC, LVS, LEF, abutment, extraction and the specification's rows |
| ngspice | the characteriser, the template study and the project's own benches |
| Icarus Verilog and Yosys | read and simulate the Verilog models in the unit tests, and run the counter testbench |
| OpenROAD | places and routes the counter block (`make block`) and reads its database for the block's figures |
| OpenSTA (`sta`) | times chains through the C-elements on the typical Liberty in the unit tests |
| Magic | reads each cell's Magic view in the unit tests and writes it back as GDS |
| sky130A in `$PDK_ROOT` | device models, DRC and LVS rules |

Sign-off is the command `signoff run signoff/mabrik.toml`. Only a run whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason, and the library is not signed off.

## 3. Layout of the repository

The table below gives the role of each folder.

| Folder | Contents |
|---|---|
| `mabrik/` | the Python package, split by role into the subpackages of the next table, and the command line (`__main__.py`) |
| `tech/` | `template.toml`, the rule file of the template |
| `cells/<cell>/` | `<cell>.cdl`, `layout.py` and `cell.toml` (pins, functions, statetable and max_capacitance) |
| `views/` | committed LEF, Liberty (`views/liberty/`, one file per corner) and Verilog models, compared with rebuilt ones by sign-off |
| `signoff/` | `mabrik.toml`, the locked `mabrik.limits.toml`, `pending` |
| `benches/` | plain ngspice decks of the specification's benches (a bench with its own code is a module in `mabrik/studies/`) |
| `block/` | the mod-18 counter netlist and its Icarus testbench, the platform templates (`block/platform/`), the OpenROAD flow script, the GDS merge, the figures script and the pin-access probe; `block/reference/` holds a synchronous sky130_fd_sc_hd counter for comparison |
| `tests/` | unit tests, `cases/` (inputs the project writes) and `faults/` (deliberate test bugs). Files taken from elsewhere go in `fixtures/`, which does not exist yet because no test uses such a file |
| `doc/` | template, sizing, delay at 100 fF, characterisation, counter block, design review and budget documents, and a datasheet of each cell in `doc/datasheets/` |

The package is split by role. Each subpackage imports only those above it in the table below, and `tests/test_layers.py` holds every import of the package to that order.

| Subpackage | Contents |
|---|---|
| `mabrik/base/` | the rule-file loader (`template`), the corners of the limits file (`corners`) and the one ngspice runner with the readers of its measures, vectors and subcircuit ports (`ngspice`) |
| `mabrik/layout/` | geometry core, layers, device generators, the C-element core (`muller`), the cell loader and the GDS, LEF and Magic writers, and the block platform writer |
| `mabrik/characterisation/` | function sources, the characteriser and the method it shares with the Liberty writer (`method`), the kit Liberty reader (`kitlib`) and the Liberty, Verilog and datasheet writers |
| `mabrik/studies/` | the C-element bench, drive100, keeper sizing, the size sweep, the boundary study of the template, the hand calculations and the cross-checks |

Every ngspice run goes through `mabrik.base.ngspice.run`. It runs one thread in a folder of its own and stops a transient after a count of time points (500,000 unless the caller gives another, more than ten times the 36,959 points of the C-element bench in the sign-off run of commit 480f59c, the longest run in CI that goes through it), never after a time in seconds. The modules took these paths at the package split. Figures in the documents from earlier commits were printed by the same programs under their earlier paths (`mabrik.characterize`, `mabrik.crosscheck` and so on).

After a change to a source or to the rule file, `make views` copies the rebuilt LEF, Liberty, Verilog and datasheets into `views/` and `doc/datasheets/`, where they are committed. The characteriser (`python3 -m mabrik.characterisation.characterize`) runs its decks on a local process pool of two workers, or on a Dask scheduler named by `--scheduler ADDRESS`. The deck `benches/drive100.sp` is generated, and `make decks` writes it again after a change to `mabrik/studies/drive100.py`.

The counter block is built by `make block`. It writes the platform from the rule file into `build/block/platform` (`python3 -m mabrik.layout.platform`), places and routes `block/counter18.v` as written with `block/flow.tcl` in OpenROAD, merges the routed DEF with the cells' GDS (`block/stream.py`), and prints the block's size, utilisation, cells and wire length. Sign-off's `routed` check judges the result. `make counter-sim` runs the counter's Icarus testbench on the committed Verilog models, and `make block-sim` runs it on the routed netlist. The reference run of a synchronous sky130_fd_sc_hd counter through the OpenROAD flow scripts, `block/reference/run.sh`, runs outside CI (Mod-18 event counter, section 4).

The studies behind the cell sizes are run apart from `make check`:

| Command | Prints | Recorded in |
|---|---|---|
| `make study` | the nwell edge sweep of mab_inv_4 at 100 fF | The unitmab template, section 3 |
| `make sizing` | the keeper fight of mab_c2_2 and mab_c2r_2 at ss with 30 mismatch samples | Cell sizing, sections 1 and 5 |
| `make sweep` | every size point of mab_inv_4, mab_buf_8, mab_xor2_2, mab_c2_2 and mab_c2r_2, extracted, at 100 fF beside the kit cell | Cell sizing, sections 1 to 5 |
| `make pin-access` | OpenROAD's access points of every signal pin on two rows of every cell, in both orientations | The unitmab template, section 1 |

`make check` ends with the cross-checks. The bench drive100 holds the kit cells of its typical run against the kit's Liberty (Delay at 100 fF, section 3), `python3 -m mabrik.studies.crosscheck` holds the characteriser's delay, slew, energy, leakage and pin capacitance against second sources, and `python3 -m mabrik.studies.maxcap` holds each output's slew at max_capacitance at ss within its band (Characterisation, sections 1 and 5).

## 4. Cells

The cells built so far are listed below. The sites are the widths of the LEF macros that `python3 -m mabrik build --out build` wrote on commit 14f47b6, which equal those in `views/lef/`.

| Cell | Function | Sites |
|---|---|---|
| mab_inv_4 | Y = !A | 3 |
| mab_buf_8 | X = A | 8 |
| mab_xor2_2 | X = A ^ B (merger) | 11 |
| mab_c2_2 | Muller C-element: Q follows A and B when they agree and holds while they disagree | 9 |
| mab_c2r_2 | as mab_c2_2, and Q = 0 while R = 1 | 13 |
| mab_tie_1 | HI = 1, LO = 0 | 3 |
| mab_tap_1 | ntap to VPWR, ptap to VGND | 1 |
| mab_fill_1, _2, _4, _8 | rails, wells and implants | 1, 2, 4, 8 |
