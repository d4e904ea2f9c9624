# Path correlation

Generated on 2026-12-21 by `python -m zupathcheck report` (make report) at TT from 52 of the 55 cases in tests/cases (3 refused for a design rule) at commit 4c59f29, with ngspice-45 : Circuit level simulation program and OpenSTA 3.1.0. Each path was simulated in ngspice at transistor level and timed by OpenSTA on three libraries. The effort model predicted it stage by stage from the case's input slew. Errors are against ngspice, and a stage's delay is the difference of the arrivals at its input and output.

## Gates

| figure | bound | worst path | error | verdict |
|---|---|---|---|---|
| OpenSTA, project Liberty | 10% | light_oai_aoi_slow | +8.68% | pass |
| effort model, paths with buffering stages | 10% (largest class bound) | light_xnor_maj_slow | +4.60% | pass |
| effort model, paths with inverting stages | 15% (largest class bound) | light_oai_aoi_slow | +9.58% | pass |
| effort model, paths with parity stages | 10% (largest class bound) | xnor_fanout_two | +8.08% | pass |
| OpenSTA, shipped Liberty | reported | fo4_eight_5_rise | +126.54% | - |
| OpenSTA, linear library | reported | light_inverters_fast | +118.46% | - |

## Stage errors

A path's error is the sum of its stage errors, so a path can pass its gate while single stages stray further. The spread of the stage errors per arc class shows it, and the paths below passed with at least one stage past 10%.

| class | figure | stages | largest | where | median | past 10% |
|---|---|---|---|---|---|---|
| buffering | OpenSTA, project Liberty | 49 | +19.76% | light_xnor_maj_slow stage 2 | +1.59% | 1 (2%) |
| buffering | OpenSTA, shipped Liberty | 49 | +96.07% | light_xnor_maj_fast stage 6 | +34.18% | 44 (90%) |
| buffering | OpenSTA, linear library | 49 | -60.74% | buffer_chain stage 5 | -17.07% | 37 (76%) |
| buffering | effort model | 49 | +18.10% | light_xnor_maj_slow stage 2 | +2.18% | 1 (2%) |
| inverting | OpenSTA, project Liberty | 190 | +27.44% | light_oai_aoi_slow stage 3 | +0.36% | 16 (8%) |
| inverting | OpenSTA, shipped Liberty | 190 | +144.40% | fo4_slow_edge stage 4 | +54.89% | 168 (88%) |
| inverting | OpenSTA, linear library | 190 | +136.10% | light_inverters_fast stage 2 | -8.21% | 139 (73%) |
| inverting | effort model | 190 | +26.75% | light_oai_aoi_slow stage 3 | +0.69% | 24 (13%) |
| parity | OpenSTA, project Liberty | 67 | +18.14% | xnor_fanout_four stage 1 | +0.77% | 7 (10%) |
| parity | OpenSTA, shipped Liberty | 67 | +175.89% | fa_sum_slow_edge stage 1 | +60.65% | 62 (93%) |
| parity | OpenSTA, linear library | 67 | -72.65% | light_xnor_maj_slow stage 1 | -11.03% | 42 (63%) |
| parity | effort model | 67 | +17.51% | xnor_fanout_four stage 1 | +0.80% | 6 (9%) |

