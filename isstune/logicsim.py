# ------------------------------------------------------------------------------
# logicsim.py   band-select bench and reset test in Icarus
# ------------------------------------------------------------------------------
"""Runs the band-select bench (tb/bandsel_tb.sv) and reset test (tb/bandsel_reset_tb.sv) in
Icarus and checks every line they print.

A table is the model's CSV with the header band,code,vtune_v,f_hz; only the rows at vtune 0.3,
0.9 and 1.5 V are used. A search passes when the chosen setting holds its target within its
tuning range, f(band, code, 1.5 V) <= f_target <= f(band, code, 0.3 V).

    python3 -m isstune.logicsim TABLE FOLDER [--reach-weight N | --reach-weight table] [--cases]

prints `name = number` lines; the exit status is 0 with no failure, 1 with failures or unknown
outputs, 2 when the bench could not run.
"""

from __future__ import annotations

import argparse
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

__all__ = [
    "LogicSimError",
    "Setting",
    "Search",
    "BenchResult",
    "read_table",
    "targets",
    "reach_weight",
    "target_count",
    "expected_searches",
    "write_inputs",
    "parse_bench",
    "parse_reset",
    "run_bench",
    "run_reset",
    "run_cases",
    "main",
]

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "bandsel.sv"
BENCH = ROOT / "tb" / "bandsel_tb.sv"
RESET_BENCH = ROOT / "tb" / "bandsel_reset_tb.sv"
CASES = ROOT / "tests" / "cases"

HEADER = "band,code,vtune_v,f_hz"
VTUNE_LOW_F = 1.5                      # V, bottom of each setting's range
VTUNE_SEARCH = 0.9                     # V, held during the search
VTUNE_HIGH_F = 0.3                     # V, top of each setting's range

COVER_LOW = 1.1e9                      # Hz
COVER_HIGH = 1.9e9                     # Hz
EVEN_TARGETS = 65
BOUNDARY_STEP = 2e6                    # Hz
BOUNDARY_MARGIN = 20e6                 # Hz
REFS_HZ = (26e6, 52e6)
SPECIAL_REF_HZ = 52e6
SPECIAL_TARGET = 1.5e9                 # Hz
SPECIAL_KINDS = ("en_drop", "after_drop", "stopped", "after_stop")
ABORT_LIMIT = 4                        # clk_ref cycles from en low to done
COUNT_MAX = 4095                       # 12-bit target


class LogicSimError(ValueError):
    """A table, bench output or run that cannot be judged."""


@dataclass(frozen=True)
class Setting:
    band: int
    code: int
    f_low: float                       # Hz at vtune 1.5 V
    f_mid: float                       # Hz at vtune 0.9 V
    f_high: float                      # Hz at vtune 0.3 V

    def holds(self, f_hz: float) -> bool:
        return self.f_low <= f_hz <= self.f_high


@dataclass(frozen=True)
class Search:
    kind: str
    ref_hz: float
    target_hz: float
    target_count: int
    band: int | None                   # None for an unknown bit
    code: int | None
    done: int | None
    busy: int | None
    error: int | None
    early: int                         # count windows opened before the settling rules allow
    cycles: int
    passed: bool


@dataclass
class BenchResult:
    failures: int
    targets: int
    searches: int
    misses: list[Search] = field(default_factory=list)
    reach_weight: int | None = None    # None: the RTL's default


# ---------------------------------------------------------------------------------------------
# table


def _number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise LogicSimError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0.0:
        raise LogicSimError(f"{where}: {text!r} is not a finite positive number")
    return value


def _integer(text: str, low: int, high: int, where: str) -> int:
    if not re.fullmatch(r"\d+", text):
        raise LogicSimError(f"{where}: {text!r} is not an integer")
    value = int(text)
    if not low <= value <= high:
        raise LogicSimError(f"{where}: {value} outside {low}..{high}")
    return value


