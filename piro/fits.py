"""Model parameters fitted from the block netlists at one temperature and supply of a corner."""

import json
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import params, picode, polezero, prbs, spice, waves

ROOT = Path(__file__).resolve().parent.parent
LEVELS = {"frontend": ROOT / "top" / "frontend.sp", "clocking": ROOT / "top" / "clocking.sp"}

BOND_OHMS = 0.5
IREF_AMPS = 20e-6
RESET_CTLE, RESET_VGA = 8, 0

# Sections are fitted to 4 GHz and judged to 2.5 GHz (twice the Nyquist frequency), in dB and degrees.
# The VGA stage enters the cascade three times, so it is held to a third of the others' error.
FIT_BAND = (1e7, 4e9)
CHECK_BAND = (1e7, 2.5e9)
FRONT_ORDERS = [(1, 3), (2, 4), (2, 5)]
CTLE_ORDERS = [(1, 2), (2, 3), (2, 4)]
VGA_ORDERS = [(1, 2), (1, 3), (2, 3)]
SECTION_TOLERANCE = {"front": (0.15, 1.5), "ctle": (0.15, 1.5), "vga": (0.05, 0.5)}

# The photodiode, bond wire and pad roll off with a Q above 0.5 at the slow corners,
# which real poles follow to about 0.6 dB and 4 degrees (ss_cold), so the cascade
# is allowed 1 dB and 8 degrees.
CASCADE_TOLERANCE = (1.0, 8.0)


class FitError(RuntimeError):
    """A fit whose simulation or result can't be trusted."""


def read_complex(path):
    """(frequency, {name: complex values}) from wrdata of complex vectors, each written as a real and an imaginary column."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 10:
        raise FitError(f"{path} holds too few points")
    names = lines[0]
    if len(names) < 3 or len(names) % 2 == 0 or any(names[k] != names[k + 1] for k in range(1, len(names), 2)):
        raise FitError(f"{path} does not hold a scale and pairs of real and imaginary columns")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise FitError(f"{path} holds something that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(names) or not np.all(np.isfinite(table)):
        raise FitError(f"{path} has ragged or non-finite rows")
    columns = {names[k].lower(): table[:, k] + 1j * table[:, k + 1] for k in range(1, len(names), 2)}
    return table[:, 0], columns


def read_table(path):
    """(scale, {name: values}) from wrdata of real vectors."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or len(set(lines[0])) != len(lines[0]):
        raise FitError(f"{path} holds no table with distinct names")
    try:
        table = np.array([[float(word) for word in words] for words in lines[1:]])
    except ValueError:
        raise FitError(f"{path} holds something that is not a number") from None
    if table.ndim != 2 or table.shape[1] != len(lines[0]) or not np.all(np.isfinite(table)):
        raise FitError(f"{path} has ragged or non-finite rows")
    return table[:, 0], {name.lower(): table[:, k] for k, name in enumerate(lines[0]) if k}


def echoed(log, prefix):
    """{name: value} of the lines 'prefix_name = value' that a deck echoed."""
    found = {}
    for name, value in re.findall(rf"(?m)^{prefix}_(\w+)\s*=\s*(\S+)\s*$", log):
        try:
            found[name] = float(value)
        except ValueError:
            raise FitError(f"{prefix}_{name} = {value} is not a number") from None
        if not np.isfinite(found[name]):
            raise FitError(f"{prefix}_{name} is not finite")
    return found


