# Sign-off of the full configuration at TT

`make signoff` (`signoff run signoff/zupathcheck.toml`, signoff 1.6c) ran on 2026-12-21 on the build of the whole library of three flavours at TT. `make lib` had built it from an empty cache the same day, starting at commit 5701a29, with one output edge a tran from the DC operating point and a 0.5 ps step, and with the axes of `axes/tt/R.json`, `L.json` and `SL.json`. `make lib` at commit 20e4235 then ran BUFx8 and MAJx2 again in every flavour with the midpoint of their first load interval on the load axis, and `make signoff` ran on that build. The verdict was SIGNOFF OPEN. The only items that failed are the FF and SS corners, which have no library yet and stand in `signoff/pending`. `make signoff` ran again on 2026-12-22 on the whole library rebuilt at commit 39e780c, whose decks also integrate the charge to the far slew threshold, and gave the same verdict, the same item counts and a kit median of 5.61%.

| check | result | FAx1 in R, L and SL |
|---|---|---|
| `logic` | 48 of 48 items passed | 12 of 12 |
| `liberty` | 88 of 90 items passed, the two failures are `ff/present` and `ss/present` | 12 of 12 (pins, tables, senses, specify) |
| `arcs` | 1179 of 1179 items passed, 393 a flavour | 441 of 441 |
| `reference` | passed, kit median error 5.61% against 25% | |
| `faults` | 2 of 2 caught | |

FAx1 is not in the CI sample, and neither are the L and SL cells other than INVx1, so this run is the one that signs them off.

## Error against the kit

The median of |own - kit| / kit over the table entries of `build/signoff/zupathcheck/models/reference.tt.csv`, the file that signoff's `reference` check wrote. The whole library gives 5.61% over 39948 entries, as signoff reports. Each flavour's median was computed from that file with Python's `statistics.median`. The L median was computed a second time with awk and `sort -g` over the same rows (each relative error printed, sorted, and the middle pair averaged), which gave 5.6237% over 13200 entries, the same value.

| cell | R | L | SL |
|---|---|---|---|
| INVx1 | 2.53% | 1.99% | 2.34% |
| OAI21xp5 | 2.93% | 2.95% | 4.21% |
| AOI22xp5 | 3.03% | 3.40% | 4.09% |
| XNOR2xp5 | 6.41% | 7.95% | 9.27% |
| FAx1 | 8.27% | 9.61% | 10.49% |
| MAJx2 | 12.42% | 12.74% | 12.63% |
| BUFx8 | 14.61% | 15.85% | 16.51% |
| whole flavour | 4.77% (14616 entries) | 5.62% (13200) | 7.10% (12132) |

The R median was 4.80% over 14700 entries before BUFx8 and MAJx2 gained their load point, as in the build of R alone, because the kit entries that signoff compares follow the written axes. The eight cells of the CI sample give 3.71% over 10608 entries of this file.

## Largest arc error per cell

The largest relative difference between the table and signoff's own simulation among the `arcs` items of each cell. Where signoff gives a range of simulated values (142 items, FAx1's SN in more than one state of CON), the error is taken against the nearer end, which is the run with CON open that the SN tables hold. Every item lies within 5% or 2 ps.

| cell | R | L | SL |
|---|---|---|---|
| INVx1 | -1.32% (-0.74 ps), fall slew at 273.1 ps and 1.738 fF, between points | -3.00% (-0.15 ps), fall delay at 16 ps and 0.485 fF, between points | -0.44% (-0.33 ps), fall delay at 96.57 ps and 19.67 fF, between points |
| OAI21xp5 | -1.67% (-0.30 ps), B to Y (A1 * !A2) fall delay at 60 ps and 0.54 fF, between points | -1.25% (-0.98 ps), B to Y (!A1 * A2) fall slew at 273.1 ps and 3.476 fF, between points | -2.17% (-0.81 ps), B to Y (A1 * !A2) fall delay at 240 ps and 4.32 fF, between points |
| AOI22xp5 | -2.25% (-0.21 ps), B2 to Y (!A1 * !A2 * B1) rise slew at 16.06 ps and 0.295 fF, between points | -2.41% (-0.62 ps), B1 to Y (A1 * !A2 * B2) fall delay at 120 ps and 2.16 fF, between points | +3.25% (-0.09 ps), B1 to Y (A1 * !A2 * B2) fall delay at 273.1 ps and 0.54 fF, between points (table -2.793 ps, ngspice -2.705 ps) |
| XNOR2xp5 | -1.51% (-0.64 ps), A to Y (!B) fall slew at 193.1 ps and 1.08 fF, between points | -1.80% (-1.05 ps), B to Y (!A) rise slew at 120 ps and 2.16 fF, between points | -1.08% (-1.45 ps), A to Y (!B) rise delay at 240 ps and 17.28 fF, between points |
| MAJx2 | -1.81% (-0.20 ps), A to Y (B * !C) rise slew at 120 ps and 1.008 fF, between points | -1.23% (-0.21 ps), C to Y (!A * B) rise delay at 60 ps and 1.02 fF, between points | -1.90% (-0.38 ps), A to Y (!B * C) rise delay at 240 ps and 1.026 fF, between points |
| FAx1 | +8.72% (+1.40 ps), B to CON (A * !CI) fall slew at 10 ps and 0.72 fF | +5.76% (+1.22 ps), B to CON (!A * CI) fall slew at 80 ps and 0.25 fF | -14.28% (-1.93 ps), A to SN (!B * CI) fall delay at 10 ps and 0.26 fF (table 11.61 ps, ngspice 13.54 ps) |
| BUFx8 | -0.46% (-0.06 ps), fall slew at 10 ps and 11.52 fF | -0.97% (-0.38 ps), fall delay at 60 ps and 34.56 fF, between points | +0.40% (+0.02 ps), fall slew at 12.02 ps and 1.224 fF |

Per flavour, the largest arc error is FAx1's: +8.72% in R, +5.76% in L and -14.28% (-1.93 ps, inside the 2 ps floor) in SL. The SL item is the fastest SN edge of the library, 13.54 ps at the first load, where 2 ps is the larger part of the bound.

FAx1's pins, which signoff compares with the charge over the whole swing within a factor of 1.35:

| pin | R | L | SL |
|---|---|---|---|
| A | 0.9763 fF (1.11 to 1.129 fF over the swing) | 1.069 fF (1.081 to 1.083 fF) | 1.16 fF (1.312 to 1.314 fF) |
| B | 0.957 fF (0.9749 to 1.061 fF) | 1.062 fF (1.052 to 1.057 fF) | 1.179 fF (1.17 to 1.272 fF) |
| CI | 0.6871 fF (0.7854 to 0.7914 fF) | 0.7285 fF (0.6534 to 0.8455 fF) | 0.7732 fF (0.6963 to 0.6968 fF) |
