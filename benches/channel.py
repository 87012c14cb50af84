import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from petrel import channel, spice  # noqa: E402

BIT = 1 / 12e9
EDGE = 15e-12 / 0.8
START = 20e-12
STEP = 0.5e-12
COMPARED = 1.5e-9
WINDOW = 8e-9
AC_BAND = (10e6, 24e9)


def pulse_points():
    return [(0.0, 0.0), (START, 0.0), (START + EDGE, 1.0),
            (START + BIT, 1.0), (START + BIT + EDGE, 0.0)]


def pulse_deck(ladder_path):
    points = " ".join(f"{time:.6e} {value:g}" for time, value in pulse_points())
    loads = "\n".join(f"Rload_{port} {port} 0 {channel.PORT_IMPEDANCE:g}"
                      for port in channel.PORTS if port != "v_in")
    return f"""channel ladder pulse response
.include {pathlib.Path(ladder_path).resolve()}
.param wire_c=0.15f
.option method=gear
Vsource source 0 pwl({points})
Rsource source v_in {channel.PORT_IMPEDANCE:g}
{loads}
Xchannel {' '.join(channel.PORTS)} channel3
.tran {STEP:g} {COMPARED:g} 0 {STEP:g}
.control
run
wrdata pulse.txt v(v_out)
.endc
.end
"""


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

    ac = channel.ladder_ac(folder / "ac")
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
    spice.run(pulse_deck(channel.LADDER_PATH), pulse_folder, name="channel_pulse")
    waves = spice.read_wrdata(pulse_folder / "pulse.txt", ["far"])
    spice.check_end(waves, COMPARED)
    expected = reference_pulse(waves["time"])
    figures["pulse_error"] = np.max(np.abs(waves["far"] - expected)) / np.max(expected)

    figures["loss_db_skrf"] = channel.loss_db(
        channel.victim_network([channel.TARGET_FREQUENCY]).s[0, 1, 0])
    return figures


def main():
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
    for name in names:
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
