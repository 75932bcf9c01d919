import csv
from pathlib import Path

import liberty.parser
import numpy as np

from frayguard import cells, corners, kit, netlists, spice
from frayguard.logic import Expression

CASES = Path(__file__).resolve().parent / "cases"
LEAD = 100e-12
DERATE = {"hd": 1.0, "hdll": 0.75}

HEADER = """\
.lib "{models}" tt
.include "{aged}"
.include "{netlist}"
.temp 25
.option gmin=1e-15
.param vdd={vdd} nbti={nbti} pbti={pbti} vbp={vbp} vbn={vbn}
vpw pw 0 {{vdd}}
vpb pb 0 {{vdd-vbp}}
vnb nb 0 {{vbn}}
"""

DECK = """\
* one edge of {cell} from its DC operating point
""" + HEADER + """\
vin in 0 pwl(0 {start} {lead} {start} {end_time} {end})
{sides}
x0 {nodes} {cell}
cl y 0 {load}
.control
save v(in) v(y) v(pw) v(pb) v(nb) i(vpw) i(vpb) i(vnb)
alter @vin[pwl] = [ 0 {end} 1 {end} ]
op
let static = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))
echo "@@ static = $&static"
alter @vin[pwl] = [ 0 {start} {lead} {start} {end_time} {end} ]
tran {step} {stop} 0 {step}
meas tran d trig v(in) val={half} {input_edge}=1 targ v(y) val={half} {output_edge}=1
meas tran t trig v(y) val={first} {output_edge}=1 targ v(y) val={second} {output_edge}=1
echo "@@ d = $&d"
echo "@@ t = $&t"
{write}
.endc
.end
"""


def edge(folder, lib, short, related, state, input_edge, slew_ns, load_pf, level, stop=None, step=0.5e-12,
         waves=None):
    """A second simulation of one input edge from its DC operating point, in a deck written here and
    not by the characteriser, at a fixed small time step.

    Returns the delay and the 20-80% transition divided by the library's derate (s), and the static
    power of the state the edge leaves behind (W).
    """
    cell = cells.load_cell(lib, short)
    output = next(iter(cell.outputs))
    vdd = level.vdd
    nodes = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", related: "in", output: "y"}
    nodes.update({pin: f"s_{pin}" for pin in state})
    sides = "\n".join(f"vs_{pin} s_{pin} 0 {vdd if value else 0}" for pin, value in state.items())
    ramp = DERATE[lib] * slew_ns * 1e-9 / 0.6
    high = Expression(cell.outputs[output])({**state, related: 1})
    rising_out = (input_edge == "rise") == high
    start, end = (0, vdd) if input_edge == "rise" else (vdd, 0)
    stop = stop or LEAD + ramp + 1e-9 + 100e-9 * load_pf
    write = f"wrdata {waves} v(pw) i(vpw) v(pb) i(vpb) v(nb) i(vnb) v(y)" if waves else ""
    deck = DECK.format(cell=cell.name, models=kit.MODELS, aged=netlists.AGED_MODELS,
                       netlist=netlists.netlist_path(lib, cell.name), vdd=vdd, **level.params(),
                       start=start, end=end, lead=LEAD, end_time=LEAD + ramp, sides=sides,
                       nodes=" ".join(nodes[port] for port in cell.ports), load=load_pf * 1e-12,
                       step=step, stop=stop, half=vdd / 2, input_edge=input_edge,
                       output_edge="rise" if rising_out else "fall",
                       first=(0.2 if rising_out else 0.8) * vdd, second=(0.8 if rising_out else 0.2) * vdd,
                       write=write)
    values = spice.parse(spice.run(deck, folder, "edge"), ["d", "t", "static"], prefix="@@ ")
    return values["d"], values["t"] / DERATE[lib], values["static"]


