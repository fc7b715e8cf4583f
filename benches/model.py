#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py            Channel model against the transistors' lowpass corner
# ------------------------------------------------------------------------------

import json
import math
import os
import re
import resource
import sys

import common
import response

sys.path.insert(0, os.path.join(common.ROOT, "model"))
import channel  # noqa: E402

SEARCH_CODE = 1 << (common.CODE_BITS - 1)
DAC_CODES = (0, 16, 32, 48, 63)
G_HZ = 100.0
CAP_HZ = 10e3
SWEEP_V = 0.4
SWEEP_STEP_V = 4e-3
OUTPUT_SWEEP_V = (-0.6, 1.2, 20e-3)
NOISE_SWEEP = "dec 10 1 10k"
OUT_LOAD_F = 100e-15
INJECT_A = 1e-6
COMPARATOR_AC_V = 1e-3
RAMP_LEVELS = (0.0, 0.1, 0.15, 0.2)
EDGE_S = 10e-9
TRIAL_START_S = 20e-6

# ---- highpass string, as drawn
R_SEGMENTS = 89
R_SEGMENT = "w=0.5u l=190u b=0"

# ---- the search's trial, in clock periods from its start
AZ_FROM, AZ_TO = 1, 4
RESET_TO = 5
STROBE_AT = 11
TRIAL_PERIODS = 12
# the reset switch's step is read after its charge has settled
RELEASE_READ_S = 2e-6

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}

# ---- units of the fixtures: name, tail line
SEARCH_UNITS = (("na", "vbias_a"), ("nb", "vbias_b"), ("search", "vtail"))
CODE_UNITS = (("integrator", "vtail"),)


# ==============================================================================
# ---- netlist capacitances
# ==============================================================================

