# gridrail

gridrail characterises the multi-supply low-power cells of sky130_fd_sc_hd in ngspice 45 with the sky130A device models. Every rail of a cell is driven by a source of its own, named after the netlist pin, and the Liberty it writes keeps each rail as a supply with its pg_pin group, related_power_pin and level-shifter or isolation attributes. The plan is the architecture document of the group; its section numbers are cited below.

## 1. Set-up

Two commands set up a fresh machine. Both run from the project's root.

| command | does |
|---|---|
| `make` | makes the virtual environment .venv, writes the netlists and characterises the CI corners into build/lib/CORNER/ |
| `make test` | everything `make` does, then check-netlists, check-map, `make law`, check-law, `make datasheet`, check-datasheet, `make views`, check-specify, check-sdf, check-paths, the tests, check-pending and check-reports |

`.ci/run` installs the Debian packages it needs, checks the tools below, runs `make test` and then `signoff run signoff/gridrail.toml`. It prints signoff/pending and fails on any verdict but SIGNOFF PASS or SIGNOFF OPEN. A cold clean clone of commit dc79cbe held to 2 cores took 1630 s through `.ci/run`, of which `make test` took 1273 s and signoff 354 s, in the run that doc/results.md names.

The tools below come with the machine and are not installed by the project. A missing one stops `.ci/run` with a message that names it.

| tool | used for |
|---|---|
| ngspice 45 | every measurement |
| netgen | check-netlists |
| yosys 0.69 | check-map, and read by signoff |
| sta (OpenSTA 3.1) | the SDF of `make views`, check-sdf and check-paths, and read by signoff |
| iverilog and vvp (Icarus Verilog 13) | check-specify, check-sdf and the tests of the Verilog models |
| signoff | the project's sign-off |
| sky130A in $PDK_ROOT | models, SPICE and CDL netlists, shipped Liberty headers and grids, LEF areas |

The Python packages are those of requirements.txt, installed from PyPI into .venv. All eight packages the plan names are served there, so none is replaced. The package is not installed, so a patched copy of the project runs its own code. It runs from the project's root as `.venv/bin/python -m gridrail`, and the machine's own python3 lacks its packages.

The example below characterises one cell at one corner on a fresh clone, from the project's root.

| command | does |
|---|---|
| `make venv` | makes .venv from requirements.txt |
| `.venv/bin/python -m gridrail --cell lpflow_inputiso1n_1 netlist` | writes the cell's netlist |
| `.venv/bin/python -m gridrail lib --cell lpflow_inputiso1n_1 --corner tt_025C_1v80` | characterises the cell at the corner and writes its Liberty |

Its files land in build/ as the table below gives.

| file | holds |
|---|---|
| build/netlists/sky130_fd_sc_hd__lpflow_inputiso1n_1.spice | the cell's netlist |
| build/results/tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso1n_1.json | the cell's results at the corner, which the writers read |
| build/cells/tt_025C_1v80/sky130_fd_sc_hd__lpflow_inputiso1n_1.lib | the cell's Liberty at the corner |
| build/lib/tt_025C_1v80/gridrail__tt_025C_1v80.lib | the corner library, merged from every per-cell file of the corner |
| build/reports/tt_025C_1v80/tables.csv | each table's size, added points and worst shares of the bound |
| build/pending/tt_025C_1v80 | the corner's pending rows, none here |
| build/cache/ | one entry per deck run, 6 here |
| build/locks/tt_025C_1v80.lock | the corner's lock |

On a clean clone of commit 3b284f2 held to 2 cores by `taskset -c 0,1`, with an empty HOME and an empty cache, `make venv` took 32 s, and the lib command took 41 s of wall time and 70 s of user CPU. Another run shared the machine's other cores at the time.

## 2. Sign-off

`signoff` is a tool the project needs and does not write. Only a last line SIGNOFF PASS is signed off. CI runs `signoff run signoff/gridrail.toml` whole on the libraries it has just built. The configuration includes signoff/gridrail.limits.toml, a copy of the locked limits that signoff compares with the lock itself.

Open items stand in signoff/pending, one row each, and CI prints them. The list holds every part of the plan not built yet. build/pending is a folder with one file per corner, build/pending/CORNER. gridrail writes a row there for each cell left out of the corner and each arc whose table misses the bound of the architecture document, section 7, after refinement, and `make test` fails when a file of build/pending holds a row that signoff/pending lacks. check-pending also fails on a row keyed on an accuracy check, as the table of own checks below gives.

## 3. Products

Each product has a make target.

