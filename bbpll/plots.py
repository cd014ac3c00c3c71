# ------------------------------------------------------------------------------
# bbpll/plots.py    small PNG plots for the datasheet
# ------------------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def code_word(run):
    """Fine and tracking codes as one code in fine LSB, four tracking codes to one."""
    return np.asarray(run["fine"], dtype=float) + (np.asarray(run["track"], dtype=float) - 8) / 4


def lock_transient(summary, path):
    """Settling run, the window run with no step, then each step run beside the model's."""
    settle, window, steps = summary["settle"], summary["window"], summary["steps"]
    columns = 2 + len(steps)
    figure, axes = plt.subplots(2, columns, figsize=(3.2 * columns, 4.8), dpi=100, sharex="col",
                                gridspec_kw=dict(width_ratios=[2] + [1] * (columns - 1)))

    # settling run
    cycles = np.arange(len(settle["error_ps"]))
    axes[0][0].plot(cycles, settle["error_ps"], ".-", ms=2, lw=0.7, color="C0")
    axes[0][0].axhline(0, color="0.6", lw=0.5)
    axes[0][0].set_ylabel("phase error (ps)")
    axes[0][0].set_title("settling run: behavioural DCO and divider", fontsize=8)
    axes[1][0].step(cycles, code_word(settle), where="post", lw=0.7, color="C0")
    axes[1][0].set_ylabel("fine + track/4")
    axes[1][0].set_xlabel("reference cycle")

    # window run
    cycles = np.arange(len(window["error_ps"]))
    axes[0][1].plot(cycles, window["error_ps"], ".-", ms=3, lw=0.8, color="C1")
    axes[0][1].axhline(0, color="0.6", lw=0.5)
    axes[0][1].set_title("window run: no step", fontsize=8)
    axes[1][1].step(cycles, code_word(window), where="post", lw=0.8, color="C1")
    axes[1][1].set_xlabel("cycle in lock")

    # step runs beside the model
    for column, (label, step) in enumerate(steps.items(), start=2):
        error, code = axes[0][column], axes[1][column]
        transistor, model = step["transistor"], step.get("model")
        cycles = np.arange(len(transistor["error_ps"]))
        error.plot(cycles, transistor["error_ps"], ".-", ms=3, lw=0.8, color="C1", label="transistors")
        code.step(cycles, code_word(transistor), where="post", lw=0.8, color="C1")
        if model is not None:
            error.plot(cycles, model["error_ps"][:cycles.size], ".--", ms=3, lw=0.8, color="C2", label="model")
            code.step(cycles, code_word(model)[:cycles.size], where="post", lw=0.8, color="C2")
        error.axhline(0, color="0.6", lw=0.5)
        for axis in (error, code):
            axis.axvline(summary["step_cycle"] - 0.5, color="0.6", lw=0.5, ls=":")
        error.legend(fontsize=7)
        error.set_title(f"{label} step run: {step['step_ps']:+g} ps reference step", fontsize=8)
        code.set_xlabel("cycle in lock")

    figure.suptitle(f"bbpll lock transient in the fine tracking gear, N = 26, {summary['corner']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