def spice_number(text):
    """A SPICE value such as 57.7u, 10f, 1meg or 1.96e-15."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise common.BenchError(f"unreadable SPICE value {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subckt_lines(text, name):
    """Lines of one subcircuit, continuations joined, comments dropped, in lower case."""
    lines, inside, found = [], False, False
    for raw in re.sub(r"\n\+", " ", text.lower()).splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            inside, found = True, True
        elif inside and fields[0] == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    if not found:
        raise common.BenchError(f"no subcircuit {name} in the netlist")
    return lines


def capacitors(lines):
    """(node, node, farads or None, MIM geometry or None) for every capacitor of a subcircuit."""
    found = []
    for line in lines:
        fields = line.split()
        if fields[0].startswith("c") and len(fields) >= 4:
            found.append((fields[1], fields[2], spice_number(fields[3]), None))
        elif fields[0].startswith("x") and "cap_cmim" in fields[1:]:
            nodes = fields[1:fields.index("cap_cmim")]
            params = dict(field.split("=", 1) for field in fields if "=" in field)
            if len(nodes) != 2 or "w" not in params or "l" not in params:
                raise common.BenchError(f"unreadable MIM capacitor: {line}")
            found.append((nodes[0], nodes[1], None, (spice_number(params["w"]), spice_number(params["l"]))))
    return found


def between(caps, first, second, mim_values):
    """Farads from first to second, or from first to any other net where second is None."""
    total = 0.0
    for a, b, value, geometry in caps:
        if first not in (a, b):
            continue
        other = b if a == first else a
        if (second is None and other not in excluded(first)) or other == second:
            total += value if geometry is None else mim_values[geometry]
    return total


def excluded(first):
    # the multiplied capacitor is counted on its own, never as y's or hp's load
    return {"y": {"hp", "y"}, "hp": {"y", "hp"}}.get(first, {first})


def plain(caps, node):
    return sum(value for a, b, value, geometry in caps if geometry is None and node in (a, b))


def mim(caps, first, second, mim_values):
    return sum(mim_values[geometry] for a, b, _, geometry in caps
               if geometry is not None and {a, b} == {first, second})


def netlist_capacitors(env):
    """Capacitors of the section, replica, integrators and channel wiring, by cell."""
    with open(env["NETLIST"]) as handle:
        netlist = handle.read()
    cells = {name: capacitors(subckt_lines(netlist, name)) for name in ("hp_section", "replica")}
    for name in ("lossy_integrator", "lossless_integrator", "channel"):
        with open(os.path.join(common.ROOT, "spice", f"{name}.spice")) as handle:
            cells[name] = capacitors(subckt_lines(handle.read(), name))
    return cells


def geometries(cells):
    return sorted({geometry for caps in cells.values() for *_, geometry in caps if geometry is not None})


def capacitances(cells, mim_values, vrep_node, comparator):
    section, replica = cells["hp_section"], cells["replica"]
    lossy, lossless, top = cells["lossy_integrator"], cells["lossless_integrator"], cells["channel"]
    return {
        "c_multiplied": between(section, "y", "hp", mim_values),
        "c_y": between(section, "y", None, mim_values),
        "c_hp": between(section, "hp", None, mim_values) + plain(top, "hp"),
        "c1": mim(lossy, "out", "inn", mim_values),
        "c2": mim(lossless, "out", "inn", mim_values),
        "lp_wire": plain(lossy, "out") + plain(top, "lp"),
        "out_wire": plain(lossless, "out"),
        "out_load": OUT_LOAD_F,
        "cr": mim(replica, "vrep", "inn", mim_values),
        "c_az": mim(replica, "ninm", "inn", mim_values),
        "vrep_node": vrep_node,
        "nout_wire": plain(replica, "nout"),
        "ninm_wire": plain(replica, "ninm"),
        # the comparator's input capacitance over the ramp from inn to vcal, as charge over swing
        "comparator_ramp": float(common.measure.np.trapezoid(comparator, RAMP_LEVELS) / RAMP_LEVELS[-1]),
    }


# ==============================================================================
# ---- decks
# ==============================================================================

def supplies(env, stiff_inn=False, vcal_step_v=common.VCAL - common.INN):
    inn = [f"vinn    inn_src 0 {common.INN}", "rinn    inn_src inn 1k"]
    if stiff_inn:
        inn = [f"vinn    inn 0 {common.INN}"]
    return [
        "* ---- supplies, references and enable through 1 kohm",
        f"vavdd   avdd    0 {env['VDD']}",
        f"vdvdd   dvdd    0 {env['DVDD']}",
        *inn,
        f"vcal    cal_src 0 {common.INN + vcal_step_v:.6g}",
        "rcal    cal_src vcal 1k",
        f"ven     en_src  0 {env['VDD']}",
        "ren     en_src  en 1k",
        f"vref    ref     0 {common.INN}",
    ]


def bias_and_dac(env, code_lines):
    lines = ["* ---- bias block and DAC",
             "xbias   en vbias_a vbias_b vbn_dac ready avdd 0 bias",
             "xdac    code0 code1 code2 code3 code4 code5 en vbn_dac vtail avdd 0 dac"]
    return lines + code_lines


def static_code(env, code):
    return [f"vcode{bit}  code{bit} 0 {env['VDD'] if (code >> bit) & 1 else 0}" for bit in range(common.CODE_BITS)]


def unit_fixture(name, tail):
    """A unit with its output held at inn, its output current sensed by a noiseless 1 Mohm transresistance."""
    return [
        f"* ---- unit {name} on {tail}",
        f"vp{name}  p{name}_src dsum dc 0 ac 0",
        f"rp{name}  p{name}_src p{name} 1k",
        f"vm{name}  m{name}_src ref dc 0 ac 0",
        f"rm{name}  m{name}_src m{name} 1k",
        f"vo{name}  o{name} osum dc 0 ac 0",
        f"x{name}   p{name} m{name} o{name} {tail} avdd 0 ota",
        f"hs{name}  s{name} 0 vo{name} 1e6",
    ]


def sweeps_and_noise(units, deck):
    """Control lines: the units' current against input and output level, then their noise one at a time."""
    names = [name for name, _ in units]
    lines = [f"dc vdiff {-SWEEP_V} {SWEEP_V} {SWEEP_STEP_V}",
             f"wrdata {deck}_curves.txt " + " ".join(f"i(vo{name})" for name in names),
             f"dc vsweep {OUTPUT_SWEEP_V[0]} {OUTPUT_SWEEP_V[1]} {OUTPUT_SWEEP_V[2]}",
             f"wrdata {deck}_outputs.txt " + " ".join(f"i(vo{name})" for name in names)]
    lines += [f"alter vo{name} ac = 0" for name in names]
    for name in names:
        lines += [f"alter vp{other} ac = {1 if other == name else 0}" for other in names]
        lines += [f"noise v(s{name}) vp{name} {NOISE_SWEEP}", "setplot previous",
                  f"wrdata {deck}_noise_{name}.txt inoise_spectrum"]
    return lines


