# gridrail fit report

This file is generated. `make law` writes it with `gridrail fit-report` (gridrail/law/report.py) from the sweeps and fits in build/results/law, the committed floors in law/floors.toml and the cell descriptions in cells/. Edit the generator, not this file.

## 1. Run

Every figure below comes from the run that this table describes.

| item                           | value                                         |
|--------------------------------|-----------------------------------------------|
| command                        | `gridrail law --jobs 2`                       |
| cores                          | 2                                             |
| simulator                      | ngspice-45 : Circuit level simulation program |
| models                         | sky130A                                       |
| decks                          | 3 device, 31 chain, 49 arc                    |
| ngspice runs                   | 83                                            |
| results read from build/cache  | 0                                             |
| wall time of the device sweeps | 0.9 s                                         |
| wall time of the chain sweep   | 13.5 s                                        |
| wall time of the arc sweeps    | 90.4 s                                        |

The laws were made at the corners below. A law made at a temperature beyond the models' -40 C to 125 C is marked extrapolated here and beside the law.

| laws                                | process | temperature (C) | models' -40 C to 125 C |
|-------------------------------------|---------|-----------------|------------------------|
| 3 device fits                       | tt      | 25              | inside                 |
| 3 chain laws                        | tt      | 25              | inside                 |
| 14 per-arc laws at tt_025C_1v80     | tt      | 25              | inside                 |
| 4 per-arc laws at tt_025C_1v80_1v20 | tt      | 25              | inside                 |

Each law is fitted by the rule of architecture section 6. A sweep runs from its top down, and training and held-out points alternate from that top. The first window holds the top quarter of the axis from the sweep's top, the training points from the top down to three quarters of it, so a sweep from 2.00 V has its first window from 2.00 V down to 1.50 V. The device and chain tables give each law's first window. A per-arc sweep starts at the highest value of its axis, from 2.00 V down in 0.05 V steps, at which its cell is legal at the sweep's corner, and each cell's table gives the sweep top and first window of every law. The per-arc sweeps start at 2.00 V, except lpflow_lsbuf_lh_isowell_4.A-X.rise.LOWLVPWR and lpflow_lsbuf_lh_isowell_4.A-X.fall.LOWLVPWR, which start at 1.80 V with their first window down to 1.35 V. The first window grows one training point at a time while every training residual stays within half the bound. check-law refits each law down to its floor and holds every held-out point there to the bound, 5% of Id for the devices and 5% or 2 ps for the delays. The floors of the device fits and chain laws are committed in law/floors.toml, and the report is written only when each of them passes check-law at its committed floor. A per-arc law takes the required floor of its cell in cells/CELL.toml, and below it the cell's timing is table-only, the near-threshold region where the study found the law fails.

## 2. Device fits

Each device is swept in Vgs at Vds 0.9 V, W 1 um and L 0.15 um. The table gives the law Id = K (Vgs - Vth)^alpha of each, with Id in A and the floors and the worst held-out error (in %, at Vgs in V) inside the committed floor.

| device        | K          | Vth (V) | alpha  | first window (V) | growth floor (V) | committed floor (V) | held-out points | worst error (%) |
|---------------|------------|---------|--------|------------------|------------------|---------------------|-----------------|-----------------|
| nfet_01v8     | 0.00042858 | 0.8029  | 1.1648 | 2.00 to 1.50     | 0.96             | 0.96                | 52              | 1.46 at 0.97    |
| pfet_01v8     | 0.00015124 | 0.8541  | 1.1530 | 2.00 to 1.50     | 1.12             | 1.12                | 44              | 2.16 at 1.99    |
| pfet_01v8_hvt | 0.0001387  | 0.9961  | 1.1284 | 2.00 to 1.50     | 1.20             | 1.20                | 40              | 2.14 at 1.99    |

The held-out error of every point follows, in %. An error in parentheses lies below that device's committed floor and is not judged.

