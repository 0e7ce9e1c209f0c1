import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from sar10_extract.ngspice import SimulationError
from sar10_model import parameters
from sar10_model.parameters import ParameterError
from sar10_model.record import (CODES, RAMP_CONVERSIONS, SINE_CONVERSIONS, SINE_CYCLES, code_density,
                                linearity_figures, read_record, sine_figures)
from sar10_model.simulate import BINARY, dc_codes, model_figures, run_record

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
IDEAL = CASES / "model_ideal.params"
EXAMPLE = CASES / "model_example.params"
T0_ZERO = CASES / "model_decision_t0_zero.params"
ICARUS = ROOT / "build" / "model" / "sar10_model_tb.vvp"
LSB = 1.0 / 512
IDEAL_SNDR_DB = 6.02 * 10 + 1.76 - 1.0  # -1 dBFS sine on a 10-bit quantiser


def mid_code(code):
    return (code - 512 + 0.5) * LSB


def ideal_code(difference, gain=1.0):
    return min(max(math.floor(512 + difference * gain / LSB), 0), CODES - 1)


def read_parameters(path=IDEAL):
    pairs = [line.split(" ") for line in Path(path).read_text().splitlines()]
    return {name: float(value) for name, value in pairs}


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))
    return path


@pytest.fixture(scope="module", autouse=True)
def built():
    assert BINARY.is_file(), f"{BINARY} missing, run make first"


# IDEAL CONVERTER
@pytest.fixture(scope="module")
def ideal_figures(tmp_path_factory):
    return model_figures(IDEAL, tmp_path_factory.mktemp("ideal"), noise=False)


def test_ideal_sndr_is_quantisation_limited(ideal_figures):
    assert ideal_figures["sndr_db"] == pytest.approx(IDEAL_SNDR_DB, abs=0.3)
    assert ideal_figures["sfdr_db"] > 72


def test_ideal_code_density_is_flat(ideal_figures):
    assert ideal_figures["dnl_lsb"] < 0.03
    assert ideal_figures["inl_lsb"] < 0.03


def test_records_are_fast(ideal_figures):
    assert ideal_figures["sine_s"] + ideal_figures["ramp_s"] < 15


def test_ideal_dc_codes(tmp_path):
    inputs = [-1.2, -0.9, -0.64, -0.37, -0.11, 0.13, 0.39, 0.66, 0.9, 1.2]
    assert dc_codes(IDEAL, inputs, tmp_path) == [ideal_code(value) for value in inputs]


# TOP-PLATE PARASITIC
def test_top_plate_parasitic_moves_code(tmp_path):
    # 5 % of the array on each top plate shrinks every step by 1/1.05, so an input reads 1.05 times larger.
    parasitic = 0.05
    parameters = read_parameters()
    for side in "pn":
        for bit in range(9):
            parameters[f"step_{side}_{bit}"] /= 1 + parasitic
    common = 0.5
    for decision in range(1, 11):
        parameters[f"cm_{decision}"] = common
        if decision < 10:
            common -= parameters[f"step_p_{9 - decision}"] / 2
    inputs = [-0.8, -0.4, 0.4, 0.8]
    codes = dc_codes(write_parameters(tmp_path / "parasitic.params", parameters), inputs, tmp_path)
    expected = [ideal_code(value, 1 + parasitic) for value in inputs]
    assert codes == expected
    assert expected[-1] - ideal_code(0.8) == 21 and expected[0] - ideal_code(-0.8) == -21


# OFFSET, KICK AND SAMPLING ERROR SIGNS
def shifted_codes(tmp_path, changes, inputs):
    parameters = read_parameters() | changes
    return dc_codes(write_parameters(tmp_path / "shifted.params", parameters), inputs, tmp_path)


CODES_UNDER_TEST = [100, 511, 512, 900]


def test_positive_offset_lowers_code(tmp_path):
    changes = {f"offset_{decision}": LSB for decision in range(1, 11)}
    codes = shifted_codes(tmp_path, changes, [mid_code(code) for code in CODES_UNDER_TEST])
    assert codes == [code - 1 for code in CODES_UNDER_TEST]


