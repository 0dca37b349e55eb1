# zonal-sizer

zonal-sizer is an open standard-cell library for SKY130 and the Tcl flow that draws it. Each cell is described once, as a transistor topology in `cells/`, and its widths are recorded as a sizing decision in `views/sizing/`. Magic draws the cell from that decision with the kit's device generators, one call per finger, with series stacks as interleaved strings and one straight poly column per gate, and every view (layout, schematic, LEF, Verilog) is written from the same two files. The cells sit on the `unithd` site of sky130_fd_sc_hd and abut the kit's own cells, taps and fills. Each cell is extracted with its wire resistance by `signoff extract` and characterised on that netlist at the tt and ss corners in the project's own ngspice runs, and the Liberty views and the Verilog path delays come from those runs. Widths are chosen on the same extracted netlist, with every resistor below 1 ohm merged into its nodes, so that diffusion and li1 parasitics are measured rather than guessed. The sizing loop (`doc/sizing.rst`) evaluates each candidate, holds it to its invariants, grows it to its first feasible point and then lowers its cost by a coordinate descent with a stacking move. zo_inv_1's committed decision is the reference that the search chose, and zo_majn_1's is the descent's under it. Each decision records the SHA-256 of everything that its search read.

## Commands

Two commands do all set-up and work on a fresh machine:

| Command | What it does |
|---|---|
| `make` | The main job: takes the committed sizing decisions into `build/sizing/`, replays each of them against its committed trace and input hashes (`build/replay/`), searches the small test cell `tests/cases/search/zo_invs_case.tcl` (`build/search/`), draws every cell's views under `build/views/`, writes the model subsets under `build/models/`, extracts every cell into `build/extracted/`, characterises it into `build/views/lib/CORNER/` and writes the fo4 bench `build/benches/fo4.sp` |
| `make test` | Runs the main job if needed, the unit tests (`tclsh tests/all.tcl`, closing with `N passed, N failed`), then `signoff run signoff/zonal.toml` |

`make reference size` is the full search and runs outside the main job. `make reference` balances zo_inv_1 at every listed nfet length and runs zo_majn_1's feasibility phase under each, one length a job (`JOBS=N`, default all cores), and writes zo_inv_1's decision into `build/sizing/` and the traces into `build/size/zo_inv_1/`. `make size` then searches every other library cell under that reference, one cell a job, and writes its decision into `build/sizing/` and its trace into `build/size/CELL/`. Both print their evaluations and wall time. `make update-views` then commits the decisions and the traces (`doc/traces/`). A change to a topology, `config/`, the code under `zonal/` or the model subsets makes the committed decisions stale, and the main job's replay refuses them with a message that names `make reference size`. The main job searches only the test cell.

Every step of the main job is a file target made from its own sources (topology, decision, `config/`, the code under `zonal/` that makes it, the model subset), per cell and corner, and independent cells and corners run side by side on every core unless `-j` says otherwise. A second `make` with nothing changed runs no tool, a change to one cell's topology or decision rebuilds that cell's views, netlist and Liberty and the fo4 bench, and `make test` after `make` starts at the unit tests. Each cell is drawn into an empty folder of its own under `build/draw/`, and `build/views/mag` is put together from the current cells' folders, so a redrawn cell leaves no device subcells behind.

`make views` draws from the committed decisions in `views/sizing/` and never searches; `SIZING=DIR` names another folder. Its Verilog repeats path delays from the committed typical Liberty (`views/lib/tt/`), so a new cell stops `make views` after its drawn views are built, until `make liberty benches` and `make update-views` have committed its first Liberty. `make liberty` writes the model subsets and extracts each cell first. `make update-views` copies the built decisions, CDL, LEF, Liberty and fo4 bench over the committed ones, and of the layout only each cell and the device subcells that it uses, then writes the Verilog again from the Liberty just copied and copies it too. It is run before a commit.

The corners are in `config/corners.tcl` (tt at 1.8 V and 25 C, ss at 1.6 V and 100 C, as the kit's own Liberty files) and the table indices in `config/characterise.tcl`. Every ngspice run loads the model subset of its corner (the kit's parameter files, models_global and only the nfet_01v8 and pfet_01v8_hvt subcircuits), sets `gmin=1e-16 abstol=1e-15` and runs one thread.

## Tools

The flow needs Tcl 8.6 with tcltest, GNU Make, Magic with the sky130A set-up under `$PDK_ROOT`, Netgen, ngspice, KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog, Yosys and the sign-off command `signoff`, which the project needs for its checks and which the sizing loop also calls to extract and check every candidate. `bin/setup`, which `make` runs first, installs the Debian packages (tcl, make, git) where they are missing and stops with a message when a tool that comes with the machine is missing. No package is substituted.

`signoff` judges what the flow has built; the project builds nothing of its own to stand in for its checks. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, the project's one list of open items, which `.ci/run` prints.

## Layout

| Folder | Contents |
|---|---|
| `cells/` | topology files, read by a safe interpreter; zo_xor2b_1 and zo_mux2ib_1 are not drawn yet (`signoff/pending`) |
| `config/` | row template, cost weights, corners and characterisation tables |
| `zonal/` | the Tcl packages, the layout generator's steps under `zonal/layout/` and the Magic batch scripts under `zonal/magic/` |
| `bin/` | the `zonal` command (`start`, `draw`, `export`, `cdl`, `merge`, `verilog`, `models`, `liberty`, `bench`, `lengths`, `balance`, `reference`, `size`, `replay`) and `setup` |
| `benches/` | the fo4 bench (generated), the threshold and off-nfet benches, and the input-energy study |
| `views/` | committed sizing decisions, views and Liberty, all generated |
| `signoff/` | the sign-off configuration, the locked limits and the open list |
| `doc/` | design notes, the design review record, the probes and the sizing traces (`doc/traces/`) |
| `tests/` | tcltest files, the runner `tests/all.tcl`, known misses in `tests/misses.txt`, inputs under `tests/cases/` |

The row geometry, the widest finger of each diffusion band and the reasons behind them are in `config/template.tcl`; the generator's rules are described in `doc/layout.rst`, the sizing loop in `doc/sizing.rst`, and the characteriser, benches and model subset in `doc/characterisation.rst`.
