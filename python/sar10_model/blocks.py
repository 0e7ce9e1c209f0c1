"""Block runs at the bench runner's corner and sample that give the real-number model its parameters."""

import math
import sys
import time
from pathlib import Path

import numpy as np

from sar10_extract import comparator, noise, offset
from sar10_extract.ngspice import SimulationError, environment, read_columns, run, values
from sar10_model import parameters

SOURCE_OHMS = 1e3
LSB_V = 2 / 1024
READ_PREFIX = "got_"

# STEPS
HELD_READ_NS = 515
CHARGE_START_NS = 520
CHARGE_AMPS = 2e-6
CHARGE_NS = 10  # 1 ns edges and 9 ns flat make 10 ns of full current, 20 fC
CHARGED_READ_NS = 545
FIRST_BIT_NS = 550
BIT_SPACING_NS = 40
READ_BEFORE_NS = 2
# Sampled at 1.0 V, every bit can fall in turn and the plate ends near vss, as in the DAC settling bench.
STEP_SOURCE_V = 1.0

# SAMPLED ERROR
SAMPLE_PERIOD_NS = 350
# The converter tracks for four 62.5 ns cycles. At ff a 100 ns track read half the even slope term of a 250 ns one.
TRACK_NS = 250
SAMPLE_INSTANTS = 32
HOLD_READ_NS = 10
SAMPLE_STEP_NS = 2  # largest step
SINE_HZ = 489e3
ENVELOPE_PEAK_V = 0.49
SAMPLED_ERROR_TERMS = ("c0", "c1", "c2", "c3", "s0", "s1", "s2")

# LEAKAGE
LEAK_VTOP_V = (0.0, 0.25, 0.5, 0.75, 1.0)
LEAK_VIN_V = (0.0, 0.5, 1.0)
LEAK_START_NS = 520
LEAK_END_NS = 1250

# KICK
KICK_V = (0.0, 0.25, 0.5, 0.75, 1.0)
PLATE_WL = "w=46.7u l=46.7u"
KICK_STOP_NS = 16
KICK_SUM_V = 1.25

# OFFSET TRACKING
FIRST_HALF_WIDTH_V = 0.016
HALF_WIDTH_V = 1e-3
RESOLUTION_V = 40e-6
WIDENINGS = 3
OFFSET_STEP_PS = 100  # largest step, against 20 ps in the offset bench

# NOISE
NOISE_STOPS_NS = (4, 8, noise.STOP_NS)
NOISE_MARGIN_NS = 1

# DECISION TIME
DECISION_SMALL_V = 1e-3
DECISION_LARGE_V = 10e-3
DECISION_PERIOD_NS = 40
DECISION_HIGH_NS = 20
DECISION_STEP_PS = 50  # largest step


class Timer:
    def __init__(self):
        self.seconds = {}

    def part(self, name, work, *arguments):
        start = time.monotonic()
        result = work(*arguments)
        self.seconds[name] = time.monotonic() - start
        return result


# DECK PARTS
def head(env, title, shunt=False):
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
             f".include {comparator.standard_cells()}"]
    if shunt:
        # Held top plates have no DC path at the operating point.
        lines.append(".option rshunt=1e12")
    return "\n".join(lines) + """

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0
vref_source vref_source 0 {vref}
rref vref_source vref_filter 10
lref vref_filter vref 1n
"""


def sample_clock(period_ns, high_ns=249.5):
    return f"""
* SAMPLE CLOCK
vsample sample_source 0 pulse(0 {{vdd}} 250n 0.5n 0.5n {high_ns:g}n {period_ns}n)
rsample sample_source sample_in 100
xsamplebuf sample sample_in vddd vss sg13g2_buf_4
"""


def arrays(bits_source):
    """Both arrays with their bit drivers. bits_source(bit) gives the source line of that bit's drive."""
    lines = ["", "* ARRAYS AND BIT DRIVERS"]
    for bit in range(parameters.BITS - 1, -1, -1):
        lines.append(bits_source(bit))
        lines.append(f"rd{bit} d{bit}_source d{bit}_in 100")
        for side in parameters.SIDES:
            lines.append(f"xb{side}{bit} d{side}{bit} d{bit}_in vddd vss sg13g2_buf_1")
    for side in parameters.SIDES:
        bits = " ".join(f"d{side}{bit}" for bit in range(parameters.BITS - 1, -1, -1))
        lines.append(f"xdac{side} top{side} vref vss {bits} sar10_cdac")
    return "\n".join(lines) + "\n"


def comparator_in_reset(top_p="topp", top_n="topn", tag=""):
    return f"""
* COMPARATOR IN RESET
vclk{tag} clkin{tag} 0 0
xclkbuf{tag} clkc{tag} clkin{tag} vddd vss sg13g2_buf_4
xcmp{tag} vdda vss clkc{tag} {top_p} {top_n} outp{tag} outn{tag} sar10_comparator
xlatch{tag} vdda vss outp{tag} outn{tag} q{tag} qb{tag} sar10_srlatch
xqbuf{tag} cmp{tag} q{tag} vddd vss sg13g2_buf_1
"""


def switches(source_p, source_n):
    return f"""
* INPUTS AND SWITCHES
vinp sourcep 0 {source_p}
vinn sourcen 0 {source_n}
rinp sourcep vinp {SOURCE_OHMS:g}
rinn sourcen vinn {SOURCE_OHMS:g}
xswp vdda vss sample vinp topp sar10_bootstrap
xswn vdda vss sample vinn topn sar10_bootstrap
"""


def reads(pairs):
    """Control lines that measure each (name, meas body) and echo it under READ_PREFIX."""
    lines = []
    for name, body in pairs:
        lines.append(f"meas tran {name} {body}")
        lines.append(f"echo {READ_PREFIX}{name} = $&{name}")
    return "\n".join(lines)


def read_values(text, names):
    found = values(text, [READ_PREFIX + name for name in names])
    return {name: found[(READ_PREFIX + name).lower()][0] for name in names}