def test_positive_kick_raises_code(tmp_path):
    changes = {f"kick_{i}_{j}": LSB for i in range(5) for j in range(5)}
    codes = shifted_codes(tmp_path, changes, [mid_code(code) for code in CODES_UNDER_TEST])
    assert codes == [code + 1 for code in CODES_UNDER_TEST]


KICK_DECISIONS = (2, 3, 4, 7, 10)


def kick_table(name, value, decisions=KICK_DECISIONS):
    return {f"{name}_at_{decision}": value for decision in decisions}


def pattern_reference(value, kick):
    """Ideal successive approximation with kick(decision, p bits, n bits) added to vp - vn."""
    residue, p_bits, n_bits, decisions = value, [], [], []
    for decision in range(1, 11):
        higher = residue + kick(decision, p_bits, n_bits) > 0
        decisions.append(int(higher))
        if decision < 10:
            (p_bits if higher else n_bits).append(9 - decision)
            residue += -(2 ** (9 - decision)) * LSB if higher else (2 ** (9 - decision)) * LSB
    return int("".join(map(str, decisions)), 2)


def test_bit_pattern_kick_follows_the_switched_side(tmp_path):
    # Bit 8 falls on the p side for an input above mid-scale and on the n side below it, so a kick of 2 LSB for a
    # p bit at vss lifts the codes above mid-scale by 2, and one of -2 LSB for an n bit lowers those below it.
    inputs = [mid_code(code) for code in (300, 700)]
    lift = kick_table("lift", 20e-3)
    assert shifted_codes(tmp_path, kick_table("kick_bit_8", 2 * LSB) | lift, inputs) == [300, 702]
    assert shifted_codes(tmp_path, kick_table("kick_n_bit_8", -2 * LSB) | lift, inputs) == [298, 700]
    assert shifted_codes(tmp_path, kick_table("kick_n_bit_8", 3 * LSB) | lift, inputs) == [303, 700]


def test_bit_pattern_kick_follows_common_mode(tmp_path):
    # The ideal plates sit at cm_k = 2^-k at decision k. A bit-8 kick of 4 LSB at cm_4 and none elsewhere is
    # 4 LSB at decision 4, 12/7 LSB at decision 5, 4/7 LSB at decision 6 (on the way down to cm_7) and zero
    # at the others.
    changes = kick_table("kick_bit_8", 0.0) | {"kick_bit_8_at_4": 4 * LSB} | kick_table("lift", 20e-3)
    changes |= kick_table("kick_n_bit_8", 0.0) | {"kick_n_bit_8_at_4": -4 * LSB}
    weights = {4: 4.0, 5: 12 / 7, 6: 4 / 7}

    def kick(decision, p_bits, n_bits):
        side = 1 if 8 in p_bits else -1
        return side * weights.get(decision, 0.0) * LSB

    inputs = [446 * LSB, 479 * LSB, 495.3 * LSB, -446 * LSB, -479 * LSB, 0.2]
    codes = shifted_codes(tmp_path, changes, inputs)
    assert codes == [pattern_reference(value, kick) for value in inputs]
    assert [codes[0], codes[1], codes[3], codes[4]] != [ideal_code(inputs[i]) for i in (0, 1, 3, 4)]


def test_bits_on_one_side_combine_in_the_reciprocal(tmp_path):
    # With every bit at vref both plates rise 10 mV. Bits 8 and 7 each take 5 mV off their own plate alone, so
    # together they leave it 1 / (1/10 + 2 (1/5 - 1/10)) = 3.33 mV, a change of -6.67 mV and not -10 mV.
    changes = kick_table("lift", 10e-3)
    for bit in (8, 7):
        changes |= kick_table(f"kick_bit_{bit}", -5e-3, [d for d in KICK_DECISIONS if d >= 10 - bit])
        changes |= kick_table(f"lift_bit_{bit}", -2.5e-3, [d for d in KICK_DECISIONS if d >= 10 - bit])
        changes |= kick_table(f"kick_n_bit_{bit}", 5e-3, [d for d in KICK_DECISIONS if d >= 10 - bit])
        changes |= kick_table(f"lift_n_bit_{bit}", -2.5e-3, [d for d in KICK_DECISIONS if d >= 10 - bit])

    def rise(bits, reciprocal=True):
        count = len({8, 7} & set(bits))
        return 1 / (1 / 10e-3 + count * (1 / 5e-3 - 1 / 10e-3)) if reciprocal else 10e-3 - 5e-3 * count

    def kick(decision, p_bits, n_bits):
        return rise(p_bits) - rise(n_bits)

    def linear(decision, p_bits, n_bits):
        return rise(p_bits, False) - rise(n_bits, False)

    inputs = [(384 + 4.2) * LSB, -(384 + 4.2) * LSB, (384 - 7.3) * LSB, (128 + 2.0) * LSB]
    codes = shifted_codes(tmp_path, changes, inputs)
    assert codes == [pattern_reference(value, kick) for value in inputs]
    assert codes[:2] != [pattern_reference(value, linear) for value in inputs[:2]]