class Point:
    """Decks for one (temperature, supply) point of the corner in settings, run in folder."""

    def __init__(self, settings, folder, temp, vdd):
        self.settings = settings
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.temp = float(temp)
        self.vdd = float(vdd)
        self.ui = 1.0 / settings["bit_rate"]
        self.period = 4 * self.ui
        self.seconds = {}
        self.gate = None
        self.nodesets = {}

    def deck(self, name, levels, lines):
        """Header and netlist of the corner, then this point's temperature; supplies are written as numbers."""
        text = [
            f"* libpiro fit, {name}, corner {self.settings['corner']} at {self.temp:g} C and {self.vdd:g} V",
            f'.include "{self.settings["header"]}"',
            f'.include "{self.settings["netlist"]}"',
            *[f'.include "{LEVELS[level]}"' for level in levels],
            f".temp {self.temp:g}",
            ".option sparse",
            "",
            *lines,
            ".end",
        ]
        path = self.folder / f"{name}.sp"
        path.write_text("\n".join(text) + "\n")
        return path

    def run(self, name, levels, lines):
        deck = self.deck(name, levels, lines)
        log = deck.with_suffix(".log")

        # wait4 gives this run's own CPU time, also while another deck runs beside it
        with open(log, "w") as handle:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.seconds[name] = usage.ru_utime + usage.ru_stime
        output = log.read_text()
        if process.returncode:
            raise spice.SpiceError(f"ngspice exited with {process.returncode} on {deck}; see {log}")
        bad = spice.FAILURE.search(output)
        if bad:
            raise spice.SpiceError(f"{deck.name}: '{bad.group(0).strip()}'; see {log}")
        text = output
        if f"Doing analysis at TEMP = {self.temp:f}" not in text:
            raise FitError(f"{name} did not run at {self.temp:g} C; see {log}")
        return text

    def level(self, bit):
        return f"{self.vdd * bit:g}"

    # code sources
    def code_sources(self):
        names = [f"c{k}" for k in (3, 2, 1, 0)] + [f"cb{k}" for k in (3, 2, 1, 0)]
        names += [f"v{k}" for k in (2, 1, 0)] + [f"vb{k}" for k in (2, 1, 0)]
        return [f"v{name} {name} 0 0" for name in names]

    def set_codes(self, ctle, vga):
        lines = []
        for name, bit in zip((3, 2, 1, 0), picode.bits(ctle, 4)):
            lines += [f"alter vc{name} dc = {self.level(bit)}", f"alter vcb{name} dc = {self.level(1 - bit)}"]
        for name, bit in zip((2, 1, 0), picode.bits(vga, 3)):
            lines += [f"alter vv{name} dc = {self.level(bit)}", f"alter vvb{name} dc = {self.level(1 - bit)}"]
        return lines

    def photodiode(self):
        return [f"iph vdd anode dc {self.settings['iph_avg']:.6g} ac 1",
                f"cpd anode vdd {self.settings['c_pd']:.6g}",
                f"lbond anode bond {self.settings['l_bond']:.6g}",
                f"rbond bond pad {BOND_OHMS:g}"]

    @staticmethod
    def slicer_inputs():
        """Eight slicer inputs, stood in for by 100 fF of MIM a side as in the front-end benches.

        The samplers level itself (1,080 transistors) made every operating point
        and ac run six times slower than the whole front end.
        """
        return ["xload_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7",
                "xload_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7"]

    def frontend_deck(self, loads, control):
        """The front end behind the photodiode, with loads on its outputs, code sources and control lines."""
        return [
            "* supplies", f"vsup vdd 0 {self.vdd:g}", f"iref vdd iref {IREF_AMPS:g}", "vfast fast 0 0", "",
            "* photodiode and bond wire", *self.photodiode(), "",
            "xfe pad out_p out_n c3 c2 c1 c0 cb3 cb2 cb1 cb0 v2 v1 v0 vb2 vb1 vb0 fast limit vcm iref vdd 0 frontend",
            *loads, "",
            "* codes", *self.code_sources(), "",
            *control,
        ]

    # DCOC balance
    def balance(self):
        """The DCOC gate voltage at the loop's balance, keeping every node's voltage there for the front-end decks.

        A stable loop has one operating point, which the nodesets only help to
        find, but a loop wired as positive feedback also settles at either rail,
        where ngspice's gmin stepping took it at most codes and points. The pad
        and TIA alone first give the gate voltage at which the TIA output crosses
        its reference. The front end is then solved with its DCOC gate held there,
        in both settings at every DCOC code pair.
        """
        control = [".control", "set wr_singlescale", "set wr_vecnames",
                   f"dc vgate 0 {self.vdd:g} {self.vdd / BALANCE_STEPS:g}", "wrdata balance.dat v(tia_out) v(tia_ref)",
                   ".endc"]
        lines = [
            "* supplies", f"vsup vdd 0 {self.vdd:g}", "",
            "* photodiode and bond wire", *self.photodiode(), "",
            "xpad pad tia_in vdd 0 rx_pad", "xtia tia_in tia_out tia_ref gate vdd 0 tia", "vgate gate 0 0", "",
            *control,
        ]
        self.run("balance", (), lines)
        gate, columns = read_table(self.folder / "balance.dat")
        difference = columns["v(tia_out)"] - columns["v(tia_ref)"]
        crossings = np.nonzero(np.diff(np.sign(difference)))[0]
        if crossings.size != 1:
            raise FitError(f"the TIA output crosses its reference {crossings.size} times as the sink gate sweeps the "
                           "supply, so the DCOC loop has no single balance")
        k = int(crossings[0])
        share = difference[k] / (difference[k] - difference[k + 1])
        self.gate = float(gate[k] + share * (gate[k + 1] - gate[k]))

        # the hold source is named by the gate's path inside the front end
        lines = self.frontend_deck([f"vhold xfe.dcoc_gate 0 {self.gate:.6g}"], [
            ".control",
            *[line for ctle, vga in DCOC_CODES for setting, level in SETTINGS
              for line in (*self.set_codes(ctle, vga), f"alter vfast dc = {self.level(level)}", "op",
                           f"wrnodev balance_{setting}_c{ctle}_v{vga}.ic")],
            ".endc",
        ])
        self.run("balance_hold", ("frontend",), lines)
        for ctle, vga in DCOC_CODES:
            for setting, _ in SETTINGS:
                path = self.folder / f"balance_{setting}_c{ctle}_v{vga}.ic"
                if not path.is_file():
                    raise FitError(f"the held front end wrote no {path.name}")
                found = [".nodeset" + line[3:] for line in path.read_text().splitlines() if line.startswith(".ic ")]
                if not any("v(xfe.dcoc_gate)" in line for line in found):
                    raise FitError(f"{path.name} holds no voltage of the DCOC gate")
                self.nodesets[(setting, ctle, vga)] = found
        return self.gate

    def nodeset(self, setting="track", ctle=RESET_CTLE, vga=RESET_VGA):
        """The balance in one setting at one code pair, since the chain and the amplifier move with both."""
        if (setting, ctle, vga) not in self.nodesets:
            raise FitError(f"the front end's balance in the {setting} setting at codes {ctle}/{vga} is not known")
        return self.nodesets[(setting, ctle, vga)]

    # front end
    def frontend(self):
        """Every CTLE code, then every VGA code, each an ac run, and the noise at the reset codes."""
        nodes = "v(xfe.tia_out) v(xfe.tia_ref) v(xfe.ctle_s) v(xfe.ctle_r) v(out_p) v(out_n)"
        control = [".control", "set wr_singlescale", "set wr_vecnames", f"alter vfast dc = 0"]
        runs = [(code, RESET_VGA) for code in range(params.CTLE_CODES)]
        runs += [(RESET_CTLE, code) for code in range(params.VGA_CODES) if code != RESET_VGA]
        for ctle, vga in runs:
            control += self.set_codes(ctle, vga)
            control += ["ac dec 30 1e7 1e10", f"wrdata ac_c{ctle}_v{vga}.dat {nodes}", "destroy all"]

        # noise at the slicer inputs, reset codes, tracking setting
        control += self.set_codes(RESET_CTLE, RESET_VGA)
        control += ["alter vfast dc = 0", "noise v(out_p, out_n) iph dec 40 1e5 2.5e9", "setplot noise2",
                    "let output_noise = onoise_total", "echo \"fit_noise_v = $&output_noise\"", "destroy all"]

        control.append(".endc")
        lines = self.frontend_deck([*self.slicer_inputs(), *self.nodeset()], control)
        log = self.run("frontend", ("frontend",), lines)
        return runs, echoed(log, "fit")

    def dcoc(self):
        """The DCOC high-pass in both settings at the reset codes and the two ends of the gain.

        Each setting and code pair is a deck of its own, since it starts from its own balance.
        """
        for ctle, vga in DCOC_CODES:
            for setting, level in SETTINGS:
                name = f"dcoc_{setting}_c{ctle}_v{vga}"
                lines = self.frontend_deck([*self.slicer_inputs(), *self.nodeset(setting, ctle, vga)], [
                    ".control", "set wr_singlescale", "set wr_vecnames", *self.set_codes(ctle, vga),
                    f"alter vfast dc = {self.level(level)}", "ac dec 20 10 1e8", f"wrdata {name}.dat v(out_p) v(out_n)",
                    ".endc",
                ])
                self.run(name, ("frontend",), lines)

    def sink_range(self):
        """Average photocurrents at which the DCOC limit flag rises, by bisection at each end (fast setting).

        The slicers are left out: they carry no DC current, and every operating
        point of this loop needs gmin stepping, which they would make slower.
        """
        control = [".control", *self.set_codes(RESET_CTLE, RESET_VGA), f"alter vfast dc = {self.level(1)}"]
        for end, low, high in (("low", 0.0, SINK_MIDDLE_UA), ("high", SINK_MIDDLE_UA, SINK_TOP_UA)):
            control += [f"set lo = {low * 1e-6:g}", f"set hi = {high * 1e-6:g}",
                        "alter iph dc = $lo", "op", "let flag = v(limit)", f'echo "sink_{end}_start = $&flag"',
                        "alter iph dc = $hi", "op", "let flag = v(limit)", f'echo "sink_{end}_stop = $&flag"',
                        f"repeat {SINK_STEPS}", "let mid = ($lo + $hi)/2", 'set middle = "$&mid"',
                        "alter iph dc = $middle", "op", "let flag = v(limit)", f"if flag > {self.vdd / 2:g}",
                        "set lo = $middle" if end == "low" else "set hi = $middle", "else",
                        "set hi = $middle" if end == "low" else "set lo = $middle", "end", "end",
                        "let found = ($lo + $hi)/2*1e6", f'echo "sink_{end}_ua = $&found"']
        control.append(".endc")
        lines = self.frontend_deck(self.nodeset("fast"), control)
        found = echoed(self.run("sink", ("frontend",), lines), "sink")
        half = self.vdd / 2
        for key in ("low_start", "low_stop", "high_start", "high_stop", "low_ua", "high_ua"):
            if key not in found:
                raise FitError(f"the sink range deck printed no sink_{key}")
        if found["low_stop"] > half or found["high_start"] > half:
            raise FitError(f"the DCOC limit flag is raised at {SINK_MIDDLE_UA} uA, inside the sink's range")
        low = found["low_ua"] if found["low_start"] > half else 0.0
        if found["high_stop"] < half:
            raise FitError(f"the DCOC limit flag stays low up to {SINK_TOP_UA} uA, the top of the search")
        return low, found["high_ua"]

    def compression(self):
        """Output difference of the VGA chain against a DC input on its signal half, at the lowest and highest VGA code."""
        pairs = []
        for stage in (1, 2, 3):
            last = stage == 3
            into_s, into_r = (f"s{stage - 1}", f"r{stage - 1}")
            out_s, out_r = ("out_n", "out_p") if last else (f"s{stage}", f"r{stage}")
            pairs += [f"xs{stage} {into_s} {out_s} v2 v1 v0 vb2 vb1 vb0 vdd 0 vga_stage",
                      f"xr{stage} {into_r} {out_r} v2 v1 v0 vb2 vb1 vb0 vdd 0 vga_stage",
                      f"xm{stage} {out_r} {out_s} {'vcm' if last else f'cm{stage}'} vdd 0 cmfb"]
        control = [".control", "set wr_singlescale", "set wr_vecnames"]
        for code in COMPRESSION_CODES:
            control += self.set_codes(RESET_CTLE, code)[8:]
            control += [f"dc vsig {-COMPRESSION_SWEEP_V:g} {COMPRESSION_SWEEP_V:g} {COMPRESSION_STEP_V:g}",
                        f"wrdata compression_v{code}.dat v(out_n) v(out_p)", "destroy all"]
        control.append(".endc")
        lines = [
            "* supplies", f"vsup vdd 0 {self.vdd:g}", "",
            "* the chain's trip point from a self-biased unit, as the CTLE output sits",
            "xtripn trip trip 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xtripp trip trip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "vsig sig trip dc 0", "rs sig s0 300", "rr trip r0 300", "",
            *pairs, "",
            "* codes", *self.code_sources()[8:], "",
            *control,
        ]
        self.run("compression", (), lines)
        return {code: read_table(self.folder / f"compression_v{code}.dat") for code in COMPRESSION_CODES}

    def ctle_large_signal(self, front, codes):
        """ctle_s - ctle_r at the given CTLE codes, with the TIA output driven as the fitted front section gives it.

        The first bits of the lane's pattern at the corner's peak-to-peak photocurrent
        pass the front section, whose output drives the signal half around the TIA
        reference of the balance. The first VGA stages and their common-mode loop are
        the load. Returns the drive (time, V with more light positive) and
        {code: response} on the drive's grid.
        """
        bits = prbs.lane_pattern(LARGE_SIGNAL_LEAD_IN)[:LARGE_SIGNAL_BITS]
        time, drive = front_drive(front, bits, self.ui, self.settings["iph_pp"] / 2, LARGE_SIGNAL_STEP)
        reference = [float(line.split("=")[1]) for line in self.nodeset()
                     if line.split("=")[0].split()[-1] == "v(xfe.tia_ref)"]
        if len(reference) != 1:
            raise FitError("the front end's balance holds no single voltage of the TIA reference")
        points = " ".join(f"{moment:.4e} {reference[0] - value:.5f}" for moment, value in zip(time, drive))
        control = [".control", "set wr_singlescale", "set wr_vecnames", *self.set_codes(RESET_CTLE, RESET_VGA)[8:]]
        for code in codes:
            control += self.set_codes(code, RESET_VGA)[:8]
            control += [f"tran {LARGE_SIGNAL_STEP:g} {time[-1]:.6e}",
                        f"wrdata ctle_large_c{code}.dat v(ctle_s) v(ctle_r)", "destroy all"]
        control.append(".endc")
        lines = [
            "* supplies", f"vsup vdd 0 {self.vdd:g}", "",
            "* TIA output and reference",
            f"vtia tia_out 0 PWL({points})", f"vref tia_ref 0 {reference[0]:.6g}", "",
            "xctle_s tia_out ctle_s c3 c2 c1 c0 cb3 cb2 cb1 cb0 vdd 0 ctle",
            "xctle_r tia_ref ctle_r c3 c2 c1 c0 cb3 cb2 cb1 cb0 vdd 0 ctle", "",
            "* first VGA stages as the load",
            "xs1 ctle_s s1 v2 v1 v0 vb2 vb1 vb0 vdd 0 vga_stage", "xr1 ctle_r r1 v2 v1 v0 vb2 vb1 vb0 vdd 0 vga_stage",
            "xm1 r1 s1 cm1 vdd 0 cmfb", "",
            "* codes", *self.code_sources(), "",
            *control,
        ]
        self.run(f"ctle_large_c{codes[0]}", (), lines)
        found = {}
        for code in codes:
            moments, columns = read_table(self.folder / f"ctle_large_c{code}.dat")
            found[code] = np.interp(time, moments, columns["v(ctle_s)"] - columns["v(ctle_r)"])
        return time, drive, found


    # clock path
    def clock_lines(self, steps, hold, whole=False):
        """Receivers, one interpolator with its buffers and loads, and its select and weight lines.

        steps is a list of (code, start time); hold is the code before the first.
        Every line is driven as a logic output (1 kohm, 50 ps edges), and its
        complement likewise, since the logic drives both. With whole, the lane's
        own clocking level runs instead, all four interpolators on the same lines.
        """
        lines = ["* supplies", f"vsup vdd 0 {self.vdd:g}", "", "* bench phases through 50 ohm"]
        for phase in range(8):
            delay = CLOCK_START + phase * self.period / 8
            lines += [f"vck{phase} cks{phase} 0 PULSE(0 {self.vdd:g} {delay:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} "
                      f"{self.period / 2 - CLOCK_EDGE:.6e} {self.period:.6e})",
                      f"rck{phase} cks{phase} ck{phase} {CLOCK_OHMS:g}"]
            if not whole:
                lines += [f"xrx{phase} ck{phase} ph{phase} vdd 0 clk_rx",
                          f"xother{phase} ph{phase} 0 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5"]
        if not whole:
            lines += ["* the other three interpolators on each phase are stood in for by 24 fF of MIM (xother)"]
        lines.append("")

        names = [f"sel_even{k}" for k in (3, 2, 1, 0)] + [f"sel_even_b{k}" for k in (3, 2, 1, 0)]
        names += [f"sel_odd{k}" for k in (3, 2, 1, 0)] + [f"sel_odd_b{k}" for k in (3, 2, 1, 0)]
        names += [f"weight{k}" for k in range(15, -1, -1)] + [f"weight_b{k}" for k in range(15, -1, -1)]
        levels = {name: [] for name in names}
        for code, start in [(hold, 0.0)] + list(steps):
            even, odd, weight = picode.decode(code)
            for k in range(4):
                levels[f"sel_even{k}"].append((start, even >> k & 1))
                levels[f"sel_even_b{k}"].append((start, 1 - (even >> k & 1)))
                levels[f"sel_odd{k}"].append((start, odd >> k & 1))
                levels[f"sel_odd_b{k}"].append((start, 1 - (odd >> k & 1)))
            for k in range(16):
                levels[f"weight{k}"].append((start, weight >> k & 1))
                levels[f"weight_b{k}"].append((start, 1 - (weight >> k & 1)))
        lines.append("* selects and weights")
        for name in names:
            points, level = [f"0 {self.vdd * levels[name][0][1]:g}"], levels[name][0][1]
            for start, bit in levels[name][1:]:
                if bit != level:
                    points += [f"{start:.6e} {self.vdd * level:g}", f"{start + LINE_EDGE:.6e} {self.vdd * bit:g}"]
                    level = bit
            lines += [f"v_{name} {name}_src 0 PWL({' '.join(points)})", f"r_{name} {name}_src {name} 1k"]
        if whole:
            outputs = [f"clk_d{k}" for k in range(4)] + [f"clk_e{k}" for k in range(4)]
            return lines + [
                "", "xclk vdd 0 " + " ".join(f"ck{k}" for k in range(8)) + " " + " ".join(names + names) + " "
                + " ".join(outputs) + " clk_rt clk_rt_b clocking", "",
                "* every slicer's clock input (about 15 fF), and the retimer and demultiplexer tree (130 and 150 fF)",
                *[f"xslicer_{name} {name} 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7" for name in outputs],
                "xtree clk_rt 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8",
                "xtree_b clk_rt_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6",
            ]
        lines += [
            "", "xpi ph7 ph6 ph5 ph4 ph3 ph2 ph1 ph0 " + " ".join(names) + " out_p out_n vdd 0 pi", "",
            "* slicer and retimer clock buffers as interpolator 0 drives them",
            "xbuf_d0 out_p clk_d0 vdd 0 clk_buf", "xbuf_d2 out_n clk_d2 vdd 0 clk_buf",
            "xbuf_rt out_p clk_rt vdd 0 clk_buf", "xbuf_rt_b out_n clk_rt_b vdd 0 clk_buf",
            "* a slicer's clock input (about 15 fF), and the retimer and demultiplexer tree (130 and 150 fF)",
            "xslicer_d0 clk_d0 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7",
            "xslicer_d2 clk_d2 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7",
            "xtree clk_rt 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8", "xtree_b clk_rt_b 0 sky130_fd_pr__cap_mim_m3_1 w=8.6 l=8.6",
        ]
        return lines

    def clock_run(self, name, steps, hold, stop, whole=False):
        probes = ["cks0", "clk_d0", "clk_d2"] + ([] if whole else [f"ph{k}" for k in range(8)])
        lines = self.clock_lines(steps, hold, whole) + [
            "", ".control", "set wr_singlescale", "set wr_vecnames",
            f"save {' '.join(f'v({probe})' for probe in probes)}",
            f"tran {CLOCK_STEP:g} {stop:.6e}",
            f"wrdata {name}.dat {' '.join(f'v({probe})' for probe in probes)}", ".endc"]
        self.run(name, ("clocking",) if whole else (), lines)
        return waves.read(self.folder / f"{name}.dat")

    def rising(self, run, probe, after):
        edges = waves.crossings(run.time, run[f"v({probe})"], self.vdd / 2)
        edges = edges[edges > after]
        if not edges.size:
            raise FitError(f"{probe} does not rise after {after * 1e9:.3f} ns")
        return float(edges[0])

    def clock_walk(self, codes=tuple(range(picode.UNITS + 1))):
        """The clk_d0 instant at each code, walked one code per step in rising order.

        A short run at code 0 first places the output's edges. The steps are then
        spaced a period and one code's worth apart, so every change lands a quarter
        period after the last edge, clear of the interpolator's mixing, wherever
        the walk has moved it. Returns instants relative to code 0, the clock delay
        at code 0, clk_d2 against clk_d0 and the eight phases against phase 0.

        The walk stands in MIM for the other three interpolators, which made the
        clock 18 to 28 ps late at the slow corners against the lane's own level,
        since MIM follows the capacitor corner and the gates it stands for don't.
        The clock delay therefore comes from the short run at code 0 on the
        lane's clocking level, read once the receivers have settled.
        """
        source = CLOCK_START + CLOCK_EDGE / 2
        first = self.clock_run("clock_start", [], 0, CLOCK_START + (CLOCK_SETTLE + 1.5) * self.period, whole=True)
        edge = self.rising(first, "clk_d0", CLOCK_START + CLOCK_SETTLE * self.period) - CLOCK_SETTLE * self.period
        spacing = self.period * (1 + 1 / picode.STEPS)
        lead = edge + self.period / 4
        steps = [(code, lead + self.period + index * spacing) for index, code in enumerate(codes)]
        run = self.clock_run("clock_walk", steps, 0, steps[-1][1] + self.period)
        reference = self.rising(run, "clk_d0", lead)
        instants = []
        for code, start in steps:
            offset = self.rising(run, "clk_d0", start) - reference
            whole = round((offset - code * self.period / picode.STEPS) / self.period)
            instants.append(offset - whole * self.period)
        d2 = self.rising(run, "clk_d2", reference)
        phases = np.array([self.rising(run, f"ph{k}", lead) for k in range(8)])
        phases = (phases - phases[0] + self.period / 16) % self.period - self.period / 16
        return {"codes": list(codes), "instants": np.array(instants), "clock_delay": (edge - source) % self.period,
                "d2": d2 - reference, "phases": phases}

    # slicer
    def slicer(self):
        """Thresholds of one slicer by bisection: at trim values +0.5, -0.5, +31.5 and -31.5 steps with its
        slice gates at the slice DAC's zero point, then at trim +0 with the DAC at the slice levels of
        SLICE_LEVELS.

        Each trial runs two clock cycles and reads the second decision, since the
        first one after the operating point does not see the latch's steady state.
        Each threshold is the mean of two searches whose first decision sees the
        input under test 50 mV higher (after a one) and 50 mV lower (after a zero).
        With the slice pair the latch keeps up to about 2 mV of the last decision
        at ss_cold, and a first decision at the input under test then put the
        thresholds at +0 and -0 in the wrong order.
        """
        trims = {"p0": (1, 0b00000), "m0": (0, 0b11111), "p31": (1, 0b11111), "m31": (0, 0b00000)}
        ranges = {"p0": (-0.032, 0.032), "m0": (-0.032, 0.032), "p31": (0.0, 0.256), "m31": (-0.256, 0.0)}
        control = [".control", "op", "let centre = v(trip)", 'set cm = "$&centre"']
        searches = [(name, sign_b, level, None, ranges[name], SLICER_STEPS) for name, (sign_b, level) in trims.items()]
        searches += [(f"slice_{name}", 1, 0, level, SLICE_RANGE, SLICE_STEPS) for name, level in SLICE_LEVELS.items()]
        for name, sign_b, level, slice_level, (low, high), steps in searches:
            control.append(f"alter vsign_b dc = {self.level(sign_b)}")
            control += [f"alter vlvl{k} dc = {self.level(level >> k & 1)}" for k in range(5)]
            if slice_level is not None:
                code = slice_level + 32
                control += ["alter rdacp = 1", "alter rdacn = 1", "alter rzerop = 1g", "alter rzeron = 1g",
                            f"alter vslice5 dc = {self.level(code >> 5 & 1)}"]
                control += [f"alter vslice{k} dc = {self.level(code >> k & 1)}" for k in range(5)]
            for history, first in (("one", SLICER_FIRST_EDGE), ("zero", -SLICER_FIRST_EDGE)):
                control += [f"alter epre_p gain = {first / 2:g}", f"alter epre_n gain = {-first / 2:g}",
                            f"set lo = {low:g}", f"set hi = {high:g}", f"repeat {steps}",
                            "let mid = ($lo + $hi)/2", 'set middle = "$&mid"',
                            "let high = $cm + mid/2", "let low = $cm - mid/2",
                            "alter vinp dc = high", "alter vinn dc = low",
                            "tran 10p 2.55n", "meas tran decided find v(q) at=2.54n",
                            f"if decided > {self.vdd / 2:g}", "set hi = $middle", "else", "set lo = $middle", "end",
                            "end", "let found = ($lo + $hi)/2*1e3", f'set after_{history} = "$&found"']
            control += ["let threshold = ($after_one + $after_zero)/2", "let memory = $after_zero - $after_one",
                        f'echo "slicer_{name}_mv = $&threshold"', f'echo "slicer_{name}_memory_mv = $&memory"']
        control.append(".endc")
        lines = [
            "* supplies", f"vsup vdd 0 {self.vdd:g}", "",
            "* the chain's trip point from a self-biased unit, as the VGA outputs sit",
            "xtripn trip trip 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xtripp trip trip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            "rcm trip vcm 200", "",
            "* clock through 50 ohm, inputs through 300 ohm as from the VGA",
            f"vclk clk_src 0 PULSE(0 {self.vdd:g} 0.2n 40p 40p 0.76n 1.6n)", "rclk clk_src clk 50",
            "vinp inp_src pre_p 0.8", "vinn inn_src pre_n 0.8", "rinp inp_src in_p 300", "rinn inn_src in_n 300",
            "* the first decision sees the input under test plus or minus SLICER_FIRST_EDGE",
            "vstep step 0 PWL(0 1 1.2n 1 1.24n 0)", "epre_p pre_p 0 step 0 0", "epre_n pre_n 0 step 0 0", "",
            "* trim lines as the logic drives them",
            "vsign_b sign_b_src 0 0", "rsign_b sign_b_src sign_b 1k",
            *[line for k in range(5) for line in (f"vlvl{k} lvl{k}_src 0 0", f"rlvl{k} lvl{k}_src lvl{k} 1k")], "",
            "* slice DAC, its lines in offset binary (s + 32); the slice gates take its zero point for the trims",
            *[line for k in range(6) for line in (f"vslice{k} slice{k}_src 0 0", f"rslice{k} slice{k}_src slice{k} 1k")],
            "xdac slice5 slice4 slice3 slice2 slice1 slice0 dac_p dac_n zero vdd 0 slice_dac",
            "rdacp dac_p slp 1g", "rdacn dac_n sln 1g", "rzerop zero slp 1", "rzeron zero sln 1", "",
            "xdut in_p in_n clk 0 vcm q q_b sign_b lvl4 lvl3 lvl2 lvl1 lvl0 slp sln vdd 0 slicer", "",
            "* retimer input as load",
            "xloadn qload q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42",
            "xloadp qload q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26", "",
            *control,
        ]
        found = echoed(self.run("slicer", (), lines), "slicer")
        missing = [name for name, *_ in searches if f"{name}_mv" not in found]
        if missing:
            raise FitError(f"the slicer deck printed no threshold for {', '.join(missing)}")
        for name, _, _, slice_level, (low, high), _ in searches:
            if not low * 1e3 + 1 < found[f"{name}_mv"] < high * 1e3 - 1:
                where = f"trim {name}" if slice_level is None else f"slice level {slice_level:+d}"
                raise FitError(f"the slicer threshold at {where} ({found[name + '_mv']:.2f} mV) reached the end "
                               "of its search")
        offset = (found["p0_mv"] + found["m0_mv"]) / 2
        step = (found["p31_mv"] - found["m31_mv"]) / 63
        thresholds = {f"{name}_mv": found[f"{name}_mv"] for name in trims}
        slices = {f"{name}_mv": found[f"slice_{name}_mv"] for name in SLICE_LEVELS}
        slice_step = (slices["p31_mv"] - slices["m32_mv"]) / 63
        if not slice_step > 0:
            raise FitError(f"the slice level moves the threshold the wrong way ({slice_step:.3f} mV a step)")
        return offset, step, thresholds, slice_step, slices


