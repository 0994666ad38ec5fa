# ------------------------------------------------------------------------------
# test_logicsim.py   band-select runner: tables, targets, parsing, runs
# ------------------------------------------------------------------------------
"""Tests of isstune.logicsim: tables read strictly, targets and reach weight from known tables,
bench and reset output parsed and cross-checked, and short Icarus runs of the bench, the reset
test and the planted fault. Tables are in tests/cases/."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from isstune import logicsim as ls
from isstune.logicsim import LogicSimError, Setting

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GOOD = CASES / "bandsel_band_overlap_20mhz.csv"
FAULT = ROOT / "tests" / "faults" / "bandsel_sar_reversed.patch"

sys.path.insert(0, str(CASES))
import make_bandsel_cases as lc  # noqa: E402


# ---------------------------------------------------------------------------------------------
# helpers


def linear_table(r_lb=40e6, r_hb=20e6):
    """Low band 1400 to 1100 MHz and high band 1900 to 1420 MHz at 0.9 V in even steps, low band
    code 0 reaching r_lb up, high band code 15 reaching r_hb down, every other setting +-30 MHz."""
    table = {}
    for band in (0, 1):
        for code in range(16):
            mid = 1900e6 - 32e6 * code if band else 1400e6 - 20e6 * code
            up = r_lb if (band, code) == (0, 0) else 30e6
            down = r_hb if (band, code) == (1, 15) else 30e6
            table[(band, code)] = Setting(band, code, mid - down, mid, mid + up)
    return table


def good_lines():
    return GOOD.read_text().splitlines()


def write(tmp_path, lines, name="table.csv"):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_row(lines, prefix, new):
    index = next(i for i, line in enumerate(lines) if line.startswith(prefix))
    return lines[:index] + ([new] if new is not None else []) + lines[index + 1:]


def count(f_hz, ref_hz):
    return int(f_hz * 16 / ref_hz + 0.5)


def search_line(kind, ref, f_hz, band, code, done=1, busy=0, error=0, early=0, cycles=1800, result="pass",
                target_count=None):
    tc = count(f_hz, ref) if target_count is None else target_count
    return (f"search kind={kind} ref_mhz={int(ref / 1e6)} target_hz={f_hz:.1f} target_count={tc} band={band} "
            f"code={code} done={done} busy={busy} error={error} early={early} cycles={cycles} result={result}")


def best_setting(table, f_hz):
    return next(s for s in table.values() if s.holds(f_hz))


def bench_text(table, target_list, refs=(26e6, 52e6), special=1.5e9, changes=None):
    """Output of a bench that found a holding setting for every search; changes maps a line
    index to new keyword values."""
    lines = []
    for kind, ref, f_hz in ls.expected_searches(target_list, refs, special):
        s = best_setting(table, f_hz)
        if kind in ("en_drop", "stopped"):
            fields = dict(band=s.band, code=s.code, error=1, cycles=3)
        else:
            fields = dict(band=s.band, code=s.code)
        lines.append(fields | {"kind": kind, "ref": ref, "f_hz": f_hz})
    for index, new in (changes or {}).items():
        lines[index] |= new
    text = [search_line(**fields) for fields in lines]
    failures = sum(1 for fields in lines if fields.get("result") == "miss")
    text.append(f"bench end searches={len(lines)} failures={failures}")
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------------------------------------
# tables


def test_reads_a_generated_table():
    table = ls.read_table(GOOD)
    assert len(table) == 32
    tank = lc.band_overlap_20mhz()
    for (band, code), s in table.items():
        assert s.f_low == pytest.approx(lc.frequency(tank, band, code, 1.5), abs=0.1)
        assert s.f_mid == pytest.approx(lc.frequency(tank, band, code, 0.9), abs=0.1)
        assert s.f_high == pytest.approx(lc.frequency(tank, band, code, 0.3), abs=0.1)


def test_case_tables_match_their_script():
    for name, (build, note) in lc.CASES.items():
        tank = build()
        committed = ls.read_table(CASES / f"{name}.csv")
        for (band, code), s in committed.items():
            assert s.f_mid == pytest.approx(lc.frequency(tank, band, code, 0.9), abs=0.1), name


def test_case_overlaps_are_exactly_20_mhz():
    band = ls.read_table(CASES / "bandsel_band_overlap_20mhz.csv")
    assert band[(0, 0)].f_high - band[(1, 15)].f_low == pytest.approx(20e6, abs=1.0)
    codes = ls.read_table(CASES / "bandsel_code_overlap_20mhz.csv")
    least = min(codes[(b, c + 1)].f_high - codes[(b, c)].f_low for b in (0, 1) for c in range(15))
    assert least == pytest.approx(20e6, abs=1.0)


@pytest.mark.parametrize("edit", [
    ("0,0,0.9,", None),
    ("1,15,1.5,", None),
    ("0,3,0.3,", "0,3,0.3,nan"),
    ("0,3,0.3,", "0,3,0.3,inf"),
    ("0,3,0.3,", "0,3,0.3,0"),
    ("0,3,0.3,", "0,3,0.3,-1390000000"),
    ("0,3,0.3,", "0,3,0.3"),
    ("0,3,0.3,", "0,3,0.3,1.4e9,5"),
    ("0,3,0.3,", "0,3,0.3,fast"),
    ("0,3,0.3,", "2,3,0.3,1.4e9"),
    ("0,3,0.3,", "0,16,0.3,1.4e9"),
    ("0,3,0.3,", "0.0,3,0.3,1.4e9"),
    ("0,3,0.3,", "0,3,0,1.4e9"),
    ("0,3,0.3,", "0,3,0.3,1.0e9"),
    ("0,3,0.3,", ""),
    ("0,3,0.3,", "# a comment after the header"),
], ids=["missing-mid", "missing-low", "nan", "inf", "zero", "negative", "short", "long", "text", "band2",
        "code16", "band-real", "vtune0", "not-falling", "blank", "late-comment"])
def test_rejects_a_bad_table(tmp_path, edit):
    prefix, new = edit
    with pytest.raises(LogicSimError):
        ls.read_table(write(tmp_path, replace_row(good_lines(), prefix, new)))


def test_rejects_a_duplicate_row(tmp_path):
    lines = good_lines()
    row = next(line for line in lines if line.startswith("1,7,0.9,"))
    with pytest.raises(LogicSimError, match="duplicate"):
        ls.read_table(write(tmp_path, lines + [row]))


def test_rejects_missing_file_and_header(tmp_path):
    with pytest.raises(LogicSimError):
        ls.read_table(tmp_path / "absent.csv")
    lines = [line for line in good_lines() if not line.startswith("band,")]
    with pytest.raises(LogicSimError, match="header"):
        ls.read_table(write(tmp_path, lines))
    with pytest.raises(LogicSimError, match="header"):
        ls.read_table(write(tmp_path, []))
    assert issubclass(LogicSimError, ValueError)


def test_extra_vtune_points_are_ignored(tmp_path):
    lines = [line for line in good_lines() if ",0.6," not in line and ",1.2," not in line]
    assert ls.read_table(write(tmp_path, lines)) == ls.read_table(GOOD)


# ---------------------------------------------------------------------------------------------
# targets, reach weight, target count


def test_targets_cover_the_range_and_the_boundary():
    table = ls.read_table(GOOD)
    found = ls.targets(table)
    assert found == sorted(set(found))
    even = [1.1e9 + k * 12.5e6 for k in range(65)]
    assert all(f in found for f in even) and found[0] == 1.1e9 and found[-1] == 1.9e9

    low = table[(1, 15)].f_low - 20e6
    high = table[(0, 0)].f_high + 20e6
    sweep = [f for f in found if f not in even]
    assert sweep[0] == pytest.approx(low, abs=0.5)
    assert max(sweep) >= high - 0.5 and max(sweep) < high + 2e6
    steps = {round(b - a) for a, b in zip(sweep, sweep[1:])}
    assert steps == {2_000_000}
    assert len(found) >= 64 + 30


@pytest.mark.parametrize("r_lb, r_hb", [(40e6, 20e6), (5e6, 2e6)], ids=["overlap", "gap"])
def test_boundary_sweep_in_both_orders_of_the_edges(r_lb, r_hb):
    table = linear_table(r_lb, r_hb)
    edges = (table[(1, 15)].f_low, table[(0, 0)].f_high)
    found = ls.targets(table)
    assert any(abs(f - (min(edges) - 20e6)) < 0.5 for f in found)
    assert max(f for f in found if f < 1.9e9 - 1) >= max(edges) + 20e6 - 0.5


def test_reach_weight_known_and_in_both_orders():
    assert ls.reach_weight(linear_table(40e6, 20e6)) == 171
    assert ls.reach_weight(linear_table(20e6, 40e6)) == 85
    assert ls.reach_weight(linear_table(30e6, 30e6)) == 128
    assert ls.reach_weight(ls.read_table(CASES / "bandsel_reach_skew.csv")) == 163
    with pytest.raises(LogicSimError):
        ls.reach_weight(linear_table(40e6, -5e6))


def test_target_count_known_values():
    assert ls.target_count(1.9e9, 52e6) == 585
    assert ls.target_count(1.9e9, 26e6) == 1169
    assert ls.target_count(1.1e9, 52e6) == 338
    assert ls.target_count(52e6 * 100.5 / 16, 52e6) == 101
    assert ls.target_count(1e12, 26e6) == 4095
    for bad in (0.0, -1.9e9, math.nan):
        with pytest.raises(LogicSimError):
            ls.target_count(bad, 52e6)


# ---------------------------------------------------------------------------------------------
# bench output


TARGETS = [1.1e9, 1.35e9, 1.5e9, 1.9e9]


def test_expected_searches_order():
    expected = ls.expected_searches(TARGETS)
    assert expected[0] == ("sweep", 26e6, 1.1e9) and expected[4] == ("sweep", 52e6, 1.1e9)
    assert [kind for kind, _, _ in expected[8:]] == ["en_drop", "after_drop", "stopped", "after_stop"]
    assert all(ref == 52e6 for _, ref, _ in expected[8:])


def test_parses_a_clean_run():
    table = linear_table()
    result = ls.parse_bench(bench_text(table, TARGETS), table, TARGETS)
    assert (result.failures, result.targets, result.searches, result.misses) == (0, 4, 12, [])


def test_counts_a_miss_the_table_confirms():
    table = linear_table()
    wrong = best_setting(table, 1.9e9)
    text = bench_text(table, TARGETS, changes={1: dict(band=wrong.band, code=wrong.code, result="miss")})
    result = ls.parse_bench(text, table, TARGETS)
    assert result.failures == 1 and result.misses[0].target_hz == 1.35e9 and result.misses[0].ref_hz == 26e6


@pytest.mark.parametrize("change", [
    dict(error=1, result="miss"),
    dict(done=0, busy=1, result="miss"),
    dict(band="x", code="x", result="miss"),
    dict(early=1, result="miss"),
], ids=["error", "not-done", "unknown", "early-window"])
def test_wrong_endings_are_failures(change):
    table = linear_table()
    result = ls.parse_bench(bench_text(table, TARGETS, changes={2: change}), table, TARGETS)
    assert result.failures == 1


@pytest.mark.parametrize("index, change", [
    (8, dict(cycles=5, result="miss")),
    (8, dict(error=0, result="miss")),
    (10, dict(busy=1, done=0, result="miss")),
], ids=["slow-abort", "abort-without-error", "stopped-hangs"])
def test_special_endings_checked(index, change):
    table = linear_table()
    result = ls.parse_bench(bench_text(table, TARGETS, changes={index: change}), table, TARGETS)
    assert result.failures == 1 and result.misses[0].kind == ("en_drop" if index == 8 else "stopped")


@pytest.mark.parametrize("mutate", [
    lambda lines: lines[:5] + lines[6:],
    lambda lines: lines[:-1],
    lambda lines: lines[:3] + [lines[3][:40]] + lines[4:],
    lambda lines: [lines[1], lines[0]] + lines[2:],
    lambda lines: lines[:-1] + ["bench end searches=12 failures=1"],
], ids=["missing-line", "no-end", "garbled", "order", "end-count"])
def test_incomplete_output_raises(mutate):
    table = linear_table()
    lines = bench_text(table, TARGETS).splitlines()
    with pytest.raises(LogicSimError):
        ls.parse_bench("\n".join(mutate(lines)), table, TARGETS)


def test_disagreeing_verdict_raises():
    table = linear_table()
    wrong = best_setting(table, 1.9e9)
    with pytest.raises(LogicSimError, match="says pass"):
        ls.parse_bench(bench_text(table, TARGETS, changes={1: dict(band=wrong.band, code=wrong.code)}),
                       table, TARGETS)
    with pytest.raises(LogicSimError, match="says miss"):
        ls.parse_bench(bench_text(table, TARGETS, changes={1: dict(result="miss")}), table, TARGETS)


@pytest.mark.parametrize("factor", [2.0, 0.5], ids=["double", "half"])
def test_target_count_factor_raises(factor):
    table = linear_table()
    text = bench_text(table, TARGETS, changes={4: dict(target_count=count(1.1e9 * factor, 52e6))})
    with pytest.raises(LogicSimError, match="target count"):
        ls.parse_bench(text, table, TARGETS)


def test_reset_line_parsed():
    assert ls.parse_reset("x\nunknown_outputs = 0\n") == 0
    assert ls.parse_reset("unknown_outputs = 3\n") == 3
    for bad in ("", "unknown_outputs = \n", "unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs=x\n"):
        with pytest.raises(LogicSimError):
            ls.parse_reset(bad)


# ---------------------------------------------------------------------------------------------
# Icarus, Verilator and Yosys runs


def test_reset_test_runs(tmp_path):
    assert ls.run_reset(tmp_path) == 0


def test_short_bench_runs(tmp_path):
    table = ls.read_table(CASES / "bandsel_code_overlap_20mhz.csv")
    result = ls.run_bench(table, tmp_path, target_list=[1.1e9, 1.43e9, 1.9e9], refs=(52e6,))
    assert (result.failures, result.targets, result.searches) == (0, 3, 7)


def test_bench_crash_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(ls, "write_inputs", lambda table, targets, path, special: Path(path).write_text("garbage\n"))
    with pytest.raises(LogicSimError, match="vvp"):
        ls.run_bench(ls.read_table(GOOD), tmp_path, target_list=[1.5e9], refs=(52e6,))


def test_planted_fault_fails_the_bench(tmp_path):
    head = FAULT.read_text().split("\n---", 1)[0]
    assert head.startswith("Deliberate test bug")
    copy = tmp_path / "tree"
    for part in ("rtl", "tb", "isstune"):
        shutil.copytree(ROOT / part, copy / part)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    run = subprocess.run(
        [sys.executable, "-c",
         "import sys; from isstune import logicsim as ls; t = ls.read_table(sys.argv[1]); "
         "r = ls.run_bench(t, sys.argv[2], target_list=[1.15e9, 1.3e9, 1.6e9, 1.8e9], refs=(52e6,)); "
         "print(r.failures)", str(GOOD), str(tmp_path / "run")],
        cwd=copy, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert int(run.stdout) >= 4


def test_rtl_lints_clean():
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "rtl/bandsel.sv"], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "%Warning" not in run.stdout + run.stderr


def test_every_flop_has_the_asynchronous_reset():
    run = subprocess.run(["yosys", "-q", "-p", "read_slang rtl/bandsel.sv; synth -top bandsel; tee -o /dev/stdout stat"],
                         cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    cells = {}
    for line in run.stdout.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[1].startswith("$_") and fields[0].isdigit():
            cells[fields[1]] = int(fields[0])
    flops = {name: n for name, n in cells.items() if "DFF" in name or "LATCH" in name}
    assert sum(flops.values()) >= 100
    assert all(name.startswith(("$_DFF_PN", "$_DFFE_PN")) for name in flops), flops
