"""Writes standins/*.sp: behavioural stand-ins of the lane's four levels, for the development deck only."""

from pathlib import Path

VDD = 1.8
DIGITAL = f"""
.model sa_adc adc_bridge(in_low={VDD / 2 - 0.01} in_high={VDD / 2 + 0.01} rise_delay=1e-12 fall_delay=1e-12)
.model sa_dac dac_bridge(out_low=0 out_high={VDD} t_rise=20e-12 t_fall=20e-12)
.model sa_dff d_dff(clk_delay=30e-12 set_delay=30e-12 reset_delay=30e-12 rise_delay=5e-12 fall_delay=5e-12)
.model sa_inv d_inverter(rise_delay=5e-12 fall_delay=5e-12)
"""


def bus(name, width):
    return " ".join(f"{name}{index}" for index in reversed(range(width)))


def frontend():
    codes = f"{bus('ctle', 4)} {bus('ctle_b', 4)} {bus('vga', 3)} {bus('vga_b', 3)}"
    return f"""
.subckt frontend pad out_p out_n {codes} fast limit vcm iref vdd vss
vsense pad padx 0
rin padx vbias 200
vbias vbias vss 0.9
bsignal raw vss V = 0.9 - 4000 * (i(vsense) - {{iph_avg}})
rpole raw out_n 1k
cpole out_n vss 0.1p
vref out_p vss 0.9
vcm vcm vss 0.9
rlimit limit vss 1meg
riref iref vss 10k
.ends
"""


def samplers():
    clocks = [f"clk_{kind}{index}" for kind in "de" for index in range(4)]
    outputs = [f"q_{kind}{index}" for kind in "de" for index in range(4)]
    trims = " ".join(f"sign_b_{kind}{index} " + " ".join(f"lvl_{kind}{index}_{bit}" for bit in reversed(range(5)))
                     for kind in "de" for index in range(4))
    slices = " ".join(" ".join(f"slice_{dac}_{bit}" for bit in reversed(range(5))) + f" slice_sign_b_{dac}" for dac in "ab")
    lines = [f".subckt samplers in_p in_n {' '.join(clocks)} cal vcm {' '.join(outputs)} {trims} {slices} vdd vss"]
    lines.append(f"bdecide sign vss V = {VDD} * (v(in_p) > v(in_n))")
    lines.append("adecide [sign] [dsign] sa_adc")
    for clock, output in zip(clocks, outputs):
        lines.append(f"aclk_{clock} [{clock}] [d{clock}] sa_adc")
        lines.append(f"ahold_{output} dsign d{clock} NULL NULL d{output} NULL sa_dff")
        lines.append(f"aout_{output} [d{output}] [{output}] sa_dac")
    lines.append(".ends")
    return "\n" + "\n".join(lines) + "\n"


