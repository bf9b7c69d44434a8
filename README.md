# ogee-prescale

ogee-prescale is a small standard-cell library for the core rows of the IHP SG13G2 kit, built for the feedback divider of a PLL. Its centre is a true single-phase clock (TSPC) D flip-flop, with a static master-slave flop beside it, and selects, tri-state drivers and a clock buffer around them. Every cell is drawn on the kit's CoreSite (0.48 um sites, 3.78 um rows), carries its own taps and abuts the kit's cells.

## Status

| cell | function | width (sites) | transistors (fingers) | nearest kit cell | its width | its transistors | drawn |
|---|---|---|---|---|---|---|---|
| og_tspc_dff_2 | TSPC positive-edge D flop | 13 | 11 (13) | sg13g2_dfrbpq_2 | 28 | 32 (34) | yes |
| og_msdff_2 | static master-slave D flop | 19 | 22 (24) | sg13g2_dfrbpq_2 | 28 | 32 (34) | yes |
| og_mux2_2 | 2:1 select, X = S ? A1 : A0 | 10 | 12 (14) | sg13g2_mux2_2 | 11 | 12 (14) | yes |
| og_tbuf_4 | tri-state buffer, Z = A while TE_B is low | 14 | 8 (20) | sg13g2_ebufn_4 | 15 | 8 (20) | yes |
| og_tspc_dff_4, og_tspc_dffr_2, og_tspc_and2dff_2, og_muxi2_2, og_mux2_4, og_mux4_2, og_tinv_2, og_clkbuf_8 | the rest of the set | | | | | | not yet |

Widths and transistor counts are drawn from the layouts and netlists. How each cell compares with its nearest kit cell in speed, capacitance, leakage and energy, both characterised by our engine on their extracted netlists, is in the datasheets, whose index is `doc/datasheets/index.rst`.

The kit has no flop without reset, so sg13g2_dfrbpq_2 is the reference for both flops. og_msdff_2 passes data through transmission gates, as in the CMOS master-slave D flip-flop of the Sequential MOS Logic Circuits lecture notes (figure 8.32), but each latch closes its loop through a clocked inverter rather than through an inverter and a second transmission gate. The function and the transistor count are the same, and the clocked inverter saves a wired node in each latch. Every drawn cell uses Metal1 only, so Metal2 stays free for the router.

Everything not built yet, and every figure not met yet, is listed in `signoff/pending`, which `make test` prints.

## Setting up

