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

All six cells are built: a21oi_2, mux2_1, xor2_1, nand3_4, ebufn_2 and dfrtp_1, in both libraries at
all four corners (liberty/). The compensated corners and the path check are not built yet and stand
in signoff/pending.

| library | kit median error, tt_025C_1v80 | kit median of constraints | arcs checked by signoff | verdict |
|---|---|---|---|---|
| hd | 6.77% | 14.6% | 778 of 781 pass | SIGNOFF OPEN |
| hdll | 6.53% | 10.2% | 958 of 961 pass | SIGNOFF OPEN |

These figures are from `signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml` on the
libraries of commit 61ea191, the first with dfrtp_1 (kit_median_error_tt_025C_1v80_extracted_pct
and kit_median_error_tt_025C_1v80_constraints_pct in build/signoff/LIB/report.json; the bound is 10%
on extracted netlists, and the constraints are not judged against the kit). With five cells the
delay and slew medians were 7.11% and 7.07%, and with a21oi_2 and nand3_4 alone 5.00% and 4.79%.
The furthest cell is ebufn_2 (medians per cell before dfrtp_1: hd mux2_1 9.3%, xor2_1 9.3%, ebufn_2
13.8%; hdll 7.8%, 9.6% and 18.1%, from build/signoff/LIB/models/reference.tt_025C_1v80.csv), most of
all in the transitions of ebufn_2's A to Z and mux2_1's rises. The extracted ebufn_2 drives its Z
with its own drain junctions, 4.4 fF with the driver off against the kit's 2.75 fF pin capacitance,
so its edges into small loads are slower than the kit's.

Every arc of dfrtp_1 passes signoff at every corner of both libraries, its 36 constraint items
among them (at one grid point the cell works at each setup, hold, recovery, removal and pulse width
and is disturbed 30% short of it). Our constraints lie further from the kit's than the delays do
(median 14.6% hd, 10.2% hdll). The kit's pulse widths at the 0.5 and 1.5 ns slews are the full
ramp of the pulse (0.8333 and 2.5 ns in hd), while ours are the narrowest runt pulses whose
capturing edge still passes with at most 10% push-out (0.31 and 0.44 ns for hd's high clock pulse,
fresh).

Both verdicts are OPEN on two kinds of tool rows. OpenSTA warns at every
three_state_disable group, which has no transition tables (design review F7, `check-read` stands
in). Signoff's enable runs of ebufn_2 start 1.5 ns after a disable rather than from rest, and six of
its items differ from our tables by 5.0 to 7.6% (F9). A second deck of our own gives the table's
value from rest at each of those points within 0.05 ps, and signoff's value after a disable
(tests/test_committed.py::test_enable_rise_from_rest_and_after_a_disable).

Every arc passed its last refinement check, the worst centres being in reports/refinement_hd.md
and reports/refinement_hdll.md. dfrtp_1's constraint tables keep the kit's three-point axes, and
measured again at each grid-cell centre they lie up to 50.9 ps (hd) and 38.2 ps (hdll) from the value
Liberty interpolates, both at a low clock pulse of an aged corner (reports/constraint_centres_LIB.md).
That misses the refinement bound, and stands in signoff/pending. `check-constraints` found the flop
working at the written value and failing 10% short of it at the middle point of all 72 constraint
tables of both libraries and corners (reports/constraint_check.md). `check-disable` found every written disable
delay within 0.1% of its own second simulation, at the middle point of every disable table of both
libraries at all four corners (reports/disable_check.md). `check-vth` found every PMOS threshold
moved by nbti and every NMOS threshold by pbti within 0.64% of the level (reports/vth_check.md).

