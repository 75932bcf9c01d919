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
| `make check` | the tests: unit tests, the threshold check, a fixed sample characterised afresh, the timed path, `signoff run` for both libraries |

Both create the venv (.venv, with numpy, scipy, liberty-parser and pytest) on first use. The
machine needs ngspice, Magic, Yosys, OpenSTA (`sta`), OpenROAD (`openroad`) with the installed flow's
sky130hd platform in $FLOW_HOME/platforms, `patch` for the tests, the sky130A kit and sky130_fd_sc_hdll
in $PDK_ROOT, and `signoff`, the sign-off command that judges what the project builds. Only a last line
of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed
is on the pending list (signoff/pending), which `make check` and CI print.

## Results

All six cells are built: a21oi_2, mux2_1, xor2_1, nand3_4, ebufn_2 and dfrtp_1, in both libraries at
all four corners (liberty/). Two registered designs are timed in OpenSTA against ngspice: the
registered path at the four corners of both libraries, within 3.2% everywhere, and fanout_path at the
fresh and nbti30 corners, within 6.9% (Timed path, below). The compensated corners are not built yet
and stand in signoff/pending.

| library | kit median error, tt_025C_1v80 | kit median of constraints | arcs checked by signoff | verdict |
|---|---|---|---|---|
| hd | 6.77% | 12.8% | 812 of 821 pass | SIGNOFF OPEN |
| hdll | 6.53% | 14.2% | 994 of 1001 pass | SIGNOFF OPEN |

These figures are from `signoff run signoff/hd.toml` and `signoff run signoff/hdll.toml` on the
libraries of commit cb39963, our runs of 2026-12-21 (kit_median_error_tt_025C_1v80_extracted_pct and
kit_median_error_tt_025C_1v80_constraints_pct in build/signoff/LIB/report.json; the bound is 10% on
extracted netlists, and the constraints are not judged against the kit). hd's delay and slew median
is 6.77% with dfrtp_1 in its tt_025C_1v80 library, and was 7.11% while dfrtp_1 was left out, the same
as with the five other cells alone. Signoff compares every point of our tables with the kit's table
interpolated there. At the 63 kit points of the refined constraint tables the median is 13.3% in hd
and 10.7% in hdll (from models/reference.tt_025C_1v80.csv of the same runs), and over all 839 and
631 points it is 12.8% and 14.2%, because between its three points the kit's table is a straight line. With a21oi_2 and nand3_4
alone the delay and slew medians were 5.00% and 4.79%. The furthest cell is ebufn_2 (medians per cell before dfrtp_1: hd mux2_1 9.3%, xor2_1 9.3%, ebufn_2
13.8%; hdll 7.8%, 9.6% and 18.1%, from build/signoff/LIB/models/reference.tt_025C_1v80.csv), most of
all in the transitions of ebufn_2's A to Z and mux2_1's rises. The extracted ebufn_2 drives its Z
with its own drain junctions, 5.37 fF with the driver off (hd fresh, the larger of A low and high, in liberty/hd)
against the kit's 2.75 fF pin capacitance, so its edges into small loads are slower than the kit's.

Every arc of dfrtp_1 passes signoff at every corner where it is written, its constraint items among
them (36 in each library: at one grid point the cell works at each setup, hold, recovery, removal
and pulse width and is disturbed 30% short of it). Our constraints lie further from the kit's than
the delays do. The kit's pulse widths at the 0.5 and 1.5 ns slews are the full
ramp of the pulse (0.8333 and 2.5 ns in hd), while ours are the narrowest runt pulses whose
capturing edge still passes with at most 10% push-out (0.31 and 0.44 ns for hd's high clock pulse,
fresh).

Both verdicts are OPEN on two kinds of tool rows. Signoff's energy item of an output compares the
output's internal_power alone with the energy of the whole edge, while Liberty adds the related
pin's own internal_power whenever it toggles. Our arcs now leave that part on the pin, as the kit's
libraries do, and eight items miss the item's factor of 1.35, all where the pin's own part is
large (ebufn_2 Z from A at every corner of both libraries, hd mux2_1 X from S at nbti30 and
nand3_4 Y from A at nbti25). hd ebufn_2 fresh gives 11.14 fJ on Z and 21.38 fJ on A against
signoff's 32.46 fJ for the whole edge, and
tests/test_energy.py::test_arc_energy_and_its_pin_energy_make_the_whole_edge stands in. Signoff's
enable runs of ebufn_2 start 1.5 ns after a disable rather than from rest, and six of its items
differ from our tables by 5.0 to 7.6% (F9). A second deck of our own gives the table's value from
rest at each of those points within 0.05 ps, and signoff's value after a disable
(tests/test_committed.py::test_enable_rise_from_rest_and_after_a_disable). Every library reads in
OpenSTA with no message at all, since each disable group carries the kit's scalar zero transitions.

ebufn_2's disable delay now runs to the driver's own conduction current with Z held at VDD/2, where
it ran to Z moving under a 10 kΩ pull that was as strong as the driver. At the middle point of each
disable table the written values of the fresh corner compare with the kit's tt tables as below
(ps, the kit's interpolated at our point, liberty/ of commit b73991b and of 795058f before it).

| library | table | slew (ns) | load (pF) | ours | before | kit |
|---|---|---|---|---|---|---|
| hd | cell_rise (0 to Z) | 0.2823 | 0.01067 | 98.54 | 97.39 | 108.42 |
| hd | cell_fall (1 to Z) | 0.2823 | 0.01067 | 9.89 | −71.29 | 22.37 |
| hdll | cell_rise (0 to Z) | 0.2823 | 0.00949 | 92.21 | 91.70 | 100.18 |
| hdll | cell_fall (1 to Z) | 0.1225 | 0.00949 | 39.78 | 15.46 | 39.51 |

The figure no longer follows the load. hd's 0 to Z at 0.01 ns is 44.6 ps at 3.25 fF and at
0.128 pF, where it was 43.5 and 200.5 ps, and the kit gives 46.7 ps. The 1 to Z delay at a 1 ns TE_B
slew is −56 ps fresh (−0.42 ns before, the kit −0.03 ns), and −238 ps at nbti30, where the aged PMOS
turns off well before TE_B reaches 50%.

Every arc passed its last refinement check, the worst centres being in reports/refinement_hd.md
and reports/refinement_hdll.md. dfrtp_1's constraint tables were refined on their own axes
(reports/constraint_centres_LIB.md, from the `refine-constraints` run in reports/library_runtime.md).
On the kit's three-point axes their centres had missed by up to 50.9 ps (hd) and 38.2 ps (hdll).
After three passes every table of both libraries lies within 5% or 2 ps of its centres at every
corner. hd's D setup_rising rise_constraint at tt_025C_1v80 first missed by +5.59% (+3.63 ps at CLK
slew 0.07125 ns and D slew 0.040625 ns), which left dfrtp_1 out of hd's fresh library. Its CLK axis
had spent its last room on intervals whose centres missed through the D axis. A crowded axis now
keeps the midpoints whose own line misses most once they are measured (design review F18), and the
same table's worst centre is now −0.96 ps (−1.93%).

| library | CLK pulse width | setup | hold | recovery | removal | RESET_B pulse width |
|---|---|---|---|---|---|---|
| hd | 7 | 13 × 10 | 13 × 13 | 13 × 11 | 13 × 6 | 6 |
| hdll | 6 | 13 × 9 | 13 × 10 | 10 × 9 | 5 × 6 | 5 |

