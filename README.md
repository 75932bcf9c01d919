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
| hd | 5.26% | 253 of 253 pass | SIGNOFF OPEN, only the four cells not built yet |
| hdll | 4.96% | 319 of 319 pass | SIGNOFF OPEN, only the four cells not built yet |

These figures are from `signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml` on the
libraries of commit 59d4f87 (kit_median_error_tt_025C_1v80_extracted_pct in build/signoff/LIB/report.json;
the bound is 10% on extracted netlists). Every arc passed its last refinement check; the worst centres
are in reports/refinement_hd.md and reports/refinement_hdll.md. `check-vth` found every PMOS threshold
moved by nbti and every NMOS threshold by pbti within 0.64% of the level (reports/vth_check.md).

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
  output divided by the library's slew derate (hd 1.0, hdll 0.75); the input is a straight ramp whose
  20 to 80% time is the derate times the table's slew. A table holds the slowest side state that its
  `when` allows. Each table point is its own transient, with a settling window tied to its load. The
  input is drawn with a corner every slew/20 along each edge, and every corner is a breakpoint, so no
  time step inside an edge exceeds the smaller of slew/20 and 5 ps while the settling tail runs at 5 ps.
  Internal energy is the energy from all supplies over the edge window, less the static power of the
  state the edge leaves behind (from an operating point) over the window, less the charge put on the
  load on a rising output.
- Pin capacitance is the charge into the pin over one edge divided by VDD, with the first side state
  of the pin's first arc and that arc's middle load. Leakage is the static power from all supplies at
  every input state with gmin = 1e-15; cell_leakage_power is their mean.
- Every level of a deck sets vdd, nbti, pbti, vbp and vbn, each with its own alterparam, and prints
  them back; a level whose printed set differs from its corner is rejected.
- Each arc's grid starts from the kit's index values. `refine` measures every grid-cell centre at every
  corner and adds arithmetic midpoints where a centre misses by more than 2.5% or 1 ps, at most three
  passes and 13 points an axis. The index lists are committed in liberty/grids/, and an arc whose worst
  centre still misses by more than 5% or 2 ps is left out of the library (reports/refinement_LIB.md).

The plan had the loads of a table row as parallel copies of the cell in one transient, with the
maximum time step of the whole transient tied to the slew. Settling time grows with the load, so
every copy stepped through the largest load's window, and at small slews it did so at steps of
0.5 ps. In our probe runs on 8 cores on 2026-12-19, one point a transient, with its own window, took
29 s against 115 s for hd nand3_4 A to Y on its 7 × 7 grid at one corner. The breakpoints along the
edges then took hd a21oi_2 A1 to Y on its 13 × 13 grid at one corner to 33 s, where the two-core CI
run of commit 99061e3 had spent 422 s on the same grid at two corners. Against a run at a 0.1 ps
maximum step, the breakpoint runs differed by at most 0.16 ps in a transition, 0.08 ps in a delay
and 0.2% in an energy, at three points of that grid (slew 10 ps with 2.2 fF and 128 fF, slew 1.5 ns
with 0.5 fF).

## Continuous integration

`.ci/run` makes a fresh venv and calls `make check`. CI characterises a fixed sample afresh, both
cells of both libraries at tt_025C_1v80 and tt_025C_1v80_nbti25 on the committed grids, assembles
whole libraries from the sample and the committed cells of the other corners, and runs `signoff run`
on both libraries. Its rebuilt check compares the assembled libraries with the committed ones within
1% or 0.5 ps. The faults check plants tests/faults/nmos_shift.patch in a copy of the project, which
`check-vth` must catch. Step times are printed at the end of each run and recorded in reports/runtime.md.