| target | writes |
|---|---|
| `make netlists` | build/netlists/CELL.spice, the kit subcircuit with the lower-rail join of lsbuf_lh_isowell_4 |
| `make lib` | build/cells/CORNER/CELL.lib, one file per cell, merged into build/lib/CORNER/gridrail__CORNER.lib |
| `make views` | build/views/CORNER/gridrail_cells.v, the Verilog models of each CI corner, from its results, and the SDF of tests/cases/design/gridrail_paths.v at tt_025C_1v80_1v20 with its header |
| `make samples` | copies build/cells into libs/, and the views of tt_025C_1v80_1v20 and tt_025C_1v80_1v20_ka1v40 with the SDF and its header into views/, the committed samples that signoff's rebuilt check compares |
| `make check-netlists` | netgen against the kit CDL, reports in build/netgen |
| `make check-map` | the design tests/cases/design/gridrail_crossing.v mapped by Yosys and abc with each corner's library, script and log in build/checkmap/CORNER |
| `make law` | the device, chain and per-arc sweeps, their laws and the study prediction in build/results/law, and doc/fit_report.md |
| `make check-law` | `make law`, then every device fit, chain law and per-arc law held to its held-out points |
| `make pairs` | the delay of every arc and edge at every legal pair of its cell's own rails, in build/results/pairs |
| `make datasheet` | `make law` and `make pairs`, then doc/datasheet/CELL.md with its PNG plots, one datasheet per cell |
| `make check-datasheet` | `make datasheet`, then the rendered datasheet of lsbuf_lh_isowell_4 held to ngspice at one rail pair |
| `make check-specify` | `make views`, then the specify paths of tt_025C_1v80_1v20 and tt_025C_1v80_1v20_ka1v40 played in Icarus, reports in build/reports/CORNER/specify.csv |
| `make check-sdf` | `make views`, then the SDF of the path design read back by OpenSTA and annotated in Icarus at tt_025C_1v80_1v20, report in build/reports/CORNER/sdf.csv |
| `make check-paths` | `make lib`, then every path of the path design in OpenSTA against ngspice at tt_025C_1v80_1v20, report in build/reports/CORNER/paths.csv |
| `make check-pending` | build/pending against signoff/pending |
| `make check-reports` | doc/fit_report.md and every file under doc/datasheet against git HEAD, their run tables apart |
| `make bench` | nothing yet; it stops with a message, since signoff/pending still holds plan:bench |

The CI corners are tt_025C_1v80, tt_025C_1v80_1v20 and tt_025C_1v80_1v20_ka1v40. A corner name gives the process, the temperature and VPWR, then VIN for LOWLVPWR and VPWRIN where it differs from VPWR, then KAPWR after `ka` where it differs from VPWR. So tt_025C_1v80_1v20 has LOWLVPWR and VPWRIN at 1.20 V and VPWR and KAPWR at 1.80 V, and tt_025C_1v80_1v20_ka1v40 has KAPWR at 1.40 V, so that all three rails differ and a well or source on the wrong rail shows.

Each cell description declares the range of every power rail it has, from 1.20 V to 2.10 V for the five cells, the kit's input_voltage_range of its shifters. The low-to-high shifter also needs VIN no higher than VPWR. A cell outside its ranges is left out of the corner with a present row in build/pending before any deck runs, and a corner with no cell inside its ranges stops with an error. A temperature outside the models' -40 C to 125 C is marked as extrapolated on stderr and in the Liberty header. The results store records the mark beside the corner, and the Verilog header, the SDF's companion header and the datasheet each give it in one line.

While `gridrail lib` runs, each finished deck prints one line on stderr with its round and retry, its count in the round, its cell, corner, arc and input edge, and whether ngspice or the cache gave it. `--quiet` silences these lines but not errors. Both `--quiet` and `--cell` may stand before or after the verb, and cells named in both places add up. A cell is named in full or without its prefix sky130_fd_sc_hd__ (lpflow_inputiso1n_1), and an unknown name stops gridrail with a list of the cells. The law, its report, check-law, the rail pairs, the datasheet, check-datasheet, check-map, the views, check-specify, check-sdf, check-paths and check-reports cover every cell and take no `--cell`. `--jobs` defaults to the CPUs the process may use, so `taskset -c 0,1` gives two, and every verb refuses a value below 1 before it reads anything. `gridrail lib` writes the netlists it lacks, as `gridrail views` does. The header of a Verilog view and of an SDF names the command that wrote it, word for word.

Each per-cell Liberty file names its library after the corner and the cell's short name, gridrail__tt_025C_1v80__lpflow_inputiso1n_1 for the example of section 1, so that OpenSTA reads the five files of a corner together without a warning. The merged library keeps the corner's name, gridrail__tt_025C_1v80. The merge takes per-cell headers that differ in the library name alone and refuses any other difference.

One run at a time writes a corner. Characterisation runs outside any lock, and the run then holds build/locks/CORNER.lock from reading the corner's old files to the end of their replacement, so a second run of the same corner prints one line saying that it waits and then merges its cells with the first run's. `gridrail merge` and `gridrail views` take the same lock. Each run stages its files beside their targets under names that carry its process id, .NAME.PID.TOKEN.new for the new file and .NAME.PID.TOKEN.old for the old one while they swap. Decks run in folders under build/run that go at the end of each call.

