# ----------------------------------------------------------------------------
# cli.py    command line of the opahold tool
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import time
from pathlib import Path

from opahold import (audit, bench, droop, emit, hold, kit, lut, power_up, ripple, sfdr, sim, size, spice, stress,
                     study, testbench, validate, wells)

ERRORS      = (sfdr.SfdrError, wells.WellsError, bench.BenchError, spice.SpiceError, kit.KitError,
               stress.StressError, lut.LutError, audit.AuditError, size.SizeError,
               validate.ValidateError, emit.EmitError, sim.SimError, testbench.TestbenchError,
               power_up.PowerUpError, ripple.RippleError, droop.DroopError, hold.HoldError, study.StudyError)
WELLS_TABLE = wells.TABLE


def _sfdr(arguments):
    result = sfdr.sfdr_of_file(arguments.file, arguments.samples, arguments.cycles)
    print(result.lines())


def _wells(arguments):
    table = wells.write_wells(arguments.netlist, arguments.table, arguments.output)
    print(f"wells: {len(table.isolboxes)} isolboxes added to {table.cell} in {arguments.output}")


def _bench(arguments):
    _, found = bench.run(arguments.deck, arguments.wells)
    for name, value in found.items():
        print(f"{name} = {value:.10g}")


def _kit(arguments):
    print(kit.report(arguments.kit))


def _stress(arguments):
    result = stress.run_bench(arguments.deck, arguments.wells)
    print(result.lines())
    print(result.notes())


def _power_up(arguments):
    margins, sample = power_up.run_bench(arguments.deck, arguments.wells)
    print(margins.lines())
    print(sample.lines())
    print(margins.notes())
    print(sample.notes())


def _ripple(arguments):
    result = ripple.run_bench(arguments.deck, arguments.wells)
    print(result.lines())
    print(result.notes())


def _droop(arguments):
    result = droop.run_bench(arguments.deck, arguments.wells)
    print(result.lines())
    print(result.notes())


def _hold(arguments):
    result = hold.run_bench(arguments.deck, arguments.feedthrough, arguments.wells)
    print(result.lines())
    print(result.notes())


def _study(arguments):
    corners = [corner for corner in arguments.corner.split(",") if corner]
    folder = study.run(arguments.candidate, arguments.benches, corners, arguments.out, cores=arguments.cores)
    print(f"study: {folder}")


def _lut(arguments):
    print(lut.build(arguments.out, arguments.workers, kit_name=arguments.kit).lines())


def _audit(arguments):
    audit.run(arguments.fixture, arguments.write)


def _size(arguments):
    start = time.perf_counter()
    at = None if arguments.at is None else (arguments.at[0], arguments.at[1] * 1e-12)
    print(size.run(arguments.spec, arguments.tables, arguments.out, at), end="")
    print(f"size_s = {time.perf_counter() - start:.1f}")


def _validate(arguments):
    start = time.perf_counter()
    result = validate.run(arguments.tables)
    print(validate.lines(result))
    if arguments.write:
        Path(arguments.write).parent.mkdir(parents=True, exist_ok=True)
        Path(arguments.write).write_text(validate.document(result, arguments.tables))
    print(f"validate_s = {time.perf_counter() - start:.1f}")


def _emit(arguments):
    output = arguments.out or (emit.BLOCK if arguments.sizes is None else emit.SIZED_VIEWS)
    for path in emit.run(output, arguments.devices, arguments.sizes):
        print(f"emit: {path}")


def _sim(arguments):
    report = sim.run(arguments.datasheet, arguments.corner, arguments.out)
    print(sim.lines(report))
    print(f"sim: {Path(arguments.out) / sim.REPORT} and {Path(arguments.out) / sim.PAGE}")


def _netlist(arguments):
    print(f"netlist: {testbench.netlist(arguments.testbench, arguments.output, arguments.symbol)}")


def _figures(arguments):
    columns = testbench.read_table(arguments.table, arguments.bench)
    vdd = float(os.environ.get("SIGNOFF_VDD", arguments.vdd))
    found = testbench.figures(arguments.bench, columns, vdd, testbench.SIGNOFF)
    if arguments.bench == "ron":
        rons, _ = testbench.track(columns, testbench.read_spec(), vdd)
        found = {f"ron_level{index}_ohm": float(ron) for index, ron in enumerate(rons, start=1)} | found
    print(testbench.lines(found))