def window_energy(waves, static, start=LEAD, fraction=1e-3):
    """Energy from all supplies over the window, less the static power over it, from saved currents.

    The window closes where the power averaged over each step, less the static power, last falls
    through the fraction of its peak after the start, interpolated between the two steps around that
    crossing.
    """
    data = np.loadtxt(waves)
    time = data[:, 0]
    power = -(data[:, 1] * data[:, 3] + data[:, 5] * data[:, 7] + data[:, 9] * data[:, 11])
    ends = time[1:]
    excess = np.abs((power[1:] + power[:-1]) / 2 - static) * (ends >= start)
    limit = fraction * excess.max()
    above = np.nonzero(excess > limit)[0][-1]
    if above == len(ends) - 1:
        raise AssertionError("window still open at the end of the run")
    share = (excess[above] - limit) / (excess[above] - excess[above + 1])
    close = ends[above] + share * (ends[above + 1] - ends[above])
    inside = (time > start) & (time < close)
    grid = np.concatenate(([start], time[inside], [close]))
    energy = np.trapezoid(np.interp(grid, time, power), grid)
    return energy - static * (close - start), close


def held_out_points():
    with open(CASES / "held_out_a21oi_2.csv") as handle:
        return list(csv.DictReader(handle))


def liberty_value(path, cell_name, related, when, table, slew, load):
    """Bilinear lookup in a written library, as OpenSTA reads it inside the grid."""
    from frayguard import refine
    library = liberty.parser.parse_liberty(Path(path).read_text())
    cell = library.get_group("cell", cell_name)
    if cell is None:
        return None
    for timing in cell.get_group("pin", "Y").get_groups("timing"):
        if kit.unquote(timing["related_pin"]) == related and (kit.unquote(timing.get("when")) or "") == when:
            group = timing.get_groups(table)[0]
            index_1 = [float(value) for value in group.get_array("index_1")[0]]
            index_2 = [float(value) for value in group.get_array("index_2")[0]]
            return refine.bilinear(index_1, index_2, group.get_array("values"), slew, load)
    return None


def level_of(lib, name):
    return corners.by_name(lib, [name])[0]


ENABLE_DECK = """\
* enable edge of {cell}, A high, Z rising from 0 V
""" + HEADER + """\
va a 0 {vdd}
vte te 0 pwl({te})
cl z 0 {load}
gpull z 0 value={{v(z) * v(pull)}}
vpull pull 0 pwl({pull})
x0 {nodes} {cell}
{hold}
.control
save v(te) v(z)
tran {step} {stop} 0 {step}
meas tran d trig v(te) val={half} fall=1 targ v(z) val={half} rise=1
meas tran t trig v(z) val={low} rise=1 targ v(z) val={high} rise=1
echo "@@ d = $&d"
echo "@@ t = $&t"
.endc
.end
"""


def enable_edge(folder, lib, level, slew_ns, load_pf, history=False, step=0.5e-12):
    """Delay and transition (divided by the derate) of TE_B falling with A high, in a deck written
    here. From rest, Z is held at 0 V by .ic through the operating point (TE_B high) and let go at
    the start. With history, the cell starts driven (TE_B low) and is disabled at 2.0 ns, Z is pulled
    low by 5 kOhm from 2.46 ns and let go at 3.96 ns, and TE_B starts to fall at 4.0 ns, the sequence
    of signoff's enable runs."""
    cell = cells.load_cell(lib, "ebufn_2")
    vdd = level.vdd
    ramp = DERATE[lib] * slew_ns * 1e-9 / 0.6
    nodes = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", "A": "a", "TE_B": "te", "Z": "z"}
    if history:
        start = 4.0e-9
        te = f"0 0 1.97e-9 0 2.03e-9 {vdd} {start} {vdd} {start + ramp} 0"
        pull = "0 0 2.43e-9 0 2.46e-9 2e-4 3.93e-9 2e-4 3.96e-9 0"
        hold = ""
    else:
        start = LEAD
        te = f"0 {vdd} {start} {vdd} {start + ramp} 0"
        pull = "0 0 1 0"
        hold = ".ic v(z)=0"
    deck = ENABLE_DECK.format(cell=cell.name, models=kit.MODELS, aged=netlists.AGED_MODELS,
                              netlist=netlists.netlist_path(lib, cell.name), vdd=vdd, **level.params(),
                              te=te, load=load_pf * 1e-12, pull=pull, hold=hold,
                              nodes=" ".join(nodes[port] for port in cell.ports), step=step,
                              stop=start + ramp + 1.5e-9, half=vdd / 2, low=0.2 * vdd, high=0.8 * vdd)
    values = spice.parse(spice.run(deck, folder, "enable"), ["d", "t"], prefix="@@ ")
    return values["d"], values["t"] / DERATE[lib]