`check-constraints` found the flop working at the written value and failing 10% short of it at the
middle point of all 72 written constraint tables of both libraries and corners, and each table's
value at one grid-cell centre within 5% or 2 ps of Liberty's there (reports/constraint_check.md). `check-disable` found every written disable
delay within 0.16% of its own second simulation, at the middle point of every disable table of both
libraries at all four corners (reports/disable_check.md, on the libraries of commit b73991b). `check-vth` found every PMOS threshold
moved by nbti and every NMOS threshold by pbti within 0.64% of the level (reports/vth_check.md).

The first review's twelve held-out points (tests/cases/held_out_a21oi_2.csv, all rising outputs of
a21oi_2, 5.1% to 11.8% off before) lie within 0.43% of our own deck run from rest
(tests/direct.py, a fixed 0.5 ps step), the worst at hdll pbti10 A1 to Y cell_rise, 0.3106 ns and
3.649 fF (tests/test_settled_edges.py::test_held_out_point_from_rest, our run of 2026-12-20 on the
libraries of commit 22ec091). At the written max_capacitance of a21oi_2 at nbti30 (hd 0.0719 pF,
hdll 0.0446 pF) a run from rest at the last slew gives a rise transition of 1.495 ns (hd, B1) and
1.489 ns (hdll, A2), against limits of 1.5 and 1.489 ns (tests/test_committed.py, same run).

## Corners

| corner | VDD (V) | PMOS \|Vth\| | NMOS Vth | stands for |
|---|---|---|---|---|
| tt_025C_1v80 | 1.80 | nominal | nominal | fresh, our own tables of the kit's typical corner |
| tt_025C_1v80_nbti25 | 1.80 | +25% | nominal | end of life under NBTI, every PMOS aged by the full amount |
| tt_025C_1v80_nbti30 | 1.80 | +30% | nominal | the same at the top of the range of the reference's section "Impact of BTI" |
| tt_025C_1v80_pbti10 | 1.80 | nominal | +10% | end of life under PBTI, every NMOS aged by the full amount |

Each aged corner is the worst case of its level, with every device shifted by the full amount. The
corners, the cell list and the well bias are the locked specification in signoff/hd.limits.toml and
signoff/hdll.limits.toml, which are never edited here.

## Using the libraries

An aged library holds only the six cells. We therefore map a design with the kit's library and time
it with our libraries, reading the kit's library as well for any other cell. OpenSTA links each
instance to the first library read that holds its cell. At each corner it times the instance with the
cell of the last library read into that corner, and it pairs every timing group of the linked cell
with an equal group of that cell. Two groups are equal only when their pins, type, edges, `when` and
`sdf_cond` agree. A group left without a partner keeps the table it had at that corner, from an earlier
read or else from the linked cell. Our hd libraries give each sense of a non-unate arc (xor2_1 A and
B, mux2_1 S) a `when` and an `sdf_cond`, which the kit's hd library lacks, so these groups of a kit
cell and of ours never pair (design review F24). The instances therefore link to our cells. The first aged library is read before the kit's, and each corner then
gets the kit's library followed by its own aged library. The kit's hdll library carries the same
conditions as ours.

Mapping onto a written library is not possible, because `abc -liberty` refuses every written library.
None of them holds the inverter and buffer that abc needs.

Both scripts live in frayguard/use/ and take their settings from the environment, because `sta`
passes no arguments to its command file.

| variable | meaning | read by |
|---|---|---|
| FRAYGUARD_KIT_LIBERTY | the kit's tt library (.lib or .lib.gz) | both |
| FRAYGUARD_TOP | top module | both |
| FRAYGUARD_NETLIST | the mapped netlist, written by Yosys and read by OpenSTA | both |
| FRAYGUARD_RTL | Verilog sources, separated by blanks | map_kit.tcl |
| FRAYGUARD_DONT_USE | kit cells kept out of the mapping, separated by blanks | map_kit.tcl |
| FRAYGUARD_AGED_LIBERTY | aged libraries, separated by blanks, one corner each | time_aged.tcl |
| FRAYGUARD_SDC | constraints | time_aged.tcl |

A design is timed at one corner per ageing level (see Corners above). The recipe names each corner
after the library inside the file, so sky130_fd_sc_hd__tt_025C_1v80_nbti30 becomes
tt_025C_1v80_nbti30. Our fresh library can take a corner of its own in the same way, in both
libraries (test_one_corner_for_each_library times all four hd libraries in one run).

### Mapping with the kit's library

```sh
mkdir -p build/use
FRAYGUARD_KIT_LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
FRAYGUARD_RTL=tests/cases/aged_pipeline.v FRAYGUARD_TOP=aged_pipeline \
FRAYGUARD_NETLIST=build/use/aged_pipeline.v \
FRAYGUARD_DONT_USE="sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__a21oi_4 sky130_fd_sc_hd__nand3_1 sky130_fd_sc_hd__nand3_2" \
yosys -q -c frayguard/use/map_kit.tcl
```

The mapping in frayguard/use/map_kit.tcl is

```tcl
yosys synth -flatten -top $top
yosys dfflibmap -liberty $kit_library {*}$dont_use
yosys abc -liberty $kit_library {*}$dont_use
yosys opt_clean -purge
yosys stat -liberty $kit_library
yosys write_verilog -noattr -noexpr $::env(FRAYGUARD_NETLIST)
```

abc takes the smallest drive that fits, and for tests/cases/aged_pipeline.v that is a21oi_1 and
nand3_1, which the aged libraries do not hold. The dont_use list steers it to a21oi_2 and nand3_4, and
the design then maps to dfrtp_1, a21oi_2, mux2_1, xor2_1 and nand3_4. For hdll the list also keeps out
the other drives of mux2 and clkmux2 (DONT_USE in tests/test_recipe.py). A design that still maps to a
cell outside the six is stopped by the recipe, which names the cell.

### Timing at the aged corners

```sh
FRAYGUARD_KIT_LIBERTY=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
FRAYGUARD_AGED_LIBERTY="liberty/hd/sky130_fd_sc_hd__tt_025C_1v80_nbti25.lib liberty/hd/sky130_fd_sc_hd__tt_025C_1v80_nbti30.lib liberty/hd/sky130_fd_sc_hd__tt_025C_1v80_pbti10.lib" \
FRAYGUARD_NETLIST=build/use/aged_pipeline.v FRAYGUARD_TOP=aged_pipeline \
FRAYGUARD_SDC=tests/cases/aged_pipeline.sdc \
sta -no_init -no_splash -exit frayguard/use/time_aged.tcl
```

frayguard/use/time_aged.tcl reads the libraries, links, checks the cells, reads the constraints and
prints, for each corner, `report_checks -scenes CORNER` for max and min paths with slews and loads.
frayguard/use/aged_corners.tcl holds the steps, and other scripts can source it as well. For aged
libraries A1 to An, one for each corner C1 to Cn, the reads are

| read | corner | library | purpose |
|---|---|---|---|
| 1 | C1 | A1 | links the instances of its cells |
| 2 | C1 | kit | links any other cell |
| 3 | C1 | A1 | times C1 |
| 2k (k = 2 to n) | Ck | kit | gives every linked cell a cell at Ck |
| 2k + 1 | Ck | Ak | times Ck |