A run that is killed leaves its staged files behind. Once the next run of the corner holds the lock, it removes those of every process that no longer runs from the corner's folders under build/results, build/cells, build/lib, build/reports and build/views and from beside its file in build/pending, and says how many and where in one line on stderr. A run that died before all its new files were in may have left an old file as the only copy of its target, and that file goes back in place instead, named in the same line. The staged files of a live process stay.

`gridrail lib` writes build/results/CORNER/CELL.json for every cell it characterises or leaves out, in the same replacement as the Liberty. The file holds the corner's process, temperature and rails, the kit header it read, each arc's tables of delay and transition by output edge with its reference point and the delay and transition there, the pin capacitances, and the verdict of the cell and of each arc, written or left out with its reason and measured error. A cell left out before any deck ran has no tables. The Liberty and the Verilog models render from these files alone, and the reader stops, naming the file and field, on a missing or truncated file, a missing or unknown field, a value that is not a finite number, an index out of order, a reference point off the grid or a stored reference value that differs from its table.

`gridrail views --corner CORNER` writes build/views/CORNER/gridrail_cells.v from the corner's results. When any cell's results are missing it characterises the corner first, from the cache where it can. The models follow the kit's own Verilog in libs.ref/sky130_fd_sc_hd/verilog in module names, port order and timescale, so each cell is a module under the kit's name with the kit's port order, which the cell description gives as verilog_ports, under `` `timescale 1ns / 1ps``. The power pins are ports only under `` `ifdef USE_POWER_PINS``. These ports carry no function. A model drives its function with any of its rails at 0, where the kit's models drive x, so only the Liberty's power_down_function describes a rail that is off. The function comes from the cell description, and the specify block uses the kit's polarity operators, (A +=> X) and (SLEEP -=> X). Each path holds the arc's rise and fall delay at its reference point as min:typ:max with all three equal. The header comment names the generator, the corner, every rail's value, the reference point and delay of every arc and edge, and every cell and arc left out. A left-out arc has no path. A left-out cell is a module under the kit's name whose initial block calls $fatal at time 0 with the corner and the reason, so a design that uses it stops instead of running on zero delays.

The file defines the kit's include guard of each of its cells at its top, such as SKY130_FD_SC_HD__LPFLOW_ISOBUFSRC_4_V, and does not wrap its own modules in them. A design that holds other hd cells reads this file ahead of the kit's Verilog, so that its modules stand and the kit's are skipped. Read after the kit's file, Icarus stops on the duplicate modules. Icarus elaborates every module that nothing instantiates as a top, and the kit's Verilog does not elaborate that way, so compile with `-s` naming the design's top. A left-out cell's module would otherwise stop the run even when unused.

`gridrail views --corner CORNER --design FILE` also writes the SDF 3.0 of a structural Verilog design at the corner's supply set. The options are given below.

| option | default | gives |
|---|---|---|
| `--design FILE` | none, and no SDF without it | the design, whose instances are of gridrail's cells and of cells whose libraries are named |
| `--top NAME` | the design file's name without .v | the top module that OpenSTA links |
| `--liberty FILE` | none | a library of the design's other cells, read after gridrail's; repeatable |
| `--slew NS` | 0.1 | the input slew on every input port, set_input_transition, inside the tables' slew index |
| `--load PF` | 0.01 | the load on every output port, set_load, inside the tables' load index |

gridrail computes no delay of its own for SDF. It renders a Tcl script from templates/sta/sdf.tcl.j2 that reads gridrail's library of the corner first and each named library after it, links the design, states the slew and load, and runs write_sdf -include_typ -digits 6. Icarus reads the typical field and ignores an SDF whose typical field is empty, and six digits keep a path within the round trip's 0.1%. The SDF lands in build/views/CORNER/TOP_slew_SLEWns_load_LOADpF.sdf, so its name states the slew and load, and its companion header beside it, TOP_slew_SLEWns_load_LOADpF.header, names the design, the corner, every rail's value, the slew, the load, each library with the instances it timed, and the cells left out at the corner. SDF's VOLTAGE field holds VPWR alone, so the header is where the other rails stand. gridrail drops the SDF's DATE line, the time of the run, so that a rebuild is the same file. OpenSTA's script and log stay in build/sta/CORNER.

The first library that holds a cell times its instances, so gridrail's library times the five cells even when a named library holds them too, as the kit's does. gridrail does not judge whether a named library's voltage matches the rails of the instances it times, and the header says so. The kit ships tt Liberty at 1.80 V only. A design with other cells must therefore name a library for them, and that library should be characterised at the rails those instances run on. `gridrail views` stops with a non-zero exit, writing no SDF and keeping the one before, naming each instance whose cell is left out at the corner, each instance that OpenSTA made a black box of, and each instance of gridrail's cells that another library timed. OpenSTA would otherwise write the neighbours' delays from an ideal edge.