# dfrtp_1's ports in the decks below, and the clock pulse that writes the stored bit in the clocked ones:
# 50% points at 0.8 and 1.3 ns, 50 ps ramps
FLOP_NODES = {"VGND": "0", "VPWR": "pw", "VPB": "pb", "VNB": "nb", "CLK": "ck", "D": "dt", "RESET_B": "rs", "Q": "q"}
CLOCK_PULSE = "0 0 0.775n 0 0.825n {vdd} 1.275n {vdd} 1.325n 0"


CLOCKED_DECK = """\
* {title}
""" + HEADER + """\
vck ck 0 pwl({ck})
vdt dt 0 pwl({dt})
vrs rs 0 {vdd}
x0 {nodes} {cell}
cl q 0 {load}
.control
save v(ck) v(dt) v(q)
tran {step} {stop} 0 {step}
meas tran before find v(q) at={before}
meas tran after find v(q) at={end}
let d = 0
let crossed = after {compare} {half}
if crossed
meas tran d trig v(ck) val={half} rise=2 targ v(q) val={half} {edge}=1 td={before}
end
echo "@@ before = $&before"
echo "@@ after = $&after"
echo "@@ d = $&d"
.endc
.end
"""


def clocked_capture(folder, lib, level, kind, offset_ns, slews_ns, load_pf, step=1e-12):
    """A falling-D setup or hold step of dfrtp_1 as a clocked flop meets it, in a deck written here and
    not by the characteriser. The stored bit is written by a clock pulse (50% points at 0.8 and 1.3 ns,
    50 ps ramps) from an operating point with CLK low and RESET_B high; the capturing CLK edge has its
    50% point at 5 ns. Setup: D high from the start, falling offset_ns before the capturing edge
    (None: at 2.0 ns), so the stored 1 is replaced by 0. Hold: D low from the start, rising at 2.0 ns,
    falling offset_ns after the capturing edge (None: never), so the stored 0 is replaced by 1.

    Returns Q before D's edge under test and at the end (V), and CLK to Q of the capturing edge (s),
    None where Q never crosses 50% after it.
    """
    cell = cells.load_cell(lib, "dfrtp_1")
    vdd = level.vdd
    clock_ramp, data_ramp = (DERATE[lib] * slew * 1e-9 / 0.6 for slew in slews_ns)
    capture = 5e-9
    ck = CLOCK_PULSE.format(vdd=vdd) + f" {capture - clock_ramp / 2} 0 {capture + clock_ramp / 2} {vdd}"
    if kind == "setup":
        start, moved, edge = vdd, [(2e-9 if offset_ns is None else capture - offset_ns * 1e-9, 0)], "fall"
    elif kind == "hold":
        start, edge = 0.0, "rise"
        moved = [(2e-9, vdd)] + ([] if offset_ns is None else [(capture + offset_ns * 1e-9, 0)])
    else:
        raise ValueError(f"no clocked step for {kind}")
    points, level_now = [0.0, start], start
    for middle, end in moved:
        points += [middle - data_ramp / 2, level_now, middle + data_ramp / 2, end]
        level_now = end
    before = min(middle for middle, _end in moved) - data_ramp / 2 - 0.1e-9
    stop = capture + clock_ramp / 2 + 3e-9
    deck = CLOCKED_DECK.format(title=f"clocked {kind} step of {cell.name}", models=kit.MODELS,
                               aged=netlists.AGED_MODELS, netlist=netlists.netlist_path(lib, cell.name), vdd=vdd,
                               **level.params(), ck=ck, dt=" ".join(f"{value:.10g}" for value in points),
                               nodes=" ".join(FLOP_NODES[port] for port in cell.ports), load=load_pf * 1e-12,
                               cell=cell.name, step=step, stop=stop, end=stop - 10e-12, before=before, half=vdd / 2, edge=edge,
                               compare='lt' if edge == 'fall' else 'gt')
    values = spice.parse(spice.run(deck, folder, f"clocked_{kind}"), ["before", "after", "d"], prefix="@@ ")
    return values["before"], values["after"], (values["d"] or None)