The kit goes into every corner, because a linked cell without a cell at some corner stops
`link_design` with error 1112 before the recipe can name the cell. We tried reading the kit once, into
C1 only, and the link of a design with a21oi_1 stopped with that error at the second corner. Each read of a file after its first warns 1140
(library already exists), which is printed and does not stop the run.

In hd each kit read warns 1111 for the conditioned groups of xor2_1 and mux2_1, which the aged read
after it pairs anew. These warnings are let through when the corner's aged library holds the cell and
the kit's cell and the linked one differ in that group by `when` and `sdf_cond` alone, that is, with
the same edges for the same pins and type. Every other 1110 or 1111 stops the run.

Reports need `-scenes` (`report_dcalc` takes `-scene`) once there is more than one corner.
`report_dcalc` heads each arc with the library that the instance links to, even where another library
times the arc, so it cannot show which library a corner uses. The recipe's cell check finds that
library as described under Stops.

### Stops

The run stops with `Error: ... stopped after ...` and a non-zero exit in the cases below, and also on
an instance without a Liberty cell.

| stop | what OpenSTA would do without it |
|---|---|
| 1110 or 1111 in the read of an aged library or in the link | leave a port or timing group of the linked cell without a partner at that corner, timed with the linked cell's library |
| 1110 in a kit read, or 1111 in a kit read other than those let through | time the cell at that corner partly with another library, or hide a group or edge that our library lacks or adds |
| a cell of the design missing from an aged library | time every instance of it with the kit's cell or another corner's, with no message |
| an instance of a cell of the first aged library linked elsewhere, or of any other cell linked to a library other than the kit's | pair the kit's unconditioned groups with ours, so the non-unate arcs time fresh |
| a cell timed at a corner with a library other than that corner's aged library | time it fresh or at another corner's age, with no message |

OpenSTA prints 1110 and 1111 while it pairs a newly read cell with the linked one. We capture its
messages with `sta::redirect_string_begin` around each read and the link, print them, and stop as
above. The last three checks run after the link (`aged_corners::check_cells`), because OpenSTA has no
message for them.

The library check takes the first instance of each cell at each corner. For every arc between its pins
it compares OpenSTA's delay calculation of the linked arc at that corner (`sta::report_delay_calc_cmd`,
the command behind `report_dcalc`) with that of the matching arc of each other library read. A
matching arc has the same pins, type, edges, `when` and `sdf_cond`, and it is timed with its own
library's tables. Each pin's capacitance at the corner is compared in the same way. When no other
library matches, the linked cell's own library times the part. The corner's aged library must be
among the matches, for both min and max. For the six cells of tests/cases/path_fanout_hd.v at the four
hd corners `aged_corners::check_cells` took 0.2 s in our run.

- **An unmatched timing group (E4).** We removed only the fall_constraint of dfrtp_1's setup_rising
  from a copy of the nbti30 library. In the recipe's order the copy links the design and pairs with
  itself, and OpenSTA finds no setup path for a falling D. Of the three reads only the kit's names
  dfrtp_1, with 1111 for its setup group
  (tests/test_recipe.py::test_in_the_recipe_order_only_the_kit_read_shows_a_lost_setup_group). This is
  why a 1111 of a kit read is let through for a difference of condition alone. Read alone, the copy
  loses the falling setup with no warning at all
  (test_an_aged_library_alone_loses_the_falling_setup_quietly). With the kit's library read first,
  OpenSTA takes the kit's setup for both edges of D, 0.0611 ns for falling D at one flop where the
  complete library gives 0.1656 ns at the same slews (test_an_unmatched_setup_group_takes_the_kit_setup).
- **A missing cell (E5).** We left nand3_4 out of a copy of the nbti30 library. Read in the recipe's
  order, nand3_4 links to the kit's cell, and OpenSTA times it from the kit's table without a word,
  0.0635 ns from A falling to Y rising against 0.0939 ns in the aged table at the same slew and load
  (test_a_missing_cell_is_timed_fresh_without_a_warning). A cell can be left out of an aged library at
  a corner where its model misses, so even a design of the six cells needs this stop.
- **The kit's library read first (P4).** This was the recipe's order before the written hd libraries
  carried conditions. xor2_1 and mux2_1 link to the kit's cells, their conditioned groups find no
  partner, and every non-unate arc times with the kit's table at every corner. A script of our own in
  that order stops at the cell check, which names the kit as the library that times xor2_1 and mux2_1
  at both corners (test_stop_on_the_kit_read_first).
- **Other wrong orders.** Three orders of our own reach the link with no 1110 or 1111 beyond those
  that the recipe lets through: the kit read into a corner after its aged library, the two aged libraries read into
  each other's corner, and the first aged library not read again after the kit. The library check
  stops each of them and names the library that times each of the five cells
  (test_stop_on_an_instance_timed_with_the_wrong_library). After a late kit read, xor2_1's
  conditioned arcs still take the aged tables, and only its pin capacitances show the kit's cell.

### ebufn_2 on an internal net

OpenSTA loads a net with the Liberty capacitance of every pin on it, the driver's own pin included.
ebufn_2's Z carries its capacitance with the driver off, which the specification requires and which
stays written. Our tables already hold the cell's own junctions on Z, because their load index is
the external load alone. OpenSTA therefore counts Z's capacitance twice, and an ebufn_2 stage times
late by about that capacitance times the table's load slope. We timed A to Z on a net of three
fanouts (a21oi_2 A1, mux2_1 A0 and xor2_1 A, no wire) with a 0.1 ns slew at A, in OpenSTA and in
ngspice from the extracted cells, with `python -m frayguard three-state --lib hd --lib hdll` at
commit 9d6b777 (reports/three_state.md, `make library`). OpenSTA's delay less ngspice's:

| library | corner | rising Z | falling Z |
|---|---|---|---|
| hd | tt_025C_1v80 | +48.2 ps (+24.2%) | +21.0 ps (+10.9%) |
| hd | tt_025C_1v80_nbti30 | +83.2 ps (+27.8%) | +22.9 ps (+8.7%) |
| hdll | tt_025C_1v80 | +57.3 ps (+25.7%) | +24.1 ps (+11.4%) |
| hdll | tt_025C_1v80_nbti30 | +102.4 ps (+28.4%) | +27.3 ps (+8.7%) |

The same tables at the load pins alone lie 1.5 to 3.6% above ngspice at all four corners of both
libraries. The recipe leaves the effect in place, because OpenSTA 3.1.0 has no setting that removes
it. None of its delay calculators, case analysis on TE_B or disabling the TE_B arcs changes the
net's load (`report_net`) or the A to Z delay. `set_load -subtract_pin_load` replaces a net's whole
load by a figure given for that net and takes precedence over the net's SPEF, so it is no fix for a
placed design. A path through ebufn_2 A to Z on an internal net is therefore pessimistic for setup
and optimistic for hold by the amounts above.

### What the tests check

All run with `make test`. Figures are from our test run of 2026-12-21 on the libraries with refined
constraint tables.