| case | figure | path error | largest stage error | stage |
|---|---|---|---|---|
| fa_carry_fanout_sn_loaded | OpenSTA, project Liberty | +4.44% | +10.51% | 2 (FAx1_ASAP7_75t_R fall) |
| fa_ripple_carry | OpenSTA, project Liberty | +7.86% | +17.25% | 4 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_160 | OpenSTA, project Liberty | +2.09% | +10.86% | 3 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_80 | OpenSTA, project Liberty | +3.88% | +13.91% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | OpenSTA, project Liberty | +2.38% | +11.95% | 3 (INVx1_ASAP7_75t_R fall) |
| gen_08 | OpenSTA, project Liberty | +2.91% | +11.16% | 5 (XNOR2xp5_ASAP7_75t_R fall) |
| gen_09 | OpenSTA, project Liberty | +3.14% | +12.82% | 7 (AOI22xp5_ASAP7_75t_R fall) |
| gen_11 | OpenSTA, project Liberty | +1.73% | +12.10% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_16 | OpenSTA, project Liberty | +2.43% | +14.60% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_19 | OpenSTA, project Liberty | +2.80% | +11.32% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| light_oai_aoi_slow | OpenSTA, project Liberty | +8.68% | +27.44% | 3 (OAI21xp5_ASAP7_75t_R fall) |
| light_xnor_maj_slow | OpenSTA, project Liberty | +4.01% | +19.76% | 2 (MAJx2_ASAP7_75t_R rise) |
| waveform_inverting | OpenSTA, project Liberty | +5.71% | +15.73% | 2 (OAI21xp5_ASAP7_75t_R rise) |
| xnor_fanout_four | OpenSTA, project Liberty | +6.27% | +18.14% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | OpenSTA, project Liberty | +7.02% | +13.76% | 6 (XNOR2xp5_ASAP7_75t_R fall) |
| aoi22_states | effort model | +2.84% | +10.70% | 5 (INVx1_ASAP7_75t_R fall) |
| fa_carry_fanout_sn_loaded | effort model | +5.05% | +10.15% | 3 (INVx1_ASAP7_75t_R rise) |
| fa_ripple_carry | effort model | +7.29% | +17.49% | 4 (INVx1_ASAP7_75t_R rise) |
| fo4_edge_80 | effort model | +4.40% | +13.82% | 2 (INVx1_ASAP7_75t_R rise) |
| fo4_slow_edge | effort model | +2.64% | +12.87% | 2 (INVx1_ASAP7_75t_R rise) |
| gen_01 | effort model | +3.74% | +11.69% | 5 (AOI22xp5_ASAP7_75t_R fall) |
| gen_09 | effort model | +3.28% | +11.59% | 7 (AOI22xp5_ASAP7_75t_R fall) |
| gen_11 | effort model | +2.51% | +11.96% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| gen_16 | effort model | +3.12% | +14.97% | 4 (OAI21xp5_ASAP7_75t_R rise) |
| gen_18 | effort model | +2.20% | +12.21% | 5 (OAI21xp5_ASAP7_75t_R fall) |
| gen_19 | effort model | +3.29% | +11.43% | 2 (AOI22xp5_ASAP7_75t_R rise) |
| light_inverters_fast | effort model | -6.84% | -12.52% | 5 (INVx1_ASAP7_75t_R fall) |
| light_inverters_slow | effort model | -1.57% | -12.23% | 6 (INVx1_ASAP7_75t_R fall) |
| light_oai_aoi_slow | effort model | +9.58% | +26.75% | 3 (OAI21xp5_ASAP7_75t_R fall) |
| light_xnor_maj_slow | effort model | +4.60% | +18.10% | 2 (MAJx2_ASAP7_75t_R rise) |
| waveform_inverting | effort model | +5.14% | +15.29% | 3 (INVx1_ASAP7_75t_R fall) |
| xnor_fanout_four | effort model | +7.10% | +17.51% | 1 (XNOR2xp5_ASAP7_75t_R fall) |
| xnor_fanout_two | effort model | +8.08% | +15.75% | 6 (XNOR2xp5_ASAP7_75t_R fall) |

## Class bounds

A class's path bound is committed in `zupathcheck/paths.py` and must be at least its measurement on every run. The measurement is the worst relative delay error of the class's models at the unseen playback points, plus the worst whole-path error of the effort model on the class's calibration cases. These hold only stages of the class, at the conditions the model leaves out: INVx1 at fanout four with no wire, from edges of 10, 80, 160 and 320 ps, a slow edge through large and small loads, a BUFx8 chain up to the largest load that keeps max_transition, a MAJx2 chain entered at every input, and XNOR2xp5 chains in both senses and at fanout four from a 160 ps edge. There the stage outputs drive real gates, whose late Miller charge stretches the edge, and each stage sees the real output of the stage before it instead of the kit's driver edge.

