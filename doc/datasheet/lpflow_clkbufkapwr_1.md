# sky130_fd_sc_hd__lpflow_clkbufkapwr_1

This file is generated. `make datasheet` writes it with `gridrail datasheet` (gridrail/views/datasheet.py) from the rail pairs in build/results/pairs, the laws in build/results/law and the cell description cells/sky130_fd_sc_hd__lpflow_clkbufkapwr_1.toml. Edit the generator, not this file.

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

| pin | direction | related_power_pin | related_ground_pin | function | power_down_function | attributes |
|-----|-----------|-------------------|--------------------|----------|---------------------|------------|
| A   | input     | KAPWR             | VGND               |          |                     | none       |
| X   | output    | KAPWR             | VGND               | (A)      | (!KAPWR+VGND)       | none       |

## 3. Supplies

The table gives each pg_pin with its voltage name and the range of its rail that the cell description declares, in V. The Liberty of a corner outside these ranges leaves the cell out.

| pg_pin | pg_type        | voltage_name | declared range (V) | related_bias_pin |
|--------|----------------|--------------|--------------------|------------------|
| KAPWR  | backup_power   | KAPWR        | 1.20 to 2.10       | VPB              |
| VGND   | primary_ground | VGND         | 0                  | VNB              |
| VNB    | pwell          | VNB          | 0                  | none             |
| VPB    | nwell          | KAPWR        | 1.20 to 2.10       | none             |
| VPWR   | primary_power  | VPWR         | 1.20 to 2.10       | none             |

The always-on timing of this datasheet holds only while the n-well VPB is at KAPWR.

## 4. Function and attributes

The cell computes X = (A). The table gives its cell-level Liberty attributes. The pins' own attributes stand in section 2.

| attribute | value |
|-----------|-------|
| always_on | true  |

## 5. Delay over rail pairs

The table gives the delay in ns of each arc and output edge at every legal pair of VPWR and KAPWR, taken at each arc's reference point (A-X at 0.122474 ns input slew and 0.00809106 pF load). `make datasheet` ran them at process tt and 25 C, in one deck per arc and input edge. A point whose output did not switch says so.

| VPWR (V) | KAPWR (V) | A-X rise (ns) | A-X fall (ns) |
|----------|-----------|---------------|---------------|
| 1.20     | 1.20      | 0.3956        | 0.2831        |
| 1.20     | 1.40      | 0.2396        | 0.1944        |
| 1.20     | 1.60      | 0.1728        | 0.1553        |
| 1.20     | 1.80      | 0.1359        | 0.1310        |
| 1.20     | 1.95      | 0.1176        | 0.1176        |
| 1.20     | 2.10      | 0.1044        | 0.1070        |
| 1.40     | 1.20      | 0.3956        | 0.2831        |
| 1.40     | 1.40      | 0.2396        | 0.1944        |
| 1.40     | 1.60      | 0.1728        | 0.1553        |
| 1.40     | 1.80      | 0.1359        | 0.1310        |
| 1.40     | 1.95      | 0.1176        | 0.1176        |
| 1.40     | 2.10      | 0.1044        | 0.1070        |
| 1.60     | 1.20      | 0.3956        | 0.2831        |
| 1.60     | 1.40      | 0.2396        | 0.1944        |
| 1.60     | 1.60      | 0.1728        | 0.1553        |
| 1.60     | 1.80      | 0.1359        | 0.1310        |
| 1.60     | 1.95      | 0.1176        | 0.1176        |
| 1.60     | 2.10      | 0.1044        | 0.1070        |
| 1.80     | 1.20      | 0.3956        | 0.2831        |
| 1.80     | 1.40      | 0.2396        | 0.1944        |
| 1.80     | 1.60      | 0.1728        | 0.1553        |
| 1.80     | 1.80      | 0.1359        | 0.1310        |
| 1.80     | 1.95      | 0.1176        | 0.1176        |
| 1.80     | 2.10      | 0.1044        | 0.1070        |
| 1.95     | 1.20      | 0.3956        | 0.2831        |
| 1.95     | 1.40      | 0.2396        | 0.1944        |
| 1.95     | 1.60      | 0.1728        | 0.1553        |
| 1.95     | 1.80      | 0.1359        | 0.1310        |
| 1.95     | 1.95      | 0.1176        | 0.1176        |
| 1.95     | 2.10      | 0.1044        | 0.1070        |
| 2.10     | 1.20      | 0.3956        | 0.2831        |
| 2.10     | 1.40      | 0.2396        | 0.1944        |
| 2.10     | 1.60      | 0.1728        | 0.1553        |
| 2.10     | 1.80      | 0.1359        | 0.1310        |
| 2.10     | 1.95      | 0.1176        | 0.1176        |
| 2.10     | 2.10      | 0.1044        | 0.1070        |

