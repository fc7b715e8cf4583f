# ------------------------------------------------------------------------------
# common.py           Decks and runs shared by the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
STDCELLS = os.path.join(KIT, "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
OSDI = os.path.join(KIT, "libs.tech", "ngspice", "osdi")

CLOCK_HZ = 32768.0
INN = 0.6
VCAL = INN + 0.2
SUPPLY_RISE = 10e-6
EN_AT = 50e-6
CODE_BITS = 6
MAX_STEP_S = 15e-6
CALIBRATION_TRTOL = 7


class BenchError(RuntimeError):
    pass


class TimestepError(BenchError):
    pass


def environment():
    """Corner settings and paths that signoff hands to a command bench."""
    names = ("DIR", "HEADER", "NETLIST", "VDD", "DVDD", "CORNER")
    values = {name: os.environ.get(f"SIGNOFF_{name}") for name in names}
    missing = [name for name, value in values.items() if not value]
    if missing:
        raise BenchError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    values["VDD"] = float(values["VDD"])
    values["DVDD"] = float(values["DVDD"])
    return values


def spiceinit(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n")
        for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
            handle.write(f"osdi {os.path.join(OSDI, name)}\n")


def includes(env, levels):
    """Header, leaf cells, kit cells and the named levels above the leaves."""
    lines = [f".include {env['HEADER']}", f".include {env['NETLIST']}", f".include {STDCELLS}"]
    for level in levels:
        path = os.path.join(ROOT, "spice", f"{level}.spice")
        if level == "search":
            path = search_netlist(env["DIR"])
        lines.append(f".include {path}")
    return lines


def search_netlist(folder):
    """The search's netlist with its compiled logic linked into the run folder.

    ngspice lowercases sim_args, so the path must be short and lower case.
    """
    compiled = os.path.join(ROOT, "build", "rtl", "sar.vvp")
    if not os.path.exists(compiled):
        raise BenchError(f"{compiled} missing: run make rtl")
    link = os.path.join(folder, "sar.vvp")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(compiled, link)
    with open(os.path.join(ROOT, "spice", "search.spice")) as handle:
        text = handle.read().replace("$ROOT/build/rtl/sar.vvp", "./sar.vvp")
    path = os.path.join(folder, "search.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def loop_netlist(folder):
    """The top with the channel less its filter, for the search's runs.

    While the search runs, hprel holds hp at inn and yrel holds y, so no net
    of the search's loop (bias, DAC, replica, comparator and shifters)
    passes through the highpass section or the two integrators, which only
    load vtail. The section holds 665 of the channel's transistors, and with
    it in the deck a calibration took about 290 CPU-seconds at tt; without
    it, the same code and done time came in about 92 s (design notes, CPU of
    the sign-off). The integrators' 138 transistors were another quarter of
    the loop's load time. Here hp, lp and out are held at inn through
    1 kohm, and the filter's load on vbias_a, vbias_b and vtail stays as
    devices (HIGHPASS_LOAD, LOWPASS_LOAD). Returns the path of the netlist
    written into the run folder.
    """
    with open(os.path.join(ROOT, "spice", "channel.spice")) as handle:
        channel = handle.read()
    with open(os.path.join(ROOT, "spice", "logvane.spice")) as handle:
        top = handle.read()
    path = os.path.join(folder, "logvane_loop.spice")
    with open(path, "w") as handle:
        handle.write("* written by benches/common.py loop_netlist from spice/channel.spice and spice/logvane.spice\n")
        handle.write(loop_text(channel, top))
    return path


# Each unit's devices that load its bias line or draw from avdd, as (name,
# drain, gate, source, body, type, width a unit in um, length in um). A
# group of units is one wide device for each of these, so the bias lines see
# the same gate area in the same operating regions: the tail and the 1/40
# device of the cascode bias (three tail-sized gates), both input halves at
# inn, both diode loads and the two cascode bias branches.
UNIT_LOAD = (
    ("xt",  "tail", "bias", "avdd", "avdd", "pmos", 1,  20),
    ("xp",  "sink", "inn",  "tail", "tail", "pmos", 2,  36),
    ("xd",  "sink", "sink", "vss",  "vss",  "nmos", 12, 40),
    ("xs",  "vcn",  "bias", "avdd", "avdd", "pmos", 1,  40),
    ("xk",  "vcn",  "vcn",  "vss",  "vss",  "nmos", 1,  30),
    ("xc",  "vcp",  "vcn",  "vss",  "vss",  "nmos", 1,  30),
    ("xq1", "cj",   "vcp",  "avdd", "avdd", "pmos", 1,  30),
    ("xq2", "vcp",  "vcp",  "cj",   "avdd", "pmos", 1,  30),
)
SHARED_NETS = ("inn", "avdd", "vss")


def unit_load(count, bias, suffix=""):
    """Lines of one group of count units on the bias line, its nets and names marked by suffix."""
    def net(name):
        if name == "bias":
            return bias
        return name if name in SHARED_NETS or not suffix else f"{name}_{suffix}"

    lines = []
    for name, drain, gate, source, body, kind, width, length in UNIT_LOAD:
        device = name[:2] + suffix + name[2:]
        lines.append(f"{device:<8} {net(drain):<8} {net(gate):<8} {net(source):<8} {net(body):<7} "
                     f"sg13_hv_{kind}  w={count * width}u l={length}u")
    return lines


# The section's 21 units: Na on vbias_a and Nb on vbias_b.
HIGHPASS_LOAD = "\n".join([
    "", ".subckt highpass_load inn vbias_a vbias_b avdd vss", "",
    "* ---- Na: 20 units", *unit_load(20, "vbias_a", "a"), "",
    "* ---- Nb: one unit", *unit_load(1, "vbias_b", "b"), "",
    ".ends highpass_load", ""])

# The two integrators' six units on vtail. With hp held, every input sits at inn.
LOWPASS_LOAD = "\n".join([
    "", ".subckt lowpass_load inn vtail avdd vss", "",
    "* ---- six units", *unit_load(6, "vtail"), "",
    ".ends lowpass_load", ""])


def loop_text(channel, top):
    """channel_loop and logvane_loop from the text of channel.spice and logvane.spice."""
    # the loads take the filter's place, last, so that mismatch draws of the rest stay as in the channel
    instances = [line.split()[0] for line in channel.splitlines() if line.startswith("x")]
    filter_at = min((index for index, name in enumerate(instances) if name in ("xlossy", "xlossless", "xhp")),
                    default=len(instances))
    if any(name not in ("xlossy", "xlossless", "xhp") for name in instances[filter_at:]):
        raise BenchError("channel.spice: the filter must come after every block of the search's loop")
    channel, filters = re.subn(r"^xloss(y|less)\s.*\sloss(y|less)_integrator\s*$\n", "", channel, flags=re.M)
    channel, held = re.subn(r"^xhp\s.*\shp_section\s*$",
                            "rhold  hp inn 1k\nrholdlp lp inn 1k\nrholdout out inn 1k\n"
                            "xlpload inn vtail avdd vss lowpass_load\n"
                            "xhpload inn vbias_a vbias_b avdd vss highpass_load",
                            channel, flags=re.M)
    channel, named = re.subn(r"^(\.subckt|\.ends) channel\b", r"\1 channel_loop", channel, flags=re.M)
    top, used = re.subn(r"\schannel\s*$", " channel_loop", top, flags=re.M)
    top, topped = re.subn(r"^(\.subckt|\.ends) logvane\b", r"\1 logvane_loop", top, flags=re.M)
    if (filters, held, named, used, topped) != (2, 1, 2, 1, 2):
        raise BenchError("channel.spice or logvane.spice no longer has the lines the loop netlist replaces")
    return HIGHPASS_LOAD + LOWPASS_LOAD + "\n" + channel + "\n" + top


def run(env, name, lines, timeout_s=1800):
    """Run one deck in the bench's folder and return its "name = value" figures."""
    folder = env["DIR"]
    spiceinit(folder)
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    # ngspice's notes on stderr broke printed figures mid-line when both
    # streams shared one file, so figures are read from stdout alone and the
    # log holds stdout followed by stderr.
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True,
                            text=True, timeout=timeout_s)
    text = result.stdout + result.stderr
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|[Tt]imestep too small", text, re.M):
        tail = "\n".join(text.splitlines()[-30:])
        kind = TimestepError if re.search(r"[Tt]imestep too small", text) else BenchError
        raise kind(f"ngspice failed on {deck}:\n{tail}")

    # the transient fallback goes on from a state that need not be DC
    if measure.operating_point_fallbacks(log):
        raise BenchError(f"{deck}: operating point found only by the transient fallback")
    return figures(result.stdout)


RERUNS = []


def run_power_up(env, name, lines):
    """Run a power-up transient, again where gear stops with "timestep too small".

    Under mismatch, gear stopped in some samples while the units' cascode
    bias stacks started, and backward Euler ran them through. At ff_cold_high
    gear and backward Euler both stopped on a logic edge of the search, and
    gear with a charge tolerance of 1e-16 C ran through, at about twice the
    CPU time. So the first rerun tightens the charge tolerance and the second
    is backward Euler. The names of the decks rerun are kept in RERUNS.
    """
    try:
        return run(env, name, lines)
    except TimestepError:
        RERUNS.append(name)
    tight = [line.replace("method=gear ", "method=gear chgtol=1e-16 ") for line in lines]
    try:
        return run(env, f"{name}_chgtol", tight)
    except TimestepError:
        RERUNS.append(f"{name}_chgtol")
    euler = [line.replace("method=gear ", "method=gear maxord=1 ") for line in lines]
    return run(env, f"{name}_euler", euler)


def figures(text):
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        found[match.group(1)] = float(match.group(2))
    return found


def reference(env, name, level, ramped, ground="0"):
    """A reference through 1 kohm, ramped with avdd or standing at its level.

    The ramped reference reaches its level at 90% of avdd, as the
    preamplifier's output does, so that it never forward-biases the switch
    junctions on its net while avdd is low.
    """
    if ramped:
        source = f"b{name} {name}_src {ground} v = {level:.6g} * min(1, v(avdd) / {0.9 * env['VDD']:.6g})"
    else:
        source = f"v{name} {name}_src {ground} {level:.6g}"
    return [source, f"r{name} {name}_src {name} 1k"]


def supplies(env, avdd=None, dvdd=None, inp=None, inn=INN, ground="0"):
    """Supplies and references; avdd and dvdd may be given as source values (pwl).

    With avdd given, the deck powers up and inn, vcal and inp follow avdd.
    inp is a level, or None to leave inp to the deck. vcal sits 200 mV over inn.
    Every level is taken from the node ground, the channel's vss.
    """
    ramped = avdd is not None
    lines = [
        "* ---- supplies and references",
        f"vavdd avdd {ground} {avdd or env['VDD']}",
        f"vdvdd dvdd {ground} {dvdd or env['DVDD']}",
    ]
    lines += reference(env, "inn", inn, ramped, ground) + reference(env, "vcal", inn + VCAL - INN, ramped, ground)
    if inp is not None:
        lines += reference(env, "inp", inp, ramped, ground)
    return lines


CLOCK_EDGE_S = 5e-6


def ramp(start_s, level, rise_s=10e-9):
    if start_s <= 0:
        return f"pwl(0 0 {rise_s} {level})"
    return f"pwl(0 0 {start_s} 0 {start_s + rise_s} {level})"


def calibration_deck(env, en=None, avdd=None, dvdd=None, start_s=EN_AT, stop_s=6e-3, whole=False,
                     wave="calibration_wave.txt", reenable=None):
    """The search's loop, or the whole top, from power-up until done.

    Prints t_done_ms and the code bits. Every node starts at 0 V and the
    supplies rise over SUPPLY_RISE, because the operating point of the
    unpowered channel with its search does not converge. t_done_ms counts
    from start_s, when the scenario enables the channel. Without whole, the
    highpass section is left out (loop_netlist). With reenable, a dict of
    labels and edge times, the deck runs on after done through one power-down
    and enable for each label, in the order given (reenable_sources).
    """
    avdd = avdd or ramp(0, env["VDD"], SUPPLY_RISE)
    dvdd = dvdd or ramp(0, env["DVDD"], SUPPLY_RISE)
    if whole:
        title, top = "calibration", "logvane"
        lines = includes(env, ["lossy_integrator", "lossless_integrator", "channel", "search", "logvane"])
    else:
        title, top = "search loop calibration", "logvane_loop"
        lines = includes(env, ["search"])
        lines.append(f".include {loop_netlist(env['DIR'])}")
    lines = [f"* Logvane {title} at {env['CORNER']}"] + lines
    lines += supplies(env, avdd, dvdd, inp=INN) + crossing_clock(env) + [
        f"ven {'en_first' if reenable else 'en_src'} 0 {en or ramp(EN_AT, env['DVDD'])}",
        *reenable_sources(env, reenable or {}),
        "ren en_src en 1k",
        f"xdut inp inn out vcal clk en done code0 code1 code2 code3 code4 code5 avdd dvdd 0 {top}",
        "cout out 0 100f",
        ".options method=gear reltol=1e-4 klu",
        ".control",
        # The d_cosim search makes ngspice cut trtol to 1 for the whole deck.
        # At reltol=1e-4 the default trtol of 7 kept the code that trtol=1
        # gave, at the CPU time that reltol=1e-3 took with trtol=1 (design
        # notes, bridge edges and trtol).
        f"set xtrtol={CALIBRATION_TRTOL}",
    ]
    if reenable:
        return lines + reenable_control(env, reenable, start_s, stop_s, wave) + [".endc", ".end"]
    lines += [
        f"stop when v(done) > {env['DVDD'] / 2}",
        # Between clock edges the step ran at the maximum step. Half a clock
        # period leaves the code and t_done as they were at 1 us.
        f"tran 1u {stop_s} 0 {MAX_STEP_S} uic",
        f"meas tran t_done_s when v(done)={env['DVDD'] / 2} rise=1",
        "let t_done_ms = (t_done_s - %g) * 1e3" % start_s,
        "print t_done_ms",
        # the replica's ramps for the datasheet's calibration plot
        f"wrdata {wave} v(xdut.xchannel.vrep) v(vcal) v(inn) v(xdut.strobe) v(done)",
        # done and the last code bit change on the same clock edge, so the
        # code is read 5 us later
        "let t_read = t_done_s + 5u",
        "delete all",
        "stop when time > $&t_read",
        "resume",
    ]
    for bit in range(CODE_BITS):
        lines.append(f"let code{bit}_v = v(code{bit})[length(v(code{bit})) - 1]")
        lines.append(f"print code{bit}_v")
    lines += [".endc", ".end"]
    return lines


# ---- power-down and enable after done

EN_HOLD_S = 20e-6
EN_OFF_S = 1e-3
CROSSING_LAG_S = 1e-9


def crossing_clock(env):
    """The bench clock through 1 kohm, with 5 us edges and a corner 1 ns after each dvdd/2 crossing.

    Each corner of the waveform is a breakpoint, after which ngspice
    restarts from a tenth of its last step and at most doubles it. With
    10 ns edges a quiet period of the loop's transient took 42 steps, with
    5 us edges 28 to 31 (design notes 9.9). The search's input bridge reads
    the clock at the simulator's time points only, so without the corner it
    saw a 5 us edge up to 2.4 us late, and the replica's ramp between the
    reset and strobe edges ran from 180.9 to 185.1 us against 183.1 us.
    """
    period, edge, level = 1 / CLOCK_HZ, CLOCK_EDGE_S, env["DVDD"]
    start = period / 2 - edge / 2
    lag = CROSSING_LAG_S
    corners = [(0, 0), (start, 0), (period / 2 + lag, level * (edge / 2 + lag) / edge),
               (start + edge, level), (period - edge / 2, level),
               (period + lag, level * (edge / 2 - lag) / edge), (period + edge / 2, 0), (start + period, 0)]
    points = " ".join(f"{time:.15g} {value:.15g}" for time, value in corners)
    return [f"vclkp clk_run 0 pwl({points}) r={start:.15g}", "rclk clk_run clk 1k"]


def reenable_sources(env, reenable):
    """en's power-downs after done, as XSPICE gates on done; one for each label.

    en falls EN_HOLD_S after each done with the label's edge time, and rises
    with it again EN_OFF_S after done falls, when the search has seen en
    low. The k-th power-down sets flag k when it ends, so the next done
    starts the next one, and done after the last sets duty_finished.
    ngspice stopped with "timestep too small" on the search's edges after
    en's edges were made by pulses altered in pauses of the transient, and
    ran through the same en with no pause, so en is made in the circuit.
    """
    if not reenable:
        return []
    half = env["DVDD"] / 2
    lines = [
        "* ---- power-downs after done",
        "aduty_done [done] [duty_done] duty_sense",
        f".model duty_sense adc_bridge in_low={half:g} in_high={half:g}",
        "aduty_held duty_done duty_held duty_hold",
        f".model duty_hold d_buffer rise_delay={EN_HOLD_S:g} fall_delay={EN_OFF_S:g}",
        "aduty_off duty_held duty_off duty_invert",
        ".model duty_invert d_inverter rise_delay=1n fall_delay=1n",
        "aduty_one duty_flag0 duty_high",
        ".model duty_high d_pullup",
        ".model duty_flag d_dff clk_delay=1n ic=0",
        ".model duty_gate d_nand rise_delay=1n fall_delay=1n",
        ".model duty_and d_and rise_delay=1n fall_delay=1n",
    ]
    for index, (label, edge_s) in enumerate(reenable.items(), 1):
        lines += [
            f"aduty_flag{index} duty_flag{index - 1} duty_off null null duty_flag{index} duty_clear{index} duty_flag",
            f"aduty_gate{index} [duty_held duty_flag{index - 1} duty_clear{index}] duty_gate{index} duty_gate",
            f"aduty_edge{index} [duty_gate{index}] [en_{label}] duty_edge{index}",
            f".model duty_edge{index} dac_bridge out_low=0 out_high={env['DVDD']:g} "
            f"t_rise={edge_s:g} t_fall={edge_s:g}",
        ]
    level = "v(en_first)"
    for label in reenable:
        level = f"min({level}, v(en_{label}))"
    lines += [
        f"ben en_src 0 v = {level}",
        f"aduty_last [duty_done duty_flag{len(reenable)}] duty_last duty_and",
        "aduty_stop [duty_last] [duty_finished] duty_level",
        ".model duty_level dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n",
    ]
    return lines


def reenable_control(env, reenable, start_s, stop_s, wave):
    """Control lines of a deck with power-downs after done (reenable_sources).

    The transient pauses only after the last done, since a pause between
    searches was followed by "timestep too small" on the search's edges.
    Each later done time counts from the start of en's rise before it.
    Prints t_done_ms and codeN_v, and t_done_LABEL_ms and LABEL_codeN_v
    for each label, the code read 5 us after its done.
    """
    half = env["DVDD"] / 2
    lines = [
        "stop when v(duty_finished) > 0.5",
        f"tran 1u {stop_s} 0 {MAX_STEP_S} uic",
        f"meas tran t_done_s when v(done)={half} rise=1",
        "let t_done_ms = (t_done_s - %g) * 1e3" % start_s,
        "print t_done_ms",
    ]
    for index, (label, edge_s) in enumerate(reenable.items(), 2):
        lines += [
            f"meas tran {label}_en_s when v(en_src)={half} rise={index}",
            f"meas tran t_done_{label}_s when v(done)={half} rise={index}",
            f"let t_done_{label}_ms = (t_done_{label}_s - {label}_en_s + {edge_s / 2:g}) * 1e3",
            f"print t_done_{label}_ms",
        ]
    lines += [
        f"let t_read = t_done_{list(reenable)[-1]}_s + 5u",
        "delete all",
        "stop when time > $&t_read",
        "resume",
    ]
    for prefix, done in [("", "t_done_s")] + [(f"{label}_", f"t_done_{label}_s") for label in reenable]:
        lines.append(f"let {prefix}t_read = {done} + 5u")
        lines += [f"meas tran {prefix}code{bit}_v find v(code{bit}) at=$&{prefix}t_read" for bit in range(CODE_BITS)]
    lines.append(f"wrdata {wave} v(xdut.xchannel.vrep) v(vcal) v(inn) v(xdut.strobe) v(done) v(en)")
    return lines


def code_from(found, dvdd, prefix=""):
    try:
        return sum((1 << bit) for bit in range(CODE_BITS) if found[f"{prefix}code{bit}_v"] > dvdd / 2)
    except KeyError as error:
        raise BenchError(f"code bit {error} not printed") from None


def calibrate(env, name="calibration", **scenario):
    """Run the search transient; return (code, t_done_ms)."""
    found = run_power_up(env, name, calibration_deck(env, wave=f"{name}_wave.txt", **scenario))
    if "t_done_ms" not in found:
        raise BenchError(f"{name}: done never rose")
    return code_from(found, env["DVDD"]), found["t_done_ms"]


def calibrate_again(env, name, reenable, **scenario):
    """Run the search transient with en low after each done; return (code, t_done_ms) of each enable."""
    lines = calibration_deck(env, wave=f"{name}_wave.txt", reenable=reenable, **scenario)
    found = run_power_up(env, name, lines)
    results = []
    for label in ["", *reenable]:
        prefix = f"{label}_" if label else ""
        time = f"t_done_{prefix}ms"
        if time not in found:
            raise BenchError(f"{name}: done never rose" + (f" after the enable {label}" if label else ""))
        results.append((code_from(found, env["DVDD"], prefix), found[time]))
    return results


def held_channel(env, code, hprel=1, ground="0"):
    """The analog channel with the search's held outputs after done, through kit buffers."""
    levels = {"en": 1, "strobe": 0, "rst": 1, "az": 0, "cal": 0, "yrel": 1, "hprel": hprel}
    for bit in range(CODE_BITS):
        levels[f"code{bit}"] = (code >> bit) & 1
    lines = ["* ---- held logic levels after done, through kit buffers on dvdd"]
    for net, level in levels.items():
        lines.append(f"v{net}_l {net}_l {ground} {env['DVDD'] * level}")
        lines.append(f"xb{net} {net} {net}_l dvdd {ground} sg13g2_buf_1")
    lines.append("xdut inp inn out vcal en code0 code1 code2 code3 code4 code5 "
                 f"strobe rst az cal yrel hprel ready cmp avdd dvdd {ground} channel")
    lines.append(f"cout out {ground} 100f")
    return lines


SETTLE_S = 1.5e-3
_settled = {}

# The operating point needs a shunt, because nodes behind the open switches
# of the idle replica, comparator and shifters are held by leakage alone.
# Each node's shunt goes to ngspice's ground, so with ground at vss the
# string's nodes bled down its 50 Mohm and pulled hp 6 mV under inn at 1 Tohm.
# The held decks therefore put ground at inn, where the string sits, and vss
# under it. Newton failed at shunts of 3e14 and more, and at 2e14 in some
# DC states.
OP_SHUNT_OHM = 1e12
VSS_NODE = "vss"
HP_NODE = "xdut.hp"
Y_NODE = "xdut.xhp.y"


def settled_state(env, code, inn=INN):
    """Node voltages of the held channel after power-up, as .nodeset lines.

    The fallback of run_held: a power-up transient in the same state, whose
    end seeds the operating point. hp and y start at inn, their DC level, so
    the highpass needs no 20 ms settling.
    """
    if (code, inn) in _settled:
        return _settled[code, inn]
    name = f"settle_code{code}" if inn == INN else f"settle_code{code}_inn{round(inn * 1e3)}"
    lines = [f"* Logvane held channel power-up at {env['CORNER']}, code {code}"]
    lines += includes(env, ["lossy_integrator", "lossless_integrator", "channel"])
    lines += supplies(env, ramp(0, env["VDD"], SUPPLY_RISE), ramp(0, env["DVDD"], SUPPLY_RISE), inp=inn, inn=inn)
    lines += held_channel(env, code) + [
        f".ic v(xdut.hp)={inn} v(xdut.xhp.y)={inn}",
        ".options method=gear reltol=1e-4 klu",
        ".control",
        # only the last 20 us is stored, with the maximum step given, since
        # the raw file of every node at every step ran to 140 MB
        f"tran 10u {SETTLE_S} {SETTLE_S - 20e-6} 10u uic",
        "set filetype=ascii",
        f"write {name}.raw all",
        ".endc",
        ".end",
    ]
    run_power_up(env, name, lines)
    path = nodeset_from(os.path.join(env["DIR"], f"{name}.raw"))
    _settled[code, inn] = path
    return path


def nodeset_from(raw):
    """The last point of an ASCII raw file as .nodeset lines, in NAME.nodeset."""
    path = os.path.splitext(raw)[0] + ".nodeset"
    with open(path, "w") as handle:
        for node, value in last_point(raw).items():
            handle.write(f".nodeset v({node})={value:.9g}\n")
    return path


def shifted_nodeset(path, shift_v):
    """A copy of a .nodeset file with every level moved by shift_v."""
    pattern = re.compile(r"^\.nodeset v\((\S+)\)=(\S+)$")
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            match = pattern.match(line)
            if not match:
                raise BenchError(f"{path}: unreadable node set line: {line}")
            lines.append(f".nodeset v({match.group(1)})={float(match.group(2)) + shift_v:.9g}")
    if not lines:
        raise BenchError(f"{path}: no node set")
    shifted = os.path.splitext(path)[0] + f"_shift{round(shift_v * 1e3)}mv.nodeset"
    with open(shifted, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return shifted


def last_point(path):
    """Node voltages at the last point of an ASCII raw file."""
    names, values, count, in_values = [], [], 0, False
    with open(path) as handle:
        lines = handle.read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for offset in range(1, count + 1):
                fields = lines[index + offset].split()
                names.append((fields[1], fields[2]))
            index += count
        elif line.startswith("Values:"):
            in_values = True
            values = []
        elif in_values and line.strip():
            fields = line.split()
            if len(fields) == 2:
                values = [float(fields[1])]
            else:
                values.append(float(fields[0]))
        index += 1
    if not names or len(values) != count:
        raise BenchError(f"{path}: unreadable raw file")
    return {node_name(name): value for (name, kind), value in zip(names, values)
            if kind == "voltage" and "#" not in name and name != "time"}


def node_name(vector):
    """avdd from the raw file's v(avdd), so that .nodeset v(...) names a node."""
    if vector.startswith("v(") and vector.endswith(")"):
        return vector[2:-1]
    return vector


class HeldDeck(list):
    """A held deck's lines, with the code and inn that its fallback settles at."""

    def __init__(self, lines, code, inn):
        super().__init__(lines)
        self.code = code
        self.inn = inn


def held_deck(env, code, title, source, control, gear=False, inn=INN, keep_op=False):
    """A deck of the held channel with inp from source; run it by run_held.

    Ground is at inn and every source stands on vss (OP_SHUNT_OHM). The
    operating point is found from nothing: with ground at inn it converged
    at every corner and mismatch sample tried, to the state that the end of
    a 1.5 ms power-up transient gave to seven digits (design notes 9.9).
    With keep_op, an AC analysis keeps its operating point as the plot op1,
    so that the deck needs no op of its own.
    """
    method = ("method=gear " if gear else "") + ("keepopinfo " if keep_op else "")
    lines = [title] + includes(env, ["lossy_integrator", "lossless_integrator", "channel"])
    lines += [f"vground {VSS_NODE} 0 {-inn:g}"]
    lines += supplies(env, inn=inn, ground=VSS_NODE) + held_channel(env, code, ground=VSS_NODE) + [
        f"vinp inp_src {VSS_NODE} {source}",
        "rinp inp_src inp 1k",
        f".options {method}reltol=1e-3 abstol=1e-9 vntol=1e-4 rshunt={OP_SHUNT_OHM:g}",
        ".control",
        *control,
        ".endc",
        ".end",
    ]
    return HeldDeck(lines, code, inn)


def held_levels(at=""):
    """Control lines printing hp - inn in uV, y - inn in mV and ready in V.

    With at given (a vector index such as "[0]"), the levels are read at that
    point of a transient, whose first point is its operating point. ready is
    the bias block's flag on dvdd, read against vss.
    """
    return [
        f"let hp_inn_uv = 1e6 * (v({HP_NODE}){at} - v(inn){at})",
        f"let y_inn_mv = 1e3 * (v({Y_NODE}){at} - v(inn){at})",
        f"let bias_ready_v = v(ready){at} - v({VSS_NODE}){at}",
        "print hp_inn_uv y_inn_mv bias_ready_v",
    ]


def bias_started(env, found):
    """True where a held deck printed its ready flag over dvdd/2."""
    return found.get("bias_ready_v", 0.0) > env["DVDD"] / 2


def run_held(env, name, deck):
    """Run a held deck (held_deck); where its operating point fails, again from a settled state.

    The bias block has a state with no current, which Newton could find as
    well, so an operating point whose ready flag is under dvdd/2 counts as
    failed. The rerun seeds every node from the end of a power-up transient
    at the deck's code and inn (settled_state) and is named in RERUNS. A
    transient that stops with "timestep too small" is not rerun, since a
    node set changes only its first point.
    """
    if not isinstance(deck, HeldDeck):
        raise BenchError(f"{name}: run_held takes a deck from held_deck")
    try:
        found = run(env, name, deck)
        if bias_started(env, found):
            return found
        reason = f"ready at {found.get('bias_ready_v')} V"
    except TimestepError:
        raise
    except BenchError as error:
        reason = str(error).splitlines()[0]
    RERUNS.append(f"{name}: {reason}")
    nodeset = shifted_nodeset(settled_state(env, deck.code, deck.inn), -deck.inn)
    found = run(env, f"{name}_settled", deck[:1] + [f".include {nodeset}"] + deck[1:])
    if not bias_started(env, found):
        raise BenchError(f"{name}_settled: the bias block did not start (ready {found.get('bias_ready_v')} V)")
    return found


def guard(name, main):
    """Run a bench's main; a failed simulation or measurement exits non-zero."""
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
