# gridrail results at the CI corners

## 1. Run

The CI time and the sign-off below come from one run of `bash .ci/run` on a clean clone of main at commit dc79cbe. The run had CI=true, an empty HOME and a copy of shared/ beside the clone, and `taskset -c 0,1` held it to 2 cores of a machine of this project's kind. No other run shared the machine. The Debian packages were already installed, and the Python packages came from PyPI with no cache. The committed doc/fit_report.md and datasheets are that run's.

The figures of sections 3 to 12 were read from the same kind of run at commit 2d5a61d, unless a section names another run, from its build/signoff/gridrail/report.json, its build/reports/CORNER/tables.csv, specify.csv, sdf.csv and paths.csv, its build/results/law and its build/results/pairs. The run of dc79cbe was compared with those files. Its report.json gave the same figures and the same items in every check but the faults, the four reports the same rows, and every file of build/results the same values, but for their format, their generator and the new field extrapolated. The figures therefore stand for both runs.

The run took the times below.

| step | seconds |
|---|---|
| `make test` (virtual environment, netlists, three corners, check-netlists, check-map, the law, check-law, the rail pairs, the datasheet, check-datasheet, the views and the SDF, check-specify, check-sdf, check-paths, 1696 tests and one listed miss, check-pending, check-reports) | 1273 |
| `signoff run signoff/gridrail.toml`, 13 faults included | 354 |
| whole run, package installs included | 1630 |

The modification times of the files each step wrote give the split of `make test` below, in seconds from the end of the virtual environment, about 53 s after `make test` began.

| step | seconds |
|---|---|
| netlists | 1 |
| tt_025C_1v80, cold | 425 |
| tt_025C_1v80_1v20, from the cache where its cells' rails equal tt_025C_1v80's | 116 |
| tt_025C_1v80_1v20_ka1v40 | 17 |
| check-netlists and check-map | 7 |
| the law and its fit report | 117 |
| the rail pairs | 36 |
| the datasheet | 10 |
| check-datasheet, the views, check-specify, check-sdf and check-paths | 22 |
| the tests | 466 |

The run of 2d5a61d took 1640 s, with 1277 s for `make test` and 357 s for signoff. The 208 tests added since took about 51 s more. The cold corner ran decks of the same text in 49 s less, so that difference is the machine's spread. signoff ran four more faults in 3 s less.

The listed miss is tests/test_sdf.py::test_path_design_at_the_last_slew_index_is_written. isobufsrc_4's own SLEEP to X fall table holds -0.0073 ns at a slew of 1.5 ns and a load of 0.0005 pF, so the path design's SDF at the last slew index holds a negative delay and `gridrail views` stops on it. tests/test_sta.py::test_paths_run_says_nothing, the listed miss of the run of 2d5a61d, passes since each per-cell file names a library of its own.

## 2. Sign-off

The run ended SIGNOFF PASS at the three CI corners. The checks and their items are listed below.

| check | items passed | of |
|---|---|---|
| lock | 2 | 2 |
| logic | 30 | 30 |
| liberty | 62 | 62 |
| arcs | 189 | 189 |
| reference | 1 | 1 |
| rebuilt | 19 | 19 |
| faults | 13 | 13 |

The median error of delays and slews against the kit's tables at tt_025C_1v80 is 12.25%, against a bound of 25% for plain netlists. tt_025C_1v80_1v20 and tt_025C_1v80_1v20_ka1v40 are not compared, since the kit ships Liberty at equal rails only.

## 3. Tables against ngspice

signoff's arcs check simulates each delay and slew table again at one grid point and at one point between grid points. The table gives the error of the written table against that run, as a share of the ngspice value, over the 28 items of each kind at each corner, computed from the table and ngspice values that each item's text prints to four digits. The bound is 5% or 2 ps, the larger.