| Vgs (V) | nfet_01v8 | pfet_01v8 | pfet_01v8_hvt |
|---------|-----------|-----------|---------------|
| 1.99    | +1.26     | +2.16     | +2.14         |
| 1.97    | +1.11     | +1.74     | +1.71         |
| 1.95    | +0.97     | +1.35     | +1.32         |
| 1.93    | +0.84     | +0.99     | +0.95         |
| 1.91    | +0.71     | +0.66     | +0.61         |
| 1.89    | +0.58     | +0.35     | +0.30         |
| 1.87    | +0.46     | +0.08     | +0.02         |
| 1.85    | +0.34     | -0.17     | -0.23         |
| 1.83    | +0.23     | -0.39     | -0.46         |
| 1.81    | +0.12     | -0.58     | -0.65         |
| 1.79    | +0.02     | -0.74     | -0.82         |
| 1.77    | -0.08     | -0.88     | -0.96         |
| 1.75    | -0.17     | -0.99     | -1.07         |
| 1.73    | -0.26     | -1.07     | -1.15         |
| 1.71    | -0.34     | -1.13     | -1.20         |
| 1.69    | -0.42     | -1.17     | -1.23         |
| 1.67    | -0.49     | -1.18     | -1.22         |
| 1.65    | -0.55     | -1.17     | -1.19         |
| 1.63    | -0.60     | -1.13     | -1.14         |
| 1.61    | -0.65     | -1.08     | -1.05         |
| 1.59    | -0.69     | -1.00     | -0.94         |
| 1.57    | -0.73     | -0.90     | -0.81         |
| 1.55    | -0.75     | -0.79     | -0.66         |
| 1.53    | -0.77     | -0.66     | -0.48         |
| 1.51    | -0.78     | -0.51     | -0.29         |
| 1.49    | -0.78     | -0.36     | -0.08         |
| 1.47    | -0.77     | -0.19     | +0.14         |
| 1.45    | -0.75     | -0.01     | +0.36         |
| 1.43    | -0.72     | +0.17     | +0.59         |
| 1.41    | -0.68     | +0.35     | +0.80         |
| 1.39    | -0.63     | +0.53     | +1.00         |
| 1.37    | -0.57     | +0.70     | +1.17         |
| 1.35    | -0.50     | +0.86     | +1.29         |
| 1.33    | -0.41     | +1.00     | +1.34         |
| 1.31    | -0.32     | +1.11     | +1.31         |
| 1.29    | -0.21     | +1.18     | +1.16         |
| 1.27    | -0.09     | +1.20     | +0.84         |
| 1.25    | +0.04     | +1.16     | +0.32         |
| 1.23    | +0.18     | +1.04     | -0.47         |
| 1.21    | +0.33     | +0.82     | -1.62         |
| 1.19    | +0.48     | +0.48     | (-3.23)       |
| 1.17    | +0.64     | -0.02     | (-5.44)       |
| 1.15    | +0.79     | -0.70     | (-8.43)       |
| 1.13    | +0.94     | -1.61     | (-12.45)      |
| 1.11    | +1.06     | (-2.80)   | (-17.80)      |
| 1.09    | +1.14     | (-4.33)   | (-24.92)      |
| 1.07    | +1.16     | (-6.28)   | (-34.36)      |
| 1.05    | +1.09     | (-8.74)   | (-46.83)      |
| 1.03    | +0.88     | (-11.84)  | (-63.19)      |
| 1.01    | +0.46     | (-15.73)  | (-84.10)      |
| 0.99    | -0.27     | (-20.58)  | (-100.00)     |
| 0.97    | -1.46     | (-26.62)  | (-100.00)     |
| 0.95    | (-3.33)   | (-34.15)  | (-100.00)     |
| 0.93    | (-6.21)   | (-43.50)  | (-100.00)     |
| 0.91    | (-10.56)  | (-55.07)  | (-100.00)     |
| 0.89    | (-17.09)  | (-69.26)  | (-100.00)     |
| 0.87    | (-26.82)  | (-86.18)  | (-100.00)     |
| 0.85    | (-41.14)  | (-100.00) | (-100.00)     |
| 0.83    | (-61.84)  | (-100.00) | (-100.00)     |
| 0.81    | (-89.97)  | (-100.00) | (-100.00)     |

## 3. Inverter chain

The chain has 5 stages of an inverter of nfet_01v8 and pfet_01v8, each loaded with 10 pF, as in the study (Verification of the Alpha-Power Law by a CMOS Inverter Chain, section V B). tPHL and tPLH are taken at the third stage from its input's 50% to its output's 50%, and tPAVG is their mean. The table gives the study's Table 1 columns for sky130, in ns.