SLICER_STEPS = 10
SLICER_FIRST_EDGE = 0.05
# slice levels the fit characterises, and their search: +-250 mV to 0.24 mV. The shift bends at
# ss_cold (8 mV a step near zero, under 2 mV at the ends), so four levels lie between the ends.
SLICE_LEVELS = {"m32": -32, "m16": -16, "m8": -8, "m1": -1, "z0": 0, "p8": 8, "p16": 16, "p31": 31}
SLICE_RANGE = (-0.4, 0.4)
SLICE_STEPS = 12
CLOCK_START, CLOCK_EDGE, CLOCK_OHMS, LINE_EDGE = 0.5e-9, 50e-12, 50.0, 50e-12
CLOCK_SETTLE = 2

# A 20 ps step cap moved the segment's instants by at most 1 ps against 5 ps, in half the time.
CLOCK_STEP = 20e-12
DCOC_CODES = [(RESET_CTLE, RESET_VGA), (0, 7), (15, 0)]
SINK_MIDDLE_UA, SINK_TOP_UA, SINK_STEPS = 70, 400, 7
COMPRESSION_SWEEP_V, COMPRESSION_STEP_V = 0.6, 0.02
LARGE_SIGNAL_LEAD_IN, LARGE_SIGNAL_BITS, LARGE_SIGNAL_STEP, DRIVE_TAIL = 16, 64, 20e-12, 30e-9
TURN_SHARE = 0.75
LAG_REACH = 50e-12
SIGN_MARGIN_DEGREES = 30
BALANCE_STEPS = 360
SETTINGS = (("fast", 1), ("track", 0))




