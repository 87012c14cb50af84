import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import training  # noqa: E402

CODES = 64
RESET_CODE = 32


def spans(*runs):
    passing = [False] * CODES
    for first, last in runs:
        for code in range(first, last + 1):
            passing[code] = True
    return passing


def random_maps(count, seed=15):
    """Runs of random length with gaps of 1 to 4 codes, and maps of independent bits."""
    generator = np.random.default_rng(seed)
    maps = []
    for index in range(count):
        if index % 4 == 3:
            maps.append(list(generator.random(CODES) < generator.uniform(0.3, 0.95)))
            continue
        passing = []
        good = bool(generator.integers(2))
        while len(passing) < CODES:
            length = int(generator.integers(1, 5)) if not good else int(generator.integers(1, 31))
            passing += [good] * length
            good = not good
        maps.append(passing[:CODES])
    return maps


FIXED_MAPS = [
    spans((7, 26), (29, 49)),
    spans((10, 29), (32, 54)),
    spans((5, 19), (30, 49)),
    spans((5, 18), (30, 49)),
    spans((2, 4), (10, 40)),
    spans((0, 30), (33, 63)),
    spans((0, 20), (25, 30), (40, 63)),
    spans((0, 63)),
    spans(),
    spans((1, 62)),
    spans((1, 1), (3, 3)),
    spans((0, 5), (7, 62)),
]


def run_trainer(maps, folder):
    """dly, deskew failure bit and step of petrel_trainer after its first sweep of each map."""
    image = folder / "trainer_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                            str(ROOT / "rtl" / "petrel_trainer.sv"), str(ROOT / "tb" / "trainer_tb.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    lines = [f"{sum(1 << code for code, good in enumerate(passing) if good):016x}" for passing in maps]
    (folder / "maps.hex").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["vvp", "-n", str(image), f"+maps={folder / 'maps.hex'}", f"+count={len(maps)}"],
                         capture_output=True, text=True, cwd=folder)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert re.search(rf"^maps = {len(maps)}$", run.stdout, re.MULTILINE), run.stdout[-2000:]
    found = re.findall(r"^map (\d+) dly (\d+) deskew (\d+) step (\d+)$", run.stdout, re.MULTILINE)
    assert [int(index) for index, *_ in found] == list(range(len(maps)))
    return [tuple(int(value) for value in row[1:]) for row in found]


# trainer against the model

def test_trainer_takes_the_model_window_on_random_maps(tmp_path):
    maps = FIXED_MAPS + random_maps(300)
    results = run_trainer(maps, tmp_path)
    wrong = []
    for index, (passing, (dly, deskew, step)) in enumerate(zip(maps, results)):
        expected = training.choose_window(passing)
        got = (dly, deskew, step)
        want = (RESET_CODE, 1, 3) if expected is None else (expected, 0, 3)
        if got != want:
            wrong.append((index, "".join("1" if good else "." for good in passing), got, want))
    assert not wrong, wrong[:5]
    # the maps must reach both outcomes and the three-quarter test on either side
    refused = sum(training.choose_window(passing) is None for passing in maps)
    assert 0 < refused < len(maps) / 2
    first_taken = first_skipped = 0
    for passing in maps:
        windows = training.interior_windows(passing)
        if not windows or windows[0][1] == max(length for _, length in windows):
            continue
        if training.choose_window(passing) == windows[0][0] + (windows[0][1] - 1) // 2:
            first_taken += 1
        else:
            first_skipped += 1
    assert first_taken > 10 and first_skipped > 10