The first review's twelve held-out points (tests/cases/held_out_a21oi_2.csv, all rising outputs of
a21oi_2, 5.1% to 11.8% off before) lie within 0.43% of our own deck run from rest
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
| Liberty read check | `python -m frayguard check-read --lib hd --lib hdll` | (prints OpenSTA's complaints) |
| disable check | `python -m frayguard check-disable --lib hd --lib hdll --report reports/disable_check.md` | reports/disable_check.md |
| constraint centres | `python -m frayguard centres --lib hd --lib hdll` | reports/constraint_centres_LIB.md |
| constraint check | `python -m frayguard check-constraints --lib hd --lib hdll --report reports/constraint_check.md` | reports/constraint_check.md |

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
  20 to 80% time is the derate times the table's slew. Each table holds, at each point, its largest
  value over the side states that its `when` allows: the delay of the slowest state, and the largest
  transition and energy, which may come from another state. Each side state of an arc runs as its
  own job. An arc of each sense is its own
  timing group, as the kit gives them (hd mux2_1 S to X and xor2_1 A and B to X in both senses,
  without a `when`), and its side states are those that move the output in that sense. A state in
  which a three-state output floats is never a side state of a combinational arc.
- ebufn_2's TE_B to Z arcs follow the kit's timing types. An enable edge (TE_B falling) starts with Z
  held at the other rail by a switch (1 Ω on, 1 TΩ off) that opens as the edge starts, and is then
  measured as any delay arc. A disable edge (TE_B rising) runs with a 10 kΩ resistor to the other rail
  beside the load, and its delay is taken from 50% of TE_B to Z leaving its operating-point level by
  10% of VDD. The resistor fights the driver, so that level lies well inside the rails (hd ebufn_2
  driven high sits at 1.03 V fresh), and at slow slews Z leaves it before TE_B reaches 50%, which gives
  a negative delay (hd, nbti30, 1.5 ns slew: −0.81 ns). A disable arc gets cell_rise (0 to Z) and
  cell_fall (1 to Z) only, and no internal energy.
- Every table point and input edge is its own transient, which starts from the DC operating point of
  its side state and input level. No node carries the history of an earlier edge.
- Inside the input edge a corner of the ramp every slew/20 is a breakpoint. A breakpoint source (a
  1 mV triangle into a resistor, driving nothing) adds one every 9 ps from the start of the edge to
  the end of a settling span of ramp + 1.0 ns + 10 ns × load / last load, and the output must pass
  its last slew threshold inside that span. No time step inside the span exceeds 5 ps. After it the
  step grows freely for another 50 ns, the output must end within 2% of its rail, and a transient of
  more than 20,000 time points fails the job.
- Internal energy is the energy from all supplies over a window that opens with the input edge and
  closes where the supply power, averaged over each time step (at its end), less the static power of the state
  the edge leaves behind, last falls through 0.1% of its peak (interpolated between steps). The mean
  over a step takes out the point-to-point ringing of the trapezoidal method once the step has grown,
  which kept one hd mux2_1 window open for the whole run. The static power of that state
  comes from an operating point and is taken off over the window, and on a rising output so is
  VDD × C × swing, the charge put on the load. A window still open at the end of the transient fails
  the job.
- Pin capacitance is the charge into the pin over one edge divided by VDD, each edge from its
  operating point, with the first side state of the pin's first arc and that arc's middle load.
  ebufn_2's Z gets its own capacitance the same way, driven by a ramp of the least slew with TE_B
  high, so the driver is off.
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

### The flop

dfrtp_1 is measured with the same decks as the other cells where it can be, and with a bisection of
its own for the constraints (frayguard/flop.py, frayguard/constraints.py).

- An operating point does not set a stored bit, so each transient starts from an initial condition
  on the slave latch node (two inverting stages before Q). Where the clock is high at the start the
  master holds the bit and drives the slave through its transfer gate, and its output node is set as
  well; set alone, the slave node was overwritten by the master as soon as the condition was
  released (hd, clock high, D low, bit 1). A nodeset of the bit after the edge serves the operating
  points of the static power, and every operating point reads Q back. Q at the start of every
  transient must be at the bit the job sets.
- CLK to Q (rising_edge) and RESET_B to Q (clear) are delay arcs with the side states that the
  `when` allows, as for the combinational cells. hd gives one non-unate CLK arc and one clear arc
  over the four CLK and D states. hdll splits both by `when`, as its kit does.
- Each input's own internal energy is measured with Q held: CLK toggles with D equal to the bit, D in
  either clock phase, RESET_B with the bit already cleared. Each table holds its largest value over
  these states. Liberty adds a pin's energy whenever the pin toggles, so the energy of a CLK or
  RESET_B edge that moves Q is written on the arc less that pin's own energy for the same edge. The
  grid of an input's energy is the slew index of the arcs it starts (CLK's for D).
- Leakage is taken at every input state with either stored bit, except a set bit under reset (12
  states, Q in the `when`).
- Constraints keep the kit's three-point axes (index_1 the related pin's transition, index_2 the
  constrained pin's) and the output load is the least load of the CLK arcs. Each table point is a
  bisection of 10 steps on the offset between 50% points, inside a bracket centred on zero at the
  fresh corner (on its half-width for a pulse width, which never goes below zero) and on the fresh
  value at every other corner. The half-width is 0.25 ns plus a quarter of the two ramps at the
  fresh corner and 0.1 ns plus half the fresh value's magnitude at the others. A bracket whose low
  end does not fail and high end pass doubles its half-width, at most three times, and then the job
  fails. The written value is the passing end of the last bracket.
