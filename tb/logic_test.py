"""Cases of the logic bench, run by cocotb in Icarus; results go to a JSON file for the bench."""
import json
import os
import pathlib

import cocotb
import numpy as np

import logic_idle
from logic_link import (CONTROL, DATA, DELAY, FAILURES, IDLE, MID_CODE, PRBS, SLIP, STEP_WAKE,
                        TRAIN, TRAINING, TRIM, Link, LinkError)
from model import params as parameter_set
from model.training import interior_windows, train as train_model
from model.frontend import FrontEnd
from petrel import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNERS = ("tt_25c", "ss_125c", "ff_m40c")
TRAIN_LIMIT = 9000
DUTY_STEP = 3
TRAINED_SKEW = 3 / 8

# trainings at both ends of the skew range and off the bench's grid of eighths
SKEWS = (-2.0, -1.95, 0.55, 1.95, 2.0)
AFTER_WAKE = 80
WAKE_WINDOW = 64
# idle runs: the local clock early with n = 5 and late with n = 7, each at both ends of the
# path latency, so that every run sits at one edge of the retimer's window
IDLE_RUNS = ((-2.0, 5, 1.15), (-2.0, 5, 2.0), (2.0, 7, 1.15), (2.0, 7, 2.0))
LATENCY_TOLERANCE = 1e-3
OVERRIDE_WALK = 6
OVERRIDE_MARGIN = 3

# every link of the bench, for the checks over all of them
LINKS = []


# system scripts

def wake_with(link, pattern):
    """Idle request at both ends, two frames and more of idle, then the new pattern."""
    yield ("both", CONTROL, IDLE)
    yield 48
    cycle = yield ("both", CONTROL, pattern)
    return cycle


def training(link, result, drops=0):
    """Bring the link up with PRBS7, train, and read the codes back."""
    yield ("both", CONTROL, PRBS)
    yield 40
    yield ("write", TRAIN, 1)
    next_drop = 0
    woken = False
    while True:
        yield 4
        status = yield ("read", TRAIN)
        step = (status >> 4) & 7
        if step == DUTY_STEP and link.dropped + link.drop_next < drops \
                and link.local_cycle >= next_drop:
            link.drop_next += 1
            link.drop_steps.append(step)
            # three drops must fit in the shortest duty search, two codes each way
            next_drop = link.local_cycle + 20
        if step == STEP_WAKE and not woken:
            woken = True
            yield from wake_with(link, TRAINING)
        if status & 2:
            break
    result["failures"] = yield ("read", FAILURES)
    trims = yield ("read", TRIM)
    delays = yield ("read", DELAY)
    result["slip"] = yield ("read", SLIP)
    result["trim_a"] = signed(trims & 63)
    result["trim_b"] = signed((trims >> 8) & 63)
    result["dly"] = delays & 63
    result["duty"] = (delays >> 8) & 63
    result["train_cycles"] = link.local_cycle


def data_run(link, words, idle_position=None, wake_words=0):
    """Data words, an idle request at a frame position, a wake and more data."""
    # the word taken on the edge that writes the pattern still carries the old one
    start = yield ("both", CONTROL, DATA)
    link.check_from = start + 1
    yield words
    if idle_position is None:
        return
    yield (idle_position - (link.local_cycle + 3)) % 8
    request = yield ("both", CONTROL, IDLE)
    link.idle_request = request
    yield 48
    link.wake_cycle = yield ("both", CONTROL, DATA)
    yield wake_words


def signed(code):
    return code - 64 if code >= 32 else code


# reference figures from the front end

def self_check(decisions):
    """Errors of a self-synchronising PRBS7 check, b[i] against b[i-6] xor b[i-7]."""
    decisions = np.asarray(decisions)
    if decisions.ndim != 1 or decisions.size < 8:
        raise ValueError("at least 8 decisions are needed")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions must be 0 or 1")
    decisions = decisions.astype(np.int8)
    return int(np.count_nonzero(decisions[7:] ^ decisions[1:-6] ^ decisions[:-7]))