| test in tests/test_recipe.py | checks | result |
|---|---|---|
| test_mapping_keeps_to_the_aged_cells | the mapped design uses only the six cells | dfrtp_1, a21oi_2, mux2_1, xor2_1, nand3_4 |
| test_setup_comes_from_the_aged_table | every setup of dfrtp_1 in the report against bilinear interpolation of the nbti30 setup_rising table at the reported CLK and D slews, within 0.1 ps, and at least 1 ps from the kit's table | pass, e.g. falling D 0.149793 ns against 0.149793 ns (kit 0.061128 ns), rising D 0.075000 ns against 0.075000 ns (kit 0.032409 ns) |
| test_setup_comes_from_the_aged_table_in_hdll | the same with hdll and its .lib.gz kit library | pass |
| test_one_corner_for_each_library | the four hd libraries in one run, each corner against its own table | pass |
| test_non_unate_arcs_take_the_aged_tables | pbti10 then nbti30, every sense of xor2_1 A and B and mux2_1 S from `report_dcalc` against the corner's table at the reported slew and load, within 0.1 ps and at least 1 ps from the kit's, and the path from a through xor2_1 A against its arc | pass, e.g. nbti30 xor2_1 A falling to X rising 0.335993 ns against 0.335989 ns (kit 0.193495 ns) |
| test_a_library_that_leaves_the_flop_out_stops_the_recipe | a copy of hd's tt_025C_1v80 library without dfrtp_1 stops the recipe naming the cell | pass |
| test_max_capacitance_check_takes_the_aged_limit | 0.1 pF on q violates at nbti30 and not at pbti10, against dfrtp_1's limit there | pass, limit 0.0781 pF |
| test_pulse_width_check_takes_the_value_of_the_corner | the required CLK pulse at each corner against that corner's table | pass, low pulse 0.4238 ns at pbti10 and 0.6049 ns at nbti30 |
| test_stop_on_a_cell_missing_from_the_aged_library | copies without nand3_4 or a21oi_2 stop, naming the cell | pass |
| test_stop_on_a_cell_that_abc_takes_from_the_kit | a mapping without dont_use stops on a21oi_1 and nand3_1 | pass |
| test_stop_on_an_unmatched_timing_group_or_port | a copy without the setup fall table stops on 1111 in the kit's read, or in its own read after the pbti10 library, a copy with a spare a21oi_2 pin stops on 1110 in the kit's read, and the stop quotes the captured lines | pass |
| test_stop_on_a_kit_warning_for_a_cell_the_aged_library_does_not_hold | nbti30 then a pbti10 copy without xor2_1 stops in the kit's read into pbti10 on xor2_1's 1111 lines | pass |
| test_a_kit_warning_is_cleared_only_for_a_condition_of_a_held_cell | the rule that lets a kit read's 1111 through, on an xor2_1 line, an a21oi_1 line and a garbled line | pass, only the xor2_1 line |
| test_the_recipe_order_passes_the_cell_check | the recipe's order of reads, written out, passes check_cells | pass |
| test_stop_on_an_instance_timed_with_the_wrong_library | the three wrong orders under Stops, each cell named with the library that times it | pass |
| test_stop_on_the_kit_read_first | the kit's library read first | pass |
| test_stop_on_an_aged_library_that_was_not_read | check_cells given an aged library that was never read | pass |

### max_capacitance with age

Each output's max_capacitance is the largest load at which every transition table of the output
stays within the smaller of default_max_transition and the pin's max_transition. NBTI slows the
pull-up, so the rising edges reach the limit at smaller loads. The figures below are read from the
committed files liberty/LIB/sky130_fd_sc_LIB__CORNER.lib, in pF.

| library | cell and pin | fresh | nbti25 | nbti30 | nbti30 / fresh |
|---|---|---|---|---|---|
| hd | a21oi_2 Y | 0.1282 | 0.0826 | 0.0719 | 56% |
| hd | mux2_1 X | 0.1412 | 0.0880 | 0.0779 | 55% |
| hd | xor2_1 X | 0.0679 | 0.0404 | 0.0352 | 52% |
| hd | nand3_4 Y | 0.4697 | 0.3432 | 0.3028 | 64% |
| hd | ebufn_2 Z | 0.1282 | 0.0818 | 0.0718 | 56% |
| hd | dfrtp_1 Q | 0.1414 | 0.0882 | 0.0781 | 55% |
| hdll | a21oi_2 Y | 0.0852 | 0.0518 | 0.0446 | 52% |
| hdll | mux2_1 X | 0.0987 | 0.0587 | 0.0513 | 52% |
| hdll | xor2_1 X | 0.0444 | 0.0250 | 0.0214 | 48% |
| hdll | nand3_4 Y | 0.3372 | 0.2257 | 0.1958 | 58% |
| hdll | ebufn_2 Z | 0.0881 | 0.0524 | 0.0454 | 52% |
| hdll | dfrtp_1 Q | 0.0989 | 0.0588 | 0.0514 | 52% |

The fresh values of a21oi_2, nand3_4 and ebufn_2 are the last load of their tables, where the limit
stops, so their true fresh limit lies higher and the shrink is larger than shown. pbti10 moves every
value by at most 0.17%. A net that passes fresh can fail at an aged corner, and
`report_check_types -max_capacitance -scenes CORNER` takes the corner's limit.

### Minimum pulse widths

The kit's pulse widths at the 0.5 and 1.5 ns slews are the full ramp of the pulse, 0.5/0.6 and
1.5/0.6 ns in hd. Ours are the narrowest runt pulse whose capturing edge still passes with at most
10% push-out. dfrtp_1 in hd, in ns, read from the kit's tt library and from our refined tables in
liberty/grids/hd.json:

| pulse | library | slew 0.01 | slew 0.5 | slew 1.5 |
|---|---|---|---|---|
| CLK high | kit | 0.1544 | 0.8333 | 2.5 |
| CLK high | ours, fresh | 0.1580 | 0.3092 | 0.4381 |
| CLK high | ours, nbti30 | 0.2267 | 0.3239 | 0.4519 |
| CLK low | kit | 0.2104 | 0.8333 | 2.5 |
| CLK low | ours, fresh | 0.2393 | 0.5101 | 0.9283 |
| CLK low | ours, nbti30 | 0.3939 | 0.7428 | 1.5468 |
| RESET_B low | kit | 0.1808 | 0.8333 | 2.5 |
| RESET_B low | ours, fresh | 0.3073 | 0.6252 | 1.1224 |
| RESET_B low | ours, nbti30 | 0.5426 | 0.9590 | 1.8582 |

In hdll the kit gives 0.627 and 1.877 ns at these slews, against our fresh high clock pulse of 0.28
and 0.41 ns. At the least slew ours lie above the kit's in both libraries. At the slower slews they
lie below the kit's full ramp, even at nbti30, with three exceptions at 0.5 ns and nbti30. These are
the RESET_B low pulse in hd (0.96 against 0.83 ns) and the CLK and RESET_B low pulses in hdll (0.71 and
0.93 against 0.63 ns). So at slow edges the pulse-width check of an aged corner mostly passes pulses
that the kit's fresh check refuses.

### gmin

Every deck of the cell measurements sets `.option gmin=1e-15` (frayguard/decks/delay.sp,
capacitance.sp, leakage.sp, constraint.sp, constraint_check.sp and disable_check.sp, and
tests/direct.py), against ngspice's default of 1e-12. The threshold deck (threshold.sp) keeps the
default, where the picoamperes that gmin can carry lie far below its criterion of 100 nA × W/L.