def _inverting(frequency, response, what):
    """The response with its inverting sign taken out; a section that doesn't invert breaks the lane's polarity."""
    if response[0].real >= 0:
        raise FitError(f"{what} does not invert at {frequency[0]:.3g} Hz ({response[0]:.4g}), against the chain's polarity")
    return -response


def section_data(folder, ctle, vga):
    """(frequency, TIA, CTLE, one VGA stage, whole) responses of one ac run, inverting signs taken out."""
    frequency, nodes = read_complex(Path(folder) / f"ac_c{ctle}_v{vga}.dat")
    tia = nodes["v(xfe.tia_out)"] - nodes["v(xfe.tia_ref)"]
    equalised = nodes["v(xfe.ctle_s)"] - nodes["v(xfe.ctle_r)"]
    chain = nodes["v(out_n)"] - nodes["v(out_p)"]
    front = _inverting(frequency, tia, "the TIA")
    ctle_response = _inverting(frequency, equalised / tia, f"the CTLE at code {ctle}")
    chain_response = _inverting(frequency, chain / equalised, f"the VGA chain at code {vga}")

    # one stage of three: the cube root of the chain, phase unwrapped first
    stage = np.exp(polezero.log_measured(frequency, chain_response) / 3)
    whole = nodes["v(out_p)"] - nodes["v(out_n)"]
    if whole[0].real <= 0:
        raise FitError(f"more light gives a negative out_p - out_n at codes {ctle}/{vga}")
    return frequency, front, ctle_response, stage, whole


