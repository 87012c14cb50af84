"""The logic bench: petrel_tx, petrel_rx and petrel_regs in Icarus around the model's front end.

Prints failures, latency_errors, wake_errors, the idle figures and checks, writes the training
trace of the typical corner as CSV, and exits non-zero when the simulation does not run to its end.
"""
import argparse
import csv
import json
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from petrel import spice  # noqa: E402

SOURCES = sorted((ROOT / "rtl").glob("*.sv")) + [ROOT / "tb" / "logic_top.sv"]
TRACE_COLUMNS = ("word_cycle", "step", "trim_a", "trim_b", "dly", "duty", "chop", "slip",
                 "bit_errors")


def simulate(folder, mode, params_path=None):
    """Build and run the cocotb bench; returns the JSON it wrote."""
    from cocotb_tools.runner import get_runner

    folder = pathlib.Path(folder)
    out = folder / f"{mode}_result.json"
    if out.exists():
        out.unlink()
    runner = get_runner("icarus")
    runner.build(sources=SOURCES, hdl_toplevel="logic_top", build_dir=folder / "build", always=True,
                 timescale=("1ps", "1fs"), build_args=["-Wno-timescale"],
                 log_file=folder / "build.log")
    env = {"LOGIC_OUT": str(out), "LOGIC_MODE": mode,
           "PYTHONPATH": os.pathsep.join([str(ROOT / "tb"), str(ROOT),
                                          os.environ.get("PYTHONPATH", "")])}
    if params_path is not None:
        env["LOGIC_PARAMS"] = str(pathlib.Path(params_path).resolve())
    runner.test(test_module="logic_test", hdl_toplevel="logic_top", build_dir=folder / "build",
                test_dir=folder, extra_env=env, log_file=folder / f"{mode}.log")
    if not out.exists():
        raise RuntimeError(f"the {mode} run wrote no result; see {folder / (mode + '.log')}")
    return json.loads(out.read_text())


def write_trace(trace, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(TRACE_COLUMNS)
        writer.writerows(trace)


def plot_trace(path_csv, path_png):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    rows = np.genfromtxt(path_csv, delimiter=",", names=True)
    cycle = rows["word_cycle"]
    figure, axes = plt.subplots(3, 1, figsize=(7, 6), sharex=True)
    axes[0].plot(cycle, rows["trim_a"], label="trim_a")
    axes[0].plot(cycle, rows["trim_b"], label="trim_b")
    axes[0].set_ylabel("trim code")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].plot(cycle, rows["dly"], label="dly")
    axes[1].plot(cycle, rows["duty"], label="duty")
    axes[1].plot(cycle, rows["slip"], label="slip")
    axes[1].set_ylabel("code")
    axes[1].legend(loc="upper right", fontsize=8)
    axes[2].plot(cycle, rows["bit_errors"], drawstyle="steps-post", linewidth=0.7)
    axes[2].set_ylabel("PRBS7 errors a word")
    axes[2].set_xlabel("word cycle")
    figure.suptitle("training at tt_25c, logic bench (RTL against the model)", fontsize=10)
    figure.tight_layout()
    figure.savefig(path_png, dpi=90)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--plot", help="also write the training trace plot to this PNG")
    args = parser.parse_args()

    folder = spice.run_folder("logic")
    result = simulate(folder, "bench")
    for text in result["failed"]:
        print(f"failed: {text}")
    for record in result["records"]:
        if "error" in record:
            print(f"case {record['case']}: {record['error']}")
        elif "requests" in record:
            low, high = record.get("write_latency", (float("nan"),) * 2)
            print(f"case {record['case']}: {record['requests']} requests, {record['failed']} with "
                  f"a word lost or unsent, {record['lost']} lost, {record['extra']} unsent, write "
                  f"edges {low:.4f} to {high:.4f} word cycles after launch, "
                  f"{record['cycles']} word cycles")
        elif "target" in record:
            print(f"case {record['case']}: dly and duty to {record['target']} and back during data, "
                  f"{record['words_after']} words after the write")
        else:
            print(f"case {record['case']}: trim_a {record['trim_a']}, trim_b {record['trim_b']}, "
                  f"dly {record['dly']}, duty {record['duty']}, slip {record['slip']}, failure "
                  f"bits {record['failures']:06b}, {record['train_cycles']} word cycles")
    if result["trace"]:
        write_trace(result["trace"], folder / "training_trace.csv")
        if args.plot:
            plot_trace(folder / "training_trace.csv", args.plot)
    figures = result["figures"]
    print(f"checks = {figures['checks']}")
    print(f"latency_cases = {figures['latency_cases']}")
    print(f"failures = {figures['failures']}")
    print(f"latency_errors = {figures['latency_errors']}")
    print(f"wake_errors = {figures['wake_errors']}")
    print(f"idle_cases = {figures['idle_cases']}")
    print(f"idle_extra_words = {figures['idle_extra_words']}")
    print(f"idle_lost_words = {figures['idle_lost_words']}")
    print(f"code_jumps = {figures['code_jumps']}")
    spice.print_cost()


if __name__ == "__main__":
    main()
