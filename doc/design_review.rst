Design review table
===================

We keep one row for every failing case that a review of the Larvix plan or the work on a
block has found. Cases DR1 to DR10 and LU.b come from the design review of the Larvix plan
(its findings and its "Also seen" list), DR11 to DR13 from its second round, and DR14 to
DR17 from its third round, with the severity given there. Cases SR1 and SR2
come from the second review of the plan, MX1 and MX2 from the drawing of the matrix,
CX1, ST1 and PC1 from the core and its static bench, SZ1 from the Pelgrom fit and
the sizing, FT1 from the block's settle bench, MT1 and MT2 from two mutation draws
over the project's own checks, SG1 and SG2 from the segmentation study, GB1, OV1 and
RB1 from the envelope model and its ramp bench, HV1 to HV4 from the hand-over views, and
RF1 from a report on the drive of the RF pin. The figures in the failing cases of DR1 to
DR10 are the review's own, from its ngspice probes at schematic
level and on a synthetic RC netlist of both matrices, and none of them was run again here.
The impedances of case RF1 come from that report's runs on the extracted block and were
not run again here either.
Severity is high when a binding row, a fault catch or the CI time limit fails, medium when
a hand-over view or a study fails or a check of ours lacks the test of its verdict, and low
for a stretch row.

The last column names what covers the case in the repository as it stands. A part that is
not built yet is named by its row on signoff/pending, where it stays until the part runs.
"signoff run" is ``signoff run signoff/ampdac.toml`` as ``make test`` runs it in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 30 27

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - DR1
     - A shared VSS resistance lowers every Vgs by the code's current times R and bows the
       transfer curve. Endpoint INL is 63.75 x gm/ID x I_FS x R, about 7.9 LSB per ohm at
       ff, where both matrices sink up to 20.5 mA. DNL hardly moves, so a DNL budget alone
       misses it.
     - high
     - VSS is a TopMetal1/TopMetal2 plane over the matrices with a via stack in every cell,
       and its effective resistance from the pin to every source is budgeted at 20 to 40
       mOhm. The sizing carries the IR term in its INL budget, and the hand INL is printed
       beside the extracted static run at ff.
     - The matrix ampdac_array: a stack of 8 cuts a level and two TopVia1s in every cell,
       TopMetal1 and TopMetal2 planes in stripes with the pin bar on the top edge; drc, lvs
       and pex pass in signoff run. ``make matrix-parasitics`` gives a shared VSS resistance
       of 21.4 mOhm for one matrix ("ampdac_array: the 16x16 matrix", section Results). In
       the core, ``make ir-check`` (run by ``make test`` after signoff run) prints the hand
       INL from the core's shared VSS resistance beside the extracted static run at ff and
       fails outside a factor of 2: 0.076 against 0.101 LSB at 11.24 mOhm, ratio 1.33
       ("ampdac_core: the two-matrix core and its static linearity", section IR check;
       tests/test_ircheck.py). The inl row holds at every corner in signoff run, 0.101 LSB
       at ff. The unit_current row (at most 40 uA a unit) in signoff run.
   * - DR2
     - A bench drawn for CACE carries CACE tokens that signoff cannot read, and a bench
       drawn for signoff gives CACE nothing to substitute.
     - medium
     - Every bench is drawn once in signoff's form. A make target derives the CACE template
       from it, and a test shows that both give the same figure at tt.
     - ``make cace-templates`` (larvix.datasheet) writes CACE's templates from the benches'
       netlists and the datasheet's limits from signoff's configuration.
       ``make cace-check`` in ``make test`` runs CACE on the static bench at tt after
       signoff run and holds dnl_lsb, inl_lsb and min_step_lsb within CACE's printed
       rounding of the plain deck's, and the swept currents within 1e-6 LSB.
       tests/test_datasheet.py: the committed datasheet and templates against a fresh
       write, the tokens, a figure just inside and just past the rounding either way, a
       figure missing on either side, a failing post command, a garbled summary. In CACE
       run RUN_2026-12-21_17-54-22 of ``make datasheet`` (every bench, 52 figures) each
       figure agreed with the sign-off's to the digits CACE prints ("ampdac: the
       datasheet"). "ampdac: the hand-over views", section Datasheet.
   * - DR3
     - On a clean clone the Verilog-A model does not exist when signoff judges it, so the
       ramp row cannot run. A model fitted at schematic level is 2.2 LSB off at code 255,
       and a point-by-point compare reads the latch delay as 1 LSB errors.
     - high
     - The flow extracts the core, characterises it at tt, writes the model's table and
       compiles it before ``signoff run``. The ramp is compared at the end of each code
       period, in a named INTERP mode.
     - ``make envelope-table`` (larvix.envelope) writes the committed table from two
       sweeps of the extracted core at tt. ``make test`` builds the model (``make
       veriloga``) and characterises its run's core again before signoff run, whose rebuilt
       check holds the committed table equal to it. The ramp row in signoff run compares
       the last 1 ns before each bank edge, INTERP high ("ampdac: the envelope model").
       tests/test_envelope.py builds the model with OpenVAF and reads one code's current in
       ngspice; tests/test_ramp.py holds the ramp's figures.
   * - DR4
     - Transient benches and the code ramp on the extracted core overrun the time of CI.
       The first estimate of all benches is about 140 core-minutes.
     - high
     - CI ends within 60 minutes, which is 120 core-minutes on a 2-core machine, and we
       plan for 80. Every bench prints its cost, the ramp is a ``.dc`` of 256 codes plus 16
       code periods of transient, the image bench runs one 200 ns period a mode, and every
       deck saves only what its post script reads. A bench over its share is made cheaper,
       and no row, corner or sample is dropped.
     - .ci/run stops ``make test`` at 60 minutes from its own start with a message and
       prints its wall time (tests/test_ci_limit.py runs a copy past and within a short
       limit). ``make test`` ends with larvix.budget, which prints each bench's runs,
       points, wall time and core-minutes from signoff's run folders, with the total
       against 80 planned on two cores and 60 minutes on each of the machine's cores at
       most (120 on two), and fails past that (tests/test_budget.py); it
       counts the prediction test's own Monte Carlo, the logic's flow (its CPU time) and
       the logic's sign-off (wall time times cores) too. The static deck carries
       ``.options rshunt=1e12``, which takes 0.62 of a sweep's time and moves its curves by
       at most 5.1e-5 LSB ("ampdac_core: the two-matrix core and its static linearity",
       section A cheaper deck). In .ci/run on a clean clone of b4139ab held to two cores:
       static 45 runs 45.9, the halve_msb_segment fault's 5 static runs 7.3, the
       prediction's Monte Carlo 14.2, the logic's flow 1.3 and sign-off 4.8, 73.6
       core-minutes in a run of 2606 s, which held the two cores for 86.9 core-minutes.
       With the block's settle bench, at c805b1b: 3217 s and 92.4 core-minutes (static
       40.8, settle 26.1, the fault's static 7.7, Monte Carlo 12.8, logic 4.9), over the
       plan by the settle bench's share (case DR11). With the image bench too, in .ci/run
       on a clean clone of 4db03a3 on eight cores: 1686 s and 132.7 core-minutes (image
       41.3, static 41.3, settle 26.1), projected 28.0 minutes on eight cores and 70.4 on
       two. That is over 120 core-minutes and 60 minutes on two cores, so larvix.budget
       would fail on a machine of two cores (the block's page, section Budget).
   * - DR5
     - The image gain rests on the delay tau between the banks' copies of a code.
       Transparent latches behind the decoder lose up to 1.2 ns at ss, and the gain falls
       from 14.0 dB at 12.5 ns to 9.7 dB at 11.3 ns.
     - high
     - Edge-triggered banks fed from one registered word, matched clock paths with the
       INTERP select in both, and abs(tau - T/2) budgeted at 0.3 ns. The image bench prints
       tau and the theory gain at that tau.
     - larvix.spectrum holds the theory, and tests/test_spectrum.py checks it against 14.0,
       11.9 and 9.7 dB. ampdac_logic has edge-triggered banks behind two XOR cells of one
       size; its bench checks each bank's edge in both modes, and ``signoff run
       signoff/ampdac_logic.toml`` passes. ``python -m larvix.bank_clocks`` in ``make test``
       gives the bank clocks' difference at three corners and both modes (at most 38.3 ps,
       in the zoh mode at the slow corner, on the logic's page) and fails past 0.3 ns. Row image in signoff
       run: the image bench on the extracted block measures tau from the two banks' half
       steps on OUT and prints the theory at that tau. In the CI run of 4db03a3 at five
       corners the gain was 12.92 to 13.03 dB with tau 12.248 to 12.273 ns, each within
       0.03 dB of its theory ("ampdac: the amplitude DAC block", section Image
       bench).
   * - DR6
     - In INTERP = 1 bank B moves 12.5 ns after bank A, so a step timed to its final value
       takes at least 12.5 ns against a 5 ns limit, whatever the circuit.
     - high
     - Each edge that moves the output has its own target, the value before the next edge
       of either bank, and is timed from its own edge. A two-stair trace with each half
       settling in 1 ns gives 1 ns, and one half at 5.1 ns fails.
     - larvix.settling, the settle bench's post script (tests/test_settling.py): a
       two-stair trace whose halves each settle in 1 ns gives 1 ns, a half at 5.1 ns gives
       5.1 ns and fails the row, the worst of two steps is found in both orders, a trace
       that never settles fails, and a first-order step matches tau ln(step / 0.5 LSB)
       within 1 %. In the interpolated mode the block settles in about 1.1 ns on every
       half step; the row is unmet for another cause, a spike at the falling clock edge in
       the zero-order-hold mode, and stands on signoff/pending (ampdac:spec:settling).
   * - DR7
     - At one aspect ratio the kit's dW and dL terms scale as 1/(WL), like the area term,
       so a refit under the wrong law A/(WL) stays within 1.35x of Monte Carlo and the
       fault passes.
     - high
     - One shared law serves fit and prediction. The fit grid spans W/L by 30x as well as
       WL, the prediction list holds equal-WL arrays at W/L 0.5 and 5, and the fitted A is
       printed beside gm/ID times the kit's delvto parameter.
     - The fit grid of larvix.montecarlo spans WL 0.045 to 13.5 um2 and W/L 0.2 to 60, and
       the prediction list holds arrays at W/L 0.49 and 5 of WL 0.128 um2.
       ``make check-prediction`` (in ``make test``) prints the fitted A times the chosen
       unit's gm/ID beside the kit's delvto parameter times the same gm/ID. The planted
       fault ampdac:faults:pelgrom_area_not_root (A/(WL) in larvix.pelgrom.area_term) is
       caught in signoff run: the A pair falls to 0.183 ("The Pelgrom fit, the unit size
       and the prediction test", section The planted fault). tests/test_pelgrom.py shows
       that the grid tells the two laws apart, and tests/test_prediction.py that the check
       fails under the wrong law on data drawn with the right one.
   * - DR8
     - ``set rndseed`` does not reach the kit's mismatch draws, so one device gave a
       different current in each run, and the fit, the sizing and the fault catch would
       change from run to run.
     - high
     - Every deck of the batch runner carries ``.options seed=N``, and the runner writes
       its own .spiceinit that loads the OSDI files by absolute path. Tests show the same
       seed giving equal currents, two seeds giving different ones, and a deck without a
       seed refused.
     - larvix.spice refuses a deck without exactly one ``.options seed=N`` line and writes
       its own .spiceinit (tests/test_spice.py: same seed equal, two seeds different, no
       seed refused). With the seed in the deck, ``reset`` and ``mc_source`` in one
       ngspice process draw the same sample again, so every sample is a deck of its own
       (seeds 1 to 200 for the fit, 1001 to 1040 for the arrays). signoff sets the seed of
       its own mismatch runs.
   * - DR9
     - The 2.45 GHz bench would take hours a corner on the extracted core, and without
       ``.save`` one run holds 9.6 GB.
     - low
     - Output power from one 6 ns run at code 255, AM/PM from one 40 ns run of 8 codes,
       ``.save v(out)`` only, both at tt.
     - Nothing yet. Open as stretch:pout_2g45 and stretch:ampm.
   * - DR10
     - The prediction test's array Monte Carlo, as full sweeps of 3 sizes and 40 samples,
       run clean and under the fault, costs about 69 minutes on 2 cores.
     - medium
     - One ``.op`` a sample with each unit's drain on its own 0 V source, summed into the
       256-code curve in numpy, and compared once with a full sweep of the same sample.
     - larvix.montecarlo writes one ``.op`` deck a sample with 510 units, each on its own
       0 V source, and larvix.prediction sums the currents into the 256-code curve.
       ``make prediction-sweep`` compared sample 1001 of the chosen array with a 256-code
       sweep of the same deck and seed: 3.7e-4 LSB apart at most, the DNL into code 128
       within 8e-5 LSB; tests/test_prediction.py keeps that sample as test data. A sample
       still costs about 4 s, nearly all of it the kit's subcircuit expansion, so the four
       arrays cost about 11 core-minutes; ``make test`` builds them before signoff run, so
       that the faults check's copies find them built.
   * - DR11
     - The logic's transistors dominate the block's transients: 280 ns of the core took 27 s
       with ideal control sources and 229 s with a stand-in of the logic, so the settle and
       image benches cost about five times the plan's share.
     - high
     - The first block transient sets the table, then the levers in order: rshunt on the
       static sweeps, both modes of a bench in one deck after one warm-up with the
       registers started from ``.ic``, the settle steps packed into one sequence, and the
       cheapest method and step limit that the tight reference accepts. CI prints the sum
       against 80 and 120, and what is still over is named with the part that pays for it.
     - The settle bench runs both modes in one deck of 295 ns with every register started
       from ``.ic`` and one clock of warm-up, on signoff's capacitance-only extraction, at
       gear's default tolerance with a step limit of 5 ns: 369 s at tt on one core
       ("ampdac: the amplitude DAC block", sections Settle bench and Budget).
       larvix.budget prints it in CI's table with the DAC's sign-off time. In .ci/run on a
       clean clone of c805b1b held to two cores: 3217 s, settle 5 runs 26.1 and static 45
       runs 40.8 of 92.4 core-minutes, over the 80 planned by the settle bench's share; the
       levers that gave nothing and the next one are on the block's page. The image bench
       runs both modes in one deck of 505 ns after three clocks of warm-up, one period of
       the tone a mode, by the same method: 5 runs of 41.3 core-minutes in the CI run of
       4db03a3 on eight cores, which puts the sum at 132.7, over the 120 of two cores.
   * - DR12
     - At ngspice's default tolerances a settled current jumped by 4 LSB at a clock edge,
       and the settle figure read the solver's error as 12.5 ns.
     - high
     - The block's transient decks use a method and tolerance shown once against a tight
       reference on the bench's own figure (settle within 0.1 ns).
     - The settle bench at tt on the block's extraction: gear at the default tolerance with
       a step limit of 5 ns gave settle_ns 12.982 against 12.947 for trapezoidal at reltol
       1e-5 with a step limit of 1 ns, and 1.149 against 1.084 ns in the interpolated mode.
       Four looser settings, 24 to 30 % cheaper, read 1.28 to 1.41 ns and missed the spike
       at the falling clock edge that both the reference and gear see ("ampdac: the
       amplitude DAC block", section Method and tolerance). The image bench uses the same
       method: at tt its image_gain_db read 13.025 dB against 12.940 for the tight
       reference, within 0.1 dB (same page, section Image bench). The ramp bench uses it
       too: on its second deck at tt, on the netlist with resistance on VSS and OUT, the
       block's 33 windows lay within 0.0029 LSB of the tight reference's ("ampdac: the
       envelope model", section The method).
   * - DR13
     - A swap of two thermometer lines made in schematic and layout alike passes LVS and
       moves the ramp by under 0.01 LSB, and the turn-on order that cancels the gradient is
       lost unseen.
     - medium
     - A connectivity check in ``make check-layout``: from the block's netlist, decoder
       output k drives exactly the cells that the matrix map puts k-th in each matrix, and
       binary bit b its 2^b cells.
     - larvix.checks.connectivity in ``make check-layout`` (tests/test_connectivity.py):
       the block passes, and tests/faults/swap_thermometer_lines.patch, a deliberate test
       bug that swaps T3 and T5 of bank A in the generators of the block's schematic and
       layout, fails it in a copy and is named line by line. LVS of the swapped copy passes
       (``signoff run --only lvs`` on the copy, once). One line on two segments, a line on
       the other matrix, a moved unit and a missing or garbled netlist fail too.
   * - DR14
     - The model's table comes from the core's extraction, which has resistance on VSS and
       OUT, while the block's benches ran on signoff's capacitance-only extraction. There
       the full-scale current at tt is 10.745 mA against 10.721 mA, 0.57 LSB apart, so the
       ramp row fails by construction.
     - high
     - ``make block`` extracts the block with Magic, resistance on VSS and OUT, and names
       its nets from signoff's own extraction device by device (larvix.layout.pex). It is
       the block's ``extracted`` netlist, so the settle, image and ramp benches all run on
       it. Compared once at tt and 1.08 V on the settle bench, on the layout of 245e7e5:
       settle_ns 1.838 ns against 1.589 on the capacitance-only netlist, feedthrough_lsb
       0.249 against 0.017 (case GB1), 371 s against 369 s of run time. In the CI run of
       2820954 the ramp's transient read 10.7206 mA with both banks at 255, as the core's
       static sweep did, and model_error_lsb was 0.0011 LSB.
     - The ramp, settle and image rows in signoff run on that netlist; tests/test_pex.py
       (another device count, another size, a net that would take two names or whose name
       another net has, a loose net's tie). "ampdac: the envelope model", section Netlist.
   * - DR15
     - The settle method was chosen against a tight reference at tt and 1.2 V, where the
       spike at the falling clock edge was 48 % past the band's edge. Near the band an
       amplitude error of 10 to 30 % would decide the settling row, and that choice could
       not have shown it.
     - high
     - The design's own target is a spike under 0.25 LSB at every corner, half the band,
       and the tight reference runs once at ss and sf at 1.08 V on the design that passes,
       with feedthrough_lsb within 0.05 LSB of the chosen method.
     - The project's row feedthrough (settle.feedthrough_lsb at most 0.25 LSB) in signoff
       run: 0.006 to 0.017 LSB over the five corners in the CI run of 859fc8e. The tight
       reference (trapezoidal at reltol 1e-5, step limit 1 ns) on the changed block read
       feedthrough_lsb 0.0325 at ss and 0.0341 at sf against 0.0173 and 0.0113 for gear,
       within 0.015 and 0.023 LSB. settle_ns read 0.022 ns long at ss and 0.133 ns long at
       sf, the latter past the 0.1 ns met at tt, on the slow side ("ampdac: the amplitude
       DAC block", section The method near the band). On the netlist with resistance on VSS
       and OUT, with 16 VSS straps (case GB1), the tight reference read 0.095 at ss and 0.124
       at sf against 0.063 and 0.082 for gear, within 0.033 and 0.041 LSB; with 8 straps it
       read 0.226 at sf against 0.143, 0.083 apart, where gear at reltol 1e-4 read 0.229.
   * - DR16
     - Core-minutes neither bound nor predict CI's wall time. The two-core runs fit about
       10.4 minutes of serial steps plus 0.467 minutes a core-minute, so 60 minutes falls
       near 106 core-minutes, and on eight cores the longest run and the serial steps set
       the time.
     - medium
     - larvix.budget prints nproc, the run's serial part and its longest single run, and a
       projected wall time for 2 and for 8 cores, and fails when the projection for the
       machine's own cores passes 60 minutes. The plan is 45 minutes on eight cores.
     - larvix.budget at the end of ``make test`` (tests/test_budget.py: projections just
       under and past 60 minutes on 2, 3 and 8 cores, the longest run or the queue's order
       deciding a phase, a phase held to its own runs at once, a missing report, a missing
       or garbled stamp). In the CI run of 859fc8e on eight cores .ci/run took 1446 s; the
       first projection gave 19.3 minutes, since signoff queues the settle runs after the
       static sweeps and runs a fault's sweeps two at a time. Taking each phase's runs in
       their order of start gives 24.0 minutes on eight cores and 59.5 on two for the same
       run folders. In the CI run of 12fc88d .ci/run took 1457 s and the budget projected
       24.2 minutes on eight cores and 59.7 on two ("ampdac: the amplitude DAC block",
       section Budget). The cap on the summed core time is 60 minutes on each of the
       machine's cores, 120 core-minutes on two as before: the next CI run, of 6dd3fe1 on
       eight cores, summed 120.1 core-minutes for the same runs (its runs slower than the
       two before) and failed the fixed cap of 120 in a run of 1554 s. The [[bench]]
       entries are listed longest first, but signoff's queue follows the specification's
       rows, so that order does not reach it.
   * - LU.b
     - A bare array of PCells fails the kit's LU.b rule, because its rows have no
       substrate tie within the rule's distance.
     - high
     - Every unit draws its own ptap1 tie beside the current source.
     - drc of ampdac_unit, of ampdac_unit_tile and of the matrix ampdac_array (324 cells,
       each with its tie) in signoff run.
   * - MX1
     - An edge unit with no dummy of its own geometry beside it etches and stresses unlike
       the inner units. No extraction sees this, so LVS and every simulated row still pass
       when the ring is missing.
     - high
     - A ring of dummies with the unit's devices around the 16x16 cells, with RF and SW at
       VSS. larvix.checks.dummy_ring reads the GDS and fails with "dummy ring" unless every
       edge cell, corners included, has a dummy of the same Activ and GatPoly beside it.
     - ``make check-layout`` and tests/test_dummy_ring.py; the planted fault
       tests/faults/drop_dummy_ring.patch is caught in the faults check of signoff run.
   * - MX2
     - A control line that crosses an RF line couples every code edge into the gates of all
       current sources, so the output glitches and settles late.
     - high
     - A Metal3 VSS strip over every RF line wherever control tracks and jogs pass, tied
       to the VSS pads on both sides. larvix.checks.shields counts control-over-RF overlaps
       with no VSS shape on a layer between them.
     - ``make check-layout`` (0 of 672 crossings unshielded) and tests/test_shields.py;
       tests/test_layout_array.py draws the matrix without shields and sees the check
       fail. ``make matrix-parasitics`` gives 17.5 fF of control-to-RF coupling with the
       shields and 28.3 fF without.
   * - CX1
     - signoff's pex of the core reduces Magic's resistor network by eliminating its inner
       nodes, which on the VSS planes links every cell to many others. One 256-code sweep
       of the core at ff took 207 s on that netlist against 75 s on Magic's own network
       with resistance on VSS and OUT, so the 50 static sweeps of a run would take about
       170 core-minutes, past CI's limit.
     - high
     - The core is signed off on our own Magic RC extraction (larvix.layout.pex, made by
       ``make layout``), given to signoff as the cell's ``extracted`` netlist: resistance on
       VSS and OUT, which carry the static current, and all of Magic's capacitance. signoff
       checks that it is this circuit. It is compared once with signoff's own extraction at
       ff.
     - pex of ampdac_core passes in signoff run. tests/test_pex.py. At ff the two
       netlists give the same curve within 0.0001 LSB and INL 0.10105 against 0.10107 LSB
       ("ampdac_core: the two-matrix core and its static linearity", section The extracted
       netlist).
   * - ST1
     - A segment whose current sources are drawn at the wrong size in the schematic and the
       layout alike passes DRC, LVS and extraction. Only the transfer curve shows it.
     - high
     - The static bench sweeps all 256 codes of the extracted core at every corner, and the
       dnl, inl and monotonic rows judge every step. The planted fault
       tests/faults/halve_msb_segment.patch draws segment T8's current sources at half
       their width in both views.
     - spec rows dnl, inl, monotonic and area in signoff run, all met at 7fb2dab; the fault
       is caught by spec:dnl in the faults check of signoff run, 8.03 to 8.41 LSB at code
       128 over the five corners ("ampdac_core: the two-matrix core and its static
       linearity", sections Results and Planted fault).
   * - PC1
     - The kit's PCell library writes each module to a fixed file in the temporary folder
       and removes it after the import. Two layout generators that start together remove
       each other's files, and one of them stops. In .ci/run at 8fab20f, signoff's faults
       check built two faults side by side and the drop_dummy_ring build failed, which is
       no catch.
     - high
     - larvix.layout.pcells imports the library with a temporary folder of its own for each
       process.
     - tests/test_layout_unit.py loads the PCells beside a stale module file that the
       kit's own path cannot overwrite; it fails without the private folder.
   * - SZ1
     - The first cut assumed gm/ID = 6 /V for the current source. At the unit's bias the
       kit gives 6.97 /V at tt and 1.08 V, so the 1.0/0.6 um unit has sigma_u 3.6 % and
       holds the DNL row at 3.5 sigma, short of the 4 sigma that the sizing asks for.
     - high
     - larvix.sizing takes sigma_u as each candidate's own gm/ID (an operating point at tt
       and 1.08 V) times the law fitted to the single-device Monte Carlo, and keeps the
       current source's W/L at 1.0/0.6 while its area grows: W 1.15, L 0.69 um, 4.15 sigma.
     - ``make size`` (tests/test_sizing.py: just past each row fails, the committed
       sizing.json is what it writes); drc, lvs, pex and the static rows of the resized
       cells in signoff run.
   * - SR1
     - The ramp compares model and block only over codes 120 to 136, where segment T8 alone
       switches. A block whose thermometer lines are swapped in schematic and layout alike
       passes LVS and every row.
     - high
     - The ramp bench runs the extracted block across all 15 segment boundaries, both
       sides of each, and compares the absolute current with the model.
     - The ramp row in signoff run: its transient runs the 32 codes 0, 15, 16, 31 ... 240,
       255 in two decks of 16 and compares 66 windows; tests/test_ramp.py (the codes sit on
       both sides of every boundary, a trace that ends before a code's window fails, the
       worst code is found in both orders).
   * - SR2
     - The banks take opposite clock edges, so tau is one phase of the user's clock. A
       clock high 55 % of its period gives tau 11.25 ns and an image gain of 9.56 dB, and
       0.3 ns of skew on top gives 8.78 dB, against a row of 10 dB (the plan's formula,
       printed by ``python -m larvix.spectrum --duty 0.55 --tau-ns 10.95``).
     - high
     - The block accepts a CLK high 49 to 51 % of its period at the pin, stated in the
       block page's pin table with the tau budget (11.75 dB by theory at 51 % with 0.3 ns
       of skew). Bank B takes a word on the falling edge and bank A the same word on the
       next rising edge, so tau is the low phase and 51 % is the end that shortens it. The
       image page had taken tau as the shorter phase, which made 45 % and 55 % alike; a
       45 % clock in fact gives 24.4 dB. The image bench runs at 51 %.
     - Row image in signoff run, on the image bench with CLK high 51 % at its source (50.99
       to 51.02 % at the pin), met at five corners in the CI run of 4db03a3 ("ampdac: the
       amplitude DAC block", section Image bench).
       tests/test_spectrum.py holds 9.56 and 8.78 dB and that 51 % gives less gain than
       49 %.
   * - FT1
     - In the zero-order-hold mode the falling edge of CLK moves no bank but runs through
       both clock trees. The port buffers that drive the bank lines lay scattered over the
       logic, and their nets to the pins ran beside the clock leaves: A_T[3] and A_T[5]
       each took about 1.5 fF from one leaf and bumped by 14 mV. The spike on OUT, 0.56 LSB
       at ss and 0.60 at sf at 1.08 V, left the band after the step had settled, and the
       settling row read 13.19 and 13.04 ns against 5 ns.
     - high
     - After global placement the flow puts each port buffer of a bank output under its pin
       and fixes it (designs/ampdac/flow/place_outputs.tcl), so the net that drives the
       matrix is a short stub with no clock wire beside it. The settle post script prints
       feedthrough_lsb, and the project's row feedthrough holds it under 0.25 LSB.
     - Rows settling and feedthrough in signoff run, met at five corners in the CI run of
       859fc8e: settle_ns 1.22 to 1.87 ns, feedthrough_lsb 0.006 to 0.017 LSB. ``make
       feedthrough`` (larvix.feedthrough, tests/test_feedthrough.py) prints each line's
       coupling to the clock nets and its bump from a probe at ss, and the hand estimate of
       the spike: 0.58 of the simulated spike on the layout of eafd9ef; after the change
       every line couples at most 0.003 fF to the clock nets ("ampdac: the amplitude DAC
       block", section Clock feedthrough). The logic keeps SIGNOFF PASS in both modes.
   * - MT1
     - A draw of 40 single-point mutations (seed 20261220) over eight of our check and
       measurement modules at 23a6b81 left ten survivors. Six of them, at five places, were
       gaps: the IR check's verdict inverted, the prefix u or p of the extracted netlists
       doubled, a sweep's point count as stop + start, the dummy ring's message naming the
       wrong side, and the half cell height of the pitch fit's first guess changed. The
       other four (the split limit of the shields' layer-map reader, the number of places
       the shields check lists, the placement's cache size and the unit bench's guard on
       equal lengths) change no verdict on the design or on a test's case.
     - medium
     - Tests of each place; no product code changed, since none of them showed a fault.
       The pitch fit's spread gives the same fit anywhere from 0.15 to 0.85 of the pitch,
       so a change inside that range cannot be seen; the test says so and tries the range.
     - tests/test_ircheck.py (main at 2.1, 1.9, 1/2.1 and 1/1.9 times the hand INL),
       tests/test_parasitics.py (f, p, n, u, m, k, meg), tests/test_budget.py (sweeps off
       zero and downwards), tests/test_dummy_ring.py (four sides, four corners, the spread's
       range). Each of the first four places' tests failed on its mutant in a scratch copy;
       a doubled spread fails the dummy ring tests, a halved one passes them.
   * - MT2
     - A second draw, of 80 single-point mutations over 16 modules of larvix, each run
       against its module's tests, was caught at 61 of 80 (the figures are the draw's own,
       as the issue that filed it gives them; the draw was not run again here). Eight
       survivors were gaps: the smallest step taken from code 2 on, gm/ID as gm times ID,
       the unit bench's length tolerance doubled, two ngspice workers on one allowed core,
       a tone at half the clock accepted, the tau of larvix.spectrum's command in units of
       2 ns, the printed s_W of the gate fit doubled and a budget row's core-minutes as
       seconds times 60.
     - medium
     - A test of each place. One product change: the unit bench tells the two devices
       apart by a length within half a grid step (2.5 nm) of the size; before, a length
       one 5 nm step off was refused only because 0.605 - 0.6 rounds above 0.005.
     - tests/test_linearity.py (a falling first step), tests/test_unitbench.py (gm/ID of
       the fixture; 595 nm and 605 nm against 600 nm), tests/test_spice.py (one allowed
       core), tests/test_spectrum.py (a tone at 20 MHz on a 40 MHz clock; tau 12.5 ns),
       tests/test_pelgrom.py (the printed terms of both fits), tests/test_budget.py (a run
       of 120 s prints 2.0). Each test failed on its mutant in a scratch copy and passes
       on the code as it stands.
   * - SG1
     - The study's routing term gives every control line one channel track along the
       ring's width and height. A line of a split with many thermometer bits reaches a
       single cell and must pass over other cells to get there, and a binary bit or a
       segment of a split with few thermometer bits spans several diagonals that must be
       joined. Neither is counted, so the totals of the splits other than 4+4 are low.
       The 3+5 split, which ranks first with 4+4 at 1.052 times its total, is one of them:
       its segments span two cyclic diagonals each.
     - medium
     - None in the routing term, which was fixed before the sweep was first run. The
       page states what the term leaves out. Counting it would raise the total of every split but
       4+4, whose routing is the drawn one.
     - ``make segment``: "The segmentation study: how many thermometer bits", sections
       Cost of a split and Results; tests/test_segmentation.py (the drawn unit's cost
       against a hand count, the page's table against a fresh run of the study).
   * - SG2
     - The study sizes each split's unit for its DNL yield alone. The units of the
       splits with 5 to 8 thermometer bits are held at the shortest length, and with the
       sizing's VSS term their INL at 3 sigma is 1.003 LSB, past the inl row's 1.0 LSB.
     - medium
     - None: such a split needs a larger unit than its DNL yield asks for, which only
       raises its total, so it ranks no better than the study gives. The page prints every
       split's INL beside its yield.
     - ``make segment``: the INL column of the study's table and the sentence under it;
       tests/test_segmentation.py (the page's table against a fresh run of the study).
   * - DR17
     - A plain charge pump cannot hold 2 % of mismatch over its output range, and a `.dc`
       sweep does not show whether the replica loop is stable.
     - low
     - The pump starts at the replica design, with a project row for the loop's stability.
     - Nothing yet. Open as chargepump:* on signoff/pending.
   * - GB1
     - On the block's netlist with resistance on VSS the logic's ground rose by about 3 mV
       against the core's after each falling clock edge, across the via stacks from the
       Metal1 rails to the four TopMetal1 VSS straps, and every bank line rose with it.
       Through the gate-drain capacitance of the 510 switches the step reached OUT:
       feedthrough_lsb 0.18 to 0.29 LSB over the five corners, past the project's 0.25 LSB
       at sf (``signoff sim`` of the settle bench). On the capacitance-only netlist, where
       VSS is one node, it read 0.006 to 0.017.
     - high
     - The logic's TopMetal1 straps at a quarter of the pitch, 9.12 um: 16 VSS straps and
       four times the via stacks. feedthrough_lsb 0.051 to 0.082 LSB and settle_ns 1.41 to
       2.22 ns over the five corners in ``signoff sim``; at half the pitch it read 0.094 to
       0.143. The logic keeps SIGNOFF PASS with its recorded figures.
     - The feedthrough and settling rows in signoff run on the netlist with resistance on
       VSS. "ampdac: the amplitude DAC block", section The logic's ground.
   * - OV1
     - OpenVAF as installed runs the statements of an ``@(cross)`` event at every
       evaluation, not only at the crossing. The model's registers, first written as
       variables loaded at the clock's crossings, took later words early: bank A held 255
       before the edge that loads it, and its value alternated from one time point to the
       next.
     - medium
     - Each register bit is a master and a slave latch on internal nodes, opened by the
       clock's level, so the simulator keeps the state as a node voltage.
     - tests/test_envelope.py: the registers in both INTERP modes against the logic's
       edges, a step's settling against tau ln(510), one code's current and the pin order.
   * - RB1
     - The ramp's static part first decoded D from the code voltage as the static bench
       decodes its binary bits, floor(v / 2^k + 0.01) - 2 floor(v / 2^(k+1) + 0.01). For
       D[7] that reads 127, 254 and 255 wrong, since 255 / 256 + 0.01 rounds to 1, and the
       first run read model_error_lsb 192 at code 255. The static bench decodes only bits 0
       to 3 that way, where the slack is harmless.
     - high
     - The slack is added to the code before the division: floor((v + 0.25) / 2^k).
     - tests/test_blockbench.py: every code decodes to its bits, also with 1 uV of error
       in the sweep either way; the old form fails on 127, 254 and 255.
   * - HV1
     - OpenVAF lists a vector port's bits from index 0 whatever its declared range
       (``input [7:0] D`` and ``[0:7]`` alike). With the bus D[7:0] on the symbols the
       instance line gives D[7] first, so a model with a vector port would read D[7]'s net
       as its bit 0: code 1 as code 128.
     - medium
     - The model takes the bus as eight scalar pins, D7 first.
     - tests/test_envelope.py: code 1 on the instance line's last data pin reads one code's
       current; the ramp row in signoff run, whose deck joins the model's bus as the
       block's.
   * - HV2
     - CACE holds a result in SI units and scales the datasheet's limit by its unit's
       prefix. Written in the bench's units, unit_ua read 21035 uA and failed the 40 uA
       row.
     - medium
     - The figures' writer scales each figure to SI units by CACE's own unit conversion.
     - tests/test_datasheet.py: the scale of uA, mA, ns, LSB, dB, V and deg, the data line
       in SI units; ``make cace-check``, which holds CACE's figures against the plain deck's.
   * - HV3
     - OpenROAD's LEF reader only warns on a layer that the technology LEF lacks and exits
       0, and once read a LEF cut short inside a pin without a word.
     - medium
     - The LEF test fails on any warning or error line of OpenROAD as well as on a wrong
       size, pin, layer or obstruction.
     - tests/test_lef.py: a pin removed, a pin moved to Metal3, the size one grid step off,
       a missing semicolon, a missing file.
   * - HV4
     - CACE extracts the layout itself with Magic when it is run with ``--source pex``;
       with ``--source schematic`` it netlists the schematic and labels its summary
       "netlist source: schematic", though no template reads that netlist.
     - low
     - None in CACE. Each template includes the extracted netlists of signoff's run, and
       CACE runs with ``--source schematic``; the page says where the figures come from.
     - tests/test_datasheet.py: the unit template includes signoff's extracted unit and
       none of the schematic's subcircuits. "ampdac: the hand-over views", section
       Datasheet.
   * - RF1
     - Settling grows with RF's source impedance, and from 150 ohm a full-scale step misses
       the settling row. The settle bench drives RF ideally.
     - high
     - Pin tables ask for at most 50 ohm.
     - No bench drives RF through a resistance.
