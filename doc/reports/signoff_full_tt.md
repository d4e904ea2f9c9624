# Sign-off of the full configuration at TT

`make signoff` (`signoff run signoff/zupathcheck.toml`, signoff 1.6c) ran on 2026-12-21 on the build of the whole R library at TT, with FAx1, that `make lib` had rebuilt on 2026-12-21 at commit 1c9c17d and the axes of `axes/tt/R.json` (slew top 1490 ps, first load 0.23 fF). The verdict was SIGNOFF OPEN. Every item that failed stands in `signoff/pending`: the 14 L and SL cells, which are not characterised yet, and the FF and SS corners, which have no library yet.

| check | result | FAx1_ASAP7_75t_R |
|---|---|---|
| `logic` | 16 of 16 items passed | 4 of 4 |
| `liberty` | 32 of 48 items passed, the 16 failures all on the list | 4 of 4 (pins, tables, senses, specify) |
| `arcs` | 393 of 393 items passed | 147 of 147 |
| `reference` | passed, kit median error 5.35% against 25% | |
| `faults` | 2 of 2 caught | |

FAx1 and AOI22xp5 are not in the CI sample, because their characterisation does not fit CI's 60 minutes on two cores (FAx1 alone took 96.0 minutes on two cores, see the README's CI section), so this run is the one that signs them off.

## Error against the kit, per cell

The median of |own - kit| / kit over every table entry of `build/signoff/zupathcheck/models/reference.tt.csv`, the file that signoff's `reference` check wrote. The whole library gives 5.35%, as signoff reports.

| cell | entries | median error against the kit |
|---|---|---|
| INVx1 | 520 | 2.46% |
| AOI22xp5 | 5980 | 3.38% |
| OAI21xp5 | 2600 | 3.40% |
| FAx1 | 7328 | 7.71% |
| XNOR2xp5 | 1756 | 8.08% |
| MAJx2 | 2200 | 15.67% |
| BUFx8 | 440 | 15.94% |

FAx1 holds 35% of the entries, and its median moved the library's from 4.02% (the six cells in `signoff run signoff/sample.toml` of 2026-12-20) to 5.35%.

## Largest arc error per cell

The largest relative difference between the table and signoff's own simulation among the `arcs` items of each cell. Every item lies within 5% or 2 ps.

| cell | error | item |
|---|---|---|
| FAx1 | +6.22% (+1.55 ps) | B to CON (A * !CI) fall slew at 12.11 ps and 1.44 fF: table 26.44 ps, ngspice 24.90 ps |
| MAJx2 | +2.96% (+0.12 ps) | B to Y (!A * C) rise slew at 20 ps and 0.23 fF |
| BUFx8 | +3.71% (+0.16 ps) | rise slew at 16.05 ps and 0.6905 fF, between points |
| AOI22xp5 | -2.31% (-0.24 ps) | A1 to Y (A2 * !B1 * !B2) rise delay at 7.5 ps and 0.6146 fF, between points |
| INVx1 | -1.77% (-4.10 ps) | rise slew at 662.8 ps and 9.833 fF, between points |
| OAI21xp5 | -1.75% (-3.57 ps) | B to Y (A1 * A2) fall slew at 1168 ps and 4.916 fF, between points |
| XNOR2xp5 | -1.62% (-0.22 ps) | A to Y (B) fall slew at 662.8 ps and 0.2589 fF, between points |

FAx1's pins, which signoff compares with the charge over the whole swing within a factor of 1.35: A 0.977 fF (1.11 to 1.129 fF over the swing), B 0.9549 fF (0.9749 to 1.061 fF) and CI 0.6858 fF (0.7854 to 0.7914 fF).
