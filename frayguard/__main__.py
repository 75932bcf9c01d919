import argparse
import shutil
import sys


def main(argv=None):
    from . import kit

    parser = argparse.ArgumentParser(prog="python -m frayguard")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlists", help="extract the cells, measure thresholds, write aged netlists")

    refine = commands.add_parser("refine", help="refine each arc's grid at every corner")
    refine.add_argument("--lib", action="append", required=True)
    refine.add_argument("--cells", nargs="+", default=kit.BUILT_CELLS)

    centres = commands.add_parser("refine-constraints", help="refine each flop constraint's axes at every corner")
    centres.add_argument("--lib", action="append", required=True)
    centres.add_argument("--cells", nargs="+", default=kit.BUILT_CELLS)

    characterise = commands.add_parser("characterise", help="characterise cells at some corners")
    characterise.add_argument("--lib", required=True)
    characterise.add_argument("--corner", action="append", help="a corner name, or all (the default)")
    characterise.add_argument("--cells", nargs="+", default=kit.BUILT_CELLS)

    library = commands.add_parser("liberty", help="write each corner's Liberty from fresh or committed cells")
    library.add_argument("--lib", required=True)
    library.add_argument("--cells", nargs="+", default=kit.BUILT_CELLS)
    library.add_argument("--commit", action="store_true", help="copy the libraries into liberty/")

    commands.add_parser("check-vth", help="measure every device's threshold shift at every corner")
    commands.add_parser("check-disable", help="compare the disable delays of ebufn_2 with a separate simulation")
    commands.add_parser("check-constraints", help="simulate each flop constraint at its written value and 10% short")
    commands.add_parser("path", help="time the registered path in OpenSTA against ngspice at every fixed corner")
    commands.add_parser("three-state", help="time ebufn_2 on an internal net in OpenSTA against ngspice")
    check_read = commands.add_parser("check-read", help="read each built library in OpenSTA")
    check_read.add_argument("--lib", action="append", required=True)
    arguments, rest = parser.parse_known_args(argv)
    if rest and arguments.command not in ("check-vth", "check-disable", "check-constraints", "path", "three-state"):
        parser.error(f"unrecognised arguments: {' '.join(rest)}")

    if arguments.command == "netlists":
        from . import netlists
        netlists.build()
    elif arguments.command == "refine":
        from . import flow
        flow.refine_libraries(arguments.lib, arguments.cells)
    elif arguments.command == "refine-constraints":
        from . import flow
        flow.refine_constraints(arguments.lib, arguments.cells)
    elif arguments.command == "characterise":
        from . import corners, flow
        names = arguments.corner or ["all"]
        if names == ["all"]:
            names = [level.name for level in corners.fixed(arguments.lib)]
        flow.characterise(arguments.lib, names, arguments.cells)
    elif arguments.command == "liberty":
        from . import assemble
        lib = kit.library(arguments.lib)
        written = assemble.assemble(arguments.lib, [lib.cell(short) for short in arguments.cells])
        if arguments.commit:
            for path in written:
                target = assemble.COMMITTED / arguments.lib / path.name
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(path, target)
    elif arguments.command == "check-read":
        from . import readcheck
        return readcheck.main([item for lib in arguments.lib for item in ("--lib", lib)])
    elif arguments.command == "check-disable":
        from . import disablecheck
        return disablecheck.main(rest, prog="python -m frayguard check-disable")
    elif arguments.command == "check-constraints":
        from . import constraintcheck
        return constraintcheck.main(rest, prog="python -m frayguard check-constraints")
    elif arguments.command == "path":
        from . import timedpath
        return timedpath.main(rest, prog="python -m frayguard path")
    elif arguments.command == "three-state":
        from . import threestate
        return threestate.main(rest, prog="python -m frayguard three-state")
    elif arguments.command == "check-vth":
        from . import vthcheck
        return vthcheck.main(rest, prog="python -m frayguard check-vth")
    return 0


if __name__ == "__main__":
    sys.exit(main())
