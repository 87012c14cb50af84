"""The lane's parameter set: one JSON object per corner and mismatch seed."""
import json
import math
import pathlib

CODES = 64
MID_CODE = 32
TRIM_LOW = -32
AGGRESSORS = 2

SCALARS = ("ui_ps", "vdd", "ref_mv", "strobe_ps", "tx_duty_ps", "data_duty_ps", "data_stretch_ps", "aperture_ps",
           "detector_offset_ps", "latency_words", "jitter_rms_ps", "offset_sigma_mv")
POSITIVE = ("ui_ps", "vdd", "latency_words")
NOT_NEGATIVE = ("jitter_rms_ps", "offset_sigma_mv")
CURVES = ("delay_ps", "spacing_ps", "spacing_vs_delay_ps", "trim_mv")
FIELDS = ("generated_by", "corner", "seed", "ui_ps", "vdd", "ref_mv", "pulse", "strobe_ps", "tx_duty_ps",
          "data_duty_ps", "data_stretch_ps", "delay_ps", "aperture_ps", "spacing_ps", "spacing_vs_delay_ps", "trim_mv", "offset_mv",
          "detector_offset_ps", "latency_words", "jitter_rms_ps", "offset_sigma_mv")
PULSE_FIELDS = ("step_ps", "start_ps", "victim_mv", "aggressor_mv", "victim_odd_mv", "aggressor_odd_mv")


class ParameterError(ValueError):
    pass


def _number(value, name):
    """A finite real number; a bool or a string is refused."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    return float(value)


def _numbers(values, name, count=None, minimum=1):
    if not isinstance(values, (list, tuple)):
        raise ParameterError(f"{name} must be a list of numbers")
    if count is not None and len(values) != count:
        raise ParameterError(f"{name} has {len(values)} values, {count} expected")
    if len(values) < minimum:
        raise ParameterError(f"{name} has {len(values)} values, at least {minimum} expected")
    return [_number(v, f"{name}[{i}]") for i, v in enumerate(values)]


def _text(value, name):
    if not isinstance(value, str) or not value.strip():
        raise ParameterError(f"{name} must be a non-empty string")
    return value


def _pulse(pulse):
    if not isinstance(pulse, dict):
        raise ParameterError("pulse must be an object")
    missing = [k for k in PULSE_FIELDS if k not in pulse]
    extra = [k for k in pulse if k not in PULSE_FIELDS]
    if missing or extra:
        raise ParameterError(f"pulse: missing {missing}, unknown {extra}")
    step = _number(pulse["step_ps"], "pulse.step_ps")
    if step <= 0:
        raise ParameterError("pulse.step_ps must be positive")
    victim = _numbers(pulse["victim_mv"], "pulse.victim_mv", minimum=2)
    checked = {
        "step_ps": step,
        "start_ps": _number(pulse["start_ps"], "pulse.start_ps"),
        "victim_mv": victim,
        "victim_odd_mv": _numbers(pulse["victim_odd_mv"], "pulse.victim_odd_mv", count=len(victim)),
    }
    for name in ("aggressor_mv", "aggressor_odd_mv"):
        aggressors = pulse[name]
        if not isinstance(aggressors, (list, tuple)) or len(aggressors) != AGGRESSORS:
            raise ParameterError(f"pulse.{name} must hold {AGGRESSORS} responses")
        checked[name] = [_numbers(a, f"pulse.{name}[{i}]", count=len(victim)) for i, a in enumerate(aggressors)]
    return checked


def validate(params):
    """A checked copy of a parameter set with every number a float; any fault raises ParameterError."""
    if not isinstance(params, dict):
        raise ParameterError("a parameter set must be a JSON object")
    missing = [k for k in FIELDS if k not in params]
    extra = [k for k in params if k not in FIELDS]
    if missing or extra:
        raise ParameterError(f"missing fields {missing}, unknown fields {extra}")

    checked = {
        "generated_by": _text(params["generated_by"], "generated_by"),
        "corner": _text(params["corner"], "corner"),
    }
    seed = params["seed"]
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 0):
        raise ParameterError(f"seed must be null or a non-negative integer, not {seed!r}")
    checked["seed"] = seed

    for name in SCALARS:
        checked[name] = _number(params[name], name)
    for name in POSITIVE:
        if checked[name] <= 0:
            raise ParameterError(f"{name} must be positive")
    for name in NOT_NEGATIVE:
        if checked[name] < 0:
            raise ParameterError(f"{name} must not be negative")

    for name in CURVES:
        checked[name] = _numbers(params[name], name, count=CODES)
    checked["offset_mv"] = _numbers(params["offset_mv"], "offset_mv", count=2)
    checked["pulse"] = _pulse(params["pulse"])
    return checked


def load(path):
    """The checked parameter set in a JSON file."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    try:
        params = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return validate(params)


def save(params, path):
    """Check a parameter set and write it as JSON; returns the checked copy."""
    checked = validate(params)
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # one field a line, so that a diff of two sets stays readable
    lines = [f" {json.dumps(name)}: {json.dumps(checked[name])}" for name in FIELDS]
    path.write_text("{\n" + ",\n".join(lines) + "\n}\n")
    return checked