| class | path bound | measured | worst played-back delay error | where | worst calibration path | case | calibration cases | blocked calibration cases |
|---|---|---|---|---|---|---|---|---|
| buffering | 4% | 3.67% | 1.67% | MAJx2_ASAP7_75t_R B fall at 28.28 ps, 0.5755 fF | +2.00% | buffer_chain | 2 | - |
| inverting | 15% | 7.30% | 2.16% | INVx1_ASAP7_75t_R A fall at 3.317 ps, 0.8562 fF | +5.14% | waveform_inverting | 5 | - |
| parity | 10% | 9.84% | 1.77% | FAx1_ASAP7_75t_R CI fall at 113.1 ps, 3.425 fF | +8.08% | xnor_fanout_two | 6 | - |

The waveform effect is the change in a stage's delay when the stage is run alone from the kit's driver edge (PreDriver20.5) at the slew that reached it in the path deck.

| class | worst waveform effect | where | stages run alone |
|---|---|---|---|
| buffering | +8.34% | waveform_buffering stage 4 | 4 |
| inverting | +22.78% | fo4_slow_edge stage 3 | 18 |

## Second simulation

| case | ngspice path ps | sum of stages run alone ps | difference | limit |
|---|---|---|---|---|
| fo4_inverters | 50.00 | 54.56 | +9.13% | reported |
| fo4_slow_edge | 88.44 | 96.83 | +9.49% | reported |
| waveform_buffering | 275.22 | 284.75 | +3.46% | reported |
| waveform_inverting | 497.39 | 526.44 | +5.84% | 3%, past, a listed miss |

## Paths

