"""Deck parts that the block runs share: supplies, the sample clock, switches, arrays and measure lines."""

from sar10_extract import comparator
from sar10_extract.ngspice import values
from sar10_model import parameters

SOURCE_OHMS = 1e3
READ_PREFIX = "got_"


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
