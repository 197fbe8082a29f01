import json
import math


class ParameterError(Exception):
    pass


POSITIVE = "positive"
NON_NEGATIVE = "not negative"

SCALARS = {
    "pump": {"current_a": POSITIVE, "fast_current_a": POSITIVE, "reset_s": NON_NEGATIVE},
    "filter": {"r_ohm": POSITIVE, "r_fast_ohm": POSITIVE, "c1_f": POSITIVE, "c2_f": NON_NEGATIVE},
    "feedback": {"delay_s": NON_NEGATIVE},
    "startup": {"time_s": POSITIVE},
}
OPTIONAL_SCALARS = {"startup": {"ring_s": POSITIVE}}
REQUIRED = {"corner", "reference_hz", "control_limit_v", "ring", "pump", "filter", "feedback"}
OPTIONAL = {"startup", "noise", "sources", "fit"}
MINIMUM_POINTS = 5


def load(path):
    try:
        with open(path) as file:
            text = file.read()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ParameterError(f"{path}: not text") from None
    try:
        return validate(json.loads(text, parse_constant=reject_constant))
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None
    except (ValueError, RecursionError) as error:
        raise ParameterError(f"{path}: not JSON ({error})") from None


def reject_constant(name):
    raise ParameterError(f"{name} is not a number")


def validate(data):
    if not isinstance(data, dict):
        raise ParameterError("the parameter set is not an object")
    unknown = set(data) - REQUIRED - OPTIONAL
    if unknown:
        raise ParameterError(f"unknown keys {sorted(unknown)}")
    missing = REQUIRED - set(data)
    if missing:
        raise ParameterError(f"missing keys {sorted(missing)}")

    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParameterError("corner is not a name")
    number(data, "reference_hz", POSITIVE)
    number(data, "control_limit_v", POSITIVE)

    for section, keys in SCALARS.items():
        if section not in data:
            continue
        table = dict_of(data, section)
        optional = OPTIONAL_SCALARS.get(section, {})
        check_keys(section, table, keys, optional)
        for key, bound in {**keys, **optional}.items():
            if key in table:
                number(table, key, bound, section)
    startup = data.get("startup", {})
    if startup.get("ring_s", 0.0) > startup.get("time_s", 0.0):
        raise ParameterError(f"startup.ring_s = {startup['ring_s']} is beyond startup.time_s = {startup['time_s']}")

    ring = dict_of(data, "ring")
    check_keys("ring", ring, {"bands": None})
    bands = dict_of(ring, "bands", "ring")
    if not bands:
        raise ParameterError("ring.bands is empty")
    for band, curve in bands.items():
        check_curve(band, curve, data["control_limit_v"])

    for section in ("noise", "sources", "fit"):
        if section in data:
            dict_of(data, section)
    for key in data.get("fit", {}):
        number(data["fit"], key, None, "fit")
    return data


def dict_of(table, key, where=None):
    value = table[key]
    if not isinstance(value, dict):
        raise ParameterError(f"{name(key, where)} is not an object")
    return value


def check_keys(section, table, keys, optional=()):
    missing = set(keys) - set(table)
    if missing:
        raise ParameterError(f"{section} lacks {sorted(missing)}")
    unknown = set(table) - set(keys) - set(optional)
    if unknown:
        raise ParameterError(f"{section} has unknown keys {sorted(unknown)}")


def number(table, key, bound, where=None):
    value = table[key]
    label = name(key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{label} = {value!r} is not a number")
    if not math.isfinite(value):
        raise ParameterError(f"{label} = {value} is not finite")
    if bound == POSITIVE and value <= 0:
        raise ParameterError(f"{label} = {value} must be positive")
    if bound == NON_NEGATIVE and value < 0:
        raise ParameterError(f"{label} = {value} must not be negative")
    table[key] = float(value)
    return table[key]


def name(key, where):
    return f"{where}.{key}" if where else key


def check_curve(band, curve, limit):
    where = f"ring.bands.{band}"
    if not (band.isdigit() and 0 <= int(band) <= 7):
        raise ParameterError(f"{where} is not a band from 0 to 7")
    if not isinstance(curve, dict):
        raise ParameterError(f"{where} is not an object")
    check_keys(where, curve, {"control_v": None, "frequency_hz": None})
    for key in ("control_v", "frequency_hz"):
        values = curve[key]
        if not isinstance(values, list):
            raise ParameterError(f"{where}.{key} is not a list")
        for index in range(len(values)):
            number(values, index, POSITIVE if key == "frequency_hz" else None, f"{where}.{key}")
    control, frequency = curve["control_v"], curve["frequency_hz"]
    if len(control) != len(frequency):
        raise ParameterError(f"{where} has {len(control)} control points and {len(frequency)} frequencies")
    if len(control) < MINIMUM_POINTS:
        raise ParameterError(f"{where} has {len(control)} points, at least {MINIMUM_POINTS} needed")
    if any(b <= a for a, b in zip(control, control[1:])):
        raise ParameterError(f"{where}.control_v does not rise")
    if any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise ParameterError(f"{where} tuning curve is not monotonic rising")
    if control[0] > -limit or control[-1] < limit:
        raise ParameterError(f"{where} does not cover the control range of ±{limit} V")