OpenSTA extrapolates past the last index of a table, and below the first, without a message. A 2 ns slew on tables that end at 1.5 ns gave isobufsrc_4's SLEEP to X fall -0.032 ns that way. `gridrail views` therefore refuses a slew or load outside the index range of the tables it would use, before any file is replaced, with a line for each cell that names the range. The tables it would use are every written table of each of gridrail's cells that the design instantiates, read from the results. At every CI corner they run from 0.01 to 1.5 ns of slew and from 0.0005 pF of load, and the path design's loads end at 0.128184 pF, the tap shifter's last index. The tables of a library named with `--liberty` are not held to the stated values.

A table can give a negative delay inside its range, since isobufsrc_4's SLEEP to X fall holds -0.0073 ns at 1.5 ns and 0.0005 pF. `gridrail views` also stops on any negative or non-finite delay in the SDF that OpenSTA wrote, naming the instance, the entry, the edge and the value, and keeps the SDF and header before. So the path design is refused at a slew of 1.5 ns, while tests/cases/design/gridrail_clamped.v, the path design without isobufsrc_4, is written at both ends of every index. A timing check's limit is no delay, and a negative hold passes.

Icarus's SDF reader takes a name equal to one of its SDF keywords, in any case, for that keyword, and then fails the file. OpenSTA's reader does the same with its own keywords in the case given, so HOLD is a keyword to it and hold is a name. Both read a name that begins with a digit as a number. OpenSTA writes every name bare that holds only letters, digits and underscores, and has no option to escape it, so it cannot read back its own SDF of an instance named PORT or 1x. `gridrail views` therefore reads the SDF that OpenSTA wrote and gives each such instance, port, pin and net name the SDF escape, \hold for hold, which both tools read as the name. Each level of a hierarchical name is escaped on its own, as in u1/\setup, and a bus bit before its index, as in \hold[1]. A name that merely holds a keyword, such as holder, stays as written, and so do the SDF's own words. The header lists every escaped name under Escaped names. tests/cases/design/gridrail_keywords.v, whose instances are named hold, setup and width, is written with \hold, \setup and \width and passes check-sdf, and its instance holder stays bare.

The keywords of Icarus are those of the SDF standard in its lexer, given in the table below. It reads the standard's other words as names.

| entries | keywords |
|---|---|
| header | DELAYFILE, SDFVERSION, DESIGN, DATE, VENDOR, PROGRAM, VERSION, DIVIDER, VOLTAGE, PROCESS, TEMPERATURE, TIMESCALE |
| cells and delays | CELL, CELLTYPE, INSTANCE, DELAY, ABSOLUTE, INCREMENT, IOPATH, COND, CONDELSE, INTERCONNECT, PATHPULSE, PATHPULSEPERCENT |
| timing checks | TIMINGCHECK, SETUP, HOLD, SETUPHOLD, RECOVERY, REMOVAL, RECREM, WIDTH, PERIOD |

OpenSTA's keywords are the same words in upper case, but for PATHPULSE and PATHPULSEPERCENT, and the eight words in the table below in the case given.

| entries | OpenSTA's other keywords |
|---|---|
| delays | INCREMENTAL, RETAIN, PORT, DEVICE |
| timing checks | SKEW, NOCHANGE |
| edges | posedge, negedge |

Two places take no escape. OpenSTA copies the condition of a delay or timing check from the sdf_cond of the Liberty and matches it by its text when it reads the SDF back, and it keeps the backslash as part of a timing check's port that stands right after its condition. A name in either place that Icarus misreads stops `gridrail views`, which names the instance, the name and the keyword, writes no SDF and keeps the one before. tests/cases/design/gridrail_condition.v is refused so, since the gate of tests/cases/sta/gridrail_condition.lib holds its A to X delay under hold == 1'b1. A name there that only OpenSTA misreads stays bare and is read by both.

tests/cases/design/gridrail_paths.v is the path design of check-sdf and check-paths. It holds the five cells alone, so a check of its paths sees gridrail's tables and no kit table. A port in the VIN domain runs through lsbuf_lh_isowell_4, isobufsrc_4, inputiso1n_1 and clkbufkapwr_1, and a second port through lsbuf_lh_hl_isowell_tap_1. The enable pins SLEEP and SLEEP_B have ports of their own. Every output drives an input of the same rail only where KAPWR equals VPWR, so its SDF and checks run at tt_025C_1v80_1v20. views/tt_025C_1v80_1v20 holds its SDF and header, generated by `make samples`.

signoff reads the models of tt_025C_1v80_1v20 as the Verilog of every corner, since its verilog key names one file. check-specify holds the views of tt_025C_1v80_1v20 and tt_025C_1v80_1v20_ka1v40 to the Liberty of their own corner.

gridrail stops with one line that names the path, and writes nothing, when an output path is a folder or lies below a file, and when a folder cannot be written. A cell description is read strictly. An unknown table or key of cells/CELL.toml stops gridrail naming the file, the table and the key, a misspelt required key names the arc, pin or pg_pin it belongs to, and the Liberty attributes of [attributes] and of an input pin's attributes must be ones the writer knows. Every output needs a function and a power_down_function.

