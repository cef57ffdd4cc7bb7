# sky130_fd_sc_hd__lpflow_inputiso1n_1

This file is generated. `make datasheet` writes it with `gridrail datasheet` (gridrail/views/datasheet.py) from the rail pairs in build/results/pairs, the laws in build/results/law and the cell description cells/sky130_fd_sc_hd__lpflow_inputiso1n_1.toml. Edit the generator, not this file.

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

| pin     | direction | related_power_pin | related_ground_pin | function         | power_down_function | attributes                     |
|---------|-----------|-------------------|--------------------|------------------|---------------------|--------------------------------|
| A       | input     | VPWR              | VGND               |                  |                     | isolation_cell_data_pin true   |
| SLEEP_B | input     | VPWR              | VGND               |                  |                     | isolation_cell_enable_pin true |
| X       | output    | VPWR              | VGND               | (A) | (!SLEEP_B) | (!VPWR+VGND)        | none                           |

## 3. Supplies

The table gives each pg_pin with its voltage name and the range of its rail that the cell description declares, in V. The Liberty of a corner outside these ranges leaves the cell out.

| pg_pin | pg_type        | voltage_name | declared range (V) | related_bias_pin |
|--------|----------------|--------------|--------------------|------------------|
| VGND   | primary_ground | VGND         | 0                  | VNB              |
| VNB    | pwell          | VNB          | 0                  | none             |
| VPB    | nwell          | VPB          | follows VPWR       | none             |
| VPWR   | primary_power  | VPWR         | 1.20 to 2.10       | VPB              |

## 4. Function and attributes

The cell computes X = (A) | (!SLEEP_B). The table gives its cell-level Liberty attributes. The pins' own attributes stand in section 2.

| attribute         | value |
|-------------------|-------|
| is_isolation_cell | true  |

## 5. Delay over rail pairs

The table gives the delay in ns of each arc and output edge at every legal value of VPWR, taken at each arc's reference point (A-X at 0.122474 ns input slew and 0.00920279 pF load and SLEEP_B-X at 0.122474 ns input slew and 0.00920279 pF load). `make datasheet` ran them at process tt and 25 C, in one deck per arc and input edge. A point whose output did not switch says so.

| VPWR (V) | A-X rise (ns) | A-X fall (ns) | SLEEP_B-X rise (ns) | SLEEP_B-X fall (ns) |
|----------|---------------|---------------|---------------------|---------------------|
| 1.20     | 0.3973        | 0.7566        | 0.5598              | 0.7517              |
| 1.40     | 0.2442        | 0.4391        | 0.3363              | 0.4280              |
| 1.60     | 0.1807        | 0.3121        | 0.2493              | 0.2964              |
| 1.80     | 0.1454        | 0.2460        | 0.2037              | 0.2272              |
| 1.95     | 0.1276        | 0.2143        | 0.1813              | 0.1942              |
| 2.10     | 0.1143        | 0.1911        | 0.1648              | 0.1706              |

## 6. Worst delay

The table gives each arc's worst delay over its legal pairs of section 5 and both output edges, with the output edge and the pair where it lies. The pairs hold every corner of the declared ranges, (VPWR 1.20 V) and (VPWR 2.10 V), since the slowest legal pair lies on one.

| arc       | worst delay (ns) | output edge | VPWR (V) |
|-----------|------------------|-------------|----------|
| A-X       | 0.7566           | fall        | 1.20     |
| SLEEP_B-X | 0.7517           | fall        | 1.20     |

## 7. Delay against each rail

Each plot below takes one rail of the cell's pairs on its axis.

### 7.1 VPWR

The plot gives the delay of each arc and output edge against VPWR, measured by the law's sweep of `make law` at tt_025C_1v80. The law t = K V / (V - Vth)^alpha is fitted to the sweep and drawn from its top down to its growth floor. The band from the growth floor up to the required floor is fitted but not judged, and the region below the growth floor is shaded table-only. The rail pairs of section 5 at the same rails are drawn as squares. The highest rail at which the cell did not switch is marked. The pairs at 2.10 V lie above the sweep's top of 2.00 V, where no law is fitted, and their delays are table values, drawn as triangles.

The table gives each law with t in s and V in volts, its sweep's top and the floors in V, and its verdict in check-law.

| arc       | output edge | K          | Vth (V) | alpha  | sweep top (V) | growth floor (V) | required floor (V) | highest rail not switching (V) | check-law |
|-----------|-------------|------------|---------|--------|---------------|------------------|--------------------|--------------------------------|-----------|
| A-X       | rise        | 7.5193e-11 | 0.8478  | 1.4224 | 2.00          | 1.00             | 1.20               | none                           | pass      |
| A-X       | fall        | 1.3052e-10 | 0.8286  | 1.5822 | 2.00          | 1.00             | 1.20               | none                           | pass      |
| SLEEP_B-X | fall        | 1.2465e-10 | 0.8077  | 1.7209 | 2.00          | 1.00             | 1.20               | none                           | pass      |
| SLEEP_B-X | rise        | 9.9521e-11 | 0.8940  | 1.2976 | 2.00          | 1.10             | 1.20               | none                           | pass      |

![Delay against VPWR](lpflow_inputiso1n_1.VPWR.png)

## 8. Outside the declared range

The table gives the delays that the laws' sweeps of `make law` measured below the required floor of 1.20 V, down to the sweep's lowest point, since the cell switched throughout. These rails lie outside the declared range, where no Liberty is written, and the values are table-only. Each column is one law's sweep, with the other rails as section 7 gives them.

| rail (V) | A-X rise VPWR (ns) | A-X fall VPWR (ns) | SLEEP_B-X fall VPWR (ns) | SLEEP_B-X rise VPWR (ns) |
|----------|--------------------|--------------------|--------------------------|--------------------------|
| 1.15     | 0.4759             | 0.9178             | 0.9141                   | 0.6755                   |
| 1.10     | 0.5926             | 1.1537             | 1.1504                   | 0.8474                   |
| 1.05     | 0.7773             | 1.5123             | 1.5145                   | 1.1184                   |
| 1.00     | 1.0914             | 2.1070             | 2.1174                   | 1.5724                   |
| 0.95     | 1.6674             | 3.1553             | 3.1602                   | 2.4142                   |
| 0.90     | 2.8244             | 5.1453             | 5.1172                   | 4.0932                   |
| 0.85     | 5.2763             | 9.1795             | 9.0788                   | 7.6638                   |
| 0.80     | 10.5966            | 17.6994            | 17.4367                  | 15.4892                  |
| 0.75     | 22.1704            | 35.8852            | 35.2869                  | 32.6510                  |
| 0.70     | 47.6015            | 74.7019            | 73.4798                  | 70.2121                  |
| 0.65     | 106.1026           | 159.3881           | 157.2071                 | 156.0681                 |
| 0.60     | 249.5883           | 354.3550           | 352.6446                 | 356.8726                 |
