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
