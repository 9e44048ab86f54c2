"""Lane mode: the whole receiver on transistors carries one PRBS7 period.

The codes are the registers' reset values, since no model trains them yet. The
interpolator code is placed from two short fits at the same corner: the data path
delay of the front end (photodiode to slicer input) and the clock path delay (bench
clock edge to a data slicer's clock pin). The whole lane then runs once.
"""

import json
from pathlib import Path

import numpy as np

from . import measure, picode, prbs, spice, waves

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["top/frontend.sp", "top/samplers.sp", "top/clocking.sp", "top/deserializer.sp", "top/lane.sp"]

# register reset values
RESET = {"ctle": 10, "vga": 4, "fast": 0}

LEAD_IN = 16
PERIOD = 127
TAIL = 8
EDGE_PS = 40.0
CLOCK_EDGE_PS = 50.0
CLOCK_OHMS = 50.0
BOND_OHMS = 0.5
IREF_AMPS = 20e-6
RESET_RELEASE_NS = 2.3
STEPS_PER_PERIOD = picode.STEPS
PROBES = ["in_p", "in_n", "clk_d0", "clk_d1", "clk_d2", "clk_d3", "word_clk"] + [f"data{bit}" for bit in range(16)]


class Lane:
    def __init__(self, settings, minutes=20):
        self.settings = settings
        self.folder = Path(settings["dir"])
        self.minutes = minutes
        self.vdd = settings["vdd"]
        self.ui = 1.0 / settings["bit_rate"]
        self.period = 4 * self.ui
        self.bits = prbs.lane_pattern(LEAD_IN) + prbs.prbs7_period()[:TAIL]
        self.first_bit = self.ui
        self.clock_start = 0.5e-9

    def starts(self):
        return self.first_bit + self.ui * np.arange(len(self.bits))

    # stimulus
    def photocurrent(self, steady):
        average, swing = self.settings["iph_avg"], self.settings["iph_pp"] / 2
        if steady:
            return f"iph pd_k pd_a DC {average:.6g}"
        half = EDGE_PS * 1e-12 / 2
        points, level = [(0.0, average)], average
        for start, bit in zip(self.starts(), self.bits):
            target = average + swing if bit else average - swing
            if target != level:
                points += [(start - half, level), (start + half, target)]
                level = target
        text = " ".join(f"{time:.6e} {value:.6e}" for time, value in points)
        return f"iph pd_k pd_a DC {average:.6g} PWL({text})"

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

    def controls(self, data_code):
        """The lane's control ports in order, tied high or low."""
        level = {0: "0", 1: "hi"}
        ports = []
        ports += [level[bit] for bit in picode.bits(RESET["ctle"], 4)]
        ports += [level[1 - bit] for bit in picode.bits(RESET["ctle"], 4)]
        ports += [level[bit] for bit in picode.bits(RESET["vga"], 3)]
        ports += [level[1 - bit] for bit in picode.bits(RESET["vga"], 3)]
        for code in (data_code, (data_code - 16) % STEPS_PER_PERIOD):
            even, odd, weight = picode.decode(code)
            ports += [level[bit] for bit in picode.bits(even, 4) + picode.bits(odd, 4) + picode.bits(weight, 16)]
        ports += ["0"] * 48
        return ports

    def deck(self, name, data_code, steady, running, stop):
        ck = " ".join(f"ck{phase}" for phase in range(8))
        outputs = " ".join([f"data{bit}" for bit in reversed(range(16))] + [f"edge{bit}" for bit in reversed(range(16))])
        probes = " ".join(f"xlane.{probe}" if probe.startswith("clk_") else probe for probe in PROBES)
        lines = [
            f"* libpiro lane, {name}, corner {self.settings['corner']}",
            f'.include "{self.settings["header"]}"',
            f'.include "{self.settings["netlist"]}"',
            *[f'.include "{ROOT / level}"' for level in LEVELS],
            "",
            "* supplies",
            "vdd_ip vdd 0 {vdd}",
            "vhi hi 0 {vdd}",
            f"iref vdd iref_in {IREF_AMPS:g}",
            "",
            "* photodiode, bond wire",
            "vpd pd_k 0 {vdd}",
            f"cpd pd_a pd_k {self.settings['c_pd']:.6g}",
            self.photocurrent(steady),
            f"lbond pd_a bond {self.settings['l_bond']:.6g}",
            f"rbond bond pad {BOND_OHMS:g}",
            "",
            "* clock phases",
            *self.clocks(running),
            "",
            "* reset release",
            f"vrst rst 0 PWL(0 {{vdd}} {RESET_RELEASE_NS}n {{vdd}} {RESET_RELEASE_NS + 0.05}n 0)",
            "",
            f"xlane pad iref_in {ck} rst {'hi' if RESET['fast'] else '0'} 0 {' '.join(self.controls(data_code))} "
            f"{outputs} word_clk limit in_p in_n vdd 0 lane",
            "",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            f"tran 1p {stop:.6e} 0 5p",
            *[f"let {probe.replace('xlane.', '')} = v({probe})" for probe in probes.split()],
            "let supply = i(vdd_ip)",
            f"wrdata {name}.dat {' '.join(probe.replace('xlane.', '') for probe in probes.split())} supply",
            ".endc",
            ".end",
        ]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def simulate(self, name, data_code, steady, running, stop):
        spice.run(self.deck(name, data_code, steady, running, stop), self.minutes)
        return waves.read(self.folder / f"{name}.dat")

    # fits
    def data_path(self):
        """Delay from a bit's start at the photodiode to the slicer input, and the eye centre after it."""
        stop = self.starts()[-1] + 4 * self.ui
        run = self.simulate("fit_data", 0, steady=False, running=False, stop=stop)
        diff = run["in_p"] - run["in_n"]
        delay = measure.delay_by_correlation(run.time, diff, self.starts(), self.bits, self.ui, 3 * self.ui, 1e-12)
        compared = slice(LEAD_IN, LEAD_IN + PERIOD)
        offsets, opened = measure.eye_scan(lambda times: np.interp(times, run.time, diff),
                                           self.starts()[compared] + delay, np.array(self.bits)[compared], self.ui, 1e-12)
        width, centre = measure.eye_width(offsets, opened, self.ui)
        if centre is None:
            raise measure.MeasureError("the front end's eye is shut before the slicers, so no sampling phase can be placed")
        return delay, centre, width

    def clock_path(self, data_code):
        """Delay from ck0's source edge to clk_d0 at its slicer, modulo one clock period."""
        stop = self.clock_start + 4 * self.period
        run = self.simulate(f"fit_clock_{data_code}", data_code, steady=True, running=True, stop=stop)
        edges = waves.crossings(run.time, run["clk_d0"], self.vdd / 2)
        late = edges[edges > self.clock_start + 2 * self.period]
        if not late.size:
            raise measure.MeasureError("clk_d0 never rises after two clock periods")
        return (late[0] - self.clock_time()) % self.period

    def place(self, target):
        """The data code whose clk_d0 edge falls on target modulo one UI, refined by simulation."""
        step = self.period / STEPS_PER_PERIOD
        base = self.clock_path(0)
        code = int(round(((target - base) % self.ui) / step)) % STEPS_PER_PERIOD
        history = [(0, base)]
        for _ in range(3):
            delay = self.clock_path(code)
            history.append((code, delay))
            error = (target - delay + self.ui / 2) % self.ui - self.ui / 2
            if abs(error) < step / 2:
                break
            code = (code + int(round(error / step))) % STEPS_PER_PERIOD
        return code, history

    # whole lane
    def run(self):
        data_delay, centre, front_width = self.data_path()
        target = self.first_bit + data_delay + centre - self.clock_time()
        code, history = self.place(target)
        stop = self.starts()[-1] + self.ui + 5 * 4 * self.period
        lane = self.simulate("lane", code, steady=False, running=True, stop=stop)
        return self.figures(lane, data_delay, centre, front_width, code, history)

    def figures(self, lane, data_delay, centre, front_width, code, history):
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
        (self.folder / "lane.json").write_text(json.dumps({
            "corner": self.settings["corner"], "figures": result, "clock_fits": history,
            "samples_mv": [value * 1e3 for value in samples], "sent": sent,
            "offsets_ps": [value * 1e12 for value in offsets]}, indent=1))
        return result


def main(minutes=20):
    settings = spice.corner()
    print(f"lane at {settings['corner']}: {settings['bit_rate'] / 1e9:g} Gb/s, {settings['iph_pp'] * 1e6:g} uA pp "
          f"around {settings['iph_avg'] * 1e6:g} uA, schematic netlists")
    print(f"codes are the registers' reset values (CTLE {RESET['ctle']}, VGA {RESET['vga']}); the interpolator code "
          "is placed from the data path and clock path delays fitted at this corner, as no model trains it yet")
    result = Lane(settings, minutes).run()
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0