| VDD (V) | tPHL (ns) | tPLH (ns) | tPAVG (ns) |
|---------|-----------|-----------|------------|
| 2.00    | 41.44     | 61.96     | 51.70      |
| 1.95    | 43.41     | 64.12     | 53.76      |
| 1.90    | 45.61     | 66.53     | 56.07      |
| 1.85    | 48.10     | 69.23     | 58.66      |
| 1.80    | 50.90     | 72.28     | 61.59      |
| 1.75    | 54.10     | 75.72     | 64.91      |
| 1.70    | 57.76     | 79.65     | 68.70      |
| 1.65    | 61.97     | 84.13     | 73.05      |
| 1.60    | 66.87     | 89.29     | 78.08      |
| 1.55    | 72.62     | 95.27     | 83.94      |
| 1.50    | 79.41     | 102.25    | 90.83      |
| 1.45    | 87.55     | 110.47    | 99.01      |
| 1.40    | 97.39     | 120.27    | 108.83     |
| 1.35    | 109.48    | 132.08    | 120.78     |
| 1.30    | 124.55    | 146.53    | 135.54     |
| 1.25    | 143.72    | 164.49    | 154.10     |
| 1.20    | 168.59    | 187.28    | 177.94     |
| 1.15    | 201.72    | 216.89    | 209.31     |
| 1.10    | 247.20    | 256.49    | 251.85     |
| 1.05    | 311.98    | 311.38    | 311.68     |
| 1.00    | 408.44    | 390.87    | 399.66     |
| 0.95    | 560.10    | 512.43    | 536.26     |
| 0.90    | 814.61    | 711.26    | 762.93     |
| 0.85    | 1275.33   | 1063.65   | 1169.49    |
| 0.80    | 2179.58   | 1747.11   | 1963.35    |
| 0.75    | 4089.39   | 3196.49   | 3642.94    |
| 0.70    | 8327.09   | 6507.19   | 7417.14    |
| 0.65    | 17928.39  | 14476.48  | 16202.43   |
| 0.60    | 40034.49  | 34451.78  | 37243.13   |
| 0.55    | 93776.18  | 86656.53  | 90216.35   |
| 0.50    | 241441.30 | 226620.40 | 234030.85  |

The chain switched at every point of the sweep.

## 4. Chain laws

Each delay is fitted as K V / (V - Vth)^alpha with all three parameters free, with the delay in s. The table gives each law with its floors and the worst held-out error (in %, at VDD in V) inside the committed floor.

| delay | K          | Vth (V) | alpha  | first window (V) | growth floor (V) | committed floor (V) | held-out points | worst error (%) |
|-------|------------|---------|--------|------------------|------------------|---------------------|-----------------|-----------------|
| tphl  | 3.1662e-08 | 0.7405  | 1.9026 | 2.00 to 1.50     | 1.00             | 1.00                | 10              | 1.33 at 1.15    |
| tplh  | 4.5688e-08 | 0.7201  | 1.6687 | 2.00 to 1.50     | 0.90             | 0.90                | 11              | 1.94 at 1.05    |
| tpavg | 3.7213e-08 | 0.7517  | 1.7106 | 2.00 to 1.50     | 1.00             | 1.00                | 10              | 1.28 at 1.15    |

The held-out error of every point follows, in %. An error in parentheses lies below that delay's committed floor and is not judged.

| VDD (V) | tPHL       | tPLH      | tPAVG    |
|---------|------------|-----------|----------|
| 1.95    | -0.95      | -1.62     | -0.95    |
| 1.85    | -0.06      | -0.41     | -0.04    |
| 1.75    | +0.60      | +0.53     | +0.61    |
| 1.65    | +0.97      | +1.17     | +0.97    |
| 1.55    | +1.03      | +1.47     | +1.01    |
| 1.45    | +0.75      | +1.42     | +0.72    |
| 1.35    | +0.15      | +0.99     | +0.13    |
| 1.25    | -0.67      | +0.20     | -0.65    |
| 1.15    | -1.33      | -0.88     | -1.28    |
| 1.05    | -0.78      | -1.94     | -0.76    |
| 0.95    | (+5.06)    | -1.50     | (+4.92)  |
| 0.85    | (+41.84)   | (+10.10)  | (+42.91) |
| 0.75    | (+3975.68) | (+275.69) |          |

