"""Trained codes of one lane: petrel_tx and petrel_rx in Icarus, trained against the model's front end."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


class TrainingError(RuntimeError):
    pass


def train(params, work_folder):
    """Run both logic blocks from reset through training on this parameter set.

    Returns dict(trim_a, trim_b, dly, duty, slip, failures, trace_csv); trims are signed
    codes, failures the six failure bits of the registers (trim a, trim b, deskew, duty, wake,
    framing, from bit 0). A run that does not reach the end of training raises TrainingError.
    """
    if str(ROOT / "tb") not in sys.path:
        sys.path.insert(0, str(ROOT / "tb"))
    from model import params as parameter_set
    import logic_bench

    folder = pathlib.Path(work_folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "params.json"
    parameter_set.save(params, params_path)
    try:
        result = logic_bench.simulate(folder, "train", params_path)
    except RuntimeError as error:
        raise TrainingError(str(error)) from None
    if result.get("error"):
        raise TrainingError(result["error"])
    trace_csv = folder / "training_trace.csv"
    logic_bench.write_trace(result["trace"], trace_csv)
    return {key: result[key] for key in ("trim_a", "trim_b", "dly", "duty", "slip", "failures")} \
        | {"trace_csv": str(trace_csv)}
