# The rapt command

import argparse
import sys
from pathlib import Path

from rapt.build import build_views
from rapt.primitives.base import PrimitiveError
from rapt.rules.guard_ring import RingCheckError


def build(args) -> int:
    from rapt.blocks.opamp_ab import OpampAB
    from rapt.build import SPICE_HEADER, write_all
    from rapt.sweep import SWEEP, by_name

    out = Path(args.out)
    chosen = [by_name(name) for name in args.cells if name != "opamp_ab"] if args.cells else list(SWEEP)
    for primitive in chosen:
        build_views(primitive, out)
        print(f"built {primitive.name}")

    # Write the op-amp's schematic; its layout is not drawn yet
    if not args.cells or "opamp_ab" in args.cells:
        amplifier = OpampAB()
        write_all({out / "blocks" / f"{amplifier.name}.spice": SPICE_HEADER + amplifier.subckt()}, {})
        print(f"built {amplifier.name} (schematic only)")
    return 0


def check_rings(args) -> int:
    from rapt.rules.guard_ring import check_folder

    failed = 0
    for name, problems in check_folder(Path(args.folder)).items():
        if problems is None:
            print(f"{name}: no Activ and no GatPoly, so no transistor and no ring to judge")
        elif problems:
            failed += 1
            for problem in problems:
                print(f"{name}: {problem}")
        else:
            print(f"{name}: rings whole")
    if failed:
        print(f"guard-ring check failed on {failed} cells")
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv

    # Hand the analysis commands their own options
    if argv and argv[0] == "analyse":
        from rapt.analysis.analyse import main as analyse

        return analyse(argv[1:])
    if argv and argv[0] == "opcheck":
        from rapt.analysis.opcheck import main as opcheck

        return opcheck(argv[1:])

    parser = argparse.ArgumentParser(prog="rapt", description="Rail Amplifier Primitive Toolkit")
    commands = parser.add_subparsers(dest="command", required=True)
    step = commands.add_parser("build", help="write SPICE, GDS and LEF of the primitive sweep")
    step.add_argument("cells", nargs="*", help="cells of the sweep to build (default: all)")
    step.add_argument("--out", default="build", help="build folder")
    step.set_defaults(run=build)
    commands.add_parser("analyse", help="hand figures of opamp_ab beside ngspice (see rapt analyse -h)")
    commands.add_parser("opcheck", help="saturation margins of opamp_ab at nine points (see rapt opcheck -h)")
    step = commands.add_parser("check-rings", help="check every guard ring in a folder of GDS files")
    step.add_argument("folder", help="folder of GDS files")
    step.set_defaults(run=check_rings)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (PrimitiveError, KeyError, RingCheckError) as error:
        print(f"rapt: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
