"""Model bench: measures the blocks at one corner, builds the parameter set and runs the lane's model on it."""
import argparse
import concurrent.futures
import importlib
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from model import blocks, latency, retimer, stateye, training  # noqa: E402
from model import params as parameter_set  # noqa: E402
from model.frontend import FrontEnd  # noqa: E402
from petrel import spice  # noqa: E402

UI_PS = 1e12 / (spice.bit_rate_gbps() * 1e9)
JITTER_RMS_PS = 1.5
OFFSET_SIGMA_MV = 11.0
PARALLEL = 2
BLOCKS = {
    "delay": ("delay_ps", "spacing_ps", "spacing_vs_delay_ps", "detector_offset_ps"),
    "slicer": ("aperture_ps", "trim_mv", "offset_mv"),
}


class BenchError(RuntimeError):
    pass


def block_provider(name):
    """block_figures(corner, folder, seed) of benches/<name>.py."""
    try:
        module = importlib.import_module(name)
    except ImportError as error:
        raise BenchError(f"benches/{name}.py cannot be imported: {error}") from None
    function = getattr(module, "block_figures", None)
    if function is None:
        raise BenchError(f"benches/{name}.py has no block_figures(corner, folder, seed)")
    return function


def block_figures(name, provider, corner, folder, seed):
    figures = provider(corner, folder, seed=seed)
    missing = [key for key in BLOCKS[name] if key not in figures]
    if missing:
        raise BenchError(f"the {name} block figures lack {missing}")
    return {key: figures[key] for key in BLOCKS[name]}