## 5. Study prediction

As the study does, tPHL is predicted from the NMOS device fit and tPLH from the PMOS device fit, with Vth and alpha of the device and K alone fitted to the chain's training points from 2.00 V to 1.50 V. The table gives each prediction and the widest range of VDD in which every point stays within 5% and within 10%.

| delay | device fit | K          | Vth (V) | alpha  | worst error 2.00 to 1.50 V (%) | within 5% (V) | within 10% (V) |
|-------|------------|------------|---------|--------|--------------------------------|---------------|----------------|
| tPHL  | nfet_01v8  | 2.8908e-08 | 0.8029  | 1.1648 | 16.87                          | 1.80 to 1.70  | 1.90 to 1.60   |
| tPLH  | pfet_01v8  | 3.8251e-08 | 0.8541  | 1.1530 | 7.11                           | 1.95 to 1.60  | 2.00 to 1.45   |

The error of every point follows, in %.

| VDD (V) | tPHL   | tPLH   |
|---------|--------|--------|
| 2.00    | +13.15 | +5.52  |
| 1.95    | +10.68 | +4.68  |
| 1.90    | +8.10  | +3.74  |
| 1.85    | +5.40  | +2.71  |
| 1.80    | +2.57  | +1.57  |
| 1.75    | -0.37  | +0.35  |
| 1.70    | -3.43  | -0.98  |
| 1.65    | -6.62  | -2.39  |
| 1.60    | -9.92  | -3.89  |
| 1.55    | -13.34 | -5.47  |
| 1.50    | -16.87 | -7.11  |
| 1.45    | -20.50 | -8.80  |
| 1.40    | -24.22 | -10.52 |
| 1.35    | -28.03 | -12.23 |
| 1.30    | -31.89 | -13.88 |
| 1.25    | -35.78 | -15.39 |
| 1.20    | -39.66 | -16.65 |
| 1.15    | -43.47 | -17.42 |
| 1.10    | -47.11 | -17.31 |
| 1.05    | -50.42 | -15.50 |
| 1.00    | -53.06 | -9.95  |
| 0.95    | -54.27 | +5.86  |
| 0.90    | -51.67 | +69.01 |
| 0.85    | -32.25 |        |

The study found its prediction under 10% between the extremes of its supply range, with 46.12% near threshold and 33.10% near 3 V (Verification of the Alpha-Power Law by a CMOS Inverter Chain, section V B). On sky130 the prediction already misses the 5% bound inside its own first window, by 16.87% for tPHL and 7.11% for tPLH, so it is reported and not gated. The architecture document, section 6, step 4, gives the cause. Each stage's input edge is the previous stage's output, driven by the other device, so one device's law does not fix the stage's delay. The chain laws of section 4 fit the chain's own sweep and are gated.

## 6. lpflow_clkbufkapwr_1

The input-side rail of lpflow_clkbufkapwr_1 is KAPWR. Its laws are taken at the reference point of 0.122474 ns input slew and 0.00809106 pF load. The KAPWR sweeps run at tt_025C_1v80, process tt at 25 C. VPB follows KAPWR. VPWR stays at 1.80 V, and VGND and VNB at 0.00 V.

The table gives each law t = K V / (V - Vth)^alpha, with t in s and V the swept rail in V, beside the temperature of its corner, the top of its sweep and its first window. The worst held-out error is in %, at the rail in V, inside the required floor. Below the floor the region is table-only.

| arc | output edge | swept rail | temperature | K          | Vth (V) | alpha  | sweep top (V) | first window (V) | growth floor (V) | required floor (V) | held-out points | worst error (%) | highest rail not switching (V) | table-only region |
|-----|-------------|------------|-------------|------------|---------|--------|---------------|------------------|------------------|--------------------|-----------------|-----------------|--------------------------------|-------------------|
| A-X | rise        | KAPWR      | 25 C        | 7.3413e-11 | 0.8175  | 1.5657 | 2.00          | 2.00 to 1.50     | 1.00             | 1.20               | 8               | 0.28 at 1.25    | none                           | below 1.20 V      |
| A-X | fall        | KAPWR      | 25 C        | 6.8937e-11 | 0.8402  | 1.2098 | 2.00          | 2.00 to 1.50     | 1.00             | 1.20               | 8               | 1.02 at 1.65    | none                           | below 1.20 V      |

