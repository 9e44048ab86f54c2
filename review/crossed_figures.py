"""Collect the figures of the crossed-corner runs into one CSV, and print the key ones
of each bench as reStructuredText tables for the crossed-corner document."""
import argparse
import csv
import re
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
CORNERS = ["tt", "ss_cold_hv", "ff_hot_lv", "ss_hot_lowrc", "ff_cold_highrc",
           "sf_cold", "sf_hot", "fs_cold", "fs_hot", "ff_cold", "ff_hot"]

# bench: (figure, label, scale, decimals); a figure ending in * is the least over its codes,
# and one ending in ^ the largest
KEY = {
    "rx_pad_cap": [("pad_cap_ff", "pad capacitance at 1 GHz (fF)", 1, 0)],
    "tia_ac": [
        ("zt_db", "transimpedance at 100 MHz (dBohm)", 1, 1),
        ("f3db_hz", "-3 dB frequency (MHz)", 1e-6, 0),
        ("pole_fit_mhz", "single-pole fit of the roll-off (MHz)", 1, 0),
        ("tia_rolloff_1g25_db", "roll-off 100 MHz to 1.25 GHz (dB)", 1, 1),
        ("out_dc", "out at DC (V)", 1, 3),
        ("gate_dc", "sink gate at 70 uA (V)", 1, 3),
        ("swing_v", "swing at 100 uA pp (V)", 1, 3),
        ("slope_low_db", "slope at the low end of the swing (dB)", 1, 2),
        ("tia_power_mw", "TIA and dummy power (mW)", 1, 2),
    ],
    "dcoc_amp": [
        ("gm_track", "gm, tracking (nS)", 1e9, 1),
        ("gm_fast", "gm, fast (uS)", 1e6, 1),
        ("gain_track", "DC gain, tracking", 1, 0),
        ("gain_fast", "DC gain, fast", 1, 0),
        ("offset_track_mv", "offset, tracking (mV)", 1, 2),
        ("offset_fast_mv", "offset, fast (mV)", 1, 2),
        ("limit_low_v", "limit rises, low end (V)", 1, 3),
        ("limit_high_v", "limit rises, high end (V)", 1, 3),
    ],
    "bias_currents": [
        ("ibias_ua", "current into ibias (uA)", 1, 2),
        ("bias_power_uw", "power with the reference (uW)", 1, 0),
    ],
    "ctle_ac": [
        ("ctle_gain_100m_c0", "gain at 100 MHz, code 0 (dB)", 1, 1),
        ("ctle_gain_100m_c15", "gain at 100 MHz, code 15 (dB)", 1, 1),
        ("ctle_peak_boost_c8", "boost DC to peak, code 8 (dB)", 1, 1),
        ("ctle_peak_boost_c15", "boost DC to peak, code 15 (dB)", 1, 1),
        ("ctle_zero_c0", "fitted zero, code 0 (MHz)", 1e-6, 0),
        ("ctle_zero_c8", "fitted zero, code 8 (MHz)", 1e-6, 0),
        ("ctle_zero_c15", "fitted zero, code 15 (MHz)", 1e-6, 0),
        ("ctle_bw_c*", "-3 dB bandwidth, least over the codes (GHz)", 1e-9, 2),
        ("ctle_dc_out_c8", "output at DC, code 8 (V)", 1, 3),
        ("ctle_divider_c15", "divider tap at 1 MHz, code 15", 1, 3),
        ("ctle_divider_2g5_db_c15", "tap at 2.5 GHz against 1 MHz, code 15 (dB)", 1, 2),
        ("ctle_divider_dip_db_c*", "tap's lowest point against 1 MHz, any code (dB)", 1, 2),
        ("ctle_power_c15", "power of one half, code 15 (mW)", 1e3, 2),
    ],
    "vga_ac": [
        ("vga_gain_100m_c0", "gain at 100 MHz, code 0 (dB)", 1, 1),
        ("vga_gain_100m_c7", "gain at 100 MHz, code 7 (dB)", 1, 1),
        ("vga_peaking_c0", "peaking, code 0 (dB)", 1, 1),
        ("vga_bw_c0", "-3 dB bandwidth, code 0 (GHz)", 1e-9, 2),
        ("vga_bw_c7", "-3 dB bandwidth, code 7 (GHz)", 1e-9, 2),
    ],
    "cmfb_hold": [
        ("cmfb_out_p_0", "output common mode (V)", 1, 3),
        ("cmfb_cm_gain", "common-mode gain with the CMFB", 1, 2),
        ("open_cm_gain", "common-mode gain without it", 1, 2),
        ("cmfb_dm_gain", "differential gain with it (dB)", 1, 1),
    ],
    "slicer_decision": [
        ("threshold_mv", "threshold (mV)", 1, 2),
        ("tdec_one_1mv_ps", "decision, q rising, 1 mV (ps)", 1, 0),
        ("tdec_zero_1mv_ps", "decision, q falling, 1 mV (ps)", 1, 0),
        ("tdec_one_10mv_ps", "decision, q rising, 10 mV (ps)", 1, 0),
        ("tdec_one_100mv_ps", "decision, q rising, 100 mV (ps)", 1, 0),
        ("vcm_v", "bench vcm (V)", 1, 3),
    ],
    "clk_rx_delay": [
        ("rx_delay_rise_ps", "delay, rising (ps)", 1, 0),
        ("rx_delay_fall_ps", "delay, falling (ps)", 1, 0),
        ("rx_duty_pct", "output duty cycle (%)", 1, 1),
    ],
    "pi_interp": [
        ("pi_delay0_ps", "delay at code 0 (ps)", 1, 0),
        ("pi_step4_min_lsb", "smallest step of 4 codes (LSB)", 1, 2),
        ("pi_step4_max_lsb", "largest step of 4 codes (LSB)", 1, 2),
        ("pi_mid_even_share", "code 8 as a share of codes 0 to 16", 1, 3),
        ("pi_span_32_lsb", "codes 0 to 32 (LSB)", 1, 2),
        ("pi_skew_pn_max_ps", "out_n minus out_p minus T/2, largest (ps)", 1, 3),
    ],
    "clocking_skew": [
        ("clocking_delay_code0_ps", "ck0 to clk_d0, code 0 (ps)", 1, 0),
        ("clocking_skew_max_ps", "largest slot deviation (ps)", 1, 3),
        ("clocking_half_ui_error_max_ps", "largest half-UI spacing error (ps)", 1, 3),
        ("clocking_rt_minus_d0_ps", "clk_rt after clk_d0 (ps)", 1, 0),
    ],
    "clk_buf_drive": [
        ("buf_delay_rise_ps_slice", "delay into a slicer, rising (ps)", 1, 0),
        ("buf_slew_rise_ps_slice", "rise into a slicer (ps)", 1, 0),
        ("buf_delay_rise_ps_tree", "delay into 150 fF, rising (ps)", 1, 0),
        ("buf_slew_rise_ps_tree", "rise into 150 fF (ps)", 1, 0),
    ],
    "retimer_timing": [
        ("clk_to_q_ps_1", "clock to q, one (ps)", 1, 0),
        ("clk_to_q_ps_0", "clock to q, zero (ps)", 1, 0),
        ("setup_ps_1", "setup, one (ps)", 1, 0),
        ("setup_ps_0", "setup, zero (ps)", 1, 0),
        ("hold_ps_1", "hold, one (ps)", 1, 0),
        ("hold_ps_0", "hold, zero (ps)", 1, 0),
    ],
    "demux4_order": [
        ("misordered_625", "misordered words at 625 MHz (of 3)", 1, 0),
        ("misordered_800", "misordered words at 800 MHz (of 3)", 1, 0),
        ("q_after_div4_fall_min_ps_625", "q change after div4 falls, earliest (ps)", 1, 0),
        ("q_after_div4_fall_max_ps_625", "q change after div4 falls, latest (ps)", 1, 0),
    ],
    "clkdiv_tran": [
        ("div2_ratio_625", "div2 period over clock period, 625 MHz", 1, 2),
        ("div4_ratio_625", "div4 period over clock period, 625 MHz", 1, 2),
        ("div2_ratio_800", "div2 period over clock period, 800 MHz", 1, 2),
        ("div4_ratio_800", "div4 period over clock period, 800 MHz", 1, 2),
        ("release_to_div2_periods_625", "release to first div2 rise (periods)", 1, 2),
    ],
    "review_r3_polarity": [
        ("step_mv", "out_p - out_n 50 ns after +10 uA (mV)", 1, 1),
        ("step_sign", "its sign", 1, 0),
        ("residual_mv", "residual 6 us to 7 us after (mV)", 1, 2),
        ("settling_us", "time to stay within 1 mV (us)", 1, 2),
    ],
    "review_r8_dcoc_corner": [
        ("fhp_track_ctle0_vga7_hz", "tracking, CTLE 0, VGA 7 (kHz)", 1e-3, 1),
        ("fhp_track_ctle15_vga0_hz", "tracking, CTLE 15, VGA 0 (kHz)", 1e-3, 2),
        ("fhp_fast_ctle0_vga0_hz", "fast, CTLE 0, VGA 0 (MHz)", 1e-6, 2),
        ("fhp_fast_ctle15_vga0_hz", "fast, CTLE 15, VGA 0 (MHz)", 1e-6, 2),
        ("fhp_fast_ctle0_vga7_hz", "fast, CTLE 0, VGA 7 (MHz)", 1e-6, 2),
    ],
}
KEY["review_r10_ctle_zero"] = [
    ("r10_tia_pole", "TIA pole, fitted with the CTLE as load (MHz)", 1e-6, 0),
    ("r10_tia_nyquist_loss", "TIA loss from 30 MHz to 1.25 GHz (dB)", 1, 1),
    ("r10_ratio_c0", "zero over the pole, code 0", 1, 2),
    ("r10_ratio_c4", "zero over the pole, code 4", 1, 2),
    ("r10_ratio_c8", "zero over the pole, code 8", 1, 2),
    ("r10_ratio_c12", "zero over the pole, code 12", 1, 2),
    ("r10_ratio_c15", "zero over the pole, code 15", 1, 2),
    ("r10_ratio_c*", "least over the codes", 1, 2),
    ("r10_ratio_c^", "largest over the codes", 1, 2),
    ("r10_codes_met", "codes within 20% (of 16)", 1, 0),
]
# a1 is the corner's own average photocurrent and a2 200 uA, c the CTLE code and v the VGA code
KEY["equalizer_linearity"] = [
    ("lin_ctle_in_mv_a1_c0_v0", "CTLE input at 100 uA pp (mV)", 1, 0),
    ("lin_ctle_change_db_a1_c0_v0", "CTLE gain change, code 0 (dB)", 1, 2),
    ("p1db:ctle_a1_c0_v0", "CTLE 1 dB compression input, code 0 (mV)", 1, 0),
    ("lin_ctle_change_db_a1_c15_v0", "CTLE gain change, code 15 (dB)", 1, 2),
    ("p1db:ctle_a1_c15_v0", "CTLE 1 dB compression input, code 15 (mV)", 1, 0),
    ("lin_vga1_in_mv_a1_c0_v0", "VGA 1 input, CTLE 0 (mV)", 1, 0),
    ("lin_vga1_change_db_a1_c0_v0", "VGA 1 gain change, CTLE 0 / VGA 0 (dB)", 1, 2),
    ("p1db:vga1_a1_c0_v0", "VGA 1 compression input, CTLE 0 / VGA 0 (mV)", 1, 0),
    ("lin_vga2_in_mv_a1_c0_v7", "VGA 2 input, CTLE 0 / VGA 7 (mV)", 1, 0),
    ("lin_vga2_change_db_a1_c0_v7", "VGA 2 gain change, CTLE 0 / VGA 7 (dB)", 1, 2),
    ("p1db:vga2_a1_c0_v7", "VGA 2 compression input, CTLE 0 / VGA 7 (mV)", 1, 0),
    ("lin_worst_ctle", "CTLE, largest change of any run (dB)", 1, 2),
    ("lin_worst_vga1", "VGA 1, largest change of any run (dB)", 1, 2),
    ("lin_worst_vga2", "VGA 2, largest change of any run (dB)", 1, 2),
    ("lin_ctle_change_db_a2_c15_v0", "CTLE gain change at 200 uA average, code 15 (dB)", 1, 2),
    ("lin_vga1_change_db_a2_c0_v0", "VGA 1 gain change at 200 uA average, CTLE 0 (dB)", 1, 2),
]
KEY["retimer_bisect"] = KEY["retimer_timing"]
STAGES = ("ctle", "vga1", "vga2")