def small_signal(units, extra_ac_on=(), extra_ac_off=(), extra_lets=()):
    """Control lines: each unit's admittances from inp, from inm and at its output.

    g is read at 100 Hz. The capacitances and the transconductances'
    imaginary parts, over omega, are read at 10 kHz.
    """
    names = [name for name, _ in units]
    omega = f"{2 * math.pi * CAP_HZ:.9g}"
    analysis = f"ac dec 1 {G_HZ:g} {CAP_HZ:g}"
    lines = [f"alter vp{name} ac = 1" for name in names] + list(extra_ac_on) + [analysis]
    for name in names:
        lines += [f"let g_{name} = real(i(vo{name})[0])",
                  f"let bp_{name} = imag(i(vo{name})[2]) / {omega}",
                  f"let cin_{name} = -imag(i(vp{name})[2]) / {omega}",
                  f"let cc_{name} = imag(i(vm{name})[2]) / {omega}",
                  f"print g_{name} bp_{name} cin_{name} cc_{name}"]
    lines += list(extra_lets) + list(extra_ac_off)
    lines += [f"alter vp{name} ac = 0" for name in names] + [f"alter vm{name} ac = 1" for name in names]
    lines.append(analysis)
    for name in names:
        lines += [f"let gm_{name} = -real(i(vo{name})[0])",
                  f"let bm_{name} = imag(i(vo{name})[2]) / {omega}",
                  f"print gm_{name} bm_{name}"]
    lines += [f"alter vm{name} ac = 0" for name in names] + [f"alter vo{name} ac = 1" for name in names]
    lines.append(analysis)
    for name in names:
        lines += [f"let go_{name} = -real(i(vo{name})[0])",
                  f"let cout_{name} = -imag(i(vo{name})[2]) / {omega}",
                  f"print go_{name} cout_{name}"]
    return lines


def held_currents(units):
    lines = ["let ready_v = v(ready)", "print ready_v"]
    for name, _ in units:
        lines += [f"let i0_{name} = i(vo{name})", f"print i0_{name}"]
    return lines


def fixture_sources():
    return ["* ---- swept input difference and output level of every unit",
            "vdiff   dsum ref dc 0",
            "vsweep  osum ref dc 0"]