def clocking():
    ports = " ".join(f"ck{index}" for index in range(8))
    data, edge = ([f"{bus(prefix + line, width)} {bus(prefix + line + '_b', width)}"
                   for line, width in (("sel_even", 4), ("sel_odd", 4), ("weight", 16))] for prefix in "de")
    data, edge = " ".join(data), " ".join(edge)
    lines = [f".subckt clocking vdd vss {ports} {data} {edge} clk_d0 clk_d1 clk_d2 clk_d3 clk_e0 clk_e1 clk_e2 clk_e3 clk_rt clk_rt_b"]
    for index in range(8):
        lines += [f"rslow{index} ck{index} slow{index} 2k", f"cslow{index} slow{index} vss 0.1p"]
    for name, prefix, rotate, outputs in (("pi0", "d", 0, ("clk_d0", "clk_d2")), ("pi1", "d", 2, ("clk_d1", "clk_d3")),
                                          ("pi2", "e", 0, ("clk_e0", "clk_e2")), ("pi3", "e", 2, ("clk_e1", "clk_e3"))):
        even = " + ".join(f"v({prefix}sel_even{i}) * v(slow{(2 * i + rotate) % 8})" for i in range(4))
        odd = " + ".join(f"v({prefix}sel_odd{i}) * v(slow{(2 * i + 1 + rotate) % 8})" for i in range(4))
        weight = " + ".join(f"v({prefix}weight{j})" for j in range(16))
        lines.append(f"b{name}_mix {name}_mix vss V = (({even}) * (1 - ({weight}) / {16 * VDD}) + ({odd}) * ({weight}) / {16 * VDD}) / {VDD}")
        lines.append(f"b{name}_p {name}_p vss V = {VDD / 2} * (1 + tanh(40 * (v({name}_mix) - {VDD / 2})))")
        lines.append(f"b{name}_n {name}_n vss V = {VDD} - v({name}_p)")
        lines += [f"r{name}_p {name}_p {outputs[0]} 100", f"c{name}_p {outputs[0]} vss 0.1p"]
        lines += [f"r{name}_n {name}_n {outputs[1]} 100", f"c{name}_n {outputs[1]} vss 0.1p"]
    lines += ["rrt clk_d0 clk_rt 1", "rrt_b clk_d2 clk_rt_b 1", ".ends"]
    return "\n" + "\n".join(lines) + "\n"


def deserializer():
    inputs = [f"q_{kind}{index}" for kind in "de" for index in range(4)]
    lines = [f".subckt deserializer {' '.join(inputs)} clk_rt clk_rt_b rst {bus('data', 16)} {bus('edge', 16)} word_clk vdd vss"]
    lines += ["aclocks [clk_rt clk_rt_b rst] [drt drt_b drst] sa_adc",
              "adiv2 ndiv2 drt NULL drst ddiv2 ndiv2 sa_dff",
              "adiv4 ndiv4 ddiv2 NULL drst ddiv4 ndiv4 sa_dff",
              "adiv4_b ddiv4 ddiv4_b sa_inv",
              "aword [ddiv4] [word_clk] sa_dac"]
    # edge of clk_rt that retimes each stream, and the extra stage that lines it up
    retime = {"d0": ("drt_b", 1), "d1": ("drt", 0), "d2": ("drt", 0), "d3": ("drt_b", 0),
              "e0": ("drt_b", 1), "e1": ("drt", 0), "e2": ("drt", 0), "e3": ("drt_b", 0)}
    for kind, outputs in (("d", "data"), ("e", "edge")):
        for index in range(4):
            source = f"q_{kind}{index}"
            clock, extra = retime[f"{kind}{index}"]
            lines.append(f"ain_{source} [{source}] [d{source}] sa_adc")
            lines.append(f"art_{source} d{source} {clock} NULL NULL r{source} NULL sa_dff")
            previous = f"r{source}"
            if extra:
                lines.append(f"aex_{source} {previous} drt NULL NULL x{source} NULL sa_dff")
                previous = f"x{source}"
            for stage in range(4):
                lines.append(f"ash{stage}_{source} {previous} drt NULL NULL s{stage}_{source} NULL sa_dff")
                previous = f"s{stage}_{source}"
            for slot in range(4):
                bit = 4 * slot + index
                lines.append(f"ald{slot}_{source} s{3 - slot}_{source} ddiv4_b NULL NULL o{bit}_{kind} NULL sa_dff")
                lines.append(f"aout{slot}_{source} [o{bit}_{kind}] [{outputs}{bit}] sa_dac")
    lines.append(".ends")
    return "\n" + "\n".join(lines) + "\n"


if __name__ == "__main__":
    folder = Path(__file__).with_name("standins")
    folder.mkdir(exist_ok=True)
    head = "* Behavioural stand-in, development deck only; written by dev/standins.py\n"
    for name, text in (("models", DIGITAL), ("frontend", frontend()), ("samplers", samplers()),
                       ("clocking", clocking()), ("deserializer", deserializer())):
        (folder / f"{name}.sp").write_text(head + text)