def wire_figures(corner, folder):
    """The strobe crossing, the static levels and the divider's start, two runs at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        levels = pool.submit(blocks.static_levels, corner, folder)
        strobe = pool.submit(blocks.strobe_crossing, corner, folder)
        divider = pool.submit(latency.divider_start, corner, folder)
        levels, strobe, divider = levels.result(), strobe.result(), divider.result()
    return strobe, levels, divider


def command(corner, seed):
    return f"python3 -m model.bench --corner {corner}" + (f" --seed {seed}" if seed is not None else "")


def run(corner, folder, seed=None, providers=None):
    """Measure the blocks at the corner and run the model: returns (params, figures)."""
    folder = pathlib.Path(folder)
    providers = {name: (providers or {}).get(name) or block_provider(name) for name in BLOCKS}

    # the strobe path's sweeps are the longest runs, so the wire and slicer runs and the
    # transmitter go beside them rather than after
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(providers) + 1) as pool:
        wires = pool.submit(wire_figures, corner, folder)
        jobs = {name: pool.submit(block_figures, name, provider, corner, folder / name, seed)
                for name, provider in providers.items()}
        strobe_ps, levels, (first_edge, divider_ps) = wires.result()
        serialiser_ps = latency.serialiser_delay(corner, folder, strobe_ps, levels["ref_mv"])
        # the data's lone ones take the serialiser's own lengths: e between the slots, and the
        # stretch of a one against the stand-in source that the pulse runs use
        even_ps, odd_ps = latency.data_bit_widths_ps(folder, levels["ref_mv"])
        data_duty_ps = (even_ps - odd_ps) / 2
        data_stretch_ps = (even_ps + odd_ps) / 2 - blocks.standin_width_ps(corner, folder, levels["ref_mv"])
        pulse = blocks.pulse_responses(corner, folder, data_duty_ps, data_stretch_ps)
        measured = {}
        for name, job in jobs.items():
            measured.update(job.result())

    low_mv = pulse.pop("low_mv")
    # the delay bench's strobe enters the driver with an exact half period high
    tx_duty_ps = latency.transmitter_strobe_high_ps(folder, levels["ref_mv"]) - blocks.strobe_high_ps(folder)
    values = {
        "generated_by": command(corner, seed),
        "corner": corner,
        "seed": seed,
        "ui_ps": UI_PS,
        "vdd": spice.CORNERS[corner]["vdd"],
        "ref_mv": round(levels["ref_mv"], 3),
        "pulse": pulse,
        "strobe_ps": round(strobe_ps, 3),
        "tx_duty_ps": round(tx_duty_ps, 3),
        "data_duty_ps": round(data_duty_ps, 3),
        "data_stretch_ps": round(data_stretch_ps, 3),
        "latency_words": 1.0,
        "jitter_rms_ps": JITTER_RMS_PS,
        "offset_sigma_mv": OFFSET_SIGMA_MV,
    }
    values.update(measured)
    values = parameter_set.validate(values)

    # codes as the trainer would set them
    front = FrontEnd(values)
    trained = training.train(front)
    # a failed search sets its failure bit and training goes on with its end code (R5)
    if trained["dly"] is None:
        raise BenchError("training on the model found no delay window in the first sweep")
    code, duty = trained["dly"], trained["duty"]
    duty_error = abs(front.spacing_ps(code, duty))

    words = latency.latency_words(serialiser_ps, strobe_ps, values["delay_ps"][code], first_edge, divider_ps)
    values["latency_words"] = round(words, 4)
    values = parameter_set.validate(values)

    eyes = stateye.parity_eyes(values)
    narrow = min(eyes, key=lambda eye: eye.width_ps)
    placed = [stateye.at_instant(eyes, instant) for instant in front.sample_times_ps(code, duty)]
    steps = np.diff(values["delay_ps"])
    trim_steps = np.diff(values["trim_mv"])
    victim = np.array(pulse["victim_mv"])
    ui = values["ui_ps"]
    figures = {
        "latency_errors": len(retimer.latency_errors(words)),
        "wake_errors": retimer.wake_errors(words),
        "timing_margin_ui": stateye.timing_margin_ui(narrow, duty_error, float(steps.max())),
        "trained_margin_ui": min(instant.nearer_ps for instant in placed) / ui,
        "eye_height_1e12_mv": min(eye.height_mv for eye in eyes),
        "eye_width_1e12_ui": narrow.width_ui,
        "latency_words": words,
        "duty_error_ps": duty_error,
        "duty_headroom_ps": training.duty_headroom(front, code, duty),
        "training_failures": len(trained["failures"]),
        "delay_code": code,
        "duty_code": duty,
        "trim_a": trained["trim_a"],
        "trim_b": trained["trim_b"],
        "strobe_ps": strobe_ps,
        "tx_duty_ps": tx_duty_ps,
        "serialiser_ps": serialiser_ps,
        "divider_first_edge": first_edge,
        "divider_ps": divider_ps,
        "fill_edges": latency.fill_edges(),
        "static_high_mv": levels["high_mv"],
        "static_low_mv": low_mv,
        "ref_mv": levels["ref_mv"],
        "pulse_peak_mv": float(victim.max()),
        "pulse_area_mv": float(victim.sum() * pulse["step_ps"] / UI_PS),
        "aggressor_peak_mv": float(max(np.abs(a).max() for a in pulse["aggressor_mv"])),
        "aperture_ps": values["aperture_ps"],
        "delay_range_ps": values["delay_ps"][-1] - values["delay_ps"][0],
        "max_delay_step_ps": float(steps.max()),
        "max_trim_step_mv": float(trim_steps.max()),
        "detector_offset_ps": values["detector_offset_ps"],
        "uncalibrated_share": eyes[0].uncalibrated,
        "data_duty_ps": data_duty_ps,
        "data_stretch_ps": data_stretch_ps,
    }
    for parity, eye in zip("eo", eyes):
        figures.update({f"eye_height_{parity}_mv": eye.height_mv, f"eye_width_{parity}_ui": eye.width_ui,
                        f"eye_centre_{parity}_ps": eye.centre_ps})
    for name, instant in zip("ab", placed):
        figures.update({
            f"slicer_{name}_parity": instant.parity,
            f"slicer_{name}_from_centre_ui": instant.from_centre_ps / ui,
            f"slicer_{name}_left_ui": instant.left_ps / ui,
            f"slicer_{name}_right_ui": instant.right_ps / ui,
            f"slicer_{name}_margin_ui": instant.nearer_ps / ui,
            f"slicer_{name}_height_mv": instant.height_mv,
            f"slicer_{name}_log_ber": float(np.log10(max(instant.ber, 1e-300))),
        })
    parameter_set.save(values, folder / f"model_{corner}.json")
    return values, figures


def plot_bathtub(values, path, title, codes=None):
    """log10 BER against the sampling phase at the reference for the even and odd bits, from the
    statistical eyes, each from its own centre, with the instants of codes (delay, duty) marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    eyes = stateye.parity_eyes(values)
    times = FrontEnd(values).sample_times_ps(*codes) if codes else ()
    instants = [(name, stateye.at_instant(eyes, time)) for name, time in zip("ab", times)]
    figure, axes = plt.subplots(figsize=(4.5, 3), dpi=100)
    for eye, colour, label in zip(eyes, ("tab:blue", "tab:orange"), ("even", "odd")):
        phase = (eye.phase_ps - eye.centre_ps) / eye.ui_ps
        axes.plot(phase, np.log10(np.maximum(eye.ber, 1e-30)), color=colour,
                  label=f"{label} bits, {eye.width_ui:.3f} UI")
    for row, (name, instant) in enumerate(instants):
        where = instant.from_centre_ps / eyes[0].ui_ps
        axes.axvline(where, color=("tab:blue", "tab:orange")[instant.parity], linestyle=":", linewidth=1)
        axes.text(where + 0.02, -15.3 + 1.2 * row, f"slicer {name}", fontsize=7)
    axes.axhline(np.log10(stateye.TARGET), color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlim(-0.8, 0.8)
    axes.set_ylim(-16, 0)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("log10 BER")
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title(f"{title}: eyes at 1e-12", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None)
    parser.add_argument("--seed", type=int, default=None)
    parser.add_argument("--output", default=None, help="also write the parameter set here")
    parser.add_argument("--plot", default=None, help="write the bathtub to this PNG")
    args = parser.parse_args(argv)
    corner = args.corner or spice.corner_name()
    folder = spice.run_folder("model")
    try:
        values, figures = run(corner, folder, args.seed)
    except (spice.SimulationError, parameter_set.ParameterError, BenchError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    if args.output:
        parameter_set.save(values, args.output)
    if args.plot:
        plot_bathtub(values, args.plot, f"model, {corner}", (figures["delay_code"], figures["duty_code"]))
    spice.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