def derive(bench, found):
    """Figures made from several printed ones: R10's codes within 20% of the pole, and each
    linearity stage's gain change furthest from zero over every run of the sweep."""
    if bench == "review_r10_ctle_zero":
        ratios = [v for k, v in found.items() if k.startswith("r10_ratio_c")]
        if ratios:
            found["r10_codes_met"] = sum(abs(r - 1) <= 0.2 for r in ratios)
    if bench == "equalizer_linearity":
        for stage in STAGES:
            changes = [v for k, v in found.items() if k.startswith(f"lin_{stage}_change_db_")]
            if changes:
                found[f"lin_worst_{stage}"] = max(changes, key=abs)
    return found


# Pass rules, each from the block's document or the design review: a run fails when the
# block stops doing its job, and gets a note when it works outside the locked corners' span.
def judge(bench, found, others):
    get = found.get
    if bench == "rx_pad_cap":
        return "pass" if 160 <= get("pad_cap_ff", 0) <= 240 else "fail"
    if bench == "tia_ac":
        amp = others.get("dcoc_amp", {})
        low, high = amp.get("limit_low_v", 0.76), amp.get("limit_high_v", 1.18)
        if abs(get("offset_mv", 99)) > 5 or not low < get("gate_dc", 0) < high:
            return "fail"
        return "pass" if get("slope_low_db", -9) >= -0.51 else "note"
    if bench == "dcoc_amp":
        works = (get("gm_track", 0) > 0 and get("gm_fast", 0) > 0
                 and get("limit_low_v", 9) < get("limit_high_v", 0))
        if not works:
            return "fail"
        offsets = max(abs(get("offset_track_mv", 99)), abs(get("offset_fast_mv", 99)))
        return "pass" if offsets <= 2.1 else "note"
    if bench == "bias_currents":
        return "pass" if abs(get("ibias_ua", 0) - 4) <= 0.4 else "fail"
    if bench == "ctle_ac":
        if not get("ctle_peak_boost_c15", 0) > get("ctle_peak_boost_c0", 99):
            return "fail"
        widths = [v for k, v in found.items() if k.startswith("ctle_bw_c")]
        dips = [v for k, v in found.items() if k.startswith("ctle_divider_dip_db_c")]
        flat = not dips or min(dips) >= 0
        return "pass" if widths and min(widths) >= 4e9 and flat else "note"
    if bench == "vga_ac":
        if not get("vga_gain_100m_c7", 0) > get("vga_gain_100m_c0", 99):
            return "fail"
        widths = [get(f"vga_bw_c{code}", 0) for code in range(7)]
        return "pass" if min(widths) >= 4e9 and get("vga_bw_c7", 0) >= 3.6e9 else "note"
    if bench == "cmfb_hold":
        works = abs(get("cmfb_cm_gain", 9)) < abs(get("open_cm_gain", 0))
        near = abs(get("cmfb_out_p_0", 0) - get("vtrip", 9)) <= 0.02
        return "pass" if works and near else "fail"
    if bench == "slicer_decision":
        times = [get(f"tdec_{side}_{step}_ps") for side in ("one", "zero")
                 for step in ("1mv", "10mv", "100mv")]
        return "pass" if None not in times and max(times) <= 690 else "fail"
    if bench == "clk_rx_delay":
        return "pass" if 49 <= get("rx_duty_pct", 0) <= 51 else "fail"
    if bench == "pi_interp":
        if get("pi_step4_min_lsb", 0) <= 0 or abs(get("pi_span_32_lsb", 0) - 32) > 0.5:
            return "fail"
        return "pass" if abs(get("pi_mid_even_share", 9) - 0.5) <= 0.05 else "note"
    if bench == "clocking_skew":
        return "pass" if get("clocking_skew_max_ps", 99) <= 20 else "fail"
    if bench == "clk_buf_drive":
        return "pass" if get("buf_slew_rise_ps_slice", 999) <= 60 else "fail"
    if bench in ("retimer_timing", "retimer_bisect"):
        setup = max(get("setup_ps_1", 999), get("setup_ps_0", 999))
        hold = max(get("hold_ps_1", 999), get("hold_ps_0", 999))
        if setup > 300 or hold > 100:
            return "fail"
        return "pass" if setup <= 110 and hold <= 20 else "note"
    if bench == "demux4_order":
        return "pass" if get("misordered_625", 1) == 0 and get("misordered_800", 1) == 0 else "fail"
    if bench == "clkdiv_tran":
        ratios = [abs(get(f"div{n}_ratio_{rate}", 0) - n) for n in (2, 4) for rate in (625, 800)]
        return "pass" if max(ratios) < 0.01 else "fail"
    if bench == "review_r3_polarity":
        return "pass" if get("step_sign", 0) == 1 and get("residual_mv", 9) <= 1 else "fail"
    if bench == "review_r8_dcoc_corner":
        tracking = max(v for k, v in found.items() if k.startswith("fhp_track"))
        if tracking > 30e3:
            return "fail"
        return "pass" if tracking <= 22e3 else "note"
    # a goal that no locked corner meets at every code, so the count is the verdict
    if bench == "review_r10_ctle_zero":
        return f"{found['r10_codes_met']:.0f} of 16" if "r10_codes_met" in found else "none"
    # every run of the sweep under 1 dB of gain change at 100 uA pp, and no stage's
    # 1 dB compression input under its own input
    if bench == "equalizer_linearity":
        worst = [found.get(f"lin_worst_{stage}") for stage in STAGES]
        if None in worst:
            return "none"
        early = [k for k, v in found.items() if k.startswith("lin_") and "_p1db_mv_" in k
                 and k.split("_")[1] in STAGES
                 and v < found.get(k.replace("_p1db_mv_", "_in_mv_"), 0)]
        return "pass" if max(abs(w) for w in worst) < 1 and not early else "fail"
    return "none"