def blocks_deck(env, shapes):
    """Bias block, DAC at mid code, the search's units, the replica's node, comparator, MIM and rhigh."""
    omega = 2 * math.pi * CAP_HZ
    lines = [f"* Logvane model blocks at {env['CORNER']}"] + common.includes(env, [])
    # inn stands without its 1 kohm here, because the current that measures
    # vrep's capacitance returns to inn through the reset switch
    lines += supplies(env, stiff_inn=True) + bias_and_dac(env, static_code(env, SEARCH_CODE)) + fixture_sources()
    for name, tail in SEARCH_UNITS:
        lines += unit_fixture(name, tail)
    lines += [
        "* ---- replica in reset and auto-zero",
        f"vazh    az_h     0 {env['VDD']}",
        f"vrsth   rst_h    0 {env['VDD']}",
        f"vcalh   cal_h    0 {env['VDD']}",
        "vstbh   strobe_h 0 0",
        "xrep    vcal inn vrep vtail az_h rst_h cal_h avdd 0 replica",
        "iinj    0 vrep dc 0 ac 0",
        "* ---- comparator, its input stepped from inn to vcal, and its output shifter",
        "vcmpin  cmpin vcal dc 0 ac 0",
        "xcmpo   cmpin vcal strobe_h cal_h vbias_a cmpo_h avdd 0 comparator",
        "xlscm   cmpo_h cmpo dvdd 0 ls_down",
        "* ---- one rhigh segment of the string at inn",
        f"vrhi    rhi 0 {common.INN + 5e-3}",
        f"vrlo    rlo 0 {common.INN - 5e-3}",
        f"xrseg   rhi rlo 0 rhigh {R_SEGMENT}",
        *wires(env),
        "* ---- one MIM capacitor of each size",
    ]
    for index, (w, l) in enumerate(shapes):
        lines += [f"vcap{index}  cap{index} 0 dc 0 ac 0", f"xcap{index}  cap{index} 0 cap_cmim w={w:.6g} l={l:.6g}"]
    lines += [".options method=gear reltol=1e-4 rshunt=1e13", ".control", "op"]
    lines += held_currents(SEARCH_UNITS)
    lines += ["let r_segment = 0.01 / (-i(vrhi))",
              "let preamp_dc = v(xcmpo.pa) - v(xcmpo.pb)",
              "let divider = (v(xrep.vs) - v(inn)) / (v(vcal) - v(inn))",
              "print r_segment preamp_dc divider"]
    # small excitations keep the replica's and comparator's nodes from stirring the bias lines
    cap_on = [f"alter vcap{index} ac = 1" for index in range(len(shapes))]
    cap_on += [f"alter iinj ac = {INJECT_A:g}", f"alter vcmpin ac = {COMPARATOR_AC_V:g}"]
    cap_off = [f"alter vcap{index} ac = 0" for index in range(len(shapes))]
    cap_off += ["alter iinj ac = 0", "alter vcmpin ac = 0"]
    cap_lets = [f"let cap{index} = -imag(i(vcap{index})[2]) / {omega:.9g}" for index in range(len(shapes))]
    cap_lets += [f"print cap{index}" for index in range(len(shapes))]
    cap_lets += [f"let c_vrep = imag({INJECT_A:g} / v(vrep)[2]) / {omega:.9g}",
                 f"let preamp_gain = real(v(xcmpo.pa)[0] - v(xcmpo.pb)[0]) / {COMPARATOR_AC_V:g}",
                 "let preamp_ac = v(xcmpo.pa)[2] - v(xcmpo.pb)[2]",
                 f"let preamp_delay = -imag(preamp_ac) / real(preamp_ac) / {omega:.9g}",
                 "print c_vrep preamp_gain preamp_delay"]
    lines += small_signal(SEARCH_UNITS, cap_on, cap_off, cap_lets)
    lines += sweeps_and_noise(SEARCH_UNITS, "model_blocks")

    # ---- the comparator's input along the replica's ramp, from inn to vcal
    for index, level in enumerate(RAMP_LEVELS):
        lines += [f"alter vcmpin dc = {level - (common.VCAL - common.INN):.6g}",
                  f"alter vcmpin ac = {COMPARATOR_AC_V:g}", f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
                  f"let c_comparator{index} = -imag(i(vcmpin)) / {COMPARATOR_AC_V:g} / {omega:.9g}",
                  f"print c_comparator{index}"]
    return lines + [".endc", ".end"]


def dac_deck(env):
    """The search's unit on the DAC, its g at 100 Hz and b at 10 kHz at each fitted code."""
    lines = [f"* Logvane model DAC codes at {env['CORNER']}"] + common.includes(env, [])
    lines += supplies(env) + bias_and_dac(env, static_code(env, SEARCH_CODE)) + fixture_sources()
    lines += unit_fixture("search", "vtail")
    lines += [".options method=gear reltol=1e-4 rshunt=1e13", ".control", "op", *held_currents([("search", "vtail")]),
              "alter vpsearch ac = 1"]
    for code in DAC_CODES:
        for bit in range(common.CODE_BITS):
            lines.append(f"alter vcode{bit} dc = {env['VDD'] if (code >> bit) & 1 else 0}")
        lines += [f"ac lin 1 {G_HZ:g} {G_HZ:g}", f"let g_code{code} = real(i(vosearch))", f"print g_code{code}",
                  f"ac lin 1 {CAP_HZ:g} {CAP_HZ:g}",
                  f"let b_code{code} = imag(i(vosearch)) / {2 * math.pi * CAP_HZ:.9g}", f"print b_code{code}"]
    return lines + [".endc", ".end"]


