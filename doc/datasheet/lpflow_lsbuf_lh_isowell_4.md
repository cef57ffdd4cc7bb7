# sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4

This file is generated. `make datasheet` writes it with `gridrail datasheet` (gridrail/views/datasheet.py) from the rail pairs in build/results/pairs, the laws in build/results/law and the cell description cells/sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4.toml. Edit the generator, not this file.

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

| pin | direction | related_power_pin | related_ground_pin | function | power_down_function    | attributes                                               |
|-----|-----------|-------------------|--------------------|----------|------------------------|----------------------------------------------------------|
| A   | input     | LOWLVPWR          | VGND               |          |                        | level_shifter_data_pin true, input_signal_level LOWLVPWR |
| X   | output    | VPWR              | VGND               | (A)      | (!LOWLVPWR+!VPWR+VGND) | none                                                     |

## 3. Supplies

The table gives each pg_pin with its voltage name and the range of its rail that the cell description declares, in V. The Liberty of a corner outside these ranges leaves the cell out.

| pg_pin   | pg_type        | voltage_name | declared range (V) | related_bias_pin |
|----------|----------------|--------------|--------------------|------------------|
| LOWLVPWR | primary_power  | LOWLVPWR     | 1.20 to 2.10       | none             |
| VGND     | primary_ground | VGND         | 0                  | VNB              |
| VNB      | pwell          | VNB          | 0                  | none             |
| VPB      | nwell          | VPB          | follows VPWR       | none             |
| VPWR     | primary_power  | VPWR         | 1.20 to 2.10       | VPB              |

## 4. Function and attributes

The cell computes X = (A). The table gives its cell-level Liberty attributes. The pins' own attributes stand in section 2.

| attribute            | value          |
|----------------------|----------------|
| is_level_shifter     | true           |
| level_shifter_type   | LH             |
| input_voltage_range  | 1.20 to 2.10 V |
| output_voltage_range | 1.20 to 2.10 V |

## 5. Delay over rail pairs

The table gives the delay in ns of each arc and output edge at every legal pair of VPWR and LOWLVPWR, taken at each arc's reference point (A-X at 0.122474 ns input slew and 0.016573 pF load). `make datasheet` ran them at process tt and 25 C, in one deck per arc and input edge. A point whose output did not switch says so. 15 of the 36 pairs lie outside the cell's legal range and are not run, as at VPWR 1.20 V, LOWLVPWR 1.40 V (low-to-high shifter with VIN 1.40 V above VPWR 1.20 V).

| VPWR (V) | LOWLVPWR (V) | A-X rise (ns) | A-X fall (ns) |
|----------|--------------|---------------|---------------|
| 1.20     | 1.20         | 0.6026        | 0.7455        |
| 1.40     | 1.20         | 0.3818        | 0.5541        |
| 1.40     | 1.40         | 0.3683        | 0.4312        |
| 1.60     | 1.20         | 0.2973        | 0.4875        |
| 1.60     | 1.40         | 0.2835        | 0.3580        |
| 1.60     | 1.60         | 0.2727        | 0.3112        |
| 1.80     | 1.20         | 0.2554        | 0.4587        |
| 1.80     | 1.40         | 0.2415        | 0.3235        |
| 1.80     | 1.60         | 0.2307        | 0.2751        |
| 1.80     | 1.80         | 0.2221        | 0.2495        |
| 1.95     | 1.20         | 0.2366        | 0.4473        |
| 1.95     | 1.40         | 0.2225        | 0.3087        |
| 1.95     | 1.60         | 0.2116        | 0.2592        |
| 1.95     | 1.80         | 0.2029        | 0.2333        |
| 1.95     | 1.95         | 0.1977        | 0.2192        |
| 2.10     | 1.20         | 0.2240        | 0.4403        |
| 2.10     | 1.40         | 0.2093        | 0.2990        |
| 2.10     | 1.60         | 0.1984        | 0.2486        |
| 2.10     | 1.80         | 0.1897        | 0.2224        |
| 2.10     | 1.95         | 0.1845        | 0.2082        |
| 2.10     | 2.10         | 0.1802        | 0.1966        |

## 6. Worst delay

