# sky130_fd_sc_hd__lpflow_isobufsrc_4

This file is generated. `make datasheet` writes it with `gridrail datasheet` (gridrail/views/datasheet.py) from the rail pairs in build/results/pairs, the laws in build/results/law and the cell description cells/sky130_fd_sc_hd__lpflow_isobufsrc_4.toml. Edit the generator, not this file.

## 1. Run

`make datasheet` wrote this file from the two runs that this table describes, the rail pairs and the laws, both with the sky130A models.

| item                          | rail pairs                                    | laws                                          |
|-------------------------------|-----------------------------------------------|-----------------------------------------------|
| command                       | `gridrail pairs --jobs 2`                     | `gridrail law --jobs 2`                       |
| cores                         | 2                                             | 2                                             |
| simulator                     | ngspice-45 : Circuit level simulation program | ngspice-45 : Circuit level simulation program |
| decks                         | 14 pairs                                      | 3 device, 31 chain, 49 arc                    |
| ngspice runs                  | 14                                            | 83                                            |
| results read from build/cache | 0                                             | 0                                             |
| wall time                     | 29.9 s                                        | 104.8 s                                       |

## 2. Pins

The table gives each signal pin with its rails, function and Liberty attributes.

| pin   | direction | related_power_pin | related_ground_pin | function   | power_down_function | attributes                     |
|-------|-----------|-------------------|--------------------|------------|---------------------|--------------------------------|
| A     | input     | VPWR              | VGND               |            |                     | isolation_cell_data_pin true   |
| SLEEP | input     | VPWR              | VGND               |            |                     | isolation_cell_enable_pin true |
| X     | output    | VPWR              | VGND               | (A&!SLEEP) | (!VPWR+VGND)        | none                           |

## 3. Supplies

The table gives each pg_pin with its voltage name and the range of its rail that the cell description declares, in V. The Liberty of a corner outside these ranges leaves the cell out.

| pg_pin | pg_type        | voltage_name | declared range (V) | related_bias_pin |
|--------|----------------|--------------|--------------------|------------------|
| VGND   | primary_ground | VGND         | 0                  | VNB              |
| VNB    | pwell          | VNB          | 0                  | none             |
| VPB    | nwell          | VPB          | follows VPWR       | none             |
| VPWR   | primary_power  | VPWR         | 1.20 to 2.10       | VPB              |

## 4. Function and attributes

The cell computes X = (A&!SLEEP). The table gives its cell-level Liberty attributes. The pins' own attributes stand in section 2.

| attribute         | value |
|-------------------|-------|
| is_isolation_cell | true  |

## 5. Delay over rail pairs

The table gives the delay in ns of each arc and output edge at every legal value of VPWR, taken at each arc's reference point (A-X at 0.122474 ns input slew and 0.0112811 pF load and SLEEP-X at 0.122474 ns input slew and 0.0112811 pF load). `make datasheet` ran them at process tt and 25 C, in one deck per arc and input edge. A point whose output did not switch says so.

| VPWR (V) | A-X rise (ns) | A-X fall (ns) | SLEEP-X rise (ns) | SLEEP-X fall (ns) |
|----------|---------------|---------------|-------------------|-------------------|
| 1.20     | 0.4291        | 0.4446        | 0.3877            | 0.1028            |
| 1.40     | 0.2567        | 0.2704        | 0.2273            | 0.0827            |
| 1.60     | 0.1884        | 0.2023        | 0.1638            | 0.0672            |
| 1.80     | 0.1514        | 0.1666        | 0.1299            | 0.0550            |
| 1.95     | 0.1329        | 0.1493        | 0.1130            | 0.0474            |
| 2.10     | 0.1191        | 0.1364        | 0.0996            | 0.0410            |

## 6. Worst delay

The table gives each arc's worst delay over its legal pairs of section 5 and both output edges, with the output edge and the pair where it lies. The pairs hold every corner of the declared ranges, (VPWR 1.20 V) and (VPWR 2.10 V), since the slowest legal pair lies on one.

| arc     | worst delay (ns) | output edge | VPWR (V) |
|---------|------------------|-------------|----------|
| A-X     | 0.4446           | fall        | 1.20     |
| SLEEP-X | 0.3877           | rise        | 1.20     |

## 7. Delay against each rail

Each plot below takes one rail of the cell's pairs on its axis.

### 7.1 VPWR

The plot gives the delay of each arc and output edge against VPWR, measured by the law's sweep of `make law` at tt_025C_1v80. The law t = K V / (V - Vth)^alpha is fitted to the sweep and drawn from its top down to its growth floor. The band from the growth floor up to the required floor is fitted but not judged, and the region below the growth floor is shaded table-only. The rail pairs of section 5 at the same rails are drawn as squares. The highest rail at which the cell did not switch is marked. The pairs at 2.10 V lie above the sweep's top of 2.00 V, where no law is fitted, and their delays are table values, drawn as triangles.

The table gives each law with t in s and V in volts, its sweep's top and the floors in V, and its verdict in check-law.

| arc     | output edge | K          | Vth (V) | alpha  | sweep top (V) | growth floor (V) | required floor (V) | highest rail not switching (V) | check-law |
|---------|-------------|------------|---------|--------|---------------|------------------|--------------------|--------------------------------|-----------|
| A-X     | rise        | 7.7768e-11 | 0.8509  | 1.4465 | 2.00          | 1.00             | 1.20               | none                           | pass      |
| A-X     | fall        | 8.0911e-11 | 0.9023  | 1.2497 | 2.00          | 1.10             | 1.20               | none                           | pass      |
| SLEEP-X | fall        | 2.0403e-09 | -0.9281 | 4.1894 | 2.00          | 1.10             | 1.20               | none                           | pass      |
| SLEEP-X | rise        | 6.65e-11   | 0.8511  | 1.5004 | 2.00          | 1.00             | 1.20               | none                           | pass      |

![Delay against VPWR](lpflow_isobufsrc_4.VPWR.png)

## 8. Outside the declared range

The table gives the delays that the laws' sweeps of `make law` measured below the required floor of 1.20 V, down to the sweep's lowest point, since the cell switched throughout. These rails lie outside the declared range, where no Liberty is written, and the values are table-only. Each column is one law's sweep, with the other rails as section 7 gives them.

| rail (V) | A-X rise VPWR (ns) | A-X fall VPWR (ns) | SLEEP-X fall VPWR (ns) | SLEEP-X rise VPWR (ns) |
|----------|--------------------|--------------------|------------------------|------------------------|
| 1.15     | 0.5184             | 0.5358             | 0.1090                 | 0.4720                 |
| 1.10     | 0.6509             | 0.6726             | 0.1169                 | 0.5990                 |
| 1.05     | 0.8596             | 0.8910             | 0.1271                 | 0.8023                 |
| 1.00     | 1.2111             | 1.2667             | 0.1411                 | 1.1510                 |
| 0.95     | 1.8446             | 1.9637             | 0.1620                 | 1.7888                 |
| 0.90     | 3.0954             | 3.3787             | 0.1958                 | 3.0704                 |
| 0.85     | 5.6948             | 6.3928             | 0.2567                 | 5.7596                 |
| 0.80     | 11.2549            | 12.9416            | 0.3788                 | 11.5211                |
| 0.75     | 23.2075            | 27.1531            | 0.6513                 | 23.8260                |
| 0.70     | 49.2286            | 58.2071            | 1.3249                 | 50.2451                |
| 0.65     | 108.6401           | 128.4761           | 3.1665                 | 109.2888               |
| 0.60     | 257.1994           | 299.7568           | 8.7375                 | 253.4767               |
