"""Lane mode: the whole receiver on transistors carries one PRBS7 period at trained codes.

The model is fitted at the corner's own point. The real logic and the C training code
train it from reset, and a last segment at exactly four times the clock rate, from the
lane bench's own data phase, lets the CDR settle (R1). The settled CTLE, VGA and
interpolator codes, the DCOC setting and the slicer trims are then handed to the
transistor lane, which runs once. The model's eye at the same codes and instants is
set beside the transistors'.
"""

import json
import re
from pathlib import Path

import numpy as np

from . import measure, model_mode, picode, prbs, spice, waves

ROOT = Path(__file__).resolve().parent.parent
LEVELS = [f"top/{name}.sp" for name in ("frontend", "samplers", "clocking", "deserializer", "lane")]

LEAD_IN = 16
PERIOD = 127
TAIL = 8
EDGE_PS = 40.0
CLOCK_EDGE_PS = 50.0
CLOCK_OHMS = 50.0
BOND_OHMS = 0.5
IREF_AMPS = 20e-6
RESET_RELEASE_NS = 2.3
PROBES = ["in_p", "in_n", "clk_d0", "clk_d1", "clk_d2", "clk_d3", "word_clk"] + [f"data{bit}" for bit in range(16)]

# The word that holds the last compared bit reaches word_clk's rising edge at most eight
# clock periods after that bit is sampled: two to retime it (stream 0 takes one more edge),
# four until the demultiplexer loads its word and two more to the rising edge. Half a
# period covers the buffer and divider delays at the slow corners.
CAPTURE_PERIODS = 8.5

# The lane run takes a relative tolerance of 2e-3, which gave the same bits and eye height as a
# run at 1e-4, and the KLU solver, which gave the same bits and eye height as Sparse 1.3 for
# less CPU (see the note on the lane's simulation time).
LANE_OPTIONS = "reltol=2e-3 klu"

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


def transistor_openings(samples, sent, slicers, thresholds, height_mv):
    """The data slicers' opening figures from the samples (V) that each slicer took at its own instants."""
    if not len(samples) == len(sent) == len(slicers):
        raise measure.MeasureError("every sample needs its bit and its slicer")
    levels = []
    for slicer in range(len(thresholds)):
        own = [index for index, which in enumerate(slicers) if which == slicer]
        found = measure.slicer_levels([samples[index] for index in own], [sent[index] for index in own])
        levels.append(tuple(value * 1e3 for value in found))
    return measure.slicer_openings(levels, thresholds, height_mv)


def data_thresholds(codes, model):
    """Each data slicer's threshold (mV): the characterised threshold at its trim, moved by the
    characterised shift of the slice level that both DACs hold."""
    shift = measure.slice_shift(codes["slice_level"], model["fit_slicer_slice_thresholds_mv"],
                                model["fit_slicer_thresholds_mv"])
    return [measure.trim_threshold(code, model["fit_slicer_thresholds_mv"]) + shift
            for code in codes["trims"][:model_mode.DATA_SLICERS]]


