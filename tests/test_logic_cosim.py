import math
import os
import re
import time
from pathlib import Path

import pytest

from sar10_extract.ngspice import SimulationError, read_columns, run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "logic_sequence.sp"
SUBCIRCUIT = ROOT / "spice" / "sar10_logic.spice"
LIBRARY = ROOT / "build" / "cosim" / "sar10_cosim.so"

VDD = 1.2
EDGE0 = 10.0  # ns, first rising clock edge
PERIOD = 62.5
GRID = 15.625  # tran step, so the linearized rows fall on this grid
STOP = 4100.0
RESETS = [(0.0, 240.0), (2705.5, 2992.5)]  # rst_n low, ns

# First rising edge after each release, and the decisions of the conversions that follow
RUNS = [(4, ["1011001011", "0100110100", "1110000111"]), (48, ["0010111001", "1100011010"])]

INPUTS = ["clk", "rst_n", "cmp"]
OUTPUTS = (["sample", "clkc_en"] + [f"dp{bit}" for bit in range(8, -1, -1)] + [f"dn{bit}" for bit in range(8, -1, -1)]
           + [f"code{bit}" for bit in range(9, -1, -1)] + ["valid"])
COLUMNS = ["time"] + INPUTS + OUTPUTS


# LEVEL TABLE
def read_levels(path, vdd=VDD):
    """Rows of {column: bit} from the deck's wrdata file. A level between 10 % and 90 % of vdd, a row off the
    time grid or a file that stops short raises."""
    rows = read_columns(path, len(COLUMNS))
    expected_rows = int(STOP / GRID) + 1
    if len(rows) != expected_rows:
        raise SimulationError(f"{path}: {len(rows)} rows, expected {expected_rows}")
    table = []
    for number, row in enumerate(rows):
        when = row[0] * 1e9
        if abs(when - number * GRID) > 1e-3:
            raise SimulationError(f"{path}: row {number} at {when} ns is off the {GRID} ns grid")
        levels = {"time": when}
        for name, value in zip(COLUMNS[1:], row[1:]):
            if value < 0.1 * vdd:
                levels[name] = 0
            elif value > 0.9 * vdd:
                levels[name] = 1
            else:
                raise SimulationError(f"{path}: {name} = {value} V at {when} ns is no logic level")
        table.append(levels)
    return table


# REFERENCE SEQUENCE
def edge_time(edge):
    return EDGE0 + edge * PERIOD


def expected(when):
    """Output bits at a time at least 5 ns away from every clock edge."""
    levels = dict.fromkeys(OUTPUTS, 0)
    if any(start <= when < end for start, end in RESETS):
        return levels
    edge = math.floor((when - EDGE0) / PERIOD)
    release = max(end for start, end in RESETS if end <= when)
    start = math.ceil((release - EDGE0) / PERIOD)
    if edge < start:
        return levels
    patterns = dict(RUNS)[start]
    conversion, cycle = divmod(edge - start, 16)
    decisions = patterns[conversion]

    levels["sample"] = int(cycle <= 3)
    levels["clkc_en"] = int(4 <= cycle <= 13)
    for step in range(9):
        switched = 5 + step <= cycle <= 14
        levels[f"dp{8 - step}"] = int(switched and decisions[step] == "1")
        levels[f"dn{8 - step}"] = int(switched and decisions[step] == "0")

    finished = [number for number in range(len(patterns)) if start + 16 * number + 14 <= edge]
    if finished:
        code = int(patterns[finished[-1]], 2)
        levels.update({f"code{bit}": (code >> bit) & 1 for bit in range(10)})
        levels["valid"] = 1
    return levels


def mismatches(table, names):
    found = []
    for levels in table:
        reference = expected(levels["time"])
        for name in names:
            if levels[name] != reference[name]:
                found.append(f"{name} = {levels[name]} at {levels['time']:.3f} ns, expected {reference[name]}")
    return found


def code_at(levels):
    return sum(levels[f"code{bit}"] << bit for bit in range(10))


def row_at(table, when):
    return table[round(when / GRID)]


