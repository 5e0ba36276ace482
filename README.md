# Larvix

Larvix sizes, draws and proves segmented current-steering unit-cell arrays on IHP SG13G2
1.2 V CMOS. It fits Pelgrom's law to single-device Monte Carlo of the kit's own mismatch
models, sizes the unit from the fit, shows that the fit predicts Monte Carlo of whole
arrays, writes the xschem schematic, places SG13_dev PCells with klayout.db, and judges
the result after extraction over corners and Monte Carlo. Its first block is the 8-bit amplitude DAC of a
polar transmitter (4 thermometer + 4 binary bits, two 16x16 matrices with dummy rings,
2-fold interpolation), under designs/ampdac/.

## Two commands on a fresh machine

    make ampdac     # the main job: size, draw and sign off the DAC on its default specification
    make test       # the tests: pytest of the engine, the layout checks, the Pelgrom fit
                    # against the kit, the prediction's Monte Carlo, the logic's sign-off and
                    # its bank clocks, the DAC's sign-off run, then the IR check, the
                    # envelope model's table against the static bench, CACE beside the
                    # plain deck, the prediction test and the CI budget

Both make the project's virtual environment under build/venv first (`make setup`, from
pyproject.toml). Nothing else needs installing.

## What the project needs on the machine

- `signoff`, the sign-off command of this machine. It judges DRC, LVS, extraction, the
  specification's rows over corners and mismatch, and the planted faults. Its last line
  is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything
  that failed stands on signoff/pending, the one list of unmet items, with its reason.
- The kit: IHP SG13G2 under $PDK_ROOT (default /opt/pdk). The machine's PDK variable names
  another kit; the Makefile sets PDK=ihp-sg13g2 where xschem reads it.
- ngspice, xschem, KLayout, Magic and netgen on PATH (signoff calls the last three);
  Yosys and OpenROAD on PATH and OpenROAD-flow-scripts in $FLOW_HOME (default
  /opt/orfs/flow) for the logic.
