"""Block runs at the bench runner's corner and sample that give the real-number model its parameters."""

import resource
import sys
import time
from pathlib import Path

from sar10_extract import offset
from sar10_extract.ngspice import SimulationError, environment
from sar10_model import (decision_time, kick, kick_pattern, leakage, noise, offsets, parameters, sampled_error,
                         steps)

LSB_V = 2 / 1024


class Timer:
    """Wall and CPU seconds of each part, the CPU time taken over this process and the ngspice runs it ended."""

    def __init__(self):
        self.seconds = {}
        self.cpu_seconds = {}

    @staticmethod
    def cpu():
        own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
        return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime

    def part(self, name, work, *arguments):
        start, start_cpu = time.monotonic(), self.cpu()
        result = work(*arguments)
        self.seconds[name] = time.monotonic() - start
        self.cpu_seconds[name] = self.cpu() - start_cpu
        return result


def worst(pairs):
    """The entry of largest magnitude from (label, value) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("nothing to pick from")
    return max(pairs, key=lambda pair: abs(pair[1]))


def measure_all(env, noise_on=True, timer=None):
    """({parameter name: value}, extra figures) at the runner's corner and sample."""
    timer = timer or Timer()
    plates = timer.part("steps", steps.measure, env)
    sampled = timer.part("sampled_error", sampled_error.measure, env)
    cm_first = 0.5 + (sampled["p"]["c0"] + sampled["n"]["c0"]) / 2
    common_modes = steps.decision_common_modes(cm_first, plates["steps"])
    leaks = timer.part("leakage", leakage.measure, env, plates["ctop"])
    kicks = timer.part("kick", kick.measure, env)
    kick_bits, lift_bits, lifts = timer.part("kick_bits", kick_pattern.measure, env, common_modes)
    found_offsets, decisions = timer.part("offset", offsets.measure, env, common_modes)

    # Decision time runs on stiff sources, so it is taken where evaluation lifts the plates at the last decision
    # of code 511 (bit 8 on the n side, bits 7 to 0 on the p side).
    last = parameters.DECISIONS
    lifted = common_modes[last] + kick_pattern.pattern_kick(kick_bits[last], lift_bits[last], lifts[last],
                                                            range(8), [8])[1]
    (t0, tau), _ = timer.part("decision_time", decision_time.measure, env, lifted,
                              steps.along_common_mode(found_offsets, common_modes, lifted))
    if noise_on:
        noises = timer.part("noise", noise.measure, env, common_modes)
    else:
        noises = {k: 0.0 for k in common_modes}

    # PARAMETER SET
    result = {"vref": float(env["vref"]), "temperature": float(env["temp"]) + 273.15}
    for side in parameters.SIDES:
        result[f"ctop_{side}"] = plates["ctop"][side]
        for bit in range(parameters.BITS):
            result[f"step_{side}_{bit}"] = plates["steps"][side][bit]
        for name in sampled_error.TERMS:
            result[f"sample_{side}_{name}"] = sampled[side][name]
        for (i, j), rate in leaks[side].items():
            result[f"leak_{side}_{i}_{j}"] = rate
    for k in range(1, parameters.DECISIONS + 1):
        result[f"cm_{k}"] = common_modes[k]
        result[f"offset_{k}"] = found_offsets[k]
        result[f"noise_{k}"] = noises[k]
    result["decision_t0"] = t0
    result["decision_tau"] = tau
    result.update({f"leak_vtop_{i}": v for i, v in enumerate(leakage.VTOP_V)})
    result.update({f"leak_vin_{j}": v for j, v in enumerate(leakage.VIN_V)})
    result.update({f"kick_v_{i}": v for i, v in enumerate(kick.KICK_V)})
    result.update({f"kick_{i}_{j}": value for (i, j), value in kicks.items()})
    for k in parameters.KICK_DECISIONS:
        for side, prefix in (("p", ""), ("n", "n_")):
            result.update({f"kick_{prefix}bit_{bit}_at_{k}": value for bit, value in kick_bits[k][side].items()})
            result.update({f"lift_{prefix}bit_{bit}_at_{k}": value for bit, value in lift_bits[k][side].items()})
        result[f"lift_at_{k}"] = lifts[k]
    parameters.check(result)
    return result, {"decisions": decisions, "sampled": sampled, "decision_cm": lifted}


def measure(env, noise=True, timer=None):
    """{parameter name: value}. With noise=False the noise runs are skipped and every noise_k is zero."""
    return measure_all(env, noise_on=noise, timer=timer)[0]


def summary(values_, extras, timer):
    offsets_ = [values_[f"offset_{k}"] for k in range(1, parameters.DECISIONS + 1)]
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
        "offset_first_mv": offsets_[0] * 1e3,
        "offset_last_mv": offsets_[-1] * 1e3,
        "offset_change_all_mv": offset.offset_change(offsets_) * 1e3,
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
    figures.update({f"seconds_{name}": value for name, value in timer.seconds.items()})
    figures.update({f"cpu_seconds_{name}": value for name, value in timer.cpu_seconds.items()})
    figures["cpu_seconds_total"] = sum(timer.cpu_seconds.values())
    return figures


def main():
    timer = Timer()
    try:
        env = environment()
        found, extras = measure_all(env, timer=timer)
        parameters.write(Path(env["dir"]) / "model.params", found)
        parameters.read(Path(env["dir"]) / "model.params")
        figures = summary(found, extras, timer)
    except (SimulationError, parameters.ParameterError) as error:
        print(f"model_parameters: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