def wires(env):
    """The channel's wire loads on vtail, vbias_a and vrep, from its netlist."""
    with open(os.path.join(common.ROOT, "spice", "channel.spice")) as handle:
        top = capacitors(subckt_lines(handle.read(), "channel"))
    return ["* ---- the channel's wire loads"] + [f"cw{node}  {node} 0 {plain(top, node):.6g}"
                                                  for node in ("vtail", "vbias_a", "vrep")]


def code_deck(env, code, lp_wire):
    """The integrator unit and the two integrators on the DAC at the code, no highpass section."""
    lines = [f"* Logvane model lowpass at {env['CORNER']}, code {code}"]
    lines += common.includes(env, ["lossy_integrator", "lossless_integrator"])
    lines += supplies(env) + bias_and_dac(env, static_code(env, code)) + fixture_sources()
    for name, tail in CODE_UNITS:
        lines += unit_fixture(name, tail)
    lines += [
        "* ---- lowpass part, hp driven through 1 kohm against inn",
        "vhp     hp_src inn dc 0 ac 0",
        "rhp     hp_src hp 1k",
        "xlossy  hp inn lp vtail avdd 0 lossy_integrator",
        "xlossless lp inn out vtail avdd 0 lossless_integrator",
        f"cwlp    lp 0 {lp_wire:.6g}",
        f"cout    out 0 {OUT_LOAD_F:.6g}",
        ".options method=gear reltol=1e-4 rshunt=1e13",
        ".control",
        "op",
    ]
    lines += held_currents(CODE_UNITS)
    lines += ["let out_offset_mv = 1e3 * (v(out) - v(inn))", "print out_offset_mv",
              "alter vhp ac = 1", "ac dec 40 10 20k", "let lowpass = v(out) - v(inn)",
              "wrdata lowpass.txt lowpass", "alter vhp ac = 0"]
    lines += small_signal(CODE_UNITS)
    lines += sweeps_and_noise(CODE_UNITS, "model_lowpass")
    return lines + [".endc", ".end"]


def pwl(start, changes, edge=EDGE_S):
    points, level = [(0.0, start)], start
    for time, value in changes:
        points += [(time, level), (time + edge, value)]
        level = value
    return "pwl(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


def trial_deck(env, codes, vcal_step_v=common.VCAL - common.INN):
    """The replica's trials in the search's timing from an auto-zeroed start, one a code.

    The comparator is the replica's load and is never strobed, as in the
    replica bench, so vrep - vcal is read at the strobe's time, and also
    RELEASE_READ_S after the reset's release.
    """
    period = 1 / common.CLOCK_HZ
    start = lambda trial: TRIAL_START_S + trial * TRIAL_PERIODS * period
    dvdd = env["DVDD"]
    az, rst, code_changes = [], [], {bit: [] for bit in range(common.CODE_BITS)}
    for trial, code in enumerate(codes):
        t = start(trial)
        # the first trial starts from the auto-zeroed operating point, as after the search's wait
        if trial == 0:
            az.append((t, 0.0))
        else:
            rst.append((t, dvdd))
            for bit in range(common.CODE_BITS):
                code_changes[bit].append((t, env["VDD"] * ((code >> bit) & 1)))
        az += [(t + AZ_FROM * period, dvdd), (t + AZ_TO * period, 0.0)]
        rst.append((t + RESET_TO * period, 0.0))
    lines = [f"* Logvane model replica trials at {env['CORNER']}, codes {' '.join(map(str, codes))}"]
    lines += common.includes(env, []) + supplies(env, vcal_step_v=vcal_step_v)
    code_lines = []
    for bit in range(common.CODE_BITS):
        code_lines += [f"vcode{bit}  code{bit}_s 0 {pwl(env['VDD'] * ((codes[0] >> bit) & 1), code_changes[bit])}",
                       f"rcode{bit}  code{bit}_s code{bit} 1k"]
    lines += bias_and_dac(env, code_lines)
    lines += [
        "* ---- gates of the channel's other units on the bias lines, three tail-sized gates a unit",
        "xla     0 vbias_a avdd avdd sg13_hv_pmos w=60u l=20u ng=60",
        "xlb     0 vbias_b avdd avdd sg13_hv_pmos w=3u   l=20u ng=3",
        "xlv     0 vtail   avdd avdd sg13_hv_pmos w=18u  l=20u ng=18",
        *wires(env),
        "* ---- search outputs at dvdd through 1 kohm into the up shifters",
        f"vcal_l  cal_l 0 {dvdd}",
        f"vaz_l   az_s 0 {pwl(dvdd, az)}",
        "raz_l   az_s az_l 1k",
        f"vrst_l  rst_s 0 {pwl(dvdd, rst)}",
        "rrst_l  rst_s rst_l 1k",
        "vstb_l  strobe_l 0 0",
        "xlscal  cal_l cal dvdd avdd 0 ls_up",
        "xlsaz   az_l az dvdd avdd 0 ls_up",
        "xlsrst  rst_l rst dvdd avdd 0 ls_up",
        "xlsstb  strobe_l strobe dvdd avdd 0 ls_up",
        "* ---- replica, comparator as its load",
        "xrep    vcal inn vrep vtail az rst cal avdd 0 replica",
        "xcmp    vrep vcal strobe cal vbias_a cmp_h avdd 0 comparator",
        "xlscm   cmp_h cmp dvdd 0 ls_down",
        ".options method=gear rshunt=1e13",
        ".control",
        "save v(vrep) v(vcal) v(ready)",
        f"tran 1u {start(len(codes) - 1) + STROBE_AT * period + 1e-6:.9g} 0 5u",
        "let ready_v = v(ready)[0]",
        "print ready_v",
    ]
    for trial in range(len(codes)):
        for name, at in (("trial", start(trial) + STROBE_AT * period),
                         ("release", start(trial) + RESET_TO * period + RELEASE_READ_S)):
            lines += [f"meas tran vrep_{name}{trial} find v(vrep) at={at:.9g}",
                      f"meas tran vcal_{name}{trial} find v(vcal) at={at:.9g}",
                      f"let {name}{trial}_mv = 1e3 * (vrep_{name}{trial} - vcal_{name}{trial})",
                      f"print {name}{trial}_mv"]
    return lines + [".endc", ".end"]