- Python 3.11 with venv; make, patch, rsync and git (.ci/run installs those four from
  Debian's packages where they are missing).

## The flow

    make pelgrom     single-device Monte Carlo of sg13_lv_nmos and sg13_lv_pmos at the unit's bias
                     (build/montecarlo/devices.json) and the fitted law, A_VT beside the kit's delvto
    make size        designs/ampdac/sizing.json: the unit W/L from the fitted law against the rows
    make logic       ampdac_logic from designs/ampdac/rtl/ through Yosys and OpenROAD-flow-scripts
                     (designs/ampdac/flow/) into build/logic, on the cores that are free
    make schematic   xschem views written by larvix.schematic, netlisted by xschem into designs/ampdac/netlist/
    make layout      build/gds/*.gds drawn by larvix.layout (GDS is never committed), and
                     build/pex/ampdac_core.spice, the core's own RC extraction for its static bench
    make block-schematic    ampdac_logic's xschem schematic from the routed netlist (larvix.blockschematic),
                     the block's schematic and its settle and image benches (larvix.blockbench), netlisted by xschem
    make block       build/gds/ampdac.gds: the core and the routed logic, straps and supplies
                     (larvix.layout.block), after make block-schematic, and build/pex/ampdac.spice,
                     the block's own extraction with resistance on VSS and OUT for its benches
    make envelope-table     the envelope model's table (designs/ampdac/veriloga/ampdac_envelope_table.vams):
                     each bank's current by code, from two .dc sweeps of the extracted core at tt
    make veriloga    build/veriloga/ampdac_envelope.osdi: the envelope model built by OpenVAF
    make envelope-check     after a sign-off run: the committed table at code 128 against the static
                     bench's sweep at tt, within 0.01 LSB
    make lef         designs/ampdac/lef/ampdac.lef: the block's LEF abstract from its GDS (larvix.layout.lef)
    make cace-templates     designs/ampdac/cace: CACE's datasheet ampdac.yaml and its templates, from
                     signoff/ampdac.toml and the benches' netlists (larvix.datasheet)
    make cace-check  after a sign-off run: CACE on the static bench at tt beside signoff's run of the
                     same deck
    make datasheet   after a sign-off run, outside CI: CACE on every parameter of the datasheet, and
                     designs/ampdac/docs/datasheet.md with CACE's figures beside the sign-off's
    make check-layout       the matrix's dummy ring and shield checks on its GDS, and the block's
                            connectivity check (decoder lines to the cells of the matrix map)
    make matrix-parasitics  VSS and OUT resistance and control-to-RF coupling of the
                            extracted matrix, with and without its shields
    make place       designs/ampdac/docs/placement_map.png: the matrix map
    make segment     the segmentation study: each m-bit thermometer decoder and ampdac_logic through
                     the flow's synthesis step (reports in designs/ampdac/segmentation/reports), the
                     unit's operating points over its sizes, the Monte Carlo of DNL yield and the
                     cost of every split, into designs/ampdac/docs/segmentation.md and segmentation.png
    make pictures    designs/ampdac/docs/*.png of the unit, the tile, the matrix, the core, the logic
                     and the block
    make check-prediction   the fitted law's unit sigma and DNL spread beside Monte Carlo of
                     four arrays at schematic level (40 samples each); fails on a pair more than
                     a factor 1.5 apart and prints "prediction"
    make prediction-sweep   once: one array sample's summed unit currents against a 256-code sweep
    make signoff     signoff run signoff/ampdac_logic.toml, then signoff/ampdac.toml (the
                     prediction's Monte Carlo first)
    make ir-check    after a sign-off run: the hand INL from the core's shared VSS resistance
                     beside the extracted static run at ff
    make feedthrough after a sign-off run: each bank line's extracted coupling to the clock nets,
                     its bump at the falling clock edge from a probe of the settle deck at ss,
                     and the hand estimate of the spike on OUT beside the simulated one

The specification is locked: signoff/ampdac.limits.toml, signoff/ampdac_logic.limits.toml
and signoff/chargepump.limits.toml are equal copies of the project's locked files, and signoff/pending may only drop or
narrow the locked rows (and add rows whose reason starts with 'tool:'). signoff/ampdac.toml
holds the implementation's part: cells, benches and the project's own rows, and
signoff/ampdac_logic.toml with designs/ampdac_logic.json the logic's (RTL, bench, modes,
flow outputs). runs/signoff.csv holds the logic's main figures, which each sign-off run
compares; after a change that moves them, `signoff run signoff/ampdac_logic.toml --record`
writes it again.

## What exists and what does not

Built: the Pelgrom fit from single-device Monte Carlo (larvix.spice, larvix.montecarlo,
larvix.pelgrom), the unit size from the fit (larvix.sizing: W 1.15, L 0.69 um), the
prediction test `make check-prediction` and its planted fault pelgrom_area_not_root; the
unit cell `ampdac_unit` (schematic, layout, unit bench over five corners and at
1.08 V), its 3x3 tiling test `ampdac_unit_tile`, the matrix `ampdac_array` (16x16 units in
a ring of dummies, diagonal control lines, VSS shields over RF, TopMetal1/TopMetal2 VSS
planes; its dummy ring and shield checks in `make check-layout`), and the core
`ampdac_core` (two matrices mirrored about the centre, OUT joined, RF and VSS shared) with
its static bench: the dnl, inl, monotonic and area rows over five corners and 40 mismatch
samples on the extracted core. drc, lvs and RC extraction of all four cells pass in
`signoff run`, and the planted faults drop_dummy_ring, halve_msb_segment and
pelgrom_area_not_root are caught. The DAC's digital part `ampdac_logic` (input register,
thermometer decoder, two banks of edge-triggered registers, its Verilog bench) is routed
by OpenROAD-flow-scripts and signed off on its own, SIGNOFF PASS. The block `ampdac` joins
the core and the routed logic: its layout, its schematic with the logic as the routed
netlist of kit cells, drc, lvs and extraction in `signoff run`, the connectivity check of
its decoder lines with the planted swap of two lines as a test, and its settle bench at
five corners, where the settling row and the project's clock feedthrough row are met with
the logic's port buffers placed under their pins, and its image bench at five corners, where
the image row is met with CLK at the end of its duty-cycle range that shortens tau. The
segmentation study sweeps the split of the 8 bits from fully binary to fully
thermometric and ranks the splits by area at equal DNL yield and unit current. 4+4 ranks
second, 5.2 % above the best (3+5), in the run that the study's page gives. The envelope
model `ampdac_envelope` (Verilog-A, built by OpenVAF) stands in for the block in a
transmitter's simulation: its registers clock as the logic's, and each bank's current
comes from a table characterised on the extracted core at tt. Its ramp bench holds it
against the extracted block on both sides of all 15 segment boundaries and against the
extracted core at every code (the model_ramp row). The hand-over views: the block's symbol
with the bus D[7:0], held against its schematic, netlist and layout labels; its LEF
abstract, read back by OpenROAD; and its CACE datasheet, whose templates are derived from
signoff's testbenches. Also built: the kit reader, the matrix map, the image theory, the IR
check and the budget table. The designs are described in "The Pelgrom fit, the unit size and
the prediction test", "ampdac_unit: the DAC's unit cell", "ampdac_array: the 16x16 matrix", "ampdac_array: the matrix map", "ampdac_core: the
two-matrix core and its static linearity", "ampdac_logic: the DAC's input register,
decoder and banks", "ampdac: the amplitude DAC block", "The DAC's image: sinc theory", "The segmentation
study: how many thermometer bits", "ampdac: the envelope model", "ampdac: the hand-over
views" and "ampdac: the datasheet", all under designs/ampdac/docs/. The review table, doc/design_review.rst, gives each failing case
that a review of the plan or the work found, its severity, its fix and what covers it.

Not built: everything on signoff/pending, each with its reason (the placement study, the
charge pump).

## CI

`.ci/run` installs what it uses, makes a fresh virtual environment, runs `make test` with
an empty HOME, fails when `make test` leaves `git status` unclean (a generated view that
came out other than committed), and prints signoff/pending, then its own wall time. CI must end within 60
minutes: .ci/run stops the run at 60 minutes from its own start and fails with the message
"over the time limit of CI". `make test` ends with larvix.budget, which prints each bench's
runs, points, wall time and core-minutes from signoff's run folders, the logic's flow (its
CPU time) and sign-off (wall time times cores), and their sum against the 80 core-minutes
planned on two cores and at most 60 minutes on each of the machine's cores (120 core-minutes
on two). It then prints each phase of runs that a queue ran
side by side, nproc, the serial part since .ci/run started and the longest single run, and
projects the wall time on 2 and 8 cores by taking each phase's runs in their order of start
on the first free core. It fails when the projection for the machine's own cores passes 60
minutes.

On a clean clone of commit 4573e09, 2026-12-21, on the machine's eight cores (nproc 8) with
an empty HOME, .ci/run took 2271 s and left the tree clean: 978 tests, the layout checks
with the block's connectivity, the logic's sign-off (SIGNOFF PASS), then the DAC's sign-off
run (1791 s), SIGNOFF PASS with every binding row met, the LEF judged by signoff's lef check
and held to the run's own GDS (the two stretch rows of the 2.45 GHz bench are not measured
yet), and all three faults caught, then the IR check, the envelope table's check, CACE
beside the plain deck on the static bench at tt and the prediction test passed. The budget
table gave 198.9 core-minutes: image 5 runs 69.6, settle 5 runs 45.0, static 45 runs 37.2,
ramp 3 runs 26.3, the halve_msb_segment fault's 5 static runs 3.5, CACE's static run 0.8,
the prediction's Monte Carlo 10.9, the logic's flow 1.2 (CPU) and its sign-off 4.3. The
serial part was 6.6 minutes and the longest run an image run of 14.5 minutes, and the
projection gave 37.7 minutes on eight cores and 106.0 on two. Since the block's benches moved to its netlist
with resistance on VSS and OUT and the ramp bench came in, CI on a machine of two cores
would overrun its 60 minutes, and larvix.budget would then fail
("ampdac: the amplitude DAC block", section Budget, names the levers
left).
