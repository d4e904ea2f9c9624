# zupathcheck

zupathcheck characterises ASAP7 standard cells in ngspice from the kit's plain CDL netlists and writes NLDM Liberty and Verilog views for them. Every table value, pin capacitance and standard load comes from the project's own ngspice runs. The kit's shipped Liberty is read only for its header facts and each cell's index values. The libraries are judged by `signoff`, which simulates them again and compares them with the kit's own tables.

The cells built so far are INVx1, BUFx8, OAI21xp5, AOI22xp5, XNOR2xp5, MAJx2 and FAx1 in the R, L and SL flavours at the TT corner, 21 cells in three libraries, each arc with a linear and an effort model that is played back against ngspice. Each flavour has its own reference inverter, standard load, reference slew, axes and tau, and nothing is carried from one flavour to another. Their tables cover exactly the range that the kit's design rules allow, up to `max_transition` and `max_capacitance`, and a path case past either is refused, as a flow would repair it. Every measurement drives its inputs with the kit's own pre-driver edge, the `normalized_driver_waveform` that the shipped Liberty declares. Chains of these cells are simulated at transistor level and timed by OpenSTA and the effort model, and the correlation report gives how far each strays from ngspice. Everything of the plan that is not built yet stands in `signoff/pending`.

## Setting up

You need these tools on PATH and these two variables set:

| name | what it is |
|---|---|
| `ngspice` | the circuit simulator (ngspice 45 with OSDI) |
| `sta` | OpenSTA |
| `yosys` | Yosys, for the mapping test and its proof |
| `signoff` | the project's sign-off command |
| `$PDK_ROOT` | the folder that holds `asap7/` (netlists, model cards, `bsimcmg.osdi`) |
| `$FLOW_HOME` | the flow folder that holds `platforms/asap7/` (shipped Liberty and LEF) |

A missing tool or variable stops the run with a message that names it. Python 3.11 is needed to create the virtual environment.

Two commands cover normal work, and both create the virtual environment `.venv` on first use:

```sh
make        # characterise the whole library of three flavours (ASAP7, TT) and merge one library a flavour
make test   # build if needed, then run the tests
```

`signoff` is a tool the project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

```sh
signoff run signoff/sample.toml    # the CI sample of eight cells
make signoff                       # the full library of 21 cells
```