@pytest.mark.parametrize("name", ["kick_bit_8_at_2", "kick_n_bit_8_at_2"])
def test_bit_kick_without_a_positive_lift_stops_the_run(tmp_path, name):
    parameters = read_parameters() | {name: 1e-3}
    with pytest.raises(SimulationError):
        run_record(write_parameters(tmp_path / "no_lift.params", parameters), "sine", tmp_path, noise=False)


def test_lift_moves_the_offset_look_up(tmp_path):
    # Offsets of 2 LSB below cm_5 and none above. Lifted by cm_5 - cm_10, even the last decision looks them up at
    # cm_5 or above and the codes are ideal. Without the lift, or with it taken downwards, they are not.
    offsets = {f"offset_{k}": (2 * LSB if k > 5 else 0.0) for k in range(1, 11)}
    lifts = kick_table("lift", 2.0 ** -5 - 2.0 ** -10)
    inputs = [mid_code(code) + 0.25 * LSB for code in (100, 511, 512, 900)]
    ideal = [ideal_code(value) for value in inputs]
    assert shifted_codes(tmp_path, offsets | lifts, inputs) == ideal
    assert shifted_codes(tmp_path, offsets, inputs) != ideal
    lowered = {name: -value for name, value in lifts.items()}
    assert shifted_codes(tmp_path, offsets | lowered, inputs) != ideal


def test_sampling_error_moves_its_own_side(tmp_path):
    inputs = [mid_code(code) for code in CODES_UNDER_TEST]
    assert shifted_codes(tmp_path, {"sample_p_c0": 2 * LSB}, inputs) == [code + 2 for code in CODES_UNDER_TEST]
    assert shifted_codes(tmp_path, {"sample_n_c0": 2 * LSB}, inputs) == [code - 2 for code in CODES_UNDER_TEST]


def signed_third_harmonic(codes):
    """Part of the third harmonic in quadrature with sin(3 phase), phase being the fundamental's, over the fundamental.

    A differential error of -h cos(3 phase) on 2 A sin(phase) reads h / (2 A). A static cubic gives sin(3 phase) and
    reads zero.
    """
    spectrum = np.fft.fft(codes - np.mean(codes))
    fundamental = spectrum[SINE_CYCLES]
    third = spectrum[3 * SINE_CYCLES % SINE_CONVERSIONS]
    turn = (fundamental / abs(fundamental)) ** 3
    return float(np.imag(third / turn)) / abs(fundamental)


@pytest.mark.parametrize("s2", [6.5e-9, -6.5e-9])
def test_even_slope_term_gives_its_third_harmonic(tmp_path, s2):
    # Each side holds (s2 x^2) slope with x = +-a, so the difference carries 2 s2 a^2 a', whose third harmonic is
    # s2 A^2 w / 4 of a sine of 2 A peak. With 6.5 ns/V^2 that is -60 dBc, well above the quantisation floor.
    changes = {"sample_p_s2": s2, "sample_n_s2": s2}
    path = write_parameters(tmp_path / "even_slope.params", read_parameters() | changes)
    codes = read_record(run_record(path, "sine", tmp_path, noise=False), "sine", SINE_CONVERSIONS)
    side_peak = 0.891250938 / 2
    omega = 2 * math.pi * SINE_CYCLES / SINE_CONVERSIONS * 1e6
    assert signed_third_harmonic(codes) == pytest.approx(s2 * side_peak ** 2 * omega / 4, rel=0.1)