- A step is classified by Q at a strobe time, three reference delays after the last input edge.
  Setup, hold, recovery and both pulse widths pass when Q is past its 50% threshold towards its new
  level at the strobe and the delay from the capturing edge (CLK rising, or RESET_B falling for its
  own pulse width) is at most 10% longer than in the reference run. The reference moves the
  constrained input at the start (setup, recovery), never (hold) or not at all after the capturing
  edge (pulse widths); a low clock pulse's reference has a 2 ns low phase, so that it starts from
  the same rest state as its steps. Removal passes while Q stays below its threshold until the
  strobe, with D high. A pulse narrower than its ramp is a runt whose ramps meet at
  0.5 + width/(2 × ramp) of the swing, and a runt whose capturing edge never crosses 50% fails.
- The CLK pulse widths hold the larger of D low and D high, and RESET_B's the largest of the four
  CLK and D states.
- The bisection steps of one job run in one interactive ngspice process (`ngspice -p`), because
  each step depends on the last and loading the kit's models takes about 5 s. Every exchange is
  kept in the run folder, and a later run on the same deck replays it while its commands match.
- `check-constraints` simulates the middle point of every constraint table of both libraries at
  every corner in a deck of its own, with the crossings found in numpy: the flop must work at the
  written value in every side state and fail 10% short of it in at least one
  (reports/constraint_check.md).

### Energy after the window

The pull-up stack node of a21oi_2 drifts for microseconds after the output has fallen, through the
leakage of the B1 pull-up, and the n-well junctions on that node draw charge from VPB all the while.
For hd a21oi_2 A1 to Y fall_power at the least slew and 0.5 fF (fresh), the window closes at
0.741 ns with 3.198 fJ. The deck run on to 51.2 ns draws another 0.963 fJ (30.1%) after the window,
and a run ten times longer (512 ns) 1.287 fJ (40.3%), with the window unchanged
(tests/test_settled_edges.py::test_window_is_the_same_in_a_run_ten_times_longer, which prints these
figures; our test run of 2026-12-20 on the code of the commit that added mux2_1, xor2_1 and ebufn_2). The table holds the window's figure, the energy of the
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
  and sdf_cond, so OpenSTA's SDF keeps its COND lines. A three-state output gets the kit's
  three_state and its own capacitance.
- dfrtp_1 gets the kit's ff group, its constraints as timing groups on D, RESET_B and CLK with the
  kit's templates for three-point axes (vio_3_3_1, constraint_3_0_1), and an internal_power group
  on every input with its own energy over the pin's slews.
- Each arc with internal energy gets its own internal_power group with the arc's `when`. Where two
  arcs of one pin share a timing `when` (hd mux2_1 and xor2_1, both senses), each group takes the
  `when` of its side states instead. TE_B's energy is that of the enable arc.
- OpenSTA 3.1 warns of a missing rise_transition or fall_transition at every three_state_disable
  group, because the disable arcs carry cell_rise and cell_fall only. `check-read` reads every built
  library in OpenSTA and fails on any other complaint, and signoff's liberty check stands in
  signoff/pending as a tool row for these warnings.
- Each table file of build/tables carries a digest of the code, the decks, the models, the cell's
  netlist and its arcs' grids. `liberty` takes a table file only with the digest of this checkout and
  stops, naming the file, on any other. Cells without a table file come from the committed library.
- An arc of the kit's cell missing from a written cell stops `liberty` unless signoff/pending has the
  row frayguard:arc:LIB/CELL/ARC with its measured error.
- The run cache of each run folder is keyed on the deck, the .spiceinit lines and every file that the
  deck's .include and .lib lines reach.

## Continuous integration

`.ci/run` makes a fresh venv and calls `make check`. CI characterises a fixed sample afresh on the
committed grids: xor2_1, ebufn_2 and dfrtp_1 of hd and xor2_1 and ebufn_2 of hdll, at tt_025C_1v80
and tt_025C_1v80_nbti25. It assembles whole libraries from the sample and the committed cells, and
runs `check-read`, `check-disable`, `check-constraints` and `signoff run` on both libraries.
Signoff's rebuilt check compares the assembled libraries with the committed ones within 1% or
0.5 ps. The faults check plants tests/faults/nmos_shift.patch in a copy of the project, which
`check-vth` must catch. Step times are printed at the end of each run and recorded in
reports/runtime.md.

The sample is sized from a measured two-core run: .ci/run on a fresh clone of commit 61ea191 under
`taskset -c 0,1` took 2,201 s, 1,125 s of them for the sample, 424 s for the tests and 386 s for
signoff (reports/runtime.md), against 45 minutes allowed. dfrtp_1 is sampled in hd only, where its jobs
take 1,080 s on the two workers, and ebufn_2 is kept in both libraries. Across the two libraries the sample covers
a combinational cell, ebufn_2 and dfrtp_1, at a fresh and an aged corner; the compensated corner
kind comes with the compensation search.