# ==============================================================================
# ---- readings
# ==============================================================================

def need(found, names, deck):
    missing = [name for name in names if name not in found]
    if missing:
        raise common.BenchError(f"{deck}: {', '.join(missing)} not printed")
    return [found[name] for name in names]


def check_ready(env, found, deck):
    if need(found, ["ready_v"], deck)[0] < env["VDD"] / 2:
        raise common.BenchError(f"{deck}: the bias block did not start (ready {found['ready_v']} V)")


def unit_records(env, found, units, deck):
    """Each unit's parameters from a deck's figures, curves and noise files."""
    folder = env["DIR"]
    count = len(units)
    curve = common.measure.read_columns(os.path.join(folder, f"{deck}_curves.txt"), 2 * count)
    output = common.measure.read_columns(os.path.join(folder, f"{deck}_outputs.txt"), 2 * count)
    records, fits = {}, {}
    for index, (name, _) in enumerate(units):
        g, bp, cin, cc, gm, bm, go, cout, i0 = need(
            found, [f"{key}_{name}" for key in ("g", "bp", "cin", "cc", "gm", "bm", "go", "cout", "i0")], deck)
        freq, density = common.measure.read_columns(os.path.join(folder, f"{deck}_noise_{name}.txt"), 2)
        white, flicker, exponent, error = channel.fit_noise(freq, density ** 2)
        records[name] = {
            "g_s": g, "g_minus_s": gm, "b_plus_f": bp, "b_minus_f": bm,
            "g_out_s": go, "c_in_f": cin, "c_couple_f": cc, "c_out_f": cout,
            # offset: the input difference at which the held output takes no current
            "offset_v": -i0 / g,
            "noise_white_v2hz": white, "noise_flicker_v2hz": flicker, "noise_exponent": exponent,
            "curve_vd_v": list(curve[0]), "curve_i_a": list(curve[2 * index + 1]),
            "output_v": list(output[0]), "output_i_a": list(output[2 * index + 1]),
        }
        fits[name] = error
    return records, fits