def fit_sections(folder, runs, reference=None):
    """Front end, CTLE and VGA sections, the pure delay, and the cascade's worst error against every ac run.

    Each block's order is chosen at its reset code, and the other codes start from
    their neighbour's fit, so the poles and zeros move smoothly with the code. With
    a reference (the sections of another point of the corner), every section
    starts from its reference instead and keeps its order, because the model
    blends the points root by root.
    """
    data = {run: section_data(folder, *run) for run in runs}
    frequency = data[(RESET_CTLE, RESET_VGA)][0]
    if reference is None:
        front, front_error = polezero.best_order(frequency, data[(RESET_CTLE, RESET_VGA)][1], FRONT_ORDERS, FIT_BAND,
                                                 CHECK_BAND, SECTION_TOLERANCE["front"])
    else:
        front, front_error = polezero.refit(frequency, data[(RESET_CTLE, RESET_VGA)][1], reference["front"], FIT_BAND,
                                            CHECK_BAND, SECTION_TOLERANCE["front"], spread=False)
    misses = {"front": front_error}

    # The TIA's response moves with the CTLE's input load, and the CTLE's with the
    # VGA's, so each code's section carries the change it causes upstream against
    # the reset codes. The cascade of the measured sections then equals each run.
    _, reset_front, reset_ctle, _, _ = data[(RESET_CTLE, RESET_VGA)]

    def ctle_target(code):
        _, tia, equaliser, _, _ = data[(code, RESET_VGA)]
        return equaliser * tia / reset_front

    def vga_target(code):
        _, tia, equaliser, stage, _ = data[(RESET_CTLE, code)]
        upstream = polezero.log_measured(frequency, tia * equaliser / (reset_front * reset_ctle))
        return stage * np.exp(upstream / 3)

    blocks = {}
    for block, count, reset, orders, target in (("ctle", params.CTLE_CODES, RESET_CTLE, CTLE_ORDERS, ctle_target),
                                                ("vga", params.VGA_CODES, RESET_VGA, VGA_ORDERS, vga_target)):
        found = {}
        if reference is not None:
            for code in range(count):
                found[code], misses[f"{block}{code}"] = polezero.refit(frequency, target(code), reference[block][code],
                                                                       FIT_BAND, CHECK_BAND, SECTION_TOLERANCE[block],
                                                                       spread=False)
            blocks[block] = found
            continue
        found[reset], misses[f"{block}{reset}"] = polezero.best_order(frequency, target(reset), orders,
                                                                      FIT_BAND, CHECK_BAND, SECTION_TOLERANCE[block])

        # a neighbour's start is kept unless it misses by half again what the reset code's best fit did
        tolerance = tuple(max(allowed, 1.5 * missed) for allowed, missed in zip(SECTION_TOLERANCE[block],
                                                                                  misses[f"{block}{reset}"]))
        for sequence in (range(reset + 1, count), range(reset - 1, -1, -1)):
            start = found[reset]
            for code in sequence:
                found[code], misses[f"{block}{code}"] = polezero.refit(frequency, target(code), start, FIT_BAND,
                                                                       CHECK_BAND, tolerance)
                start = found[code]
        blocks[block] = found
    ctle, vga = blocks["ctle"], blocks["vga"]

    # one pure delay for the whole path, from the excess phase of every run
    models, slopes = {}, []
    inside = (frequency >= CHECK_BAND[0]) & (frequency <= CHECK_BAND[1])
    omega = 2 * np.pi * frequency[inside]
    for (ctle_code, vga_code), (_, _, _, _, whole) in data.items():
        stage = vga[vga_code]
        models[(ctle_code, vga_code)] = model = polezero.Section(
            front.gain * ctle[ctle_code].gain * stage.gain ** 3, front.zeros + ctle[ctle_code].zeros + stage.zeros * 3,
            front.poles + ctle[ctle_code].poles + stage.poles * 3)
        excess = (polezero.log_measured(frequency, whole) - model.log_response(frequency)).imag[inside]
        slopes.append(-np.sum(omega * (excess - excess[0])) / np.sum(omega * omega))
    delay = float(np.median(slopes))

    misses_by_run = {}
    for run, model in models.items():
        model.delay = delay
        misses_by_run[run] = polezero.error(model, frequency, data[run][4], CHECK_BAND)
    worst = worst_miss(misses_by_run, CASCADE_TOLERANCE)
    if worst[0] > CASCADE_TOLERANCE[0] or worst[1] > CASCADE_TOLERANCE[1]:
        raise FitError(f"the fitted cascade misses the simulated one by {worst[0]:.2f} dB and {worst[1]:.1f} degrees "
                       f"at codes {worst[2]} (allowed {CASCADE_TOLERANCE[0]} dB and {CASCADE_TOLERANCE[1]} degrees "
                       f"to {CHECK_BAND[1] / 1e9:g} GHz)")
    return {"front": front, "ctle": ctle, "vga": vga, "delay": delay, "misses": misses, "cascade": worst}