| corner | points | median (%) | worst (%) | worst item |
|---|---|---|---|---|
| tt_025C_1v80 | grid | 0.15 | 0.46 | inputiso1n_1 slew A-X rise |
| tt_025C_1v80 | between | 0.69 | 2.01 | isobufsrc_4 delay A-X rise |
| tt_025C_1v80_1v20 | grid | 0.21 | 0.65 | isobufsrc_4 slew A-X rise |
| tt_025C_1v80_1v20 | between | 0.47 | 1.06 | inputiso1n_1 slew A-X fall |
| tt_025C_1v80_1v20_ka1v40 | grid | 0.25 | 0.72 | inputiso1n_1 slew SLEEP_B-X rise |
| tt_025C_1v80_1v20_ka1v40 | between | 0.34 | 1.48 | isobufsrc_4 slew SLEEP-X fall |

Pin capacitance is compared by signoff within a factor of 1.35 only. The measurement itself is held to 0.1% of a 5 fF input capacitor by tests/test_measure.py, which also holds delay to 0.2 ps of a 100 ps line and transition to 0.2% of the input slew.

## 4. Grids

Every table starts from the kit's 7 by 7 grid of its cell and arc, and is judged at every interval's midpoint and every cell's centre. Each axis gains at most six points. The table below gives the grids that gained points at tt_025C_1v80, with the worst midpoint and centre of the final grid as shares of the bound. tt_025C_1v80_1v20 gave the same grids. At tt_025C_1v80_1v20_ka1v40, clkbufkapwr_1 kept 7 by 7 on both edges and the other tables were those of tt_025C_1v80_1v20.

| cell | arc | output edge | rows | columns | worst midpoint share | worst centre share |
|---|---|---|---|---|---|---|
| clkbufkapwr_1 | A-X | rise | 9 | 7 | 0.452 | 0.460 |
| clkbufkapwr_1 | A-X | fall | 8 | 7 | 0.362 | 0.417 |
| inputiso1n_1 | A-X | rise | 9 | 7 | 0.454 | 0.468 |
| isobufsrc_4 | A-X | rise | 9 | 7 | 0.391 | 0.388 |
| isobufsrc_4 | A-X | fall | 9 | 7 | 0.371 | 0.433 |
| isobufsrc_4 | SLEEP-X | rise | 9 | 9 | 0.406 | 0.437 |
| isobufsrc_4 | SLEEP-X | fall | 13 | 12 | 0.349 | 0.405 |

The centres grew three of these tables beyond what the midpoints alone had given them in the run of commit 97d00e4. isobufsrc_4 SLEEP-X rise grew from 7 by 7, isobufsrc_4 A-X fall from 8 by 7 and clkbufkapwr_1 A-X fall from 7 by 7. isobufsrc_4's SLEEP-X fall table gained six rows and five columns. No table stands at the limit of six on an axis with a share above half the bound. The other tables kept 7 by 7, with a worst midpoint share of 0.14 to 0.47 and a worst centre share of 0.15 to 0.48. No arc was left out, so build/pending holds no row at any corner.

Until commit 113cc70 an axis gained at most three points. In the CI run of commit 757ed1c, isobufsrc_4's SLEEP-X fall table stopped there at 10 by 10 at all three CI corners, with its worst midpoint at 0.652 and its worst centre at 0.781 of the bound. The table below gives the cost of the higher limit at tt_025C_1v80. Each column comes from a cold run of `gridrail lib --corner tt_025C_1v80 --jobs 2` held to 2 cores by `taskset`, each on an empty cache and a build folder of its own. The first ran commit f509a92 and the second commit 113cc70. CPU time is the cpuacct usage of a control group that held each run with all its ngspice processes. The two runs and other work shared the machine, so the wall times are less firm than the CPU times.

| figure | three points an axis | six points an axis |
|---|---|---|
| isobufsrc_4 SLEEP-X fall table | 10 by 10 | 13 by 12 |
| its worst midpoint and centre share | 0.652 and 0.781 | 0.349 and 0.405 |
| other tables | unchanged | unchanged |
| decks run | 26 | 27 |
| CPU time (s) | 528 | 572 |
| wall time (s) | 278 | 326 |

The limit of six cost 44 s of CPU time at tt_025C_1v80, 8% of the corner.

ff_100C_2v00_1v50_ka1v65 is a corner the project does not publish. The table below gives two runs of `gridrail lib --cell sky130_fd_sc_hd__lpflow_isobufsrc_4 --corner ff_100C_2v00_1v50_ka1v65 --jobs 2` there, each held to 2 cores by `taskset` on an empty cache.