def prbs_errors(frontend, dly, duty, trim_a, trim_b):
    """Check errors over two PRBS7 periods at one delay code, with both aggressors."""
    bits = measure.prbs7(254 + 40)
    aggressors = [np.roll(bits, shift) for shift in (31, 77)]
    decisions = frontend.slice(bits, dly, duty, trim_a, trim_b, 0, aggressors)[20:254 + 20]
    return self_check(decisions)


def choose_window(passing):
    """(start, length) of the earliest run of passing codes touching neither end that is at least
    three quarters as long as the longest such run, or None."""
    runs = []
    code = 0
    count = len(passing)
    while code < count:
        if passing[code]:
            start = code
            while code < count and passing[code]:
                code += 1
            if start > 0 and code < count:
                runs.append((start, code - start))
        code += 1
    if not runs:
        return None
    longest = max(length for _, length in runs)
    return next(run for run in runs if 4 * run[1] >= 3 * longest)


def reference_window(frontend, duty, trim_a, trim_b):
    """The passing delay codes at these codes, and the window the trainer must choose."""
    passing = [prbs_errors(frontend, code, duty, trim_a, trim_b) == 0 for code in range(64)]
    return passing, choose_window(passing)


def trim_residual(frontend, slicer, code):
    p = frontend.params
    return p["offset_mv"][slicer] + p["trim_mv"][code - parameter_set.TRIM_LOW]


class Checks:
    def __init__(self, log):
        self.count = 0
        self.failed = []
        self.log = log

    def expect(self, ok, text):
        self.count += 1
        if not ok:
            self.failed.append(text)
            self.log.info("FAILED: %s", text)
        return ok


def check_training(checks, name, frontend, result, expect_fail=0, trace=None):
    p = frontend.params
    failures = result["failures"]
    checks.expect(failures == expect_fail,
                  f"{name}: failure bits {failures:06b}, expected {expect_fail:06b}")

    trim_step = max(abs(b - a) for a, b in zip(p["trim_mv"], p["trim_mv"][1:]))
    for slicer, key in enumerate(("trim_a", "trim_b")):
        residual = trim_residual(frontend, slicer, result[key])
        if expect_fail & (1 << slicer):
            end = -32 if p["offset_mv"][slicer] > 0 else 31
            checks.expect(result[key] == end, f"{name}: {key} {result[key]} is not the end code {end}")
        else:
            checks.expect(abs(residual) <= trim_step,
                          f"{name}: {key} {result[key]} leaves {residual:.2f} mV, step {trim_step:.2f}")

    # duty against the code where the spacing changes sign, at the delay code of the duty step
    duty_dly = result["dly"]
    if trace:
        during = [row[4] for row in trace if row[1] == DUTY_STEP]
        if during:
            duty_dly = during[-1]
    spacing = [frontend.spacing_ps(duty_dly, code) for code in range(64)]
    ideal = int(np.argmin(np.abs(np.array(spacing))))
    checks.expect(abs(result["duty"] - ideal) <= 1,
                  f"{name}: duty {result['duty']}, the spacing changes sign at {ideal}")

    passing, best = reference_window(frontend, result["duty"], result["trim_a"], result["trim_b"])
    if checks.expect(best is not None, f"{name}: the model has no whole window"):
        centre = best[0] + (best[1] - 1) // 2
        checks.expect(abs(result["dly"] - centre) <= 1,
                      f"{name}: delay code {result['dly']}, window {best[0]} to "
                      f"{best[0] + best[1] - 1} centred on {centre}")
    result["window"] = best
    result["passing"] = "".join("1" if ok else "0" for ok in passing)


def check_words(checks, name, link, until):
    missing = link.missing(until)
    checks.expect(not link.extra, f"{name}: {len(link.extra)} words delivered that were not sent "
                                  f"n cycles before (first {link.extra[:2]})")
    checks.expect(not missing, f"{name}: {len(missing)} words sent and not delivered at n "
                               f"(first {missing[:3]})")
    checks.expect(len(link.delivered) > 0, f"{name}: no word delivered")
    differ = link.plan_mismatches()
    checks.expect(not differ, f"{name}: the receiver's frame plan differs from the transmitter's at "
                              f"{len(differ)} words (first {differ[:3]})")
    return len(missing) + len(link.extra)