The held-out error of every point follows, in %, one column a law by arc, output edge and swept rail. An error in parentheses lies below the required floor and is not judged. A point where the rail lies at or below the law's Vth has no value.

| rail (V) | A-X rise KAPWR | A-X fall KAPWR |
|----------|----------------|----------------|
| 1.95     | +0.14          | +0.80          |
| 1.85     | +0.06          | -0.12          |
| 1.75     | -0.07          | -0.78          |
| 1.65     | -0.18          | -1.02          |
| 1.55     | -0.21          | -0.76          |
| 1.45     | -0.11          | -0.15          |
| 1.35     | +0.09          | +0.44          |
| 1.25     | +0.28          | +0.73          |
| 1.15     | (+0.14)        | (+0.37)        |
| 1.05     | (-0.54)        | (-0.57)        |
| 0.95     | (+4.67)        | (+4.55)        |
| 0.85     | (+179.44)      | (+526.08)      |
| 0.75     | no value       | no value       |
| 0.65     | no value       | no value       |

## 7. lpflow_inputiso1n_1

The input-side rail of lpflow_inputiso1n_1 is VPWR. Its laws are taken at the reference point of 0.122474 ns input slew and 0.00920279 pF load. The VPWR sweeps run at tt_025C_1v80, process tt at 25 C. VPB follows VPWR. VGND and VNB stay at 0.00 V.

The table gives each law t = K V / (V - Vth)^alpha, with t in s and V the swept rail in V, beside the temperature of its corner, the top of its sweep and its first window. The worst held-out error is in %, at the rail in V, inside the required floor. Below the floor the region is table-only.

| arc       | output edge | swept rail | temperature | K          | Vth (V) | alpha  | sweep top (V) | first window (V) | growth floor (V) | required floor (V) | held-out points | worst error (%) | highest rail not switching (V) | table-only region |
|-----------|-------------|------------|-------------|------------|---------|--------|---------------|------------------|------------------|--------------------|-----------------|-----------------|--------------------------------|-------------------|
| A-X       | rise        | VPWR       | 25 C        | 7.5193e-11 | 0.8478  | 1.4224 | 2.00          | 2.00 to 1.50     | 1.00             | 1.20               | 8               | 0.49 at 1.25    | none                           | below 1.20 V      |
| A-X       | fall        | VPWR       | 25 C        | 1.3052e-10 | 0.8286  | 1.5822 | 2.00          | 2.00 to 1.50     | 1.00             | 1.20               | 8               | 1.01 at 1.45    | none                           | below 1.20 V      |
| SLEEP_B-X | fall        | VPWR       | 25 C        | 1.2465e-10 | 0.8077  | 1.7209 | 2.00          | 2.00 to 1.50     | 1.00             | 1.20               | 8               | 0.48 at 1.55    | none                           | below 1.20 V      |
| SLEEP_B-X | rise        | VPWR       | 25 C        | 9.9521e-11 | 0.8940  | 1.2976 | 2.00          | 2.00 to 1.50     | 1.10             | 1.20               | 8               | 0.57 at 1.25    | none                           | below 1.20 V      |

The held-out error of every point follows, in %, one column a law by arc, output edge and swept rail. An error in parentheses lies below the required floor and is not judged. A point where the rail lies at or below the law's Vth has no value.

| rail (V) | A-X rise VPWR | A-X fall VPWR | SLEEP_B-X fall VPWR | SLEEP_B-X rise VPWR |
|----------|---------------|---------------|---------------------|---------------------|
| 1.95     | +0.04         | -0.94         | -0.46               | -0.24               |
| 1.85     | -0.13         | -0.31         | -0.08               | -0.12               |
| 1.75     | -0.22         | +0.27         | +0.19               | +0.04               |
| 1.65     | -0.21         | +0.73         | +0.38               | +0.25               |
| 1.55     | -0.07         | +1.01         | +0.48               | +0.43               |
| 1.45     | +0.20         | +1.01         | +0.48               | +0.41               |
| 1.35     | +0.48         | +0.65         | +0.32               | +0.05               |
| 1.25     | +0.49         | -0.17         | -0.10               | -0.57               |
| 1.15     | (-0.31)       | (-1.47)       | (-0.76)             | (-0.71)             |
| 1.05     | (-1.30)       | (-1.53)       | (-0.88)             | (+4.13)             |
| 0.95     | (+9.89)       | (+10.50)      | (+7.42)             | (+64.98)            |
| 0.85     | (+7332.40)    | (+429.89)     | (+170.11)           | no value            |
| 0.75     | no value      | no value      | no value            | no value            |
| 0.65     | no value      | no value      | no value            | no value            |

