"""Whole-circuit benches: a plain deck on the one harness, run again at the next step cap of a fixed ladder
whenever ngspice stops with 'Timestep too small' at an osc edge."""

import dataclasses
import os
import re
import sys
from pathlib import Path

import post_osc_trim
import post_startup
import spicerun
import waveform
from waveform import MeasureError

# Step caps in ns, in the order tried. A stop is fixed by the netlist and the cap, so only another cap can
# end a stopped run. Each bench starts at the cap that ended most of its full-length runs in CI: steady
# ended at 0.8 ns at every corner but ff_hot, and osc_trim and startup at 1.0 ns at every corner (commit
# 6f0863a), while quiescent stopped at 1.0 and 1.2 ns and ended at 0.8 ns.
LADDER_NS = (0.8, 1.0, 1.2)
LATE_LADDER_NS = (1.0, 1.2, 0.8)


def caps(ladder_ns=LADDER_NS):
    """The bench's ladder, or the one cap that a run made with `signoff sim ... --at step_cap=NS` asks for,
    which compares figures across caps and never stands in CI."""
    asked = os.environ.get("SIGNOFF_STEP_CAP")
    if asked is None:
        return ladder_ns
    try:
        cap = float(asked.removesuffix("n"))
    except ValueError:
        raise MeasureError(f"SIGNOFF_STEP_CAP={asked!r} is no step cap in ns") from None
    if not 0.1 <= cap <= 5:
        raise MeasureError(f"SIGNOFF_STEP_CAP={asked!r} lies outside 0.1 to 5 ns")
    return (cap,)

# a guard against a hung ngspice only; signoff's own time-out covers the whole ladder
ATTEMPT_MINUTES = 240

STOP_TIME = re.compile(r"time\s*=\s*([-+0-9.eE]+)")

@dataclasses.dataclass(frozen=True)
class Bench:
    deck: str
    printed: tuple = ()
    table: str = ""
    hidden: tuple = ()
    finish: object = None
    ladder: tuple = LADDER_NS
    gated: bool = False


def finish_plain(folder, printed):
    return printed


def finish_startup(folder, printed):
    return printed | post_startup.figures(waveform.read_table(folder / "startup.txt"))


def finish_osc_trim(folder, printed):
    table = waveform.read_table(folder / "osc_trim.txt")
    return printed | post_osc_trim.figures(table, float(spicerun.environment("vdd")))


BENCHES = {
    "steady": Bench("benches/steady.sp",
                    printed=("vll_v", "vout_v", "vout_mvpp", "vll_mvpp", "input_uw", "converter_pct", "total_pct",
                             "window_us", "input_pj", "converter_pj", "load_pj"),
                    hidden=("input_pj", "converter_pj", "load_pj"), finish=finish_plain, gated=True),
    "startup": Bench("benches/startup.sp", table="startup.txt", finish=finish_startup, ladder=LATE_LADDER_NS),
    "osc_trim": Bench("benches/osc_trim.sp", table="osc_trim.txt", finish=finish_osc_trim, ladder=LATE_LADDER_NS),
    "quiescent": Bench("benches/quiescent.sp", printed=("vout_v", "power_uw", "replica_na"), finish=finish_plain,
                       gated=True),
    "step": Bench("benches/step.sp", printed=("vout_light_v", "step_dip_mv"), finish=finish_plain),
}


def count_gated(name, figures, logic_off_uw):
    """The figures with the logic's draw after done added to the input. d_cosim puts no load on a rail, so
    the draw comes from the logic_off bench's gated run of the routed logic at the same corner."""
    if not (logic_off_uw >= 0 and logic_off_uw < 1e3):
        raise MeasureError(f"the gated draw {logic_off_uw!r} uW is no power")
    needed = {"steady": ("input_uw", "input_pj", "converter_pj", "load_pj", "window_us"), "quiescent": ("power_uw",)}[name]
    if missing := [figure for figure in needed if figure not in figures]:
        raise MeasureError(f"no {', '.join(missing)} to add the gated draw to")
    counted = dict(figures) | {"logic_off_uw": logic_off_uw}
    if name == "quiescent":
        counted["power_uw"] = figures["power_uw"] + logic_off_uw
        return counted
    input_pj = figures["input_pj"] + logic_off_uw * figures["window_us"]
    counted["input_uw"] = figures["input_uw"] + logic_off_uw
    counted["converter_pct"] = 100 * figures["converter_pj"] / input_pj
    counted["total_pct"] = 100 * figures["load_pj"] / input_pj
    return counted


def attempt_deck(relative, cap_ns):
    """The plain deck with signoff's header and netlist, the kit's cells, and the step cap of one attempt."""
    text = spicerun.deck(relative, {"step_cap": f"{cap_ns:g}n"})
    title, _, body = text.partition("\n")
    return "\n".join([title, f".include {spicerun.environment('header')}", f".include {spicerun.environment('netlist')}",
                      spicerun.kit_cells(), body])


def printed_figures(log):
    figures = {}
    for line in log.splitlines():
        if match := spicerun.FIGURE.match(line):
            figures[match[1]] = float(match[2])
    return figures


def ladder(name, bench, folder):
    """Run the bench's deck at each cap of the ladder until one run ends. Returns the cap in ns, the number
    of stopped attempts and the figures that the run that ended printed."""
    stopped = 0
    ladder_ns = caps(bench.ladder)
    for cap in ladder_ns:
        attempt = f"{name}_cap{cap:.1f}ns"
        table = folder / bench.table if bench.table else None
        if table:
            table.unlink(missing_ok=True)

        log, returncode = spicerun.execute(attempt_deck(bench.deck, cap), attempt, folder, ATTEMPT_MINUTES)
        if stop := spicerun.stopped_attempt(log, returncode, f"at a {cap:g} ns step cap", folder / f"{attempt}.log"):
            stopped += 1
            # Keep the stopped attempt's partial table apart, so that only the run that ends is measured.
            if table and table.exists():
                table.rename(folder / f"{attempt}_{bench.table}")
            at = STOP_TIME.search(stop[0])
            where = f"{float(at[1]) * 1e6:.3f} us" if at else "an unknown time"
            print(f"note: the attempt at a {cap:g} ns step cap stopped at {where}, see {attempt}.log")
            continue

        printed = printed_figures(log)
        if missing := [figure for figure in bench.printed if figure not in printed]:
            raise MeasureError(f"the run at a {cap:g} ns step cap printed no {', '.join(missing)}")
        return cap, stopped, printed
    raise MeasureError(f"ngspice stopped at every step cap of the ladder ({', '.join(f'{cap:g}' for cap in ladder_ns)} ns)")


def measure(name, folder):
    if name not in BENCHES:
        raise MeasureError(f"no whole-circuit bench {name!r}; the benches are {', '.join(BENCHES)}")
    bench = BENCHES[name]
    cap, stopped, printed = ladder(name, bench, folder)
    figures = bench.finish(folder, printed)
    if bench.gated:
        import logic_off_bench

        # The whole-circuit decks do not carry the hold block, so its latches, bit and header all count.
        figures = count_gated(name, figures, logic_off_bench.gated_draw_uw(folder, header_only=False))
    figures = {figure: value for figure, value in figures.items() if figure not in bench.hidden}
    return figures | {"step_cap_ns": cap, "stopped_attempts": stopped}


def main():
    if len(sys.argv) != 2:
        raise SystemExit(f"usage: {sys.argv[0]} BENCH, with BENCH one of {', '.join(BENCHES)}")
    for name, value in measure(sys.argv[1], Path(spicerun.environment("dir"))).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