| figure | commit f509a92, three points an axis | commit 113cc70, six points an axis |
|---|---|---|
| SLEEP-X fall table | 10 by 10 | 13 by 13 |
| its worst midpoint and centre share | 0.903 and 1.014 | 0.407 and 0.487 |
| SLEEP-X arc | left out, a centre 2.16 ps from ngspice against 2 ps | written |
| pending rows | 1 | none |
| CPU time (s) | 223 | 292 |

At six points the table stands at the limit on both axes, below half the bound.

## 5. Mapping

check-map mapped tests/cases/design/gridrail_crossing.v with each corner's library in Yosys 0.69 and abc. At each of the three corners the 9 instances of the five cells kept their written area, abc mapped 9 cells of the kit, and the kit's other 29 lpflow cells were dont_use. Only abc's two allowed warnings were printed.

## 6. Rails apart

The corner tt_025C_1v80_1v20_ka1v40 puts VPWR at 1.80 V, LOWLVPWR and VPWRIN at 1.20 V and KAPWR at 1.40 V. The table gives delays read from the written libraries at slew 0.122474 ns, a grid point of every table. The load is 0.016573 pF for lsbuf_lh_isowell_4 and 0.0080911 pF for clkbufkapwr_1, each the fourth entry of the kit's index_2 of that cell.

| cell | corner | cell_rise (ns) | cell_fall (ns) |
|---|---|---|---|
| lsbuf_lh_isowell_4 | tt_025C_1v80_1v20 | 0.2554 | 0.4587 |
| clkbufkapwr_1 | tt_025C_1v80_1v20 | 0.1359 | 0.1310 |
| clkbufkapwr_1 | tt_025C_1v80_1v20_ka1v40 | 0.2396 | 0.1944 |

A second ngspice deck, written apart from the templates, gave clkbufkapwr_1 the same 0.2396 ns rise and 0.1944 ns fall at KAPWR and VPB 1.40 V. It used the kit's whole model library, the kit's netlist and a straight ramp.

## 7. Model block

Each deck loads only its process section's .param lines and five model files rather than the whole combined library. The table gives two cold runs of `gridrail lib --jobs 2` held to 2 cores by taskset, each on an empty cache. The first ran main at commit fd43455, which loaded the whole library. The second ran the branch that brought the model block, commits c5052a3 and 9322baf, before its merge. Both wrote byte-identical Liberty. Other runs shared the machine at the time, so the wall times are less firm than the CPU times.

| corner | whole library, wall (s) | whole library, user CPU (s) | model block, wall (s) | model block, user CPU (s) |
|---|---|---|---|---|
| tt_025C_1v80, cold | 504 | 917 | 429 | 761 |
| tt_025C_1v80_1v20, right after | 170 | 316 | 140 | 263 |

## 8. Supply law, devices and chain

`make law` ran 3 device decks, 31 chain decks and 49 arc decks in that run, all by ngspice and none from the cache. The device sweeps took 1.0 s, the chain sweep 17.3 s and the arc sweeps 86.8 s of wall time. doc/fit_report.md gives every figure of the law, and the table below repeats the gated ones. Each law passed check-law down to its committed floor in law/floors.toml, which equals its growth floor.

| law | K | Vth (V) | alpha | floor (V) | held-out points | worst held-out error (%) |
|---|---|---|---|---|---|---|
| nfet_01v8, Id | 4.2858e-4 | 0.8029 | 1.1648 | 0.96 | 52 | 1.46 |
| pfet_01v8, Id | 1.5124e-4 | 0.8541 | 1.1530 | 1.12 | 44 | 2.16 |
| pfet_01v8_hvt, Id | 1.3870e-4 | 0.9961 | 1.1284 | 1.20 | 40 | 2.14 |
| chain tPHL | 3.1662e-8 | 0.7405 | 1.9026 | 1.00 | 10 | 1.33 |
| chain tPLH | 4.5688e-8 | 0.7201 | 1.6687 | 0.90 | 11 | 1.94 |
| chain tPAVG | 3.7213e-8 | 0.7517 | 1.7106 | 1.00 | 10 | 1.28 |