def parser():
    top = argparse.ArgumentParser(prog="opahold", description="Sizing and sign-off of the bootstrapped sampling switch.")
    commands = top.add_subparsers(dest="command", required=True, metavar="COMMAND")

    spectrum = commands.add_parser("sfdr", help="SFDR of the held values in an ngspice wrdata table")
    spectrum.add_argument("file", metavar="FILE", help="table of time, v(vout), time, v(clk)")
    spectrum.add_argument("--samples", type=int, default=sfdr.SAMPLES, help="held values taken from the end (default %(default)s)")
    spectrum.add_argument("--cycles",  type=int, default=sfdr.CYCLES,  help="carrier cycles in the record (default %(default)s)")
    spectrum.set_defaults(action=_sfdr)

    table_help = "drawn isolboxes from make klayout-lvs (default %(default)s)"

    well = commands.add_parser("wells", help="add the drawn isolboxes to the cell in a netlist")
    well.add_argument("netlist", metavar="NETLIST", help="netlist that holds the cell's .subckt")
    well.add_argument("output",  metavar="OUTPUT",  help="netlist written with the isolboxes")
    well.add_argument("--table", default=WELLS_TABLE, help=table_help)
    well.set_defaults(action=_wells)

    run = commands.add_parser("bench", help="run a bench deck under signoff on the cell with its wells")
    run.add_argument("deck", metavar="DECK", help="ngspice deck with a title line, instantiating the cell")
    run.add_argument("--wells", default=WELLS_TABLE, help=table_help)
    run.set_defaults(action=_bench)

    check = commands.add_parser("stress", help="stress margins of every device of the cell under signoff")
    check.add_argument("deck", metavar="DECK", help="ngspice deck with a title line, instantiating the cell once")
    check.add_argument("--wells", default=WELLS_TABLE, help=table_help)
    check.set_defaults(action=_stress)

    start = commands.add_parser("power-up", help="first sample and junctions of the power-up bench under signoff")
    start.add_argument("deck", metavar="DECK", help="ngspice deck with a title line, instantiating the cell once")
    start.add_argument("--wells", default=WELLS_TABLE, help=table_help)
    start.set_defaults(action=_power_up)

    supply = commands.add_parser("ripple", help="SFDR and stress with ripple on the supply, under signoff")
    supply.add_argument("deck", metavar="DECK", help="ngspice deck with a title line, instantiating the cell once")
    supply.add_argument("--wells", default=WELLS_TABLE, help=table_help)
    supply.set_defaults(action=_ripple)

    sag = commands.add_parser("droop", help="change of the held sample while the input ramps, under signoff")
    sag.add_argument("deck", metavar="DECK", help="ngspice deck that writes droop_wave.txt")
    sag.add_argument("--wells", default=WELLS_TABLE, help=table_help)
    sag.set_defaults(action=_droop)

    held = commands.add_parser("hold", help="hold step and feedthrough of the held sample, under signoff")
    held.add_argument("deck", metavar="DECK", help="ngspice deck of the hold steps, which writes hold_wave.txt")
    held.add_argument("feedthrough", metavar="FEEDTHROUGH", help="ngspice deck of the feedthrough, which writes feedthrough_wave.txt")
    held.add_argument("--wells", default=WELLS_TABLE, help=table_help)
    held.set_defaults(action=_hold)

    sizing = commands.add_parser("size", help="size the switch from the specification and the tables")
    sizing.add_argument("spec", metavar="SPEC", nargs="?", default="blocks/bootstrap_switch/spec.toml",
                        help="sampling conditions (default %(default)s)")
    sizing.add_argument("--tables", default="build/lut", help="lookup tables from make lut (default %(default)s)")
    sizing.add_argument("--out", default="build/size/sizes.toml", help="sizes written (default %(default)s)")
    sizing.add_argument("--at", nargs=2, type=float, metavar=("WIDTH_UM", "CBOOT_PF"),
                        help="predict for these sizes instead of sizing")
    sizing.set_defaults(action=_size)

    views = commands.add_parser("emit", help="render the cell's schematic, symbol, testbenches and CACE datasheet")
    views.add_argument("--devices", default=str(emit.DEVICES), help="device table (default %(default)s)")
    views.add_argument("--sizes",   default=None, help="sizes from opahold size, which replace the table's sizes of MS, MB, MCH and CBOOT")
    views.add_argument("--out",     default=None,
                       help=f"folder of the views (default {emit.BLOCK}, or {emit.SIZED_VIEWS} with --sizes)")
    views.set_defaults(action=_emit)

    simulate = commands.add_parser("sim", help="run the datasheet's testbenches through CACE, or plain ngspice where it fails")
    simulate.add_argument("datasheet", metavar="DATASHEET", nargs="?", default=str(sim.DATASHEET),
                          help="CACE datasheet (default %(default)s)")
    simulate.add_argument("--corner", default=sim.CORNER, help="corner of the locked specification (default %(default)s)")
    simulate.add_argument("--out",    default=str(sim.FOLDER), help="folder of the report and the runs (default %(default)s)")
    simulate.set_defaults(action=_sim)

    testbench_netlist = commands.add_parser("netlist", help="netlist an emitted testbench with the cell as its instance alone")
    testbench_netlist.add_argument("testbench", metavar="TESTBENCH", help="xschem testbench")
    testbench_netlist.add_argument("output",    metavar="OUTPUT",    help="netlist written")
    testbench_netlist.add_argument("--symbol",  default="blocks/bootstrap_switch/xschem/bootstrap_switch.sym",
                                   help="the cell's symbol (default %(default)s)")
    testbench_netlist.set_defaults(action=_netlist)

    bench_figures = commands.add_parser("figures", help="figures of a run of a testbench in its signoff form")
    bench_figures.add_argument("bench", metavar="BENCH", choices=sorted(testbench.BENCHES), help="the bench")
    bench_figures.add_argument("table", metavar="TABLE", help="wrdata table the testbench wrote")
    bench_figures.add_argument("--vdd", type=float, default=3.3,
                               help="supply in V where SIGNOFF_VDD is not set (default %(default)s)")
    bench_figures.set_defaults(action=_figures)

    trial = commands.add_parser("study", help="run benches on a candidate's schematic under signoff, in a folder of its own")
    trial.add_argument("candidate", metavar="CANDIDATE", help="the candidate's device table")
    trial.add_argument("benches", metavar="BENCH", nargs="+", help="bench of the sign-off configuration")
    trial.add_argument("--corner", default="tt", help="corner or comma-separated corners (default %(default)s)")
    trial.add_argument("--out", default=None,
                       help=f"study folder (default {study.FOLDER}/CANDIDATE-BENCH-CORNER)")
    trial.add_argument("-j", "--cores", type=int, default=None, help="simulations at once (default: signoff's)")
    trial.set_defaults(action=_study)

    check_engine = commands.add_parser("validate", help="hold the engine's predictions against ngspice transients")
    check_engine.add_argument("--tables", default="build/lut", help="lookup tables from make lut (default %(default)s)")
    check_engine.add_argument("--write",  metavar="FILE", default=None, help="write the validation document")
    check_engine.set_defaults(action=_validate)

    facts = commands.add_parser("kit", help="print the ratings, geometry, MIM density and corners read from the kit")
    facts.add_argument("--kit", default=kit.KIT, help="kit folder under $PDK_ROOT (default %(default)s)")
    facts.set_defaults(action=_kit)

    tables = commands.add_parser("lut", help="build the lookup tables of the hv devices from ngspice sweeps")
    tables.add_argument("--out",     default=str(lut.FOLDER), help="folder of the tables (default %(default)s)")
    tables.add_argument("--workers", type=int, default=None, help="ngspice runs at once (default: one a core)")
    tables.add_argument("--kit",     default=kit.KIT, help="kit folder under $PDK_ROOT (default %(default)s)")
    tables.set_defaults(action=_lut)

    review = commands.add_parser("audit", help="recompute the figures printed in the reference notes")
    review.add_argument("--fixture", default=str(audit.FIXTURE), help="figures copied from the notes (default %(default)s)")
    review.add_argument("--write",   metavar="FILE", default=None, help="write the audit document instead of printing it")
    review.set_defaults(action=_audit)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.action(arguments)
    except ERRORS as error:
        print(f"opahold {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