# STEPS AND CTOP
def bit_edge_ns(bit):
    return FIRST_BIT_NS + (parameters.BITS - 1 - bit) * BIT_SPACING_NS


def steps_from_levels(levels):
    """{bit: fall in V} from the plate levels read before each bit and after the last one.

    levels[bit] is the level just before that bit rises and levels[-1] the level after bit 0.
    """
    order = list(range(parameters.BITS - 1, -1, -1)) + [-1]
    missing = [bit for bit in order if bit not in levels]
    if missing:
        raise SimulationError(f"no plate level before bits {missing}")
    return {bit: levels[bit] - levels[after] for bit, after in zip(order, order[1:])}


def capacitance_from_charge(charge, before, after):
    rise = after - before
    if not rise > 0:
        raise SimulationError(f"the plate moved {rise * 1e3:.4f} mV under {charge * 1e15:.1f} fC")
    return charge / rise


def decision_common_modes(cm_first, steps):
    """{k: V} of decisions 1 to 10, each decision lowering one side by its bit's step."""
    points = {1: cm_first}
    for k in range(1, parameters.DECISIONS):
        bit = parameters.BITS - k
        points[k + 1] = points[k] - (steps["p"][bit] + steps["n"][bit]) / 4
    return points


def measure_steps(env):
    stop_ns = bit_edge_ns(0) + BIT_SPACING_NS

    def bit_source(bit):
        return f"vd{bit} d{bit}_source 0 pulse(0 {{vdd}} {bit_edge_ns(bit)}n 0.5n 0.5n 2u 4u)"

    charge_flat = CHARGE_NS - 1
    deck = head(env, "model parameters: top-plate steps in place", shunt=True) + sample_clock(2000) + \
        switches(f"dc {STEP_SOURCE_V:g}", f"dc {STEP_SOURCE_V:g}") + arrays(bit_source) + comparator_in_reset() + f"""
* KNOWN CHARGE
* A 20 fC pulse into each held plate reads its whole capacitance, array, switch and comparator together.
iqp 0 topp pulse(0 {CHARGE_AMPS:g} {CHARGE_START_NS}n 1n 1n {charge_flat}n 4u)
iqn 0 topn pulse(0 {CHARGE_AMPS:g} {CHARGE_START_NS}n 1n 1n {charge_flat}n 4u)
"""
    pairs = []
    for side in parameters.SIDES:
        pairs.append((f"held_{side}", f"find v(top{side}) at={HELD_READ_NS}n"))
        pairs.append((f"charged_{side}", f"find v(top{side}) at={CHARGED_READ_NS}n"))
        for bit in range(parameters.BITS):
            pairs.append((f"before_{side}_{bit}", f"find v(top{side}) at={bit_edge_ns(bit) - READ_BEFORE_NS}n"))
        pairs.append((f"last_{side}", f"find v(top{side}) at={stop_ns - READ_BEFORE_NS}n"))
    deck += f"""
.control
set num_threads=1
set numdgt=10
save v(topp) v(topn) v(sample)
tran 0.2n {stop_ns}n 0 0.5n
{reads(pairs)}
.endc
.end
"""
    found = read_values(run(deck, Path(env["dir"]) / "steps", "steps", timeout_s=600), [name for name, _ in pairs])
    result = {"steps": {}, "ctop": {}, "held": {}}
    for side in parameters.SIDES:
        levels = {bit: found[f"before_{side}_{bit}"] for bit in range(parameters.BITS)}
        levels[-1] = found[f"last_{side}"]
        result["steps"][side] = steps_from_levels(levels)
        result["ctop"][side] = capacitance_from_charge(CHARGE_AMPS * CHARGE_NS * 1e-9, found[f"held_{side}"],
                                                       found[f"charged_{side}"])
        result["held"][side] = found[f"held_{side}"]
        if abs(found[f"charged_{side}"] - levels[parameters.BITS - 1]) > 1e-4:
            raise SimulationError(f"top{side} moved before bit 8 rose")
        if any(not step > 0 for step in result["steps"][side].values()):
            raise SimulationError(f"top{side}: a bit did not lower its plate: {result['steps'][side]}")
    return result


# SAMPLED ERROR
def record_s():
    return SAMPLE_PERIOD_NS * SAMPLE_INSTANTS * 1e-9


def carrier_phase():
    """Phase (rad) that puts a rising zero crossing of the carrier at the envelope's peak, mid-record.

    Both carrier peaks beside it then see nearly the whole envelope, so each side covers 0 to 1 V.
    """
    return -math.fmod(2 * math.pi * SINE_HZ * record_s() / 2, 2 * math.pi)


def source_wave(t, sign):
    """Source voltage and slope at times t of the side whose sine carries this sign."""
    carrier = 2 * math.pi * SINE_HZ
    envelope = math.pi / record_s()
    t = np.asarray(t, dtype=float)
    # s (2 - s) keeps the envelope near its peak for a whole carrier period each side of the middle.
    swell = np.sin(envelope * t)
    amplitude = ENVELOPE_PEAK_V * swell * (2 - swell)
    amplitude_slope = ENVELOPE_PEAK_V * 2 * (1 - swell) * envelope * np.cos(envelope * t)
    phase = carrier * t + carrier_phase()
    value = 0.5 + sign * amplitude * np.sin(phase)
    slope = sign * (amplitude_slope * np.sin(phase) + amplitude * carrier * np.cos(phase))
    return value, slope


def source_expression(sign):
    swell = f"sin({math.pi / record_s():.12g}*time)"
    return (f"v = 0.5 + {sign * ENVELOPE_PEAK_V:.12g}*{swell}*(2 - {swell})"
            f"*sin({2 * math.pi * SINE_HZ:.12g}*time + {carrier_phase():.12g})")


