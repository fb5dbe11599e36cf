# The rapt command

import argparse
import sys
from pathlib import Path

from rapt.build import build_views
from rapt.primitives.base import PrimitiveError
from rapt.rules.gds import CheckError


def build(args) -> int:
    import klayout.db as db

    from rapt.blocks.opamp_ab import OpampAB
    from rapt.blocks.opamp_layout import draw_block
    from rapt.build import LEF_HEADER, SPICE_HEADER, write_all
    from rapt.layout.lef import macro
    from rapt.sweep import SWEEP, by_name

    out = Path(args.out)
    chosen = [by_name(name) for name in args.cells if name != "opamp_ab"] if args.cells else list(SWEEP)
    for primitive in chosen:
        build_views(primitive, out)
        print(f"built {primitive.name}")

    # Write the op-amp's schematic, layout, abstract and routing estimate
    if not args.cells or "opamp_ab" in args.cells:
        amplifier = OpampAB()
        folder = out / "blocks"
        layout = db.Layout()
        layout.dbu = 0.001
        drawing = draw_block(amplifier, layout)
        cell = drawing.cell
        for pin, count in drawing.widened.items():
            print(f"{amplifier.name}: {pin.label} ({pin.net}) has {count} of the {pin.columns} columns it asks for")
        write_all({folder / f"{amplifier.name}.spice": SPICE_HEADER + amplifier.subckt(),
                   folder / f"{amplifier.name}.lef": LEF_HEADER + macro(layout, cell),
                   folder / f"{amplifier.name}_routing.spice": SPICE_HEADER + amplifier.routing_estimate()},
                  {folder / f"{amplifier.name}.gds": layout})
        print(f"built {amplifier.name} and its routing estimate")
    return 0


def check_rings(args) -> int:
    from rapt.rules.guard_ring import check_folder

    failed = 0
    for name, problems in check_folder(Path(args.folder), block=args.block).items():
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


def check_rules(args) -> int:
    from rapt.rules import latch_up, wide_metal
    from rapt.rules.gds import gds_files, read_top_cell

    failed = 0
    files = gds_files(Path(args.folder))
    for path in files:
        layout, cell = read_top_cell(path)
        lines, violations = [], []
        for rule in (latch_up, wide_metal):
            printed, broken = rule.report(layout, cell)
            lines += printed
            violations += broken
        for line in lines:
            print(f"{path.name}: {line}")
        failed += bool(violations)
    if failed:
        print(f"LU.b and wide-metal checks failed on {failed} of {len(files)} cells")
        return 1
    print(f"LU.b and wide-metal checks passed on {len(files)} cells")
    return 0


def net_caps(args) -> int:
    from rapt.analysis.net_caps import NetlistError, estimate_table, report

    try:
        if args.estimate_table:
            from rapt.blocks.opamp_ab import ROUTING_ESTIMATE_FF

            if args.nets:
                raise NetlistError("--estimate-table takes its nets from the routing estimate, so name none")
            table = estimate_table(Path(args.netlist), ROUTING_ESTIMATE_FF)
            if args.out:
                Path(args.out).write_text(table)
                print(f"wrote {args.out}")
            else:
                print(table, end="")
            return 0
        if not args.nets or args.out:
            raise NetlistError("name at least one net, and give --out only with --estimate-table")
        for line in report(Path(args.netlist), args.nets):
            print(line)
    except NetlistError as error:
        print(f"rapt: {error}", file=sys.stderr)
        return 2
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
    step.add_argument("--block", action="store_true",
                      help="judge each file as a block, which needs one substrate ring around everything")
    step.set_defaults(run=check_rings)
    step = commands.add_parser("check-rules", help="check LU.b and wide-metal spacing in a folder of GDS files")
    step.add_argument("folder", help="folder of GDS files")
    step.set_defaults(run=check_rules)
    step = commands.add_parser("net-caps", help="wiring capacitance of nets in an extracted netlist")
    step.add_argument("netlist", help="netlist with capacitor lines, such as signoff's extraction")
    step.add_argument("nets", nargs="*", help="nets to report")
    step.add_argument("--estimate-table", action="store_true",
                      help="write opamp_ab's routing estimate beside the extraction as an RST table instead")
    step.add_argument("--out", help="file for the table (default: print it)")
    step.set_defaults(run=net_caps)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (PrimitiveError, KeyError, CheckError) as error:
        print(f"rapt: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