## 8. lpflow_isobufsrc_4

The input-side rail of lpflow_isobufsrc_4 is VPWR. Its laws are taken at the reference point of 0.122474 ns input slew and 0.0112811 pF load. The VPWR sweeps run at tt_025C_1v80, process tt at 25 C. VPB follows VPWR. VGND and VNB stay at 0.00 V.

The table gives each law t = K V / (V - Vth)^alpha, with t in s and V the swept rail in V, beside the temperature of its corner, the top of its sweep and its first window. The worst held-out error is in %, at the rail in V, inside the required floor. Below the floor the region is table-only.

| arc     | output edge | swept rail | temperature | K          | Vth (V) | alpha  | sweep top (V) | first window (V) | growth floor (V) | required floor (V) | held-out points | worst error (%) | highest rail not switching (V) | table-only region |
|---------|-------------|------------|-------------|------------|---------|--------|---------------|------------------|------------------|--------------------|-----------------|-----------------|--------------------------------|-------------------|
| A-X     | rise        | VPWR       | 25 C        | 7.7768e-11 | 0.8509  | 1.4465 | 2.00          | 2.00 to 1.50     | 1.00             | 1.20               | 8               | 0.89 at 1.35    | none                           | below 1.20 V      |
| A-X     | fall        | VPWR       | 25 C        | 8.0911e-11 | 0.9023  | 1.2497 | 2.00          | 2.00 to 1.50     | 1.10             | 1.20               | 8               | 0.50 at 1.25    | none                           | below 1.20 V      |
| SLEEP-X | fall        | VPWR       | 25 C        | 2.0403e-09 | -0.9281 | 4.1894 | 2.00          | 2.00 to 1.50     | 1.10             | 1.20               | 8               | 0.58 at 1.25    | none                           | below 1.20 V      |
| SLEEP-X | rise        | VPWR       | 25 C        | 6.65e-11   | 0.8511  | 1.5004 | 2.00          | 2.00 to 1.50     | 1.00             | 1.20               | 8               | 0.70 at 1.35    | none                           | below 1.20 V      |

The held-out error of every point follows, in %, one column a law by arc, output edge and swept rail. An error in parentheses lies below the required floor and is not judged. A point where the rail lies at or below the law's Vth has no value.

| rail (V) | A-X rise VPWR | A-X fall VPWR | SLEEP-X fall VPWR | SLEEP-X rise VPWR |
|----------|---------------|---------------|-------------------|-------------------|
| 1.95     | -0.45         | -0.27         | +0.19             | -0.35             |
| 1.85     | -0.34         | -0.06         | -0.13             | -0.38             |
| 1.75     | -0.16         | +0.12         | -0.31             | -0.20             |
| 1.65     | +0.13         | +0.28         | -0.34             | +0.10             |
| 1.55     | +0.51         | +0.37         | -0.23             | +0.41             |
| 1.45     | +0.86         | +0.31         | -0.00             | +0.65             |
| 1.35     | +0.89         | +0.03         | +0.30             | +0.70             |
| 1.25     | +0.27         | -0.50         | +0.58             | +0.35             |
| 1.15     | (-1.14)       | (-0.67)       | (+0.47)           | (-0.83)           |
| 1.05     | (-1.94)       | (+4.07)       | (-3.23)           | (-1.86)           |
| 0.95     | (+13.40)      | (+75.44)      | (-14.64)          | (+13.57)          |
| 0.85     | no value      | no value      | (-39.39)          | no value          |
| 0.75     | no value      | no value      | (-73.14)          | no value          |
| 0.65     | no value      | no value      | (-93.81)          | no value          |

## 9. lpflow_lsbuf_lh_hl_isowell_tap_1