def run_seeded(env, name, lines):
    """Run a deck of many analyses from node sets of its own operating point.

    Every analysis of a deck solves its operating point again, and from no
    node set each took about 2 s of gmin stepping; from the first solution's
    node sets each converges by Newton.
    """
    control = lines.index(".control")
    raw = f"{name}_op.raw"
    common.run(env, f"{name}_op", lines[:control] + [".control", "op", "set filetype=ascii",
                                                      f"write {raw} all", ".endc", ".end"])
    nodeset = common.nodeset_from(os.path.join(env["DIR"], raw))
    return common.run(env, name, lines[:1] + [f".include {nodeset}"] + lines[1:])


def blocks(env):
    """Deck one: the search's parameters, and the section's and replica's passives."""
    cells = netlist_capacitors(env)
    shapes = geometries(cells)
    found = run_seeded(env, "model_blocks", blocks_deck(env, shapes))
    check_ready(env, found, "model_blocks")
    codes = common.run(env, "model_dac", dac_deck(env))
    check_ready(env, codes, "model_dac")
    mim_values = {shape: need(found, [f"cap{index}"], "model_blocks")[0] for index, shape in enumerate(shapes)}
    r_segment, preamp_dc, divider, c_vrep, preamp_gain, preamp_delay = need(
        found, ["r_segment", "preamp_dc", "divider", "c_vrep", "preamp_gain", "preamp_delay"], "model_blocks")
    comparator = need(found, [f"c_comparator{index}" for index in range(len(RAMP_LEVELS))], "model_blocks")
    units, fits = unit_records(env, found, SEARCH_UNITS, "model_blocks")
    g_codes = need(codes, [f"g_code{code}" for code in DAC_CODES], "model_dac")
    b_codes = need(codes, [f"b_code{code}" for code in DAC_CODES], "model_dac")
    parameters = {
        "corner": env["CORNER"],
        "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "nan")),
        "vcal_step_v": common.VCAL - common.INN,
        "replica_divider": divider,
        "r_highpass_ohm": R_SEGMENTS * r_segment,
        # the preamplifier's output balances where vrep - vcal = -dc / gain
        "comparator_offset_v": -preamp_dc / preamp_gain,
        "comparator_delay_s": preamp_delay,
        "capacitance_f": capacitances(cells, mim_values, c_vrep, comparator),
        "dac": {"codes": list(DAC_CODES), "g_s": g_codes, "b_f": b_codes},
        "units": units,
    }
    parameters.update(release(env, parameters))
    return parameters, fits, plain(cells["channel"], "lp")


def release(env, parameters):
    """Deck four: a trial at mid code with vcal at inn, for the reset's step and the auto-zero's residual.

    With no vs, vrep moves only by the reset switch's charge at release and
    then ramps on the offset that the auto-zero leaves.
    """
    found = common.run_power_up(env, "model_release", trial_deck(env, [SEARCH_CODE], vcal_step_v=0.0))
    check_ready(env, found, "model_release")
    early, late = (1e-3 * value for value in need(found, ["release0_mv", "trial0_mv"], "model_release"))
    slope = (late - early) / (channel.RAMP_PERIODS / common.CLOCK_HZ - RELEASE_READ_S)
    capacitance = channel.replica_capacitance(parameters)
    return {"release_step_v": early - slope * RELEASE_READ_S,
            "replica_residual_v": slope * capacitance / parameters["units"]["search"]["g_s"]}


def at_code(env, code, lp_wire):
    """Deck two: the integrator unit at the code and the transistors' lowpass corner."""
    found = run_seeded(env, "model_lowpass", code_deck(env, code, lp_wire))
    check_ready(env, found, "model_lowpass")
    units, fits = unit_records(env, found, CODE_UNITS, "model_lowpass")
    freq, real, imag = common.measure.read_columns(os.path.join(env["DIR"], "lowpass.txt"), 3)
    gain = common.measure.np.hypot(real, imag)
    transistors = {
        "f_lp_transistor_hz": common.measure.corner_3db(freq, gain, channel.REFERENCE_HZ, "high"),
        "gain_transistor_db": common.measure.gain_at(freq, gain, channel.REFERENCE_HZ),
        "out_offset_transistor_mv": need(found, ["out_offset_mv"], "model_lowpass")[0],
    }
    return units["integrator"], fits["integrator"], transistors