def fit_sampled_error(vin, slope, error):
    """{c0, c1, c2, c3, s0, s1, s2} of error = c0 + c1 x + c2 x^2 + c3 x^3 + (s0 + s1 x + s2 x^2) slope.

    vin is the source ahead of the 1 kohm at the sampling instant, and x = vin - 0.5.
    """
    x = np.asarray(vin, dtype=float) - 0.5
    slope = np.asarray(slope, dtype=float)
    error = np.asarray(error, dtype=float)
    if not x.shape == slope.shape == error.shape or x.ndim != 1:
        raise SimulationError("sampled error needs one value, slope and error per instant")
    if x.size < 14:
        raise SimulationError(f"{x.size} instants are too few for seven coefficients")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(slope)) and np.all(np.isfinite(error))):
        raise SimulationError("sampled error holds a value that is not finite")
    # Slopes are scaled to V/us so the columns have like sizes.
    scale = 1e-6
    columns = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3,
                               slope * scale, x * slope * scale, x ** 2 * slope * scale])
    if np.linalg.matrix_rank(columns) < columns.shape[1]:
        raise SimulationError("the sampling instants do not separate value and slope")
    solution, *_ = np.linalg.lstsq(columns, error, rcond=None)
    result = dict(zip(SAMPLED_ERROR_TERMS, (float(value) for value in solution)))
    for name in ("s0", "s1", "s2"):
        result[name] *= scale
    residual = error - columns @ solution
    result["residual_rms"] = float(np.sqrt(np.mean(residual ** 2)))

    # Standard error of s2 if the residual were white, to show whether the instants resolve it
    spread = np.sum(residual ** 2) / (x.size - columns.shape[1])
    result["s2_standard_error"] = float(np.sqrt(spread * np.linalg.inv(columns.T @ columns)[6, 6])) * scale
    return result


def sampled_error_at(fit, vin, slope=0.0):
    x = vin - 0.5
    return (fit["c0"] + fit["c1"] * x + fit["c2"] * x ** 2 + fit["c3"] * x ** 3
            + (fit["s0"] + fit["s1"] * x + fit["s2"] * x ** 2) * slope)


def measure_sampled_error(env):
    count = SAMPLE_INSTANTS
    stop_ns = 250 + count * SAMPLE_PERIOD_NS
    deck = head(env, "model parameters: sampled error against value and slope", shunt=True) + """
* Gear stopped with too small a time step at one turn-off on the switch's isolation diode (tt, sample 4).
* Trapezoidal integration runs it, and on another sample it moves c0 by 4 uV and s2 by at most 26 ps/V^2.
.option method=trap
""" + sample_clock(SAMPLE_PERIOD_NS, TRACK_NS - 0.5) + f"""
* INPUTS AND SWITCHES
* A 489 kHz sine whose amplitude swells from zero to 0.49 V and back over the record, so the instants spread
* over the values and slopes that a sine of up to full scale at that frequency reaches.
binp sourcep 0 {source_expression(1)}
binn sourcen 0 {source_expression(-1)}
rinp sourcep vinp {SOURCE_OHMS:g}
rinn sourcen vinn {SOURCE_OHMS:g}
xswp vdda vss sample vinp topp sar10_bootstrap
xswn vdda vss sample vinn topn sar10_bootstrap
""" + arrays(lambda bit: f"vd{bit} d{bit}_source 0 0")
    pairs = []
    for k in range(1, count + 1):
        pairs.append((f"fall_{k}", f"when v(sample)=half fall={k}"))
    control = [reads(pairs)]
    for k in range(1, count + 1):
        control.append(f"let read_at = fall_{k} + {HOLD_READ_NS}n")
        control.append(reads([(f"held_{side}_{k}", f"find v(top{side}) at=$&read_at") for side in parameters.SIDES]))
    deck += f"""
.control
set num_threads=1
set numdgt=10
save v(topp) v(topn) v(sample) v(vdda)
tran 0.5n {stop_ns}n 0 {SAMPLE_STEP_NS}n
let half = v(vdda)[0]/2
{chr(10).join(control)}
.endc
.end
"""
    names = [f"fall_{k}" for k in range(1, count + 1)]
    names += [f"held_{side}_{k}" for k in range(1, count + 1) for side in parameters.SIDES]
    found = read_values(run(deck, Path(env["dir"]) / "sampled", "sampled", timeout_s=900), names)
    instants = np.array([found[f"fall_{k}"] for k in range(1, count + 1)])
    if np.any(np.diff(instants) <= 0):
        raise SimulationError("sampling instants do not rise")
    fits = {}
    for side, sign in (("p", 1), ("n", -1)):
        vin, slope = source_wave(instants, sign)
        held = np.array([found[f"held_{side}_{k}"] for k in range(1, count + 1)])
        fits[side] = fit_sampled_error(vin, slope, held - vin)
        fits[side]["slope_max"] = float(np.max(np.abs(slope)))
    return fits


