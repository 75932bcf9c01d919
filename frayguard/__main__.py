import argparse
import sys


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m frayguard")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("netlists", help="extract the cells, measure thresholds, write aged netlists")
    arguments = parser.parse_args(argv)

    if arguments.command == "netlists":
        from . import netlists
        netlists.build()
    return 0


if __name__ == "__main__":
    sys.exit(main())