# SIMULATION
def spiceinit(pdk):
    """The kit's osdi lines with its paths written out."""
    text = (pdk / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    lines = [line.replace("$PDK_ROOT/$PDK", str(pdk)) for line in text.splitlines()
             if re.match(r"\s*osdi\s", line)]
    if not lines:
        raise SimulationError("no osdi line in the kit's .spiceinit")
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    assert LIBRARY.is_file(), f"{LIBRARY} missing, run make first"
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    folder = tmp_path_factory.mktemp("logic_cosim")
    (folder / ".spiceinit").write_text(spiceinit(Path(pdk_root) / "ihp-sg13g2"))
    (folder / SUBCIRCUIT.name).write_text(SUBCIRCUIT.read_text().replace("$ROOT", str(ROOT)))

    began = time.monotonic()
    log = run(DECK.read_text().replace("$PDK_ROOT", pdk_root), folder, "logic_sequence", timeout_s=300)
    print(f"ngspice run {time.monotonic() - began:.1f} s")
    if "levels written" not in log:
        raise SimulationError("the deck stopped before writing its levels")
    return read_levels(folder / "logic_levels.txt")


# SEQUENCE ON THE SUBCIRCUIT
def test_bench_clock_and_reset(levels):
    for row in levels:
        phase = (row["time"] - EDGE0) % PERIOD
        if row["time"] > EDGE0:
            assert row["clk"] == int(phase < PERIOD / 2), f"clk at {row['time']} ns"
        in_reset = any(start <= row["time"] < end for start, end in RESETS)
        assert row["rst_n"] == int(not in_reset), f"rst_n at {row['time']} ns"


def test_hold_state_during_reset(levels):
    held = [row for row in levels if any(start <= row["time"] < end for start, end in RESETS)]
    assert len(held) > 30
    for row in held:
        assert all(row[name] == 0 for name in OUTPUTS), f"output high in reset at {row['time']} ns"


def test_reset_assertion_is_asynchronous(levels):
    # The second reset falls 8 ns after a rising edge, and the next row comes before the next rising edge
    index = int(RESETS[1][0] // GRID)
    before, after = levels[index], levels[index + 1]
    assert before["clkc_en"] == 1 and after["time"] < edge_time(44)
    assert all(after[name] == 0 for name in OUTPUTS)


def test_sample_and_comparator_enable(levels):
    assert mismatches(levels, ["sample", "clkc_en"]) == []


def test_capacitor_switching(levels):
    names = [name for name in OUTPUTS if name.startswith("d")]
    assert mismatches(levels, names) == []


def test_code_and_valid(levels):
    assert mismatches(levels, [name for name in OUTPUTS if name.startswith("code")] + ["valid"]) == []


def test_code_updates_at_cycle_14(levels):
    # (first edge of the conversion, its decisions, code and valid shown before)
    for start, decisions, before, valid_before in [(4, "1011001011", 0, 0), (20, "0100110100", 715, 1),
                                                   (48, "0010111001", 0, 0)]:
        cycle_13 = row_at(levels, edge_time(start + 13) + 52.5)
        cycle_14 = row_at(levels, edge_time(start + 14) + 5.625)
        assert (code_at(cycle_13), cycle_13["valid"]) == (before, valid_before)
        assert (code_at(cycle_14), cycle_14["valid"]) == (int(decisions, 2), 1)
    assert [int(decisions, 2) for decisions in ["1011001011", "0100110100", "0010111001"]] == [715, 308, 185]


def test_plates_released_in_cycle_15(levels):
    for start in (4, 20, 48):
        row = row_at(levels, edge_time(start + 15) + 5.625)
        assert all(row[f"d{side}{bit}"] == 0 for side in "pn" for bit in range(9))
        before = row_at(levels, edge_time(start + 14) + 5.625)
        assert sum(before[f"d{side}{bit}"] for side in "pn" for bit in range(9)) == 9


# CHECKS OF THE CHECKER
def synthetic(shift=0.0, swap=False):
    table = []
    for number in range(int(STOP / GRID) + 1):
        when = number * GRID
        levels = {"time": when} | expected(max(when + shift, 0.0))
        if swap:
            levels["dp8"], levels["dn8"] = levels["dn8"], levels["dp8"]
        table.append(levels)
    return table


def test_reference_passes_itself():
    assert mismatches(synthetic(), OUTPUTS) == []


def test_one_cycle_late_is_caught():
    table = synthetic(shift=-PERIOD)
    assert mismatches(table, ["sample"]) and mismatches(table, ["dp8", "dn8"]) and mismatches(table, ["valid"])


def test_swapped_sides_are_caught():
    assert mismatches(synthetic(swap=True), ["dp8", "dn8"])


def write_levels(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))


def good_rows():
    return [[number * GRID * 1e-9] + [0.0] * (len(COLUMNS) - 1) for number in range(int(STOP / GRID) + 1)]


def test_reader_accepts_clean_levels(tmp_path):
    rows = good_rows()
    rows[3][COLUMNS.index("valid")] = VDD
    write_levels(tmp_path / "levels.txt", rows)
    table = read_levels(tmp_path / "levels.txt")
    assert table[3]["valid"] == 1 and table[2]["valid"] == 0 and len(table) == len(rows)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_levels(tmp_path / "levels.txt")


def test_reader_rejects_truncated_file(tmp_path):
    write_levels(tmp_path / "levels.txt", good_rows()[:-5])
    with pytest.raises(SimulationError):
        read_levels(tmp_path / "levels.txt")


def test_reader_rejects_garbled_row(tmp_path):
    write_levels(tmp_path / "levels.txt", good_rows())
    text = (tmp_path / "levels.txt").read_text().splitlines()
    text[7] = text[7].replace("0.00000000e+00", "nan", 1)
    (tmp_path / "levels.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(SimulationError):
        read_levels(tmp_path / "levels.txt")


def test_reader_rejects_midrail_level(tmp_path):
    rows = good_rows()
    rows[9][COLUMNS.index("sample")] = VDD / 2
    write_levels(tmp_path / "levels.txt", rows)
    with pytest.raises(SimulationError):
        read_levels(tmp_path / "levels.txt")


def test_reader_rejects_row_off_grid(tmp_path):
    rows = good_rows()
    rows[4][0] += 1e-9
    write_levels(tmp_path / "levels.txt", rows)
    with pytest.raises(SimulationError):
        read_levels(tmp_path / "levels.txt")