Other targets are `make models` (fits and playback), `make report` (path cases and the correlation report, which `make test` runs first after the models), `make samples` (the Liberty samples in `doc/samples/`), `make stdload` (reference slew and standard load only), `make cells CELLS="..."` (with `KIT_GRID=1` for the kit's index alone, as the MAJx2 fault builds it), `make merge` and `make clean`. `python -m zupathcheck timestep` repeats the timestep comparison below, `python -m zupathcheck windows` the comparison of fitting windows, and `python -m zupathcheck cost CELLS` measures each cell's ngspice seconds per point against INVx1. `make ... SCOPE=SAMPLE` builds and tests the CI sample of `signoff/sample.toml` instead of the whole library.

## Outputs

| file | contents |
|---|---|
| `build/lib/tt/zupathcheck_asap7_<flavour>_tt.lib` | the merged NLDM library of one flavour and corner (R, L, SL) |
| `build/cells/tt/<cell>.lib` | one cell group, as written before merging |
| `build/verilog/<cell>.v` | the cell's module with its function and path delays |
| `build/ref/tt/<flavour>.json` | reference slew and standard load of the flavour, with every iteration |
| `build/report/pins.csv` | pin capacitance per pin and input edge |
| `build/report/fanout.csv` | the written capacitance against real fanout |
| `build/report/timestep_tt.csv` | the timestep comparison |
| `build/models/tt/<flavour>.csv` | linear and effort figures per arc and output edge |
| `build/models/tt/<flavour>_left_out.csv` | arcs whose model missed its bound, with the error |
| `build/lib/tt/zupathcheck_asap7_<flavour>_tt_linear.lib` | the linear models as a `generic_cmos` library |
| `build/report/playback/tt_<flavour>.csv` | every playback point against ngspice |
| `build/report/correlation.md` | the path correlation report, and `correlation_short.md` without its stage table |
| `build/report/paths.csv`, `stages.csv` | every path and every stage with each figure and error |
| `build/report/refused.csv` | the cases refused for a design rule, with each rule they break |
| `build/report/kept_out.csv` | arcs that the report kept out of the effort model, with their error and their class's margin |
| `build/report/cost_tt.csv` | ngspice seconds per point of each cell, from `python -m zupathcheck cost` |
| `axes/tt/<flavour>.json` | the first load and first slew that the build of the flavour's whole library set, committed |
| `build/report/histograms/<flavour>_<class>.png` | stage delay error histograms |
| `build/paths/tt/<case>/<library>/` | the Verilog netlist, constraints and OpenSTA log of each case |

`doc/samples/<cell>.lib` holds one cell of the R library with the library header, one file per cell kind, so that you can read the format without running the flow. Each names the command and date that wrote it, and `make test` requires it to equal the built cell. Only sources, small reports and the samples in `doc/` are committed. Results, run folders and the cache stay in `build/`.

## Method

### Header facts

The units, delay and slew thresholds, slew derate and nominal voltage, temperature and process are read with liberty-parser from the shipped INVBUF, AO, OA and SIMPLE files of the flavour and corner. Links among those files are resolved first. The values that the measurements use must agree exactly across the four files, and a missing or differing one stops the run. Every name and the rest of the header (voltage map, operating conditions, pin voltage groups) are taken from the INVBUF file and written back unchanged. At TT the thresholds are 50% for delay and 10% to 90% for slew, with a derate of 1. Each flavour reads its own four files and its own CDL, and nothing is taken from another flavour. `tests/test_flavours.py` copies the kit's R and L headers, sets the falling output threshold of the four L files to 40%, and requires the L decks alone to read the falling output at 0.28 V. A missing CDL of a flavour stops the build with the file's name.

The kit's driver waveform is read with the header: the `normalized_driver_waveform` groups `PreDriver20.5:rise` and `PreDriver20.5:fall`, the unnamed default group and the `lu_table_template` they name. Each gives, for every slew of its index, the time at which the edge has travelled each share of the swing (17 shares from 0 to 1). The rows must agree exactly across the four files, like the thresholds. A file without a waveform named `*:rise` or `*:fall`, an index that does not run from 0 to 1, or a row that does not run forward in time stops the run with the file's name. The groups are written back unchanged into every library, and every input pin names them with `driver_waveform_rise` and `driver_waveform_fall`. The read-back refuses a pin that names a waveform the library does not declare.

### Logic and arcs

The truth table of each cell comes from one DC deck that steps every input vector, with each output read against half the supply. An output that is not within 10% of a rail stops the run. Pin directions come from the netlist. The function is written as a minimal sum of products with the operators of Characterizing Cells and Writing a Technology Library File, section 3.3, Table 1, or as an XOR form where that is shorter. Each side state that makes an output depend on an input is an arc of its own, with its `when` string and `timing_sense`. A cell with more than one input has no arc without `when`. A multi-output cell is swept one output at a time with the other outputs unloaded. FAx1 has 18 arcs. SN depends on every input in all four states of the other two, falling as the input rises when those two are equal and rising when they differ, so each input has both senses. CON depends on an input only while the other two differ, and always falls as it rises. CON also drives SN's stage inside the cell, so SN's tables hold CON open. Where CON switches, SN follows it, and a load on CON slows SN in a way that no Liberty table can hold (see Paths).

The operating point is found by source stepping (`.options gminsteps=0`). With ngspice's default gmin stepping, BUFx8_R's first stage settled at 50 mV with its input low, which gave a wrong truth table. Every edge run also checks its operating point and that the output has reached its rail at the end of the run (Decks).

### Decks

`decks/` holds the SPICE templates (`truth.sp`, `arc.sp`, `pincap.sp`, `stdload.sp`). One control script per cell and analysis loads the OSDI model once through its `.spiceinit`, sets `num_threads=1`, and loops over the points with `alterparam`, `reset`, `tran` and `meas`. Each output edge is a tran of its own. It starts from the DC operating point with the input at the edge's starting level, and the input moves once, 5 ps into the run. Each edge is a PWL source scaled from the kit's driver waveform at the slew in question: its times are the table's row at that slew, interpolated linearly in the slew index and continued past the last row (320 ps) along the last interval. At TT every row is one shape scaled by its slew. From its start the edge passes 10% of the swing after 0.125 slews, half after 0.499, 90% after 1.125 (exactly one slew after 10%) and ends after 1.331. A falling edge reads each share as the share of the swing travelled, so it passes 90% of the supply where a rising edge passes 10%. The fall rows equal the rise rows in every file, and under the other reading (share as the level) a falling edge would rise. signoff reads the fall rows the same way. The DC truth deck has no edges. Each output edge is measured on its last crossing of each threshold before the stop time, so the delay runs from the input's crossing to the output's last crossing of its delay threshold, and the transition is the output's final passage between its slew thresholds. For a clean edge that is the first crossing too. In the earlier deck, which ran both edges in one tran, FAx1's SN passed a threshold on a shoulder and came back before its edge proper. With CI falling, A = 1 and B = 0 at 1.02 fF, SN first dipped to 0.625 V, returned to 0.640 V and then fell, so with first crossings its fall transition jumped from 25.07 ps at a 7.71 ps input to 19.48 ps at 9.17 ps. From the operating point the first and last crossings of 0.63 V (90%) coincide at those two points and at 10 and 11 ps with 0.23 fF, where the fall transition is 18.61 ps, 18.61 ps, 8.99 ps and 9.01 ps (single runs, 2026-12-21). The time after each edge follows the same edge measured at the point before, scaled by the load ratio, and the run must end with the output within 2% of its rail. Each point writes one line to `results.csv`, and ngspice closes every line with the field `end`. A line without it is refused with an error that names the section and the point, because a line cut just after a digit still parses as a number. A failed `meas` leaves an empty field there, which stops the run with an error that names the cell, the arc, the point and the measure. No value is ever filled in. ngspice goes on with the script and exits 0 after an analysis that stops short ("timestep too small") or a control line that fails, and a `meas` can still read the part that was simulated. ngspice therefore writes its log with `-o`, the deck marks the log after each results line, and any such line in the log fails the point it falls in, with the cell, the arc and the point named. That section is not cached. The time after the first edge of a new slew row is kept in a control variable rather than a vector, because a vector lives only in the plot of its own `tran`.

Every run's operating point is checked before its edge is used, because ngspice can settle on a false point without a word. In an `op`, XNOR2xp5_R at A = B = 1 gave Y on its rail with 4.4e9 A from VDD, and in a tran without a `.nodeset`, MAJx2_L at A = B = C = 1 gave Y at 3.1e23 V (single runs, 2026-12-21). Each deck therefore gives every output a `.nodeset` at the rail that the truth table gives for the run's starting vector, and each run reads every output and the current from VDD at time 0. An output more than 2% of the supply off its rail, or a current over the leakage bound, stops the build with an error that names the cell, the arc, the point, the starting vector and the figure, and the section is not cached. The leakage bound is 1 µA per cell on the supply. It lies 2.2 times over the largest leakage of the seven cells and DFFHQNx1 in R, L and SL at TT, FF and SS (0.45 µA, BUFx8_SL at SS) and 3.1 times under the least current through INVx1 with its input at half the supply (3.1 µA, R at SS), both from single operating points run on 2026-12-21. A `.nodeset` only suggests a start. Put on the wrong rail, it did not stick for XNOR2xp5, MAJx2 or BUFx8 (R), and on INVx1_R it left Y at 0.05 V with 7.9e6 A, where the run stopped with "timestep too small" and failed its point. `tests/faults/operating_point_wrong_rail.patch` holds the outputs on the wrong rail with `.ic` instead, and the check refuses the run.

ngspice prints "Warning: singular matrix" while it finds some of these points, such as XNOR2xp5_R at A = B = 1 with its `.nodeset`, and names an inner node of one transistor. The warning comes from an iteration on the way to the point, and ngspice goes on to a point that converges. It is harmless where the check passes, because the check reads the point that the run starts from, and there Y sits on its rail with 1.2e-10 A from VDD. A run is therefore not failed on the warning.

The truth table's vectors are found with `op` and no `.nodeset`, because the run knows no level beforehand. Each level must lie within 10% of a rail, and the arcs' runs then check the level of every output at each vector where an arc starts. The truth table's supply current is not checked, because an `op` reads 4.4e9 A for XNOR2xp5_R at A = B = 1 with Y on the right rail, where the tran of the same point reads 1.2e-10 A.

Both edges of an arc are not run in one tran, because a cell's inner nodes settle for far longer than its output. MAJx2 B to Y (!A * C) fall at 7.071 ps and 0.3638 fF reads 14.778 ps when B falls 3 ns after its rising edge, 14.914 ps after 30 ns, 14.952 ps after 100 ns and 14.961 ps after 300 ns, against 14.962 ps from the operating point (1 ps step, 2026-12-21). The two-edge deck started the falling edge once the output had settled, so its second edge ran up to 1.7% fast.

The path deck drives its input with the same edge, and the timestep comparison, the playback, the fanout check and the reference runs all use it.

Each run has its own folder under `build/runs/`. A pool of `nproc` workers runs the scripts, and a script holds at most 100 points. An arc's points are cut into sections of whole slew rows of at most 100 points, so that the workers share a large arc. One refinement round of FAx1 CI to SN (A = 1, B = 0) held 1028 points in one section and ran alone on one core for 12 minutes before.

### Cache

Each arc's section of a control script is keyed by the SHA-256 of the section, the rest of the deck and its `.spiceinit`, the content of every included file (netlist, model card, OSDI binary) and the ngspice version. Only sections whose key is not in `build/cache/` go into the next script. A results entry is written to a temporary name and renamed when complete. Its rows keep the closing `end` field, and an entry with a missing, cut or damaged row is not a hit, so its section is run again.

An OpenSTA log of a path case is kept in `build/cache/sta/` under the SHA-256 of the OpenSTA version, `sta/path_arrival.tcl`, the netlist, the constraints, the default-arc setting, the files whose warnings are allowed, and the path and content of every library. A log is kept only when the run exited cleanly and its arrivals and slews were read, and a kept log that cannot be read again is not a hit.

### Timestep

The largest timestep is 0.5 ps. It was chosen by `python -m zupathcheck timestep`, which runs every arc of every written cell on its written axes, at the first, the reference and the last slew (2.2, 12.12 and 320 ps), each at the first, middle and last load of the arc, with each candidate step against the same points at 0.2 ps. It also measures every pin capacitance and the standard load from their charges at each step. A step passes when every delay and slew lies within 0.5% or 0.2 ps of the 0.2 ps run, a tenth of the arc bound, and every capacitance within 0.5%. The largest step that passes is chosen. On the build of 2026-12-21 (47 arcs, 846 delays and 846 slews a step, 84 capacitances) the worst values, each as a share of its bound, were:

| largest step | worst delay | worst slew | worst capacitance | values past the bound |
|---|---|---|---|---|
| 0.5 ps | +0.017 ps (+0.13%), FAx1 B to SN (A = 0, CI = 1) fall at 2.2 ps and 0.23 fF | +0.057 ps (+1.42%), MAJx2 B to Y (A = 1, C = 0) fall at 12.12 ps and 0.23 fF | -0.27%, INVx1 A rise | none |
| 1 ps | +0.079 ps (+1.84%), AOI22xp5 B2 to Y fall at 2.2 ps and 0.23 fF | +0.252 ps (+6.78%), BUFx8 rise at 2.2 ps and 0.23 fF | -0.46%, BUFx8 A rise | 8 slews |
| 2 ps | +0.274 ps (+5.78%), AOI22xp5 B1 to Y fall at 2.2 ps and 0.23 fF | +0.810 ps (+20.73%), MAJx2 A to Y (B = 0, C = 1) rise at 2.2 ps and 0.23 fF | -0.46%, BUFx8 A rise | 4 delays, 85 slews |
| 4 ps | ngspice stopped with "timestep too small" (FAx1 A to CON at 12.12 ps and 0.23 fF) | | -0.46%, BUFx8 A rise | the step fails |

The errors are largest at the first slew and the first load, where the output edge lasts a few picoseconds. With the kit's loads alone, from 0.72 fF up, 1 ps had passed (2026-12-20), but it misses at 0.23 fF. A candidate whose runs ngspice stops fails as a whole, and a failure of the 0.2 ps runs stops the comparison. The decks run at a 0.5 ps step with the largest step held at 0.49865 ps, just under it. The kit's edge times are whole picoseconds, and with a largest step of exactly 1 ps a run of full steps from one edge point could end 1.25e-24 s short of the next, where ngspice stopped with "timestep too small" (AOI22xp5 A1 to Y at 480 ps and 23.04 fF, and three more points).

The halved step and one edge a tran together raised `make lib` of the whole library, with every section run anew, from 69.7 to 89.7 core-minutes (16.0 minutes on six cores, 2026-12-21, where the changed decks left no section in the cache). Run at the same 1 ps step over the kit's index of every arc (`python -m zupathcheck cost`, 2026-12-21), one edge a tran took 1080 ngspice CPU seconds against 1356 s for both edges in one tran, because each edge's window follows that edge alone. The extra cost is therefore the halved step.

### Reference slew and standard load

The standard load is the input capacitance of four INVx1 of the same flavour, measured as one charge on four parallel inputs. The reference slew is the slew that INVx1 gives when it drives one standard load (four real INVx1 inputs) from a driver edge of that same slew. Both come from one iteration of at most five runs. Each run drives the four inverters and the reference inverter with the kit's edge at the last run's output slew, and the outputs of the four inverters carry the last run's standard load. The first run starts at the smallest slew index with those outputs unloaded. The iteration stops when the output slew and the standard load each move by at most 0.5%.

In the build of 2026-12-21 (`make lib`), the R flavour at TT settled after four runs at a reference slew of 12.12 ps and a standard load of 0.9927 fF. With a straight ramp it had settled at 11.37 ps and 0.9926 fF.

### Pin capacitance

Pin capacitance is the charge drawn from the input source from the start of the edge to the input's delay threshold, divided by the voltage step to that threshold. It is measured on the rising and on the falling edge, at the reference slew, with each output loaded by one standard load (both of FAx1's), in every side state that sensitises the pin. The largest side state is written as `rise_capacitance` and `fall_capacitance`, and their larger value as `capacitance`. The same runs integrate the charge up to the input's far slew threshold (90% of the swing on either edge) and over the whole swing, and `build/report/pins.csv` gives both beside the written value. Output pins carry no capacitance. Each integral starts 1 ps before its edge, where the input is still flat. In the reference runs ngspice's `integ` left out the edge's first segment at some slews when `from` fell on the edge's own breakpoint, and the standard load jumped by 0.55% between slews 0.02 ps apart, which kept the iteration from settling.

The charge after the delay threshold does not slow the driver's delay, but it does lengthen the driver's edge. A receiving cell that drives little switches within its driver's edge and draws its Miller charge before the far slew threshold, and a capacitor of the written value gives a shorter edge than such a cell does. The written value holds the chains whose fanout cells carry one standard load. It reads chains whose side inverters drive one pin each fast: in R past the 10% gate from fanout four, by 12% at fanout five (see Paths), and by more at larger fanout, so that such a chain fails the gate at every fanout from four on. The failing cases stand in `signoff/pending`.

A second simulation checks the written value with the next stage behind it. INVx1 drives four real copies of the pin (side inputs tied), one of them the next stage on one standard load. The other three carry one standard load, or the lightest legal load, the first load index of the pin's cell. The same INVx1 then drives four times the written capacitance, and the next stage is run alone from the kit's edge at the slew that the capacitor gave, into one standard load. The delay of both stages together must agree within 3% with light side copies. This runs for INVx1 and for every pin whose whole-swing ratio is above 1.35. The build of 2026-12-22 (`make lib`) gave, with light side copies:

| pin | edge | capacitance | side copies | driver, real | driver, capacitor | both stages, real | both stages, capacitor | error |
|---|---|---|---|---|---|---|---|---|
| INVx1_R A | rise | 0.2462 fF | 0.23 fF | 9.609 ps | 9.633 ps | 18.668 ps | 18.006 ps | -3.54% |
| INVx1_R A | fall | 0.2482 fF | 0.23 fF | 8.716 ps | 8.733 ps | 17.539 ps | 17.248 ps | -1.66% |
| INVx1_L A | rise | 0.2666 fF | 0.25 fF | 8.228 ps | 8.135 ps | 15.587 ps | 15.012 ps | -3.69% |
| INVx1_L A | fall | 0.2708 fF | 0.25 fF | 7.220 ps | 7.192 ps | 14.701 ps | 14.547 ps | -1.05% |
| INVx1_SL A | rise | 0.2902 fF | 0.26 fF | 7.363 ps | 7.138 ps | 13.682 ps | 13.107 ps | -4.21% |
| INVx1_SL A | fall | 0.2938 fF | 0.26 fF | 6.283 ps | 6.203 ps | 12.934 ps | 12.772 ps | -1.25% |