def read_table(path) -> dict[tuple[int, int], Setting]:
    """The 32 settings of a model table, keyed (band, code). Comment lines (#) may precede the
    header. Raises LogicSimError (a ValueError) on a missing file, header or row, a duplicate,
    a garbled line, a non-finite or non-positive value, or a frequency that does not fall as
    vtune rises."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as exc:
        raise LogicSimError(f"{path}: {exc.strerror}") from None

    while lines and lines[-1].strip() == "":
        lines.pop()
    index = 0
    while index < len(lines) and lines[index].startswith("#"):
        index += 1
    if index == len(lines) or lines[index].strip() != HEADER:
        raise LogicSimError(f"{path}: no header {HEADER!r}")

    rows: dict[tuple[int, int, float], float] = {}
    for number, line in enumerate(lines[index + 1:], start=index + 2):
        where = f"{path}:{number}"
        fields = [part.strip() for part in line.split(",")]
        if len(fields) != 4:
            raise LogicSimError(f"{where}: expected 4 fields, got {line!r}")
        band = _integer(fields[0], 0, 1, where)
        code = _integer(fields[1], 0, 15, where)
        vtune = round(_number(fields[2], where), 6)
        f_hz = _number(fields[3], where)
        if (band, code, vtune) in rows:
            raise LogicSimError(f"{where}: duplicate row band {band} code {code} vtune {vtune} V")
        rows[(band, code, vtune)] = f_hz

    table = {}
    for band in (0, 1):
        for code in range(16):
            found = []
            for vtune in (VTUNE_LOW_F, VTUNE_SEARCH, VTUNE_HIGH_F):
                if (band, code, vtune) not in rows:
                    raise LogicSimError(f"{path}: no row for band {band} code {code} vtune {vtune} V")
                found.append(rows[(band, code, vtune)])
            if not found[0] < found[1] < found[2]:
                raise LogicSimError(f"{path}: band {band} code {code}: frequency does not fall as vtune rises")
            table[(band, code)] = Setting(band, code, *found)
    return table


def targets(table) -> list[float]:
    """Target frequencies in Hz, ascending: EVEN_TARGETS evenly from 1.1 to 1.9 GHz with both
    ends, and one every 2 MHz from 20 MHz below to 20 MHz above the band boundary, which lies
    between high band code 15 at 1.5 V and low band code 0 at 0.3 V."""
    step = (COVER_HIGH - COVER_LOW) / (EVEN_TARGETS - 1)
    found = {round(COVER_LOW + k * step) for k in range(EVEN_TARGETS)}

    edges = (table[(1, 15)].f_low, table[(0, 0)].f_high)
    low = min(edges) - BOUNDARY_MARGIN
    high = max(edges) + BOUNDARY_MARGIN
    for k in range(math.ceil((high - low) / BOUNDARY_STEP - 1e-9) + 1):
        found.add(round(low + k * BOUNDARY_STEP))
    return [float(f) for f in sorted(found)]


def reach_weight(table) -> int:
    """REACH_WEIGHT = round(256 r_lb / (r_lb + r_hb)), with r_lb how far low band code 0 tunes
    up from 0.9 V and r_hb how far high band code 15 tunes down from 0.9 V."""
    low0 = table[(0, 0)]
    high15 = table[(1, 15)]
    r_lb = low0.f_high - low0.f_mid
    r_hb = high15.f_mid - high15.f_low
    if not (r_lb > 0.0 and r_hb > 0.0):
        raise LogicSimError(f"tuning reach not positive: r_lb {r_lb:g} Hz, r_hb {r_hb:g} Hz")
    return int(math.floor(256.0 * r_lb / (r_lb + r_hb) + 0.5))


def target_count(f_hz: float, ref_hz: float) -> int:
    """div_clk (f / 16) counted over 256 reference cycles, rounded, at most 4095."""
    if not (f_hz > 0.0 and ref_hz > 0.0 and math.isfinite(f_hz) and math.isfinite(ref_hz)):
        raise LogicSimError(f"target {f_hz!r} Hz at reference {ref_hz!r} Hz")
    counts = f_hz / 16.0 * 256.0 / ref_hz
    return min(COUNT_MAX, int(math.floor(counts + 0.5)))


# ---------------------------------------------------------------------------------------------
# bench input and output


def expected_searches(target_list, refs=REFS_HZ, special_hz=SPECIAL_TARGET) -> list[tuple[str, float, float]]:
    """(kind, ref_hz, target_hz) of every line the bench must print, in order."""
    expected = [("sweep", ref, f) for ref in refs for f in target_list]
    expected += [(kind, SPECIAL_REF_HZ, special_hz) for kind in SPECIAL_KINDS]
    return expected


def write_inputs(table, target_list, path, special_hz=SPECIAL_TARGET) -> None:
    lines = ["settings 32"]
    for (band, code), s in sorted(table.items()):
        lines.append(f"{band} {code} {s.f_low!r} {s.f_mid!r} {s.f_high!r}")
    lines.append(f"targets {len(target_list)}")
    lines += [repr(float(f)) for f in target_list]
    lines.append(f"special {float(special_hz)!r}")
    Path(path).write_text("\n".join(lines) + "\n")


SEARCH_LINE = re.compile(
    r"search kind=(\w+) ref_mhz=(\d+) target_hz=(\d+\.\d) target_count=(\d+) band=([01xz]) "
    r"code=(\d+|x|z) done=([01xz]) busy=([01xz]) error=([01xz]) early=(\d+) cycles=(\d+) result=(pass|miss)")
END_LINE = re.compile(r"bench end searches=(\d+) failures=(\d+)")


def _bit(text: str) -> int | None:
    return int(text) if text in ("0", "1") else None


def _verdict(search: Search, table) -> bool:
    """The runner's own verdict, from the table and the printed flags."""
    if search.early:
        return False
    if search.kind in ("en_drop", "stopped"):
        ended = (search.done, search.busy, search.error) == (1, 0, 1)
        return ended and (search.kind != "en_drop" or search.cycles <= ABORT_LIMIT)
    if (search.done, search.busy, search.error) != (1, 0, 0) or search.band is None or search.code is None:
        return False
    return table[(search.band, search.code)].holds(search.target_hz)