| case | flavours | classes | stages | input | ngspice ps | project ps | % | shipped ps | % | linear ps | % | effort ps | % | effort bound | blocked by |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| aoi22_states | R | inverting | 5 | 20 ps rise | 102.09 | 104.31 | +2.17 | 128.60 | +25.97 | 84.71 | -17.02 | 104.99 | +2.84 | 15.00% | - |
| buffer_chain | R | buffering | 5 | 40 ps rise | 406.31 | 414.13 | +1.93 | 475.01 | +16.91 | 321.78 | -20.80 | 414.42 | +2.00 | 4.00% | - |
| fa_carry_fanout_sn_loaded | R | inverting | 5 | 80 ps fall | 117.83 | 123.06 | +4.44 | 177.15 | +50.35 | 83.11 | -29.47 | 123.77 | +5.05 | 15.00% | - |
| fa_carry_fanout_sn_open | R | inverting | 5 | 20 ps rise | 96.49 | 96.54 | +0.05 | 158.02 | +63.77 | 78.60 | -18.53 | 97.16 | +0.70 | 15.00% | - |
| fa_ripple_carry | R | inverting | 6 | 40 ps rise | 81.52 | 87.92 | +7.86 | 133.54 | +63.82 | 71.19 | -12.66 | 87.46 | +7.29 | 15.00% | - |
| fa_sum_chain | R | parity | 5 | 20 ps rise | 162.02 | 163.19 | +0.72 | 327.43 | +102.10 | 137.12 | -15.37 | 164.21 | +1.35 | 10.00% | - |
| fa_sum_con_loaded | R | inverting parity | 4 | 20 ps rise | 67.92 | 69.03 | +1.63 | 101.88 | +49.99 | 61.16 | -9.95 | 69.27 | +1.99 | 15.00% | - |
| fa_sum_slow_edge | R | inverting parity | 4 | 320 ps fall | 452.02 | 471.37 | +4.28 | 758.32 | +67.76 | 299.28 | -33.79 | 471.27 | +4.26 | 15.00% | - |
| fo4_edge_160 | R | inverting | 4 | 160 ps fall | 62.44 | 63.74 | +2.09 | 117.23 | +87.75 | 37.46 | -40.01 | 64.18 | +2.79 | 15.00% | - |
| fo4_edge_80 | R | inverting | 4 | 80 ps rise | 48.45 | 50.32 | +3.88 | 95.09 | +96.29 | 37.46 | -22.69 | 50.58 | +4.40 | 15.00% | - |
| fo4_eight_10_fall | R | inverting | 8 | 10 ps fall | 67.83 | 66.31 | -2.24 | 150.94 | +122.53 | 74.91 | +10.44 | 66.54 | -1.91 | 15.00% | - |
| fo4_eight_10_rise | R | inverting | 8 | 10 ps rise | 66.99 | 65.59 | -2.09 | 149.52 | +123.21 | 74.91 | +11.83 | 65.81 | -1.76 | 15.00% | - |
| fo4_eight_5_fall | R | inverting | 8 | 5 ps fall | 65.94 | 64.01 | -2.94 | 149.09 | +126.10 | 74.91 | +13.60 | 64.16 | -2.70 | 15.00% | - |
| fo4_eight_5_rise | R | inverting | 8 | 5 ps rise | 65.14 | 63.31 | -2.82 | 147.58 | +126.54 | 74.91 | +14.99 | 63.55 | -2.45 | 15.00% | - |
| fo4_eight_5_wire | R | inverting | 8 | 5 ps rise | 103.88 | 101.35 | -2.44 | 184.27 | +77.38 | 96.54 | -7.07 | 102.10 | -1.72 | 15.00% | - |
| fo4_inverters | R | inverting | 6 | 10 ps rise | 50.00 | 49.17 | -1.67 | 110.44 | +120.89 | 56.18 | +12.37 | 49.35 | -1.31 | 15.00% | - |
| fo4_slow_edge | R | inverting | 6 | 320 ps rise | 88.44 | 90.54 | +2.38 | 169.87 | +92.08 | 56.18 | -36.47 | 90.78 | +2.64 | 15.00% | - |
| gen_01 | R | inverting parity | 8 | 5 ps rise | 824.06 | 851.42 | +3.32 | 897.67 | +8.93 | 570.33 | -30.79 | 854.89 | +3.74 | 15.00% | - |
| gen_02 | R | buffering inverting | 6 | 320 ps fall | 637.79 | 652.32 | +2.28 | 721.89 | +13.19 | 449.94 | -29.45 | 653.42 | +2.45 | 15.00% | - |
| gen_03 | R | buffering inverting | 8 | 22.2 ps rise | 403.39 | 410.52 | +1.77 | 474.01 | +17.51 | 313.52 | -22.28 | 413.78 | +2.58 | 15.00% | - |
| gen_04 | R | buffering inverting | 4 | 12.6 ps fall | 179.08 | 182.82 | +2.09 | 221.53 | +23.71 | 152.50 | -14.84 | 184.23 | +2.88 | 15.00% | - |
| gen_05 | R | buffering inverting parity | 4 | 69.8 ps rise | 304.49 | 307.12 | +0.86 | 345.98 | +13.63 | 222.05 | -27.08 | 308.16 | +1.21 | 15.00% | - |
| gen_06 | R | buffering inverting | 5 | 39.3 ps fall | 374.00 | 381.69 | +2.05 | 420.49 | +12.43 | 287.87 | -23.03 | 383.34 | +2.50 | 15.00% | - |
| gen_07 | R | buffering inverting parity | 8 | 55.5 ps rise | 399.04 | 403.21 | +1.04 | 497.09 | +24.57 | 292.85 | -26.61 | 408.37 | +2.34 | 15.00% | - |
| gen_08 | R | buffering inverting parity | 6 | 52.8 ps fall | 383.42 | 394.56 | +2.91 | 465.78 | +21.48 | 277.10 | -27.73 | 396.00 | +3.28 | 15.00% | - |
| gen_09 | R | buffering inverting parity | 7 | 67.6 ps rise | 365.87 | 377.35 | +3.14 | 465.98 | +27.36 | 284.36 | -22.28 | 377.89 | +3.28 | 15.00% | - |
| gen_10 | R | buffering inverting parity | 7 | 66.2 ps fall | 466.40 | 468.95 | +0.55 | 571.16 | +22.46 | 397.99 | -14.67 | 469.74 | +0.72 | 15.00% | - |
| gen_11 | R | buffering inverting parity | 8 | 64.3 ps rise | 216.97 | 220.71 | +1.73 | 300.10 | +38.31 | 174.29 | -19.67 | 222.42 | +2.51 | 15.00% | - |
| gen_12 | R | buffering inverting parity | 4 | 22.1 ps fall | 167.11 | 168.09 | +0.58 | 195.82 | +17.18 | 151.76 | -9.19 | 169.76 | +1.58 | 15.00% | - |
| gen_13 | R | buffering inverting parity | 7 | 18.7 ps rise | 259.25 | 265.84 | +2.54 | 343.65 | +32.56 | 223.51 | -13.79 | 267.19 | +3.06 | 15.00% | - |
| gen_14 | R | buffering inverting parity | 5 | 42.7 ps fall | 313.03 | 318.88 | +1.87 | 372.34 | +18.95 | 244.60 | -21.86 | 320.62 | +2.43 | 15.00% | - |
| gen_15 | R | buffering inverting parity | 5 | 7 ps rise | 330.38 | 331.73 | +0.41 | 375.48 | +13.65 | 245.61 | -25.66 | 334.39 | +1.21 | 15.00% | - |
| gen_16 | R | inverting parity | 8 | 38.5 ps fall | 530.46 | 543.37 | +2.43 | 620.02 | +16.88 | 406.94 | -23.29 | 547.01 | +3.12 | 15.00% | - |
| gen_17 | R | inverting parity | 4 | 25.5 ps rise | 227.08 | 233.49 | +2.82 | 274.35 | +20.82 | 182.72 | -19.54 | 234.74 | +3.37 | 15.00% | - |
| gen_18 | R | buffering inverting parity | 8 | 241.5 ps fall | 536.33 | 546.02 | +1.81 | 618.98 | +15.41 | 356.71 | -33.49 | 548.14 | +2.20 | 15.00% | - |
| gen_19 | R | inverting | 6 | 256.5 ps rise | 270.72 | 278.31 | +2.80 | 350.50 | +29.47 | 169.87 | -37.25 | 279.63 | +3.29 | 15.00% | - |
| gen_20 | R | buffering inverting parity | 6 | 311.7 ps fall | 378.79 | 384.29 | +1.45 | 492.27 | +29.96 | 282.77 | -25.35 | 384.96 | +1.63 | 15.00% | - |
| light_inverters_fast | R | inverting | 6 | 5 ps rise | 18.09 | 17.92 | -0.93 | 40.41 | +123.42 | 39.52 | +118.46 | 16.85 | -6.84 | 15.00% | - |
| light_inverters_slow | R | inverting | 6 | 320 ps fall | 41.44 | 41.21 | -0.55 | 81.77 | +97.30 | 39.52 | -4.65 | 40.79 | -1.57 | 15.00% | - |
| light_oai_aoi_fast | R | inverting | 6 | 5 ps fall | 39.94 | 40.10 | +0.41 | 62.46 | +56.37 | 52.01 | +30.21 | 39.99 | +0.12 | 15.00% | - |
| light_oai_aoi_slow | R | inverting | 6 | 320 ps rise | 73.17 | 79.53 | +8.68 | 125.60 | +71.65 | 57.05 | -22.04 | 80.18 | +9.58 | 15.00% | - |
| light_xnor_maj_fast | R | buffering parity | 6 | 5 ps rise | 60.02 | 59.99 | -0.05 | 118.72 | +97.80 | 80.82 | +34.65 | 59.59 | -0.72 | 10.00% | - |
| light_xnor_maj_slow | R | buffering parity | 6 | 320 ps fall | 93.22 | 96.95 | +4.01 | 167.88 | +80.09 | 78.48 | -15.81 | 97.50 | +4.60 | 10.00% | - |
| maj_chain | R | buffering | 6 | 40 ps rise | 409.38 | 413.20 | +0.93 | 486.71 | +18.89 | 352.36 | -13.93 | 413.83 | +1.09 | 4.00% | - |
| waveform_buffering | R | buffering inverting | 5 | 80 ps fall | 275.22 | 283.81 | +3.12 | 332.67 | +20.87 | 210.72 | -23.44 | 285.47 | +3.72 | 15.00% | - |
| waveform_inverting | R | inverting | 5 | 320 ps rise | 497.39 | 525.80 | +5.71 | 529.47 | +6.45 | 274.07 | -44.90 | 522.95 | +5.14 | 15.00% | - |
| xnor_chain | R | parity | 6 | 20 ps rise | 153.16 | 155.53 | +1.54 | 228.88 | +49.43 | 136.06 | -11.17 | 156.36 | +2.09 | 10.00% | - |
| xnor_fanout_four | R | parity | 6 | 5 ps rise | 129.63 | 137.77 | +6.27 | 275.61 | +112.61 | 114.85 | -11.40 | 138.84 | +7.10 | 10.00% | - |
| xnor_fanout_two | R | parity | 6 | 5 ps fall | 76.28 | 81.63 | +7.02 | 161.02 | +111.09 | 79.06 | +3.64 | 82.44 | +8.08 | 10.00% | - |
| xnor_follow | R | parity | 5 | 20 ps rise | 201.30 | 200.77 | -0.27 | 261.93 | +30.12 | 178.59 | -11.28 | 201.42 | +0.06 | 10.00% | - |
| xnor_follow_slow | R | parity | 4 | 160 ps fall | 122.03 | 121.65 | -0.31 | 223.59 | +83.22 | 89.30 | -26.82 | 122.12 | +0.07 | 10.00% | - |
| xnor_slow_edge | R | parity | 4 | 160 ps fall | 115.73 | 111.67 | -3.51 | 197.12 | +70.33 | 74.35 | -35.75 | 112.46 | -2.82 | 10.00% | - |