def test_odd_slope_term_cancels_between_the_sides(tmp_path):
    changes = {"sample_p_s1": 6.5e-9, "sample_n_s1": 6.5e-9}
    path = write_parameters(tmp_path / "odd_slope.params", read_parameters() | changes)
    codes = read_record(run_record(path, "sine", tmp_path, noise=False), "sine", SINE_CONVERSIONS)
    assert abs(signed_third_harmonic(codes)) < 5e-5


def sar_reference(difference, drift):
    """Ideal successive approximation with drift[k] added to vp - vn at decision k."""
    residue = difference
    decisions = []
    for decision in range(10):
        higher = residue + drift[decision] > 0
        decisions.append(int(higher))
        if decision < 9:
            residue += -(2 ** (8 - decision)) * LSB if higher else (2 ** (8 - decision)) * LSB
    return int("".join(map(str, decisions)), 2)


def test_leakage_integrates_over_the_hold(tmp_path):
    # The p plate rises at a constant rate from the sampling edge, decision k comes k - 0.5 cycles later.
    rate = 2000.0
    changes = {f"leak_p_{i}_{j}": rate for i in range(5) for j in range(3)}
    inputs = [mid_code(code) + 0.3 * LSB for code in (100, 300, 511, 600, 1000)]
    drift = [rate * (decision + 0.5) * 62.5e-9 for decision in range(10)]
    codes = shifted_codes(tmp_path, changes, inputs)
    assert codes == [sar_reference(value, drift) for value in inputs]
    assert codes != [ideal_code(value) for value in inputs]


# DECISION TIME
def test_slow_decision_keeps_the_last_one(tmp_path):
    # 25 ns + 2 ns ln(1 mV / 10 uV) is 34.2 ns, past the 31.25 ns low half, so decision 1 repeats the 0 of
    # decision 10 before it and 512 is read as 511.
    changes = {"decision_t0": 25e-9, "decision_tau": 2e-9}
    assert shifted_codes(tmp_path, changes, [mid_code(512) - 0.2 * LSB, 10e-6]) == [512, 511]
    assert shifted_codes(tmp_path, {}, [mid_code(512) - 0.2 * LSB, 10e-6]) == [512, 512]


def test_decision_never_in_time_reads_zero(tmp_path):
    assert shifted_codes(tmp_path, {"decision_t0": 40e-9}, [0.5, -0.5, 0.9]) == [0, 0, 0]


# OFFSET STEP AND DNL
def offset_step_density(tmp_path, first, later):
    parameters = read_parameters() | {"offset_1": first} | {f"offset_{k}": later for k in range(2, 11)}
    path = write_parameters(tmp_path / "step.params", parameters)
    dnl, inl = code_density(read_record(run_record(path, "ramp", tmp_path, noise=False), "ramp",
                                        RAMP_CONVERSIONS))
    return dnl, inl


@pytest.mark.parametrize("first, later", [(0.0, 0.5e-3), (0.5e-3, 0.0)])
def test_offset_step_gives_dnl_at_mid_scale(tmp_path, first, later):
    # codes 511 and 512 have one edge set by decision 1 and the other by decision 10
    dnl, _ = offset_step_density(tmp_path, first, later)
    step_lsb = (later - first) / LSB
    assert dnl[511 - 1] == pytest.approx(-step_lsb, abs=0.03)
    assert dnl[512 - 1] == pytest.approx(step_lsb, abs=0.03)
    others = np.delete(dnl, [511 - 1, 512 - 1])
    assert np.max(np.abs(others)) < 0.03


# NOISE AND SEEDS
def test_noise_is_seeded(tmp_path):
    def codes(seed, folder):
        return read_record(run_record(EXAMPLE, "sine", tmp_path / folder, seed=seed), "sine", SINE_CONVERSIONS)
    first, again, other = codes(5, "a"), codes(5, "b"), codes(6, "c")
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)


def test_example_figures_are_plausible(tmp_path):
    figures = model_figures(EXAMPLE, tmp_path, seed=1)
    assert 55 < figures["sndr_db"] < IDEAL_SNDR_DB
    assert 0.1 < figures["dnl_lsb"] < 0.8