def parse_bench(text: str, table, target_list, refs=REFS_HZ, special_hz=SPECIAL_TARGET) -> BenchResult:
    """Checks the bench's output against the searches it had to run. Every expected line must be
    there, in order, with the target count the runner computes and a verdict the runner agrees
    with; the closing line must count the same. Raises LogicSimError otherwise."""
    expected = expected_searches(target_list, refs, special_hz)
    searches: list[Search] = []
    end = None
    for line in text.splitlines():
        if line.startswith("search"):
            found = SEARCH_LINE.fullmatch(line.strip())
            if not found:
                raise LogicSimError(f"garbled search line: {line!r}")
            g = found.groups()
            searches.append(Search(
                kind=g[0], ref_hz=int(g[1]) * 1e6, target_hz=float(g[2]), target_count=int(g[3]),
                band=_bit(g[4]), code=int(g[5]) if g[5].isdigit() else None, done=_bit(g[6]),
                busy=_bit(g[7]), error=_bit(g[8]), early=int(g[9]), cycles=int(g[10]), passed=g[11] == "pass"))
        elif line.startswith("bench end"):
            found = END_LINE.fullmatch(line.strip())
            if not found or end is not None:
                raise LogicSimError(f"garbled or repeated end line: {line!r}")
            end = (int(found.group(1)), int(found.group(2)))

    if end is None:
        raise LogicSimError(f"no end line after {len(searches)} of {len(expected)} searches")
    if len(searches) != len(expected):
        raise LogicSimError(f"{len(searches)} search lines, {len(expected)} expected")

    misses = []
    for search, (kind, ref, f_hz) in zip(searches, expected):
        what = f"{search.kind} at {search.target_hz:.1f} Hz, {search.ref_hz / 1e6:g} MHz"
        if (search.kind, search.ref_hz) != (kind, ref) or abs(search.target_hz - f_hz) > 0.06:
            raise LogicSimError(f"search {what}: expected {kind} at {f_hz:.1f} Hz, {ref / 1e6:g} MHz")
        if search.target_count != target_count(f_hz, ref):
            raise LogicSimError(f"search {what}: target count {search.target_count}, "
                                f"expected {target_count(f_hz, ref)}")
        if _verdict(search, table) != search.passed:
            raise LogicSimError(f"search {what}: the bench says {'pass' if search.passed else 'miss'}, "
                                "the table and flags say otherwise")
        if not search.passed:
            misses.append(search)

    if end != (len(searches), len(misses)):
        raise LogicSimError(f"end line counts {end}, lines give {(len(searches), len(misses))}")

    searched = {s.target_hz for s in searches if s.kind == "sweep" and COVER_LOW <= s.target_hz <= COVER_HIGH}
    return BenchResult(failures=len(misses), targets=len(searched), searches=len(searches), misses=misses)


UNKNOWN_LINE = re.compile(r"unknown_outputs = (\d+)")


def parse_reset(text: str) -> int:
    """N from the single `unknown_outputs = N` line; LogicSimError if missing, garbled or repeated."""
    values = []
    for line in text.splitlines():
        if line.startswith("unknown_outputs"):
            found = UNKNOWN_LINE.fullmatch(line.strip())
            if not found:
                raise LogicSimError(f"garbled line: {line!r}")
            values.append(int(found.group(1)))
    if len(values) != 1:
        raise LogicSimError(f"{len(values)} unknown_outputs lines, expected 1")
    return values[0]


# ---------------------------------------------------------------------------------------------
# Icarus runs


def _tool(name: str) -> str:
    found = shutil.which(name)
    if not found:
        raise LogicSimError(f"{name} is not installed")
    return found


