import argparse
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from petrel import channel, spice  # noqa: E402

BIT = spice.unit_interval()
EDGE = 15e-12 / 0.8
START = 20e-12
STEP = 0.5e-12
COMPARED = 1.5e-9
WINDOW = 8e-9
AC_BAND = (10e6, 24e9)


def pulse_points():
    return [(0.0, 0.0), (START, 0.0), (START + EDGE, 1.0),
            (START + BIT, 1.0), (START + BIT + EDGE, 0.0)]


def source_line():
    """One bit into the victim's near end."""
    points = " ".join(f"{time:.6e} {value:g}" for time, value in pulse_points())
    return f"Vsource source 0 pwl({points})\n"


def write_deck(name, folder):
    """The channel deck NAME.cir in a folder beside its ladder and pulse source includes."""
    ladder = f".include {channel.LADDER_PATH.resolve()}\n"
    return spice.write_deck(name, folder, {"ladder.inc": ladder, "source.inc": source_line()})


def ladder_ac(folder):
    """Victim S21 of the ladder from ngspice .ac, over the sweep and at the target frequency."""
    channel.read_ladder(channel.LADDER_PATH)
    spice.run(write_deck("channel_ac", folder), folder, name="channel_ac")
    frequency, (through, _, _) = channel.read_complex(pathlib.Path(folder) / "sweep.txt", 3)
    point, (at_target,) = channel.read_complex(pathlib.Path(folder) / "point.txt", 1)
    if len(frequency) < 300 or abs(point[0] - channel.TARGET_FREQUENCY) > 1:
        raise spice.SimulationError("ladder .ac did not cover its frequencies")

    # a 50 ohm source into a 50 ohm load gives half the source voltage at S21 = 1
    return dict(frequency=frequency, s21=2 * through, s21_target=2 * at_target[0])


def reference_pulse(time):
    """Far-end pulse from an inverse FFT of the scikit-rf victim S21, on a uniform grid."""
    grid = np.arange(int(round(WINDOW / STEP))) * STEP
    times, values = zip(*pulse_points())
    source = np.interp(grid, times, values)
    frequency = np.fft.rfftfreq(len(grid), STEP)
    s21 = channel.victim_network(frequency).s[:, 1, 0]
    far = np.fft.irfft(np.fft.rfft(source) * s21 / 2, n=len(grid))
    return np.interp(time, grid, far)


def measure(folder):
    ladder = channel.read_ladder(channel.LADDER_PATH)
    figures = {}

    shares = channel.coupling_shares(ladder)
    figures["coupling_share"] = min(shares)

    ac = ladder_ac(folder / "ac")
    frequency = ac["frequency"]
    band = (frequency >= AC_BAND[0] * 0.999) & (frequency <= AC_BAND[1] * 1.001)
    if (not band.any() or frequency[band][0] > AC_BAND[0] * 1.01
            or frequency[band][-1] < AC_BAND[1] * 0.99):
        raise spice.SimulationError("ladder .ac does not span 10 MHz to 24 GHz")
    reference = channel.victim_network(frequency[band]).s[:, 1, 0]
    figures["loss_db"] = channel.loss_db(ac["s21_target"])
    figures["ac_error_db"] = np.max(np.abs(channel.loss_db(ac["s21"][band])
                                           - channel.loss_db(reference)))

    pulse_folder = folder / "pulse"
    spice.run(write_deck("channel_pulse", pulse_folder), pulse_folder, name="channel_pulse")
    waves = spice.read_wrdata(pulse_folder / "pulse.txt", ["far"])
    spice.check_end(waves, COMPARED)
    expected = reference_pulse(waves["time"])
    figures["pulse_error"] = np.max(np.abs(waves["far"] - expected)) / np.max(expected)

    figures["loss_db_skrf"] = channel.loss_db(
        channel.victim_network([channel.TARGET_FREQUENCY]).s[0, 1, 0])
    return figures


def write_only(folder):
    for name in ("channel_ac", "channel_pulse"):
        write_deck(name, folder)
    (folder / ".spiceinit").write_text(spice.spiceinit_text())


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--write-only", action="store_true", help="write the decks and their includes, run nothing")
    parser.add_argument("--out", help="folder for --write-only")
    args = parser.parse_args(argv)
    if args.write_only:
        if not args.out:
            parser.error("--write-only needs --out")
        write_only(pathlib.Path(args.out))
        return 0

    base = os.environ.get("SIGNOFF_DIR")
    folder = pathlib.Path(base) if base else spice.ROOT / "build" / "chan"
    try:
        figures = measure(folder)
    except (spice.SimulationError, channel.ChannelError) as error:
        print(f"channel bench failed: {error}", file=sys.stderr)
        return 1

    names = ("loss_db", "coupling_share", "ac_error_db", "pulse_error", "loss_db_skrf")
    for name in names:
        value = figures.get(name)
        if value is None or not np.isfinite(value):
            print(f"channel bench failed: no figure {name}", file=sys.stderr)
            return 1

    # the share is 22.5/150 by construction, so float noise must not read as 0.14999
    figures["coupling_share"] = round(figures["coupling_share"], 6)
    spice.print_figures({name: figures[name] for name in names})
    return 0


if __name__ == "__main__":
    sys.exit(main())