def wake_errors(link, until):
    """Words in error delivered, or due, later than 64 word cycles after the wake."""
    wake = getattr(link, "wake_cycle", None)
    if wake is None:
        return 0
    late = [c for c in link.missing(until) if c + link.n > wake + WAKE_WINDOW]
    late += [(m, w) for m, w in link.extra if m > wake + WAKE_WINDOW]
    return len(late)


def load_case(name):
    return parameter_set.load(CASES / name)


def open_link(*args, **kwargs):
    link = Link(*args, **kwargs)
    LINKS.append(link)
    return link


async def run_training(dut, name, params, log, n=6, drops=0, trace=False, skew=TRAINED_SKEW,
                       frontend=None, caches=None):
    if frontend is None:
        frontend = FrontEnd(params)
    link = open_link(dut, frontend, n=n, skew=skew, caches=caches)
    if trace:
        link.trace = []
    await link.reset()
    result = {"case": name}
    await link.run(training(link, result, drops), TRAIN_LIMIT)
    result["dropped"] = link.dropped
    result["shortfall"] = link.shortfall
    log.info("%s: %s", name, {k: v for k, v in result.items() if k != "passing"})
    return frontend, link, result


async def after_training(dut, link, words, idle_position, wake_words):
    await link.run(data_run(link, words, idle_position, wake_words), link.local_cycle + 400)


@cocotb.test()
async def logic_bench(dut):
    out = pathlib.Path(os.environ["LOGIC_OUT"])
    mode = os.environ.get("LOGIC_MODE", "bench")
    log = dut._log

    if mode == "train":
        params = parameter_set.load(os.environ["LOGIC_PARAMS"])
        frontend = FrontEnd(params)
        link = Link(dut, frontend, n=6, skew=TRAINED_SKEW)
        link.trace = []
        await link.reset()
        result = {"case": "train"}
        try:
            await link.run(training(link, result), TRAIN_LIMIT)
            result["error"] = None
        except LinkError as error:
            result["error"] = str(error)
        result["trace"] = link.trace
        out.write_text(json.dumps(result))
        return

    checks = Checks(log)
    figures = {"latency_errors": 0, "wake_errors": 0, "latency_cases": 0, "idle_cases": 0,
               "idle_extra_words": 0, "idle_lost_words": 0}
    records = []
    state = {"trace": None}
    try:
        await all_cases(dut, log, checks, figures, records, state)
    except LinkError as error:
        checks.expect(False, f"bench error, remaining cases not run: {error}")

    shortfall = sum(record.get("shortfall", 0) for record in records)
    checks.expect(shortfall == 0, f"{shortfall} demux words decided before the bits they need "
                                  "were sent")
    jumps = [jump for link in LINKS for jump in link.code_jumps]
    figures["code_jumps"] = len(jumps)
    checks.expect(not jumps, f"dly or duty moved by more than one code in a word cycle {len(jumps)} "
                             f"times in {len(LINKS)} runs (first {jumps[:3]})")

    figures["checks"] = checks.count
    figures["failures"] = len(checks.failed)
    out.write_text(json.dumps({"figures": figures, "failed": checks.failed, "records": records,
                               "trace": state["trace"]}))