Its effect shows on a slow edge into a small load.
tests/test_gmin.py::test_gmin_moves_a_slow_rising_edge runs hdll a21oi_2 A1 to Y cell_rise at the
fresh corner, 1.271 ns input slew and 1.075 fF, from the DC operating point, in DelayJob's deck with
only the gmin line changed. Our run of 2026-12-20 printed 362.66 ps with gmin = 1e-12 and 369.25 ps
with 1e-15, 1.8% apart. The test asserts that the two differ by more than 1% and that each lies
within 1% of the earlier review's 362.7 and 369.3 ps.

## Timed path

The third proof times registered designs in OpenSTA against their own transistor-level runs, with
each written library. Two designs are timed, each in its own folder under frayguard/path/:

| design | folder | timed arcs | corners |
|---|---|---|---|
| registered_path | registered/ | a21oi_2 A1, xor2_1 A (positive), nand3_4 A, mux2_1 S (positive) | all four, both libraries |
| fanout_path | fanout/ | a21oi_2 B1, ebufn_2 A on an internal net, xor2_1 B (negative), nand3_4 C, mux2_1 A0 | tt_025C_1v80 and tt_025C_1v80_nbti30, both libraries |

The path cells are instantiated in the RTL on the intended path, because `abc -g` rebuilt such
cells from NAND gates in probe designs (design review D3). registered_path has a parity flop that
gives the mapper logic of its own, and ebufn_2 drives its output. In fanout_path the net after
xor2_1 drives three loads (the path's nand3_4, a flop and the parity logic), and a parity flop sits
behind two xor2_1 whose inputs move together, so its D only pulses. OpenSTA's worst path of that
design ends at the parity flop, a path that never switches, so the step times the path from the
named launch flop's CLK to the named capture flop's D and not the design's worst path (design review
G2). fanout_path has three inversions, so a falling launch makes D rise (P3).

The side inputs of each path are ports, held in the state that the arc's table holds. That is the
one state that sensitises the arc, or for an arc that the kit's hd library gives without a `when`,
the slowest of its states (a21oi_2 B1 with A1 high and A2 low, mux2_1 A0 with A1 high). With mux2_1
A1 held low, hd's nand3_4 to mux2_1 stage came out 52 ps later in OpenSTA than in ngspice at
tt_025C_1v80_nbti30 (design review F22).

| design | held inputs |
|---|---|
| registered_path | aoi_a2 1, aoi_b1 0, xor_b 0, nand_b 1, nand_c 1, mux_a0 0, mux_a1 1, rst_n 1, enable_n 0 |
| fanout_path | aoi_a1 1, aoi_a2 0, enable_n 0, xor_a 1, nand_a 1, nand_b 1, mux_a1 1, mux_s 0, rst_n 1 |

`python -m frayguard path --lib hd --lib hdll` times registered_path. Another design is given by
its folder, top module, held inputs, flops and path cells, as `make check` does for fanout_path:

```sh
python -m frayguard path --lib hd --lib hdll --corner tt_025C_1v80 --corner tt_025C_1v80_nbti30 \
  --design frayguard/path/fanout --top fanout_path --launch launch --capture capture \
  --hold aoi_a1=1 --hold aoi_a2=0 --hold enable_n=0 --hold xor_a=1 --hold nand_a=1 --hold nand_b=1 \
  --hold mux_a1=1 --hold mux_s=0 --hold rst_n=1 \
  --path-cell a21oi_2 --path-cell ebufn_2 --path-cell xor2_1 --path-cell nand3_4 --path-cell mux2_1
```

A flop is named by its register, which is the net its Q drives in the mapped netlist. Each corner
runs in its own folder, build/path/TOP/LIB/CORNER/, through these steps:

1. Yosys maps the design (frayguard/path/map.tcl): `tribuf` before synthesis, `dfflibmap` on the
   library, `abc -g NAND,AOI3,XOR,MUX`, and a techmap (cells_map.v) onto the six cells. An inverter is
   a nand3_4 driven on A with B and C tied high, and a two-input NAND ties C high. ABC's Liberty mapper
   cannot be used, because the six cells hold no inverter. Constants stay constants. Any Yosys error
   or a cell outside the six fails the step, and so does an output that the RTL leaves floating
   without an ebufn_2 on it.
2. The launch flop's CLK and D must be input ports, the capture flop must share the clock, and every
   other input must be held. A held input that is not a port, or a named flop that drives no net of
   its name, fails the step.
3. Yosys proves the mapped netlist equal to the RTL (equiv.tcl). The RTL side takes the cell table's
   functions (cells.v) and the netlist side reads the written library's functions, so a wrong
   function in the library fails the proof (design review D5). Yosys has no proof model of a
   three-state buffer, so the proof runs twice with a floating output read as 0 and then as 1, which
   together cover the enable. An unproven equivalence fails.
4. OpenROAD places the netlist on the kit's LEF (floorplan, global and detailed placement, global
   routing) with the layer RC of the installed flow's sky130hd platform, and writes the SPEF with
   `estimate_parasitics -global_routing` (place.tcl). hdll uses its own cell LEF on the same tech LEF
   and unithd site.
5. OpenSTA reads the Liberty, the netlist and the SPEF, with a propagated clock of 0.1 ns slew and the
   held inputs set by `set_case_analysis`, and writes the SDF (time_path.tcl). It reports the path
   from the launch flop's CLK to the capture flop's D for each edge at D, as text with six digits,
   because its JSON report rounds arrivals to about 1 ps. The path must hold every path cell. Every
   off-path input of a stage on the path must be a held port or a constant, and each stage's output
   edge must be the one that the cell's function gives with those inputs. A second session reads
   the SDF as well, and its arrivals must agree with the first's within 1%. Any warning of either
   session fails the step.
6. ngspice runs the mapped netlist from the extracted aged cell netlists that signoff simulates, with
   every resistor and capacitor of the SPEF, the corner's vdd, nbti, pbti, vbp and vbn, and a clock
   ramp whose 20 to 80% time is the derate times 0.1 ns. Constants are tied to the rails. An operating
   point does not set a stored bit, so each flop's bit is held on its slave latch node in the operating
   point, as the characteriser sets a flop's bit, and the reset stays high. The launch flop holds the
   level it leaves, the capture flop the level its D has before the edge, and every other flop a 0.
   Each edge at D is its own transient from rest (design review F20), launched with the edge that
   OpenSTA's path gives the launch flop's Q. D is the time from the launch flop's CLK pin (50%) to the
   capture flop's D (50%).
7. OpenSTA's arrival at the same pin, less the clock's arrival at the launch flop's CLK pin, must
   agree with D within 10% of D for both edges at every corner. This is an accuracy gate, and a miss
   fails `make check`.

reports/paths.md gives D, the arrival and the error of each design, library, corner and edge, and
names its run. In the run of commit 9d6b777 the falling edge at D of registered_path is the slower at
every corner, and OpenSTA is later than ngspice at every corner and edge, by 1.2 to 1.7% for D
falling and 2.6 to 3.2% for D rising:

| library | corner | D falling (ns) | OpenSTA (ns) | error | D rising (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 1.3237 | 1.3457 | +1.66% | 0.9263 | 0.9556 | +3.16% |
| hd | tt_025C_1v80_nbti25 | 1.8847 | 1.9137 | +1.54% | 1.2128 | 1.2474 | +2.86% |
| hd | tt_025C_1v80_nbti30 | 2.0706 | 2.1025 | +1.54% | 1.3074 | 1.3431 | +2.73% |
| hd | tt_025C_1v80_pbti10 | 1.3957 | 1.4193 | +1.69% | 0.9885 | 1.0182 | +3.00% |
| hdll | tt_025C_1v80 | 1.4683 | 1.4895 | +1.44% | 1.0060 | 1.0377 | +3.16% |
| hdll | tt_025C_1v80_nbti25 | 2.1744 | 2.2019 | +1.26% | 1.3620 | 1.3996 | +2.76% |
| hdll | tt_025C_1v80_nbti30 | 2.4124 | 2.4410 | +1.18% | 1.4825 | 1.5216 | +2.64% |
| hdll | tt_025C_1v80_pbti10 | 1.5453 | 1.5696 | +1.58% | 1.0718 | 1.1046 | +3.07% |

The registered path ages by 56% (hd) and 64% (hdll) at nbti30 on its slower edge, and by 5% at pbti10.

fanout_path in the same run:

| library | corner | D falling (ns) | OpenSTA (ns) | error | D rising (ns) | OpenSTA (ns) | error |
|---|---|---|---|---|---|---|---|
| hd | tt_025C_1v80 | 1.4516 | 1.4566 | +0.34% | 1.1972 | 1.2575 | +5.03% |
| hd | tt_025C_1v80_nbti30 | 2.2634 | 2.2514 | -0.53% | 1.7372 | 1.8419 | +6.02% |
| hdll | tt_025C_1v80 | 1.6333 | 1.6346 | +0.08% | 1.3631 | 1.4391 | +5.57% |
| hdll | tt_025C_1v80_nbti30 | 2.6621 | 2.6439 | -0.68% | 2.0944 | 2.2385 | +6.88% |

On fanout_path's rising edge at D the ebufn_2 stage differs most, OpenSTA 47 to 110 ps later than
ngspice, because OpenSTA counts Z's own capacitance in the load of the net it drives (design review
P1 and "Using the libraries").

The deck also measures the 50% crossing at every pin of OpenSTA's path, and reports/paths.md gives
the stage of each run that differs most. Most of the gap on the rising edge at D is one stage: at hd
tt_025C_1v80, nand3_4 A to Y rising after xor2_1's falling output takes 72.5 ps in ngspice against
87.4 ps in OpenSTA, 15 of the path's 29 ps. Our table is right for a ramp: a ramp of the same
0.1193 ns slew into the same 6.85 fF gives 87.8 ps from rest (tests/direct.py, our probe of
2026-12-21). xor2_1's real falling output is not a ramp, and a table of ramp inputs cannot carry its
shape (design review F21). At the aged corners the launch flop's CLK to Q on the rising edge and
xor2_1's rising output on the falling edge differ most, by 13 to 24 ps.

OpenROAD's SPEF writer leaves the capacitance of each pin node out of the *CAP lines, although the
*D_NET total counts it (design review F19). OpenSTA and our deck read the same lines, so the
comparison holds, but the wires carry less capacitance than OpenROAD estimated.

## Flow