The chain switched at every point from 2.00 V down to 0.50 V. tPHL grew from 41.44 ns at 2.00 V to 814.61 ns at 0.90 V and 0.241 ms at 0.50 V. The study's prediction with K alone fitted missed the chain by up to 16.87% for tPHL and 7.11% for tPLH between 2.00 and 1.50 V, so it is reported and not gated.

Two figures of the law were compared apart from the code that made them. The NMOS law at Vgs 1.80 V gives 4.2858e-4 A times 0.99706 raised to 1.1648, which is 4.2711e-4 A. The swept current there is 4.2682e-4 A, 0.07% lower, and tests/test_devices.py finds the same current in a separate operating-point deck. The tPHL law at 1.50 V gives 3.1662e-8 s times 1.50 over 0.75951 raised to 1.9026, which is 80.15 ns, against 79.41 ns measured, a training point 0.93% off. tests/test_chain.py finds the chain's 79.41 ns tPHL and 102.25 ns tPLH at 1.50 V again in a separate deck that loads the kit's whole model library.

signoff's fault fit_exchange gives nfet_01v8 and pfet_01v8 each the other's law. In that run `make law` stopped on it at the fit report, which reads each device fit through check-law, as its build/signoff/gridrail/faults/fit_exchange/command.log shows. The written law of nfet_01v8 at Vgs 0.97 V lay 76.7% below the measured current. check-law itself did not run, because `make law` had already failed.

## 9. Supply law per arc

Every arc and output edge of the five cells was swept at its reference point against its input-side rail down to 0.60 V at tt_025C_1v80, and the shifters' arcs also against VPWR from 2.00 V down to 1.20 V with their input rail at 1.20 V. That makes 18 laws. A sweep starts at the highest value of its axis at which the cell is legal at the sweep's corner. That is 2.00 V for every law but lsbuf_lh_isowell_4's two laws against LOWLVPWR, which start at 1.80 V, since the cell is illegal with LOWLVPWR above VPWR. The 18 first decks and 31 retry decks are the 49 arc decks of section 8. All 18 laws passed check-law down to the required floor of 1.20 V, each on 8 held-out points but those two, which have 6. The table below gives the worst held-out error of each class inside that floor, under the written law. doc/fit_report.md gives every law with every point.

| class | laws | worst held-out error (%) | growth floors (V) |
|---|---|---|---|
| shifter arcs, against the input rail | 4 | 0.54 | 1.00 to 1.10 |
| shifter arcs, against VPWR | 4 | 0.77 | 1.20 |
| isolation data arcs | 4 | 1.01 | 1.00 to 1.10 |
| isolation enable arcs | 4 | 0.70 | 1.00 to 1.10 |
| always-on arc | 2 | 1.02 | 1.00 |

The isolation cells and the always-on buffer switched at every point down to 0.60 V, where their delays reach 8.7 ns to 0.36 us. The table below gives the two shifters' delays near their switching floor on the input rail, in ns, from lsbuf_lh_isowell_4's sweep. lsbuf_lh_hl_isowell_tap_1 lies within 3% of it at each point.

| input rail (V) | rise (ns) | fall (ns) |
|---|---|---|
| 0.95 | 0.33 | 2.29 |
| 0.90 | 2.01 | 11.92 |
| 0.85 | 365.8 | 606.0 |
| 0.80 | 59715 | 40193 |
| 0.75 | did not switch | 591649 |

A point is recorded as not switching only when its output has not crossed after three retries. The last retry runs 64 times the larger of the table run length and 20 times the delay at the nearest switched point above. By that rule the shifters still switched at 0.80 V and, falling, at 0.75 V, and the highest rail at which they did not switch is 0.75 V for the rise and 0.70 V for the fall. Every growth floor lies at 1.00 V or above, so none of these near-threshold points shapes a law.