The input-side rail of lpflow_lsbuf_lh_hl_isowell_tap_1 is VPWRIN. Its laws are taken at the reference point of 0.122474 ns input slew and 0.00800574 pF load. The VPWRIN sweeps run at tt_025C_1v80, process tt at 25 C. VPB and VPWR stay at 1.80 V, and VGND at 0.00 V. The VPWR sweeps run at tt_025C_1v80_1v20, process tt at 25 C. VPB follows VPWR. VPWRIN stays at 1.20 V, and VGND at 0.00 V.

The table gives each law t = K V / (V - Vth)^alpha, with t in s and V the swept rail in V, beside the temperature of its corner, the top of its sweep and its first window. The worst held-out error is in %, at the rail in V, inside the required floor. Below the floor the region is table-only.

| arc | output edge | swept rail | temperature | K          | Vth (V) | alpha  | sweep top (V) | first window (V) | growth floor (V) | required floor (V) | held-out points | worst error (%) | highest rail not switching (V) | table-only region |
|-----|-------------|------------|-------------|------------|---------|--------|---------------|------------------|------------------|--------------------|-----------------|-----------------|--------------------------------|-------------------|
| A-X | rise        | VPWRIN     | 25 C        | 1.8104e-10 | 0.3884  | 0.9830 | 2.00          | 2.00 to 1.50     | 1.00             | 1.20               | 8               | 0.48 at 1.45    | 0.75                           | below 1.20 V      |
| A-X | fall        | VPWRIN     | 25 C        | 8.6011e-11 | 0.9607  | 0.9301 | 2.00          | 2.00 to 1.50     | 1.10             | 1.20               | 8               | 0.54 at 1.75    | 0.70                           | below 1.20 V      |
| A-X | rise        | VPWR       | 25 C        | 1.2107e-10 | 0.9789  | 1.0160 | 2.00          | 2.00 to 1.50     | 1.20             | 1.20               | 8               | 0.77 at 1.35    | none                           | below 1.20 V      |
| A-X | fall        | VPWR       | 25 C        | 1.981e-10  | 0.9745  | 0.5026 | 2.00          | 2.00 to 1.50     | 1.20             | 1.20               | 8               | 0.12 at 1.75    | none                           | below 1.20 V      |

The held-out error of every point follows, in %, one column a law by arc, output edge and swept rail. An error in parentheses lies below the required floor and is not judged. A point where the rail lies at or below the law's Vth has no value.

| rail (V) | A-X rise VPWRIN | A-X fall VPWRIN | A-X rise VPWR | A-X fall VPWR |
|----------|-----------------|-----------------|---------------|---------------|
| 1.95     | +0.33           | +0.16           | -0.47         | +0.06         |
| 1.85     | +0.10           | -0.41           | +0.20         | -0.08         |
| 1.75     | -0.13           | -0.54           | +0.59         | -0.12         |
| 1.65     | -0.33           | -0.28           | +0.67         | -0.08         |
| 1.55     | -0.47           | +0.16           | +0.43         | +0.00         |
| 1.45     | -0.48           | +0.52           | -0.11         | +0.08         |
| 1.35     | -0.28           | +0.49           | -0.77         | +0.07         |
| 1.25     | +0.24           | -0.19           | -0.72         | -0.05         |
| 1.15     | (+1.03)         | (-0.97)         |               |               |
| 1.05     | (+1.07)         | (+6.88)         |               |               |
| 0.95     | (-10.25)        | no value        |               |               |
| 0.85     | (-99.91)        | no value        |               |               |
| 0.75     | did not switch  | no value        |               |               |
| 0.65     | did not switch  | did not switch  |               |               |

## 10. lpflow_lsbuf_lh_isowell_4

The input-side rail of lpflow_lsbuf_lh_isowell_4 is LOWLVPWR. Its laws are taken at the reference point of 0.122474 ns input slew and 0.016573 pF load. The LOWLVPWR sweeps run at tt_025C_1v80, process tt at 25 C. VPB and VPWR stay at 1.80 V, and VGND and VNB at 0.00 V. The LOWLVPWR sweeps start at 1.80 V, the highest value of the axis at which the cell is legal at tt_025C_1v80, so their first window runs from 1.80 V down to 1.35 V. At LOWLVPWR 1.85 V the cell is illegal: low-to-high shifter with VIN 1.85 V above VPWR 1.80 V. The VPWR sweeps run at tt_025C_1v80_1v20, process tt at 25 C. VPB follows VPWR. LOWLVPWR stays at 1.20 V, and VGND and VNB at 0.00 V.