| step | command | writes |
|---|---|---|
| netlists | `python -m frayguard netlists` | build/netlist/LIB/CELL.spice, build/models/aged_devices.spice, reports/device_vth.csv |
| refinement | `python -m frayguard refine --lib hd --lib hdll` | liberty/grids/LIB.json |
| constraint refinement | `python -m frayguard refine-constraints --lib hd --lib hdll` | liberty/grids/LIB.json, reports/constraint_centres_LIB.md |
| characterisation | `python -m frayguard characterise --lib hd --corner all` | build/tables/LIB/CORNER/CELL.json |
| Liberty | `python -m frayguard liberty --lib hd [--commit]` | build/lib/LIB/LIBRARY.lib (and liberty/LIB/) |
| threshold check | `python -m frayguard check-vth` | reports/vth_check.md |
| Liberty read check | `python -m frayguard check-read --lib hd --lib hdll` | (prints OpenSTA's complaints) |
| disable check | `python -m frayguard check-disable --lib hd --lib hdll --report reports/disable_check.md` | reports/disable_check.md |
| constraint check | `python -m frayguard check-constraints --lib hd --lib hdll --report reports/constraint_check.md` | reports/constraint_check.md |
| timed path | `python -m frayguard path --lib hd --lib hdll` (registered_path; another design by --design and its options) | build/path/TOP/LIB/CORNER/ (netlist, SPEF, SDF, decks), reports/paths.md |
| three-state effect | `python -m frayguard three-state --lib hd --lib hdll` | build/three_state/, reports/three_state.md |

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
  measured as any delay arc. A disable edge (TE_B rising) runs with Z held at VDD/2 by a stiff source,
  and the delay runs from 50% of TE_B to the driver's own current falling through 10% of its value at
  the operating point. That current is the conduction current (BSIM4's id) of the devices with drain
  or source on Z, summed over the polarity that drives the level before the edge. The crossing must
  come exactly once and after the edge starts, the driving devices must carry at least 1 µA and the
  others under 1% of it before the edge, or the job fails. Z does not move, so neither the load nor a
  fixture enters the figure. The current into the stiff source is not used, because the extracted
  capacitances couple the TE_B edge into it and it dips below 10% and back (hd nbti30: a crossing at
  62.9 ps at 0.0158 ns and at 37.1 ps at 0.0200 ns). Neither is the terminal current of the devices,
  whose own charge currents step where the TE_B ramp ends (design review F14). At slow slews the
  driver is off before TE_B reaches 50%, which gives a negative delay (hd 1 to Z at 1.5 ns: −101 ps
  fresh and −383 ps at nbti30 in liberty/hd). A disable arc gets cell_rise (0 to Z) and cell_fall
  (1 to Z), scalar zero transitions as the kit writes them, and no internal energy.
- Every table point and input edge is its own transient, which starts from the DC operating point of
  its side state and input level. No node carries the history of an earlier edge.
- Inside the input edge a corner of the ramp every slew/20 is a breakpoint. A breakpoint source (a
  1 mV triangle into a resistor, driving nothing) adds one every 9 ps from the start of the edge to
  the end of a settling span of ramp + 1.0 ns + 10 ns × load / last load, and the output must pass
  its last slew threshold inside that span. No time step inside the span exceeds 5 ps. After it the
  step grows freely for another 50 ns (1 µs for an input's own energy, whose small peak lets the
  drift of the internal nodes hold the window open for tens of ns), the output must end within 2% of
  its rail, and a transient of more than 20,000 time points fails the job.
- Internal energy is the energy from all supplies over a window that opens with the input edge and
  closes where the supply power, averaged over each time step (at its end), less the static power of the state
  the edge leaves behind, last falls through 0.1% of its peak (interpolated between steps). The mean
  over a step takes out the point-to-point ringing of the trapezoidal method once the step has grown,
  which kept one hd mux2_1 window open for the whole run. The static power of that state
  comes from an operating point and is taken off over the window, and on a rising output so is
  VDD × C × swing, the charge put on the load. A window still open at the end of the transient fails
  the job.
- Pin capacitance is the charge into the pin over one edge divided by VDD, each edge from its
  operating point, at the middle load of the pin's first arc. A pin's capacitance has no `when`, so
  it is the largest over every state of the other inputs, rise and fall apart. ebufn_2's Z gets its
  own capacitance the same way, driven by a ramp of the least slew in every state in which it floats
  (TE_B high, A low and high), and the largest is written.
- Every input with a state in which it toggles and leaves the output held gets internal_power over
  the slews of its arcs, the largest over those states, at the least load of its arcs. An output
  that is off (ebufn_2 A with TE_B high) is held at each rail in turn by a 1 Ω switch, as another
  driver on its net would hold it, and the holding source's current is not counted. Liberty adds a
  pin's energy whenever the pin toggles, so each arc's energy is the edge's energy less the pin's own
  energy for the same input edge. xor2_1's inputs and ebufn_2's TE_B have no held state, and the kit
  gives them no group either.
  Leakage is the static power from all supplies at every input state with gmin = 1e-15;
  cell_leakage_power is their mean.
- Every level of a deck sets vdd, nbti, pbti, vbp and vbn, each with its own alterparam, and prints
  them back; a level whose printed set differs from its corner is rejected. A control line that
  ngspice refuses, such as an alter with too many values, fails the job.
- Each arc's grid starts from the kit's index values. `refine` measures every grid-cell centre at every
  corner and adds arithmetic midpoints where a centre misses by more than 2.5% or 1 ps, at most three
  passes and 13 points an axis. The index lists are committed in liberty/grids/, and an arc whose worst
  centre at a corner still misses by more than 5% or 2 ps leaves its cell out of that corner's
  library (reports/refinement_LIB.md).
  A missing grid file, or an arc without a grid, is an error.

### The flop

dfrtp_1 is measured with the same decks as the other cells where it can be, and with a search of
its own for the constraints (frayguard/flop.py, frayguard/constraints.py).

- An operating point does not set a stored bit, so each transient of a delay arc, an energy or a
  capacitance starts from an initial condition on the slave latch node (two inverting stages before Q). Where the clock is high at the start the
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
- Each pin's capacitance is the largest over the states in which its edges keep the stored bit, with
  either bit and either clock phase, one job a bit and phase with its own initial condition.
- Leakage is taken at every input state with either stored bit, except a set bit under reset (12
  states, Q in the `when`).
- Every constraint run, the references too, first writes the stored bit as a clocked flop does. From
  rest, with CLK low, D at the stored bit, RESET_B high and the other bit on the slave latch node, CLK
  rises and writes the bit. Then CLK falls where the run starts it low, D moves to its start level
  (its previous edge) and RESET_B is asserted where the run starts them so. CLK's edges have the
  related pin's slew and the others the constrained pin's; the clock stays high 1 ns, and 1 ns
  passes between one edge and the next and before the run's own edges. Q must be at the other bit
  at rest and at the stored bit when the run's own edges begin, and every figure is read from there.
  The master's feedback pull-up is a stack of two PMOS whose middle node (hd a_651_413#, hdll
  a_649_413#) floats with D high and CLK low. At rest it sits at its leakage level near VDD, but a
  clock pulse leaves it near the middle of the swing and D's rise lifts it above VDD. When CLK rises
  after D has fallen, that charge pushes the master back towards the old bit, and a run from rest
  gives a falling-D setup and hold that are too small (design review F26). The delay arcs and energies keep their start from rest. At hd nbti30, CLK
  slew 0.01 ns, CLK to Q from rest is 0.73% faster rising and 0.09% slower falling than the clocked
  flop's (tests/test_clocked_flop.py::test_clk_to_q_from_rest_lies_within_one_percent_of_the_clocked_flop),
  and at hd fresh the written fall_power of D at 0.5 ns is 1.7% below the energy of D falling with
  Q held at 1 after a clock pulse (test_written_d_energy_within_five_percent_of_the_clocked_flop).
- The output load of every constraint run is the least load of the CLK arcs. index_1 is the related
  pin's transition and index_2 the constrained pin's. Each table point is a search on the offset
  between 50% points that ends when the interval between its last failing and passing runs is at most
  0.25 ps, so its step count follows from its bracket. At the kit's points the bracket is centred on
  zero at the fresh corner (on its half-width for a pulse width, which never goes below zero) and on
  the fresh value at every other corner. The half-width is 0.25 ns plus a quarter of the two ramps
  at the fresh corner and 0.1 ns plus half the fresh value's magnitude at the others. A bracket whose
  low end does not fail and high end pass doubles, at most three times, keeping the end already run,
  and then the job fails. The written value is the passing end of the last interval.
- Inside the bracket a step is a halving, or a run at the linear zero of the reciprocal push-out,
  1/p − 10 for p = delay/reference − 1, where both ends of the interval have an output that arrived.
  That quantity is close to linear in the offset near the limit, where the delay grows as the offset
  nears the point where Q no longer switches. Once the zero lies within 0.25 ps of an end, a pair of
  runs 0.25 ps apart about it ends the search when it straddles the limit. Two steps that leave more
  than half the interval are followed by a halving. Removal is judged by state and always halves.
- Each constraint group (the rise and fall tables of one timing group) is refined on its own axes by
  the rule of the delay tables (`python -m frayguard refine-constraints`): every grid-cell centre is
  measured at every corner by the same search, and an interval gains its midpoint where a centre
  beside it misses by more than 2.5% or 1 ps, at most three passes and 13 points an axis. A point
  measured in an earlier pass is kept, since an old centre becomes a grid point where both of its
  intervals split. A new point's bracket is centred on the linear value of the grid measured before
  it (the last pass's grid for a new grid point, this pass's for a centre), with a half-width of the
  error at the centre of the old grid cell that holds it (half that for a centre), at least 4 ps,
  doubling at most six times. Where an axis asks for more midpoints than its 13 points leave room for,
  all of them are measured across the whole other axis, and the axis keeps those that lie furthest
  from the straight line between their neighbours, against 2.5% or 1 ps. A centre's error is the sum
  of both axes' errors, so the order of the centres alone gave the room to intervals whose centres
  missed through the other axis (design review F18). The index lists and the refined tables of every
  corner are committed in liberty/grids/LIB.json. A table whose worst centre still misses 5% or 2 ps after the last pass
  leaves dfrtp_1 out of that corner's library, as a missed arc does (reports/constraint_centres_LIB.md).
- `characterise` runs the kit's points of each constraint table only, which stay on every refined axis,
  and writes them into the committed refined table. A value that moves by more than 0.25 ps, the
  search's final interval, stops the build.
- A step is classified by Q at a strobe time, three reference delays after the last input edge.
  Setup, hold, recovery and both pulse widths pass when Q is past its 50% threshold towards its new
  level at the strobe and the delay from the capturing edge (CLK rising, or RESET_B falling for its
  own pulse width) is at most 10% longer than in the reference run. The reference has the
  constrained input at its new level before the run's own edges (setup, recovery; D's move is the
  history's last edge), moves it never (hold) or not at all after the capturing edge (pulse widths);
  a low clock pulse's reference has a 2 ns low phase. Removal passes while Q stays below its threshold until the
  strobe, with D high. A pulse narrower than its ramp is a runt whose ramps meet at
  0.5 + width/(2 × ramp) of the swing, and a runt whose capturing edge never crosses 50% fails.
- The CLK pulse widths hold the larger of D low and D high, and RESET_B's the largest of the four
  CLK and D states.
- The search steps of one job run in one interactive ngspice process (`ngspice -p`), because
  each step depends on the last and each ngspice start loads the models again. Every exchange is
  kept in the run folder, and a later run on the same deck replays it while its commands match.
- `check-constraints` simulates, in a deck of its own with the crossings found in numpy and after a
  history of its own code that writes the stored bit as above, the middle
  point of every written constraint table at every corner of both libraries, where the flop must work
  at the written value in every side state and fail 10% short of it in at least one. It also runs one
  grid-cell centre of each table (the cell just below the middle point on each axis), where the flop
  must work in every state at Liberty's value there plus the larger of 5% and 2 ps, and fail in one
  at that value less the same. It reads reports/constraint_centres_LIB.md and fails on a written table
  without a row there, on a row outside 5% or 2 ps, and on a garbled or missing report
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
- dfrtp_1 gets the kit's ff group, its constraints as timing groups on D, RESET_B and CLK on their
  refined axes, with templates in the kit's naming (vio_N1_N2_1, constraint_N_0_1) added to the header
  for every shape the kit lacks, and an internal_power group on every input with its own energy over
  the pin's slews.
- Each arc with internal energy gets its own internal_power group with the arc's `when`. Where two
  arcs of one pin share a timing `when` (hd mux2_1 and xor2_1, both senses), each group takes the
  `when` of its side states instead. TE_B's energy is that of the enable arc.
- Every three_state_disable group carries scalar zero rise_transition and fall_transition tables,
  hdll's split groups their one edge, as the kit writes them. `check-read` reads every built library
  in OpenSTA and fails on any line that OpenSTA prints.
- Each table file of build/tables carries a digest of the simulator, the code, the decks, the models,
  the cell's netlist and its arcs' grids. `liberty` takes a table file only with the digest of this checkout and
  stops, naming the file, on any other. Cells without a table file come from the committed library.
- A cell is left out whole at a corner when any of its arcs missed its last refinement check there,
  never one arc, because OpenSTA drops a missing group without a word or takes the kit's. `liberty`
  then stops unless signoff/pending has the row LIB:liberty:CELL/CORNER/present with each measured
  error. An arc of the kit's cell missing from the tables always stops it.
- The run cache of each run folder and the session replay are keyed on the resolved ngspice path and
  the text of `ngspice -v`, the deck, the .spiceinit lines and every file that the deck's .include
  and .lib lines reach.

## Continuous integration

`.ci/run` makes a fresh venv and calls `make check`. CI characterises a fixed sample afresh on the
committed grids: ebufn_2 of hd and xor2_1 of hdll at tt_025C_1v80 and tt_025C_1v80_nbti25, and
dfrtp_1 of hd at tt_025C_1v80_nbti25. Across the two libraries that is each measurement kind (a
combinational cell with its `when`-split arcs and hdll's 0.75 slew derate, the three-state cell, the
flop) and each corner kind built so far. The compensated corner kind comes with the compensation
search. For dfrtp_1's
constraint tables the sample re-runs only the kit's own points, which stay on every refined axis,
and writes them into the committed refined tables; a committed value that moves by more than
0.25 ps stops it. It assembles whole libraries from the sample and the committed cells, and runs
`check-read` (any line OpenSTA prints fails it), `check-disable`, `check-constraints` (a middle point
and one grid-cell centre of every written constraint table), the timed paths (registered_path at the
four corners of both libraries, fanout_path at tt_025C_1v80 and tt_025C_1v80_nbti30) and `signoff
run` on both libraries. Signoff's rebuilt check compares the assembled libraries with the committed
ones within 1% or 0.5 ps. The faults check plants tests/faults/nmos_shift.patch in a copy of the
project, which `check-vth` must catch. Step times are printed at the end of each run and recorded in
reports/runtime.md.

Every deck of our own cells reads build/models/cell_models.spice, the kit's tt section without
continuous/models_fet.spice. That file holds only the kit's FET subcircuits, which no aged netlist
instances, and reading it took about 8 of the 9 s of each ngspice start. The characteriser checks
that the file holds subcircuits alone and that the tt section includes it once, and a deck that
instances a kit FET stops on the missing subcircuit. The tests' own second simulations keep the
whole library, so they cross-check the smaller one. The process pool starts the jobs with the most
transients first.

The sample is sized from measured two-core runs. In runs of 536c5a0, the former sample of five
cells (xor2_1 and ebufn_2 of both libraries, hd dfrtp_1) ran 64 jobs and 9,896 transients in
2,865 CPU s. dfrtp_1 took 1,615 s of it (its clear arc 657 s, its 156 constraint searches 609 s),
xor2_1 692 s and ebufn_2 558 s over both libraries, and each of the 64 ngspice starts spent about
8 s reading the kit's models. Its 64 decks are the same at 632c668 and 536c5a0, so the sample's
growth from 1,008 s (run of 632c668) to 1,268 s (fd6497a) and 1,648 s (the review's run) came from
a slower machine: one job of 324 transients took 52 s, and 72 to 86 s two hours later on the same
two cores. .ci/run on a fresh clone of commit e53cf55 under `taskset -c 0,1` took about 1,206 s (tests 267, sample 555, check-vth 23, check-constraints 85, check-disable 5, path 47, signoff 188; reports/runtime.md), and at 1e80efe, in an earlier session, about 2,354 s, against 40 minutes kept before the compensation search. `make test` runs the tests in two pytest processes side by side, on two
fixed lists of files that each held about half the run time, because each test's ngspice run takes
one core.

### Budgets

| item | figure | from |
|---|---|---|
| CI on two cores, e53cf55 (every constraint run with its clocked history) | about 1,206 s (tests 267, sample 555, check-vth 23, check-constraints 85, check-disable 5, path 47, signoff 188) | reports/runtime.md, .ci/run of e53cf55 |
| CI on two cores, 1e80efe | about 2,354 s (tests 556, sample 858, check-vth 54, check-constraints 117, check-disable 11, path 117, signoff 495) | reports/runtime.md of a61d71d, .ci/run of 1e80efe |
| CI on two cores, make check, 76b431c | 2,794 s (tests 555, sample 1025, check-vth 111, check-constraints 159, check-disable 49, path 232, signoff 628) | reports/runtime.md, .ci/run of 76b431c |
| CI on two cores, five-cell sample with the whole model library, second design included | 3,271 s (tests 682, sample 1,517, check-constraints 135, check-disable 47, path 187, signoff 601) | .ci/run of 9d6b777 |
| CI on two cores | 2,624 s (tests 487, sample 1,268, check-constraints 116, check-disable 31, path 117, signoff 481) | .ci/run of fd6497a |
| CI on two cores, before the timed path | 2,103 s (tests 427, sample 1,008, check-constraints 85, check-disable 27, signoff 452) | .ci/run of 632c668 |
| timed path, one corner (mapping, proof, placement, two OpenSTA sessions, two ngspice runs) | 25 to 34 s | the path step of that run, two workers |
| CI on two cores, tests in one process | 2,781 s (tests 763, check-constraints 193) | .ci/run of 21efaaa |
| one constraint point at the kit's points, ten halvings to 2.93 ps | 2.71 CPU s | hd dfrtp_1, fresh and nbti25, 156 points on four workers |
| the same points, search to 0.25 ps | 3.07 CPU s | the same points and workers |
| one point that refinement added, bracketed about its predicted value | 1.51 s of job time | refine-constraints run of 2026-12-20 (reports/library_runtime.md of commit d00e92f) |
| constraint refinement of dfrtp_1, both libraries, four corners | 13,468 points, 28,327 s of job time, about 4,230 s on 7 workers beside other runs | reports/library_runtime.md |