# LEAKAGE
def window_mean(time_s, signal, start, end):
    """Mean of a sampled signal over [start, end], by the trapezoid rule on its own time points."""
    time_s = np.asarray(time_s, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time_s.ndim != 1 or time_s.shape != signal.shape or time_s.size < 2:
        raise SimulationError("a window mean needs two or more matching points")
    if np.any(np.diff(time_s) <= 0):
        raise SimulationError("time points do not rise")
    if not time_s[0] <= start < end <= time_s[-1]:
        raise SimulationError(f"window {start:.4g} to {end:.4g} s outside the record")
    inside = (time_s > start) & (time_s < end)
    edges = np.concatenate([[start], time_s[inside], [end]])
    levels = np.concatenate([[np.interp(start, time_s, signal)], signal[inside], [np.interp(end, time_s, signal)]])
    return float(np.sum((levels[1:] + levels[:-1]) / 2 * np.diff(edges)) / (end - start))


def gate_currents(env):
    """{side: [A]} that each comparator input draws in reset with both inputs at each leak_vtop level."""
    data = Path(env["dir"]) / "leakage" / "gates.txt"
    deck = head(env, "model parameters: comparator input current in reset") + comparator_in_reset() + f"""
* INPUT LEVEL
* Both inputs sit on one source through their own ammeters.
vlevel level 0 dc 0
vgatep level topp 0
vgaten level topn 0

.control
set num_threads=1
set wr_singlescale
dc vlevel {LEAK_VTOP_V[0]:g} {LEAK_VTOP_V[-1]:g} {LEAK_VTOP_V[1] - LEAK_VTOP_V[0]:g}
wrdata {data.name} i(vgatep) i(vgaten)
.endc
.end
"""
    data.parent.mkdir(parents=True, exist_ok=True)
    data.unlink(missing_ok=True)
    run(deck, data.parent, "gates", timeout_s=300)
    rows = read_columns(data, 3)
    if [round(row[0], 6) for row in rows] != [round(level, 6) for level in LEAK_VTOP_V]:
        raise SimulationError(f"{data}: sweep points {[row[0] for row in rows]}")
    return {"p": [row[1] for row in rows], "n": [row[2] for row in rows]}


def measure_leakage(env, ctop):
    """{side: {(i, j): V/s}} of each held plate, switch and comparator input together.

    The switch's part is the current that a source at the plate's level must take over the hold. The
    comparator's part is its input current in reset, from a DC sweep, because it is a few pA at most.
    """
    lines = []
    currents = []
    for i, vtop in enumerate(LEAK_VTOP_V):
        for j, vin in enumerate(LEAK_VIN_V):
            tag = f"_{i}_{j}"
            for side in parameters.SIDES:
                lines.append(f"vs{side}{tag} source{side}{tag} 0 pwl(0 {vtop:g} 505n {vtop:g} 515n {vin:g})")
                lines.append(f"rs{side}{tag} source{side}{tag} in{side}{tag} {SOURCE_OHMS:g}")
                lines.append(f"xsw{side}{tag} vdda vss sample in{side}{tag} top{side}{tag} sar10_bootstrap")
                lines.append(f"vhold{side}{tag} top{side}{tag} 0 dc {vtop:g}")
                currents.append(f"i(vhold{side}{tag})")
    data = Path(env["dir"]) / "leakage" / "currents.txt"
    deck = head(env, "model parameters: off-switch leakage against top and input") + sample_clock(2000) + f"""
* GRID
* Each plate sits on a source at its level, which takes the current that would move it. The switch tracks
* at that level, and the input moves to its own level within 10 ns of the switch opening.
{chr(10).join(lines)}

.control
set num_threads=1
set wr_singlescale
save {' '.join(currents)}
tran 1n {LEAK_END_NS + 10}n 0 2n
wrdata {data.name} {' '.join(currents)}
.endc
.end
"""
    data.parent.mkdir(parents=True, exist_ok=True)
    data.unlink(missing_ok=True)
    run(deck, data.parent, "leakage", timeout_s=600)
    columns = np.array(read_columns(data, len(currents) + 1))
    gates = gate_currents(env)
    rates = {side: {} for side in parameters.SIDES}
    column = 1
    for i in range(len(LEAK_VTOP_V)):
        for j in range(len(LEAK_VIN_V)):
            for side in parameters.SIDES:
                current = window_mean(columns[:, 0], columns[:, column], LEAK_START_NS * 1e-9, LEAK_END_NS * 1e-9)
                rates[side][(i, j)] = (current - gates[side][i]) / ctop[side]
                column += 1
    return rates


# KICK
def kick_commands(vp, vn):
    """One evaluation from plates held at vp and vn, echoing the differential kick and the common-mode lift,
    each averaged over the integration window less its value before the clock."""
    return [
        f"alter vkp dc={vp:.6f}",
        f"alter vkn dc={vn:.6f}",
        f"tran 20p {KICK_STOP_NS}n 0 0.1n",
        "let half = v(vdda)[0]/2",
        "let tenth = v(vdda)[0]/10",
        "let diff = v(topp) - v(topn)",
        "let common = (v(topp) + v(topn))/2",
        "let mean_out = (v(outp) + v(outn))/2",
        "meas tran tclk when v(clkc)=half rise=1",
        "let tbase = tclk - 0.3e-9",
        "meas tran base find diff at=$&tbase",
        "meas tran base_common find common at=$&tbase",
        "let top = vecmax(mean_out)",
        "if top > tenth",
        "meas tran trip when mean_out=tenth rise=1",
        "meas tran during avg diff from=$&tclk to=$&trip",
        "meas tran during_common avg common from=$&tclk to=$&trip",
        "let kick = during - base",
        "let lift = during_common - base_common",
        f"echo {READ_PREFIX}kick = $&kick",
        f"echo {READ_PREFIX}lift = $&lift",
        "else",
        "echo no_evaluation",
        "end",
        "destroy all",
    ]


def read_kick(text, vp, vn):
    """(kick, lift) in V that kick_commands printed, or None for a point beyond any conversion that did not
    evaluate."""
    # The session echoes every command, so the command's own text is taken out first.
    if "no_evaluation" in text.replace("echo no_evaluation", ""):
        if vp + vn > 1.0 + 1e-9:
            return None
        raise SimulationError(f"kick at {vp:g}, {vn:g} V: the comparator did not evaluate")
    found = read_values(text, ["kick", "lift"])
    return found["kick"], found["lift"]


def kick_points():
    """Grid points (i, j) whose plates can meet in a conversion or border a cell where they do.

    The plates never sum above twice the 0.5 V common mode, so every point beyond KICK_SUM_V lies in cells
    that a conversion touches at one corner at most, and with both plates near vdd the pair does not evaluate.
    """
    return [(i, j) for i in range(len(KICK_V)) for j in range(len(KICK_V)) if KICK_V[i] + KICK_V[j] <= KICK_SUM_V + 1e-9]


def fill_kicks(kicks):
    """Every grid point, those beyond KICK_SUM_V taking the measured point down the diagonal, at the same vp - vn."""
    filled = dict(kicks)
    for i in range(len(KICK_V)):
        for j in range(len(KICK_V)):
            a, b = i, j
            while (a, b) not in kicks and min(a, b) > 0:
                a, b = a - 1, b - 1
            if (a, b) not in kicks:
                raise SimulationError(f"no kick measured near ({KICK_V[i]:g}, {KICK_V[j]:g}) V")
            filled[(i, j)] = kicks[(a, b)]
    return filled


def kick_deck(env, title, plates, shunt=False):
    """Comparator, SR latch and buffer clocked once, their inputs on two held plates.

    plates is the deck text of the load on topp and topn.
    """
    return head(env, title, shunt=shunt) + f"""
* CLOCK
vclk clkin 0 pulse(0 {{vdd}} {comparator.CLOCK_EDGE_NS}n 200p 200p 30n 60n)
xclkbuf clkc clkin vddd vss sg13g2_buf_4
cclk clkc vss 5f

* HELD PLATES
* Each plate is held on 1 Gohm to its own source, which gives the operating point a DC path and moves the
* plate by microvolts over one evaluation.
vkp sourcep 0 dc 0.5
vkn sourcen 0 dc 0.5
rdcp sourcep topp 1g
rdcn sourcen topn 1g
{plates}
* COMPARATOR AND LOAD
xcmp vdda vss clkc topp topn outp outn sar10_comparator
xlatch vdda vss outp outn q qb sar10_srlatch
xqbuf cmp q vddd vss sg13g2_buf_1
.end
"""


def bare_plates():
    """One array's 3.27 pF of cap_cmim on each plate."""
    return f"xplatep topp vss cap_cmim {PLATE_WL}\nxplaten topn vss cap_cmim {PLATE_WL}\n"


def held_arrays():
    """Both arrays, each bit on its own source (vbpI and vbnI, 0 for vref)."""
    lines = []
    for bit in range(parameters.BITS - 1, -1, -1):
        for side in parameters.SIDES:
            lines.append(f"vb{side}{bit} b{side}{bit}_in 0 dc 0")
            lines.append(f"xb{side}{bit} d{side}{bit} b{side}{bit}_in vddd vss sg13g2_buf_1")
    order = " ".join(f"{{side}}{bit}" for bit in range(parameters.BITS - 1, -1, -1))
    lines.append(f"xdacp topp vref vss {order.format(side='dp')} sar10_cdac")
    lines.append(f"xdacn topn vref vss {order.format(side='dn')} sar10_cdac")
    return "\n".join(lines) + "\n"


def measure_kick(env):
    deck = kick_deck(env, "model parameters: comparator kick against both plates", bare_plates())
    session = comparator.Session(deck, Path(env["dir"]) / "kick", "kick")
    kicks = {}
    try:
        for i, j in kick_points():
            vp, vn = KICK_V[i], KICK_V[j]
            found = read_kick(session.command(kick_commands(vp, vn)), vp, vn)
            if found is not None:
                kicks[(i, j)] = found[0]
    finally:
        session.close()
    return fill_kicks(kicks)


def measure_kick_bits(env, common_modes):
    """({k: {side: {bit: V}}}, {k: {side: {bit: V}}}, {k: V}) at each decision k of KICK_DECISIONS, plates held at
    cm_k on the real arrays.

    The first two are the changes of the differential kick and of the common-mode lift when bit i of one array
    alone sits at vss, for every bit switched before decision k. The bottom plates answer the fast kick of
    evaluation through their drivers, and a driver holding vss is another device than the one holding vref, so the
    kick follows the bit pattern as well as the plates. The third is the lift with every bit at vref.
    """
    vdd = float(env["vdd"])
    deck = kick_deck(env, "model parameters: comparator kick against the bit pattern", held_arrays(), shunt=True)
    session = comparator.Session(deck, Path(env["dir"]) / "kick_bits", "kick_bits")
    kicks, lifts, bases = {}, {}, {}
    try:
        for k in parameters.KICK_DECISIONS:
            cm = common_modes[k]
            base_kick, bases[k] = read_kick(session.command(kick_commands(cm, cm)), cm, cm)
            kicks[k], lifts[k] = {side: {} for side in parameters.SIDES}, {side: {} for side in parameters.SIDES}
            # Only bits switched before decision k are measured there, on each array, because no conversion
            # reaches decision k with a later bit at vss.
            for side in parameters.SIDES:
                for bit in parameters.switched_bits(k):
                    session.command([f"alter vb{side}{bit} dc={vdd:.6f}"])
                    kick, lift = read_kick(session.command(kick_commands(cm, cm)), cm, cm)
                    session.command([f"alter vb{side}{bit} dc=0"])
                    kicks[k][side][bit] = kick - base_kick
                    lifts[k][side][bit] = lift - bases[k]
    finally:
        session.close()
    return kicks, lifts, bases


def pattern_kick(kicks, lifts, base, p_bits, n_bits):
    """(differential kick, lift) in V of a bit pattern, from the single-bit changes at one common mode.

    kicks and lifts are {side: {bit: V}}, each array's bits measured on that array. Every switched bit adds its
    own term to the reciprocal of each plate's rise, as admittances add.
    """
    if not base > 0:
        raise SimulationError(f"lift {base * 1e3:.3f} mV with every bit at vref: must be positive")
    changes = {side: {plate: {bit: lifts[side][bit] + sign * kicks[side][bit] / 2 for bit in kicks[side]}
                      for plate, sign in (("p", 1), ("n", -1))}
               for side in parameters.SIDES}
    if any(not base + change > 0
           for side in changes.values() for plate in side.values() for change in plate.values()):
        raise SimulationError("a single bit leaves a plate's lift at or below zero")

    def rise(plate):
        admittance = 1 / base
        for side, bits in (("p", p_bits), ("n", n_bits)):
            admittance += sum(1 / (base + changes[side][plate][bit]) - 1 / base for bit in bits)
        return 1 / admittance

    rise_p, rise_n = rise("p"), rise("n")
    return rise_p - rise_n, (rise_p + rise_n) / 2


def along_common_mode(table, common_modes, common):
    """table {k: value} taken linearly in common mode between the cm_k of its decisions, held beyond the ends."""
    if not table:
        raise SimulationError("no point to interpolate in common mode")
    points = sorted(table, key=lambda k: common_modes[k])
    return float(np.interp(common, [common_modes[k] for k in points], [table[k] for k in points]))


# OFFSET
def track_offset(decide, center, half_width, resolution=RESOLUTION_V, widenings=WIDENINGS):
    """Input at which decide() turns from False to True, bisected in a window around center.

    The window's ends are decided only when every step fell to one side, and a window that does not
    bracket moves out by four times its width, at most `widenings` times.
    """
    if not half_width > 0 or not resolution > 0:
        raise ValueError("window and resolution must be positive")
    width = half_width
    low, high = center - width, center + width
    low_known = high_known = False
    for _ in range(widenings + 1):
        a, b = low, high
        for _ in range(max(1, math.ceil(math.log2((high - low) / resolution)))):
            middle = (a + b) / 2
            if decide(middle):
                b = middle
            else:
                a = middle
        if a == low and not low_known:
            if decide(low):
                high, high_known = low, True
                width *= 4
                low = center - width
                continue
        if b == high and not high_known:
            if not decide(high):
                low, low_known = high, True
                width *= 4
                high = center + width
                continue
        return (a + b) / 2
    raise SimulationError(f"offset outside {low * 1e3:+.3f} to {high * 1e3:+.3f} mV after {widenings} widenings")


def measure_offsets(env, common_modes):
    vdd = float(env["vdd"])
    deck = comparator.testbench(env, "model parameters: offset at each decision common mode") + ".end\n"
    session = comparator.Session(deck, Path(env["dir"]) / "offset", "offset")
    counts = {}
    try:
        def decider(cm):
            def simulate(differential, stop_ns):
                counts[cm] = counts.get(cm, 0) + 1
                return session.command([
                    f"alter vinp dc={cm + differential / 2:.9f}",
                    f"alter vinn dc={cm - differential / 2:.9f}",
                    f"tran 20p {stop_ns}n 0 {OFFSET_STEP_PS}p",
                    f"meas tran level_p find v(outp) at={stop_ns - 0.5}n",
                    f"meas tran level_n find v(outn) at={stop_ns - 0.5}n",
                    "echo decision_levels $&level_p $&level_n",
                    "destroy all",
                ])
            return lambda differential: offset.decide_with_retry(lambda stop: simulate(differential, stop), vdd)

        offsets = {}
        center, half_width = 0.0, FIRST_HALF_WIDTH_V
        for k in range(1, parameters.DECISIONS + 1):
            offsets[k] = track_offset(decider(common_modes[k]), center, half_width)
            center, half_width = offsets[k], HALF_WIDTH_V
    finally:
        session.close()
    return offsets, sum(counts.values())


# NOISE
def measure_noise(env, common_modes):
    """{k: V rms} from the estimate of sar10_extract.noise, with both of its circuits kept loaded."""
    env = env | {"netlist": str(noise.probe_copy(env))}
    vdd = float(env["vdd"])
    folder = Path(env["dir"]) / "noise"
    nodes = ("dp", "dn", "outp", "outn")
    pins = "\n".join(f"lpin_{node} {node} pin_{node} {noise.PIN_HENRY}\nvpin_{node} pin_{node} 0 dc 0" for node in nodes)
    transient = comparator.Session(comparator.testbench(env, "comparator integration", probe=True) + ".end\n",
                                   folder, "integration")
    spectral = comparator.Session(
        comparator.testbench(env, "comparator input-referred noise", clock_high=True, probe=True) +
        f"\n* INTEGRATION POINT\n{pins}\n.end\n", folder, "spectrum")
    try:
        def trace(cm, differential, name, stop_ns):
            data = folder / f"{name}.txt"
            data.unlink(missing_ok=True)
            transient.command([
                "set wr_singlescale",
                f"alter vinp dc={cm + differential / 2:.9f}",
                f"alter vinn dc={cm - differential / 2:.9f}",
                f"tran {noise.STEP_PS}p {stop_ns}n 0 {noise.STEP_PS}p",
                f"linearize {' '.join(noise.TRACE)}",
                f"wrdata {data.name} {' '.join(noise.TRACE)}",
                "destroy all",
            ])
            columns = np.array(read_columns(data, len(noise.TRACE) + 1))
            return {"time": columns[:, 0]} | {vector: columns[:, i + 1] for i, vector in enumerate(noise.TRACE)}

        def band(cm, levels, bandwidth, name):
            data = folder / f"{name}.txt"
            data.unlink(missing_ok=True)
            stop = max(10 * bandwidth, 1e10)
            # noise leaves its integrated plot current, and the spectrum is the plot before it.
            spectral.command(
                ["set wr_singlescale", f"alter vinp dc={cm:.9f}", f"alter vinn dc={cm:.9f}"] +
                [f"alter vpin_{node} dc={level:.6f}" for node, level in levels.items()] +
                [f"noise v(dp, dn) vinp dec {noise.POINTS_PER_DECADE} {noise.LOW_FREQUENCY_HZ} {stop}",
                 "setplot previous", f"wrdata {data.name} inoise_spectrum", "destroy all"])
            frequency, density = zip(*read_columns(data, 2))
            return noise.integrated_rms(frequency, density, bandwidth)

        figures = {}
        for k, cm in common_modes.items():
            # Nothing after the window is used, so the transients stop early unless the window runs past.
            for stop_ns in NOISE_STOPS_NS:
                quiet = trace(cm, 0.0, f"cm{k}_quiet", stop_ns)
                try:
                    start, end = noise.integration_window(quiet, vdd)
                except SimulationError:
                    if stop_ns == NOISE_STOPS_NS[-1]:
                        raise
                    continue
                if end <= (stop_ns - NOISE_MARGIN_NS) * 1e-9 or stop_ns == NOISE_STOPS_NS[-1]:
                    break
            driven = trace(cm, noise.GAIN_INPUT_V, f"cm{k}_driven", stop_ns)
            if quiet["time"].shape != driven["time"].shape:
                raise SimulationError("the two transients have different time points")
            window = end - start
            time_s = quiet["time"]
            gain = ((driven["v(dp)"] - driven["v(dn)"]) - (quiet["v(dp)"] - quiet["v(dn)"])) / noise.GAIN_INPUT_V
            rate = np.gradient(gain, time_s)
            gain_end = float(np.interp(end, time_s, gain))
            rates, bands = [], []
            for instant_index in range(noise.INSTANTS):
                instant = start + (instant_index + 0.5) * window / noise.INSTANTS
                levels = {node: float(np.interp(instant, time_s, quiet[f"v({node})"])) for node in nodes}
                rates.append(float(np.interp(instant, time_s, rate)))
                bands.append(band(cm, levels, 1 / (2 * window), f"cm{k}_instant{instant_index}"))
            figures[k] = noise.estimate(window, gain_end, rates, bands)
    finally:
        transient.close()
        spectral.close()
    return figures


# DECISION TIME
def fit_decision_time(small_input, small_time, large_input, large_time, reference=DECISION_SMALL_V):
    """(t0, tau) of t = t0 + tau ln(reference / |input|) through two decisions."""
    small, large = abs(small_input), abs(large_input)
    if not 0 < small < large:
        raise SimulationError(f"decision inputs {small_input:g} and {large_input:g} V: the first must be smaller")
    tau = (small_time - large_time) / math.log(large / small)
    if not tau > 0:
        raise SimulationError(f"the smaller input decided no later ({small_time:.4g} against {large_time:.4g} s)")
    return small_time - tau * math.log(reference / small), tau


def slowest(fits):
    """(t0, tau) taking the larger of each over the polarities."""
    fits = list(fits)
    if not fits:
        raise SimulationError("no decision-time fit")
    return max(t0 for t0, _ in fits), max(tau for _, tau in fits)


def decision_sequence(offset_v):
    """(input V, output that must rise) of each evaluation; the first one only sets the SR latch."""
    return [(offset_v - DECISION_LARGE_V, None), (offset_v + DECISION_SMALL_V, "q"),
            (offset_v - DECISION_SMALL_V, "qb"), (offset_v + DECISION_LARGE_V, "q"),
            (offset_v - DECISION_LARGE_V, "qb")]


def measure_decision_time(env, cm, offset_v):
    sequence = decision_sequence(offset_v)
    period = DECISION_PERIOD_NS
    start_ns = comparator.CLOCK_EDGE_NS
    points_p, points_n = [], []
    for index, (differential, _) in enumerate(sequence):
        change_ns = start_ns + index * period - (period - DECISION_HIGH_NS) / 2
        for points, sign in ((points_p, 1), (points_n, -1)):
            level = cm + sign * differential / 2
            if index:
                points.append(f"{change_ns - 0.5:.3f}n {points[-1].split()[-1]}")
                points.append(f"{change_ns + 0.5:.3f}n {level:.9f}")
            else:
                points.append(f"0 {level:.9f}")
    deck = comparator.testbench(env, "model parameters: decision time against input")
    for old, new in ((f"pulse(0 {{vdd}} {start_ns}n 200p 200p 30n 60n)",
                      f"pulse(0 {{vdd}} {start_ns}n 200p 200p {DECISION_HIGH_NS}n {period}n)"),
                     ("vinp sourcep 0 dc 0.5 ac 1", f"vinp sourcep 0 pwl({' '.join(points_p)})"),
                     ("vinn sourcen 0 dc 0.5", f"vinn sourcen 0 pwl({' '.join(points_n)})")):
        if deck.count(old) != 1:
            raise SimulationError(f"decision testbench: expected one '{old}'")
        deck = deck.replace(old, new)
    pairs = []
    for index, (_, output) in enumerate(sequence):
        if output is None:
            continue
        pairs.append((f"clock_{index}", f"when v(clkc)=half rise={index + 1}"))
        pairs.append((f"out_{index}", f"when v({output})=half rise=1 td={start_ns + index * period - 1}n"))
    stop_ns = start_ns + len(sequence) * period
    deck += f"""
.control
set num_threads=1
set numdgt=10
save v(clkc) v(q) v(qb) v(vdda)
tran 10p {stop_ns}n 0 {DECISION_STEP_PS}p
let half = v(vdda)[0]/2
{reads(pairs)}
.endc
.end
"""
    found = read_values(run(deck, Path(env["dir"]) / "decision", "decision", timeout_s=600), [n for n, _ in pairs])
    times = {index: found[f"out_{index}"] - found[f"clock_{index}"] for index in (1, 2, 3, 4)}
    for index, delay in times.items():
        if not 0 < delay < DECISION_HIGH_NS * 1e-9:
            raise SimulationError(f"evaluation {index}: latch output {delay * 1e9:.3f} ns after the clock")
    fits = [fit_decision_time(DECISION_SMALL_V, times[1], DECISION_LARGE_V, times[3]),
            fit_decision_time(DECISION_SMALL_V, times[2], DECISION_LARGE_V, times[4])]
    return slowest(fits), times


# WHOLE SET
def worst(pairs):
    """The entry of largest magnitude from (label, value) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("nothing to pick from")
    return max(pairs, key=lambda pair: abs(pair[1]))


def measure_all(env, noise_on=True, timer=None):
    """({parameter name: value}, extra figures) at the runner's corner and sample."""
    timer = timer or Timer()
    steps = timer.part("steps", measure_steps, env)
    sampled = timer.part("sampled_error", measure_sampled_error, env)
    cm_first = 0.5 + (sampled["p"]["c0"] + sampled["n"]["c0"]) / 2
    steps["cm"] = decision_common_modes(cm_first, steps["steps"])
    leakage = timer.part("leakage", measure_leakage, env, steps["ctop"])
    kicks = timer.part("kick", measure_kick, env)
    kick_bits, lift_bits, lifts = timer.part("kick_bits", measure_kick_bits, env, steps["cm"])
    offsets, decisions = timer.part("offset", measure_offsets, env, steps["cm"])
    # Decision time runs on stiff sources, so it is taken where evaluation lifts the plates at the last decision
    # of code 511 (bit 8 on the n side, bits 7 to 0 on the p side).
    last = parameters.DECISIONS
    lifted = steps["cm"][last] + pattern_kick(kick_bits[last], lift_bits[last], lifts[last], range(8), [8])[1]
    (t0, tau), _ = timer.part("decision_time", measure_decision_time, env, lifted,
                              along_common_mode(offsets, steps["cm"], lifted))
    if noise_on:
        noises = timer.part("noise", measure_noise, env, steps["cm"])
    else:
        noises = {k: 0.0 for k in steps["cm"]}

    result = {"vref": float(env["vref"]), "temperature": float(env["temp"]) + 273.15}
    for side in parameters.SIDES:
        result[f"ctop_{side}"] = steps["ctop"][side]
        for bit in range(parameters.BITS):
            result[f"step_{side}_{bit}"] = steps["steps"][side][bit]
        for name in SAMPLED_ERROR_TERMS:
            result[f"sample_{side}_{name}"] = sampled[side][name]
        for (i, j), rate in leakage[side].items():
            result[f"leak_{side}_{i}_{j}"] = rate
    for k in range(1, parameters.DECISIONS + 1):
        result[f"cm_{k}"] = steps["cm"][k]
        result[f"offset_{k}"] = offsets[k]
        result[f"noise_{k}"] = noises[k]
    result["decision_t0"] = t0
    result["decision_tau"] = tau
    result.update({f"leak_vtop_{i}": v for i, v in enumerate(LEAK_VTOP_V)})
    result.update({f"leak_vin_{j}": v for j, v in enumerate(LEAK_VIN_V)})
    result.update({f"kick_v_{i}": v for i, v in enumerate(KICK_V)})
    result.update({f"kick_{i}_{j}": kick for (i, j), kick in kicks.items()})
    for k in parameters.KICK_DECISIONS:
        for side, prefix in (("p", ""), ("n", "n_")):
            result.update({f"kick_{prefix}bit_{bit}_at_{k}": kick for bit, kick in kick_bits[k][side].items()})
            result.update({f"lift_{prefix}bit_{bit}_at_{k}": lift for bit, lift in lift_bits[k][side].items()})
        result[f"lift_at_{k}"] = lifts[k]
    parameters.check(result)
    return result, {"decisions": decisions, "sampled": sampled, "decision_cm": lifted}


def measure(env, noise=True):
    """{parameter name: value}. With noise=False the noise runs are skipped and every noise_k is zero."""
    return measure_all(env, noise_on=noise)[0]


def summary(values_, extras, seconds):
    offsets = [values_[f"offset_{k}"] for k in range(1, parameters.DECISIONS + 1)]
    noises = [values_[f"noise_{k}"] for k in range(1, parameters.DECISIONS + 1)]
    leaks = [(name, value) for name, value in values_.items() if name.startswith(("leak_p_", "leak_n_"))]
    kicks = [(name, value) for name, value in values_.items() if name.startswith("kick_") and name[5].isdigit()]
    figures = {
        "ctop_p_pf": values_["ctop_p"] * 1e12,
        "ctop_n_pf": values_["ctop_n"] * 1e12,
        "step_sum_p_v": sum(values_[f"step_p_{bit}"] for bit in range(parameters.BITS)),
        "step_sum_n_v": sum(values_[f"step_n_{bit}"] for bit in range(parameters.BITS)),
        "cm_1_v": values_["cm_1"],
        "cm_10_v": values_["cm_10"],
        "offset_first_mv": offsets[0] * 1e3,
        "offset_last_mv": offsets[-1] * 1e3,
        "offset_change_all_mv": offset.offset_change(offsets) * 1e3,
        "offset_decisions": extras["decisions"],
        "noise_max_mv": max(noises) * 1e3,
        "noise_min_mv": min(noises) * 1e3,
        "decision_t0_ns": values_["decision_t0"] * 1e9,
        "decision_tau_ns": values_["decision_tau"] * 1e9,
        "leak_max_lsb_per_us": abs(worst(leaks)[1]) * 1e-6 / LSB_V,
        "kick_max_lsb": abs(worst(kicks)[1]) / LSB_V,
        "kick_bits_max_lsb": abs(worst([(name, value) for name, value in values_.items()
                                        if name.startswith(("kick_bit_", "kick_n_bit_"))])[1]) / LSB_V,
        "kick_bit_8_change_pct": 100 * (values_[f"kick_bit_8_at_{parameters.KICK_DECISIONS[0]}"] /
                                        values_[f"kick_bit_8_at_{parameters.DECISIONS}"] - 1),
        "kick_n_bit_8_off_mirror_pct": 100 * (-values_[f"kick_n_bit_8_at_{parameters.DECISIONS}"] /
                                              values_[f"kick_bit_8_at_{parameters.DECISIONS}"] - 1),
        "lift_first_mv": values_[f"lift_at_{parameters.KICK_DECISIONS[0]}"] * 1e3,
        "lift_last_mv": values_[f"lift_at_{parameters.DECISIONS}"] * 1e3,
        "decision_cm_v": extras["decision_cm"],
    }
    for side in parameters.SIDES:
        fit = extras["sampled"][side]
        figures[f"sample_{side}_c0_mv"] = fit["c0"] * 1e3
        figures[f"sample_{side}_s0_ps"] = fit["s0"] * 1e12
        figures[f"sample_{side}_s1_ps_per_v"] = fit["s1"] * 1e12
        figures[f"sample_{side}_s2_ps_per_v2"] = fit["s2"] * 1e12
        figures[f"sample_{side}_s2_error_ps_per_v2"] = fit["s2_standard_error"] * 1e12
        figures[f"sample_{side}_residual_uv"] = fit["residual_rms"] * 1e6
    figures.update({f"seconds_{name}": value for name, value in seconds.items()})
    figures["seconds_total"] = sum(seconds.values())
    return figures


def main():
    timer = Timer()
    try:
        env = environment()
        found, extras = measure_all(env, timer=timer)
        parameters.write(Path(env["dir"]) / "model.params", found)
        parameters.read(Path(env["dir"]) / "model.params")
        figures = summary(found, extras, timer.seconds)
    except (SimulationError, parameters.ParameterError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