The table gives each law t = K V / (V - Vth)^alpha, with t in s and V the swept rail in V, beside the temperature of its corner, the top of its sweep and its first window. The worst held-out error is in %, at the rail in V, inside the required floor. Below the floor the region is table-only.

| arc | output edge | swept rail | temperature | K          | Vth (V) | alpha  | sweep top (V) | first window (V) | growth floor (V) | required floor (V) | held-out points | worst error (%) | highest rail not switching (V) | table-only region |
|-----|-------------|------------|-------------|------------|---------|--------|---------------|------------------|------------------|--------------------|-----------------|-----------------|--------------------------------|-------------------|
| A-X | rise        | LOWLVPWR   | 25 C        | 1.6254e-10 | 0.4575  | 0.9189 | 1.80          | 1.80 to 1.35     | 1.00             | 1.20               | 6               | 0.53 at 1.45    | 0.75                           | below 1.20 V      |
| A-X | fall        | LOWLVPWR   | 25 C        | 1.1941e-10 | 0.9727  | 0.7810 | 1.80          | 1.80 to 1.35     | 1.10             | 1.20               | 6               | 0.36 at 1.35    | 0.70                           | below 1.20 V      |
| A-X | rise        | VPWR       | 25 C        | 1.1827e-10 | 0.9722  | 0.9800 | 2.00          | 2.00 to 1.50     | 1.20             | 1.20               | 8               | 0.59 at 1.35    | none                           | below 1.20 V      |
| A-X | fall        | VPWR       | 25 C        | 2.1934e-10 | 1.0177  | 0.6129 | 2.00          | 2.00 to 1.50     | 1.20             | 1.20               | 8               | 0.48 at 1.25    | none                           | below 1.20 V      |

The held-out error of every point follows, in %, one column a law by arc, output edge and swept rail. An error in parentheses lies below the required floor and is not judged. A point where the rail lies at or below the law's Vth has no value.

| rail (V) | A-X rise LOWLVPWR | A-X fall LOWLVPWR | A-X rise VPWR | A-X fall VPWR |
|----------|-------------------|-------------------|---------------|---------------|
| 1.95     |                   |                   | -0.35         | -0.18         |
| 1.85     |                   |                   | +0.15         | -0.03         |
| 1.75     | +0.31             | -0.20             | +0.44         | +0.13         |
| 1.65     | -0.08             | -0.14             | +0.50         | +0.25         |
| 1.55     | -0.39             | +0.10             | +0.33         | +0.27         |
| 1.45     | -0.53             | +0.35             | -0.07         | +0.09         |
| 1.35     | -0.42             | +0.36             | -0.59         | -0.31         |
| 1.25     | +0.05             | -0.17             | -0.57         | -0.48         |
| 1.15     | (+0.82)           | (-0.89)           |               |               |
| 1.05     | (+1.09)           | (+7.15)           |               |               |
| 0.95     | (-9.86)           | no value          |               |               |
| 0.85     | (-99.91)          | no value          |               |               |
| 0.75     | did not switch    | no value          |               |               |
| 0.65     | did not switch    | did not switch    |               |               |

## 11. Error histograms

The table counts the held-out points of each class inside each law's floor by their error against the written law. A value on a bin's upper edge counts in that bin. The shifters' VPWR laws count as shifter arcs.

| class                 | 0 to 0.5% | 0.5 to 1% | 1 to 2% | 2 to 3% | 3 to 4% | 4 to 5% | over 5% |
|-----------------------|-----------|-----------|---------|---------|---------|---------|---------|
| devices               | 44        | 50        | 40      | 2       | 0       | 0       | 0       |
| chain                 | 6         | 15        | 10      | 0       | 0       | 0       | 0       |
| shifter arcs          | 50        | 10        | 0       | 0       | 0       | 0       | 0       |
| isolation data arcs   | 24        | 6         | 2       | 0       | 0       | 0       | 0       |
| isolation enable arcs | 28        | 4         | 0       | 0       | 0       | 0       | 0       |
| always-on arc         | 11        | 4         | 1       | 0       | 0       | 0       | 0       |
