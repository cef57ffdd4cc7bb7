# sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1

This file is generated. `make datasheet` writes it with `gridrail datasheet` (gridrail/views/datasheet.py) from the rail pairs in build/results/pairs, the laws in build/results/law and the cell description cells/sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1.toml. Edit the generator, not this file.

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

| pin | direction | related_power_pin | related_ground_pin | function | power_down_function  | attributes                                             |
|-----|-----------|-------------------|--------------------|----------|----------------------|--------------------------------------------------------|
| A   | input     | VPWRIN            | VGND               |          |                      | level_shifter_data_pin true, input_signal_level VPWRIN |
| X   | output    | VPWR              | VGND               | (A)      | (!VPWRIN+!VPWR+VGND) | none                                                   |

## 3. Supplies

The table gives each pg_pin with its voltage name and the range of its rail that the cell description declares, in V. The Liberty of a corner outside these ranges leaves the cell out.

| pg_pin | pg_type        | voltage_name | declared range (V) | related_bias_pin |
|--------|----------------|--------------|--------------------|------------------|
| VGND   | primary_ground | VGND         | 0                  | none             |
| VPB    | nwell          | VPB          | follows VPWR       | none             |
| VPWR   | primary_power  | VPWR         | 1.20 to 2.10       | VPB              |
| VPWRIN | primary_power  | VPWRIN       | 1.20 to 2.10       | none             |

## 4. Function and attributes

The cell computes X = (A). The table gives its cell-level Liberty attributes. The pins' own attributes stand in section 2.

| attribute            | value          |
|----------------------|----------------|
| is_level_shifter     | true           |
| level_shifter_type   | HL_LH          |
| input_voltage_range  | 1.20 to 2.10 V |
| output_voltage_range | 1.20 to 2.10 V |

## 5. Delay over rail pairs

The table gives the delay in ns of each arc and output edge at every legal pair of VPWR and VPWRIN, taken at each arc's reference point (A-X at 0.122474 ns input slew and 0.00800574 pF load). `make datasheet` ran them at process tt and 25 C, in one deck per arc and input edge. A point whose output did not switch says so.

| VPWR (V) | VPWRIN (V) | A-X rise (ns) | A-X fall (ns) |
|----------|------------|---------------|---------------|
| 1.20     | 1.20       | 0.6701        | 0.5027        |
| 1.20     | 1.40       | 0.6571        | 0.3867        |
| 1.20     | 1.60       | 0.6471        | 0.3436        |
| 1.20     | 1.80       | 0.6393        | 0.3197        |
| 1.20     | 1.95       | 0.6348        | 0.3062        |
| 1.20     | 2.10       | 0.6312        | 0.2952        |
| 1.40     | 1.20       | 0.4100        | 0.4257        |
| 1.40     | 1.40       | 0.3966        | 0.3026        |
| 1.40     | 1.60       | 0.3861        | 0.2577        |
| 1.40     | 1.80       | 0.3778        | 0.2332        |
| 1.40     | 1.95       | 0.3727        | 0.2195        |
| 1.40     | 2.10       | 0.3687        | 0.2083        |
| 1.60     | 1.20       | 0.3124        | 0.4014        |
| 1.60     | 1.40       | 0.2988        | 0.2715        |
| 1.60     | 1.60       | 0.2881        | 0.2247        |
| 1.60     | 1.80       | 0.2796        | 0.1996        |
| 1.60     | 1.95       | 0.2745        | 0.1857        |
| 1.60     | 2.10       | 0.2703        | 0.1744        |
| 1.80     | 1.20       | 0.2651        | 0.3931        |
| 1.80     | 1.40       | 0.2516        | 0.2573        |
| 1.80     | 1.60       | 0.2408        | 0.2088        |
| 1.80     | 1.80       | 0.2322        | 0.1832        |
| 1.80     | 1.95       | 0.2270        | 0.1691        |
| 1.80     | 2.10       | 0.2228        | 0.1577        |
| 1.95     | 1.20       | 0.2444        | 0.3909        |
| 1.95     | 1.40       | 0.2307        | 0.2516        |
| 1.95     | 1.60       | 0.2200        | 0.2019        |
| 1.95     | 1.80       | 0.2113        | 0.1760        |
| 1.95     | 1.95       | 0.2061        | 0.1618        |
| 1.95     | 2.10       | 0.2018        | 0.1503        |
| 2.10     | 1.20       | 0.2308        | 0.3903        |
| 2.10     | 1.40       | 0.2166        | 0.2482        |
| 2.10     | 1.60       | 0.2059        | 0.1975        |
| 2.10     | 1.80       | 0.1972        | 0.1711        |
| 2.10     | 1.95       | 0.1920        | 0.1569        |
| 2.10     | 2.10       | 0.1877        | 0.1453        |

