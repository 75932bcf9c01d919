# fray-guard

fray-guard re-characterises sky130 standard cells for the end of their life under bias temperature
instability (BTI). Each cell of sky130_fd_sc_hd and its sky130_fd_sc_hdll twin is extracted from the
kit's layout, every transistor's threshold is shifted by the ageing level of a corner, and ngspice
measures the cell's delay, transition, internal energy, pin capacitance and leakage. The results are
written as one Liberty library for each kit library and corner, which OpenSTA and Yosys read in place
of the fresh library.

The method is the worst-case method of "Adaptive Techniques for Overcoming Performance Degradation
due to Aging in Digital Circuits" (section "How to precompute delay degradation"): every device has
aged by the full amount, so the tables bound the delay at end of life.

## Set-up

Two commands, from a clone:

| command | what it does |
|---|---|
| `make library` | the main job: netlists, grid refinement, every corner of both libraries, Liberty into liberty/ |
| `make check` | the tests: unit tests, the threshold check, a fixed sample characterised afresh, `signoff run` for both libraries |

Both create the venv (.venv, with numpy, scipy, liberty-parser and pytest) on first use. The
machine needs ngspice, Magic, Yosys, OpenSTA (`sta`), the sky130A kit and sky130_fd_sc_hdll in
$PDK_ROOT, and `signoff`, the sign-off command that judges what the project builds. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list (signoff/pending), which `make check` and CI print.

## Results

Cells built so far: a21oi_2 and nand3_4, in both libraries at all four corners (liberty/). mux2_1,
xor2_1, ebufn_2, dfrtp_1, the compensated corners and the path check are not built yet and stand in
signoff/pending.

| library | kit median error, tt_025C_1v80 | arcs checked by signoff | verdict |
|---|---|---|---|
| hd | 5.00% | 253 of 253 pass | SIGNOFF OPEN, only the four cells not built yet |
| hdll | 4.79% | 319 of 319 pass | SIGNOFF OPEN, only the four cells not built yet |

These figures are from `signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml` on the
libraries of commit 22ec091, the set rebuilt with every edge from rest
(kit_median_error_tt_025C_1v80_extracted_pct in build/signoff/LIB/report.json; the bound is 10% on
extracted netlists). Before the rebuild, on the libraries of commit 59d4f87, they were 5.26% and
4.96%. Every arc passed its last refinement check; the worst centres are in
reports/refinement_hd.md and reports/refinement_hdll.md. `check-vth` found every PMOS threshold moved
by nbti and every NMOS threshold by pbti within 0.64% of the level (reports/vth_check.md).

The first review's twelve held-out points (tests/cases/held_out_a21oi_2.csv, all rising outputs of
a21oi_2, 5.1% to 11.8% off before) now lie within 0.43% of our own deck run from rest
(tests/direct.py, a fixed 0.5 ps step), the worst at hdll pbti10 A1 to Y cell_rise, 0.3106 ns and
3.649 fF (tests/test_settled_edges.py::test_held_out_point_from_rest, our run of 2026-12-20 on the
libraries of commit 22ec091). At the written max_capacitance of a21oi_2 at nbti30 (hd 0.0719 pF,
hdll 0.0446 pF) a run from rest at the last slew gives a rise transition of 1.495 ns (hd, B1) and
1.489 ns (hdll, A2), against limits of 1.5 and 1.489 ns (tests/test_committed.py, same run).

## Corners

| corner | VDD (V) | PMOS \|Vth\| | NMOS Vth |
|---|---|---|---|
| tt_025C_1v80 | 1.80 | nominal | nominal |
| tt_025C_1v80_nbti25 | 1.80 | +25% | nominal |
| tt_025C_1v80_nbti30 | 1.80 | +30% | nominal |
| tt_025C_1v80_pbti10 | 1.80 | nominal | +10% |

The corners, the cell list and the well bias are the locked specification in signoff/hd.limits.toml
and signoff/hdll.limits.toml, which are never edited here.

## Flow

| step | command | writes |
|---|---|---|
| netlists | `python -m frayguard netlists` | build/netlist/LIB/CELL.spice, build/models/aged_devices.spice, reports/device_vth.csv |
| refinement | `python -m frayguard refine --lib hd --lib hdll` | liberty/grids/LIB.json |
| characterisation | `python -m frayguard characterise --lib hd --corner all` | build/tables/LIB/CORNER/CELL.json |
| Liberty | `python -m frayguard liberty --lib hd [--commit]` | build/lib/LIB/LIBRARY.lib (and liberty/LIB/) |
| threshold check | `python -m frayguard check-vth` | reports/vth_check.md |

Runs go in build/runs, one folder a job, each with the kit's .spiceinit and one thread. Set
FRAYGUARD_WORKERS to limit the process pool.

## Method

- Magic extracts each cell from the kit's GDS with capacitance and no resistance, every label made a
  port, and the ports are put in the order of the kit's schematic netlist. A schematic port missing
  from the extraction stops the build.
- The nominal threshold of every distinct device (model, W, L) is measured with the constant-current
  method (|Id| = 100 nA × W/L at |Vds| = 50 mV, tt, 25 °C). Each device line names an aged copy of
  the kit's device subcircuit, whose delvto takes one more offset, dvth. A delvto offset does not move
  the measured threshold one for one (93 to 96% for the hvt PMOS, 101 to 103% for the NMOS), so each
  device's offset per unit level is calibrated at the locked levels and written in
  reports/device_vth.csv. `check-vth` then measures every device of every written netlist at every
  corner and fails unless each PMOS threshold moved by nbti and each NMOS by pbti within 1% of the level.