The datasheet follows the architecture document, section 9. `gridrail pairs` runs the reference-point delay of every arc and output edge at every legal pair of the cell's own rails, at tt and 25 C. The rails of a pair are those the cell description declares a range for, each at 1.20, 1.40, 1.60, 1.80, 1.95 and 2.10 V inside its range and at both ends of it. The table below gives them.

| cell | rails of a pair | legal pairs |
|---|---|---|
| lpflow_lsbuf_lh_isowell_4 | VPWR and LOWLVPWR, LOWLVPWR no higher than VPWR | 21 |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | VPWR and VPWRIN | 36 |
| lpflow_clkbufkapwr_1 | VPWR and KAPWR | 36 |
| lpflow_isobufsrc_4 | VPWR | 6 |
| lpflow_inputiso1n_1 | VPWR | 6 |

One deck per cell, arc and input edge holds every pair, rendered from templates/decks/sweep.sp.j2 with each rail of the pair a parameter of its own, so 14 decks cover the five cells. Every pg_pin whose voltage follows a rail of the pair takes it, as in a supply sweep. The kit header and the reference points are those of tt_025C_1v80. A point whose output has not crossed runs again four times longer, three times at most, and one that never crosses is recorded as not switching, never as a value. build/results/pairs/CELL.json holds each cell's pairs, and its reader stops, naming the file and field, on a missing or truncated file, a missing or unknown field, a value that is not a finite number and a pair given twice.

The worst delay of an arc is the largest over its pairs and both output edges. On a tie the first pair in the file's order stands, and the rise before the fall. It is refused when a corner of the cell's declared ranges is missing from the pairs, when a pair is not legal and when a legal pair did not switch.

`gridrail datasheet` writes doc/datasheet/CELL.md and one PNG plot per rail of its pairs, from the pairs, the laws of build/results/law and the cell description. Each datasheet gives the run of its pairs and laws, the pins, the supplies with their declared ranges, the function and attributes, the delay over rail pairs, the worst delay, the plots of delay against each rail, and the law sweep's delays outside the declared range. The plots use matplotlib's Agg canvas without the software stamp, so a rebuild is byte-identical, and each stays under 100 KB. A rail with no law, VPWR on clkbufkapwr_1, gets the measured pairs and their spread. Every file of the folder that no cell writes any longer is removed.

## 4. Method

Decks are the jinja2 templates in templates/decks. They run the netlists of `make netlists`, the kit's SPICE subcircuits, which list the transistors alone with no layout parasitics. Every table and every delay of the datasheets therefore leaves out the capacitance and resistance of the layout's wiring. Extracted netlists are not characterised yet. One deck runs every point of a table in one ngspice process, so the models load once per table. Delay runs from the input's 50% of its own rail to the output's 50% of its own rail. Transition is the 20% to 80% time divided by slew_derate_from_library. The input edge is the library's driver waveform named ramp. Thresholds, units and the waveform come from the header of the kit's shipped Liberty of the same process at the nearest voltage, and the grids start from the same file's index_1 and index_2 of the cell and arc. No table value of a shipped Liberty is read.

A deck does not load the kit's whole combined sky130.lib.spice. From the library's section of its process it takes the .param lines and the includes of parameters_fet, parameters_res, parameters_cap, models_global and models_fet, read from the section's own text. Those hold every device of the five cells and of the law's device and chain decks. tests/test_models.py finds one delay of every cell equal, to the last printed digit, through this block and through the whole library at tt, ss and ff. signoff simulates with the whole library.

A table's grid is judged between its points by direct runs at the midpoint of every interval, on each grid line of the other axis, and at the centre of every cell. Where bilinear interpolation misses such a run by more than half of the bound of the architecture document, section 7 (5% or 2 ps, the larger), the grid gains points. A midpoint splits its own interval. A centre splits the axis whose split brings its point within half the bound, judged from the midpoints of its cell, and both axes where neither alone does. Each axis gains at most six points, a count. build/reports/CORNER/tables.csv gives every table's size, the points it gained and the worst midpoint and centre of the final grid as shares of the bound. Its rows are sorted by cell, arc and output edge, so a rerun writes the same bytes whatever the order in which the cells ran.

Every table shape has a lu_table_template of its own, named as the kit names del_1_7_7 (slew rows, then load columns), so a refined 9 by 7 table points at del_1_9_7. abc stops with an assertion on a table whose index size differs from its template's. Each per-cell file holds the templates of its own tables, and the merge takes their union, refusing one name with two bodies and any other difference of header. `gridrail lib` replaces a corner's per-cell files, merged library, table report and pending rows all at once, so an interrupt or a failure while writing leaves the files of the run before. Ctrl-C stops any verb with one line that names the verb and what was replaced, and exit status 130.

