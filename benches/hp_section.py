#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# hp_section.py       Highpass corner, multiplier ratio and tail headroom
# ------------------------------------------------------------------------------

import os

import common

# ---- DC states: name, inn, inp - inn
STATES = [
    ("0mv", 0.6, 0.0),
    ("m5mv", 0.6, -5e-3),
    ("p5mv", 0.6, 5e-3),
    ("inn_lo", 0.5, -5e-3),
    ("inn_hi", 0.7, 5e-3),
]

# ---- states whose DC levels are printed
LEVEL_STATES = ("inn_lo", "inn_hi")

# ---- release of each state, as in the channel
Y_RELEASE_S = 20e-6
HP_RELEASE_S = 320e-6
SETTLE_S = 360e-6


def names(env):
    """Nets probed inside the section, as the schematic or the extraction names them."""
    with open(env["NETLIST"]) as handle:
        netlist = handle.read().lower()
    start = netlist.find(".subckt hp_section ")
    if start < 0:
        raise common.BenchError("no hp_section in the netlist")
    section = netlist[start:netlist.find(".ends", start)]
    extracted = " xb_tail" in section
    blocks = [f".include {os.path.join(common.ROOT, 'spice', cell + '.spice')}"
              for cell in ("bias", "dac") if f".subckt {cell} " not in netlist]
    return ("xhp.xb_tail" if extracted else "xhp.xb.tail"), blocks


def fixture(env, inn, offset_v, yrel, hprel, tail, blocks):
    """Section, its bias block and DAC at mid code, and its next stage.

    Ground is at inn and every source stands on vss, as in the held channel's
    decks, so that the shunt on the string's nodes bleeds nothing.
    """
    return common.includes(env, []) + blocks + [
        "* ---- ground at inn",
        f"vground vss  0   dc {-inn:g}",
        "",
        "* ---- input, inp - inn set by vdiff, both through 1 kohm",
        f"vinn    sn   vss dc {inn}",
        f"vdiff   sp   sn  dc {offset_v} ac 1",
        "rinp    sp   inp 1k",
        "rinn    sn   inn 1k",
        "",
        "* ---- bias block and DAC at mid code, as in the channel",
        "xbias   avdd vbias_a vbias_b vbn_dac ready avdd vss bias",
        "xdac    vss vss vss vss vss avdd avdd vbn_dac vtail avdd vss dac",
        "",
        "* ---- section",
        f"vyrel   yrel  vss {yrel}",
        f"vhprel  hprel vss {hprel}",
        "xhp     inp inn hp vbias_a vbias_b yrel hprel avdd vss hp_section",
        "",
        "* ---- next stage, the lossy integrator's four input units with their output held",
        *[f"xl{unit}     hp  inn lo  vtail avdd vss ota" for unit in range(1, 5)],
        "vlo     lo  sn  dc 0",
        "",
        "* ---- Nb tail copy at the same gate, source and drain voltages",
        "xcopy_b dcopy_b vbias_b avdd avdd sg13_hv_pmos w=1u l=20u",
        f"bcopy_b dcopy_b vss v = v({tail}) - v(vss)",
    ]


def settle_deck(env, tag, inn, offset_v, tail, blocks):
    """y tied to hp and hp to inn, then both released, as in the channel.

    With both switches on, the operating point is that of plain followers
    and converges; the transient then carries y and hp to their DC levels.
    """
    vdd = env["VDD"]
    lines = [f"* Logvane highpass section release at {env['CORNER']}, state {tag}"]
    lines += fixture(env, inn, offset_v, common.ramp(Y_RELEASE_S, vdd), common.ramp(HP_RELEASE_S, vdd),
                     tail, blocks)
    lines += [
        f"vavdd   avdd vss {vdd}",
        f".options method=gear reltol=1e-4 abstol=1e-9 vntol=1e-4 rshunt={common.OP_SHUNT_OHM:g} klu",
        ".control",
        f"tran 10u {SETTLE_S} {SETTLE_S - 20e-6} 10u",
        "set filetype=ascii",
        f"write settle_{tag}.raw all",
        ".endc",
        ".end",
    ]
    return lines