- Delay is taken from 50% of the input to 50% of the output and transition from 20% to 80% of the
  output divided by the library's slew derate (hd 1.0, hdll 0.75). The input is a straight ramp whose
  20 to 80% time is the derate times the table's slew. A table holds the slowest side state that its
  `when` allows, and each side state of an arc runs as its own job.
- Every table point and input edge is its own transient, which starts from the DC operating point of
  its side state and input level. No node carries the history of an earlier edge.
- Inside the input edge a corner of the ramp every slew/20 is a breakpoint. A breakpoint source (a
  1 mV triangle into a resistor, driving nothing) adds one every 9 ps from the start of the edge to
  the end of a settling span of ramp + 0.5 ns + 10 ns × load / last load, at which the output must be
  within 2% of its rail. No time step inside the span exceeds 5 ps. After it the step grows freely
  for another 50 ns, and a transient of more than 20,000 time points fails the job.
- Internal energy is the energy from all supplies over a window that opens with the input edge and
  closes where the supply power, less the static power of the state the edge leaves behind, last
  falls through 0.1% of its peak (interpolated between time points). The static power of that state
  comes from an operating point and is taken off over the window, and on a rising output so is
  VDD × C × swing, the charge put on the load. A window still open at the end of the transient fails
  the job.
- Pin capacitance is the charge into the pin over one edge divided by VDD, each edge from its
  operating point, with the first side state of the pin's first arc and that arc's middle load.
  Leakage is the static power from all supplies at every input state with gmin = 1e-15;
  cell_leakage_power is their mean.
- Every level of a deck sets vdd, nbti, pbti, vbp and vbn, each with its own alterparam, and prints
  them back; a level whose printed set differs from its corner is rejected. A control line that
  ngspice refuses, such as an alter with too many values, fails the job.
- Each arc's grid starts from the kit's index values. `refine` measures every grid-cell centre at every
  corner and adds arithmetic midpoints where a centre misses by more than 2.5% or 1 ps, at most three
  passes and 13 points an axis. The index lists are committed in liberty/grids/, and an arc whose worst
  centre still misses by more than 5% or 2 ps is left out of the library (reports/refinement_LIB.md).
  A missing grid file, or an arc without a grid, is an error.

### Energy after the window

The pull-up stack node of a21oi_2 drifts for microseconds after the output has fallen, through the
leakage of the B1 pull-up, and the n-well junctions on that node draw charge from VPB all the while.
For hd a21oi_2 A1 to Y fall_power at the least slew and 0.5 fF (fresh), the window closes at
0.741 ns with 3.198 fJ. The deck run on to 50.7 ns draws another 0.963 fJ (30.1%) after the window,
and a run ten times longer (507 ns) 1.285 fJ (40.2%), with the window unchanged
(tests/test_settled_edges.py::test_window_is_the_same_in_a_run_ten_times_longer, which prints these
figures; our run of 2026-12-20 on the deck of commit ebdd71e). The table holds the window's figure, the energy of the
switching event itself. A longer window would move every fall_power with the leakage of one internal
node rather than with the edge.

### Liberty

- The header copies the shipped tt header's units, thresholds, slew derate and templates.
  driver_model is written as ramp.
- Each output's max_capacitance, at each corner, is the largest load at which every transition table
  of the output stays within the smaller of the library's default_max_transition and the pin's own
  max_transition, read as Liberty interpolates between loads, and never past the last load index.
  An output that passes the limit at the least load stops the build.
- Every simple attribute of a shipped cell, pin, timing or internal_power group that our runs do not
  give is written as shipped, among them cell_footprint, max_transition, clock, power_down_function
  and sdf_cond, so OpenSTA's SDF keeps its COND lines.
- Each table file of build/tables carries a digest of the code, the decks, the models, the cell's
  netlist and its arcs' grids. `liberty` takes a table file only with the digest of this checkout and
  stops, naming the file, on any other. Cells without a table file come from the committed library.
- An arc of the kit's cell missing from a written cell stops `liberty` unless signoff/pending has the
  row frayguard:arc:LIB/CELL/ARC with its measured error.
- The run cache of each run folder is keyed on the deck, the .spiceinit lines and every file that the
  deck's .include and .lib lines reach.

## Continuous integration

`.ci/run` makes a fresh venv and calls `make check`. CI characterises a fixed sample afresh, both
cells of both libraries at tt_025C_1v80 and tt_025C_1v80_nbti25 on the committed grids, assembles
whole libraries from the sample and the committed cells of the other corners, and runs `signoff run`
on both libraries. Its rebuilt check compares the assembled libraries with the committed ones within
1% or 0.5 ps. The faults check plants tests/faults/nmos_shift.patch in a copy of the project, which
`check-vth` must catch. Step times are printed at the end of each run and recorded in reports/runtime.md.

The sample is sized from a measured two-core run: .ci/run on a fresh clone of commit 3ec79a0 under
`taskset -c 0,1` took 1,671 s, 1,012 s of them for the sample and 243 s for the tests
(reports/runtime.md), against 45 minutes allowed. A table point now costs 1.3 to 1.6 times the CPU
time it did before every edge ran from rest: 0.25 to 0.39 CPU s a point and side state at one
corner, both edges, against 0.17 to 0.26 s (single jobs of hd a21oi_2 A1 and B1 and hdll nand3_4 A
on one grid each, our runs of 2026-12-20 on an idle machine). Each edge is its own transient, and
the energy window runs on past the output.