def simple_table(header, rows):
    widths = [max(len(str(row[i])) for row in [header] + rows) for i in range(len(header))]
    rule = "  ".join("=" * w for w in widths)
    lines = [rule, "  ".join(str(h).ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(c).ljust(w) for c, w in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule, ""])


def verdicts(runs):
    crossed = CORNERS[1:9]
    rows = []
    for bench in KEY:
        if not any((bench, c) in runs for c in crossed):
            continue
        row = [bench]
        for corner in crossed:
            others = {b: f for (b, c), f in runs.items() if c == corner}
            row.append(judge(bench, runs[(bench, corner)], others)
                       if (bench, corner) in runs else "not run")
        rows.append(row)
    return simple_table(["Bench"] + crossed, rows)


def figures(log):
    found = {}
    # a post-processing script prints its figures beside the run's own log
    for path in (log, log.with_name("post.log")):
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
    return found


def cpu_seconds(timing):
    fields = timing.read_text().split()
    return float(fields[2]) + float(fields[3])


def collect(root, times):
    runs, cpu = {}, {}
    folders = sorted(Path(root).glob("crossed_*")) + sorted(Path(root).glob("equalizer_linearity_*"))
    for folder in folders:
        for log in sorted(folder.glob("spec/*/*/run.log")):
            bench, corner = log.parts[-3], log.parts[-2]
            # a run still going has no CPU time yet
            timing = Path(times) / f"{bench}_{corner}.time"
            if timing.exists() and timing.stat().st_size > 0:
                runs[(bench, corner)] = derive(bench, figures(log))
                cpu[(bench, corner)] = cpu_seconds(timing)
    return runs, cpu


