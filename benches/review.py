#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# review.py           Calibration and settling runs outside CI
# ------------------------------------------------------------------------------

import re
import sys

import calibration
import common
import response

INN_LOW = 0.5
INN_HIGH = 0.7
SETTLE_AFTER_S = 1e-3
SETTLE_STOP_S = 5.5e-3
Y_NODE = "xdut.xchannel.xhp.y"
HP_NODE = "xdut.xchannel.hp"
Y_START_S = 1e-6


def with_inn(lines, inn):
    """The calibration deck with inn, inp and vcal moved together to inn."""
    vcal = inn + (common.VCAL - common.INN)
    moved = {"inn": (common.INN, inn), "inp": (common.INN, inn), "vcal": (common.VCAL, vcal)}
    out, seen = [], set()
    for line in lines:
        fields = line.split()
        net = fields[1].removesuffix("_src") if len(fields) > 1 and fields[0][:1] in "vb" else None
        if net in moved and fields[0][1:] == net:
            old, new = moved[net]
            pattern = r"(?<![\d.])" + re.escape(str(old)) + r"(?![\d])"
            line, count = re.subn(pattern, f"{new:.6g}", line)
            if count != 1:
                raise common.BenchError(f"level {old} not found once in source line: {line}")
            seen.add(net)
        out.append(line)
    missing = set(moved) - seen
    if missing:
        raise common.BenchError("calibration deck has no source for " + ", ".join(sorted(missing)))
    return out


def netlist_part(lines):
    """The calibration deck up to its control block."""
    if ".control" not in lines:
        raise common.BenchError("calibration deck has no control block")
    return lines[:lines.index(".control")]


def seeds():
    env = common.environment()
    code, t_done_ms = common.calibrate(env, "review_seed")
    calibrated = response.response(env, code, "review_seed_ac")
    common.print_figures({"code": code, "t_done_ms": t_done_ms, "f_lp_hz": calibrated["f_lp_hz"]})
    return 0


def inn_range():
    env = common.environment()
    figures = {}
    for label, inn in (("inn_low", INN_LOW), ("inn_high", INN_HIGH)):
        name = f"review_{label}"
        found = common.run_power_up(env, name, with_inn(common.calibration_deck(env), inn))
        if "t_done_ms" not in found:
            raise common.BenchError(f"{name}: done never rose")
        figures[f"code_{label}"] = common.code_from(found, env["DVDD"])
        figures[f"t_done_{label}_ms"] = found["t_done_ms"]
    figures["reruns"] = len(common.RERUNS)
    common.print_figures(figures)
    return 0


def settle_deck(env, y_start, supplies_up=False):
    """The whole top from y at y_start; with supplies_up, avdd and dvdd stand at their levels from 0 s.

    y cannot stand at avdd while avdd ramps from 0 V, so the start from the
    upper rail has both supplies up at the first step.
    """
    half = env["DVDD"] / 2
    supplies = dict(avdd=f"{env['VDD']:g}", dvdd=f"{env['DVDD']:g}") if supplies_up else {}
    lines = netlist_part(common.calibration_deck(env, whole=True, **supplies))
    lines += [
        f".ic v({Y_NODE})={y_start:.6g}",
        ".control",
        f"set xtrtol={common.CALIBRATION_TRTOL}",
        f"save v(done) v(inn) v({HP_NODE}) v({Y_NODE})",
        f"tran 1u {SETTLE_STOP_S} uic",
        f"meas tran t_done_s when v(done)={half} rise=1",
        f"let t_settle = t_done_s + {SETTLE_AFTER_S}",
        f"meas tran hp_done_v find v({HP_NODE}) at=$&t_done_s",
        f"meas tran hp_settle_v find v({HP_NODE}) at=$&t_settle",
        "meas tran inn_settle_v find v(inn) at=$&t_settle",
        f"meas tran y_done_v find v({Y_NODE}) at=$&t_done_s",
        f"meas tran y_start_v find v({Y_NODE}) at={Y_START_S}",
        "let t_done_ms = (t_done_s - %g) * 1e3" % common.EN_AT,
        "let hp_inn_mv = (hp_settle_v - inn_settle_v) * 1e3",
        "let hp_inn_done_mv = (hp_done_v - inn_settle_v) * 1e3",
        "let y_inn_done_mv = (y_done_v - inn_settle_v) * 1e3",
        "print t_done_ms hp_inn_mv hp_inn_done_mv y_inn_done_mv y_start_v",
        ".endc",
        ".end",
    ]
    return lines


def settle():
    env = common.environment()
    figures = {}
    for label, y_start, supplies_up in (("y_low", 0.0, False), ("y_high", env["VDD"], True)):
        name = f"review_settle_{label}"
        found = common.run(env, name, settle_deck(env, y_start, supplies_up))
        for key in ("t_done_ms", "hp_inn_mv", "hp_inn_done_mv", "y_inn_done_mv", "y_start_v"):
            if key not in found:
                raise common.BenchError(f"{name}: {key} not printed")
            stem, unit = key.rsplit("_", 1)
            figures[f"{stem}_{label}_{unit}"] = found[key]
    common.print_figures(figures)
    return 0


WHOLE_SCENARIOS = ("avdd_last", "en_pulse")


def whole():
    """Supply-ramp and enable-pulse sequences on the loop and on the whole top."""
    env = common.environment()
    scenarios = calibration.scenarios(env)
    figures = {}
    for name in WHOLE_SCENARIOS:
        for label, whole_top in (("loop", False), ("whole", True)):
            code, t_done_ms = common.calibrate(env, f"review_{name}_{label}", whole=whole_top, **scenarios[name])
            figures[f"code_{name}_{label}"] = code
            figures[f"t_done_{name}_{label}_ms"] = t_done_ms
    figures["reruns"] = len(common.RERUNS)
    common.print_figures(figures)
    return 0


RUNS = {"seeds": seeds, "inn": inn_range, "settle": settle, "whole": whole}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in RUNS:
        raise common.BenchError("usage: review.py " + "|".join(RUNS))
    return RUNS[sys.argv[1]]()


if __name__ == "__main__":
    common.guard("review", main)