Three figures of the per-arc laws were compared apart from the code that made them. The rise law of lsbuf_lh_isowell_4 against LOWLVPWR at 1.50 V gives 1.6254e-10 s times 1.50 over 1.04247 raised to 0.91886, which is 0.2347 ns, against 0.2358 ns measured, a training point 0.48% off. tests/test_sweeps.py runs the same arc at LOWLVPWR 1.20 V in a separate deck written in the test, which gives 0.2553774 ns for the rise and 0.4586813 ns for the fall against the sweep's 0.2553763 ns and 0.4586824 ns. It also runs isobufsrc_4's SLEEP to X arc at 1.80 V and finds the rise and fall of the committed tt_025C_1v80 sample at the reference point, 0.1298966 ns and 0.0549581 ns, to 4e-7 of each. These four values and the sample's were printed from the module's runs fixture in a run of `taskset -c 0,1 .venv/bin/pytest -q tests/test_sweeps.py` on 2 cores, not in the CI run of section 1.

The fall law of isobufsrc_4's SLEEP to X arc held within 0.58% with Vth at -0.93 V and alpha at 4.19, values that no device of the cells has. It is gated on its held-out points like the others, and its three parameters are not read as device figures.

## 10. Verilog models

`make views` wrote the Verilog models of the three CI corners from their results, and the views of tt_025C_1v80_1v20 and tt_025C_1v80_1v20_ka1v40 equal the committed samples under views/, as signoff's rebuilt check found. signoff reads the models of tt_025C_1v80_1v20 as the Verilog of every corner. Its logic check passed 30 of 30 items with them, and its liberty check found, for each of the five cells, no Verilog delay that does not come from the Liberty. check-specify passed at both corners. The table below gives its figures over the 14 arcs and output edges of each corner.

| corner | delays | worst Icarus against Liberty (ps) | worst Liberty against ngspice (%) |
|---|---|---|---|
| tt_025C_1v80_1v20 | 14 | 0.39 | 0.00 |
| tt_025C_1v80_1v20_ka1v40 | 14 | 0.40 | 0.00 |

Icarus prints each delay at the 1 ps precision of the timescale, so its difference from the Liberty is the rounding of the seventh decimal to the third. The ngspice confirmation deck gives every delay to the seventh decimal of the written table, because it holds the same circuit, step and stop time as the characterisation deck of the reference point. It therefore checks the results store and the writers, not the method, whose accuracy signoff's arcs check judges. The level shifter rises in 0.2553763 ns and falls in 0.4586824 ns at tt_025C_1v80_1v20, as its law sweep in section 9 found in a separate deck.

signoff's fault lsbuf_rise_fall_swapped_specify swaps the level shifter's rise and fall tables in the Liberty writer, while the views keep the results' edges. In that run `make check-specify` stopped at tt_025C_1v80_1v20 on the two lines below, as its build/signoff/gridrail/faults/lsbuf_rise_fall_swapped_specify/command.log shows.

| output edge | Icarus (ns) | Liberty (ns) |
|---|---|---|
| rise | 0.255 | 0.4586824 |
| fall | 0.459 | 0.2553763 |

## 11. SDF and whole paths

`make views` wrote the SDF of tests/cases/design/gridrail_paths.v at tt_025C_1v80_1v20 through OpenSTA 3.1, with an input slew of 0.1 ns on every input port and a load of 0.01 pF on every output port, and its header. Both equal the committed files under views/tt_025C_1v80_1v20, as signoff's rebuilt check found. check-sdf and check-paths passed. The table below gives each path of the design with OpenSTA's arrival without and with the SDF, Icarus's delay with the SDF annotated, and ngspice's delay of the same path.

| start | edge | end | edge | cells | OpenSTA (ns) | with SDF (ns) | Icarus (ns) | ngspice (ns) | OpenSTA against ngspice (%) |
|---|---|---|---|---|---|---|---|---|---|
| low_in | rise | kept | rise | 4 | 0.4757537 | 0.4757540 | 0.474 | 0.48140 | -1.17 |
| low_in | fall | kept | fall | 4 | 0.7806498 | 0.7806500 | 0.781 | 0.77800 | +0.34 |
| low_tap | rise | tapped | rise | 1 | 0.2713079 | 0.2713080 | 0.271 | 0.27148 | -0.07 |
| low_tap | fall | tapped | fall | 1 | 0.3863007 | 0.3863010 | 0.386 | 0.38627 | +0.01 |
| sleep | rise | kept | fall | 3 | 0.2950782 | 0.2950780 | 0.295 | 0.29094 | +1.42 |
| sleep | fall | kept | rise | 3 | 0.2707751 | 0.2707750 | 0.270 | 0.27576 | -1.81 |
| sleep_b | rise | kept | fall | 2 | 0.2775724 | 0.2775720 | 0.277 | 0.27629 | +0.46 |
| sleep_b | fall | kept | rise | 2 | 0.2667622 | 0.2667620 | 0.266 | 0.26816 | -0.52 |