The machine needs on PATH the tools of the flow (xschem, KLayout, Magic, Netgen and ngspice), the sign-off command `signoff`, which the project needs and does not ship, `make`, `patch`, Yosys with `yosys-abc` (the tests synthesise through our Liberty), Icarus Verilog (`iverilog` and `vvp`), OpenROAD's `openroad` and OpenSTA's `sta`, and Python 3.11 with its `venv` module. The kit must lie under `PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), and OpenROAD-flow-scripts' flow folder under `FLOW_HOME`, because `make test` places and routes the prescaler. Then, from the project's root:

```sh
make library    # netlists, layouts, LEF, then Liberty and Verilog from ogee char, into build/
make test       # pytest, the build, the prescaler, `signoff run signoff/ogee.toml` whole, signoff/pending, the prescaler's checks
```

The Makefile sets `PDK=ihp-sg13g2` itself, and keeps the project's Python in its own virtual environment `.venv` (ignored by git). It makes `.venv` with `python3 -m venv` and installs the package with its pinned dependencies there (`.venv/bin/python -m pip install -e '.[test]'`) when the environment, the package or a dependency is missing, or when `pyproject.toml` has changed since the stamp `.venv/.installed`. Nothing is installed into the interpreter that started it. `make install` does only that step, and `make PYTHON=...` makes the environment from another interpreter. The `ogee` commands below are run as `.venv/bin/ogee`, or as `ogee` after `. .venv/bin/activate`, and the benches of `signoff/ogee.toml` call `.venv/bin/python`.

`make test` fails when `signoff` fails. Only a last line of `SIGNOFF PASS` from `signoff run` means the library is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

xschem needs a `.xschem` folder under HOME, and `ogee netlist` creates it when it is missing.

## Commands

| command | what it does |
|---|---|
| `ogee netlist CELL` | xschem netlist of `cells/CELL.sch`, as CDL in `build/netlist/` |
| `ogee layout CELL` | runs the cell's generator, GDS in `build/gds/` |
| `ogee lef CELL` | LEF abstract from the built GDS, in `build/lef/` |
| `ogee verify --all` | `signoff run signoff/ogee.toml --only drc,abutment,lvs`, passed through |
| `ogee char --corner typ,slow` | extraction, one ngspice session per corner, Liberty in `build/lib/` and Verilog in `build/verilog/` |
| `ogee toggle CELL --div2 [--corner typ,slow]` | a flop's highest divide-by-2 clock at each named corner (default typ). The last `signoff run` holds it for og_tspc_dff_2 and sg13g2_dfrbpq_2 at typ and slow. og_msdff_2, or a corner missing from that run, needs `--simulate`, which runs the toggle bench here in `build/bench/toggle/CELL/CORNER` |
| `ogee hold-floor CELL [--corner NAME,...]` | a drawn TSPC flop's hold floor at typ, slow, typ at 1.32 V and 125 C and our own mos_ff, 1.32 V, 125 C point, from the last `signoff run`, or with `--simulate` from the search run here |
| `ogee datasheet [CELL ...]` | datasheets of the drawn cells against their nearest kit cells, with a delay plot each and an index, in `build/doc/datasheets/` |
| `ogee sizing sweep\|candidates\|report [--keep]` | the sizing study of og_tspc_dff_2: the schematic sweep, the drawn and extracted candidates on the benches, and `doc/tspc_sizing.rst` from the kept results (see Sizing) |
| `ogee select-driver run\|report [--keep]` | the study of og_tbuf_4 and og_mux2_2 against sg13g2_ebufn_4 and sg13g2_mux2_2: candidates drawn, checked, extracted and compared, and `doc/select_driver_study.rst` from the kept results (see Selects and drivers) |
| `ogee block` | the prescaler: the project's Yosys step, then the ORFS flow with our built views, into `build/block` (needs `FLOW_HOME`, after `make library`) |
| `ogee block check` | the routed prescaler's checks: drivers, gate-level simulation, og_ masters, the fastest period, TSPC clock slews and the slowest period against the hold floors of the last `signoff run` |
| `ogee drawn` | lists the cells whose schematic and generator both exist |
| `make install` | `.venv` with the Python package and its pinned dependencies, when missing or older than `pyproject.toml` (every target below runs it first) |
| `make cells` | netlists, layouts and LEF only, without characterisation |
| `make views` | copies the built LEF, Liberty, Verilog and datasheets into the committed `lef/`, `lib/`, `verilog/` and `doc/datasheets/` (never run by CI) |

An unknown or undrawn cell, a blank or unknown corner, a missing schematic or netlist, a garbled netlist or a build folder that cannot be written stops a command with a one-line message and a non-zero exit, and leaves the files it would have written as they were. When xschem refuses a schematic, the message quotes xschem's own first lines and names its log. `--corner` is read the same way by every command that takes it: names separated by commas, or the option repeated.

## Using the cells

### In an OpenROAD flow

An ORFS design on the ihp-sg13g2 platform takes our views beside the kit's:

| variable | files |
|---|---|
| `ADDITIONAL_LEFS` | `lef/og_*.lef` |
| `ADDITIONAL_LIBS` and `ADDITIONAL_TYP_LIBS` | `lib/ogee_typ_1p20V_25C.lib` |
| `ADDITIONAL_SLOW_LIBS` | `lib/ogee_slow_1p08V_125C.lib` |
| `ADDITIONAL_GDS` | `build/gds/og_*.gds` |

The GDS is not committed. It exists only after `make library` (or `make cells`) has run in the project. The platform builds its Liberty list from its own typical file and `ADDITIONAL_TYP_LIBS`, while synthesis blackboxes the cells it finds in `ADDITIONAL_LIBS`, so the typical file goes in both. A design's `config.mk` then holds, with `OGEE` set to the project's root:

```make
export ADDITIONAL_LEFS = $(wildcard $(OGEE)/lef/og_*.lef)
export ADDITIONAL_LIBS = $(OGEE)/lib/ogee_typ_1p20V_25C.lib
export ADDITIONAL_TYP_LIBS = $(OGEE)/lib/ogee_typ_1p20V_25C.lib
export ADDITIONAL_SLOW_LIBS = $(OGEE)/lib/ogee_slow_1p08V_125C.lib
export ADDITIONAL_GDS = $(wildcard $(OGEE)/build/gds/og_*.gds)
export DONT_USE_CELLS += og_tspc_*
```

The TSPC flops are placed by hand and never inferred. Their inner nodes are dynamic and lose their state below the hold floor (44.3 kHz for og_tspc_dff_2 at typ, and 15.7 MHz at our own mos_ff, 1.32 V, 125 C point, in the signoff run of 20 December 2026 after the sizing study), so a plain `always @(posedge clk)` flop mapped onto one would fail at a slow or stopped clock. Each carries `dont_use : true` in both Liberty files, and the fragment lists them in `DONT_USE_CELLS` as well. A plain flop without reset then maps onto og_msdff_2 or a kit flop, while a TSPC flop is still used where the netlist instantiates it, as the prescaler does.

`doc/orfs_example/` is a whole design with this fragment. It instantiates one of each drawn cell, and adds a select expression and a plain flop for synthesis to map through our Liberty and the kit's. It is taken through the stock flow, and then timed at each of our two corners on its final netlist and parasitics by `doc/orfs_example/sta_corner.tcl`, because the flow itself times and repairs at typ only:

```sh
make -C $FLOW_HOME DESIGN_CONFIG=$PWD/doc/orfs_example/config.mk WORK_HOME=$PWD/build/orfs_example NUM_CORES=2
CORNER=slow sta -no_splash -exit doc/orfs_example/sta_corner.tcl
CORNER=typ sta -no_splash -exit doc/orfs_example/sta_corner.tcl
```

The script reads the kit's Liberty from `$PDK_ROOT` and ours from `lib/`, and takes other paths from `WORK_HOME`, `NETLIST`, `SPEF` and `SDC` in the environment. It stops with a message when a file is missing or the design is empty. On 20 December 2026 the flow took the example to a merged GDS in 57 s on this machine. Synthesis mapped the select onto sg13g2_mux2_1 and the plain flop onto og_msdff_2, while og_tspc_dff_2 stayed where the netlist places it, and all four og_ masters are in the final netlist and in the GDS. The script then gave these slacks at a 2 ns clock:

| corner | worst setup slack | worst hold slack |
|---|---|---|
| typ | 1.245 ns | 0.073 ns |
| slow | 0.914 ns | -0.010 ns |

The hold miss at slow is the path from the input `d` through the input buffer to D of og_tspc_dff_2, which the flow's hold repair at typ does not see. A design that uses the cells must time the slow corner in the same way, or repair hold with a margin. The flow's own copy of the kit's Liberty is an older revision than the one under `$PDK_ROOT`, and gives -0.008 ns there. None of these runs was put through signoff's DRC or LVS, and CI does not run the example.

Each cell's `cell_footprint` is its name without the drive (`og_mux2` for og_mux2_2), so a resizer that swaps by footprint can trade drives of one og_ cell but never an og_ cell for a kit cell.

The Liberty covers two of the kit's six corners: typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C). The kit's fast corners at 1.32 V and 1.65 V, and its typ and slow corners at 1.50 V and 1.35 V, have no view of our cells, so a flow given `CORNERS = slow fast` cannot time them at its fast corner.

### In xschem

The symbols `cells/og_*.sym` sit beside their schematics. xschem finds them once `cells/` is on its library path, for example with this line at the end of a copy of the kit's `xschemrc` (`$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc`):

```tcl
append XSCHEM_LIBRARY_PATH :/path/to/ogee-prescale/cells
```

An instance is then placed as `og_mux2_2.sym`, and the netlist descends into `og_mux2_2.sch`. The symbols carry VDD and VSS as pins, so each instance is wired to its supplies.

## Prescaler

`block/` holds the 4/5 prescaler that the cells are made for: a netlist of our cells and kit stand-ins for the cells not drawn yet, its SDC and its ORFS configuration. `ogee block` places and routes it, `[routed]` in `signoff/ogee.toml` points signoff's DRC and LVS at the result, and `ogee block check` judges the rest. `doc/block.rst` describes the block, its flow settings, where its two CLK_IN periods come from and the figures of a run.

## Layout

Generators in `layout/` draw with `klayout.db` on the kit's layers, found by name in the kit's KLayout layer properties, and take every rule value by name from the kit's rule table (`Gat_a`, `Cnt_f` and so on). The row template in `layout/template.py` is generated from the kit's own cells by `tools/read_template.py`, and a test rereads the kit and compares. The committed LEF abstracts are written from the built GDS and must equal what CI rebuilds. Each signal pin carries the kit's antenna figures on Metal1: ANTENNAGATEAREA under ANTENNAMODEL OXIDE1 for the gates that the netlist puts on it (W x L), and ANTENNADIFFAREA for the source and drain Activ that its net reaches in the layout. The same computation on the kit's own sg13g2_inv_1, sg13g2_mux2_2 and sg13g2_dfrbpq_2 gives the figures of the kit's LEF, which a test checks pin by pin.

## Characterisation

`ogee char --corner typ,slow` characterises the extracted netlists of the drawn cells, one ngspice session per corner, and writes `build/lib/ogee_typ_1p20V_25C.lib`, `build/lib/ogee_slow_1p08V_125C.lib` and a Verilog model per cell with a specify block taken from the typical Liberty. A failing corner leaves every view as it was. Each cell's logic, load axis and pin limits are given in `cells/char.toml`, including CLK's max_transition of og_tspc_dff_2, which is half the smallest clock slew tolerance that the characterisation measures and checks on every run. `doc/characterisation.rst` explains each figure's definition and gives the run figures.

## Benches

The TSPC study's benches (toggle, paper and the others that `doc/benches.rst` lists) are `[[bench]]` entries of `signoff/ogee.toml`, so they run once per corner inside `signoff run` on the extracted netlists, and their figures land in the spec table `build/signoff/ogee/spec/values.csv`. The `ogee` commands read that table instead of simulating again, unless told to simulate. `tests/` keeps the runs that pin each bench's rules, among them the 10 kHz run at 125 C that the design review singled out.

## Sizing

The widths of og_tspc_dff_2 come from a kept study. `ogee sizing sweep` runs a fixed grid of stage widths on the schematic netlist, with the drain and source areas and perimeters that `layout/tspc.py` draws at each point, on the toggle, glitch and hold floor benches' code (40 minutes on seven workers on 20 December 2026; a stopped sweep picks up where it was). `ogee sizing candidates` draws the best points and the landed sizes, checks them with signoff's drc and lvs, extracts them, and runs the toggle, glitch, clock_slew and hold_floor benches at every point those benches use. `ogee sizing report --keep` copies both results into `doc/` and writes `doc/tspc_sizing.rst`, whose last section gives the choice. A test rebuilds the page from the kept results, and another checks that the generator draws the chosen widths.

## Selects and drivers

The widths of og_tbuf_4 and og_mux2_2 come from a kept study too. `ogee select-driver run` draws each candidate with the cell's own generator under a name of its own (the stacked driver, the driver whose output devices are driven alone by a NAND and a NOR, and the select at several first-stage, select and output widths), checks the drawable ones with signoff's drc and lvs, and extracts them. Each then runs on the versus_kit bench's decks beside its kit cell at typ and slow, at 46.8 fF and 129.6 fF, and the characterisation engine gives its leakage, energy and, for a driver, Z's capacitance with the driver off. A driver's output stage is also held at a DC operating point in every input state at typ, slow and our own mos_ff points at -40 C and 125 C, with Z at mid-supply, to show that the two output devices never conduct together and that neither conducts while TE_B is high. The pick of each family is the fastest candidate whose driven data ratio is below 1.0 at typ and at slow, whose input pins stay within 1.5 times the kit pins' capacitance and which is no wider than the kit cell. `ogee select-driver report --keep` copies the results into `doc/` and writes `doc/select_driver_study.rst`. A test rebuilds the page from the kept results, and another checks that the generators draw the picked widths.

## Datasheets

`make library` ends with `ogee datasheet`, which writes a datasheet for each drawn cell from our Liberty and from the nearest kit cell, characterised by the same engine in the same sessions at the same points (`build/char/compare.json`). Each one sets the two cells side by side at 18.6 ps and 1 fF, 96.6 ps and 46.8 fF, and 329.4 ps and 129.6 fF, and gives the driven delay, where a kit sg13g2_buf_2 drives the pin from a 96.6 ps ramp, which is the delay the divider sees. The CLK to Q of og_tspc_dff_2, A0 and A1 to X of og_mux2_2 and A to Z of og_tbuf_4 must be faster than the kit cell's when driven, and each input pin's capacitance must stay within 1.5 times the kit pin's. The versus_kit bench judges both inside `signoff run`. Select, enable and og_msdff_2's arcs are recorded without a bound.

## Documents

`doc/characterisation.rst` describes the characterisation and records its runs. `doc/benches.rst` describes the benches and gives their figures, and `doc/solver_study.rst` (generated by `tools/solver_study.py`) the ngspice settings tried on a run that aborts at 125 C. `doc/tspc_sizing.rst` (generated by `ogee sizing report`) gives the sizing study of og_tspc_dff_2. `doc/select_driver_study.rst` (generated by `ogee select-driver report`) gives the study of the bus driver and the select against the kit. `doc/block.rst` describes the prescaler block and its checks. `doc/design_review.rst` keeps the findings of the design reviews of the plan, each with the test or run that covers it, and says which of those are not built yet.