def trials(env, codes):
    """Deck three: vrep - vcal at each strobe, in mV. A run that stops with timestep too small is rerun."""
    found = common.run_power_up(env, "model_replica", trial_deck(env, codes))
    check_ready(env, found, "model_replica")
    return need(found, [f"trial{trial}_mv" for trial in range(len(codes))], "model_replica")


def write(env, name, parameters):
    path = os.path.join(env["DIR"], name)
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=1)
    return path


def main():
    env = common.environment()
    parameters, fits, lp_wire = blocks(env)
    path = write(env, "model_blocks.json", parameters)
    search_parameters = channel.load_parameters(path, units=("na", "nb", "search"))
    code = channel.calibrate(search_parameters)["code"]

    parameters["units"]["integrator"], fits["integrator"], transistors = at_code(env, code, lp_wire)
    model = channel.evaluate(channel.load_parameters(write(env, "model_parameters.json", parameters)))
    if model["code"] != code:
        raise common.BenchError(f"calibrated code {model['code']} against {code} before the lowpass run")

    # ---- the transistors' own calibration: the search's loop, then the held channel at its code
    loop_code, loop_done_ms = common.calibrate(env, "model_loop")
    calibrated = response.response(env, loop_code, "model_ac_loop")

    # ---- the replica's ramp at the loop's code and the next, one code being their difference
    last = (1 << common.CODE_BITS) - 1
    ramp_codes = [loop_code, loop_code + 1] if loop_code < last else [loop_code - 1, loop_code]
    measured = trials(env, ramp_codes)
    fit = channel.dac_fit(parameters["dac"]["codes"], parameters["dac"]["g_s"])
    step = parameters["vcal_step_v"]
    modelled = [1e3 * (channel.replica_at(search_parameters, fit, trial) - step) for trial in ramp_codes]
    code_mv = measured[1] - measured[0]
    if code_mv <= 0:
        raise common.BenchError(f"the replica's ramp does not rise with code: {measured} mV at {ramp_codes}")
    at_loop = ramp_codes.index(loop_code)

    signed = 100 * (model["f_lp_hz"] - calibrated["f_lp_hz"]) / calibrated["f_lp_hz"]
    lowpass = 100 * (model["f_lp_lowpass_hz"] - transistors["f_lp_transistor_hz"]) / transistors["f_lp_transistor_hz"]
    figures = {"f_lp_error_pct": abs(signed), "f_lp_signed_error_pct": signed,
               "code_error": abs(model["code"] - loop_code),
               "ramp_error_codes": abs(modelled[at_loop] - measured[at_loop]) / code_mv}
    figures.update(model)
    figures.update({"loop_code": loop_code, "loop_t_done_ms": loop_done_ms,
                    "f_lp_loop_transistor_hz": calibrated["f_lp_hz"],
                    "f_hp_loop_transistor_hz": calibrated["f_hp_hz"],
                    "gain_loop_transistor_db": calibrated["gain_db"],
                    "replica_loop_mv": modelled[at_loop], "replica_loop_transistor_mv": measured[at_loop],
                    "replica_code_transistor_mv": code_mv,
                    "f_lp_lowpass_error_pct": lowpass})
    figures.update(transistors)
    caps = parameters["capacitance_f"]
    figures.update({f"{name}_pf": 1e12 * caps[key] for name, key in
                    (("c", "c_multiplied"), ("c1", "c1"), ("c2", "c2"), ("cr", "cr"))})
    figures["r_highpass_mohm"] = 1e-6 * parameters["r_highpass_ohm"]
    figures["comparator_offset_mv"] = 1e3 * parameters["comparator_offset_v"]
    figures["comparator_delay_us"] = 1e6 * parameters["comparator_delay_s"]
    figures["release_step_mv"] = 1e3 * parameters["release_step_v"]
    for name, error in fits.items():
        figures[f"noise_fit_{name}_pct"] = error
    figures["reruns"] = len(common.RERUNS)
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = sum(part.ru_utime + part.ru_stime for part in usage)
    common.print_figures(figures)
    return 0


def guarded():
    try:
        return main()
    except channel.ModelError as error:
        raise common.BenchError(f"model: {error}") from None


if __name__ == "__main__":
    common.guard("model", guarded)