def response_deck(env, tag, inn, offset_v, tail, blocks, nodeset, levels):
    """AC response of one state after its DC levels; with levels, the tail's too."""
    vdd = env["VDD"]
    lines = [f"* Logvane highpass section at {env['CORNER']}, state {tag}"]
    lines += fixture(env, inn, offset_v, vdd, vdd, tail, blocks)
    lines += [
        f"vavdd   avdd vss {vdd}",
        f".include {nodeset}",
        # KLU found this operating point only by gmin stepping, in three times
        # the time that the default solver takes by Newton
        f".options method=gear reltol=1e-4 abstol=1e-9 vntol=1e-4 rshunt={common.OP_SHUNT_OHM:g}",
        ".control",
        "op",
        "let hp_inn_uv = 1e6 * (v(hp) - v(inn))",
        "let y_inn_mv = 1e3 * (v(xhp.y) - v(inn))",
        "print hp_inn_uv y_inn_mv",
    ]
    if levels:
        lines += [
            "let tail_b_margin_v = abs(@n.xcopy_b.nsg13_hv_pmos[vds]) - abs(@n.xcopy_b.nsg13_hv_pmos[vdss])",
            "let y_offset_mv = (v(xhp.y) - v(hp)) * 1e3",
            f"let vsg_b_v = v({tail}) - v(hp)",
            "let y_v = v(xhp.y) - v(vss)",
            "print tail_b_margin_v y_offset_mv vsg_b_v y_v",
        ]
    lines += [
        "ac dec 20 0.5 200",
        "let h = mag(v(hp) - v(inn))",
        "meas ac h100 find h at=100",
        "let h3 = h100 / sqrt(2)",
        "meas ac f_hp_hz when h=$&h3 rise=1",
        "let kr = mag((v(xhp.y) - v(hp)) / (v(inp) - v(hp)))",
        "meas ac k_ratio find kr at=100",
        ".endc",
        ".end",
    ]
    return lines


def state(env, tag, inn, offset_v, tail, blocks):
    common.run(env, f"settle_{tag}", settle_deck(env, tag, inn, offset_v, tail, blocks))
    nodeset = common.nodeset_from(os.path.join(env["DIR"], f"settle_{tag}.raw"))

    name = f"response_{tag}"
    levels = tag in LEVEL_STATES
    found = common.run(env, name, response_deck(env, tag, inn, offset_v, tail, blocks, nodeset, levels))
    expected = ["f_hp_hz", "k_ratio", "hp_inn_uv", "y_inn_mv"] + (["tail_b_margin_v", "y_offset_mv", "vsg_b_v", "y_v"] if levels else [])
    missing = [key for key in expected if key not in found]
    if missing:
        raise common.BenchError(f"{name}: no figure {', '.join(missing)}")
    return found


def main():
    env = common.environment()
    tail, blocks = names(env)
    results = {tag: state(env, tag, inn, offset_v, tail, blocks) for tag, inn, offset_v in STATES}

    # every state's corner is judged under the one name
    for tag, _, _ in STATES:
        print(f"f_hp_hz = {results[tag]['f_hp_hz']:.6g}")
    figures = {f"f_hp_{tag}_hz": results[tag]["f_hp_hz"] for tag, _, _ in STATES}
    figures["k_ratio"] = results["0mv"]["k_ratio"]
    figures["k_ratio_inn_lo"] = results["inn_lo"]["k_ratio"]
    figures["k_ratio_inn_hi"] = results["inn_hi"]["k_ratio"]
    figures["y_inn_lo_v"] = results["inn_lo"]["y_v"]
    figures["tail_b_margin_v"] = results["inn_hi"]["tail_b_margin_v"]
    figures["y_offset_mv"] = results["inn_hi"]["y_offset_mv"]
    figures["vsg_b_v"] = results["inn_hi"]["vsg_b_v"]
    for tag, _, _ in STATES:
        figures[f"hp_inn_{tag}_uv"] = results[tag]["hp_inn_uv"]
        figures[f"y_inn_{tag}_mv"] = results[tag]["y_inn_mv"]
    common.print_figures(figures)
    return 0


if __name__ == "__main__":
    common.guard("hp_section", main)
