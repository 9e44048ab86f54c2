"""Lane mode: the whole receiver on transistors carries one PRBS7 period.

The codes are the registers' reset values, since no model trains them yet. The
model is fitted at the corner's own point and gives its eye at the same codes. The
data path delay of the front end (photodiode to slicer input) is fitted at the same
corner. The interpolator code is given in PIRO_DATA_CODE or else placed from fits of
the clock path delay (bench clock edge to a data slicer's clock pin). The whole lane
then runs once.
"""

import json
import os
import re
from pathlib import Path

import numpy as np

from . import fits, measure, model_mode, picode, prbs, spice, waves

ROOT = Path(__file__).resolve().parent.parent
TOPS = ("frontend", "samplers", "clocking", "deserializer", "lane")
LEVELS = [f"top/{name}.sp" for name in TOPS]

# register reset values
RESET = {"ctle": 8, "vga": 0, "fast": 1}

LEAD_IN = 16
FIT_BITS = 48
PERIOD = 127
TAIL = 8
EDGE_PS = 40.0
CLOCK_EDGE_PS = 50.0
CLOCK_OHMS = 50.0
BOND_OHMS = 0.5
IREF_AMPS = 20e-6
RESET_RELEASE_NS = 2.3
STEPS_PER_PERIOD = picode.STEPS
MODEL_FOLDER = "fit_model"
MODEL_FIGURES = ("model_samples", "model_eye_height_mv", "model_sampling_ps")
PROBES = ["in_p", "in_n", "clk_d0", "clk_d1", "clk_d2", "clk_d3", "word_clk"] + [f"data{bit}" for bit in range(16)]

# The word that holds the last compared bit reaches word_clk's rising edge at most eight
# clock periods after that bit is sampled: two to retime it (stream 0 takes one more edge),
# four until the demultiplexer loads its word and two more to the rising edge. Half a
# period covers the buffer and divider delays at the slow corners.
CAPTURE_PERIODS = 8.5

# The lane run alone takes a relative tolerance of 2e-3, which gave the same bits and eye height
# as a run at 1e-4. The fits keep the default, because 2e-3 moved the data-path eye centre by 3.5 ps.
LANE_OPTIONS = "reltol=2e-3"

STATISTICS = {"points": r"Accepted timepoints\s*=\s*(\S+)", "rejected": r"Rejected timepoints\s*=\s*(\S+)",
              "iterations": r"Transient iterations\s*=\s*(\S+)",
              "seconds": r"Transient analysis time\s*=\s*(\S+)", "load": r"Transient load time\s*=\s*(\S+)",
              "factor": r"Transient factor time\s*=\s*(\S+)", "equations": r"Circuit Equations\s*=\s*(\S+)"}


def step(text):
    print(text, flush=True)


def statistics(log):
    """Time points, Newton iterations and CPU seconds of a run, from ngspice's rusage lines."""
    text = Path(log).read_text()
    found = {}
    for name, pattern in STATISTICS.items():
        match = re.search(pattern, text)
        if match is None:
            raise spice.SpiceError(f"{log} lacks ngspice's rusage figure for {name}")
        found[name] = float(match.group(1))
    return found


def height_error_pct(model_mv, transistor_mv):
    """The model's eye height error as a percentage of the transistor eye height."""
    for name, value in (("model", model_mv), ("transistor", transistor_mv)):
        if value is None or not np.isfinite(value):
            raise measure.MeasureError(f"no {name} eye height to compare ({value!r})")
    if transistor_mv <= 0:
        raise measure.MeasureError(f"the transistor eye is shut ({transistor_mv:.1f} mV), so the model's eye "
                                   "has nothing to be compared with")
    return 100 * abs(model_mv - transistor_mv) / transistor_mv