The SDF's round trip moves no path by more than 0.00015%, against a bound of 0.1%. Icarus lies within 1.75 ps of OpenSTA's annotated arrival on the four-cell rising path, against the 4 ps that one step per cell allows, and within 1 ps on every other path. Of those 1.75 ps, 0.81 ps comes from the typical values of clamp and keeper, which OpenSTA writes as the mean of min and max while its max-path arrival takes max, and 0.94 ps from Icarus rounding the four delays to the 1 ps step. The worst path of check-paths is sleep falling to kept rising, OpenSTA 1.81% below ngspice against a bound of 10%.

Three of these figures were compared apart from the code that made them. tests/test_sta.py reads the tap cell's cell_rise and cell_fall from the committed sample with liberty-parser and interpolates them at 0.1 ns and 0.01 pF, which gives OpenSTA's 0.2713079 ns and 0.3863007 ns. tests/test_checksdf.py sums the typical IOPATH values of the SDF along each main path, each rounded to 1 ps, which gives Icarus's 0.474 ns and 0.781 ns. tests/test_checkpaths.py runs a path of two test cells of 100 ps each through the path deck and finds 0.200 ns within 1 ps on both edges.

signoff's fault lsbuf_rise_fall_swapped_paths applies the same swap as lsbuf_rise_fall_swapped_specify. In that run `make check-paths` stopped at tt_025C_1v80_1v20 on the two lines below, as its build/signoff/gridrail/faults/lsbuf_rise_fall_swapped_paths/command.log shows. The round trip of check-sdf cannot see the swap, since OpenSTA reads the swapped tables on both sides.

| path | OpenSTA (ns) | ngspice (ns) | error (%) |
|---|---|---|---|
| low_in rise to kept rise | 0.6833 | 0.4814 | +41.9 |
| low_in fall to kept fall | 0.5728 | 0.7780 | -26.4 |

## 12. Rail pairs and datasheet

`make datasheet` ran the rail pairs in 14 decks, one per cell, arc and input edge, all by ngspice, in 31.1 s of wall time on the run's 2 cores. The table below gives each cell's pairs and its worst delay over them and both output edges.

| cell | rails of a pair | legal pairs | arc | worst delay (ns) | output edge | at |
|---|---|---|---|---|---|---|
| lpflow_lsbuf_lh_isowell_4 | VPWR, LOWLVPWR | 21 | A-X | 0.7455 | fall | VPWR 1.20 V, LOWLVPWR 1.20 V |
| lpflow_lsbuf_lh_hl_isowell_tap_1 | VPWR, VPWRIN | 36 | A-X | 0.6701 | rise | VPWR 1.20 V, VPWRIN 1.20 V |
| lpflow_clkbufkapwr_1 | VPWR, KAPWR | 36 | A-X | 0.3956 | rise | VPWR 1.20 V, KAPWR 1.20 V |
| lpflow_isobufsrc_4 | VPWR | 6 | A-X | 0.4446 | fall | VPWR 1.20 V |
| lpflow_isobufsrc_4 | VPWR | 6 | SLEEP-X | 0.3877 | rise | VPWR 1.20 V |
| lpflow_inputiso1n_1 | VPWR | 6 | A-X | 0.7566 | fall | VPWR 1.20 V |
| lpflow_inputiso1n_1 | VPWR | 6 | SLEEP_B-X | 0.7517 | fall | VPWR 1.20 V |

