# Sign-off of the full configuration at TT

`make signoff` (`signoff run signoff/zupathcheck.toml`, signoff 1.6c) ran on 2026-12-21 on the build of the whole R library at TT that `make lib` had built from an empty cache on 2026-12-21 with one output edge a tran from the DC operating point and a 0.5 ps step (commit 27bd085), with the axes of `axes/tt/R.json` (slews from 2.2 ps to the kit's `max_transition` of 320 ps, loads from 0.23 fF to each output's `max_capacitance`). The verdict was SIGNOFF OPEN. Every item that failed stands in `signoff/pending`: the 14 L and SL cells, which are not characterised yet, and the FF and SS corners, which have no library yet.

| check | result | FAx1_ASAP7_75t_R |
|---|---|---|
| `logic` | 16 of 16 items passed | 4 of 4 |
| `liberty` | 32 of 48 items passed, the 16 failures all on the list | 4 of 4 (pins, tables, senses, specify) |
| `arcs` | 393 of 393 items passed | 147 of 147 |
| `reference` | passed, kit median error 4.80% against 25% | |
| `faults` | 2 of 2 caught | |

FAx1 is not in the CI sample, because its characterisation does not fit CI's budget on two cores, so this run is the one that signs it off.

## Error against the kit, per cell

The median of |own - kit| / kit over every table entry of `build/signoff/zupathcheck/models/reference.tt.csv`, the file that signoff's `reference` check wrote. The whole library gives 4.80% over 14700 entries, as signoff reports. With both edges in one tran at a 1 ps step it gave 4.85% over 14664 entries, and with the slew axis up to 1490 ps 5.35% over 20824 entries (both 2026-12-21).

| cell | entries | median error against the kit |
|---|---|---|
| INVx1 | 480 | 2.53% |
| OAI21xp5 | 2080 | 2.93% |
| AOI22xp5 | 4544 | 3.03% |
| XNOR2xp5 | 1136 | 6.41% |
| FAx1 | 4808 | 8.27% |
| MAJx2 | 1400 | 12.42% |
| BUFx8 | 252 | 14.45% |

The six cells without FAx1 give 3.99%, as the CI sample's `signoff run signoff/sample.toml` reports.

## Largest arc error per cell

The largest relative difference between the table and signoff's own simulation among the `arcs` items of each cell. Every item lies within 5% or 2 ps.

| cell | error | item |
|---|---|---|
| FAx1 | +8.72% (+1.40 ps) | B to CON (A * !CI) fall slew at 10 ps and 0.72 fF: table 17.48 ps, ngspice 16.08 ps |
| MAJx2 | -2.65% (-0.24 ps) | B to Y (A * !C) rise slew at 120 ps and 0.835 fF, between points |
| AOI22xp5 | -2.25% (-0.21 ps) | B2 to Y (!A1 * !A2 * B1) rise slew at 16.06 ps and 0.295 fF, between points |
| OAI21xp5 | -1.67% (-0.30 ps) | B to Y (A1 * !A2) fall delay at 60 ps and 0.54 fF, between points |
| XNOR2xp5 | -1.51% (-0.64 ps) | A to Y (!B) fall slew at 193.1 ps and 1.08 fF, between points |
| INVx1 | -1.32% (-0.74 ps) | fall slew at 273.1 ps and 1.738 fF, between points |
| BUFx8 | -0.46% (-0.06 ps) | fall slew at 10 ps and 11.52 fF |

signoff simulates each FAx1 SN item in more than one state of the CON output, and reports the range. Where CON switches on the SN arc, a load on CON slows SN well past the table (A to SN with B low and CI high at 40 ps and 23.04 fF gives 161.8 to 473.3 ps against the table's 161.7 ps). The table matches the run with CON open, as the SN tables hold it, and the errors above take that run. The loaded case stands in `signoff/pending` as `plan:paths:FAx1_ASAP7_75t_R/SN_with_CON_loaded`.

FAx1's pins, which signoff compares with the charge over the whole swing within a factor of 1.35: A 0.9763 fF (1.11 to 1.129 fF over the swing), B 0.957 fF (0.9749 to 1.061 fF) and CI 0.6871 fF (0.7854 to 0.7914 fF).