class Lane:
    def __init__(self, settings):
        self.settings = settings
        self.folder = Path(settings["dir"])
        self.vdd = settings["vdd"]
        self.ui = 1.0 / settings["bit_rate"]
        self.period = 4 * self.ui
        self.bits = prbs.lane_pattern(LEAD_IN) + prbs.prbs7_period()[:TAIL]
        self.first_bit = self.ui
        self.clock_start = 0.5e-9
        self.runs = {}
        self.unmatched = None

    def starts(self):
        return self.first_bit + self.ui * np.arange(len(self.bits))

    # stimulus
    def photocurrent(self, bits):
        """The first bits of the pattern after one bit at the average; none gives a steady average."""
        average, swing = self.settings["iph_avg"], self.settings["iph_pp"] / 2
        if not bits:
            return f"iph pd_k pd_a DC {average:.6g}"
        half = EDGE_PS * 1e-12 / 2
        points, level = [(0.0, average)], average
        for start, bit in zip(self.starts()[:bits], self.bits[:bits]):
            target = average + swing if bit else average - swing
            if target != level:
                points += [(start - half, level), (start + half, target)]
                level = target
        text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
        return f"iph pd_k pd_a DC {average:.6g} PWL({text})"

    def photodiode(self, bits):
        return ["* photodiode, bond wire", "vpd pd_k 0 {vdd}", f"cpd pd_a pd_k {self.settings['c_pd']:.6g}",
                self.photocurrent(bits), f"lbond pd_a bond {self.settings['l_bond']:.6g}",
                f"rbond bond pad {BOND_OHMS:g}", ""]

    def clocks(self, running):
        lines = []
        for phase in range(8):
            if running:
                delay = self.clock_start + phase * self.period / 8
                edge = CLOCK_EDGE_PS * 1e-12
                lines.append(f"vck{phase} cks{phase} 0 PULSE(0 {{vdd}} {delay:.6e} {edge:.3e} {edge:.3e} "
                             f"{self.period / 2 - edge:.6e} {self.period:.6e})")
            else:
                lines.append(f"vck{phase} cks{phase} 0 0")
            lines.append(f"rck{phase} cks{phase} ck{phase} {CLOCK_OHMS:g}")
        return lines

    def clock_time(self):
        """When ck0's source crosses half of vdd on its first rising edge."""
        return self.clock_start + CLOCK_EDGE_PS * 1e-12 / 2

    def equaliser_codes(self):
        level = {0: "0", 1: "hi"}
        ports = [level[bit] for bit in picode.bits(RESET["ctle"], 4)]
        ports += [level[1 - bit] for bit in picode.bits(RESET["ctle"], 4)]
        ports += [level[bit] for bit in picode.bits(RESET["vga"], 3)]
        ports += [level[1 - bit] for bit in picode.bits(RESET["vga"], 3)]
        return ports

    @staticmethod
    def interpolator_codes(data_code):
        """Selects and weights of the data and edge codes, each line followed by its complement."""
        level = {0: "0", 1: "hi"}
        ports = []
        for code in (data_code, (data_code - 16) % STEPS_PER_PERIOD):
            even, odd, weight = picode.decode(code)
            for value, width in ((even, 4), (odd, 4), (weight, 16)):
                lines = picode.bits(value, width)
                ports += [level[bit] for bit in lines] + [level[1 - bit] for bit in lines]
        return ports

    @staticmethod
    def trim_lines(code):
        """sign_b and lvl4..lvl0 of a 6-bit sign-magnitude trim code, as the logic drives them."""
        if not 0 <= code < 64:
            raise ValueError(f"trim code {code} is outside 0..63")
        sign, magnitude = code >> 5, code & 31
        return ["0" if sign else "hi"] + ["hi" if bit else "0" for bit in picode.bits(magnitude ^ (31 * sign), 5)]

    def body(self, kind, data_code):
        """The circuit under test: the whole lane, or the levels that one fit needs."""
        ck = " ".join(f"ck{phase}" for phase in range(8))
        clocks = "clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3"
        equaliser = " ".join(self.equaliser_codes())
        interpolators = " ".join(self.interpolator_codes(data_code))
        trims = " ".join(line for _ in range(8) for line in self.trim_lines(0))
        queues = "q_d0 q_d1 q_d2 q_d3 q_e0 q_e1 q_e2 q_e3"
        fast = "hi" if RESET["fast"] else "0"
        if kind == "lane":
            outputs = " ".join([f"data{bit}" for bit in reversed(range(16))] + [f"edge{bit}" for bit in reversed(range(16))])
            return [f"xlane vdd 0 pad iref_in {ck} rst {fast} 0 {equaliser} {interpolators} {trims} {outputs} "
                    "word_clk limit in_p in_n lane"]
        if kind == "data":
            # slicers as the front end's load, their clocks held in precharge
            return [f"xfrontend pad in_p in_n {equaliser} {fast} limit vcm iref_in vdd 0 frontend",
                    f"xsamplers in_p in_n {' '.join(['0'] * 8)} 0 vcm {queues} {trims} vdd 0 samplers"]
        # slicers as the clock buffers' load, deciding on a steady input
        return [f"xclocking vdd 0 {ck} {interpolators} {clocks} clk_rt clk_rt_b clocking",
                "vin_p in_p 0 {0.5 * vdd + 0.05}", "vin_n in_n 0 {0.5 * vdd}",
                f"xsamplers in_p in_n {clocks} 0 in_n {queues} {trims} vdd 0 samplers"]

    def deck(self, name, kind, data_code, bits, stop):
        wanted = {"lane": TOPS, "data": ("frontend", "samplers"), "clock": ("clocking", "samplers")}[kind]
        levels = [level for level in LEVELS if Path(level).stem in wanted or Path(level).stem not in TOPS]
        probes = {"lane": PROBES, "data": ["in_p", "in_n"], "clock": ["clk_d0"]}[kind]
        nodes = [f"xlane.{probe}" if kind == "lane" and probe.startswith("clk_") else probe for probe in probes]
        lines = [
            f"* libpiro lane, {name}, corner {self.settings['corner']}",
            f'.include "{self.settings["header"]}"',
            f'.include "{self.settings["netlist"]}"',
            *[f'.include "{ROOT / level}"' for level in levels],
            *([f".options {LANE_OPTIONS}"] if kind == "lane" else []),
            "",
            "* supplies",
            "vdd_ip vdd 0 {vdd}",
            "vhi hi 0 {vdd}",
            f"iref vdd iref_in {IREF_AMPS:g}",
            "",
            *(self.photodiode(bits) if kind != "clock" else []),
            "* clock phases",
            *self.clocks(kind != "data"),
            "",
            "* reset release",
            f"vrst rst 0 PWL(0 {{vdd}} {RESET_RELEASE_NS}n {{vdd}} {RESET_RELEASE_NS + 0.05}n 0)",
            "",
            *self.body(kind, data_code),
            "",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {' '.join(f'v({node})' for node in nodes)} i(vdd_ip)",
            f"tran 50p {stop:.6e}",
            "rusage all",
            *[f"let {probe} = v({node})" for probe, node in zip(probes, nodes)],
            "let supply = i(vdd_ip)",
            f"wrdata {name}.dat {' '.join(probes)} supply",
            ".endc",
            ".end",
        ]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, name, kind, data_code, bits, stop):
        step(f"{name}: {kind} deck, {stop * 1e9:.1f} ns")
        log = spice.run(self.deck(name, kind, data_code, bits, stop))
        figures = statistics(log)
        figures["ns"] = stop * 1e9
        self.runs[name] = figures
        step(f"{name}: {figures['seconds']:.0f} s of CPU, {figures['points'] / figures['ns']:.0f} points a ns "
             f"and {figures['rejected']:.0f} rejected, {figures['iterations'] / figures['points']:.2f} iterations "
             f"a point, {figures['seconds'] / figures['ns']:.2f} s a ns")
        return waves.read(self.folder / f"{name}.dat")

    # fits
    def data_path(self):
        """Delay from a bit's start at the photodiode to the slicer input, and the eye centre after it."""
        stop = self.starts()[FIT_BITS - 1] + 4 * self.ui
        run = self.simulate("fit_data", "data", 0, FIT_BITS, stop)
        diff = run["in_p"] - run["in_n"]
        starts, bits = self.starts()[:FIT_BITS], self.bits[:FIT_BITS]
        delay = measure.delay_by_correlation(run.time, diff, starts, bits, self.ui, 3 * self.ui, 1e-12)
        compared = slice(LEAD_IN, FIT_BITS)
        offsets, opened = measure.eye_scan(lambda times: np.interp(times, run.time, diff),
                                           starts[compared] + delay, np.array(bits)[compared], self.ui, 1e-12)
        width, centre = measure.eye_width(offsets, opened, self.ui)
        if centre is None:
            raise measure.MeasureError("the front end's eye is shut before the slicers, so no sampling phase can be placed")
        return delay, centre, width

    def clock_path(self, data_code):
        """Delay from ck0's source edge to clk_d0 at its slicer, modulo one clock period."""
        # the first edge after 1.5 periods falls within the next period, whatever the code
        stop = self.clock_start + 2.5 * self.period + 0.1e-9
        run = self.simulate(f"fit_clock_{data_code}", "clock", data_code, 0, stop)
        edges = waves.crossings(run.time, run["clk_d0"], self.vdd / 2)
        late = edges[edges > self.clock_start + 1.5 * self.period]
        if not late.size:
            raise measure.MeasureError("clk_d0 never rises after the first clock periods")
        return (late[0] - self.clock_time()) % self.period

    def place(self, target):
        """The data code whose clk_d0 edge falls on target modulo one UI, refined by simulation."""
        step = self.period / STEPS_PER_PERIOD
        base = self.clock_path(0)
        code = int(round(((target - base) % self.ui) / step)) % STEPS_PER_PERIOD
        history = [(0, base)]

        # one refinement, where the interpolator's own nonlinearity moves the edge by two steps or more
        for _ in range(2):
            delay = self.clock_path(code)
            history.append((code, delay))
            error = (target - delay + self.ui / 2) % self.ui - self.ui / 2
            if abs(error) < 2 * step:
                break
            code = (code + int(round(error / step))) % STEPS_PER_PERIOD
        return code, history

    def data_code(self, data_delay, centre, given=None):
        """The data code: the given one, or else the one whose clk_d0 edge the clock fits put on the eye centre."""
        if given is not None:
            if not 0 <= given < STEPS_PER_PERIOD:
                raise measure.MeasureError(f"data code {given} is outside 0..{STEPS_PER_PERIOD - 1}")
            return given, []
        return self.place(self.first_bit + data_delay + centre - self.clock_time())

    # model
    def model_eye(self, data_code):
        """The model's eye at the lane's codes and bit timing, from a fit at this corner's own point."""
        temp = self.settings["temp"]
        step(f"model fit at {self.settings['corner']}, {temp:g} C, {self.vdd:g} V, "
             f"{self.settings['bit_rate'] / 1e9:g} Gb/s")
        path = fits.fit_point(self.settings, self.folder / MODEL_FOLDER, temp, self.vdd)
        cpu = json.loads(path.with_suffix(".json").read_text())["cpu_seconds"]
        step(f"model fit: {cpu:.0f} s of CPU, {path.name}")

        # the model's bit 0 is the lane's first lead-in bit, timed from ck0's 50% source edge
        start_ps = (self.first_bit - self.clock_time()) * 1e12
        arguments = model_mode.stimulus(self.settings, [path])
        arguments += [f"+ctle={RESET['ctle']}", f"+vga={RESET['vga']}", f"+data_code={data_code}",
                      f"+data_start_ps={start_ps:.6f}"]
        step(f"model eye at codes {RESET['ctle']}/{RESET['vga']}, data code {data_code}, "
             f"first bit {start_ps:.1f} ps from ck0")
        found = model_mode.figures(model_mode.run_model([path], "eye", self.folder, arguments), MODEL_FIGURES)
        if found["model_samples"] < PERIOD - 4:
            raise model_mode.ModelError(f"only {found['model_samples']:g} model instants fall in the compared period")
        step(f"model eye {found['model_eye_height_mv']:.1f} mV, sampling {found['model_sampling_ps']:.1f} ps "
             "after the bit's start")
        found["fit_cpu_seconds"] = cpu
        return found

    # whole lane
    def run(self, given=None):
        data_delay, centre, front_width = self.data_path()
        code, history = self.data_code(data_delay, centre, given)
        step(f"data code {code}, edge code {(code - 16) % STEPS_PER_PERIOD}"
             + (" as given" if given is not None else " from the clock fits"))
        model = self.model_eye(code)
        last_sample = self.starts()[LEAD_IN + PERIOD - 1] + data_delay + centre
        stop = last_sample + CAPTURE_PERIODS * self.period
        lane = self.simulate("lane", "lane", code, len(self.bits), stop)
        return self.figures(lane, data_delay, centre, front_width, code, history, model)

    def figures(self, lane, data_delay, centre, front_width, code, history, model):
        compared = slice(LEAD_IN, LEAD_IN + PERIOD)
        starts = self.starts()
        window = (starts[LEAD_IN] + data_delay, starts[LEAD_IN + PERIOD - 1] + self.ui + data_delay)

        # bits through the deserializer
        captures = waves.crossings(lane.time, lane["word_clk"], self.vdd / 2)
        captures = captures[captures < lane.time[-1]]
        received = []
        for time in captures:
            received += measure.decide([lane.at(f"data{bit}", [time])[0] for bit in range(16)], self.vdd)
        errors, checked, latency = measure.compare(self.bits, received, LEAD_IN, PERIOD)

        # eye at the data slicers' own sampling instants
        diff = lane["in_p"] - lane["in_n"]
        samples, sent, offsets = [], [], []
        for slicer in range(4):
            for time in waves.crossings(lane.time, lane[f"clk_d{slicer}"], self.vdd / 2):
                index = int(np.floor((time - self.first_bit - data_delay) / self.ui))
                if LEAD_IN <= index < LEAD_IN + PERIOD:
                    samples.append(np.interp(time, lane.time, diff))
                    sent.append(self.bits[index])
                    offsets.append(time - starts[index] - data_delay)
        if len(samples) < PERIOD - 4:
            raise measure.MeasureError(f"only {len(samples)} data-slicer samples fall in the compared period")
        height = measure.eye_height(samples, sent)
        scan, opened = measure.eye_scan(lambda times: np.interp(times, lane.time, diff), starts[compared] + data_delay,
                                        np.array(self.bits)[compared], self.ui, 1e-12)
        width, lane_centre = measure.eye_width(scan, opened, self.ui)
        energy = measure.energy_per_bit(lane.time, lane["supply"], self.vdd, *window, self.settings["bit_rate"])
        mean = measure.mean_over(lane.time, diff, *window)
        offset = (np.mean(offsets) - lane_centre) if lane_centre is not None else float("nan")

        result = {
            "bit_errors": errors, "bits_checked": checked, "latency_bits": latency,
            "eye_height_mv": height * 1e3, "eye_width_ui": width, "energy_pj_per_bit": energy * 1e12,
            "mean_diff_mv": mean * 1e3, "data_code": code, "edge_code": (code - 16) % STEPS_PER_PERIOD,
            "data_delay_ns": data_delay * 1e9, "front_end_eye_width_ui": front_width,
            "sampling_minus_centre_ps": offset * 1e12, "ctle_code": RESET["ctle"], "vga_code": RESET["vga"],
            "samples": len(samples),
        }

        # model against transistors; a shut transistor eye leaves the error out, and main then fails
        result["model_eye_height_mv"] = model["model_eye_height_mv"]
        try:
            result["eye_height_error_pct"] = height_error_pct(model["model_eye_height_mv"], result["eye_height_mv"])
        except measure.MeasureError as failure:
            self.unmatched = str(failure)
        eye_centre = data_delay + lane_centre if lane_centre is not None else float("nan")
        result["model_sampling_minus_centre_ps"] = model["model_sampling_ps"] - eye_centre * 1e12

        (self.folder / "lane.json").write_text(json.dumps({
            "corner": self.settings["corner"], "figures": result, "clock_fits": history, "runs": self.runs,
            "model": model,
            "samples_mv": [value * 1e3 for value in samples], "sent": sent,
            "offsets_ps": [value * 1e12 for value in offsets]}, indent=1))
        return result


def given_code():
    """PIRO_DATA_CODE, when set: the data code to run at in place of the clock fits."""
    text = os.environ.get("PIRO_DATA_CODE", "").strip()
    if not text:
        return None
    try:
        return int(text)
    except ValueError:
        raise measure.MeasureError(f"PIRO_DATA_CODE = {text!r} is not an integer") from None


def main():
    settings = spice.corner()
    given = given_code()
    step(f"lane at {settings['corner']}: {settings['bit_rate'] / 1e9:g} Gb/s, {settings['iph_pp'] * 1e6:g} uA pp "
         f"around {settings['iph_avg'] * 1e6:g} uA, schematic netlists")
    step(f"codes are the registers' reset values (CTLE {RESET['ctle']}, VGA {RESET['vga']}); the interpolator code "
         + ("is given" if given is not None else "is placed from the data path and clock path delays fitted at this "
            "corner, as no model trains it yet"))
    bench = Lane(settings)
    result = bench.run(given)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if bench.unmatched is not None:
        raise measure.MeasureError(bench.unmatched)
    return 0