def model_openings(model):
    """The same figures from the simulator's levels and thresholds of the model's data slicers."""
    levels, thresholds = [], []
    for slicer in range(model_mode.DATA_SLICERS):
        name = f"model_d{slicer}"
        try:
            levels.append(tuple(model[f"{name}_{kind}"] for kind in ("lowest_one_mv", "highest_zero_mv", "mean_mv")))
            thresholds.append(model[f"{name}_threshold_mv"])
        except KeyError as missing:
            raise measure.MeasureError(f"the model's lane run printed no {missing.args[0]}") from None
    return measure.slicer_openings(levels, thresholds, model.get("model_eye_height_mv"), "model_")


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
        self.codes = None
        self.thresholds = None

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

    def clocks(self):
        lines = []
        for phase in range(8):
            delay = self.clock_start + phase * self.period / 8
            edge = CLOCK_EDGE_PS * 1e-12
            lines.append(f"vck{phase} cks{phase} 0 PULSE(0 {{vdd}} {delay:.6e} {edge:.3e} {edge:.3e} "
                         f"{self.period / 2 - edge:.6e} {self.period:.6e})")
            lines.append(f"rck{phase} cks{phase} ck{phase} {CLOCK_OHMS:g}")
        return lines

    def clock_time(self):
        """When ck0's source crosses half of vdd on its first rising edge."""
        return self.clock_start + CLOCK_EDGE_PS * 1e-12 / 2

    def equaliser_codes(self):
        level = {0: "0", 1: "hi"}
        ctle, vga = self.codes["ctle"], self.codes["vga"]
        ports = [level[bit] for bit in picode.bits(ctle, 4)]
        ports += [level[1 - bit] for bit in picode.bits(ctle, 4)]
        ports += [level[bit] for bit in picode.bits(vga, 3)]
        ports += [level[1 - bit] for bit in picode.bits(vga, 3)]
        return ports

    @staticmethod
    def interpolator_codes(data_code, edge_code):
        """Selects and weights of the data and edge codes, each line followed by its complement."""
        level = {0: "0", 1: "hi"}
        ports = []
        for code in (data_code, edge_code):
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

    @staticmethod
    def slice_lines(level):
        """lvl4..lvl0 and sign_b of a slice DAC at slice level s (-32..31): s[4:0] and ~s[5]."""
        if isinstance(level, bool) or not isinstance(level, int) or not -32 <= level <= 31:
            raise ValueError(f"slice level {level!r} is outside -32..31")
        code = level & 63
        return ["hi" if bit else "0" for bit in picode.bits(code & 31, 5)] + ["0" if code & 32 else "hi"]

    def body(self):
        """The whole lane at the trained codes; the slicers' cal line is low and both slice DACs hold
        the trained slice level, as they do once no probe runs."""
        ck = " ".join(f"ck{phase}" for phase in range(8))
        codes = self.codes
        equaliser = " ".join(self.equaliser_codes())
        interpolators = " ".join(self.interpolator_codes(codes["data"], codes["edge"]))
        trims = " ".join(line for trim in codes["trims"] for line in self.trim_lines(trim))
        slices = " ".join(self.slice_lines(codes["slice_level"]) * 2)
        fast = "hi" if codes["fast"] else "0"
        outputs = " ".join([f"data{bit}" for bit in reversed(range(16))] + [f"edge{bit}" for bit in reversed(range(16))])
        return [f"xlane vdd 0 pad iref_in {ck} rst {fast} 0 {equaliser} {interpolators} {trims} {slices} {outputs} "
                "word_clk limit in_p in_n lane"]

    def deck(self, name, stop):
        nodes = [f"xlane.{probe}" if probe.startswith("clk_") else probe for probe in PROBES]
        lines = [
            f"* libpiro lane, {name}, corner {self.settings['corner']}",
            f'.include "{self.settings["header"]}"',
            f'.include "{self.settings["netlist"]}"',
            *[f'.include "{ROOT / level}"' for level in LEVELS],
            f".options {LANE_OPTIONS}",
            "",
            "* supplies",
            "vdd_ip vdd 0 {vdd}",
            "vhi hi 0 {vdd}",
            f"iref vdd iref_in {IREF_AMPS:g}",
            "",
            *self.photodiode(len(self.bits)),
            "* clock phases",
            *self.clocks(),
            "",
            "* reset release",
            f"vrst rst 0 PWL(0 {{vdd}} {RESET_RELEASE_NS}n {{vdd}} {RESET_RELEASE_NS + 0.05}n 0)",
            "",
            *self.body(),
            "",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"save {' '.join(f'v({node})' for node in nodes)} i(vdd_ip)",
            f"tran 50p {stop:.6e}",
            "rusage all",
            *[f"let {probe} = v({node})" for probe, node in zip(PROBES, nodes)],
            "let supply = i(vdd_ip)",
            f"wrdata {name}.dat {' '.join(PROBES)} supply",
            ".endc",
            ".end",
        ]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, name, stop):
        step(f"{name}: whole lane, {stop * 1e9:.1f} ns")
        log = spice.run(self.deck(name, stop))
        figures = statistics(log)
        figures["ns"] = stop * 1e9
        self.runs[name] = figures
        step(f"{name}: {figures['seconds']:.0f} s of analysis (elapsed, as ngspice reports it), {figures['points'] / figures['ns']:.0f} points a ns "
             f"and {figures['rejected']:.0f} rejected, {figures['iterations'] / figures['points']:.2f} iterations "
             f"a point, {figures['seconds'] / figures['ns']:.2f} s a ns")
        return waves.read(self.folder / f"{name}.dat")

    # whole lane
    def run(self):
        start_ps = (self.first_bit - self.clock_time()) * 1e12
        self.codes, model = model_mode.trained_codes(self.settings, self.folder, start_ps)
        step(f"model eye {model['model_eye_height_mv']:.1f} mV, sampling {model['model_sampling_ps']:.1f} ps "
             "after the bit's start")

        # the data slicers' thresholds at their trims and the slice level, from the fit's slicer on transistors
        self.thresholds = data_thresholds(self.codes, model)
        step("data slicer thresholds on transistors at trims "
             f"{self.codes['trims'][:model_mode.DATA_SLICERS]} and slice level {self.codes['slice_level']:+d}: "
             + ", ".join(f"{value:.2f}" for value in self.thresholds) + " mV")

        # the model's sampling instant places the last compared bit; the capture margin covers its error
        last_sample = self.starts()[LEAD_IN + PERIOD - 1] + model["model_sampling_ps"] * 1e-12
        stop = last_sample + CAPTURE_PERIODS * self.period
        lane = self.simulate("lane", stop)
        return self.figures(lane, model)

    def figures(self, lane, model):
        compared = slice(LEAD_IN, LEAD_IN + PERIOD)
        starts = self.starts()

        # data-path delay: the delay that best lines up in_p - in_n with the sent bits
        diff = lane["in_p"] - lane["in_n"]
        data_delay = measure.delay_by_correlation(lane.time, diff, starts, self.bits, self.ui, 3 * self.ui, 1e-12)
        window = (starts[LEAD_IN] + data_delay, starts[LEAD_IN + PERIOD - 1] + self.ui + data_delay)

        # bits through the deserializer
        captures = waves.crossings(lane.time, lane["word_clk"], self.vdd / 2)
        captures = captures[captures < lane.time[-1]]
        received = []
        for time in captures:
            received += measure.decide([lane.at(f"data{bit}", [time])[0] for bit in range(16)], self.vdd)
        errors, checked, latency = measure.compare(self.bits, received, LEAD_IN, PERIOD)

        # eye at the data slicers' own sampling instants
        samples, sent, offsets, slicers = [], [], [], []
        for slicer in range(model_mode.DATA_SLICERS):
            for time in waves.crossings(lane.time, lane[f"clk_d{slicer}"], self.vdd / 2):
                index = int(np.floor((time - self.first_bit - data_delay) / self.ui))
                if LEAD_IN <= index < LEAD_IN + PERIOD:
                    samples.append(np.interp(time, lane.time, diff))
                    sent.append(self.bits[index])
                    offsets.append(time - starts[index] - data_delay)
                    slicers.append(slicer)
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
            "mean_diff_mv": mean * 1e3, "ctle_code": self.codes["ctle"], "vga_code": self.codes["vga"],
            "dcoc_fast": self.codes["fast"], "data_code": self.codes["data"], "edge_code": self.codes["edge"],
            "settled_code_span": int(model["settled_code_span"]),
            "data_delay_ns": data_delay * 1e9, "sampling_minus_centre_ps": offset * 1e12, "samples": len(samples),
        }

        result |= transistor_openings(samples, sent, slicers, self.thresholds, result["eye_height_mv"])

        # model against transistors; a shut transistor eye leaves the error out, and main then fails
        result["model_eye_height_mv"] = model["model_eye_height_mv"]
        try:
            result["eye_height_error_pct"] = height_error_pct(model["model_eye_height_mv"], result["eye_height_mv"])
        except measure.MeasureError as failure:
            self.unmatched = str(failure)
        eye_centre = data_delay + lane_centre if lane_centre is not None else float("nan")
        result["model_sampling_minus_centre_ps"] = model["model_sampling_ps"] - eye_centre * 1e12
        result |= model_openings(model)
        result[model_mode.MISFIT_FIGURE] = model[model_mode.MISFIT_FIGURE]

        (self.folder / "lane.json").write_text(json.dumps({
            "corner": self.settings["corner"], "figures": result, "codes": self.codes, "runs": self.runs,
            "model": model,
            "samples_mv": [value * 1e3 for value in samples], "sent": sent, "slicers": slicers,
            "offsets_ps": [value * 1e12 for value in offsets]}, indent=1))
        return result


def main():
    settings = spice.corner()
    step(f"lane at {settings['corner']}: {settings['bit_rate'] / 1e9:g} Gb/s, {settings['iph_pp'] * 1e6:g} uA pp "
         f"around {settings['iph_avg'] * 1e6:g} uA, codes trained on the model")
    bench = Lane(settings)
    result = bench.run()
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    if bench.unmatched is not None:
        raise measure.MeasureError(bench.unmatched)
    return 0