## Refused cases

These cases break a design rule (`max_transition`, `max_capacitance`, or a load that the timed output's tables do not hold) and were not timed or gated. Each is marked refused in its file, and the run stops on a refused case that is not.

| case | marked | refused for |
|---|---|---|
| refused_load_past_max_capacitance | stage 2 carries 46.08 fF of wire and one INVx1 pin, past INVx1's 46.08 fF max_capacitance | stage 2: load 46.33 fF on Y is past the max_capacitance 46.08 fF of INVx1_ASAP7_75t_R Y |
| refused_slew_past_max_transition | stage 1's output edge is past the 320 ps max_transition of the pins it drives | stage 1: output slew 393.3 ps in ngspice is past the max_transition 320 ps of the pins on Y<br>OpenSTA: s1/Y at 393.66 is past its max_transition 320<br>OpenSTA: s2/A at 393.66 is past its max_transition 320 |
| refused_sum_with_loaded_carry | SN follows CON inside the cell on this arc, and the SN tables hold CON open, so a load on CON is not timed | stage 2: CON switches on A->SN[B=1,CI=0] and carries 0.686 fF, but CON drives SN's stage inside FAx1_ASAP7_75t_R and the SN tables hold it open |

The stage table, the histograms and the list of unmet figures are in the full report, `build/report/correlation.md`.