def value(found, name):
    if name.endswith("*") or name.endswith("^"):
        picked = [v for k, v in found.items() if k.startswith(name[:-1])]
        if not picked:
            return None
        return min(picked) if name.endswith("*") else max(picked)
    if name.startswith("p1db:"):
        # the 1 dB compression input, or the largest input the sweep reached when it never compressed
        tag = name[len("p1db:"):]
        stage, rest = tag.split("_", 1)
        if f"lin_{stage}_p1db_mv_{rest}" in found:
            return found[f"lin_{stage}_p1db_mv_{rest}"]
        above = found.get(f"lin_{stage}_p1db_above_mv_{rest}")
        return None if above is None else f"over {above:.0f}"
    return found.get(name)


def tables(runs):
    out = []
    for bench, keys in KEY.items():
        corners = [c for c in CORNERS if (bench, c) in runs]
        if not corners:
            continue
        rows = []
        for name, label, scale, decimals in keys:
            row = [label]
            for corner in corners:
                number = value(runs[(bench, corner)], name)
                if number is None:
                    row.append("none")
                elif isinstance(number, str):
                    row.append(number)
                else:
                    row.append(f"{number * scale:.{decimals}f}")
            rows.append(row)
        out += [bench, "~" * len(bench), "", simple_table(["Figure"] + corners, rows)]
    return "\n".join(out)


def cpu_table(cpu):
    benches = [b for b in KEY if any((b, c) in cpu for c in CORNERS)]
    corners = [c for c in CORNERS if any((b, c) in cpu for b in benches)]
    rows = [[bench] + [f"{cpu[(bench, c)]:.0f}" if (bench, c) in cpu else "not run" for c in corners]
            for bench in benches]
    rows.append(["all"] + [f"{sum(cpu.get((b, c), 0) for b in benches):.0f}" for c in corners])
    return simple_table(["Bench"] + corners, rows)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default="build/signoff")
    parser.add_argument("--csv", default="build/crossed/figures.csv")
    parser.add_argument("--rst", action="store_true")
    args = parser.parse_args()
    runs, cpu = collect(args.root, Path(args.csv).parent)
    with open(args.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("bench", "corner", "figure", "value"))
        for (bench, corner), found in sorted(runs.items()):
            writer.writerows((bench, corner, name, v) for name, v in found.items())
            writer.writerow((bench, corner, "cpu_s", cpu[(bench, corner)]))
    if args.rst:
        print(verdicts(runs))
        print(cpu_table(cpu))
        print(tables(runs))


if __name__ == "__main__":
    main()