REST_DECK = """\
* {title}
""" + HEADER + """\
vck ck 0 pwl(0 0 {lead} 0 {end} {vdd})
vdt dt 0 {data}
vrs rs 0 {vdd}
x0 {nodes} {cell}
cl q 0 {load}
.ic v(x0.{latch})={stored}
.control
save v(ck) v(q)
tran {step} {stop} 0 {step}
meas tran d trig v(ck) val={half} rise=1 targ v(q) val={half} {edge}=1
echo "@@ d = $&d"
.endc
.end
"""


def rest_capture(folder, lib, level, rises, slew_ns, load_pf, step=1e-12):
    """CLK to Q of dfrtp_1 from its operating point, as the delay arcs are measured: D at the new bit,
    the other bit set on the slave latch node by an initial condition, CLK rising from rest."""
    from frayguard.flop import storage_node
    cell = cells.load_cell(lib, "dfrtp_1")
    vdd = level.vdd
    ramp = DERATE[lib] * slew_ns * 1e-9 / 0.6
    deck = REST_DECK.format(title=f"CLK to Q of {cell.name} from rest", models=kit.MODELS,
                            aged=netlists.AGED_MODELS, netlist=netlists.netlist_path(lib, cell.name), vdd=vdd,
                            **level.params(), lead=LEAD, end=LEAD + ramp, data=vdd if rises else 0,
                            nodes=" ".join(FLOP_NODES[port] for port in cell.ports), cell=cell.name,
                            load=load_pf * 1e-12, latch=storage_node(cell), stored=0 if rises else vdd,
                            step=step, stop=LEAD + ramp + 3e-9, half=vdd / 2, edge="rise" if rises else "fall")
    return spice.parse(spice.run(deck, folder, "rest"), ["d"], prefix="@@ ")["d"]


CLOCKED_ENERGY_DECK = """\
* {title}
""" + HEADER + """\
vck ck 0 pwl({ck})
vdt dt 0 pwl(0 {vdd} {begin} {vdd} {end} 0)
vrs rs 0 {vdd}
x0 {nodes} {cell}
cl q 0 {load}
.ic v(x0.{latch})=0
.control
save v(q) v(pw) v(pb) v(nb) i(vpw) i(vpb) i(vnb) v(dt)
tran {step} {stop} 0 {step}
let power = -(v(pw)*i(vpw) + v(pb)*i(vpb) + v(nb)*i(vnb))
meas tran e integ power from={begin} to={stop}
meas tran settled find power at={stop}
meas tran held find v(q) at={stop}
echo "@@ e = $&e"
echo "@@ settled = $&settled"
echo "@@ held = $&held"
.endc
.end
"""


def clocked_d_fall_energy(folder, lib, level, slew_ns, load_pf, window=20e-9, step=1e-12):
    """Internal energy of D falling with CLK low and Q held at 1, in a deck written here: Q starts at 0,
    a clock pulse (50% points at 0.8 and 1.3 ns, 50 ps ramps) writes the 1 with D high, and D's ramp
    begins at 5 ns. The energy from all supplies over `window` from there, less the power at its end
    over the window. Returns the energy (J) and Q at the end (V)."""
    from frayguard.flop import storage_node
    cell = cells.load_cell(lib, "dfrtp_1")
    vdd = level.vdd
    ramp = DERATE[lib] * slew_ns * 1e-9 / 0.6
    begin = 5e-9
    deck = CLOCKED_ENERGY_DECK.format(title=f"D falling with Q held at 1 in {cell.name}, clocked", models=kit.MODELS,
                                      aged=netlists.AGED_MODELS, netlist=netlists.netlist_path(lib, cell.name),
                                      vdd=vdd, **level.params(), ck=CLOCK_PULSE.format(vdd=vdd), begin=begin,
                                      end=begin + ramp,
                                      nodes=" ".join(FLOP_NODES[port] for port in cell.ports), cell=cell.name,
                                      load=load_pf * 1e-12, latch=storage_node(cell), step=step,
                                      stop=begin + window)
    values = spice.parse(spice.run(deck, folder, "energy"), ["e", "settled", "held"], prefix="@@ ")
    return values["e"] - values["settled"] * window, values["held"]