async def all_cases(dut, log, checks, figures, records, state):
    # training at the three corners
    trained = None
    for corner in CORNERS:
        path = CASES / f"model_{corner}.json"
        if not checks.expect(path.exists(), f"parameter set {path.name} is missing"):
            continue
        frontend, link, result = await run_training(dut, corner, load_case(path.name), log,
                                                    trace=True)
        check_training(checks, corner, frontend, result, trace=link.trace)
        await after_training(dut, link, 64, None, 0)
        check_words(checks, f"{corner} data after training", link, link.local_cycle)
        records.append(result)
        if corner == "tt_25c":
            state["trace"] = link.trace
            trained = result

    # mismatch on both slicers and an offset in the duty detector
    frontend, link, result = await run_training(dut, "mismatch", load_case("logic_mismatch.json"),
                                                log, trace=True)
    check_training(checks, "mismatch", frontend, result, trace=link.trace)
    records.append(result)

    # offset beyond the trim range
    frontend, link, result = await run_training(dut, "offset", load_case("logic_offset.json"), log,
                                                trace=True)
    check_training(checks, "offset", frontend, result, expect_fail=1, trace=link.trace)
    checks.expect(result["failures"] & 1 and result["train_cycles"] < TRAIN_LIMIT,
                  "offset: training did not complete with the calibration failure bit")
    records.append(result)

    # eye straddling code 0 at the fast corner
    frontend, link, result = await run_training(dut, "straddle", load_case("logic_straddle.json"),
                                                log, trace=True)
    check_training(checks, "straddle", frontend, result, trace=link.trace)
    passing = result["passing"]
    checks.expect(passing.startswith("1"), "straddle: code 0 does not lie in an eye")
    records.append(result)

    # earliest interior eye shorter than a later one, at two data phases
    for name, case in (("early eye tt", "logic_early_tt.json"), ("early eye ss", "logic_early_ss.json")):
        frontend, link, result = await run_training(dut, name, load_case(case), log, trace=True)
        check_training(checks, name, frontend, result, trace=link.trace)
        model = train_model(frontend)
        windows = interior_windows(model["passing"])
        checks.expect(len(windows) > 1 and windows[0][1] < max(length for _, length in windows),
                      f"{name}: the model's earliest window {windows[:1]} is the longest")
        checks.expect(result["dly"] == model["dly"],
                      f"{name}: delay code {result['dly']}, the model trains to {model['dly']}")
        result["model_dly"] = model["dly"]
        records.append(result)

    # strobe pulses lost during the duty search, then words after a wake
    frontend, link, result = await run_training(dut, "lost pulses", load_case("model_tt_25c.json"),
                                                log, drops=3, trace=True)
    checks.expect(result["dropped"] == 3, f"lost pulses: {result['dropped']} pulses dropped, 3 asked")
    checks.expect(link.drop_steps == [DUTY_STEP] * 3,
                  f"lost pulses: dropped at steps {link.drop_steps}, not all in the duty search")
    check_training(checks, "lost pulses", frontend, result, trace=link.trace)
    await after_training(dut, link, 40, 3, 80)
    check_words(checks, "lost pulses, words after the wake", link, link.local_cycle)
    figures["wake_errors"] += wake_errors(link, link.local_cycle)
    records.append(result)

    # idle after a word in mid-frame, then wake with no retraining
    frontend, link, result = await run_training(dut, "idle", load_case("model_tt_25c.json"), log)
    await after_training(dut, link, 37, 6, 100)
    check_words(checks, "idle in mid-frame and wake", link, link.local_cycle)
    figures["wake_errors"] += wake_errors(link, link.local_cycle)
    records.append(result)

    # latency over n and skew with the trained codes
    if trained is not None:
        frontend = FrontEnd(load_case("model_tt_25c.json"))
        caches = ({}, {}, {})
        for n in (5, 6, 7):
            for skew in range(-16, 17):
                link = open_link(dut, frontend, n=n, skew=skew / 8, seed=100 + skew, caches=caches)
                await link.reset()
                script = latency_script(link, trained, position=(skew + n) % 8)
                name = f"latency n = {n}, skew {skew}/8"
                try:
                    await link.run(script, 400)
                    failed = check_words(checks, name, link, link.local_cycle)
                    checks.expect(link.local_cycle - link.wake_cycle >= AFTER_WAKE,
                                  f"{name}: the run ends {link.local_cycle - link.wake_cycle} word "
                                  f"cycles after the wake")
                    figures["wake_errors"] += wake_errors(link, link.local_cycle)
                except LinkError as error:
                    checks.expect(False, f"latency n = {n}, skew {skew}/8: {error}")
                    failed = 1
                figures["latency_cases"] += 1
                figures["latency_errors"] += failed > 0
    else:
        checks.expect(False, "latency cases not run: no trained codes at tt_25c")

    if trained is not None:
        await override_case(dut, checks, trained, records)
        await idle_cases(dut, log, checks, figures, trained, records)
    else:
        checks.expect(False, "override and idle cases not run: no trained codes at tt_25c")

    # full trainings across the skew range, each with an idle and a wake
    params = load_case("model_tt_25c.json")
    shared = FrontEnd(params)
    caches = ({}, {}, {})
    for skew in SKEWS:
        for n in (5, 6, 7):
            name = f"skew {skew:+.2f}, n = {n}"
            try:
                frontend, link, result = await run_training(dut, name, params, log, n=n, skew=skew,
                                                            trace=True, frontend=shared,
                                                            caches=caches)
                check_training(checks, name, frontend, result, trace=link.trace)
                await after_training(dut, link, 40, (n + 2) % 8, 80)
                check_words(checks, f"{name}, words before and after the wake", link,
                            link.local_cycle)
                figures["wake_errors"] += wake_errors(link, link.local_cycle)
            except LinkError as error:
                checks.expect(False, f"{name}: {error}")
                result = {"case": name, "error": str(error)}
            result["skew"] = skew
            result["n"] = n
            records.append(result)


