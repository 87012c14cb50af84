"""Write the logic bench's special parameter sets, tests/cases/logic_*.json, from the model's sets."""
import copy
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import params as parameter_set  # noqa: E402
from model import training  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402

CASES = ROOT / "tests" / "cases"
COMMAND = "python3 tb/logic_cases.py"


def derived(base_name, change, **fields):
    base = parameter_set.load(CASES / base_name)
    params = copy.deepcopy(base)
    params.update(fields)
    params["generated_by"] = f"{COMMAND} (from {base_name}: {change})"
    return params


def straddled(base_name):
    """The strobe moved so that delay code 0 samples the middle of an eye."""
    from logic_test import reference_window

    base = parameter_set.load(CASES / base_name)
    frontend = FrontEnd(base)
    passing, best = reference_window(frontend, 32, 0, 0)
    if best is None:
        raise SystemExit(f"{base_name} has no whole window to move")
    centre = best[0] + (best[1] - 1) // 2
    shift = base["delay_ps"][centre] - base["delay_ps"][0]
    return derived(base_name, f"strobe_ps {shift:.1f} ps later, so that code 0 samples where "
                              f"code {centre} did, in the middle of an eye",
                   strobe_ps=base["strobe_ps"] + shift)


def early_eye(base_name, scales=(1.0, 1.25, 1.5)):
    """The strobe moved so that the earliest interior eye is shorter than a later one.

    The first strobe shift in 1 ps steps over one UI that gives such eyes is taken. A set whose
    line never gives them has its delay steps below the middle code scaled up, the least of
    scales that does, so that an eye there spans fewer codes.
    """
    base = parameter_set.load(CASES / base_name)
    steps = np.diff(base["delay_ps"])
    lower = np.arange(steps.size) < parameter_set.MID_CODE
    for scale in scales:
        curve = base["delay_ps"][0] + np.concatenate(([0.0], np.cumsum(np.where(lower, steps * scale, steps))))
        for shift in range(int(base["ui_ps"]) + 1):
            params = dict(base, strobe_ps=base["strobe_ps"] + shift, delay_ps=curve.round(4).tolist())
            windows = training.interior_windows(training.train(FrontEnd(params))["passing"])
            if len(windows) > 1 and windows[0][1] < max(length for _, length in windows):
                spans = " and ".join(f"{start} to {start + length - 1}" for start, length in windows)
                scaled = f", delay steps below code {parameter_set.MID_CODE} scaled by {scale:g}" if scale != 1 else ""
                moved = f"strobe_ps {shift} ps later" if shift else "strobe_ps unmoved"
                return derived(base_name, f"{moved}{scaled}, so that the model's sweep "
                                          f"passes codes {spans}",
                               strobe_ps=params["strobe_ps"], delay_ps=params["delay_ps"])
    raise SystemExit(f"{base_name} gives no shorter earliest eye at any shift or scale")


def main():
    sys.path.insert(0, str(ROOT / "tb"))
    fast = sys.argv[1] if len(sys.argv) > 1 else "model_ff_m40c.json"
    if not (CASES / fast).exists():
        raise SystemExit(f"{fast} is missing")
    sets = {
        "logic_mismatch.json": derived(
            "model_tt_25c.json", "slicer offsets of +12 and -9 mV, duty detector offset of 2 ps",
            offset_mv=[12.0, -9.0], detector_offset_ps=2.0),
        "logic_offset.json": derived(
            "model_tt_25c.json", "slicer a offset of +70 mV, beyond the trim range",
            offset_mv=[70.0, -8.0]),
        "logic_straddle.json": straddled(fast),
        "logic_early_tt.json": early_eye("model_tt_25c.json"),
        "logic_early_ss.json": early_eye("model_ss_125c.json"),
    }
    for name, params in sets.items():
        parameter_set.save(params, CASES / name)
        print(f"wrote tests/cases/{name}")


if __name__ == "__main__":
    main()