def worst_miss(misses, tolerance):
    """(dB, degrees, key) of the entry of {key: (dB, degrees)} furthest beyond tolerance, each error scaled by its own."""
    if not misses:
        raise FitError("no misses to compare")
    key = max(misses, key=lambda name: max(misses[name][0] / tolerance[0], misses[name][1] / tolerance[1]))
    return (*misses[key], key)


def compression_volts(sweep, difference):
    """V of difference = V tanh(G (x - x0) / V), with G and x0 from the small-signal middle of the sweep.

    Returns (V, rms misfit as a share of V).
    """
    sweep, difference = np.asarray(sweep, dtype=float), np.asarray(difference, dtype=float)
    if sweep.size < 11 or sweep.shape != difference.shape or np.any(np.diff(sweep) <= 0):
        raise FitError("a DC transfer needs at least eleven rising points")
    if np.any(np.diff(difference) < 0):
        raise FitError("the DC transfer does not rise monotonically")
    if not difference[0] < 0 < difference[-1]:
        raise FitError("the DC transfer does not cross zero inside the sweep")
    centre = float(np.interp(0.0, difference, sweep))
    step = sweep[1] - sweep[0]
    gain = float(np.interp(centre + step, sweep, difference) - np.interp(centre - step, sweep, difference)) / (2 * step)
    if gain <= 0:
        raise FitError("the DC transfer has no gain at its centre")
    linear = gain * (sweep - centre)
    if min(difference[0] / linear[0], difference[-1] / linear[-1]) > 0.8:
        raise FitError("the sweep does not reach far enough into compression to fit its limit")

    def misfit(volts):
        return float(np.sqrt(np.mean((volts * np.tanh(linear / volts) - difference) ** 2)))

    # golden-section search on log V between a tenth and ten times the largest output
    largest = np.max(np.abs(difference))
    low, high = np.log(0.1 * largest), np.log(10 * largest)
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if misfit(np.exp(first)) < misfit(np.exp(second)):
            high = second
        else:
            low = first
    volts = float(np.exp((low + high) / 2))
    return volts, misfit(volts) / volts


def front_drive(front, bits, ui, amplitude, step):
    """(time, V) of the front section's output at bits of +-amplitude, each ui long after one ui at rest, every step.

    The bits are filtered in the frequency domain on a grid ten times finer, long
    enough that the response's tail dies out before it wraps around.
    """
    fine = step / 10
    stop = (len(bits) + 1) * ui
    count = 1 << int(np.ceil(np.log2((stop + DRIVE_TAIL) / fine)))
    moments = np.arange(count) * fine
    current = np.zeros(count)
    for index, bit in enumerate(bits):
        current[(moments >= (index + 1) * ui) & (moments < (index + 2) * ui)] = amplitude if bit else -amplitude
    frequency = np.fft.rfftfreq(count, fine)
    voltage = np.fft.irfft(np.fft.rfft(current) * front.response(frequency), count)
    keep = moments <= stop + 1e-15
    return moments[keep][::10], voltage[keep][::10]


def monotonic_over(square, cube, low, high, code):
    """A FitError unless 1 + 2 a v + 3 b v^2 stays positive over the middle three quarters of low to high.

    At the low codes the CTLE's output saturates at the drive's extremes, and the
    cubic's fit there turns back just inside them. The model holds the polynomial
    at its turning points, so only a turn within the drive's bulk is a fault.
    """
    grid = np.linspace(TURN_SHARE * low, TURN_SHARE * high, 101)
    slope = 1 + 2 * square * grid + 3 * cube * grid ** 2
    if np.any(slope <= 0):
        raise FitError(f"the CTLE's input polynomial at code {code} turns back inside {TURN_SHARE:.0%} of its drive "
                       f"({low:.3f} V to {high:.3f} V)")


def filtered(time, values, section):
    """values on the uniform grid time through a section, by FFT with zeros padded after them."""
    step = time[1] - time[0]
    count = 1 << int(np.ceil(np.log2(2 * time.size)))
    frequency = np.fft.rfftfreq(count, step)
    return np.fft.irfft(np.fft.rfft(values, count) * section.response(frequency), count)[:time.size]


def ctle_polynomial(time, drive, response, section, start):
    """(square, cube, misfit, linear misfit) of u = v + square v^2 + cube v^3 ahead of the CTLE section.

    The section (gain, zeros and poles of the small-signal fit) filters v, v^2 and
    v^3, and least squares from start onwards weigh them, with an offset, against
    the simulated response. The misfits are the rms residuals as a share of the
    response's own rms, with the polynomial and with v alone.
    """
    time, drive, response = (np.asarray(values, dtype=float) for values in (time, drive, response))
    if time.size < 100 or drive.shape != time.shape or response.shape != time.shape:
        raise FitError("the CTLE's large-signal run needs a drive and a response on one grid of 100 points or more")
    if not np.all(np.isfinite(response)) or np.any(np.diff(time) <= 0):
        raise FitError("the CTLE's large-signal response is not finite or its time does not rise")
    unit = polezero.Section(1.0, section.zeros, section.poles)
    keep = time >= start
    basis = [filtered(time, drive ** power, unit)[keep] for power in (1, 2, 3)]
    target = response[keep]
    spread = np.sqrt(np.mean((target - target.mean()) ** 2))
    if spread <= 0:
        raise FitError("the CTLE's large-signal response does not move")

    def solve(columns):
        matrix = np.vstack([*columns, np.ones(target.size)]).T
        weights = np.linalg.lstsq(matrix, target, rcond=None)[0]
        return weights, np.sqrt(np.mean((matrix @ weights - target) ** 2)) / spread

    weights, misfit = solve(basis)
    _, linear = solve(basis[:1])
    if weights[0] <= 0:
        raise FitError("the CTLE's large-signal response does not follow its drive")
    return float(weights[1] / weights[0]), float(weights[2] / weights[0]), float(misfit), float(linear)


def large_signal_lag(time, drive, response, section, start):
    """How far the CTLE's large-signal response lags its small-signal section, in s.

    The lag is the shift of the response that its polynomial fit misses least,
    searched over LAG_REACH either way in 2 ps steps and then in 0.25 ps steps
    around the best. A best shift at the end of the reach is a fault.
    """
    def misfit(shift):
        return ctle_polynomial(time, drive, np.interp(time + shift, time, response), section, start)[2]

    coarse = np.arange(-LAG_REACH, LAG_REACH + 1e-15, 2e-12)
    best = float(coarse[np.argmin([misfit(shift) for shift in coarse])])
    if abs(best) > LAG_REACH - 1e-15:
        raise FitError(f"the CTLE's large-signal response lags its section by {best * 1e12:.0f} ps or more")
    fine = np.arange(best - 2e-12, best + 2.01e-12, 0.25e-12)
    return float(fine[np.argmin([misfit(shift) for shift in fine])])


def high_pass_corner(frequency, response, midband):
    """The lowest frequency at which |response| rises through midband / sqrt(2), by log interpolation, signed by the loop.

    A loop wired as positive feedback has the same magnitude, |s / (s - K)| against
    |s / (s + K)|, and the decks take its operating point at the unstable balance,
    so only the phase tells them apart. Below the corner a stable loop leads its
    midband phase by up to 90 degrees, and by less where the integrator's own pole
    flattens the response, while an unstable one lags by 90 to 180 degrees. The
    corner is returned negative for an unstable loop.
    """
    frequency, response = np.asarray(frequency, dtype=float), np.asarray(response)
    magnitude = np.abs(response)
    level = midband / np.sqrt(2)
    above = magnitude >= level
    if above[0]:
        raise FitError(f"the response is already within 3 dB of {midband:.4g} at {frequency[0]:.3g} Hz")
    if not above.any():
        raise FitError(f"the response never comes within 3 dB of {midband:.4g}")
    index = int(np.argmax(above))
    low, high = np.log(frequency[index - 1]), np.log(frequency[index])
    share = (np.log(level) - np.log(magnitude[index - 1])) / (np.log(magnitude[index]) - np.log(magnitude[index - 1]))
    corner = float(np.exp(low + share * (high - low)))

    # midband a decade above the corner, or the top of the sweep if that comes first
    middle = min(int(np.searchsorted(frequency, 10 * corner)), frequency.size - 1)
    lead = float(np.degrees(np.angle(response[0] / response[middle])))
    if -SIGN_MARGIN_DEGREES < lead < 90 + SIGN_MARGIN_DEGREES:
        return corner
    if lead < SIGN_MARGIN_DEGREES - 90 or lead > 180 - SIGN_MARGIN_DEGREES:
        return -corner
    raise FitError(f"the response leads its midband phase by {lead:.0f} degrees at {frequency[0]:.3g} Hz, "
                   "which gives the loop no clear sign")