def overrides(trained):
    """The trained codes written to the receiver, and the walk of the delay codes to them."""
    yield ("write", TRIM, (trained["trim_a"] & 63) | (trained["trim_b"] & 63) << 8)
    yield 1
    yield ("write", DELAY, trained["dly"] | trained["duty"] << 8)
    yield 1
    yield ("write", SLIP, trained["slip"])
    yield max(abs(trained["dly"] - MID_CODE), abs(trained["duty"] - MID_CODE)) + 2


def latency_script(link, trained, position):
    yield from overrides(trained)
    yield from data_run(link, 20, position, 0)
    yield link.wake_cycle + AFTER_WAKE + 4 - link.local_cycle


# delay override while data flows

def override_target(frontend, trained):
    """A delay and duty override reached by a walk down of many codes on which every step passes.

    The walk moves each code by one a word cycle, so its steps are the pairs on the way. It stops
    OVERRIDE_MARGIN codes short of the first step with a PRBS7 error, because the bench's data
    is random words and not PRBS7. Returns the target codes and the steps, or None when fewer
    than OVERRIDE_WALK steps are left.
    """
    dly, duty = trained["dly"], trained["duty"]
    trims = trained["trim_a"], trained["trim_b"]
    duty_target = duty - 2 if duty >= 2 else duty + 2
    steps = []
    for move in range(1, dly + 1):
        step = (dly - move, duty + max(-move, min(move, duty_target - duty)))
        if prbs_errors(frontend, *step, *trims):
            break
        steps.append(step)
    steps = steps[:max(len(steps) - OVERRIDE_MARGIN, 0)]
    if len(steps) < OVERRIDE_WALK:
        return None
    return steps[-1], steps


def override_script(link, trained, target, result):
    yield from overrides(trained)
    yield from data_run(link, 24)
    link.override_cycle = link.local_cycle
    yield ("write", DELAY, target[0] | target[1] << 8)
    yield abs(trained["dly"] - target[0]) + 8
    result["reached"] = yield ("read", DELAY)
    yield ("write", DELAY, trained["dly"] | trained["duty"] << 8)
    yield abs(trained["dly"] - target[0]) + 8
    result["back"] = yield ("read", DELAY)
    yield 24