Runs are cached in build/cache under the SHA-256 of the deck, with the path of each included file replaced by the key of that file, and with the .spiceinit and the ngspice version string. Each entry holds its own key and a SHA-256 digest of its rows. An entry whose key or digest disagrees, that is cut short or lacks a field, or whose rows do not fit the deck stops gridrail with a message that names the entry and the deck. A failed measure, a garbled output or an ngspice error stops gridrail with a message that names the deck, and saves the deck and its output under build/failed. A transition of a table that is not positive stops gridrail too, naming the deck and point, and is never written. A delay may be negative, where a slow input edge lets the output cross its threshold first, as in the kit's own tables.

The supply law follows the architecture document, section 6, and the study Verification of the Alpha-Power Law by a CMOS Inverter Chain, sections IV and V. `gridrail law` sweeps Id against Vgs for nfet_01v8, pfet_01v8 and pfet_01v8_hvt (W 1 um, L 0.15 um, Vds 0.90 V, tt, 25 C) from 0 to 2.00 V in 10 mV steps, one deck per device. It sweeps a five-stage chain of nfet_01v8 and pfet_01v8 inverters, 10 pF on every stage, from VDD 2.00 V down to 0.50 V in 0.05 V steps, one deck per VDD, and takes tPHL and tPLH at the third stage. The chain runs from the top down, because each point's stop time is 20 times the larger delay at the point above. An edge that has not crossed 50% by its stop time runs again, four times longer each time and three times at most, and one that never crosses is recorded as not switching. A failed delay whose output had passed 50% stops gridrail.

Every arc and output edge of the five cells is swept at its reference point, the fourth entry of the kit's index_1 and index_2 of that cell and arc, taken for both edges. Refinement only inserts points, so the reference point stays a grid point of every written table. The sweep runs the arc's input-side rail, the related_power_pin of its input, from 2.00 V down to 0.60 V in 0.05 V steps at tt_025C_1v80, with the other rails at that corner's values. A sweep starts at the highest value of its axis at which the cell is legal at the sweep's corner, by the cell's own rail ranges and rules, so lsbuf_lh_isowell_4, whose LOWLVPWR may not pass VPWR, sweeps LOWLVPWR from 1.80 V; a law whose cell is legal at no value of its axis stops gridrail. Every pg_pin whose voltage follows the rail moves with it, so VPB moves with VPWR and, in clkbufkapwr_1, with KAPWR. The two shifters' arcs are also swept against VPWR from 2.00 V down to 1.20 V with their input rail at 1.20 V. One deck per arc, edge and rail holds every point, and the inputs and thresholds of each point follow its own rails. The first run of a point lasts as long as a table deck's. A point whose output has not crossed runs again, at least 20 times the delay at the nearest switched point above and four times longer at each retry, three times at most. The output level just before the input edge tells a cell that never switched from one still on its way, and a point that never crosses is recorded as not switching.

Each law is fitted with lmfit. Id = K (Vgs - Vth)^alpha for a device, and t = K V / (V - Vth)^alpha for each chain delay and each arc's delay with all three parameters free. Training and held-out points alternate from the top of the axis, so the devices train on the even 20 mV steps and the chain and the arcs on 2.00, 1.90 V and so on, or 1.80, 1.70 V and so on for a sweep from 1.80 V. The first window holds the training points in the top quarter of the axis from the sweep's top, 2.00 V down to 1.50 V for a sweep from 2.00 V and 1.80 V down to 1.35 V for one from 1.80 V. It grows one training point at a time, with residuals relative to the measured value, until a training residual passes half the bound. The law of the last window that held is written with its growth floor. The study's prediction, tPHL from the NMOS fit and tPLH from the PMOS fit with K alone fitted, is written beside the chain laws and reported, not gated. law/floors.toml holds the floor of each device fit and chain law, committed from the first measured run. Each per-arc law takes the required floor of its cell description, 1.20 V for every arc of the five cells.

## 5. Own checks

The checks below are the project's own and run in `make test`.

| check | fails on |
|---|---|
| check-netlists | a characterised netlist that netgen does not match with the kit's CDL, sizes included |
| check-map | a written library that Yosys and abc cannot map a design with, as described below |
| check-law | a device fit, chain law or per-arc law whose held-out points down to its floor miss the bound, as described below |
| check-specify | a specify delay in Icarus off the Liberty by more than 1 ps or off ngspice by more than the bound, and a view read wrongly beside the kit's Verilog, as described below |
| check-sdf | an SDF that OpenSTA reads with a message or whose paths move by more than 0.1%, or that Icarus annotates off OpenSTA's arrival by more than 1 ps per cell, as described below |
| check-paths | a path of the path design whose OpenSTA delay is more than 10% off an ngspice run of the same path, as described below |
| check-datasheet | a datasheet without its tables or plots, or whose rise, fall or worst delay of lsbuf_lh_isowell_4 is more than 5% or 2 ps off ngspice, as described below |
| check-pending | a row of build/pending that signoff/pending lacks, or a row of signoff/pending keyed on an accuracy check |
| check-reports | a regenerated doc/fit_report.md or file of doc/datasheet that differs from git HEAD outside its run table |

