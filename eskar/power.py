"""The macro's power against its conversion rate, from the convert bench's mode figures and the
controller flow's power in each mode."""

import re
import sys
from pathlib import Path

import numpy as np

FULL_RATE = 120e6 / 12


def read_figures(path, names):
    """Each name must be printed exactly once as 'name = number'."""
    text = Path(path).read_text(errors="replace")
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: expected one '{name} = ...' line, found {len(found)}")
        value = float(found[0])
        if not np.isfinite(value):
            raise ValueError(f"{path}: {name} is not a finite number")
        figures[name] = value
    return figures


def analog_uw(rate, idle_uw, frame_pj):
    """Idle power plus one frame's energy at each conversion."""
    return idle_uw + frame_pj * 1e-12 * np.asarray(rate, dtype=float) * 1e6


def controller_uw(rate, idle_uw, continuous_uw):
    """Idle power plus each frame's share of the power above idle in continuous conversion."""
    return idle_uw + (continuous_uw - idle_uw) * np.asarray(rate, dtype=float) / FULL_RATE


def plot(path, label, analog_idle_uw, frame_pj, controller_idle_uw, controller_continuous_uw):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rate = np.logspace(3, np.log10(FULL_RATE), 200)
    analog = analog_uw(rate, analog_idle_uw, frame_pj)
    controller = controller_uw(rate, controller_idle_uw, controller_continuous_uw)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.loglog(rate, analog + controller, color="#1f4e79", label="macro")
    axis.loglog(rate, analog, color="#2e7d32", linestyle="--", label="analog core and references")
    axis.loglog(rate, controller, color="#7a1f1f", linestyle=":", label="controller")
    axis.set_xlabel("conversion rate (S/s)")
    axis.set_ylabel("power (uW)")
    axis.set_title(label, fontsize=9)
    axis.grid(which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: python3 -m eskar.power CONVERT_LOG FLOW_LOG OUTPUT_PNG LABEL")
    convert_log, flow_log, output, label = sys.argv[1:]
    try:
        analog = read_figures(convert_log, ["idle_power_uw", "frame_energy_pj"])
        controller = read_figures(flow_log, ["power_uw", "idle_power_uw"])
    except (OSError, ValueError) as problem:
        sys.exit(f"power: {problem}")
    plot(output, label, analog["idle_power_uw"], analog["frame_energy_pj"],
         controller["idle_power_uw"], controller["power_uw"])
    for rate in (1e3, 1e5, FULL_RATE):
        total = analog_uw(rate, analog["idle_power_uw"], analog["frame_energy_pj"]) + controller_uw(
            rate, controller["idle_power_uw"], controller["power_uw"])
        print(f"macro_power_uw at {rate:.0f} S/s = {float(total):.1f}")


if __name__ == "__main__":
    main()