def _simulate(top: str, bench: Path, folder: Path, parameters: dict, plusargs: list[str]) -> str:
    """Compiles bench and RTL with iverilog -g2012, runs vvp in folder, returns its output. A
    failed compile, a non-zero exit or a $fatal raises LogicSimError."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{top}.vvp"
    command = [_tool("iverilog"), "-g2012", "-s", top, "-o", str(image)]
    command += [f"-DBENCH_{name}={value}" for name, value in parameters.items()]
    command += [str(bench), str(RTL)]
    built = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        raise LogicSimError(f"iverilog failed on {bench.name}: {(built.stdout + built.stderr).strip()[-2000:]}")

    ran = subprocess.run([_tool("vvp"), "-n", str(image), *plusargs], capture_output=True, text=True, cwd=folder)
    output = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(output)
    if ran.returncode != 0 or "FATAL" in output:
        raise LogicSimError(f"vvp {top} ended with status {ran.returncode}: {output.strip()[-2000:]}")
    return ran.stdout


def run_bench(table, folder, *, reach_weight: int | None = None, target_list=None, refs=REFS_HZ,
              special_hz=SPECIAL_TARGET) -> BenchResult:
    """Writes the bench's inputs into folder, runs it once in Icarus and checks its output.
    reach_weight None keeps the RTL's REACH_WEIGHT; target_list None takes targets(table)."""
    folder = Path(folder)
    target_list = targets(table) if target_list is None else [float(f) for f in target_list]
    if not target_list:
        raise LogicSimError("no targets")
    for ref in refs:
        if ref <= 0 or ref % 1e6:
            raise LogicSimError(f"reference {ref!r} Hz is not a whole number of MHz")
    if reach_weight is not None and not 0 <= reach_weight <= 256:
        raise LogicSimError(f"reach weight {reach_weight} outside 0..256")

    folder.mkdir(parents=True, exist_ok=True)
    inputs = folder / "bench_inputs.txt"
    write_inputs(table, target_list, inputs, special_hz)
    parameters = {} if reach_weight is None else {"REACH_WEIGHT": reach_weight}
    refs_mhz = ",".join(str(int(ref / 1e6)) for ref in refs)
    output = _simulate("bandsel_tb", BENCH, folder, parameters, [f"+inputs={inputs}", f"+refs_mhz={refs_mhz}"])
    result = parse_bench(output, table, target_list, refs, special_hz)
    result.reach_weight = reach_weight
    return result


def run_reset(folder) -> int:
    """Output bits of bandsel that are x or z after reset with div_clk stopped."""
    output = _simulate("bandsel_reset_tb", RESET_BENCH, Path(folder), {}, [])
    return parse_reset(output)


def run_cases(folder, reach_weight: int | None = None) -> dict[str, BenchResult]:
    """The bench on each own table tests/cases/bandsel_*.csv, one subfolder each."""
    tables = sorted(CASES.glob("bandsel_*.csv"))
    if not tables:
        raise LogicSimError(f"no bandsel_*.csv in {CASES}")
    return {path.stem: run_bench(read_table(path), Path(folder) / path.stem, reach_weight=reach_weight)
            for path in tables}


# ---------------------------------------------------------------------------------------------
# command line


def _miss_line(search: Search) -> str:
    return (f"miss {search.kind} ref {search.ref_hz / 1e6:g} MHz target {search.target_hz / 1e6:.3f} MHz: "
            f"band {search.band} code {search.code} done {search.done} busy {search.busy} "
            f"error {search.error} early windows {search.early} cycles {search.cycles}")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m isstune.logicsim", description="band-select bench in Icarus")
    parser.add_argument("table", help="model table CSV (band,code,vtune_v,f_hz)")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--reach-weight", default=None,
                        help="REACH_WEIGHT for the run: a number, or 'table' to compute it from TABLE")
    parser.add_argument("--cases", action="store_true", help="also run the own tables in tests/cases")
    args = parser.parse_args(argv)

    try:
        table = read_table(args.table)
        weight_table = reach_weight(table)
        if args.reach_weight is None:
            weight = None
        elif args.reach_weight == "table":
            weight = weight_table
        else:
            weight = int(args.reach_weight)
        result = run_bench(table, Path(args.folder) / "bench", reach_weight=weight)
        unknown = run_reset(Path(args.folder) / "reset")
        cases = run_cases(Path(args.folder) / "cases", reach_weight=weight) if args.cases else {}
    except (LogicSimError, ValueError) as exc:
        print(f"logicsim: {exc}", file=sys.stderr)
        return 2

    print(f"reach_weight = {'default' if weight is None else weight}")
    print(f"reach_weight_table = {weight_table}")
    print(f"searches = {result.searches}")
    print(f"targets = {result.targets}")
    print(f"failures = {result.failures}")
    for search in result.misses:
        print(_miss_line(search))
    print(f"unknown_outputs = {unknown}")
    if args.cases:
        for name, case in cases.items():
            print(f"case {name}: searches = {case.searches}, misses = {case.failures}")
            for search in case.misses:
                print(f"case {name}: {_miss_line(search)}")
        print(f"case_misses = {sum(case.failures for case in cases.values())}")
    return 0 if result.failures == 0 and unknown == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
