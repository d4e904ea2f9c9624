Design review
=============

The plan was reviewed before any design work, and three more reviews of the plan followed. This table keeps each finding with its failing case, its fix and the test or run that covers it. A finding whose covering test belongs to a part that is not built yet is marked open, with the part that will cover it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - A default arc built from the pointwise worst over side states pairs one state's delay with another state's slew.
     - high
     - XNOR2xp5_R A to Y at 40 ps and 2.88 fF: the slowest fall delay is state B, the worst fall slew is state !B, so the written slew is 7.7% off the state that signoff simulates.
     - One timing group per side state with its ``when``, and no default arc for a cell with more than one input (``zupathcheck/logic.py``, ``find_arcs``).
     - Covered for OAI21xp5, AOI22xp5, XNOR2xp5 and MAJx2: signoff ``arcs`` in CI (246 items passed on 2026-12-20, XNOR2xp5 A to Y with each of its two ``when`` states and its own sense) and ``tests/test_build.py`` (every arc of a multi-input cell has ``when``). Covered for FAx1 by ``make signoff`` on the full configuration (2026-12-21): 147 ``arcs`` items of FAx1 passed, each of its 18 arcs with its own ``when`` and sense (``doc/reports/signoff_full_tt.md``).
   * - 2
     - The effort model has no slew term, so path predictions miss the 20% bound.
     - high
     - Four INVx1_R at fanout four with a 320 ps input edge: 130.5 ps against a slew-blind 78.4 ps (-40%).
     - A fitted input-slew term and an output-slew line that carries slews from stage to stage.
     - Covered for the models: ``tests/test_models.py`` plays every arc back in ngspice at slews up to 494.8 ps, the midpoint of the last slew interval below the 510 ps top that the stage reach (505.7 ps with the kit's driver edge) sets, and every delay lands within 5% or 2 ps, at most 0.48 of it (``make models``, 2026-12-20). Covered for paths by ``make report`` (2026-12-20): 46 unblocked cases with input slews from 5 to 320 ps, wires from none to each driver's largest load index, all within their effort bound. The worst effort error is +7.42% on ``xnor_fanout_two`` against the committed 10% for parity paths.
   * - 3
     - FAx1's CON would carry a pin capacitance that OpenSTA adds on top of its own tables.
     - high
     - CON drives the sum stage inside the cell, so a CON capacitance would be counted twice.
     - No capacitance on any output pin. The Liberty writer writes none, and the read-back refuses one.
     - ``tests/test_build.py`` (no output pin has a capacitance) on the built library, FAx1's CON and SN included. ``fa_carry_fanout_sn_open`` and ``fa_carry_fanout_sn_loaded`` drive CON into three and four pins, and OpenSTA on the project's Liberty reads them +0.06% and +4.50% against ngspice (``make report``, 2026-12-21).
   * - 4
     - Charge over the whole swing counts Miller charge that does not slow the driver.
     - high
     - INVx1_R driving four INVx1_R: a 4 x 0.326 fF load is 14% to 15% slow against ngspice.
     - Charge integrated up to the input's delay threshold; the whole-swing value and its ratio are reported per pin.
     - ``tests/test_build.py`` on ``build/report/fanout.csv``: INVx1 into four real pins, the next stage behind them, agrees within 3% with light side copies except on the rising edge (-3.54% to -4.21%, listed). Three side-loaded chains (``fo4_side_one_pin``, 2026-12-22) stand unmet.
   * - 5
     - The CI characterisation budget does not fit on two cores.
     - high
     - 59 sample arcs at up to 2.55 s a run is 55 minutes on two cores before refinement.
     - Per-section cache keys, stop time from the measured transition, reference slew on the slew axis, and a sample chosen from cost.
     - CI prints the minutes of each step. With the slew top at 1490 ps that FAx1 sets, the sample of five R cells (17 arcs) took 27.1 minutes to characterise and 40.8 minutes in all on two cores (2026-12-21, at commit 960e4e5). FAx1 alone took 96.0 minutes on two cores, and with AOI22xp5 the characterise step took 38.3 minutes, so both are signed off by ``make signoff`` instead (``doc/reports/signoff_full_tt.md``). For the L and SL flavours, INVx1_L and INVx1_SL joined the sample, because each flavour's standard load and tau come from its INVx1, and ``make signoff`` on the full configuration signs off the other twelve L and SL cells (2026-12-21, every TT cell passed ``logic``, ``liberty``, ``arcs`` and ``reference``).
   * - 6
     - One configuration cannot judge both the CI sample and the full library.
     - high
     - A list of 21 cells fails in CI on absent cells, and their pending rows must go in the full build.
     - ``signoff/sample.toml`` for CI and ``signoff/zupathcheck.toml`` for the full library; rows for absent cells name the full configuration only.
     - ``signoff run signoff/sample.toml`` in CI (SIGNOFF PASS) and ``make signoff`` (SIGNOFF OPEN, with only the absent cells and corners failing) on 2026-12-19.
   * - 7
     - A model left out of the library would make its paths and its fault fail CI for good.
     - high
     - A left-out XNOR2xp5_R makes every path through it impossible to link in OpenSTA.
     - Paths through a left-out cell are simulated and reported as blocked; a fault whose target is left out stands on the list with it.
     - A cell that misses refinement is left out and named with its error by ``characterise``. ``tests/test_paths.py`` blocks a path on a cell that is not written and on a left-out model, and fails when the blocking row is not in ``signoff/pending``. It also runs ``maj_chain`` on a copy of the build without MAJx2's record, which simulates it, times it on the shipped library and reports its project and effort figures as blocked by the row. Since FAx1 is built, no committed case runs through a cell that is not written.
   * - 8
     - Shipped header fields already differ between files of one flavour and corner.
     - medium
     - SIMPLE's ``default_max_transition`` is 4000 at TT; at FF the R flavour's SIMPLE file names its operating conditions ``FF_0.77_0`` and its name is a link to another file.
     - Compare only the values that measurements use, take names from INVBUF, resolve links.
     - ``tests/test_kit.py`` on the real TT headers of R, L and SL and the FF R set, with a missing threshold, a differing threshold and a garbled header that must fail.
   * - 9
     - The fault builds re-simulate more than they need.
     - medium
     - With the plain cache design the fault runs would take about 26 minutes on two cores.
     - Each fault's build is narrowed to what its catch needs.
     - The OAI21xp5 and XNOR2xp5 faults rewrite one cell from the cache, the standard-load fault reruns only ``make stdload``, and the MAJx2 fault characterises MAJx2 alone on its kit grid with no midpoints, refinement, fits or paths (``make cells KIT_GRID=1``). The same build without the patch passes signoff ``arcs`` (246 of 246 items, 2026-12-20), so the catch comes from the fault. All four faults took 117 s in the signoff run of 2026-12-20 on eight cores.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - FAx1's SN tables would include the delay of a CON load that the user may not have, because one run loaded both outputs equally.
     - high
     - FAx1_R A rising with B=1 and CI=0 at a 20 ps ramp (a probe with the arc deck, 2026-12-19): SN rises in 382.7 ps at 46.08 fF with CON open, but in 855.3 ps with CON also at 46.08 fF. At 0.72 fF on SN the delay is 21.2 ps with CON open and 346.5 ps with CON at 46.08 fF.
     - Each output is swept on its own with the other outputs unloaded (``decks.arc_section``). A path case must state the load on every output of a cell.
     - ``tests/test_decks.py`` (the other output's load is zero in an FAx1 section). ``tests/test_paths.py`` rejects an FAx1 stage that does not name its output or does not state the load on the other output, and checks that the stated load reaches the deck, the Verilog netlist and the OpenSTA constraints. ``make lib`` (2026-12-21) swept each FAx1 output with the other unloaded (``tests/test_decks.py``, one test per output). Where CON switches, SN still slows with a load on CON, which the review of FAx1 records as open.

Review of the model form
------------------------

The plain slope term k (s_in - s_ref) missed the grid itself by up to 8 times the arc bound (OAI21xp5 B rise delay at 320 ps and 0.36 fF), so the model form was changed to a term that bends over at long input slews. A fresh reviewer was given the requirements, the plan's section and the proposed change, fitted the form on the built tables and ran about 40 ngspice points and four path decks of 4 to 6 stages.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - A term that saturates puts delays too low at long input slews.
     - high
     - INVx1 fall at 400 ps into 0.72 fF: 29.5 ps from the model against 33.6 ps in ngspice (a probe). OAI21xp5 B (!A1 * A2) rise: 31.2 against 35.7 ps.
     - An exponent n on the bend, so the term keeps growing as x to the power 1 - n.
     - ``tests/test_models.py`` playback gate. At 450.7 ps every INVx1 and OAI21xp5 delay is within 5% or 2 ps (worst -4.95%, -2.21 ps with the line held).
   * - 2
     - The playback stopped short of the slews that path stages reach, and played back no load below the smallest index.
     - high
     - INVx1 at 46 fF driving INVx1 at 46 fF from a 320 ps input gave 449 ps at the second stage (a path probe), above the proposed 400 ps. A stage driving one INVx1 pin with no wire sees 0.248 fF, below INVx1's smallest index of 0.72 fF, where INVx1 fall slew at 400 ps is 28.0 against 36.3 ps.
     - The largest playback slew is found stage by stage from the transition tables (450.7 ps). Path stage loads must stay at or above the driving cell's smallest load index.
     - ``tests/test_playback.py`` (the stage-by-stage slew settles, stays at least the largest index slew, and a slew that grows without end is refused). ``tests/test_paths.py`` rejects a stage whose wire and pins stay below the driver's smallest load index, and a wire past its largest index.
   * - 3
     - A fit stuck at its start values reports success.
     - medium
     - With lmfit's ``leastsq`` and f started at its bound of 0, INVx1 fall delay returned success after 13 evaluations with unchanged parameters, 10.1 times the bound on the grid.
     - Start values away from the bounds, ``least_squares``, a least-squares pass before the raised-error pass, and the playback gate on every arc rather than the success flag.
     - ``tests/test_fit.py`` (a table of the model's own form is recovered, a fit cut short names its arc) and the playback gate.
   * - 4
     - Some parameters run to their bounds and carry no meaning there.
     - low
     - f sits near 0 on every delay fit, c0 at 0 on most slew fits, and where b is near 0, c0 and n have no effect (BUFx8 rise slew).
     - Not changed. The figures are written as fitted, and the README says that these can sit at their bounds. Predictions do not depend on them there.
     - None.
   * - 5
     - The tau hand check as first worded compares a delay at h = 16 with a formula for h = 4, and g = 1 cannot tell the edges apart.
     - medium
     - INVx1 fall at four standard loads (3.97 fF) is 18.0 ps against tau (4 + p) = 8.15 ps. At one standard load tau (4 + p) is +4.8% from the fall delay and -5.8% from the rise delay.
     - Check at one standard load (h = 4) against tau (4 g + p) with the fall edge's own g and p, and write the pin capacitance that h uses into the models file.
     - ``tests/test_models.py``: 7.831 ps against 7.782 ps, with the rise figures at 8.644 ps outside the 3% limit.
   * - 6
     - A class bound justified by the model form's own residual eases the gate.
     - medium
     - On the grid the form sits at 1.21 times the arc bound for delay and 1.45 times for slew.
     - The bent term with its exponent brings every delay within 5% or 2 ps. Only inverting slews need 10% or 4 ps, and the README gives the circuit effect and the measured points behind it. Buffering arcs keep 5% or 2 ps.
     - ``tests/test_fit.py`` (a class bound above 10% or 4 ps is refused) and the playback gate.
   * - 7
     - k is the term's slope at the reference slew only where f C is small, and ``slope_rise`` in ``generic_cmos`` is defined against a zero slew.
     - low
     - For slews f is 0.02 to 0.08 per fF, so the slope at 46 fF is about k / 2.5.
     - ``slope_rise`` is written from the delay term, whose f stays near 0, and the README says that it is taken around the reference slew.
     - None. OpenSTA ignores the slope.

Review of the path runner
-------------------------

A fresh reviewer was given the requirements, the plan and the runner's departures from the plan, and ran about 200 ngspice transients and OpenSTA on a made-up two-cell library. A second fresh reviewer then took the revised design.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - Slews carried from capacitor-loaded tables are short wherever gates dominate the load, and the first class bound (played-back bound plus waveform effect) did not count it.
     - high
     - Eight INVx1 at fanout four with no wire from a 5 ps edge: the output slew into four real INVx1 is 6% to 23% slower than into their written capacitance, and exact tables carried stage to stage give -10.34% against ngspice.
     - The effort model carries its slew at the whole-swing charge of the load pins. Each class bound is the worst relative played-back delay error plus the worst path error on calibration cases of that class, which include six INVx1 at fanout four with no wire from 10 ps and from 320 ps. OpenSTA cannot be changed this way, because a Liberty pin has one capacitance.
     - ``make report`` (2026-12-20, ramp tables): ``fo4_inverters`` effort error -3.45% (-13.37% before). With the kit's driver edge the whole-swing charge overcorrected (fanout-of-four chains 6% to 16% slow), so the effort model now carries its slews at the written capacitance, as OpenSTA does, and ``fo4_inverters`` gives -2.35%. For OpenSTA the kit's edge closed it: see finding 10.
   * - 2
     - The percent part of the bound dropped the 2 ps floor of the playback bound.
     - medium
     - Fanout-of-four INVx1 stages take 5.8 to 8.5 ps, so a 2 ps playback miss is 24% to 34% of a stage.
     - The playback part is the worst relative delay error at the unseen points, floor cases included (8.09% for inverting arcs, INVx1 fall at 56.6 ps and 0.86 fF).
     - ``tests/test_paths.py`` (the worst relative error in either order).
   * - 3
     - OpenSTA propagates a slew from ``when`` arcs that a constant side input disables.
     - medium
     - OAI21xp5 B falling at 11.5 fF from 20 ps: 111.1 ps at A1 = A2 = 1, 146.4 ps at A1 = 1 and A2 = 0. OpenSTA carries 146.4 ps in both states, and the next INVx1 takes 29.09 ps instead of 25.63 ps.
     - First not worked round. With the kit's driver edge ``xnor_chain`` read +12.01% on the project's Liberty through it, past the 10% gate, so the path script now puts ``set_disable_timing`` on every arc of a stage's entered pin whose ``when`` is not the tied state's, on every library (review of the changes for the kit's driver edge, findings 1 and 4). The Liberty is unchanged.
     - ``tests/test_paths.py`` times OAI21xp5 B with A1 = 0 and A2 = 1 both ways: 14.51 ps, the tied state's arc, with the disables, and 15.77 ps, the A1 * !A2 arc, without them. ``xnor_chain`` gives +1.54% (``make report``, 2026-12-20). A tied state that matches no arc stops the run.
   * - 4
     - The transient window of 400 ps a stage is too short for FAx1.
     - medium
     - FAx1 A to SN (B = 1, CI = 0) with 46 fF on both outputs takes 1134 ps a stage.
     - Every output must end at the rail opposite its start, so a stage that has not switched fails the case. Where one has not, the transient is run again at twice the time, at most three times.
     - ``tests/test_paths.py`` (an output that does not reach its final rail fails, and a window of 50 ps a stage is doubled until four INVx1 at 46 fF have switched, with the same arrivals). ``fa_sum_slow_edge`` drives FAx1 into 46.08 fF.
   * - 5
     - The 3% sum of stages run alone is neither independent of the runner nor sensitive.
     - medium
     - Stage 1 is 41% of ``waveform_inverting`` and equal by construction, and a deck fault of up to 37 ps on 702 ps would pass.
     - The sum is kept, because the specification names it. A deck written by the test's own code for ``waveform_inverting`` must give every stage arrival within 0.2% of the runner.
     - ``tests/test_path_deck.py``: all five arrivals equal to 0.001 ps, with the kit's edge read from the shipped file. With the kit's driver edge for the stages run alone the sum reads +4.40% against 3% (``make report``, 2026-12-20), so the sum test is a listed miss and the figure stands in ``signoff/pending``.

The second reviewer ran 432 ngspice transients on the revised design, which carries effort slews at the whole-swing charge and measures class bounds on calibration cases.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 6
     - Carrying the slew at the whole-swing charge makes chains from slow edges read slow.
     - medium
     - Four INVx1 at fanout four from 160 ps with exact tables: +0.76% at the written capacitance, +4.70% at the whole swing. After a slow input the edge is not a ramp, and no single slew definition suits fast and slow edges.
     - Kept, because the worst case falls from -13.37% to +6.24%. Fanout-of-four cases from 80 and 160 ps joined the calibration set, so the bound counts the slow side.
     - ``make report`` (2026-12-20, ramp tables): ``fo4_edge_80`` +6.24%, ``fo4_edge_160`` +5.27%, ``fo4_slow_edge`` +3.25%, ``fo4_inverters`` -3.45%. Replaced with the kit's driver edge by the written capacitance (finding 1): +4.03%, +3.04%, +2.33% and -2.35%.
   * - 7
     - A bound measured on calibration cases passes them by construction, and a change that worsens every path raises its own bound.
     - medium
     - The 4-stage chain from 160 ps gives +4.70% with exact tables, above the 3.45% calibration part of the first run.
     - Wider calibration set, and committed bounds (15% inverting, 4% buffering) that the measurement must not exceed.
     - ``tests/test_paths.py`` (a measurement 0.01% past its committed bound stops the run). Measured 14.33% and 3.93% on 2026-12-20.
   * - 8
     - The largest class bound is lenient on mixed paths.
     - low
     - Seven BUFx8 stages and one fanout-of-four INVx1 stage get 11.54% where a delay-weighted bound gives 4.45%.
     - Not changed, because the specification sets the largest class bound among a path's stages.
     - ``tests/test_paths.py`` (a mixed path takes the largest committed bound).
   * - 9
     - A relative playback part can exceed the limit on an arc that meets its 2 ps floor.
     - low
     - INVx1 at 5 ps and 1 fF takes 5.87 ps, so a 1.2 ps error passes the arc bound but is 20%.
     - Not changed. Such a point stops the run with its name, so it cannot pass a path wrongly. The worst point today is 8.09% (1.26 ps on 15.6 ps).
     - ``tests/test_paths.py`` (a bound past 20% stops the run).
   * - 10
     - Leaving out the eight-stage fanout-of-four chain hides a missed gate.
     - high
     - Exact tables give -10.23% on eight INVx1 at fanout four from 5 ps, and the runner gives -11.0% on the project's Liberty. INVx1 has no ``when`` arcs, so the written capacitance causes it.
     - Every measurement is driven with the kit's pre-driver edge (``PreDriver20.5``), whose slow tail stands for the real edge that the short table slew leaves out. The written capacitance stays charge up to the delay threshold.
     - Covered: ``fo4_eight_5_rise``, ``fo4_eight_5_fall``, ``fo4_eight_10_rise``, ``fo4_eight_10_fall`` and ``fo4_eight_5_wire`` are committed gated cases. ``make report`` (2026-12-20) gives -2.80%, -2.91%, -2.08%, -2.22% and -2.43% on the project's Liberty, against -11.01%, -11.15%, -10.41%, -10.55% and -10.68% on the ramp build.
   * - 11
     - The README did not say whether paths through the ``when``-arc slew of OpenSTA stay gated.
     - low
     - OAI21xp5 B at 80 ps into 11.5 fF: 147.9 ps with A1 = 1, A2 = 0 against 113.7 ps with A1 = A2 = 1.
     - They stay gated, and the README says so. Since the disables of finding 3 they are timed on the tied state's arcs.
     - ``tests/test_paths.py`` (the slew of the tied state's arc, with and without the disables).

Review of the slew axis
-----------------------

Path stages of the six R cells reach 464.5 ps by the tables, past the kit's largest slew index of 320 ps, and three XNOR2xp5 slew models missed 5% or 2 ps there. The proposed change added one slew at twice the kit's largest index (640 ps) to every slew axis. A fresh reviewer was given the requirements, the plan and the proposal, and made 534 ngspice runs and one OpenSTA run.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - A fixed top does not cover the slews that FAx1 stages reach.
     - high
     - Three FAx1 CON stages, each driving 46.08 fF and four FAx1 B pins, rise with slews of 865.3, 914.3 and 917.1 ps (ngspice, R, TT).
     - The top followed the stage reach, raised where the refined tables reached past it, up to 1490 ps with FAx1 (review of FAx1). Since the fourth review of the plan the tables end at ``max_transition`` and such a stage is refused.
     - ``make lib`` (2026-12-21) and the refused cases in ``make report`` (fourth review of the plan, finding 3).
   * - 2
     - The top does not cover the SS corner either.
     - medium
     - INVx1_R at 48.04 fF with the SS model card rises in 704.5 ps from a 320 ps input.
     - The tables end at ``max_transition`` at every corner, and a case past it at SS is refused. The cases that name SS must keep the rules there.
     - Open with the SS corner, whose row in ``signoff/pending`` names it.
   * - 3
     - The interval from 320 to 640 ps needs refinement, which puts a fitted row near the largest stage slew.
     - medium
     - Bilinear values from 320 and 640 ps missed the 452.5 ps centres by up to 3.19% (INVx1 rise delay at 16.29 fF) against the 2.5% limit. The build with 640 ps added a 452.5 ps row to most arcs, and the wider fitting range put INVx1's fall delay error at 56.6 ps and 0.86 fF at 8.63% (8.09% before), so the inverting path bound measured 15.24%, past its committed 15%.
     - The top is 1.5 times the kit's largest index (480 ps at TT). No arc needed a refinement row between 320 and 480 ps, the midpoint 391.9 ps is played back as an unseen point, and the largest stage slew (472.2 ps) lies inside the axis.
     - ``make models`` and ``make report`` (2026-12-20): every arc within its bound, path bounds 14.69% (inverting), 3.98% (buffering) and 9.62% (parity) within 15%, 4% and 10%. Open again with the kit's driver edge: path stages now reach 504.5 ps, past the 480 ps top, and every arc stays within its bound there (``signoff/pending``, ``plan:grid:slew_axis_top``).
   * - 4
     - The extra row costs characterisation time, and the band above the largest stage slew is paid for but not used.
     - medium
     - The 640 ps row took 5.22 s against 2.53 s for an average row of XNOR2xp5 A to Y (B low), and stages reach about 472 ps.
     - The top at 480 ps. ``make lib`` took 32.3 core-minutes against 27.6 without the row, on 8 cores.
     - The two-core CI minutes in the README.
   * - 5
     - The evidence came from a probe with no refinement, and the fit's margin at the top comes out of the middle of the range.
     - medium
     - The probe's XNOR2xp5 B to Y (A low) rise slew was at 0.98 of its bound, and only XNOR2xp5 got the added row.
     - Full builds with refinement at both tops on all six cells. At 480 ps the worst ratios are 0.58 (inverting slew), 0.48 (buffering delay) and 0.97 (parity slew, XNOR2xp5 B to Y with A low, rise, at 95.1 ps).
     - ``tests/test_models.py`` playback gate.
   * - 6
     - The header keeps ``default_max_transition`` at 320, below the new top.
     - low
     - OpenSTA's max slew check flags three INVx1 stages at 46.08 fF from a 464.5 ps input (442.0, 429.6 and 427.4 ps against 320).
     - The header is written back as shipped. signoff ``liberty`` reads the library with tables to 480 ps without a finding.
     - signoff ``liberty`` in CI (28 of 28 items on 2026-12-20).
   * - 7
     - The measured reason for the inverting class bound moves inside the table.
     - low
     - Below 320 ps the worst inverting slew against 5% or 2 ps is OAI21xp5 B to Y (A1 low, A2 high) rise at 56.6 ps and 4.84 fF.
     - The README gives the reason from the new playback: 43 of 3552 inverting slews past 5% or 2 ps, at most +5.82% (+2.91 ps) at that point.
     - ``make models`` (2026-12-20).

Third review of the plan
------------------------

The third review took the plan's second change (the kit's driver waveform for every measurement, the extended slew and load axes, the FF and SS corners, DFFHQNx1 and the CI sample). Its probe before the change had measured the driver waveform itself: eight INVx1_R at fanout four with no wire read -11.1% from a 5 ps edge on ramp tables and -2.7% on pre-driver tables in OpenSTA. The driver waveform is built, and the runs that cover it are in the path runner review's finding 10 and in the review below. The axes, the corners and the flip-flop are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - The CI sample cannot pass once it holds a corner that its other cells lack.
     - high
     - signoff judges every listed cell at every corner of a configuration, so INVx1_R at FF and SS in ``signoff/sample.toml`` makes the other sample cells fail their ``present`` items.
     - ``signoff/sample.toml`` stays at TT, and ``signoff/sample_corners.toml`` holds INVx1_R alone at FF and SS.
     - Open with the FF and SS corners (``signoff/pending``).
   * - 2
     - Probes in which the flop does not capture stop the bisection with an error.
     - high
     - DFFHQNx1_R at TT, 0.72 fF on QN: D falling 28 ps after CLK leaves QN at 2 mV, and the ``meas`` of QN's crossing fails.
     - A constraint probe is judged by QN's level at a fixed time after CLK.
     - Open with DFFHQNx1 (``signoff/pending``).
   * - 3
     - Setup and hold could only come out at zero or above.
     - high
     - Hold of D rising (320 ps) against CLK (5 ps) is about -17 ps on the plain netlist (the kit gives -19.5 ps).
     - Bisect a signed offset over a bracket widened by count until it splits.
     - Open with DFFHQNx1 (``signoff/pending``).
   * - 4
     - OpenSTA ignores the CLK slew on a path that starts at a flop.
     - high
     - The shipped library read DFFHQNx1_R's CLK to QN at 42.93 ps with ``set_input_transition 320`` and 87.51 ps after ``set_propagated_clock``.
     - The path script sets the clock's transition to the case's slew.
     - Open with DFFHQNx1 (``signoff/pending``).

Review of the changes for the kit's driver edge
-----------------------------------------------

With every measurement driven by the kit's pre-driver edge, the old model form and runner missed three gates: the inverting path bound measured 29% (INVx1 fall played back +13.28% at 28.3 ps and 0.86 fF, and ``fo4_edge_80`` +15.87% on the effort model), the buffering bound 4.30% against 4%, and ``xnor_chain`` +12.01% on the project's Liberty. The proposed fixes were a slew term bent on the input slew itself, a dip of the held delay line at small loads, effort slews at the written capacitance, OpenSTA disables on the arcs of other tied states, and charge integrals that start before their edge. A fresh reviewer was given the requirements, the plan and the proposal with a snapshot of the build, and made 27 ngspice runs and about 95 OpenSTA runs.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - The arc match of the disables fails on AOI22xp5.
     - high
     - OpenSTA names a three-term condition with its own grouping (``(A2*!B1)*!B2``), so a comparison of names without spaces found no arc, and 19 of 37 cases stopped.
     - Conditions are compared as sets of literals, with spaces and parentheses taken out.
     - ``make report`` (2026-12-20) runs all 41 cases. ``tests/test_paths.py`` refuses a tied state that matches no arc.
   * - 2
     - The linear library's slope no longer means the slope at the reference slew.
     - medium
     - INVx1 fall: k = 0.455, but the model's slope at the reference slew is 0.303 at one standard load and 0.272 at 0.72 fF.
     - ``slope_rise`` and ``slope_fall`` are the delay's slope at the reference slew and one standard load.
     - ``tests/test_fit.py`` (the slope at a slew and load against a difference of the term and its closed-form derivative).
   * - 3
     - The parity bound did not cover legal parity-only paths.
     - medium
     - XNOR2xp5 entered at B with A low and no wire, from 5 ps: +7.11% at fanout two and +6.95% at fanout four on the effort model, past the 5.06% measured.
     - Both chains joined the parity calibration cases.
     - ``make report`` (2026-12-20): the parity bound measures 9.30% against the committed 10%.
   * - 4
     - The disables change what the OpenSTA gate measures, and the shipped run kept the merged slews.
     - medium
     - Without the disables ``xnor_chain`` reads +12.01%, and the shipped XNOR2xp5, AOI22xp5, MAJx2 and OAI21xp5 B also carry ``when`` arcs.
     - The disables apply on every library, a pin with default arcs alone keeps them, and the README says what OpenSTA 3.1.0 gives without them.
     - ``tests/test_paths.py`` (both ways on OAI21xp5 B) and ``make report`` (2026-12-20, shipped ``xnor_chain`` +49.44% against +63.11% before).
   * - 5
     - Two listed misses now pass, which fails a strict ``xfail``.
     - low
     - The slope second simulation gives 0.2575 against 0.2616 (-1.6%), and OpenSTA's OAI21xp5 B slew equals the tied state's arc.
     - Both are ordinary tests now.
     - ``tests/test_models.py`` and ``tests/test_paths.py``.
   * - 6
     - The dip is not determined below the first load.
     - low
     - On INVx1 fall's reference row a dip load of 0.2, 0.37 or 0.7 fF fits equally well, and at 0.25 fF those fits read 1.46, 4.71 and 5.55 ps against 4.85 ps in ngspice. A dip load of 0.1 fF took a 625 ps dip.
     - The dip load may not fall below a third of the first load. Path loads stay at or above the first index.
     - ``tests/test_fit.py`` (a table whose dip fades far below its first load is fitted with the dip load at its bound). The load axis down to one pin is open (``signoff/pending``).
   * - 7
     - tau, g and p no longer give the delay without the dip.
     - low
     - INVx1 fall at h = 4: tau (4 g + p) = 8.947 ps against 8.720 ps in ngspice (+2.6%), and 8.715 ps with the dip.
     - The hand check includes the dip, and the README says that p leaves it out.
     - ``tests/test_models.py`` (8.715 ps against 8.720 ps).
   * - 8
     - Some playback points lie past the slew axis.
     - low
     - Path stages reach 504.5 ps against the 480 ps top. INVx1 probes at 504.5 and 560 ps stay within -2.2% to +1.2% on delay.
     - The slew axis now ends at the stage reach rounded up (510 ps at TT), see the review of the axes that reach every stage.
     - ``make`` and ``make models`` (2026-12-20): the refined tables reach 505.7 ps, inside the 510 ps top, and every arc is played back at the 494.8 ps midpoint of the last interval.
   * - 9
     - The charge integral's lead is not the whole story, because the timestep moves the charge as much.
     - low
     - At the reference slew the lead changed nothing. A 1 ps step gives 0.53% less rise and 0.47% less fall charge than 0.1 ps.
     - The README gives the slew-dependent case that the lead fixes (0.55% between slews 0.02 ps apart in the reference runs) and the step's share of the charge.
     - None. The timestep comparison judges delays and slews only.
   * - 10
     - The carried effort slews are short of ngspice in fanout-of-four chains.
     - low
     - ``fo4_edge_80`` stage 4: 9.97 ps against 15.89 ps. With slews near ngspice's, stage 2 reads +19%.
     - The README says that the carried slew is not a slew prediction.
     - None.

Review of the axes that reach every stage
-----------------------------------------

The proposal started every load axis at the smallest input pin of the cells built together, ended every slew axis at the stage reach found from the grid run, played the models back against the grid run's own midpoints, and refused a path stage below the written first load. A fresh reviewer was given the requirements, the plan and the proposal with the build of the time, and made about 25 ngspice runs and no OpenSTA run. With the new axes and the fits as they were, the buffering path bound measured 5.31% against its committed 4% (``make report``, 2026-12-20), because a delay fit weighed by 5% or 2 ps left BUFx8 A fall at 7.071 ps and 2.575 fF 3.59% low, inside the 2 ps floor. The delay fits now weigh relative error alone, and the bound measures 3.91%. A floor of 0.5 ps for every fit gave 3.83% for buffering but 10.24% for parity, and 1 ps gave 4.07% and 9.99%, so neither was kept.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - A reach extrapolated from the kit's last slew interval lies below the reach of the refined tables.
     - high
     - A line from 160 to 320 ps gives 491.42 ps (AOI22xp5 B1 to Y with A2 and B2 high, rise), so the top is 500 ps, but the refined tables reach 505.0 ps and the build stops.
     - The grid run holds a probe at 1.5 times the kit's largest slew (480 ps), so the reach is extrapolated over a short stretch. The top came out at 510 ps.
     - ``make`` (2026-12-20) and ``tests/test_characterise_units.py`` (refined tables past the top stop the build).
   * - 2
     - The probe is not enough at SS.
     - high
     - At SS the grid run gives a reach of 829.3 ps and a top of 830 ps, but AOI22xp5 B1 into 25.0 fF rises in 849.8 ps from 830 ps, and stages settle at about 857 ps.
     - The probe and the top are gone, because the tables end at ``max_transition`` at every corner (fourth review of the plan).
     - ``tests/test_characterise_units.py`` (the axes end at the design rules).
   * - 3
     - The axes depend on which cells are built together.
     - medium
     - XNOR2xp5 built alone starts at 0.40 fF and refuses both ``light_xnor_maj`` cases, and INVx1 built alone ends at 490 ps while stages reach 505 ps.
     - ``make`` keeps the first load and the top in ``build/axes/<corner>/<flavour>.json``, and a build of some cells with ``KEEP_AXES=1`` takes them from there and refuses a cell the file was not set with. The fault builds of OAI21xp5 and XNOR2xp5 use it. Since the review of FAx1 only a build of the whole library sets the axes, in the committed ``axes/<corner>/<flavour>.json``, and every build of a part of it takes them without a flag.
     - ``tests/test_characterise_units.py`` (kept axes run the same points as the build that set them; a cell the file was not set with, a missing and a garbled file are refused). ``make cells CELLS="OAI21xp5_ASAP7_75t_R XNOR2xp5_ASAP7_75t_R" KEEP_AXES=1`` wrote the same two files from the cache in 5.6 s (2026-12-20).
   * - 4
     - The 1 ps step misses the timestep comparison's own bound at the new first load.
     - medium
     - At 5 ps and 0.23 fF the MAJx2 rise transition is off by +0.231 ps (+5.91%) and the BUFx8 fall transition by +0.220 ps, against 0.5% or 0.2 ps, because the comparison takes its loads from the kit's index.
     - Open. The comparison must run on the written axes and the step be chosen again.
     - Open.
   * - 5
     - A light case through a cell left out of the library stops the report.
     - medium
     - With MAJx2 left out, ``light_xnor_maj_fast`` stops with "load 0 fF is below the first load index of XNOR2xp5".
     - ``check_loads`` passes over a stage whose driver or loads are not written, because that path is blocked.
     - ``tests/test_paths.py`` (a light stage of a cell left out is passed over).
   * - 6
     - A cell left out on a rebuild keeps its old record.
     - low
     - ``make models`` stops with "build/midpoints/tt/MAJx2_ASAP7_75t_R.json is missing: run make lib", because the old ``.json`` stays.
     - The record is removed with the ``.lib`` and the midpoints.
     - Not tested on its own.
   * - 7
     - The reach stopped when a stage added under 0.5%, below what the eighth stage sees.
     - low
     - Transition 0.45 s + 270 gives 489.49 ps and a top of 490 ps, while the eighth stage sees 490.27 ps.
     - The reach is the input slew of the eighth stage, the last a case may hold.
     - ``tests/test_grid.py`` (the reach equals the eighth stage's input from a stage-by-stage loop in the test).
   * - 8
     - The rounding of the top and the first load can land on the wrong side.
     - low
     - ``axis_top`` of 490 (1 + 4e-13) gave 490, and ``first_load`` of 0.23 (1 - 4e-13) gave 0.23.
     - One more step after rounding where it lands on the wrong side.
     - ``tests/test_grid.py`` (rounding never lands on the wrong side).
   * - 9
     - A table that is not finite was caught or passed over by arc order.
     - low
     - ``[bad, good]`` raised an error while ``[good, bad]`` returned 398.75 ps.
     - Every value is checked before the largest is taken.
     - ``tests/test_grid.py`` (a garbled table in either order).
   * - 10
     - The README named the wrong smallest pin.
     - low
     - The smallest written pin is OAI21xp5 A1 fall at 0.2348 fF, not AOI22xp5 B1 rise at 0.2355 fF.
     - The README names OAI21xp5 A1.
     - The first load is 0.23 fF either way.

Review of FAx1
--------------

FAx1 raised the R library's slew top from 510 ps to about 1490 ps, so the first build of the whole library with it stopped when its refined tables reached 1486 ps (FAx1 CI to SN with A and B low, rise transition) past the 1370 ps that the grid run had set from its probe. The same build ran one refinement round of FAx1 CI to SN (A = 1, B = 0) on one core for 12 minutes, because an arc's round was one section, and that arc missed its midpoints in every round, because SN's fall transition jumped where a shoulder of the edge passed 90% of the supply. The proposal measured each output edge on its final passage, cut sections into whole slew rows, raised the top to the refined reach, took the axes of the whole library in every partial build, doubled a path's transient window where a stage had not settled, and ran in CI only the cases whose cells the sample holds. Two fresh reviewers were given the requirements, the plan and the proposal, and made about 30 and 70 ngspice runs. Neither ran OpenSTA on the project's FAx1, because no FAx1 Liberty was written yet. Findings that both made are one row.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - CI would characterise the whole library.
     - high
     - In the reviewer's copy, which took the Makefile but not ``.ci/run``, ``make -n lib`` named all seven cells.
     - Not reproduced on the committed tree. ``.ci/run`` exports ``SCOPE=SAMPLE`` for every step, and the fault builds of ``signoff/sample.toml`` merge with ``SCOPE=SAMPLE``.
     - The two-core CI run in the README's CI section, whose characterise step names six cells.
   * - 2
     - SN slows with a load on CON that the SN tables leave out.
     - high
     - Where CON switches, SN follows it. A to SN (B = 1, CI = 0) at 20 ps and 1 fF rises in 24.43 ps with CON open and 32.09 ps with one FAx1 CI pin (0.686 fF) on CON, +31.4%. Where CON holds (B to SN with A and CI low), 2 fF on CON moves SN by -1%.
     - Open. The plan sweeps each output alone with the other unloaded. The kit's shipped SIMPLE library holds SN arcs whose ``related_pin`` is CON, so that OpenSTA times SN from CON's own arrival and transition (58.40 ps at s2/SN with 2 fF on CON against 49.43 ps open, in the second reviewer's run on the shipped library). The project does not characterise such arcs yet. No committed case takes SN where CON switches with CON loaded, and ``fa_sum_con_loaded`` loads CON where it holds.
     - ``tests/test_full_adder.py`` (a listed miss for the switching state, and a passing test for the holding state). The row ``plan:paths:FAx1_ASAP7_75t_R/SN_with_CON_loaded`` in ``signoff/pending``.
   * - 3
     - After a raise the library's tables held the old top, which a build on the library's axes lacks.
     - medium
     - On the planted tables of the unit tests the library ended ``[5, 11, 20, 80, 120, 270, 290]`` and a build on its axes ``[5, 11, 20, 80, 120, 186.5, 290]``.
     - Each raise refines again from the grid run alone with the new top, so both builds ask for the same points in the same sections. Keeping the first pass's points gave the same axes, but FAx1 built alone on the library's axes then differed from the library's tables by up to 0.35%, because a point's second edge depends on the point before it in its section.
     - ``tests/test_characterise_units.py`` (a raised top, and a build on the library's axes that gets the same slews and loads and asks for the same points after the grid run).
   * - 4
     - The final passage moves the jump of SN's fall transition into a narrow band rather than removing it.
     - medium
     - CI to SN (A = 1, B = 0) at 0.23 fF: 10.57 ps at 10 ps, 16.04 ps at 11 ps and 10.99 ps at 12 ps, where the shoulder comes back to just 0.630 V. First crossings give 16.22 ps at 10 ps. Over all 18 arcs at 12 points the two readings differ only on CI to SN with A and B different, falling, at small slews and loads, by up to +91% (CI to SN with A = 0, B = 1 at 5 ps and 0.23 fF, 8.59 ps against 16.43 ps). The INVx1 after such a shoulder took 4.27 ps in ngspice, 5.16 ps from its table at the final-passage slew and 6.2 ps at the first-crossing slew.
     - Closed by the edge a tran. The shoulder came from inner nodes still settling after the rising edge of the same run. From the operating point the first and last crossings of 0.63 V coincide, and the fall transition at 0.23 fF reads 8.99 ps, 9.01 ps and 9.02 ps at 10, 11 and 12 ps.
     - ``tests/test_full_adder.py`` (the fall transition follows the input slew within 10%, no longer a listed miss). ``make lib`` (2026-12-21).
   * - 5
     - No cell outside the library could be built.
     - medium
     - DFFHQNx1 with the seven cells stopped with "was set without DFFHQNx1_ASAP7_75t_R".
     - A cell outside ``characterise.LIBRARY`` is refused with a message that names the list to add it to, so that it joins the build of the whole library.
     - ``tests/test_characterise_units.py`` (a cell outside the library).
   * - 6
     - A stale axes file goes unnoticed.
     - low
     - A file with the seven cells and a top of 510 ps returns ``(0.23, 510.0)`` to the sample, whose own reach is about 505 ps.
     - A partial build still stops when its refined tables reach past the library's top, and ``make test`` on a build of the whole library requires the committed file to equal the axes that the build wrote. CI, which holds no FAx1, cannot find a top too low for FAx1.
     - ``tests/test_build.py`` (the committed axes against the build's, on the whole library).

   * - 7
     - The load on a stage's other output was unbounded.
     - low
     - A case with 5000 fF on CON passed ``parse_case`` and ``check_case``.
     - ``check_case`` refuses a load on the other output that is negative or past the cell's largest load index, as it does a wire.
     - ``tests/test_paths.py`` (loads just inside and just past the index).
   * - 8
     - The CI sample at FF and SS needs the axes of a whole library at that corner.
     - low
     - ``given_axes`` refuses INVx1_R alone at FF, because ``axes/ff/R.json`` is missing.
     - Open with the corners. Their rows in ``signoff/pending`` say that a build of the whole library at the corner must come first.
     - Open.

The reviewers found these sound. FAx1 CI to SN (A and B low) at 50 fF rises in 1275.5, 1290.2, 1340.6, 1423.3, 1492.1 and 1610.9 ps from 320, 480, 800, 1200, 1500 and 2000 ps, a slope of at most 0.24, so the stage chain settles at about 1489.8 ps and the raised top converges in one raise. Doubling the window three times from 31.6 ps gave the same arrivals as the normal run (61.24 against 61.23 ps). A straight line in load fits A to SN and CI to CON within 1.2% from 1 to 46 fF. The SN load moves CI to CON at 40 ps by less than 0.1% from 0 to 4 fF. ``outside_build`` names the FAx1 cases, and every committed case passes ``check_case``.

Review of the delay term for the raised top
-------------------------------------------

With the slew top at 1490 ps the plain bend played MAJx2 B to Y (A * !C) rise back at -3.28% (391.9 ps, 115.2 fF), so the buffering path bound measured 4.87% against its committed 4%, and FAx1 CI to SN (!A * !B) fall missed its own 5% at -6.35%. The proposal gave the delay term a load exponent q on the bend and a second slope k2 s c2 / (C + c2) that fades with load, and kept the slew surfaces as they were. A fresh reviewer was given the requirements, the plan's section and the proposal with the build, refitted all 94 models from the tables, replayed the effort model on the path cases and made one ngspice run of six points.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - The parity path bound still fails.
     - high
     - FAx1 CI to SN (!A * !B) rise plays back at -2.65% (269.1 ps, 6.85 fF) and ``xnor_fanout_two`` reads +7.68% on the effort model, 10.33% against 10%.
     - The exponent's upper limit went from 3 to 8, which brought XNOR2xp5 from 2.40% to 2.29%. An arc whose played-back delay error lies past its class's committed bound less the class's worst calibration error is kept out of the effort model and the linear library by ``make report`` and must stand in ``signoff/pending``. FAx1 CI to SN with A and B low (2.65%) and high (2.59%) are kept out, and the parity bound measures 9.97%.
     - ``tests/test_paths.py`` (an arc just past its margin in either order, and the kept-out arc's paths). ``make report`` (2026-12-20). ``tests/test_models.py`` requires each kept-out arc on the list.
   * - 2
     - The buffering bound passes by 0.04%, and every buffering delay fit has q at its lower limit of 0.2.
     - medium
     - 2.04% played back plus +1.92% on ``buffer_chain`` is 3.96%. A lower limit of 0 gave 1.99% for buffering but 2.56% for XNOR2xp5.
     - Open. The limit stays at 0.2, and the margin is stated in the README.
     - ``make report`` measures the bound on every run and stops past 4%.
   * - 3
     - Large terms cancel at long slews.
     - medium
     - At 1490 ps and 0.23 fF XNOR2xp5 A to Y (B) rise has +59.7 ps from the bend and -40.7 ps from the second part, for 29.2 ps. The term falls linearly past the top.
     - No stage slew lies past the top, which the stage reach sets, so the models are not read there. Where the delay falls with slew (three arcs), the tables fall too.
     - ``tests/test_models.py`` plays every arc back up to the reach.
   * - 4
     - Some second parts sit at their limits, and two columns change meaning.
     - low
     - Six arcs have c2 at 0.001 fF and twelve above 1000 fF. ``second_slope`` holds k2 relative to k, and ``bend_ff_per_ps`` is in fF^q per ps once q is not 1.
     - The README names the form the columns belong to. Not reparameterised.
     - None.
   * - 5
     - ``slope_rise`` and ``slope_fall`` of the linear library stray from the tables.
     - low
     - FAx1 CI to SN (!A * !B) rise: 0.3132 from the model at 12.11 ps and 0.9909 fF, 0.2668 from a quadratic through the 10, 12.1 and 20 ps rows. 22 of 94 edges differ by more than 5% and 4 by more than 10%, against 29 and 9 with the plain bend.
     - Open. OpenSTA does not read the slope, and one point is checked against a second simulation (OAI21xp5 B).
     - ``tests/test_models.py`` (the slope of one arc, within 5%).

The reviewer found these sound. The term is exactly zero at the reference slew for every model and load from 0.23 to 100 fF. Delay never falls with load over 600 slews from 5 to 1490 ps and 400 loads up to 1.25 times the last load index. Against bilinear table values at thirds of every interval (55,328 points) the new models stay within 5% (worst +4.03%, INVx1 rise at 53.3 ps and 0.511 fF), where the plain bend strayed past 5% at 150 of them. At six ngspice points off the grid and the playback points the new models land within 1.9%, where the plain bend missed by up to 7.4%.

Fourth review of the plan
-------------------------

The fourth review took the plan's third change: tables that end at the kit's design rules (``max_transition`` of 320 ps on every input pin, ``max_capacitance`` on every output) instead of at the largest slew a stage can reach, path cases that are refused when they break those rules, one output edge a tran from a checked operating point, and the timestep chosen on the written axes. The design rules, the refused cases, the edge a tran and the timestep are built, and finding 4 belongs to the flip-flop.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - An edge that starts from the DC operating point can start from a false point.
     - high
     - XNOR2xp5_R at TT with A = B = 1: the operating point gives Y = 8.24e17 V with no warning, where a ``.nodeset`` of Y at its rail gives 0.700 V.
     - Each output gets a ``.nodeset`` at its expected rail, and every run reads its outputs and its supply current at time 0, which must lie within 2% of the truth table's rails and under 1 µA per cell. A failing point stops the build with the cell, arc, point, vector and figure named, and is not cached.
     - ``tests/test_operating_point.py`` (XNOR2xp5_R A falling with B = 1 starts on Y's rail and gives an edge, and a copy that holds the outputs on the wrong rail through ``.ic`` is refused with the named error). ``tests/test_operating.py`` (currents just under and just over the bound, rails just inside and outside the band, a missing or non-numeric value). ``make lib`` (2026-12-21).
   * - 2
     - A load on FAx1's CON slows SN past its tables on arcs that switch CON.
     - high
     - A to SN with B = 1 and CI = 0 from a 20 ps edge with 1 fF on SN: 24.41 ps with CON open, 35.21 ps with 1 fF on CON.
     - ``max_capacitance`` is checked on each output pin on its own, and a case that loads an output which drives gates inside the cell and switches on the timed arc is refused. ``refused_sum_with_loaded_carry`` is committed, marked refused.
     - ``tests/test_paths.py`` (a switching, loaded CON is refused and an open or holding one is kept, two outputs with unequal loads in both orders, the marked case). ``make report`` (2026-12-21) refused it before simulation.
   * - 3
     - Most committed cases break the new rules, and the largest load index is never a legal stage load.
     - high
     - 18 of 52 cases put more than ``max_capacitance`` on an output, and the slower edge from a 5 ps input at ``max_capacitance`` is 395 to 408 ps at TT.
     - ``generate.py`` draws a stage's whole load up to the load whose output edges stay within 0.8 of ``max_transition`` on the project's tables from a 320 ps edge, and the eight hand-written stages that broke a rule were lowered to the same limit. A case meant to be refused is marked, and the run stops on a refused case that is not marked.
     - ``tests/test_paths.py`` (loads and slews just under and just over each limit, an unmarked refused case and a marked case that keeps every rule both fail, the committed marked cases are refused for their rule). ``make report`` (2026-12-21) refused the three marked cases and no other.
   * - 4
     - A clock arc cannot start from the DC point with CLK low.
     - medium
     - DFFHQNx1_R at TT: with CLK low the slave already holds D, so QN never switches.
     - A CLK to QN run starts with D at the old value and switches D a fixed settle time before CLK.
     - Open with DFFHQNx1 (``signoff/pending``).
   * - 5
     - A stage that drives one pin gives the next stage a slew below the slew axis.
     - medium
     - INVx1_R at 0.23 fF gives 2.83 ps at TT, under the kit's first slew of 5 ps, and extrapolating the 5 to 10 ps interval down to 2.5 ps missed ngspice by -8% to -17.5% in delay.
     - The slew axis starts at the smallest output transition that any arc gives at the first load, rounded down, set by the whole library's build.
     - ``tests/test_grid.py`` and ``tests/test_characterise_units.py`` (the first slew is set by the smaller of two transitions in both orders). ``make lib`` (2026-12-21) and the light-stage cases in ``make report``.

Review of the design-rule range
-------------------------------

A fresh reviewer was given the requirements, the plan and the change that ends the tables at the design rules and refuses path cases past them, with the build of the whole R library at TT, and made 10 single ngspice points, 3 path decks and 12 OpenSTA runs. Every finding below was fixed or is open with the part named.

.. list-table::
   :header-rows: 1
   :widths: 4 20 8 24 24 20

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - 1
     - A first slew rounded down to one digit is undercut at FF.
     - high
     - INVx1_R at FF and 0.23 fF falls in 2.497 ps from a 5 ps edge, so the first slew came out at 2 ps, and from a 2 ps edge it falls in 1.85 ps, under the axis start. L at FF falls in 1.634 ps from 2 ps.
     - The first slew is rounded down to two digits and lowered, by at most eight runs of every arc at the first load, until a stage driven at it gives no shorter edge. R at TT settled at 2.2 ps.
     - ``tests/test_characterise_units.py`` (the first slew is lowered until it settles, a first slew that never settles and one undercut by the refined tables stop the build). ``make lib`` (2026-12-21).
   * - 2
     - The marked ``max_transition`` case was refused by OpenSTA alone.
     - medium
     - Its path carried INVx1's fall, 318.77 ps in ngspice, and OpenSTA refused it for the rise it does not carry (393.66 ps).
     - The case now enters on a falling edge, so the path carries the rise.
     - ``tests/test_paths.py`` (the marked case is refused by ngspice and by OpenSTA). ``make report`` (2026-12-21): 393.3 ps in ngspice.
   * - 3
     - A fanout cell that is not written escaped the ``max_capacitance`` check.
     - medium
     - An INVx1 stage with a 45.5 fF wire and one FAx1 A pin was refused at 46.72 fF with FAx1 written and kept with FAx1 left out. OpenSTA's ``-violators`` list also leaves out a small excess (46.33 fF and 47.05 fF on INVx1).
     - A pin of a cell that is not written counts at its shipped capacitance in the check before simulation.
     - ``tests/test_paths.py`` (a pin of a cell left out counts at its shipped capacitance).
   * - 4
     - CI judged refusals only for the cases inside its sample.
     - medium
     - With the five-cell sample 30 of the 55 cases were never checked in CI, ``refused_sum_with_loaded_carry`` among them.
     - Every committed case is checked before simulation, also where the build does not hold its cells, and an unmarked case refused there stops the run.
     - ``tests/test_paths.py`` (a case outside the build is judged on its checks before simulation).
   * - 5
     - The documents still described the stage reach, the probe and the 1490 ps top.
     - low
     - The README's Grid and playback text, and the ``ss`` and stage-sum rows of ``signoff/pending``.
     - Rewritten.
     - Not tested.
   * - 6
     - An input pin with no ``max_transition`` was passed over.
     - low
     - A copy of the INVBUF file without the line on its first pin gave 320.
     - Such a pin stops the run with the file and pin named.
     - ``tests/test_kit.py`` (an input pin without ``max_transition`` is named).
   * - 7
     - The generator reads the TT tables alone.
     - low
     - The plan asks for the load limit at every corner a case names.
     - The cases name no corner yet. Open with the FF and SS corners.
     - Open (``zupathcheck:liberty:ss/present`` in ``signoff/pending``).

The reviewer found these sound: ``max_transition`` is 320 ps in R, L and SL at TT, FF and SS, and every output's ``max_capacitance`` equals its cell's largest load index. No unmarked committed case breaks ``max_capacitance``, the first load or the generator's limit, every table slew of those cases (both edges) stays at or under 256.0 ps, and the worst ngspice stage slew is 256.1 ps (``gen_10``). ``generate.py`` writes the 20 cases again byte for byte. On CI to CON (A = 1, B = 0) a load of 0 to 46 fF on SN moves CON's delay by +0.16% and its slew by -6.3%, so a load on SN on a CON path stays allowed. The playback's first slew interval holds its worst error at -3.56% (0.70 of the bound). ``read_checks`` reads OpenSTA 3.1.0's real output for both kinds of violation.