The table gives each arc's worst delay over its legal pairs of section 5 and both output edges, with the output edge and the pair where it lies. The pairs hold every corner of the declared ranges, (VPWR 1.20 V, LOWLVPWR 1.20 V), (VPWR 2.10 V, LOWLVPWR 1.20 V) and (VPWR 2.10 V, LOWLVPWR 2.10 V), since the slowest legal pair lies on one.

| arc | worst delay (ns) | output edge | VPWR (V) | LOWLVPWR (V) |
|-----|------------------|-------------|----------|--------------|
| A-X | 0.7455           | fall        | 1.20     | 1.20         |

## 7. Delay against each rail

Each plot below takes one rail of the cell's pairs on its axis.

### 7.1 VPWR

The plot gives the delay of each arc and output edge against VPWR, measured by the law's sweep of `make law` at tt_025C_1v80_1v20 (LOWLVPWR at 1.20 V). The law t = K V / (V - Vth)^alpha is fitted to the sweep and drawn from its top down to its growth floor. The band from the growth floor up to the required floor is fitted but not judged, and the region below the growth floor is shaded table-only. The rail pairs of section 5 at the same rails are drawn as squares. The highest rail at which the cell did not switch is marked. The pairs at 2.10 V lie above the sweep's top of 2.00 V, where no law is fitted, and their delays are table values, drawn as triangles.

The table gives each law with t in s and V in volts, its sweep's top and the floors in V, and its verdict in check-law.

| arc | output edge | K          | Vth (V) | alpha  | sweep top (V) | growth floor (V) | required floor (V) | highest rail not switching (V) | check-law |
|-----|-------------|------------|---------|--------|---------------|------------------|--------------------|--------------------------------|-----------|
| A-X | rise        | 1.1827e-10 | 0.9722  | 0.9800 | 2.00          | 1.20             | 1.20               | none                           | pass      |
| A-X | fall        | 2.1934e-10 | 1.0177  | 0.6129 | 2.00          | 1.20             | 1.20               | none                           | pass      |

![Delay against VPWR](lpflow_lsbuf_lh_isowell_4.VPWR.png)

### 7.2 LOWLVPWR

The plot gives the delay of each arc and output edge against LOWLVPWR, measured by the law's sweep of `make law` at tt_025C_1v80 (VPWR at 1.80 V). The law t = K V / (V - Vth)^alpha is fitted to the sweep and drawn from its top down to its growth floor. The band from the growth floor up to the required floor is fitted but not judged, and the region below the growth floor is shaded table-only. The rail pairs of section 5 at the same rails are drawn as squares. The highest rail at which the cell did not switch is marked.

The table gives each law with t in s and V in volts, its sweep's top and the floors in V, and its verdict in check-law.

| arc | output edge | K          | Vth (V) | alpha  | sweep top (V) | growth floor (V) | required floor (V) | highest rail not switching (V) | check-law |
|-----|-------------|------------|---------|--------|---------------|------------------|--------------------|--------------------------------|-----------|
| A-X | rise        | 1.6254e-10 | 0.4575  | 0.9189 | 1.80          | 1.00             | 1.20               | 0.75                           | pass      |
| A-X | fall        | 1.1941e-10 | 0.9727  | 0.7810 | 1.80          | 1.10             | 1.20               | 0.70                           | pass      |

![Delay against LOWLVPWR](lpflow_lsbuf_lh_isowell_4.LOWLVPWR.png)

## 8. Outside the declared range

The table gives the delays that the laws' sweeps of `make law` measured below the required floor of 1.20 V, down to the highest rail at which the cell did not switch. These rails lie outside the declared range, where no Liberty is written, and the values are table-only. Each column is one law's sweep, with the other rails as section 7 gives them.

| rail (V) | A-X rise LOWLVPWR (ns) | A-X fall LOWLVPWR (ns) |
|----------|------------------------|------------------------|
| 1.15     | 0.2599                 | 0.5351                 |
| 1.10     | 0.2654                 | 0.6561                 |
| 1.05     | 0.2731                 | 0.8645                 |
| 1.00     | 0.2872                 | 1.2725                 |
| 0.95     | 0.3284                 | 2.2901                 |
| 0.90     | 2.0092                 | 11.9187                |
| 0.85     | 365.7750               | 606.0108               |
| 0.80     | 59715.4200             | 40192.6900             |
| 0.75     | did not switch         | 591648.5000            |
| 0.70     |                        | did not switch         |