check-map follows the architecture document, sections 7 and 9. For each corner it reads the written library and the kit's hd Liberty of the same header file with the five cells cut out, a copy kept in build/checkmap/CORNER. The design places a level shifter on each input crossing, isolation on each output of the block that may sleep and the always-on buffer on the wake path, around a 2-bit adder and comparator that abc maps. The kit's other lpflow cells are dont_use. A corner fails on any Yosys warning or error, an abc assertion, a non-zero exit or a missing ABC RESULTS line. It fails too when the library, the design or yosys is missing, and when a written cell's area in `stat -liberty` differs from its written area at the sixth decimal that `stat -json` prints. abc prints the two warnings below on every run with the kit's hd library, and only these two texts are allowed.

| allowed abc line |
|---|
| `ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").` |
| `ABC: Warning: Detected 9 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").` |

check-law reads each law's fit file and its sweep from build/results/law and the floors from law/floors.toml. It refits the law on the sweep's training points down to the committed floor of a device fit or chain law, or the required floor of a per-arc law. Every held-out point from the top down to that floor must lie within the bound of the architecture document, section 7, under the refit law and under the written one. The bound is 5% of Id for a device and 5% or 2 ps, the larger, for a delay. A law fails when a held-out point misses, when its range holds fewer than five held-out points, when its first window already missed so that it has no range, when a point above the floor did not switch, when a per-arc law's sweep names another rail, cell, arc, edge or corner, when it does not start at the law's legal top (the message gives its first point and that top), and when its fit file or sweep is missing, garbled, lacks a field or disagrees with the other. Each PASS line gives the committed or required floor and the growth floor side by side. `gridrail fit-report` reads every fit and sweep through check-law's reader. It stops, naming the law, when a device fit or chain law fails check-law at its committed floor, while a per-arc law that misses stays in its cell's section with check-law's message. A fit that lmfit cannot finish, or whose parameters are not finite, stops gridrail with a message that names its sweep.

check-specify follows the architecture document, sections 7 and 9, at tt_025C_1v80_1v20 and tt_025C_1v80_1v20_ka1v40. It reads the view and the corner's written library, the library with liberty-parser. The reference point of each arc comes from the kit's Liberty, the fourth entry of its index_1 and index_2, and not from the view. A testbench from templates/verilog/testbench.v.j2 plays both input edges of every arc of every cell in Icarus (`iverilog -gspecify -Ttyp`, then `vvp -n`). Each output edge's delay must equal the Liberty's cell_rise or cell_fall at the reference point, chosen by the output edge, within the 1 ps step of the timescale. The check fails when a testbench line never prints or does not read, when the view's header names two points for one arc or a point other than the kit's, and when the view holds a cell or arc that the Liberty lacks or the reverse. One ngspice deck per cell then runs every arc and input edge at its reference point from templates/decks/confirm.sp.j2, and each delay must lie within 5% or 2 ps, the larger, of it. build/reports/CORNER/specify.csv gives every delay from Icarus, the Liberty and ngspice.

check-specify also renders a view from a copy of the corner's results in which the first cell of the set, clkbufkapwr_1, is left out. Compiled ahead of the kit's Verilog with a bench that uses that cell, the run must stop at time 0 with the cell's $fatal message. Compiled after the kit's Verilog, Icarus must fail with its duplicate-module error for every cell of the view.

check-sdf follows the architecture document, sections 7 and 9, at tt_025C_1v80_1v20. It renders templates/sta/paths.tcl.j2, which reads gridrail's library of the corner and the path design, states the same slew and load as the SDF, and prints the slowest path from each input port and edge to each output port, first without the SDF and then after read_sdf. A stated slew or load outside the tables of the design's cells is refused as `gridrail views` refuses it, before any path is judged. Any message of OpenSTA fails the check, so an error or a warning on the library, the design or the SDF does. Every path that the cells' arcs join from an input port to an output port must be there in both sets, and each annotated arrival must lie within 0.1% of the plain one. A testbench from templates/verilog/sdf_testbench.v.j2 then annotates the SDF onto the corner's Verilog models with $sdf_annotate (`iverilog -gspecify -ginterconnect -Ttyp`, then `vvp -n`). For each path it holds the other input ports at the levels under which the start edge reaches the end, found by trying every level through the cells' functions, and toggles the start. Each delay must lie within 1 ps per cell on the path of OpenSTA's annotated arrival, since Icarus rounds each annotated delay to the 1 ps step. Icarus may print only the testbench's lines, one "Chosen value not defined" line on each of the SDF's VOLTAGE and TEMPERATURE lines, whose typical fields OpenSTA leaves empty, and its `$finish` line. Any other line, a path line missing or printed twice, a wrong end edge and a non-zero exit fail. OpenSTA writes each typical value as the mean of min and max, which differ where a pin's slew depends on which input switched, while its max-path arrival takes max. At tt_025C_1v80_1v20 that difference stays under 1 ps per cell. build/reports/CORNER/sdf.csv gives every path's plain, annotated and Icarus delay, and the work files stay in build/check-sdf/CORNER. The round trip judges OpenSTA against itself, so a wrong table value is caught by check-specify and check-paths.

