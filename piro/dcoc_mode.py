"""Dcoc mode: the DCOC's range at the corner's own point, on the model and on the front end's transistors."""

import re
import resource
import time
from pathlib import Path

from . import fits, model_mode, params, spice

ROOT = Path(__file__).resolve().parent.parent
TIA = ROOT / "blocks" / "tia.sp"
SINK = "XMS1"
FLAG_DCOC_LIMIT = 1 << 4
TRAIN_FIGURES = ("train_time_us", "trained", "lock", "err_flags", "ctle_code", "vga_code", "dcoc_fast",
                 "dcoc_limit", "dcoc_sink_ua")

# The loop nulls the chain's output, not the TIA's input, so the sink settles a little
# off the average by the CTLE and VGA offsets referred back through the TIA.
SINK_TOLERANCE = 0.05

# photocurrent for the loop's reach, beyond anything the sink is meant to carry
REACH_UA = 400.0

OP_NODES = {"gate_v": "v(xfe.dcoc_gate)", "limit_v": "v(limit)", "tia_in_v": "v(xfe.tia_in)",
            "tia_drop_mv": "(v(xfe.tia_in) - v(xfe.tia_out))*1e3", "out_mv": "(v(out_p) - v(out_n))*1e3",
            "sink_ua": "i(vsink)*1e6"}


class DcocError(RuntimeError):
    """The front end's operating point could not be taken or read."""


def sink_device(text):
    """(model, parameters) of the sink in the TIA's schematic, to build a replica of it from."""
    found = []
    for line in text.splitlines():
        words = line.split(";")[0].split()
        if words and words[0].upper() == SINK:
            found.append(words)
    if len(found) != 1:
        raise DcocError(f"the TIA's schematic holds {len(found)} devices named {SINK}, not one")
    words = found[0]
    if len(words) < 7 or not all("=" in word for word in words[6:]):
        raise DcocError(f"{SINK} is not a four-terminal device with its sizes: {' '.join(words)}")
    sizes = dict(word.lower().split("=", 1) for word in words[6:])
    if "w" not in sizes or "l" not in sizes:
        raise DcocError(f"{SINK} gives no width or length")
    return words[5], " ".join(words[6:])


def replica(model, sizes):
    """A copy of the sink outside the TIA, biased from its gate and drain, whose current a source reads.

    The extracted TIA renames its devices, and its extraction adds capacitance
    only, so a schematic copy at the same terminal voltages carries the sink's
    own DC current.
    """
    return ["* sink replica",
            "esink_gate sink_gate 0 xfe.dcoc_gate 0 1",
            "esink_drain sink_drain 0 xfe.tia_in 0 1",
            "vsink sink_drain sink_into 0",
            f"xsink sink_into sink_gate 0 0 {model} {sizes}"]


def op_lines(prefix, photocurrent_ua, setting_level, codes, point):
    """One operating point: photocurrent, setting and codes, then every figure echoed under prefix."""
    lines = [f"alter iph dc = {photocurrent_ua * 1e-6:.6g}", f"alter vfast dc = {point.level(setting_level)}",
             *point.set_codes(*codes), "op"]
    for name, expression in OP_NODES.items():
        lines += [f"let {prefix}_{name} = {expression}", f'echo "op_{prefix}_{name} = $&{prefix}_{name}"']
    return lines


def carries(sink_ua, average_ua):
    """The sink carries the average photocurrent to within SINK_TOLERANCE."""
    if not average_ua > 0:
        raise DcocError(f"an average photocurrent of {average_ua!r} uA can't be judged")
    return abs(sink_ua - average_ua) <= SINK_TOLERANCE * average_ua


def inside(sink_ua, average_ua, limit_v, vdd):
    """The sink carries the average photocurrent with the limit flag low."""
    return carries(sink_ua, average_ua) and limit_v < vdd / 2