The 21 light runs of OAI21xp5, AOI22xp5 and MAJx2 pins lie between -2.80% (AOI22xp5_R B1 rise) and +2.36% (MAJx2_SL A fall).

With standard side copies the driver's delay must also agree within 3%, and its worst is -0.89% (MAJx2_R B rise). Both stages together read -1.88% to +2.92% there, which is reported without a bound. With light side copies the driver's delay alone reads -3.06% to +1.12%. The real edge into light side copies runs up to 9.5 ps longer than the capacitor's (14.89 ps against 10.99 ps for INVx1_R's rise), and the next stage then switches later than it does from the kit's edge at the capacitor's slew. The rising edge of INVx1 misses the 3% in every flavour, and the three rows stand in `signoff/pending`.

INVx1's pin is 0.2500 standard loads, and `make test` requires 0.25 within 2%. The fanout run with standard side copies also checks the reference slew through a different deck: INVx1_R into four real inputs gives a mean of 12.07 ps against 12.12 ps, INVx1_L 12.05 ps against 12.01 ps and INVx1_SL 12.04 ps against 12.02 ps.

### Grid

The tables cover exactly the range that the kit's design rules allow. Every input pin of the shipped AO, OA, SIMPLE and INVBUF files of a flavour and corner carries `max_transition : 320`, and every output pin a `max_capacitance` equal to its cell's largest load index. Both are read from the pins themselves (SIMPLE's header `default_max_transition` of 4000 is not used), a file whose input pins give another `max_transition` stops the run with its name, and both are written on the project's own pins. The slew axis ends at `max_transition` and the load axis at the output's `max_capacitance`. A path stage past either limit is a design-rule violation, which OpenSTA reports and a flow repairs by buffering, so the path runner refuses it (see Paths) and no table is read past its end.

Each cell starts from the shipped index values of its own tables (slews 5 to 320 ps, loads scaled to the drive up to `max_capacitance`) and gets three more index values:

| axis | added value | R at TT | why |
|---|---|---|---|
| load | the smallest rise or fall capacitance of any input pin of the library, rounded down to two significant digits | 0.23 fF (MAJx2 A rise, 0.2357 fF) | a stage that drives one pin with no wire lies inside every table |
| slew | the reference slew | 12.12 ps | the fits take their reference row from the table |
| slew | the smallest output transition that any arc gives at the first load on the grid run, rounded down to two significant digits and lowered until a stage driven at it gives no shorter edge | 2.2 ps (INVx1 fall at 2.2 ps and 0.23 fF, 2.218 ps) | the next stage of a light stage reads its table inside the slew axis |

The first load is a pin capacitance rather than zero, because the midpoints of an interval are geometric and the dip of the delay fit is bounded by a third of the first load. One INVx1 pin (0.2462 fF rise) under the kit's first x1 load of 0.72 fF is the commonest stage of a netlist, and BUFx8 starts at 0.23 fF instead of 5.76 fF. Where the first load lies more than a factor 4 under the kit's first load, its geometric midpoint joins the axis as well, because the fits see only grid points and the delay bends most in that interval. BUFx8 (1.151, 1.2 and 1.224 fF in R, L and SL) and MAJx2 (0.5755, 0.6 and 0.6119 fF) get one. Without it the L and SL tables of BUFx8 still interpolated the interval within their bound, but BUFx8_L's delay model missed ngspice by 1.43 ps (+13.30%) at 1.2 fF, where R's refinement had already added the same point for the table's sake.

A light stage's output edge shortens with its input edge: INVx1 at 0.23 fF gives 2.86 ps from a 5 ps edge, 2.46 ps from 2.8 ps and 2.33 ps from 2 ps (single ngspice points, 2026-12-21). A chain of light stages therefore settles below the transition that the grid run sees at 5 ps, and the first slew is rounded down to one digit rather than two. After refinement the build checks that no arc gives a shorter transition at the first load than the first slew, and stops with the arc's name if one does. Without the first slew a review probe put the delay of the stage after a light stage -8% to -17.5% off ngspice, where OpenSTA extrapolated the 5 to 10 ps interval down to 2.5 ps.

The axes belong to a flavour and corner, and only a build of its whole library sets them (`make lib`). That build writes the first load and the first slew to `axes/<corner>/<flavour>.json`, which is committed, and every build of a part of the library takes them from there and refuses a cell that the file was not set with. The grid run comes first in both, without the first slew, so that a partial build asks for the same points in the same sections as the whole library and finds them in the cache (a point's stop time follows the point before it, see Decks). The CI sample therefore holds the same tables as the whole library, and a fault build that rewrites one cell takes them from the cache. Built alone, XNOR2xp5 would start at 0.40 fF. When you change the method, build the whole library and commit the new file with the change.

After the grid, every arc is run at the geometric midpoint of every interval, the first and last ones included. Where bilinear interpolation misses a midpoint by more than 2.5% or 1 ps, whichever is larger, the midpoint's slew and load are added to the axes and the arc is run again, for at most three rounds. An arc that still misses leaves its cell out of the library, and the cell stands in `signoff/pending` with its error. The midpoints of the final axes are kept in `build/midpoints/` for the playback.

Slews by loads of every arc's tables, `make lib` of 2026-12-21 from 2 to 320 ps:

| cell | R | L | SL | R with the slew axis up to 1490 ps |
|---|---|---|---|---|
| INVx1 | 11 by 14 | 11 by 11 | 11 by 11 | 14 by 15 |
| BUFx8 | 9 by 9 | 9 by 9 | 9 by 9 | 13 by 13 |
| OAI21xp5 | 11 by 11 or 12 | 11 by 10 or 11 | 9 by 8 to 10 by 10 | 13 by 15 |
| AOI22xp5 | 10 by 9 to 11 by 12 | 9 by 8 to 11 by 11 | 9 by 8 to 10 by 10 | 11 by 15 to 13 by 15 |
| XNOR2xp5 | 9 by 8 to 11 by 11 | 9 by 8 to 10 by 9 | 9 by 8 to 10 by 10 | 11 by 14 to 13 by 15 |
| MAJx2 | 9 by 9 | 9 by 9 | 9 by 9 | 11 by 13 or 12 by 13 |
| FAx1 | 9 by 8 to 11 by 11 | 9 by 8 to 10 by 10 | 9 by 8 to 10 by 10 | 11 by 12 to 13 by 16 |

An arc holds 97.8 grid points and 79.1 final midpoints on average in R, 89.2 and 71.4 in L and 82.9 and 65.7 in SL, against 172.5 and 147.1 in R with the slew axis up to 1490 ps. `make lib` of the whole R library with no section in the cache took 16.0 minutes on six cores and 89.7 core-minutes of Python and ngspice with one edge a tran at a 0.5 ps step (2026-12-21), against 67.6 to 69.7 core-minutes with both edges in one tran at 1 ps and 360 core-minutes for the build with the raised top (2026-12-20).

### Liberty and Verilog

Each cell is written to `build/cells/<corner>/<cell>.lib` with `area` from the kit LEF, `cell_footprint` (the name without drive and flavour, such as `OAI21`), the pins and their capacitances, the `function`, and one `timing` group per arc with `related_pin`, `timing_sense`, `timing_type : combinational`, `when` and the four tables. `make` merges the header and the cells of one flavour and corner into one library. Every written cell and every merged library is read back with liberty-parser and compared with what was meant. Timing groups are paired with the meant arcs by `related_pin` and `when`, so a missing, extra or doubled group is one problem of its own, and a cell or pin group that cannot be read or has no name is reported with its line rather than stopping the read-back. The linear library is read back the same way, with every differing item reported.

`build/verilog/<cell>.v` holds the tutorial's interface module (section 6) with a continuous assignment of the function and a `specify` block. Each path delay is the arc's `cell_rise` and `cell_fall` at the reference slew and one standard load, with the point moved to the nearest index edge where it lies outside the table. `tests/test_build.py` checks each path delay against the tables.

Yosys maps the small design in `synth/` onto every written library, the three NLDM libraries and the three linear ones, with `abc -liberty` (see `synth/README.md`). ABC's Liberty reader needs lookup tables, so a linear library reaches ABC as a copy in which each timing group's `intrinsic_rise`, `rise_resistance` and `slope_rise` (and their fall twins) become a 2 x 2 table over slews up to `default_max_transition` and loads up to the pin's `max_capacitance`, which holds the linear form exactly. Yosys reads the linear library itself, and the netlist is checked against its cells. ABC needs a two-input cell, which the libraries do not hold yet, so the mapping library adds a NAND made of OAI21xp5 with A1 and A2 tied, and techmap turns it back into OAI21xp5 before the netlist is checked. `synth/prove.sh` then proves the mapped netlist equal to `synth/small.v` with a Yosys miter and a SAT proof over every input, taking each cell's function from its module in `build/verilog/`.

### Linear and effort models

Each arc and output edge gets one stage model for its delay and one for its output slew, in load C and input slew s. With s_ref the reference slew and T(s) = s / ((1 + b s / (C + c0)^q)^n (1 + f C)) + k2 s c2 / (C + c2),

    delay = intrinsic + resistance C - E exp(-C / cE) + k (T(s) - T(s_ref))
    slew  = slew intercept + slew resistance C + k' (T'(s) - T'(s_ref)), with its own k', b, c0, n and f, q = 1 and k2 = 0

The delay line starts from the table's reference-slew row (the reference slew is on every slew axis), whose fit gives the dip, and its intercept and slope are then fitted with the term over the whole table while the dip stays. `intrinsic` and `resistance` are the line that the model follows at the reference slew and large loads, so they keep the meaning of the Liberty attributes `intrinsic_rise` and `rise_resistance`. Resistance is in kilohm (ps per fF). The dip E exp(-C / cE) lets the row fall below that line at small loads. Two-stage cells rise faster there: MAJx2 A fall rises 2.23 ps/fF between 1.44 and 2.88 fF and 1.70 ps/fF above 23 fF, and a straight line left +4.5% at 1.44 fF and -1.6% from 5.76 to 11.5 fF. The row holds no load below its first, so cE may not fall below a third of the first load. The term is zero at the reference slew for every load. It bends on the input slew itself against the load, so it flattens once the input edge is long against the stage's own transition, and at small loads it is already flatter at the reference slew: INVx1's fall delay rises 0.23 ps per ps of input slew near the reference slew at 0.72 fF and 0.38 at 46 fF. k is the slope at a zero slew and f lets the term fade with load. The exponent q (0.2 to 8) lets the bend follow the load more or less steeply than the load itself, and the second part k2 s c2 / (C + c2) keeps a share of the slope at long slews that fades with load, as a two-stage cell's first stage follows its input there. The slew surfaces meet their bounds with the plain bend and keep it. These figures are written as fitted, and some sit at their bounds where the table gives them nothing to fit (the dip of a row that is straight, or a nearly flat slew table, where the term takes extreme values whose sum stays small). The slew surface is fitted as a whole, line and term together, with no dip.

The line used to be held on the reference row alone. With the tables ending at 320 ps that left the term to carry every other row, and the worst played-back delay errors were 2.77% for inverting, 2.46% for buffering and 3.60% for parity arcs. That put three MAJx2 arcs past the buffering margin, so their paths had no effort figure. Fitted with the term, the line gives 2.16%, 1.67% and 2.28% on the same tables. q and the second part came with FAx1 when the slew axis ran to 1490 ps. They stay, because on the tables that end at 320 ps the plain bend (q = 1, k2 = 0) gives 2.31%, 1.85% and 2.61%, and the parity figure would keep more FAx1 arcs out of the effort model. These comparisons fitted every table again and played it back at the grid run's midpoints (2026-12-21).

The form was changed with the kit's driver edge. The term used to bend on x = s - s_ref, so its slope at the reference slew was k at every load, and with pre-driver tables INVx1 fall at 28.3 ps and 0.86 fF played back +13.28%. That put the inverting path bound at 29%, past its committed 15%. With the term on s and the dip the worst relative delay error at the unseen points was 2.32% for inverting, 2.38% for buffering and 2.39% for parity arcs, on the six cells without FAx1 and a top at 510 ps.

The effort form reads the same delay line as tau (g h + p), with h = C / Cin and Cin the pin's written `capacitance` (the larger of its rise and fall values). tau is the mean of INVx1's rise and fall slopes against h, so INVx1's mean g is 1. Each arc and edge gets g = resistance Cin / tau and p = intrinsic / tau, and each input the mean of g and p over its edges and side states. p leaves out the dip, so it is the parasitic delay that the large-load line gives. A stage is predicted as tau (g h + p), less the dip, plus the term.

Every fit runs in lmfit on grid points only. Each delay error is divided by 5% of the delay, and each slew error by its bound (5% or 2 ps, whichever is larger). The delays have no 2 ps floor because the path bounds add relative delay errors (see Paths), and with the floor a small delay could be off by several percent inside it: with the first load at 0.23 fF, BUFx8 A fall at 5 ps and 1.15 fF was fitted 5.63% low, and the buffering path bound measured 5.31% against its committed 4%. The surface is fitted by least squares, and then fitted again from there with each error raised to the fourth power (sign kept), which brings the fit close to minimax. Each pass stops when a step lowers the cost by less than one part in a million. With the term on x the fit of XNOR2xp5's fall slew from B with A high, which hardly changes with input slew, crept along a ridge of the bend past 20000 evaluations at the solver's default of 1e-8. The term on s converges there at either tolerance, to the same fit within 0.05 ps. A fit that does not converge stops the run with the arc's name. The models file keeps every figure at full precision, because such an extreme term loses digits in the difference T(s) - T(s_ref).

The fitting window is the whole table. `python -m zupathcheck windows` (2026-12-20) fitted every table on its slews up to 40 ps, up to 80 ps and on all slews, with the plan's plain term k x and with the bent term, and judged each fit on every grid point. The table gives the worst error over the arc bound:

| term | fitted slews | delay | slew |
|---|---|---|---|
| plain k x | up to 40 ps | 55.2 | 16.8 |
| plain k x | up to 80 ps | 43.6 | 20.6 |
| plain k x | all | 10.3 | 5.1 |
| bent | up to 40 ps | 18.0 | 29.3 |
| bent | up to 80 ps | 12.4 | 17.9 |
| bent | all | 0.41 | 0.98 |

Every worst case of the plain term lies at 480 ps into the smallest load, where a straight term puts OAI21xp5 B's rise delay several times too high. A window narrower than the table leaves the long slews that path stages see to extrapolation.

The models are played back against ngspice at points that no fit saw: the geometric midpoint of every slew and load interval of the written axes, the first and last included. Those points span the design-rule range that path stages may use, from the first slew to `max_transition` and from the first load to `max_capacitance`. They are the grid run's own refinement check, read from `build/midpoints/`, and are refused when their axes differ from the written table's, so the playback runs no ngspice of its own. The fits see only the grid points. In `make models` of 2026-12-21 the playback held 3712 points. Each arc must land within 5% or 2 ps of ngspice for delay and slew on both edges. An arc that misses is left out of the models file and the linear library, is written to the left-out file, and must stand in `signoff/pending` as `plan:models:CELL/PIN/WHEN`. `make test` fails when an arc in the models file misses or a left-out arc is not on that list. An arc whose played-back delay error lies past its class's margin (the committed path bound of Paths less the worst calibration error of the class) would raise that bound past its commitment, so `make report` keeps it out of the effort model and the linear library in the same way and requires the same row.

Inverting arcs have a class bound of 10% or 4 ps. A single-stage cell's output follows its input edge once the input is slower than the output's own transition, and the output slew changes shape between the two regimes faster than the term bends. In the playback of 2026-12-21 the worst inverting output slew is INVx1 A rise at 56.57 ps and 6.850 fF, +5.28% (+3.57 ps), 0.53 of the bound, and every inverting delay stays within 5% or 2 ps. Buffering arcs keep 5% or 2 ps, because the output stages of BUFx8 and MAJx2 are driven by their own first stage and see no such change. Parity arcs keep 5% or 2 ps. Their worst point is FAx1 CI to SN (!A * !B) rise slew at 28.28 ps and 1.211 fF, +4.30% (+1.77 ps), 0.86 of the bound.

FAx1's CON arcs are inverting. CON is the output of the cell's first stage, an inverting majority, and falls whenever the input rises. Its SN arcs are parity arcs, because SN comes from a second stage that CON and the inputs drive, and from one input it rises or falls with the other two, as XNOR2xp5's output does. The effort model takes each arc as one stage from its input pin to its output, so an SN arc's p holds the parasitic delay of both stages and its g the effort through both: g runs from 4.39 to 12.39 and p from 8.29 to 17.58 on SN, against 4.47 to 8.41 and 8.92 to 13.02 on CON. Its worst played-back delay is CI to SN (!A * !B) rise at 56.57 ps and 0.8562 fF, -2.28% (-0.77 ps). One FAx1 SN arc, CI with A and B both low, lies past the parity margin of 1.93% (10% less +8.07% on `xnor_fanout_two`), at 2.28%, and is kept out of the effort model. CI with A low and B high, at 2.07% with both edges in one tran, now plays back at 1.90%, within the margin.

The linear library holds `intrinsic_rise`, `rise_resistance` and `slope_rise` and their fall twins, with the header facts of the table library and `delay_model : generic_cmos`. OpenSTA evaluates intrinsic plus resistance times load and ignores the slope, so `intrinsic_rise` is the large-load line at the reference slew, and `slope_rise` is the delay's rise per unit of input slew at the reference slew and one standard load, not k. `tests/test_models.py` reads the library in OpenSTA with `sta/linear_arrival.tcl`, fails on any warning or error, and compares OpenSTA's arrival through INVx1 at 3 fF with intrinsic plus resistance times load on both edges.

One point of each reported figure is checked against a second simulation in `tests/test_models.py` (2026-12-21, `make test` on the whole library built with one edge a tran):

| figure | second simulation | fitted | from the direct runs | other edge |
|---|---|---|---|---|
| tau | INVx1 fall delay at h = 4 (one standard load) against tau (4 g + p) less the dip | 8.723 ps | 8.733 ps | 9.651 ps |
| g | OAI21xp5 B (A1 * A2) fall, delays at 2 and 6 fF | 1.2439 | 1.2405 | 1.0947 |
| resistance | INVx1 `fall_resistance`, delays at 3 and 9 fF | 3.4275 kohm | 3.4092 kohm | 4.0822 kohm |
| slope | OAI21xp5 B (!A1 * A2) fall at 2 fF, delays at 12.12 and 22.12 ps | 0.2606 | 0.2619 | 0.3688 |
| playback midpoint | MAJx2 B (!A * C) at 3.317 ps and 0.5755 fF, read from the grid run and run again alone | 14.7470 ps fall delay | 14.7470 ps | 13.3726 ps |

The first three must agree within 3%, the slope within 5% and the midpoint within 0.01% on all four tables, and in each the other edge's figure and twice the fitted figure must lie outside. The midpoint agrees exactly on all four tables, because every edge now starts from the operating point (its fall delay was 1.9% short of the run alone when it followed the rising edge in one tran). The slope, which missed by 10% with the term on x and was a listed miss, now lands within 0.2%. The tau check is made at one standard load, where h = 4, because four standard loads is h = 16. With g taken as 1, tau (4 + p) gives 9.389 ps.

### Paths

A path case is a TOML file in `tests/cases/` that names a chain of 4 to 8 stages. The cases `gen_*.toml` are written by `tests/cases/generate.py` from the built tables (run `make lib` first), in four sets with a fixed seed each: 20 R cases (`gen_`), 14 L cases (`gen_l_`), 14 SL cases (`gen_sl_`) and six cases whose stages mix the three flavours (`gen_mix_`). A test writes the sets whose cells the build holds again and requires them equal to the committed files. The others are not generated, and each serves one purpose named in its first line (findings 4 and 10 of the design review, FAx1's two outputs, the calibration of the class bounds, the stage-by-stage runs, or a design rule that the case is written to break).

| key | meaning |
|---|---|
| `name` | the case name, equal to the file name |
| `refused` | only in a case written to break a design rule: the rule it breaks |
| `unmet` | only in a case written as failing: the gate it misses and why |
| `input_slew_ps`, `input_edge` | the slew and edge of the kit's driver waveform at the path input, at least the first cell's first slew index |
| `stage.cell`, `stage.input` | the cell and the input the path enters |
| `stage.sides` | the value of every other input, which must sensitise the entered input |
| `stage.wire_ff` | a lumped wire capacitance on the stage output |
| `stage.fanout` | cells hung on the stage output, each with its pin and a sensitising side state |
| `stage.fanout.drives` | the pins that a fanout cell's own output drives (1 to 5), each a cell with its pin and side state and with its output open |
| `stage.output`, `stage.loads_ff` | for a cell with two outputs (FAx1), the output the path takes and the load on the other, which the deck and the OpenSTA constraints both carry |

A fanout cell's output carries one standard load of its flavour in the deck and in OpenSTA, the load on which pin capacitance is measured. A fanout entry with `drives` carries those real pins instead, and OpenSTA adds up their written capacitances. The cases `fo4_side_one_pin` and `fo5_side_one_pin` hang such side inverters, each driving one INVx1 pin, on eight INVx1_R at fanout four and five from a 2.2 ps fall, and `fo5_side_one_pin_l` and `fo5_side_one_pin_sl` do the same in L and SL from 2.1 and 2.0 ps, the first slew of each flavour. A side inverter that drives one pin switches within its driver's edge. On the project's Liberty they read -10.02%, -12.06%, -10.64% and -9.38% (`make report`, 2026-12-22), so the first three are written as failing and stand in `signoff/pending` (see Pin capacitance). A case written as failing is simulated, timed and reported, and is left out of the gates while it misses one and its row `plan:paths:<case>` stands in the list. The run fails when such a case meets every gate or its row is missing.

Each stage output carries 1 to 5 input pins, where the next stage counts as one. A case must keep the library's design rules, as a flow would have repaired it:

| rule | checked |
|---|---|
| the input slew at most the `max_transition` of the first stage's pin | before simulation |
| each output pin's load (wire and input pins, each pin at its written capacitance, or its shipped one for a cell that is not written) at most that pin's `max_capacitance`, each output pin on its own | before simulation |
| the timed output's load at least the first load index of its written tables (0.23 fF at TT), so that one pin with no wire is a legal stage | before simulation, where the driver and every pin on its output are written |
| a load on an output that drives gates inside the cell and switches on the timed arc (FAx1's CON on an SN arc that switches CON) is zero | before simulation |
| each stage's output slew at most the `max_transition` of the pins it drives | on the ngspice run, for the edge the path carries |
| every pin within its `max_transition` and `max_capacitance` | OpenSTA's `report_check_types -max_slew -max_capacitance -violators` on the project's Liberty, both edges |

A case that breaks a rule is refused with the stage, the figure and the limit named, and is not timed or gated. Every committed case is checked before simulation, also where the build does not hold its cells. A case marked `refused` must be refused, and the run stops on a refused case that is not marked, so that the gates never rest quietly on fewer cases. The correlation report lists the refused cases with every rule they break, and `build/report/refused.csv` holds the same. Three marked cases are committed: `refused_slew_past_max_transition` (INVx1 rising into 40 fF from a 320 ps fall, 393.3 ps in ngspice and 393.66 ps in OpenSTA), `refused_load_past_max_capacitance` (46.08 fF of wire and one INVx1 pin, 46.33 fF against 46.08 fF) and `refused_sum_with_loaded_carry` (one FAx1 CI pin on CON while A to SN switches CON). Note that OpenSTA 3.1.0 leaves a small excess of capacitance out of the `-violators` list (46.33 fF and 47.05 fF on INVx1, slacks of -0.25 and -0.97 fF, in a review probe, where `-verbose` marks both violated), so the project's own check before simulation is the one that refuses a load.

The largest load index is not a usable stage load. From a 5 ps edge at `max_capacitance` every cell's slower output edge is about 400 ps at TT, past the next stage's 320 ps. `tests/cases/generate.py` therefore draws a stage's whole load up to the load at which both output edges of its arc stay within 0.8 of `max_transition` on the project's TT tables from a 320 ps input edge, and at most `max_capacitance`, with every pin on the output counted at the larger of its written and its shipped capacitance. The shipped pins are the larger (0.62 fF for INVx1_R against 0.248 fF), and a build that does not write a cell counts its pins at the shipped value. The share of 0.8 leaves room for the real edge into real pins, which runs longer than the table's into a capacitor (4.3% at most near the limit on the committed cases, `gen_05` stage 3, in a review probe). The cases name no corner yet, so the TT tables alone set the limit. Eight hand-written stages of six cases broke a rule when the tables ended at the design rules, and each was lowered to the same limit, not dropped:

| case | stage | wire before | wire after | broke |
|---|---|---|---|---|
| `buffer_chain` | 2 | 368.64 fF | 229.37 fF | `max_capacitance`, 408.9 ps in ngspice |
| `waveform_buffering` | 2 | 368.64 fF | 229.78 fF | `max_capacitance` |
| `maj_chain` | 4 | 92.16 fF | 57.11 fF | `max_capacitance`, 410.2 ps in ngspice |
| `waveform_inverting` | 1 | 46.08 fF | 22.36 fF | `max_capacitance`, 355.9 ps in ngspice |
| `waveform_inverting` | 4 | 23.04 fF | 12.27 fF | `max_capacitance`, 400.6 ps in ngspice |
| `xnor_follow` | 4 | 23.04 fF | 19.96 fF | `max_capacitance` |
| `fa_sum_slow_edge` | 1 | 23.04 fF | 14.45 fF | SN's rise at 401.8 ps in OpenSTA, the edge the path does not carry |
| `fa_sum_slow_edge` | 3 | 46.08 fF | 11.42 fF | `max_capacitance`, 591.8 ps in ngspice |

Six cases run through FAx1. They enter CON from A, B and CI and SN from A, B and CI, drive CON into two to four pins with SN open (`fa_carry_fanout_sn_open`) and loaded with 1.44 and 4.0 fF (`fa_carry_fanout_sn_loaded`), chain SN into the next adder (`fa_sum_chain`), ripple a carry from CI to CON through inverters with one pin's load on SN (`fa_ripple_carry`), and drive 14.45, 11.52 and 11.42 fF from a 320 ps edge (`fa_sum_slow_edge`). `fa_sum_con_loaded` loads CON with 1 and 2 fF where CON holds (B to SN with A and CI low, A to SN with B and CI high), where 2 fF moves SN by -1% (`tests/test_full_adder.py`). Where CON switches, SN follows it, and the SN tables, which hold CON open, cannot see a load on CON. One FAx1 CI pin (0.686 fF) on CON slows A to SN (B = 1, CI = 0) at 20 ps and 1 fF from 24.43 ps to 32.09 ps (+31.4%), so such a case is refused (`refused_sum_with_loaded_carry`). The kit's shipped SIMPLE library times this with SN arcs whose `related_pin` is CON. The project does not characterise those yet, and the row `plan:paths:FAx1_ASAP7_75t_R/SN_with_CON_loaded` stands in `signoff/pending`.

The deck (`decks/path.sp`) instantiates every stage and fanout cell from the converted kit netlists, ties side inputs to the rails and drives the input with the kit's driver edge. One transient runs for the edge plus 400 ps a stage and 1 ns more, with the same steps. If any stage output has not reached its final rail within 2% by then, the transient is run again at twice the time, at most three times, because an FAx1 stage can take much longer (A to SN with 46 fF on both outputs, 1134 ps). The arrival at each stage output is measured from the input's delay threshold, with the output slew, and each output must start and end within 2% of its rails.

`sta/path_arrival.tcl` times the same chain in OpenSTA from a Verilog netlist with the side inputs tied to constants, `set_input_transition` at the input, `set_load` on every wire and fanout output, and `report_arrival` at every stage output (the late arrival of the edge that the senses give). It runs on the project's library with `sta_cond_default_arcs_enabled` off, and on the linear library. It also runs on the shipped libraries that hold the case's cells, with default arcs on, because the shipped OAI21xp5 has only default arcs from A1 and A2 and OpenSTA finds no path through them with default arcs off. On every library each stage keeps only the `when` arc of its tied state and the others get `set_disable_timing`. OpenSTA 3.1.0 reports those arcs as disabled by constant, but it still takes the output's slew from the slowest of them. For OAI21xp5 B with A1 = 0 and A2 = 1 it carried 15.77 ps, the slew of the A1 * !A2 arc, where the tied state's arc gives 14.51 ps (`tests/test_paths.py` times both ways). On `xnor_chain`, where XNOR2xp5 A with B high rose in 32.20 ps (the !B arc) against 15.86 ps on its own arc and 17.49 ps in ngspice, the path read +12.01% on the project's Liberty without the disables and +1.54% with them. A pin whose arcs have no `when` at all keeps them. A stage whose tied state matches no arc, or more than one, stops the run. If you time this Liberty in OpenSTA 3.1.0 with tied inputs and without such disables, expect the larger slews. The run fails on any warning or error from OpenSTA, except the shipped SIMPLE file's own warnings.

The effort model predicts each stage as tau (g h + p), less the dip, plus its slew term, starting from the case's input slew and carrying its own predicted output slew to the next stage. Both are taken at the load pins' written capacitance for the edge they see, as OpenSTA takes them. With ramp tables the slew was carried at the pins' charge over the whole swing, because the short slew of the capacitor-loaded table made fanout-of-four chains read -13.37%. The kit's edge carries that correction in its own slow tail, and the whole swing then put those chains 6% to 16% slow. Note that the carried effort slew is not a slew prediction: on `fo4_edge_80` stage 4 it is 9.97 ps against 15.89 ps in ngspice (a design-review probe), and the path comes out right because the kit's edge at the shorter slew delays the next stage about as much as the real edge at the longer one.

A stage's delay is the difference of the arrivals at its output and at its input, so per-stage errors add up to the path error. The gates apply to every path whose cells and arcs are all in the library:

| figure | gate |
|---|---|
| OpenSTA on the project's Liberty | within 10% of ngspice on the whole path |
| effort model | within the largest class bound among the path's stages |
| OpenSTA on the shipped Liberty | reported only, because the shipped tables come from extracted netlists |
| OpenSTA on the linear library | reported only, because OpenSTA drops its slope term |

The path bound of each arc class is committed in `zupathcheck/paths.py` (15% for inverting, 4% for buffering and 10% for parity arcs) and is measured again on every run. The measurement is the worst relative delay error of the class's models at the unseen playback points, plus the worst whole-path error of the effort model on the class's calibration cases. A calibration case holds only stages of its class, at the conditions the model leaves out, where stage outputs drive real gates and each stage sees the real output of the stage before it instead of the kit's driver edge:

| class | calibration cases |
|---|---|
| inverting | INVx1 at fanout four with no wire from a 10 ps edge (`fo4_inverters`, six stages), 80 ps (`fo4_edge_80`), 160 ps (`fo4_edge_160`) and 320 ps (`fo4_slow_edge`), and INVx1 and OAI21xp5 from a 320 ps edge through wires of 46 fF down to 0.72 fF (`waveform_inverting`) |
| buffering | five BUFx8 with wires from 5.76 to 368.64 fF (`buffer_chain`), and six MAJx2 entered at A, B and C with wires from 1.44 to 92.16 fF (`maj_chain`) |
| parity | six XNOR2xp5 entered at A and B in both senses (`xnor_chain`) and four at fanout four with no wire from a 160 ps edge (`xnor_slow_edge`), five and four XNOR2xp5 entered at A with B high, from 20 ps (`xnor_follow`) and at fanout four from 160 ps (`xnor_follow_slow`), and six entered at B with A low and no wire from a 5 ps edge, at fanout two (`xnor_fanout_two`) and four (`xnor_fanout_four`) |

A measurement past the committed bound stops the run, so a change that makes every path worse cannot raise its own bound. A committed bound past 20% stops the run, and so does a class on an unblocked path with no calibration result or no committed bound. A mixed path takes the largest bound among its classes, as the specification sets it. The two parity cases at fanout two and four come from a design-review probe of the changes for the kit's edge, which found them at +7.11% and +6.95% on the effort model, past the 5.06% that the parity bound measured without them.

The cases `fo4_inverters`, `fo4_slow_edge`, `waveform_inverting` and `waveform_buffering` are also run stage by stage, each stage from the kit's driver edge at the slew and edge that reached it in the path deck. The report gives each stage's change against its delay inside the path as its waveform effect. The sum of the stages of `waveform_inverting` must be within 3% of its path delay, and with the kit's edge it is not: +5.84% (`make report`, 2026-12-21), against +4.40% before its first stage was lowered from 46.08 fF to 22.36 fF and +2.26% with a straight ramp. Stage 2 (OAI21xp5 B after INVx1 into 22.36 fF, entered with 214.1 ps) runs +16.51% slower alone, because the kit's edge rises more slowly after its delay threshold than that real edge. The test stays in as a listed miss, and the figure stands in `signoff/pending`. `tests/test_path_deck.py` writes the deck of `waveform_inverting` with its own code, with the kit's rising edge read from the shipped file, and requires the same arrival at every stage within 0.2%.

A path's error is the sum of its stage errors, so a path can pass its gate while single stages stray further. The report gives, per arc class and figure, the number of stages, the largest and the median stage error and the share of stages past 10%, and lists every path within 10% that holds a stage past 10%. On the project's Liberty (`make report`, 2026-12-20) 8 of 145 inverting stages (6%) and 6 of 52 parity stages (12%) lie past 10%, the largest +24.14% (`gen_03` stage 4, OAI21xp5 rise), while every path stays within 7.03%. With ramp tables and no disables it was 41 of 145 (28%) and 9 of 52 (17%), the largest +29.71%.

The eight INVx1 at fanout four with no wire from 5 and 10 ps edges (design-review finding 10) are committed cases under the 10% gate. With ramp tables they read -11.15% to -10.41% on the project's Liberty, because each later stage took its slew from the capacitor-loaded table (10.2 ps where ngspice has 15.6 ps) and a ramp of that slew is short of the real edge. With the kit's edge they read -2.91% to -2.08%, and -2.43% with 0.72 fF of wire on every stage (`make report`, 2026-12-20).

A path through a cell that is not written, or through an arc whose model was left out or kept out of the effort model, is still simulated in ngspice and timed on the shipped libraries. Its blocked figures are reported as blocked by the row of `signoff/pending` that names the missing part, and the run fails if that row is not on the list. A cell that is not written blocks OpenSTA on the project's libraries and the effort model. An arc whose model was left out is still in the project's Liberty, so the path is timed there and held to the 10% gate, and only the linear library and the effort model wait. A calibration case through a left-out arc is blocked in the same way and passed over, because the paths that its class bound gates are unblocked too. A class with no unblocked calibration case stops the run.

## Results

`make signoff` on the build of the whole library of three flavours (2026-12-21) ended in SIGNOFF OPEN, and the only items that failed are the FF and SS corners, which have no library yet and stand in `signoff/pending`. All 21 cells passed `logic`, `liberty`, `arcs` (1179 items, 393 a flavour) and `reference`, and both faults of the full configuration were caught. signoff re-simulated every table with the library's driver waveform. `doc/reports/signoff_full_tt.md` gives each cell's median error against the kit and its largest arc error in each flavour.

| figure (TT, build of 2026-12-21) | R | L | SL |
|---|---|---|---|
| kit median error, plain netlist (`reference`, 5.61% for the whole library) | 4.77% | 5.62% | 7.10% |
| largest relative arc error in `arcs` | +8.72% (+1.40 ps), FAx1 B to CON (A * !CI) fall slew at 10 ps and 0.72 fF | +5.76% (+1.22 ps), FAx1 B to CON (!A * CI) fall slew at 80 ps and 0.25 fF | -14.28% (-1.93 ps), FAx1 A to SN (!B * CI) fall delay at 10 ps and 0.26 fF |
| standard load | 0.9927 fF | 1.0832 fF | 1.1750 fF |
| reference slew (runs of the iteration) | 12.12 ps (4) | 12.01 ps (4) | 12.02 ps (5) |
| INVx1 pin | 0.2500 standard loads | 0.2500 standard loads | 0.2500 standard loads |
| first load, first slew (`axes/tt/<flavour>.json`) | 0.23 fF, 2.2 ps | 0.25 fF, 2.1 ps | 0.26 fF, 2.0 ps |
| tau | 0.9319 ps | 0.8411 ps | 0.8006 ps |

The lower-threshold flavours draw more charge at their inputs, so their standard load is larger, and their stages are faster, so the same reference slew comes out of a larger load. Every other pin of L and SL lies between 0.23 and 1.00 standard loads, as in R. The SL arc error of -14.28% is 1.93 ps on the fastest SN edge of the library (13.54 ps), inside the 2 ps floor of the bound.

With two edges a tran at a 1 ps step the R library's median was 4.85% and FAx1's largest arc error +8.74%. FAx1's own median error against the kit is 8.27% over a third of the entries. The kit's FAx1 tables come from the extracted netlist, whose SN is about twice as slow (the shipped Liberty reads the FAx1 paths 50% to 102% slow).

Pin capacitances of R in standard loads (0.9927 fF), the larger edge of each pin from `build/report/pins.csv`: INVx1 A 0.250, BUFx8 A 0.335, OAI21xp5 A1 0.246, A2 0.241, B 0.251, AOI22xp5 A1 0.247, A2 0.247, B1 0.248, B2 0.243, XNOR2xp5 A 0.468, B 0.452, and MAJx2 A 0.240, B 0.470, C 0.495, and FAx1 A 0.983, B 0.964, CI 0.692. XNOR2xp5's B pin draws less charge over the whole swing than up to its threshold on the falling edge (ratio 0.90), because charge flows back into the pin after the threshold.

`make models` on the build of the whole library (2026-12-21) fitted all 141 arcs of the three flavours and played them back at 10165 points, every one a midpoint of the grid run. Two SL arcs missed their own bound and were left out of the models: the output-slew line of FAx1_SL A to SN with B and CI both low (+5.40%, +2.78 ps, rise at 56.57 ps and 2.036 fF) and both high (+5.92%, +2.38 ps, fall at the same point). `make report` kept eight more arcs out of the effort model, whose played-back delay lies past the margin that their class bound leaves (see Paths). Each of those ten stands in `signoff/pending` with its error, and their arcs stay in the Liberty, which signoff judges. For R, tau is 0.9319 ps and the table below gives g and p. p leaves out the dip.

| input | Cin | mean g | mean p |
|---|---|---|---|
| INVx1 A | 0.2482 fF | 1.000 | 6.08 |
| BUFx8 A | 0.3322 fF | 0.167 | 18.68 |
| OAI21xp5 A1 | 0.2447 fF | 1.849 | 7.63 |
| OAI21xp5 A2 | 0.2389 fF | 1.815 | 7.15 |
| OAI21xp5 B | 0.2489 fF | 1.291 | 7.26 |
| AOI22xp5 A1 | 0.2452 fF | 1.764 | 8.91 |
| AOI22xp5 A2 | 0.2450 fF | 1.772 | 8.56 |
| AOI22xp5 B1 | 0.2464 fF | 1.767 | 7.74 |
| AOI22xp5 B2 | 0.2409 fF | 1.739 | 7.36 |
| XNOR2xp5 A | 0.4643 fF | 3.000 | 9.99 |
| XNOR2xp5 B | 0.4492 fF | 2.900 | 9.37 |
| MAJx2 A | 0.2379 fF | 0.478 | 18.03 |
| MAJx2 B | 0.4663 fF | 0.938 | 18.72 |
| MAJx2 C | 0.4913 fF | 0.985 | 18.04 |
| FAx1 A | 0.9763 fF | 7.899 | 12.78 |
| FAx1 B | 0.9570 fF | 7.726 | 12.29 |
| FAx1 CI | 0.6871 fF | 5.570 | 12.17 |

FAx1's g and p are means over both outputs. Its pins are 0.983 (A), 0.964 (B) and 0.692 (CI) standard loads on their larger edge, and every whole-swing ratio lies between 1.01 and 1.16, so no fanout run was needed.

| class | bound | worst played-back slew | worst played-back delay | before, two edges a tran at 1 ps (slew, delay) |
|---|---|---|---|---|
| inverting (INVx1, OAI21xp5, AOI22xp5, FAx1 to CON) | 10% or 4 ps | +5.28% (+3.57 ps), INVx1 A rise at 56.57 ps and 6.850 fF, 0.53 of the bound | +2.19% (+0.11 ps), INVx1 A fall at 3.317 ps and 0.8562 fF | +5.28% (0.53 of the bound), +2.16% |
| buffering (BUFx8, MAJx2) | 5% or 2 ps | +1.50% (+0.58 ps), BUFx8 A rise at 28.28 ps and 32.58 fF, 0.29 of the bound | -1.52% (-0.37 ps), MAJx2 B (A * !C) fall at 28.28 ps and 0.9103 fF | +4.91% (0.56 of the bound), -1.67% |
| parity (XNOR2xp5, FAx1 to SN) | 5% or 2 ps | +4.29% (+1.76 ps), FAx1 CI to SN (!A * !B) rise at 28.28 ps and 1.211 fF, 0.86 of the bound | -2.28% (-0.77 ps), FAx1 CI to SN (!A * !B) rise at 56.57 ps and 0.8562 fF | +4.30% (0.86 of the bound), -2.28% |

The L and SL models, played back in the same run. The slew column gives the worst share of the bound and the delay column the largest relative error, models left out included.

| flavour | class | worst played-back slew | largest played-back delay error |
|---|---|---|---|
| L | inverting | +4.16% (+3.30 ps), INVx1 A rise at 56.57 ps and 9.687 fF, 0.42 of the bound | +2.91% (+0.14 ps), INVx1 A fall at 3.24 ps and 1.018 fF |
| L | buffering | +1.72% (+0.56 ps), BUFx8 A rise at 15.5 ps and 32.58 fF, 0.28 of the bound | -1.19% (-0.17 ps), MAJx2 B (!A * C) fall at 15.5 ps and 0.9295 fF |
| L | parity | +3.27% (+1.27 ps), FAx1 CI to SN (A * B) fall at 28.28 ps and 2.036 fF, 0.64 of the bound | -2.30% (-0.25 ps), XNOR2xp5 A (B) rise at 226.3 ps and 0.5091 fF |
| SL | inverting | +4.19% (+2.56 ps), AOI22xp5 A1 (A2 * B1 * !B2) rise at 56.57 ps and 4.073 fF, 0.42 of the bound | +2.99% (+0.12 ps), INVx1 A fall at 3.162 ps and 1.018 fF |
| SL | buffering | +2.84% (+0.83 ps), BUFx8 A rise at 28.28 ps and 32.58 fF, 0.42 of the bound | -4.29% (-0.36 ps), MAJx2 B (A * !C) rise at 226.3 ps and 0.9387 fF |
| SL | parity | +5.92% (+2.38 ps), FAx1 A to SN (B * CI) fall at 56.57 ps and 2.036 fF, 1.18 of the bound (left out) | -2.82% (-0.02 ps), XNOR2xp5 B (!A) fall at 190.3 ps and 0.5091 fF |

Before BUFx8 and MAJx2 had a load point inside their first interval (see Grid), BUFx8's delay model missed by 1.43 ps (+13.30%) in L and 1.10 ps (+11.64%) in SL at the midpoint of that interval, within its own 2 ps but past its class's margin, and R's buffering slews reached +4.86% (MAJx2 A at 4.073 fF).

`make report` on that build (2026-12-22) ran all 100 path cases at TT, refused the three marked ones and timed the other 97. Both gates passed on every case but the three written as failing (see Pin capacitance). A short copy of that report is `doc/reports/correlation_tt.md`. 54 cases are in R, 18 in L, 18 in SL and 7 mix flavours along their chain. CI runs the 51 cases whose cells are all in its sample and names the others in its report. 10 paths are blocked for the linear library and the effort model by a model row of `signoff/pending`, among them `xnor_chain_l` and `xnor_chain_sl`, so the parity bound is measured on R cases alone.

| flavour | timed paths | OpenSTA, project Liberty | OpenSTA, shipped Liberty | effort model |
|---|---|---|---|---|
| R | 54 | -12.06%, `fo5_side_one_pin` (written as failing); +8.76%, `light_oai_aoi_slow` among the gated | +126.69%, `fo4_eight_5_rise` | -12.01%, `fo5_side_one_pin`; +9.67%, `light_oai_aoi_slow` among the gated |
| L | 18 | -10.64%, `fo5_side_one_pin_l` (written as failing); +2.96%, `gen_l_03` among the gated | +117.20%, `fo4_inverters_l` | -10.36%, `fo5_side_one_pin_l`; +3.48%, `gen_l_03` among the gated |
| SL | 18 | -9.38%, `fo5_side_one_pin_sl` | +112.60%, `fo4_inverters_sl` | -9.55%, `fo5_side_one_pin_sl` |
| mixed | 7 | +2.80%, `gen_mix_03` | +111.34%, `fo4_mixed_inverters` | +3.07%, `gen_mix_03` |

The L and SL cases are the generated ones (14 a flavour, from seeds of their own, each set entering every arc of its six cell kinds on both edges, with every pin counted at the larger of its written and shipped capacitance, so that a case keeps `max_capacitance` on either Liberty and in a build that does not write the cell) and INVx1, BUFx8 and XNOR2xp5 chains in each flavour, with the side-loaded INVx1 chain at fanout five. The mixed cases are six generated ones, whose stages take the three flavours in a drawn order, and `fo4_mixed_inverters`. None of them holds a light stage or FAx1, which is where the R paths stray most.

| figure | paths with inverting stages | paths with buffering stages | paths with parity stages |
|---|---|---|---|
| OpenSTA, project Liberty (gate 10%) | +8.76%, `light_oai_aoi_slow`, and -12.06% on `fo5_side_one_pin`, written as failing | +4.20%, `light_xnor_maj_slow` | +7.00%, `xnor_fanout_two` |
| effort model (gate: largest class bound) | +9.67%, `light_oai_aoi_slow` (bound 15%) | +4.56%, `light_xnor_maj_slow` (bound 10%, a mixed path) | +8.07%, `xnor_fanout_two` (bound 10%) |
| OpenSTA, shipped Liberty | +126.69%, `fo4_eight_5_rise` | +98.20%, `light_xnor_maj_fast` | +112.66%, `xnor_fanout_four` |
| OpenSTA, linear library | +119.48%, `light_inverters_fast` | +34.94%, `light_xnor_maj_fast` | -35.50%, `xnor_slow_edge` |

The cases through FAx1:

| case | stages | ngspice | project Liberty | effort model | shipped Liberty | linear library |
|---|---|---|---|---|---|---|
| `fa_carry_fanout_sn_open` | CON from A and B into three and four pins, SN open, from a 20 ps rise | 96.48 ps | +0.60% | +1.18% | +63.78% | -18.02% |
| `fa_carry_fanout_sn_loaded` | CON from CI and A into two and four pins, SN at 1.44 and 4.0 fF, from an 80 ps fall | 117.82 ps | +4.50% | +5.10% | +50.36% | -29.42% |
| `fa_ripple_carry` | three CI to CON stages through inverters, SN at 1 fF, from a 40 ps rise | 81.49 ps | +7.92% | +7.29% | +63.87% | -12.61% |
| `fa_sum_chain` | five SN stages entered at A, B, CI, A and B, CON open, from a 20 ps rise | 162.01 ps | +1.39% | +2.04% | +102.11% | -14.65% |
| `fa_sum_con_loaded` | SN from B and A with 1 and 2 fF on CON where it holds, from a 20 ps rise | 67.92 ps | +3.85% | +4.19% | +50.01% | -7.73% |
| `fa_sum_slow_edge` | SN and CON into 14.45, 11.52 and 11.42 fF from a 320 ps fall | 452.02 ps | +4.40% | +4.42% | +67.76% | -33.59% |

The largest FAx1 stage error on the project's Liberty is +10.57% (stage 2 of `fa_carry_fanout_sn_loaded`, CON fall). The shipped Liberty reads the FAx1 paths 50% to 102% slow, as it reads every path, because its tables come from the kit's extracted netlists and its pins are larger.

The six light-stage cases drive one input pin with no wire on every stage, under the kit's first load of each driver:

| case | stages | ngspice | project Liberty | effort model | shipped Liberty | linear library |
|---|---|---|---|---|---|---|
| `light_inverters_fast` | six INVx1 from a 5 ps rise | 18.01 ps | -0.71% | -6.49% | +124.34% | +119.48% |
| `light_inverters_slow` | six INVx1 from a 320 ps fall | 41.37 ps | -0.43% | -1.33% | +97.62% | -4.44% |
| `light_oai_aoi_fast` | OAI21xp5 B and AOI22xp5 A1 in turn from a 5 ps fall | 39.89 ps | +0.71% | +0.50% | +56.58% | +30.48% |
| `light_oai_aoi_slow` | OAI21xp5 A1 and AOI22xp5 B2 in turn from a 320 ps rise | 73.15 ps | +8.76% | +9.67% | +71.70% | -21.97% |
| `light_xnor_maj_fast` | XNOR2xp5 A and MAJx2 A in turn from a 5 ps rise | 59.90 ps | -0.21% | -0.35% | +98.20% | +34.94% |
| `light_xnor_maj_slow` | XNOR2xp5 B and MAJx2 A in turn from a 320 ps fall | 93.14 ps | +4.20% | +4.56% | +80.24% | -15.64% |

The first slew of 2.2 ps put `light_inverters_fast` at -0.71% on the project's Liberty, against +4.52% when OpenSTA extrapolated below the 5 ps slew index. A light stage's output edge is short, so it differs most from the kit's driver edge that the tables assume for the next stage: the largest light stage errors are +27.52% (stage 3 of `light_oai_aoi_slow`, OAI21xp5 fall) on the project's Liberty and +26.87% on the effort model.

The class bounds measured 8.19% for inverting (2.99% played back, INVx1_SL A fall at 3.162 ps and 1.018 fF, +5.20% on `waveform_inverting`), 3.57% for buffering (1.52% played back, MAJx2_R B fall at 28.28 ps and 0.9103 fF, +2.05% on `buffer_chain`, with `buffer_chain_l` at +1.38% and `buffer_chain_sl` at +1.04%) and 9.86% for parity arcs (1.79% played back, FAx1_SL B to SN fall at 15.5 ps and 0.4327 fF, +8.07% on `xnor_fanout_two`), within the committed 15%, 4% and 10%. The buffering and parity margins are 0.43% and 0.14%. With the R library alone they measured 7.39%, 3.71% and 9.84%.

The stage errors per arc class, over the three flavours:

| class | figure | largest stage error | median | past 10% |
|---|---|---|---|---|
| inverting | OpenSTA, project Liberty | +27.52%, `light_oai_aoi_slow` stage 3 | +0.75% | 45 of 373 |
| inverting | effort model | +26.87%, `light_oai_aoi_slow` stage 3 | +1.26% | 54 of 347 |
| buffering | OpenSTA, project Liberty | +19.87%, `light_xnor_maj_slow` stage 2 | +0.98% | 1 of 116 |
| buffering | effort model | +18.21%, `light_xnor_maj_slow` stage 2 | +1.18% | 2 of 98 |
| parity | OpenSTA, project Liberty | +17.99%, `xnor_fanout_four` stage 1 | +1.08% | 8 of 104 |
| parity | effort model | +17.35%, `xnor_fanout_four` stage 1 | +1.34% | 8 of 83 |

The shipped Liberty reads slow on every path, most on fanout of four, because its INVx1 pin is 0.62 fF against the project's 0.248 fF. The linear library reads fast on most paths, because OpenSTA drops its slope term, and slow on the fanout-of-four chains from fast edges and most on the light chains from fast edges (up to +119.48% on `light_inverters_fast`), because its intrinsic delay is the large-load line, which lies above the dip of the delay row at small loads. Across the four cases run stage by stage, the largest waveform effect is +22.87% (stage 3 of `fo4_slow_edge`) for inverting and +8.34% (stage 4 of `waveform_buffering`) for buffering stages.

## Benchmark

Every command of `python -m zupathcheck` ends with a line that gives the ngspice scripts it ran, their summed run time, and their share of the workers' time, which is the number of workers times the command's wall time. The rest is the project's own Python (deck assembly, keys, parsing, the checks) and workers that wait at the end of a batch of runs, such as the single runs of the reference iteration.

`make` on the whole TT library of three flavours, in a clean clone with an empty cache on the eight cores of this machine (2026-12-21, commit 20af1da):

| run | wall time | ngspice scripts | ngspice run time | share of the workers' time |
|---|---|---|---|---|
| empty cache | 52.3 min | 947 | 372.5 core-min | 89.1% (target 85%) |
| cache full, right after | 40 s | none | none | none |

The last line of the first run was `zupathcheck build: ngspice ran 947 scripts for 372.5 core-min in 52.2 min on 8 workers, 89.1% of the workers' time`. The cells of R took 19.6 minutes, those of L 16.8 and those of SL 15.6. For about 12 minutes of the R part, pytest modules ran beside it at `nice 19`, with about 1.5 CPU-minutes of their own. The three libraries it wrote are byte for byte those of the first build of the day in the working copy. With the cache full, the command reads every section's entry and merges the libraries. The later commit that gives the first load interval of BUFx8 and MAJx2 a midpoint (see Grid) ran those six cells' grid sections again: 42 scripts, 25.7 core-minutes of ngspice, 4.8 minutes on eight cores and 67.1% of the workers' time.

## Faults

Each fault is a patch under `tests/faults/` that `signoff` applies to a copy of the project.

| fault | build in the copy | caught by |
|---|---|---|
| rise and fall swapped on OAI21xp5 | rewrite OAI21xp5's Liberty on the library's axes from the cache and merge | `arcs` |
| standard load counted as one inverter | `make stdload` | `make test-stdload` (INVx1 at 0.25 standard loads) |
| XNOR2xp5 A to Y with B high written as `negative_unate` | rewrite XNOR2xp5's Liberty on the kept axes from the cache and merge | `liberty` (senses against the function) |
| MAJx2 output pull-down (`MM10`) at twice its gate length | characterise MAJx2 alone on its kit grid (`make cells KIT_GRID=1`), with no midpoints, refinement, fits or paths, and merge | `arcs` |

The MAJx2 fault lengthens `MM10` from 20 nm to 40 nm in the converted netlist that the project simulates, while signoff simulates the kit's own netlist. In the fault build of 2026-12-20, before the largest step moved to 0.9973 ps, it moved MAJx2's fall delays by +6.0% to +25.6% (+2.1 ps to +46.3 ps, largest at 92.16 fF) over the kit grid of all six arcs, and its fall slews by +13% to +28%. Its rise delays moved by +0.8% to +10.5%, because the longer device also loads the internal node. signoff failed 26 of the 246 `arcs` items on MAJx2's fall tables, the first at A to Y (!B * C) at 40 ps and 46.08 fF with +21.8%. The same kit-grid build without the patch passed all 246 items, so the catch comes from the fault and not from the narrower build.

`tests/faults/fit_delay_edges_swapped.patch` is a planted bug of the project's own. `tests/test_model_faults.py` applies it to a copy of the package, which then fits each delay model on the other edge's table, and requires the playback gate to refuse those models while an unpatched copy passes. On 2026-12-20 3782 playback values were past their bound. `tests/faults/sta_wire_loads_dropped.patch` leaves the wire capacitance out of the OpenSTA constraints. `tests/test_path_faults.py` times every committed case with a patched copy of the package, on the built views, the cached ngspice results and the kept OpenSTA logs, and requires the 10% path gate to refuse it while an unpatched copy passes. On 2026-12-20 28 of the 46 unblocked paths were past the gate, at -39.06% to -94.38%, and the 18 cases with no wire were not. `tests/faults/operating_point_wrong_rail.patch` holds every output of the edge runs on the rail opposite to the truth table's through `.ic`, and `tests/test_operating_point.py` requires a copy with it to stop on XNOR2xp5 A to Y (B = 1) with the named false operating point (Y at 0.7 V with A = 0, B = 1, 2026-12-21).

## Tests

`make test` runs the unit tests (kit reader, each flavour's own header facts and CDL, logic, grid, cache, results parsing and the ngspice share, Liberty read-back, reference iteration, Verilog, model fits, playback bounds, pending list) and the tests on the built views (INVx1 at a quarter standard load, fanout against written capacitance, Verilog path delays, Yosys mapping onto the NLDM and linear libraries, the models and their playback gate, the linear library in OpenSTA, the second simulations of the model figures, the path cases, runner, design-rule refusals and gates, a case whose stages and loads mix the three flavours, the generator's load limit and its committed cases against the built tables, the report's figures against a table lookup, the effort formula and the stage CSV, the Yosys proof of the mapped design, and the Liberty samples in `doc/samples/` against the built cells). A check that cannot run fails. The tests that read `build/` fail when nothing is built. The two judges of each planted-fault module (patched and unpatched copies) start together, and the unpatched path judge reads the OpenSTA logs that `make report` kept, so only the patched constraints are timed again.

The light fanout runs of INVx1's rising edge in R, L and SL miss the fanout check, and each stands in `signoff/pending` as `plan:fanout:<cell>/<pin>/<edge>`. The fanout test passes over a listed miss and fails when a listed run comes within its 3% or an unlisted one misses. Three test cases are listed misses, reported as `xfailed`, which do not fail `make test`. Two stand in `signoff/pending`: the stages of `waveform_inverting` run alone from the kit's driver edge sum to +5.84% of the path against a 3% limit (see Paths), and one FAx1 CI pin on CON slows SN by 31.4% where CON switches (`tests/test_full_adder.py`). The third compares MAJx2's edge from the operating point with a run that starts it 3 ns after its rising edge, within 0.1%. It misses by 1.2% because the cell's inner nodes are still settling after 3 ns, so the miss lies in that reference run and not in the deck, and the same comparison 100 ns after the rising edge passes within 0.07% (see Decks). The slope term of OAI21xp5 B (!A1 * A2) fall lands within 0.2% of its second simulation, and OpenSTA's slew at OAI21xp5 Y with B entered and A1 = 0, A2 = 1 comes from the tied state's arc, now that the other arcs are disabled.

## CI

`.ci/run` installs the system packages it uses, creates the environment, characterises the sample, fits and plays back its models, runs the committed path cases whose cells are all in the sample and writes the correlation report, runs `make test` with an empty HOME, prints `signoff/pending` and runs `signoff run signoff/sample.toml`. It prints the minutes of each step. The models step prints the worst playback error of each arc class, and the report step prints every path's errors, the refused cases, the class bounds and the worst path of each figure. CI sets `SCOPE=SAMPLE`, which builds the cells of `signoff/sample.toml` instead of the whole library. Every committed case is still checked against the kit and against the design rules before simulation, but the report step runs only the cases whose cells are all in the sample and names the others. The sample of `signoff/sample.toml` holds INVx1 in all three flavours, because each flavour's standard load, reference slew and tau come from its INVx1, and one flavour of each other cell but FAx1: BUFx8, OAI21xp5, AOI22xp5, XNOR2xp5 and MAJx2 in R. OAI21xp5, XNOR2xp5 and MAJx2 are the targets of the specification's faults, which are R cells. `python -m zupathcheck cost` put the flavours of BUFx8 and AOI22xp5 within 10% of each other (ngspice CPU seconds a point over the kit's index, 2026-12-21: BUFx8 0.269, 0.284 and 0.258 s and AOI22xp5 6.69, 6.12 and 5.52 s in R, L and SL, against 0.165, 0.167 and 0.153 s for INVx1), so both stay in R, where the R path cases need them. In L or SL they would take most R cases out of CI. CI therefore runs 55 of the 100 committed cases: the 50 R cases without FAx1, `fo4_inverters_l`, `fo4_inverters_sl`, `fo5_side_one_pin_l`, `fo5_side_one_pin_sl` and `fo4_mixed_inverters`. It refuses `refused_sum_with_loaded_carry` before simulation, as it is marked, and names the others. FAx1 is left out, because its cost does not fit the characterise step's 30 minutes on two cores: the R library took 89.7 core-minutes with no section in the cache, and the six R sample cells about 24 (12.2 minutes on two cores), so FAx1 alone would add about 33 minutes on two cores. `make signoff` signs FAx1 and the other L and SL cells off, and `doc/reports/signoff_full_tt.md` names that run. AOI22xp5 came back into the sample once the tables ended at `max_transition`. With the slew axis up to 1490 ps the six cells had taken 38.3 minutes to characterise on two cores (a clean clone at commit 37b234f), and AOI22xp5 had been left out.

A run on a clean clone held to two cores (`taskset -c 0,1 bash .ci/run`, 2026-12-22, at commit 2fe09ab, with no other build on the machine) passed in 25.8 minutes. Its 838 tests passed with 3 listed misses, and `signoff run signoff/sample.toml` ended in SIGNOFF PASS, with a kit median of 3.71% over the eight sample cells. The minutes of each step, as `.ci/run` printed them:

| step | two cores at 2fe09ab | plan's budget |
|---|---|---|
| install and environment | 0.7 | |
| characterise sample (eight cells, 31 arcs) | 12.6 | 30 |
| fits and playback | 0.6 | 5 |
| paths and report (55 of 100 cases) | 5.0 | 5 |
| tests | 3.9 | 2 for the unit tests |
| unmet figures | 0.0 | |
| signoff sample, with all four faults | 3.0 | 15 |

An earlier run at commit b284fd3 took 26.3 minutes to characterise and 9.9 for paths and report on the same two cores, while other builds ran on the other six cores of the machine for most of it.

A second run the same way at commit 77a0299 took 30.2 minutes: 15.1 to characterise, 6.6 for paths and report, past the plan's 5 minutes, and 4.3 for the tests, with the same 771 tests passed and SIGNOFF PASS. The path decks run at the same 0.5 ps step as the arc decks. The playback runs no ngspice of its own now, because every playback point is a midpoint of the grid run. Both judges of each planted-fault module run at once, and the unpatched path judge reads the OpenSTA logs that the report step kept. Most of the pytest time is the fault judges, which refit the sample's arcs and time its cases on a patched copy.