check-paths follows the architecture document, sections 7 and 9, at tt_025C_1v80_1v20. OpenSTA reads gridrail's library of the corner alone, with no SDF, and prints every path of the path design as check-sdf's script does, keeping its script and log in build/check-paths/CORNER. A stated slew or load outside the tables of the design's cells is refused as `gridrail views` refuses it, before any deck runs. Each path and start edge becomes one ngspice deck from templates/decks/path.sp.j2 that runs the whole design from the cells' characterised netlists, lsbuf_lh_isowell_4 with its joined rail. Every rail has a source of its own at the corner's value, one per voltage name, so clkbufkapwr_1's VPB sits on the KAPWR source. The start port follows the library's driver waveform at the stated slew, the other input ports hold the levels under which the start edge reaches the end, and every output port carries the stated load and nothing else. The delay runs from the start port's threshold of its own rail to the end port's threshold of its own rail. The stop time is a count, 1 ns and 25 ns per pF of the stated load for each cell on the path, and does not come from OpenSTA. OpenSTA's arrival must lie within 10% of the ngspice delay. A path also fails on any OpenSTA message, on a path that the cells' arcs join and OpenSTA lacks, and on an end that never crosses its threshold or crosses back, which names its final level and never becomes a value. A net whose pins lie on rails of different voltage at the corner is refused naming the net, so the path design cannot run at tt_025C_1v80_1v20_ka1v40. build/reports/CORNER/paths.csv gives every path's cells, OpenSTA and ngspice delays and error.

check-datasheet follows the architecture document, sections 7 and 9. It reads the rendered Markdown of doc/datasheet, not the results. Every datasheet must hold its table of delay over rail pairs and of worst delay, and link one plot per rail of its pairs, each a PNG under 100 KB. At VPWR 1.80 V and LOWLVPWR 1.20 V, where lsbuf_lh_isowell_4 rises in 0.255 ns and falls in 0.459 ns, the datasheet's rise and fall of A-X must lie within 5% or 2 ps of an ngspice deck from templates/decks/confirm.sp.j2, and so must its worst delay at the pair and edge it names. The check fails when ngspice's rise and fall there lie within the bound of each other, since a swap would then pass. The first value of the table of delays outside the declared range must equal the law sweep's value to the printed 0.1 ps.

check-reports runs last in `make test`, after `make law` and `make datasheet` have rewritten doc/fit_report.md and doc/datasheet. Each file must equal its version at git HEAD, but for the first table under the heading `## 1. Run`, which names the run that made it. A file that HEAD lacks, or that the tree lacks, fails, and so does a report with no run table and a folder that is no git checkout.

The accuracy checks of check-pending are signoff's reference and arcs and the project's check-law, check-paths, check-sdf and check-specify, named as the CHECK of a NAME:CHECK or NAME:CHECK:ITEM key. A row on one of them would turn a miss into SIGNOFF OPEN.

## 6. Layout

The files of the project lie as the plan's section 10 gives them. The package has a folder for each stage of the plan's section 1, and a folder imports only from the folders above it in the table below or from the package's root. tests/test_layout.py fails on any other import.

| path | holds |
|---|---|
| gridrail/ | the command (cli.py), the result types and their files (results.py), all-or-none replacement and corner locks (files.py), pending rows (pending.py), check_each, which every check uses (verdicts.py), and the one error (errors.py) |
| gridrail/kit/ | the kit's Liberty header (header.py), cell descriptions, corners, device models and the netlist stage |
| gridrail/measure/ | decks, the ngspice runner and its cache, tables and characterisation |
| gridrail/law/ | supply sweeps, device fits, the inverter chain, the rail pairs, check-law and the fit report |
| gridrail/views/ | the Liberty writer and merge, Verilog models, SDF through OpenSTA, the table range check and the datasheet |
| gridrail/checks/ | check-map, check-specify with its guard check and ngspice confirmation, check-sdf, check-paths, check-datasheet, check-reports and the Icarus runner |
| cells/ | one description per cell |
| templates/decks, templates/liberty, templates/verilog, templates/checkmap, templates/sta | jinja2 templates |
| law/ | floors.toml, the committed floors of the device fits and chain laws |
| signoff/ | gridrail.toml, the locked gridrail.limits.toml, pending |
| libs/ | committed Liberty samples, one file per cell and corner, generated by `make samples` |
| views/ | committed Verilog models of tt_025C_1v80_1v20 and tt_025C_1v80_1v20_ka1v40 and the path design's SDF and header at tt_025C_1v80_1v20, generated by `make samples` |
| doc/ | design_review.rst, results.md, fit_report.md (generated by `make law`), datasheet/ (generated by `make datasheet`) |
| tests/ | pytest; tests/cases for inputs the project writes, tests/faults for the planted faults |

doc/results.md reports the figures of the CI corners and the runs that made them.