Every worst delay lies at the lowest corner of the declared ranges. clkbufkapwr_1's delay does not move with VPWR, whose spread over its six values is 0.000% at every KAPWR, so its worst stands at the first of six equal pairs, VPWR 1.20 V. lsbuf_lh_isowell_4 rises in 0.6026 ns at VPWR and LOWLVPWR 1.20 V, 2.03 times its 0.2973 ns at VPWR 1.60 V and LOWLVPWR 1.20 V.

check-datasheet passed. The table below gives the figures it read from the rendered datasheet of lsbuf_lh_isowell_4 against its ngspice decks from templates/decks/confirm.sp.j2, whose bound is 5% or 2 ps.

| figure | datasheet (ns) | ngspice (ns) |
|---|---|---|
| A-X rise at VPWR 1.80 V, LOWLVPWR 1.20 V | 0.2554 | 0.2554 |
| A-X fall at VPWR 1.80 V, LOWLVPWR 1.20 V | 0.4587 | 0.4587 |
| A-X worst, fall at VPWR 1.20 V, LOWLVPWR 1.20 V | 0.7455 | 0.7455 |

The confirmation deck holds the same circuit, step and stop time as the pair deck, so it checks the pairs' store and the datasheet writer, not the method. tests/test_pairs.py::test_pair_delay_matches_the_separate_deck runs the rise of the same arc at VPWR 1.80 V and at VPWR 1.20 V, with LOWLVPWR at 1.20 V, through a pair deck and through a separate deck written in the test, and holds the two to 1% of each other, while the two pairs' delays lie more than twice that apart. The first value of the table-only table, A-X rise at LOWLVPWR 1.15 V, reads 0.2599 ns, and the sweep file holds 0.259880 ns.

signoff's fault datasheet_rise_fall_swapped swaps the rise and fall columns of the datasheet writer's table of rail pairs. In that run `make datasheet check-datasheet` stopped on the line below, as its build/signoff/gridrail/faults/datasheet_rise_fall_swapped/command.log shows.

| figure | datasheet (ns) | ngspice (ns) | allowed (ns) |
|---|---|---|---|
| A-X rise at VPWR 1.80 V, LOWLVPWR 1.20 V | 0.4587 | 0.2554 | 0.01277 |

In that run check-reports found the fit report and the five datasheets equal to those of commit 2d5a61d outside their run tables, and the eight plots equal byte for byte.

## 13. Faults that no test caught

A seeded draw of 8 faults from a catalogue of 24 ran through `make test` and signoff in the fourth review. Three survived, and a fourth was caught by pytest alone while every make target passed. Each now has a test, a patch under tests/faults and a fault entry in signoff/gridrail.toml. In the run of section 1, signoff ran each command on a clean copy of the project, where it passed, and on a copy with the patch, where it failed on the line below, as build/signoff/gridrail/faults/NAME/command.log shows.

| fault | command | line with the fault |
|---|---|---|
| icarus_stderr_dropped | tests/test_icarus.py::test_compile_error_on_stderr_reaches_output_log_and_failure | assert ('…/tests/cases/verilog/syntax_error.v:10: syntax error' in '') |
| specify_settle_from_shortest | tests/test_checkspecify.py::test_arc_slower_than_the_shortest_settle_passes | sky130_fd_sc_hd__lpflow_isobufsrc_4 A-X rise: output never changed within 1 ns |
| signal_level_by_pin_name | tests/test_cells.py::test_signal_level_of_a_rail_named_apart_from_its_voltage_loads | pin A input_signal_level LOWLVPWR differs from VLOW, the voltage of its related_power_pin |
| transition_thresholds_swapped | `gridrail --cell lpflow_clkbufkapwr_1 lib --corner tt_025C_1v80` | deck sky130_fd_sc_hd__lpflow_clkbufkapwr_1/tt_025C_1v80/A-X-rise/round1, point 0: transition -1.3582e-11 s is not positive |

The settle time of check-specify is ten times the longest delay of the view and the Liberty, and the test raises isobufsrc_4's A-X rise to 2.5 ns in copies of the committed view and library, where the shortest delay lies under 0.1 ns. With the fault the testbench waits 1 ns a step, and the output of that arc never changes within it.
