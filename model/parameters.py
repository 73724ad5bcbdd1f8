"""The behavioural model's parameter file: one JSON object of block figures at one corner, in SI units."""

import json
import math
from pathlib import Path

# name: (lowest, highest, whether the lowest itself is allowed)
SCALARS = {
    "temp_c": (-273.15, 200.0, False),
    "phase_s": (0.0, 1e-6, False),
    "spacing_s": (0.0, 1e-6, False),
    "settle_s": (0.0, 1e-6, False),
    "sample_s": (0.0, 1e-6, False),
    "pixel_step_v": (0.0, 3.6, False),
    "level_dark_v": (0.0, 3.6, False),
    "a_sfn": (0.0, 1.0, False),
    "feedthrough": (-0.1, 0.1, True),
    "r_sfn_ohm": (0.0, 1e6, False),
    "a_sfp": (0.0, 1.0, False),
    "r_sfp_ohm": (0.0, 1e6, False),
    "k_cl": (0.0, 1.0, False),
    "hold_injection": (-0.1, 0.1, True),
    "a_buf": (0.0, 1.0, False),
    "tau_buf_s": (0.0, 1e-6, False),
    "cf_f": (0.0, 1e-9, False),
    "ccl_f": (0.0, 1e-9, False),
    "csh_f": (0.0, 1e-9, False),
    "cp_f": (0.0, 1e-9, True),
    "sfn_density_v2hz": (0.0, 1e-9, True),
    "sfp_variance_v2": (0.0, 1e-3, True),
    "buffer_variance_v2": (0.0, 1e-3, True),
}

# per trim code, at the dark and the signal level: the codes simulated and what each gave
LISTS = {
    "lambda": (0.0, 10.0, False),
    "pedestal": (-0.5, 0.5, True),
    "injection": (-0.5, 0.5, True),
}
LEVELS = ("dark", "signal")

# the model's tau(code) sums one share for each set bit
NEEDED_CODES = (0, 1, 2, 4, 8, 16)

TEXTS = ("generator", "corner")


class ParameterError(ValueError):
    pass


def check(values, source="parameters"):
    """Returns values once every key is there and physical, else raises ParameterError naming the key."""
    if not isinstance(values, dict):
        raise ParameterError(f"{source}: the file holds no JSON object")

    for key in TEXTS:
        if not isinstance(values.get(key), str) or not values[key]:
            raise ParameterError(f"{source}: key {key} is missing or not a name")

    for key, (low, high, closed) in SCALARS.items():
        if key not in values:
            raise ParameterError(f"{source}: key {key} is missing")
        number = values[key]
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise ParameterError(f"{source}: key {key} is not a finite number: {number!r}")
        if number < low or (number == low and not closed) or number > high:
            raise ParameterError(f"{source}: key {key} = {number!r} is not physical")

    codes = values.get("codes")
    if not isinstance(codes, list) or len(codes) < 2:
        raise ParameterError(f"{source}: key codes is missing or holds fewer than two codes")
    if any(isinstance(code, bool) or not isinstance(code, int) or not 0 <= code <= 31 for code in codes):
        raise ParameterError(f"{source}: key codes holds a code outside 0 to 31")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])):
        raise ParameterError(f"{source}: key codes does not rise")

    missing = [code for code in NEEDED_CODES if code not in codes]
    if missing:
        raise ParameterError(f"{source}: key codes lacks code {missing[0]}, which the trim's sum needs")

    for key, (low, high, closed) in ((f"{name}_{level}", bounds) for name, bounds in LISTS.items() for level in LEVELS):
        series = values.get(key)
        if not isinstance(series, list):
            raise ParameterError(f"{source}: key {key} is missing")
        if len(series) != len(codes):
            raise ParameterError(f"{source}: key {key} holds {len(series)} values for {len(codes)} codes")
        for number in series:
            if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
                raise ParameterError(f"{source}: key {key} holds a value that is not a finite number: {number!r}")
            if number < low or (number == low and not closed) or number > high:
                raise ParameterError(f"{source}: key {key} holds {number!r}, which is not physical")

    return values


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read the parameter file ({error.strerror})")
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not a complete JSON file ({error.msg}, line {error.lineno})")
    return check(values, str(path))


def write(path, values):
    check(values, str(path))
    Path(path).write_text(json.dumps(values, indent=2) + "\n")