# PARAMETER FILE
def broken_files():
    text = IDEAL.read_text()
    lines = text.splitlines(keepends=True)
    return {
        "missing": "".join(lines[1:]),
        "repeated": text + lines[5],
        "unknown": text + "step_p_9 1.000000000e+00\n",
        "nan": text.replace("offset_3 0.000000000e+00", "offset_3 nan"),
        "short_form": text.replace("vref 1.000000000e+00", "vref 1.0"),
        "cut_exponent": text[:-2],
        "blank_line": text + "\n",
        "two_spaces": text.replace("vref 1.", "vref  1."),
        "capital": text.replace("vref 1.", "Vref 1."),
        "cm_rising": text.replace("cm_2 2.5", "cm_2 7.5"),
        "decision_t0_zero": T0_ZERO.read_text(),
        "decision_tau_zero": text.replace("decision_tau 1.000000000e-15", "decision_tau 0.000000000e+00"),
        "empty": "",
    }


@pytest.mark.parametrize("case", sorted(broken_files()))
def test_bad_parameter_file_stops_verilator(tmp_path, case):
    path = tmp_path / "broken.params"
    path.write_text(broken_files()[case])
    with pytest.raises(SimulationError):
        run_record(path, "sine", tmp_path, noise=False)


@pytest.mark.parametrize("case", ["missing", "repeated", "nan", "cut_exponent", "decision_t0_zero"])
def test_bad_parameter_file_stops_icarus(tmp_path, case):
    if not ICARUS.is_file():
        pytest.fail(f"{ICARUS} missing, run make first")
    if shutil.which("vvp") is None:
        pytest.fail("vvp is not on PATH")
    path = tmp_path / "broken.params"
    path.write_text(broken_files()[case])
    done = subprocess.run(["vvp", "-n", str(ICARUS), f"+parameters={path}", "+mode=sine", "+noise=0",
                           f"+out={tmp_path / 'out.txt'}"], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not (tmp_path / "out.txt").exists() or "end" not in (tmp_path / "out.txt").read_text()


def test_both_readers_refuse_a_zero_decision_time(tmp_path):
    with pytest.raises(ParameterError, match="decision_t0"):
        parameters.read(T0_ZERO)
    assert parameters.read(IDEAL)["decision_t0"] > 0
    assert read_parameters(T0_ZERO) == read_parameters(IDEAL) | {"decision_t0": 0.0}
    with pytest.raises(SimulationError, match="decision_t0"):
        run_record(T0_ZERO, "sine", tmp_path, noise=False)


def test_example_parameter_file_has_every_name():
    assert read_parameters(EXAMPLE).keys() == read_parameters(IDEAL).keys()
    assert len(read_parameters(IDEAL)) == 225


def test_bad_dc_inputs_stop_the_run(tmp_path):
    listing = tmp_path / "inputs.txt"
    listing.write_text("0.1\n0.2 V\n")
    with pytest.raises(SimulationError):
        run_record(IDEAL, "dc", tmp_path, inputs=listing)


# RECORD READER
def quantised_sine(count=SINE_CONVERSIONS, cycles=SINE_CYCLES, harmonic_dbc=None):
    phase = 2 * np.pi * cycles * np.arange(count) / count + 0.25
    signal = 0.891250938 * np.sin(phase)
    if harmonic_dbc is not None:
        signal += 0.891250938 * 10 ** (harmonic_dbc / 20) * np.sin(3 * phase)
    return np.clip(np.floor(512 + signal * 512), 0, 1023).astype(int)


def write_record(path, codes, mode, count=None, end=True):
    text = "".join(f"{code}\n" for code in codes)
    if end:
        text += f"end {mode} {len(codes) if count is None else count}\n"
    path.write_text(text)
    return path


def test_reader_accepts_whole_record(tmp_path):
    codes = quantised_sine()
    assert np.array_equal(read_record(write_record(tmp_path / "r.txt", codes, "sine"), "sine", 4096), codes)


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        read_record(tmp_path / "none.txt", "sine", 4096)


def test_reader_rejects_record_without_end_line(tmp_path):
    with pytest.raises(SimulationError):
        read_record(write_record(tmp_path / "r.txt", quantised_sine(), "sine", end=False), "sine", 4096)


def test_reader_rejects_record_cut_in_a_line(tmp_path):
    path = write_record(tmp_path / "r.txt", quantised_sine(), "sine")
    path.write_text(path.read_text()[:-3])
    with pytest.raises(SimulationError):
        read_record(path, "sine", 4096)


def test_reader_rejects_short_record(tmp_path):
    codes = quantised_sine()[:4000]
    with pytest.raises(SimulationError):
        read_record(write_record(tmp_path / "r.txt", codes, "sine"), "sine", 4096)
    with pytest.raises(SimulationError):
        read_record(write_record(tmp_path / "s.txt", codes, "sine", count=4096), "sine")


def test_reader_rejects_garbled_code(tmp_path):
    for bad in ("1024", "-1", "12.0", "0x10", "", "07"):
        codes = [str(code) for code in quantised_sine()]
        codes[17] = bad
        path = tmp_path / "r.txt"
        path.write_text("\n".join(codes) + "\nend sine 4096\n")
        with pytest.raises(SimulationError):
            read_record(path, "sine", 4096)


def test_reader_rejects_other_mode(tmp_path):
    with pytest.raises(SimulationError):
        read_record(write_record(tmp_path / "r.txt", quantised_sine(), "ramp"), "sine", 4096)


def test_spectrum_of_quantised_sine():
    figures = sine_figures(quantised_sine())
    assert figures["sndr_db"] == pytest.approx(IDEAL_SNDR_DB, abs=0.3)


def test_spectrum_sees_a_harmonic():
    figures = sine_figures(quantised_sine(harmonic_dbc=-50))
    assert figures["sfdr_db"] == pytest.approx(50, abs=0.2)
    assert figures["sndr_db"] == pytest.approx(49.6, abs=0.3)


def test_spectrum_rejects_truncated_record():
    with pytest.raises(SimulationError):
        sine_figures(quantised_sine()[:4095])


def test_spectrum_rejects_signal_outside_its_bin():
    with pytest.raises(SimulationError):
        sine_figures(quantised_sine(cycles=1001))


def ramp_codes(widths):
    """A noiseless ramp record whose code k is hit widths[k] times."""
    return np.repeat(np.arange(CODES), widths)


def test_code_density_of_known_widths():
    widths = np.full(CODES, 100)
    widths[300], widths[301] = 150, 50
    widths[700] = 70
    dnl, inl = code_density(ramp_codes(widths))
    lsb = widths[1:-1].sum() / 1022
    assert dnl[300 - 1] == pytest.approx(150 / lsb - 1, abs=1e-9)
    assert dnl[301 - 1] == pytest.approx(50 / lsb - 1, abs=1e-9)
    assert inl[301 - 1] == pytest.approx((299 * 100 + 150) / lsb - 300, abs=1e-9)
    assert inl[0] == 0 and inl[-1] == pytest.approx(0, abs=1e-9)
    assert linearity_figures(ramp_codes(widths))["dnl_lsb"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("first, second, worst", [(20, 150, 0.8), (150, 20, 0.8), (190, 60, 0.9), (60, 190, 0.9)])
def test_code_density_worst_in_both_orders(first, second, worst):
    widths = np.full(CODES, 100)
    widths[200], widths[800] = first, second
    assert linearity_figures(ramp_codes(widths))["dnl_lsb"] == pytest.approx(worst, abs=0.01)


def test_code_density_inl_of_a_bow():
    bow = np.full(CODES, 100)
    bow[1:512] = 101
    bow[512:1023] = 99
    assert linearity_figures(ramp_codes(bow))["inl_lsb"] == pytest.approx(5.11, abs=0.01)
    dnl, inl = code_density(ramp_codes(bow))
    assert inl[511] > 0


def test_code_density_rejects_ramp_short_of_full_scale():
    widths = np.full(CODES, 100)
    widths[1023] = 0
    with pytest.raises(SimulationError):
        code_density(ramp_codes(widths))


def test_code_density_rejects_too_few_hits():
    with pytest.raises(SimulationError):
        code_density(ramp_codes(np.full(CODES, 10)))


def test_ramp_reader_rejects_truncated_record(tmp_path):
    codes = ramp_codes(np.full(CODES, 136))[:RAMP_CONVERSIONS - 10]
    with pytest.raises(SimulationError):
        read_record(write_record(tmp_path / "r.txt", codes, "ramp"), "ramp", RAMP_CONVERSIONS)
