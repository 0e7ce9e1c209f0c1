"""Comparator kickback onto two held plates, over the plates' levels, from one evaluation a point."""

from pathlib import Path

from sar10_extract import comparator
from sar10_extract.ngspice import SimulationError
from sar10_model.deck import READ_PREFIX, head, read_values

KICK_V = (0.0, 0.25, 0.5, 0.75, 1.0)
PLATE_WL = "w=46.7u l=46.7u"
# The outputs trip within 1.5 ns of clkc at tt, so a short run sees nearly every window close. A point that did not
# trip runs again to the long stop, so that a slow evaluation is not taken for none. A run that stops before the
# outputs have latched moves the next run's lift (note on the bit-pattern lift and the operating point), so a point
# that trips within LATCH_NS of the short stop runs again to the long one as well.
STOP_NS = 3
LONG_STOP_NS = 16
LATCH_NS = 0.5
SUM_V = 1.25


def commands(vp, vn, stop_ns):
    """One evaluation from plates held at vp and vn, echoing the differential kick and the common-mode lift,
    each averaged over the integration window less its value before the clock."""
    return [
        f"alter vkp dc={vp:.6f}",
        f"alter vkn dc={vn:.6f}",
        f"tran 20p {stop_ns:g}n 0 0.1n",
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
        f"echo {READ_PREFIX}trip = $&trip",
        "else",
        "echo no_evaluation",
        "end",
        "destroy all",
    ]


def evaluated(text):
    # The session echoes every command, so the command's own text is taken out first.
    return "no_evaluation" not in text.replace("echo no_evaluation", "")


def read(text, vp, vn):
    """(kick, lift) in V that commands() printed, or None for a point beyond any conversion that did not
    evaluate."""
    if not evaluated(text):
        if vp + vn > 1.0 + 1e-9:
            return None
        raise SimulationError(f"kick at {vp:g}, {vn:g} V: the comparator did not evaluate")
    found = read_values(text, ["kick", "lift"])
    return found["kick"], found["lift"]


def latched(text):
    """Whether an evaluation that commands() ran to STOP_NS tripped early enough to have latched by then."""
    return evaluated(text) and read_values(text, ["trip"])["trip"] <= (STOP_NS - LATCH_NS) * 1e-9


def evaluate(session, vp, vn):
    """(kick, lift) of one evaluation, or None as read() gives it, run to the long stop only if needed."""
    text = session.command(commands(vp, vn, STOP_NS))
    if not latched(text):
        text = session.command(commands(vp, vn, LONG_STOP_NS))
    return read(text, vp, vn)


def points():
    """Grid points (i, j) whose plates can meet in a conversion or border a cell where they do.

    The plates never sum above twice the 0.5 V common mode, so every point beyond SUM_V lies in cells
    that a conversion touches at one corner at most, and with both plates near vdd the pair does not evaluate.
    """
    return [(i, j) for i in range(len(KICK_V)) for j in range(len(KICK_V)) if KICK_V[i] + KICK_V[j] <= SUM_V + 1e-9]


def fill(kicks):
    """Every grid point, those beyond SUM_V taking the measured point down the diagonal, at the same vp - vn."""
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


def deck(env, title, plates, shunt=False):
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


def measure(env):
    session = comparator.Session(deck(env, "model parameters: comparator kick against both plates", bare_plates()),
                                 Path(env["dir"]) / "kick", "kick")
    kicks = {}
    try:
        for i, j in points():
            found = evaluate(session, KICK_V[i], KICK_V[j])
            if found is not None:
                kicks[(i, j)] = found[0]
    finally:
        session.close()
    return fill(kicks)