def frontend(settings, folder, codes):
    """The front end's operating point at the corner's average photocurrent, in both settings, and at REACH_UA.

    Returns {name: value} of the figures to print.
    """
    point = fits.Point(settings, folder, settings["temp"], settings["vdd"])
    try:
        point.balance()
        nodesets = point.nodeset("fast")
    except fits.FitError as failure:
        print(f"no balance for the nodesets, so the operating points start from none: {failure}", flush=True)
        nodesets = []

    average_ua = settings["iph_avg"] * 1e6
    runs = [("fast", average_ua, 1), ("track", average_ua, 0), ("reach", REACH_UA, 1)]
    control = [".control"]
    for prefix, photocurrent, level in runs:
        control += op_lines(prefix, photocurrent, level, codes, point)
    control.append(".endc")
    lines = point.frontend_deck([*nodesets, *replica(*sink_device(TIA.read_text()))], control)
    found = fits.echoed(point.run("frontend_op", ("frontend",), lines), "op")

    results = {}
    for prefix, photocurrent, _ in runs:
        missing = [name for name in OP_NODES if f"{prefix}_{name}" not in found]
        if missing:
            raise DcocError(f"the operating point printed no {', '.join(prefix + '_' + name for name in missing)}")
        results |= {f"{prefix}_{name}": found[f"{prefix}_{name}"] for name in OP_NODES}
        results[f"{prefix}_limit"] = int(found[f"{prefix}_limit_v"] > settings["vdd"] / 2)
    for prefix in ("fast", "track"):
        results[f"{prefix}_sink_carries"] = int(carries(results[f"{prefix}_sink_ua"], average_ua))
        results[f"{prefix}_sink_inside"] = int(inside(results[f"{prefix}_sink_ua"], average_ua,
                                                      results[f"{prefix}_limit_v"], settings["vdd"]))
    results["frontend_cpu_s"] = sum(point.seconds.values())
    return results


def trained(output):
    """The training figures of the simulator's train mode, with the logic's DCOC flag picked out."""
    found = model_mode.figures(output, TRAIN_FIGURES)
    flags = int(found["err_flags"])
    if flags != found["err_flags"] or flags < 0:
        raise model_mode.ModelError(f"err_flags = {found['err_flags']:g} is not a set of flags")
    results = model_mode.train_results(found)
    results |= {"logic_dcoc_flag": int(bool(flags & FLAG_DCOC_LIMIT)), "model_limit": found["dcoc_limit"],
                "model_sink_ua": found["dcoc_sink_ua"], "ctle_code": found["ctle_code"],
                "vga_code": found["vga_code"], "dcoc_fast": found["dcoc_fast"]}
    return results


def main():
    settings = spice.corner()
    folder = Path(settings["dir"])
    started = time.time()
    print(f"dcoc range at {settings['corner']}, {settings['temp']:g} C, {settings['vdd']:g} V, "
          f"{settings['iph_avg'] * 1e6:g} uA average, {settings['iph_pp'] * 1e6:g} uA pp", flush=True)

    # model: the fit and the bring-up at the corner's own point, nothing after
    results = {"iph_avg_ua": settings["iph_avg"] * 1e6, "iph_pp_ua": settings["iph_pp"] * 1e6}
    codes = (fits.RESET_CTLE, fits.RESET_VGA)
    try:
        path = fits.fit_point(settings, folder / "fit_model", settings["temp"], settings["vdd"])
    except fits.FitError as failure:
        print(f"the model fit failed, so the model was not trained: {failure}", flush=True)
        results["fit_done"] = 0
    else:
        low, high = params.read(path)["dcoc_range_ua"]
        results |= {"fit_done": 1, "dcoc_low_ua": low, "dcoc_high_ua": high}
        print("training from reset on the model", flush=True)
        output = model_mode.run_model([path], "train", folder, model_mode.stimulus(settings, [path]))
        results |= trained(output)
        codes = (int(results["ctle_code"]), int(results["vga_code"]))

    # transistors, at the codes the logic ended with
    print(f"front end on transistors at CTLE {codes[0]}, VGA {codes[1]}", flush=True)
    results |= frontend(settings, folder / "frontend_op", codes)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["cpu_s"] = children.ru_utime + children.ru_stime + time.process_time()
    results["wall_s"] = time.time() - started
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
