# gridrail results at the CI corners

## 1. Run

Every figure below comes from one run of `bash .ci/run` on a clean clone of main at commit 97d00e4, with CI=true, an empty HOME and the run held to 2 cores by `taskset -c 0,1` on a machine of this project's kind. The sign-off figures are read from that run's build/signoff/gridrail/report.json, and the grid figures from its build/reports/CORNER/tables.csv.

The run took the times below.

| step | seconds |
|---|---|
| `make test` (virtual environment, netlists, both corners, 262 tests, check-netlists, check-pending) | 347 |
| `signoff run signoff/gridrail.toml`, faults included | 174 |
| whole run, package installs included | 524 |

## 2. Sign-off

The run ended SIGNOFF PASS. The checks and their items are listed below.

| check | items passed | of |
|---|---|---|
| lock | 2 | 2 |
| logic | 10 | 10 |
| liberty | 38 | 38 |
| arcs | 126 | 126 |
| reference | 1 | 1 |
| rebuilt | 10 | 10 |
| faults | 5 | 5 |

The median error of delays and slews against the kit's tables at tt_025C_1v80 is 13.04%, against a bound of 25% for plain netlists. tt_025C_1v80_1v20 is not compared, since the kit ships Liberty at equal rails only.

## 3. Tables against ngspice

signoff's arcs check simulates each delay and slew table again at one grid point and at one point between grid points. The table gives the error of the written table against that run, as a share of the ngspice value, over the 28 items of each kind at each corner. The bound is 5% or 2 ps, the larger.

| corner | points | median (%) | worst (%) | worst (ps) | worst item |
|---|---|---|---|---|---|
| tt_025C_1v80 | grid | 0.17 | 0.47 | 0.51 | inputiso1n_1 slew A-X rise |
| tt_025C_1v80 | between | 1.07 | 2.98 | 2.10 | isobufsrc_4 slew A-X fall |
| tt_025C_1v80_1v20 | grid | 0.22 | 0.65 | 0.28 | isobufsrc_4 slew A-X rise |
| tt_025C_1v80_1v20 | between | 0.61 | 1.50 | 1.75 | isobufsrc_4 delay SLEEP-X rise |

Pin capacitance is compared by signoff within a factor of 1.35 only. The measurement itself is held to 0.1% of a 5 fF input capacitor by tests/test_measure.py, which also holds delay to 0.2 ps of a 100 ps line and transition to 0.2% of the input slew.

## 4. Grids

Every table starts from the kit's 7 by 7 grid of its cell and arc. The table below gives the grids that gained points, with the worst midpoint error of the final grid as a share of the bound. Both corners gave the same grids for these tables. The other tables kept 7 by 7, with a worst midpoint share of 0.14 to 0.48.

| cell | arc | output edge | rows | columns | worst midpoint share |
|---|---|---|---|---|---|
| clkbufkapwr_1 | A-X | rise | 9 | 7 | 0.452 |
| inputiso1n_1 | A-X | rise | 9 | 7 | 0.454 |
| isobufsrc_4 | A-X | rise | 9 | 7 | 0.391 |
| isobufsrc_4 | A-X | fall | 8 | 7 | 0.383 |
| isobufsrc_4 | SLEEP-X | fall | 10 | 10 | 0.652 |

isobufsrc_4's SLEEP-X fall table reached the limit of three added points on each axis with one interval above half the bound, still inside the bound. No arc was left out, so build/pending holds no row at either corner.

## 5. Level shifter at the rail pair

At tt_025C_1v80_1v20, lsbuf_lh_isowell_4 with LOWLVPWR at 1.20 V and VPWR at 1.80 V gives the delays below at slew 0.122474 ns and load 0.016573 pF, a grid point of its tables.

| edge | delay (ns) |
|---|---|
| rise | 0.2554 |
| fall | 0.4587 |
