"""Converter figures on the real-number model, with parameters from this run's own block simulations."""

import sys
from pathlib import Path

from sar10_extract.ngspice import SimulationError, environment
from sar10_model import blocks, parameters, simulate
from sar10_model.budget import budget


def noise_seed(env):
    """The mismatch sample's seed also seeds the model's noise, so every run repeats."""
    seed = env["seed"]
    return int(seed) if seed else 1


def write_seconds(path, timer):
    """CPU and wall seconds of each part of the run, for the cost table of the model parameters."""
    lines = [f"{name} {timer.cpu_seconds[name]:.2f} {timer.seconds[name]:.2f}\n" for name in timer.seconds]
    Path(path).write_text("part cpu_s wall_s\n" + "".join(lines))


def main():
    try:
        env = environment()
        folder = Path(env["dir"])
        timer = blocks.Timer()
        values = blocks.measure(env, timer=timer)
        path = folder / "model.params"
        parameters.write(path, values)
        figures = timer.part("records", simulate.model_figures, path, folder / "records", noise_seed(env))
        write_seconds(folder / "seconds.txt", timer)
        sources, sndr_budget = budget(values)
    except (SimulationError, parameters.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for k in range(1, 11):
        print(f"cm_{k}_v = {values[f'cm_{k}']:.6f}")
        print(f"offset_{k}_mv = {values[f'offset_{k}'] * 1e3:.4f}")
        print(f"noise_{k}_mv = {values[f'noise_{k}'] * 1e3:.4f}")
    for side in ("p", "n"):
        print(f"sample_{side}_s2_ps_per_v2 = {values[f'sample_{side}_s2'] * 1e12:.2f}")
    for name, value in sources.items():
        print(f"budget_{name}_mv = {value * 1e3:.4f}")
    print(f"budget_sndr_db = {sndr_budget:.3f}")
    for name in ("sndr_db", "sfdr_db", "dnl_lsb", "inl_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