## 6. Worst delay

The table gives each arc's worst delay over its legal pairs of section 5 and both output edges, with the output edge and the pair where it lies. The pairs hold every corner of the declared ranges, (VPWR 1.20 V, VPWRIN 1.20 V), (VPWR 1.20 V, VPWRIN 2.10 V), (VPWR 2.10 V, VPWRIN 1.20 V) and (VPWR 2.10 V, VPWRIN 2.10 V), since the slowest legal pair lies on one.

| arc | worst delay (ns) | output edge | VPWR (V) | VPWRIN (V) |
|-----|------------------|-------------|----------|------------|
| A-X | 0.6701           | rise        | 1.20     | 1.20       |

## 7. Delay against each rail

Each plot below takes one rail of the cell's pairs on its axis.

### 7.1 VPWR

The plot gives the delay of each arc and output edge against VPWR, measured by the law's sweep of `make law` at tt_025C_1v80_1v20 (VPWRIN at 1.20 V). The law t = K V / (V - Vth)^alpha is fitted to the sweep and drawn from its top down to its growth floor. The band from the growth floor up to the required floor is fitted but not judged, and the region below the growth floor is shaded table-only. The rail pairs of section 5 at the same rails are drawn as squares. The highest rail at which the cell did not switch is marked. The pairs at 2.10 V lie above the sweep's top of 2.00 V, where no law is fitted, and their delays are table values, drawn as triangles.

The table gives each law with t in s and V in volts, its sweep's top and the floors in V, and its verdict in check-law.

| arc | output edge | K          | Vth (V) | alpha  | sweep top (V) | growth floor (V) | required floor (V) | highest rail not switching (V) | check-law |
|-----|-------------|------------|---------|--------|---------------|------------------|--------------------|--------------------------------|-----------|
| A-X | rise        | 1.2107e-10 | 0.9789  | 1.0160 | 2.00          | 1.20             | 1.20               | none                           | pass      |
| A-X | fall        | 1.981e-10  | 0.9745  | 0.5026 | 2.00          | 1.20             | 1.20               | none                           | pass      |

![Delay against VPWR](lpflow_lsbuf_lh_hl_isowell_tap_1.VPWR.png)

### 7.2 VPWRIN

The plot gives the delay of each arc and output edge against VPWRIN, measured by the law's sweep of `make law` at tt_025C_1v80 (VPWR at 1.80 V). The law t = K V / (V - Vth)^alpha is fitted to the sweep and drawn from its top down to its growth floor. The band from the growth floor up to the required floor is fitted but not judged, and the region below the growth floor is shaded table-only. The rail pairs of section 5 at the same rails are drawn as squares. The highest rail at which the cell did not switch is marked. The pairs at 2.10 V lie above the sweep's top of 2.00 V, where no law is fitted, and their delays are table values, drawn as triangles.

The table gives each law with t in s and V in volts, its sweep's top and the floors in V, and its verdict in check-law.

| arc | output edge | K          | Vth (V) | alpha  | sweep top (V) | growth floor (V) | required floor (V) | highest rail not switching (V) | check-law |
|-----|-------------|------------|---------|--------|---------------|------------------|--------------------|--------------------------------|-----------|
| A-X | rise        | 1.8104e-10 | 0.3884  | 0.9830 | 2.00          | 1.00             | 1.20               | 0.75                           | pass      |
| A-X | fall        | 8.6011e-11 | 0.9607  | 0.9301 | 2.00          | 1.10             | 1.20               | 0.70                           | pass      |

![Delay against VPWRIN](lpflow_lsbuf_lh_hl_isowell_tap_1.VPWRIN.png)

## 8. Outside the declared range

The table gives the delays that the laws' sweeps of `make law` measured below the required floor of 1.20 V, down to the highest rail at which the cell did not switch. These rails lie outside the declared range, where no Liberty is written, and the values are table-only. Each column is one law's sweep, with the other rails as section 7 gives them.

| rail (V) | A-X rise VPWRIN (ns) | A-X fall VPWRIN (ns) |
|----------|----------------------|----------------------|
| 1.15     | 0.2693               | 0.4697               |
| 1.10     | 0.2746               | 0.5909               |
| 1.05     | 0.2823               | 0.7993               |
| 1.00     | 0.2965               | 1.2070               |
| 0.95     | 0.3379               | 2.2275               |
| 0.90     | 2.0180               | 11.8869              |
| 0.85     | 365.4746             | 606.3234             |
| 0.80     | 59754.2500           | 40116.2500           |
| 0.75     | did not switch       | 591565.4000          |
| 0.70     |                      | did not switch       |