## 6. Worst delay

The table gives each arc's worst delay over its legal pairs of section 5 and both output edges, with the output edge and the pair where it lies. The pairs hold every corner of the declared ranges, (VPWR 1.20 V, KAPWR 1.20 V), (VPWR 1.20 V, KAPWR 2.10 V), (VPWR 2.10 V, KAPWR 1.20 V) and (VPWR 2.10 V, KAPWR 2.10 V), since the slowest legal pair lies on one.

| arc | worst delay (ns) | output edge | VPWR (V) | KAPWR (V) |
|-----|------------------|-------------|----------|-----------|
| A-X | 0.3956           | rise        | 1.20     | 1.20      |

## 7. Delay against each rail

Each plot below takes one rail of the cell's pairs on its axis.

### 7.1 VPWR

No arc of this cell takes its input from VPWR, and no law is fitted against it. The plot gives the measured rail pairs against VPWR at each value of KAPWR, and the table their spread over VPWR, the greatest delay less the least as a share of the least.

| arc | output edge | KAPWR (V) | least (ns) | greatest (ns) | spread (%) |
|-----|-------------|-----------|------------|---------------|------------|
| A-X | rise        | 1.20      | 0.3956     | 0.3956        | 0.000      |
| A-X | rise        | 1.40      | 0.2396     | 0.2396        | 0.000      |
| A-X | rise        | 1.60      | 0.1728     | 0.1728        | 0.000      |
| A-X | rise        | 1.80      | 0.1359     | 0.1359        | 0.000      |
| A-X | rise        | 1.95      | 0.1176     | 0.1176        | 0.000      |
| A-X | rise        | 2.10      | 0.1044     | 0.1044        | 0.000      |
| A-X | fall        | 1.20      | 0.2831     | 0.2831        | 0.000      |
| A-X | fall        | 1.40      | 0.1944     | 0.1944        | 0.000      |
| A-X | fall        | 1.60      | 0.1553     | 0.1553        | 0.000      |
| A-X | fall        | 1.80      | 0.1310     | 0.1310        | 0.000      |
| A-X | fall        | 1.95      | 0.1176     | 0.1176        | 0.000      |
| A-X | fall        | 2.10      | 0.1070     | 0.1070        | 0.000      |

![Delay against VPWR](lpflow_clkbufkapwr_1.VPWR.png)

### 7.2 KAPWR

The plot gives the delay of each arc and output edge against KAPWR, measured by the law's sweep of `make law` at tt_025C_1v80 (VPWR at 1.80 V). The law t = K V / (V - Vth)^alpha is fitted to the sweep and drawn from its top down to its growth floor. The band from the growth floor up to the required floor is fitted but not judged, and the region below the growth floor is shaded table-only. The rail pairs of section 5 at the same rails are drawn as squares. The highest rail at which the cell did not switch is marked. The pairs at 2.10 V lie above the sweep's top of 2.00 V, where no law is fitted, and their delays are table values, drawn as triangles.

The table gives each law with t in s and V in volts, its sweep's top and the floors in V, and its verdict in check-law.

| arc | output edge | K          | Vth (V) | alpha  | sweep top (V) | growth floor (V) | required floor (V) | highest rail not switching (V) | check-law |
|-----|-------------|------------|---------|--------|---------------|------------------|--------------------|--------------------------------|-----------|
| A-X | rise        | 7.3413e-11 | 0.8175  | 1.5657 | 2.00          | 1.00             | 1.20               | none                           | pass      |
| A-X | fall        | 6.8937e-11 | 0.8402  | 1.2098 | 2.00          | 1.00             | 1.20               | none                           | pass      |

![Delay against KAPWR](lpflow_clkbufkapwr_1.KAPWR.png)

## 8. Outside the declared range

The table gives the delays that the laws' sweeps of `make law` measured below the required floor of 1.20 V, down to the sweep's lowest point, since the cell switched throughout. These rails lie outside the declared range, where no Liberty is written, and the values are table-only. Each column is one law's sweep, with the other rails as section 7 gives them.

| rail (V) | A-X rise KAPWR (ns) | A-X fall KAPWR (ns) |
|----------|---------------------|---------------------|
| 1.15     | 0.4728              | 0.3260              |
| 1.10     | 0.5857              | 0.3877              |
| 1.05     | 0.7611              | 0.4816              |
| 1.00     | 1.0532              | 0.6349              |
| 0.95     | 1.5784              | 0.9070              |
| 0.90     | 2.6104              | 1.4300              |
| 0.85     | 4.7812              | 2.5280              |
| 0.80     | 9.5113              | 4.9134              |
| 0.75     | 19.8442             | 10.1426             |
| 0.70     | 42.3531             | 21.6724             |
| 0.65     | 92.4195             | 47.9675             |
| 0.60     | 210.9903            | 112.6661            |
