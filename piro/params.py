"""The model's parameter file: one record a line, '#' starts a comment, SI units as the keys name them."""

import math
from pathlib import Path

CTLE_CODES = 16
VGA_CODES = 8
PI_STEPS = 128
SLICERS = 8


class ParamsError(ValueError):
    """A parameter file that is missing, garbled or incomplete."""


# key: (number of fields after the key, or None for a counted list) in file order
SCALARS = ["temp_c", "vdd_v", "bit_rate", "front_gain_ohm", "data_delay_ps", "clock_delay_ps",
           "trim_step_mv", "slice_step_mv", "noise_mv_rms", "slicer_noise_mv_rms", "jitter_ps_rms"]
COUNTED = {"front_zeros_hz": None, "front_poles_hz": None, "pi_table_ps": PI_STEPS, "slicer_skew_ps": SLICERS,
           "slicer_offset_mv": SLICERS, "compression_v": VGA_CODES, "ctle_square_per_v": CTLE_CODES,
           "ctle_cube_per_v2": CTLE_CODES}
ORDER = ["corner", "temp_c", "vdd_v", "bit_rate", "front_gain_ohm", "front_zeros_hz", "front_poles_hz", "ctle", "vga",
         "data_delay_ps", "compression_v", "ctle_square_per_v", "ctle_cube_per_v2", "dcoc_hz_per_ohm", "dcoc_range_ua",
         "clock_delay_ps", "pi_table_ps", "slicer_skew_ps", "slicer_offset_mv", "trim_step_mv", "slice_step_mv",
         "noise_mv_rms", "slicer_noise_mv_rms", "jitter_ps_rms"]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParamsError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ParamsError(f"{where}: '{text}' is not finite")
    return value


def _counted(words, where):
    """A count followed by that many numbers."""
    if not words:
        raise ParamsError(f"{where}: a count is missing")
    count = _number(words[0], where)
    if count != int(count) or count < 0:
        raise ParamsError(f"{where}: count {words[0]} is not a whole number")
    count = int(count)
    if len(words) < 1 + count:
        raise ParamsError(f"{where}: {count} values announced, {len(words) - 1} given")
    return [_number(word, where) for word in words[1:1 + count]], words[1 + count:]


def _section(words, where):
    """CODE GAIN NZ z.. NP p.. of a ctle or vga line."""
    if len(words) < 4:
        raise ParamsError(f"{where}: a section needs a code, a gain and two counted lists")
    code = _number(words[0], where)
    if code != int(code):
        raise ParamsError(f"{where}: code {words[0]} is not a whole number")
    gain = _number(words[1], where)
    zeros, rest = _counted(words[2:], where)
    poles, rest = _counted(rest, where)
    if rest:
        raise ParamsError(f"{where}: {len(rest)} words left over")
    if gain <= 0 or any(value <= 0 for value in zeros + poles):
        raise ParamsError(f"{where}: gains, zeros and poles are positive magnitudes")
    return int(code), {"gain": gain, "zeros": zeros, "poles": poles}


def parse(text, name="parameters"):
    """The records of a parameter file as a dict; unknown keys, repeats and missing keys are errors."""
    found = {"ctle": {}, "vga": {}, "dcoc_hz_per_ohm": {}}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        key, rest, where = words[0], words[1:], f"{name}:{number}"
        if key in ("ctle", "vga"):
            code, section = _section(rest, where)
            if code in found[key]:
                raise ParamsError(f"{where}: {key} code {code} is given twice")
            found[key][code] = section
        elif key == "dcoc_hz_per_ohm":
            if len(rest) != 2 or rest[0] not in ("fast", "track"):
                raise ParamsError(f"{where}: dcoc_hz_per_ohm takes fast or track and one number")
            found[key][rest[0]] = _number(rest[1], where)
        elif key in found:
            raise ParamsError(f"{where}: {key} is given twice")
        elif key == "corner":
            if len(rest) != 1:
                raise ParamsError(f"{where}: corner takes one name")
            found[key] = rest[0]
        elif key in SCALARS:
            if len(rest) != 1:
                raise ParamsError(f"{where}: {key} takes one number")
            found[key] = _number(rest[0], where)
        elif key == "dcoc_range_ua":
            if len(rest) != 2:
                raise ParamsError(f"{where}: dcoc_range_ua takes two numbers")
            found[key] = [_number(word, where) for word in rest]
        elif key in COUNTED:
            values, left = _counted(rest, where)
            if left or (COUNTED[key] is not None and len(values) != COUNTED[key]):
                raise ParamsError(f"{where}: {key} needs exactly {COUNTED[key] or len(values)} values")
            found[key] = values
        else:
            raise ParamsError(f"{where}: unknown key {key}")

    missing = [key for key in ORDER if key not in found]
    if sorted(found["ctle"]) != list(range(CTLE_CODES)):
        missing.append(f"ctle codes 0..{CTLE_CODES - 1}")
    if sorted(found["vga"]) != list(range(VGA_CODES)):
        missing.append(f"vga codes 0..{VGA_CODES - 1}")
    if sorted(found["dcoc_hz_per_ohm"]) != ["fast", "track"]:
        missing.append("dcoc_hz_per_ohm fast and track")
    if missing:
        raise ParamsError(f"{name}: missing {', '.join(missing)}")
    if found["pi_table_ps"][0] != 0:
        raise ParamsError(f"{name}: pi_table_ps must start at 0")
    if found["dcoc_range_ua"][0] >= found["dcoc_range_ua"][1]:
        raise ParamsError(f"{name}: dcoc_range_ua must rise")
    if min(found["compression_v"]) <= 0:
        raise ParamsError(f"{name}: compression_v must be positive at every VGA code")
    if found["slice_step_mv"] <= 0:
        raise ParamsError(f"{name}: slice_step_mv must be positive, a larger slice level raising the threshold")
    return found


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path} does not exist")
    return parse(path.read_text(), str(path))


def _list(values, digits):
    return " ".join([str(len(values))] + [f"{value:.{digits}g}" for value in values])


def format(values, notes=()):
    """The text of a parameter file; notes become comment lines at the top."""
    lines = [f"# {note}" for note in notes]
    for key in ORDER:
        value = values[key]
        if key == "corner":
            lines.append(f"corner {value}")
        elif key in ("ctle", "vga"):
            for code in sorted(value):
                section = value[code]
                lines.append(f"{key} {code} {section['gain']:.6g} {_list(section['zeros'], 6)} {_list(section['poles'], 6)}")
        elif key == "dcoc_hz_per_ohm":
            lines += [f"dcoc_hz_per_ohm {setting} {value[setting]:.6g}" for setting in ("fast", "track")]
        elif key == "dcoc_range_ua":
            lines.append(f"dcoc_range_ua {value[0]:.4g} {value[1]:.4g}")
        elif key in COUNTED:
            lines.append(f"{key} {_list(value, 6)}")
        else:
            lines.append(f"{key} {value:.6g}")
    text = "\n".join(lines) + "\n"
    parse(text, "written parameters")
    return text


def write(path, values, notes=()):
    Path(path).write_text(format(values, notes))
    return Path(path)