def pi_table(walk, period):
    """128 instants from one walked segment, the other seven placed by the eight input phases' delays.

    Within a segment the later phase's share of units is the fraction f, in even
    and odd segments alike, so every segment takes the walked segment's shape. The
    odd inputs pass the other multiplexer, whose extra delay is the walked code 16
    against phase 1.
    """
    instants, phases = np.asarray(walk["instants"], dtype=float), np.asarray(walk["phases"], dtype=float)
    if list(walk["codes"]) != list(range(picode.UNITS + 1)) or phases.size != 8:
        raise FitError("the table needs codes 0 to 16 of the walk and all eight phases")
    span = instants[-1] - instants[0]
    if not 0.5 * period / 8 < span < 1.5 * period / 8:
        raise FitError(f"the walked segment spans {span * 1e12:.1f} ps, not about {period / 8 * 1e12:.0f} ps")
    shape = (instants - instants[0]) / span
    if np.any(np.diff(shape) <= 0):
        raise FitError("the walked segment does not rise at every step")
    odd_extra = instants[-1] - instants[0] - phases[1]
    placed = [phases[k] + (odd_extra if k % 2 else 0.0) for k in range(8)] + [period]
    table = [placed[k] + shape[f] * (placed[k + 1] - placed[k]) for k in range(8) for f in range(picode.UNITS)]
    return np.array(table) - table[0]


def slicer_skews(walk, table, ui):
    """d0..d3, e0..e3: d2 from the walked interpolator's other output, d1 and d3 from the table two phases on.

    The edge interpolators and interpolator 1 are copies of interpolator 0 with
    matched loads, so e_k repeats d_k at the same code.
    """
    d2 = walk["d2"] - 2 * ui
    d1 = table[2 * picode.UNITS] - ui
    data = [0.0, d1, d2, d1 + d2]
    return data + data


def sections_of(values):
    """The front, CTLE and VGA sections of a parsed parameter file, as starts for another point's fits."""
    return {"front": polezero.Section(values["front_gain_ohm"], values["front_zeros_hz"], values["front_poles_hz"]),
            **{block: {code: polezero.Section(section["gain"], section["zeros"], section["poles"])
                       for code, section in values[block].items()} for block in ("ctle", "vga")}}


def misfits(polynomials, volts):
    """Both fits' misfits at every code against their bounds, the CTLE polynomial's first.

    polynomials holds (square, cube, misfit, linear misfit) for each CTLE code and
    volts (V, misfit) for each VGA code, as fit_point finds them. Returns a list of
    (fit, code, misfit, bound), fit being "ctle" or "compression".
    """
    found = [("ctle", int(code), float(polynomials[code][2]), CTLE_MISFIT[code]) for code in sorted(polynomials)]
    found += [("compression", int(code), float(volts[code][1]), COMPRESSION_MISFIT[code]) for code in sorted(volts)]
    if not found:
        raise FitError("no misfits to judge")
    return found


def misfit_words(fit, code, misfit, bound):
    if fit == "ctle":
        return (f"the CTLE's input polynomial misses its large-signal response by {misfit:.1%} of its rms at CTLE "
                f"code {code} (allowed {bound:.1%})")
    return f"V tanh(x / V) misses the VGA chain's DC transfer by {misfit:.1%} of V at VGA code {code} (allowed {bound:.1%})"


def judge_misfits(found, strict=True):
    """The misfits past their bounds, in the order of misfits(); strict makes the first of them a FitError.

    A bench's fit (not strict) goes on with what it fitted, and the bench prints
    worst_misfit's excess as a figure that its goal holds at or below zero.
    """
    loose = [one for one in found if one[2] > one[3]]
    if loose and strict:
        raise FitError(misfit_words(*loose[0]) + f"; the fit is strict ({STRICT_VARIABLE}=1)")
    return loose


def worst_misfit(found):
    """The misfit furthest past its bound, or nearest to it where all are inside.

    Returns {"excess_pct": misfit minus bound in points of percent, negative when
    every misfit is inside its bound, "fit", "code", "misfit", "bound", "words"}.
    """
    fit, code, misfit, bound = max(found, key=lambda one: one[2] - one[3])
    return {"excess_pct": (misfit - bound) * 100, "fit": fit, "code": code, "misfit": misfit, "bound": bound,
            "words": misfit_words(fit, code, misfit, bound)}


def strict_wanted():
    """Whether this process's fits stop on a misfit past its bound: PIRO_STRICT_FITS set and not 0.

    The make targets outside sign-off set it, so that a figure that they keep never
    comes from a bad fit; signoff's own runs leave it unset, and a misfit is then a
    failed figure of the bench.
    """
    return os.environ.get(STRICT_VARIABLE, "").strip() not in ("", "0")