async def override_case(dut, checks, trained, records):
    """A DELAY write during data walks the codes down and back, and no word is lost."""
    frontend = FrontEnd(load_case("model_tt_25c.json"))
    found = override_target(frontend, trained)
    if not checks.expect(found is not None, f"override: no walk of {OVERRIDE_WALK} codes down "
                                            f"from delay code {trained['dly']} passes"):
        return
    target, steps = found
    name = f"override to dly {target[0]}, duty {target[1]} and back, during data"
    result = {"case": "override", "target": list(target)}
    link = open_link(dut, frontend, n=6, skew=TRAINED_SKEW)
    await link.reset()
    try:
        await link.run(override_script(link, trained, target, result), 400)
    except LinkError as error:
        checks.expect(False, f"{name}: {error}")
        return
    check_words(checks, name, link, link.local_cycle)
    reached = result["reached"] & 63, (result["reached"] >> 8) & 63
    back = result["back"] & 63, (result["back"] >> 8) & 63
    checks.expect(reached == tuple(target), f"{name}: codes {reached} after the walk down")
    checks.expect(back == (trained["dly"], trained["duty"]), f"{name}: codes {back} after the walk back")
    after = [c for c in link.delivered if c > link.override_cycle]
    checks.expect(len(after) >= 2 * len(steps), f"{name}: {len(after)} words delivered after "
                                                f"the override")
    result["words_after"] = len(after)
    records.append(result)


# idle requests of every length and start

def write_edge_error(latencies, latency):
    """The largest distance of the write edges from d, on either side, in word cycles."""
    if not latencies:
        raise ValueError("no write edge to judge")
    return max(abs(value - latency) for value in latencies)


async def idle_cases(dut, log, checks, figures, trained, records):
    frontend = FrontEnd(load_case("model_tt_25c.json"))
    plan = logic_idle.episodes()
    caches = ({}, {}, {})
    for skew, n, latency in IDLE_RUNS:
        name = f"idle, skew {skew:+g}, n = {n}, d = {latency:g}"
        link = open_link(dut, frontend, n=n, skew=skew, seed=7, caches=caches, latency=latency,
                         latency_code=trained["dly"])
        await link.reset()
        try:
            await link.run(logic_idle.idle_script(link, overrides(trained), plan), 40000)
        except LinkError as error:
            checks.expect(False, f"{name}: {error}")
            continue
        record = {"case": name, "shortfall": link.shortfall}
        check_words(checks, name, link, link.local_cycle)

        # the write edge against d
        try:
            latencies = link.write_latencies()
        except LinkError as error:
            checks.expect(False, f"{name}: {error}")
            latencies = None
        if latencies is not None and checks.expect(len(latencies) > 0, f"{name}: no write edge"):
            record["write_latency"] = [min(latencies), max(latencies)]
            checks.expect(write_edge_error(latencies, latency) <= LATENCY_TOLERANCE,
                          f"{name}: write edges {min(latencies):.4f} to {max(latencies):.4f} word "
                          f"cycles after their words' launch, d = {latency}")

        # each request against the frame it was meant to start in
        cases = link.idle_cases
        for start, position, hold, first, found in logic_idle.start_errors(cases, link.tx_kinds):
            checks.expect(False, f"{name}: the request for a {start} frame (position {position}, "
                                 f"held {hold}) found {found} frames at word {first}")

        # words lost or delivered unsent, owned by the request before them
        lost = link.missing(link.local_cycle)
        extra = [cycle - n for cycle, _ in link.extra]
        counts, before = logic_idle.tally([case[3] for case in cases], lost, extra)
        checks.expect(before == 0, f"{name}: {before} words lost or unsent before the first request")
        failed = 0
        for (start, position, hold, first), (lost_words, extra_words) in zip(cases, counts):
            failed += lost_words + extra_words > 0
            checks.expect(lost_words + extra_words == 0,
                          f"{name}: request in a {start} frame at position {position}, held {hold}, "
                          f"from word {first}: {extra_words} words delivered unsent, {lost_words} lost")
        figures["idle_cases"] += len(cases)
        figures["idle_extra_words"] += len(extra)
        figures["idle_lost_words"] += len(lost)
        record.update(requests=len(cases), failed=failed, extra=len(extra), lost=len(lost),
                      cycles=link.local_cycle)
        log.info("%s: %s", name, record)
        records.append(record)
