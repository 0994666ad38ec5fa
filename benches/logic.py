# ------------------------------------------------------------------------------
# logic.py   band-select bench around the typical model
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import vcosim  # noqa: E402
from isstune import logicsim, spice, trim  # noqa: E402
from isstune import model as tank  # noqa: E402
from isstune.blocks import BlockError  # noqa: E402


def log(*words):
    print(*words, file=sys.stderr, flush=True)


def main():
    env = vcosim.environment()
    folder = Path(env["SIGNOFF_DIR"])
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])

    # ---- this corner's table, trimmed on its own model ----
    model = tank.build(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder / "model", vdd, None, corner_temp=temp,
                       vtunes=(tank.V_LO, tank.V_MID, tank.V_HI))
    f_lo, f_hi = model.edges(trim.CODE_NOMINAL)
    code = trim.trim(f_lo, f_hi, trim.CODE_NOMINAL, trim.ModelEdges(*model.model_edges())).code
    table_path = folder / "model_table.csv"
    tank.write_table(model.table(code), table_path)
    table = logicsim.read_table(table_path)
    log(f"table at trim code {code}; reach weight of this table {logicsim.reach_weight(table)}")

    # ---- searches, reset test, own cases ----
    result = logicsim.run_bench(table, folder / "bench")
    for miss in result.misses:
        log(f"band select miss: {miss}")
    unknown = logicsim.run_reset(folder / "reset")
    cases = logicsim.run_cases(folder / "cases")
    case_misses = 0
    for name, case in cases.items():
        case_misses += case.failures
        for miss in case.misses:
            log(f"own case {name}, listed miss: {miss}")

    print(f"failures = {result.failures}")
    print(f"targets = {result.targets}")
    print(f"searches = {result.searches}")
    print(f"unknown_outputs = {unknown}")
    print(f"case_misses = {case_misses}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, BlockError, tank.ModelError, ValueError, RuntimeError) as failure:
        log(f"logic bench failed: {failure}")
        sys.exit(1)