def fit_point(settings, folder, temp, vdd, reference=None, strict=True):
    """Fit every model parameter at one temperature and supply of settings' corner; returns the parameter file.

    reference is another point's parameter file, whose sections then give every
    section its order and start. A strict fit raises FitError when a misfit passes
    its bound; otherwise it goes on with what it fitted, and the file's notes and
    the .json beside it record the misfits (the .json's "misfit" holds the worst,
    as worst_misfit gives it, and "loose" those past their bounds).
    """
    point = Point(settings, folder, temp, vdd)
    starts = sections_of(params.read(reference)) if reference is not None else None
    started = time.process_time()
    point.balance()
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(getattr(point, name)) for name in ("frontend", "clock_walk", "dcoc", "sink_range",
                                                                     "compression", "slicer")}
        results = {name: job.result() for name, job in jobs.items()}
    runs, echoes = results["frontend"]
    sections = fit_sections(point.folder, runs, starts)
    front, ctle, vga = sections["front"], sections["ctle"], sections["vga"]

    # the CTLE's input polynomial at every code, half the codes in each of two decks
    halves = [list(range(params.CTLE_CODES))[half::2] for half in (0, 1)]
    with ThreadPoolExecutor(max_workers=2) as pool:
        large = [job.result() for job in [pool.submit(point.ctle_large_signal, front, codes) for codes in halves]]
    polynomials, lags = {}, {}
    for time_grid, drive, found in large:
        for code, response in found.items():
            lags[code] = large_signal_lag(time_grid, drive, response, ctle[code], LARGE_SIGNAL_LEAD_IN * point.ui)
            polynomials[code] = ctle_polynomial(time_grid, drive, response, ctle[code],
                                                LARGE_SIGNAL_LEAD_IN * point.ui)
            monotonic_over(*polynomials[code][:2], drive.min(), drive.max(), code)
    lag = float(np.median(list(lags.values())))

    # DCOC corner per ohm of DC transimpedance, negative for a loop that runs away
    constants = {}
    for setting in ("fast", "track"):
        for ctle_code, vga_code in DCOC_CODES:
            frequency, nodes = read_complex(point.folder / f"dcoc_{setting}_c{ctle_code}_v{vga_code}.dat")
            ohms = front.gain * ctle[ctle_code].gain * vga[vga_code].gain ** 3
            corner = high_pass_corner(frequency, nodes["v(out_p)"] - nodes["v(out_n)"], ohms)
            constants[(setting, ctle_code, vga_code)] = (corner / ohms, corner, ohms)

    # the loop's corner follows the transimpedance; K is taken at the highest-gain codes, where tracking matters
    highest = max(DCOC_CODES, key=lambda codes: constants[("track", *codes)][2])

    # the output limit at every VGA code, since the load devices that a code switches set the swing
    volts = {code: compression_volts(sweep, columns["v(out_p)"] - columns["v(out_n)"])
             for code, (sweep, columns) in results["compression"].items()}

    # both fits' misfits against their bounds: a strict fit stops on the first one past its bound, a
    # bench's fit goes on with what it fitted and records them, and the bench prints the worst
    judged = misfits(polynomials, volts)
    loose = judge_misfits(judged, strict)
    misfit_worst = worst_misfit(judged)
    walk = results["clock_walk"]
    table = pi_table(walk, point.period)
    skews = slicer_skews(walk, table, point.ui)
    offset, step, thresholds, slice_step, slice_thresholds = results["slicer"]
    low, high = results["sink_range"]
    if "noise_v" not in echoes:
        raise FitError("the front-end deck printed no output noise")

    values = {
        "corner": settings["corner"], "temp_c": point.temp, "vdd_v": point.vdd, "bit_rate": settings["bit_rate"],
        "front_gain_ohm": front.gain, "front_zeros_hz": front.zeros, "front_poles_hz": front.poles,
        "ctle": {code: vars(section) for code, section in ctle.items()},
        "vga": {code: vars(section) for code, section in vga.items()},
        "data_delay_ps": (sections["delay"] + lag) * 1e12,
        "compression_v": [volts[code][0] for code in COMPRESSION_CODES],
        "ctle_square_per_v": [polynomials[code][0] for code in range(params.CTLE_CODES)],
        "ctle_cube_per_v2": [polynomials[code][1] for code in range(params.CTLE_CODES)],
        "dcoc_hz_per_ohm": {setting: constants[(setting, *highest)][0] for setting in ("fast", "track")},
        "dcoc_range_ua": [low, high],
        "clock_delay_ps": walk["clock_delay"] * 1e12,
        "pi_table_ps": list(table * 1e12),
        "slicer_skew_ps": [value * 1e12 for value in skews],
        "slicer_offset_mv": [offset] * params.SLICERS,
        "trim_step_mv": step,
        "slice_step_mv": slice_step,
        "noise_mv_rms": echoes["noise_v"] * 1e3,
        "slicer_noise_mv_rms": SLICER_NOISE_MV,
        "jitter_ps_rms": JITTER_PS,
    }
    cpu = sum(point.seconds.values()) + time.process_time() - started
    worst = sections["cascade"]
    notes = [
        f"fitted by python3 -m piro.fit from signoff's netlists at corner {settings['corner']}, "
        f"{point.temp:g} C, {point.vdd:g} V; generated, do not edit",
        "gains are magnitudes: TIA, CTLE and each VGA stage invert, and more light gives a positive in_p - in_n",
        f"cascade against the simulated front end: worst {worst[0]:.2f} dB and {worst[1]:.1f} degrees to "
        f"{CHECK_BAND[1] / 1e9:g} GHz, at CTLE/VGA codes {worst[2][0]}/{worst[2][1]}",
        "dcoc: corners (kHz, negative where the loop is positive feedback) "
        + ", ".join(f"{setting} {c}/{v} {constants[(setting, c, v)][1] / 1e3:.3g}"
                    for setting in ("fast", "track") for c, v in DCOC_CODES)
        + f"; K taken at codes {highest[0]}/{highest[1]} with {settings['iph_avg'] * 1e6:g} uA average",
        "dcoc_range_ua: average photocurrents at which the limit flag rises (fast setting)",
        ("misfits past their bounds, fitted on regardless: " + "; ".join(misfit_words(*one) for one in loose)
         if loose else f"misfits within their bounds; the nearest: {misfit_worst['words']}")
        + f" (worst excess {misfit_worst['excess_pct']:+.2f} points of percent)",
        "compression_v: the output limit at each VGA code from its DC transfer; misfit of V tanh(x / V) "
        + ", ".join(f"{code}: {misfit:.0%}" for code, (value, misfit) in volts.items()),
        f"data_delay_ps: the cascade's pure delay {sections['delay'] * 1e12:.1f} ps from the ac runs, plus the median "
        f"lag of the CTLE's large-signal response behind its section, {lag * 1e12:.1f} ps (codes "
        + ", ".join(f"{code}: {lags[code] * 1e12:.1f}" for code in sorted(lags)) + ")",
        "ctle_square_per_v, ctle_cube_per_v2: u = v + a v^2 + b v^3 ahead of each CTLE code's section, from "
        f"{LARGE_SIGNAL_BITS} bits at {settings['iph_pp'] * 1e6:g} uA pp; rms misfit with and without it "
        + ", ".join(f"{code}: {found[2]:.0%}/{found[3]:.0%}" for code, found in sorted(polynomials.items())),
        "slicer offsets: one slicer on the nominal netlist (no mismatch), the same for all eight; "
        f"thresholds at trim values +0.5/-0.5/+31.5/-31.5 steps: "
        + " ".join(f"{thresholds[name + '_mv']:.3f}" for name in ("p0", "m0", "p31", "m31")) + " mV",
        "slice_step_mv: thresholds at trim +0 and slice levels " + ", ".join(
            f"{level:+d}: {slice_thresholds[name + '_mv']:.3f}" for name, level in SLICE_LEVELS.items())
        + " mV, the step from the ends",
        f"noise_mv_rms: .noise of the front end at codes {RESET_CTLE}/{RESET_VGA}, tracking setting, 100 kHz to 2.5 GHz",
        f"slicer_noise_mv_rms and jitter_ps_rms are not simulated: {SLICER_NOISE_REASON}; {JITTER_REASON}",
        f"CPU seconds: {cpu:.0f} (" + ", ".join(f"{name} {seconds:.0f}" for name, seconds in point.seconds.items()) + ")",
    ]
    name = f"{settings['corner']}_{point.temp:g}c_{point.vdd:g}v".replace("-", "m")
    path = params.write(point.folder / f"{name}.params", values, notes)
    (point.folder / f"{name}.json").write_text(json.dumps({
        "cpu_seconds": cpu, "deck_seconds": point.seconds, "section_misses": sections["misses"],
        "misfit": misfit_worst, "loose": [dict(zip(("fit", "code", "misfit", "bound"), one)) for one in loose],
        "strict": strict,
        "cascade_worst": worst, "dcoc": {f"{k[0]}_c{k[1]}_v{k[2]}": v for k, v in constants.items()},
        "compression": volts, "ctle_polynomial": polynomials, "ctle_lag_ps": {code: value * 1e12 for code, value in lags.items()}, "walk_ps": list(walk["instants"] * 1e12),
        "phases_ps": list(walk["phases"] * 1e12),
        "slicer_thresholds_mv": thresholds, "slicer_slice_thresholds_mv": slice_thresholds}, indent=1))
    return path


COMPRESSION_CODES = tuple(range(params.VGA_CODES))

# Misfit bounds a code, each a quarter above the worst clean fit at that code, rounded up to half a
# percent. The clean fits are those of 2e22e9b at the five corners' own points, their four drift
# points each, the stretch points at tt and the noise bench's points at 105 C: the compression's worst
# runs from 11.7% at VGA code 0 to 4.6% at code 7, the CTLE polynomial's from 9.3% to 12.0%.
# A misfit past its bound stops a strict fit (STRICT_VARIABLE set, as the make targets outside sign-off
# do) and is a failed figure of the bench otherwise (fit_misfit_excess_pct, held at or below 0 by a goal).
STRICT_VARIABLE = "PIRO_STRICT_FITS"
COMPRESSION_MISFIT = (0.15, 0.135, 0.12, 0.105, 0.09, 0.075, 0.07, 0.06)
CTLE_MISFIT = (0.12, 0.12, 0.125, 0.125, 0.13, 0.135, 0.14, 0.14, 0.145, 0.145, 0.145, 0.145, 0.14, 0.135, 0.14, 0.15)
SLICER_NOISE_MV = 1.0
SLICER_NOISE_REASON = ("the slicer's own noise is an assumed 1 mV rms, as ngspice's devices are silent in transient "
                       "and a .noise of the latch has no decision to refer to")
JITTER_PS = 7 ** 0.5
JITTER_REASON = ("the jitter is the budget's clock jitter, seven stages of 1 ps rms, added in quadrature "
                 "(2.65 ps rms)")
