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
    """Settling run, the window run with no step, then the step run beside the model's."""
    settle, lock, model = summary["settle"], summary["lock"], summary.get("model")
    window = summary.get("window")
    columns = 3 if window is not None else 2
    figure, axes = plt.subplots(2, columns, figsize=(9.6 if window is not None else 8.0, 4.8), dpi=100,
                                sharex="col", gridspec_kw=dict(width_ratios=[2, 1, 1][:columns]))
    settle_error, settle_code = axes[0][0], axes[1][0]
    step_error, step_code = axes[0][-1], axes[1][-1]

    # settling run
    cycles = np.arange(len(settle["error_ps"]))
    settle_error.plot(cycles, settle["error_ps"], ".-", ms=2, lw=0.7, color="C0")
    settle_error.axhline(0, color="0.6", lw=0.5)
    settle_error.set_ylabel("phase error (ps)")
    settle_error.set_title("settling run: behavioural DCO and divider", fontsize=8)
    settle_code.step(cycles, code_word(settle), where="post", lw=0.7, color="C0")
    settle_code.set_ylabel("fine + track/4")
    settle_code.set_xlabel("reference cycle")

    # window run
    if window is not None:
        window_error, window_code = axes[0][1], axes[1][1]
        cycles = np.arange(len(window["error_ps"]))
        window_error.plot(cycles, window["error_ps"], ".-", ms=3, lw=0.8, color="C1")
        window_error.axhline(0, color="0.6", lw=0.5)
        window_error.set_title("window run: no step", fontsize=8)
        window_code.step(cycles, code_word(window), where="post", lw=0.8, color="C1")
        window_code.set_xlabel("cycle in lock")

    # step runs
    cycles = np.arange(len(lock["error_ps"]))
    step_error.plot(cycles, lock["error_ps"], ".-", ms=3, lw=0.8, color="C1", label="transistors")
    step_code.step(cycles, code_word(lock), where="post", lw=0.8, color="C1")
    if model is not None:
        step_error.plot(cycles, model["error_ps"][:cycles.size], ".--", ms=3, lw=0.8, color="C2", label="model")
        step_code.step(cycles, code_word(model)[:cycles.size], where="post", lw=0.8, color="C2")
    step_error.axhline(0, color="0.6", lw=0.5)
    if summary.get("step_cycle") is not None:
        for axis in (step_error, step_code):
            axis.axvline(summary["step_cycle"] - 0.5, color="0.6", lw=0.5, ls=":")
    step_error.legend(fontsize=7)
    step_error.set_title("step run: 6 ps reference step", fontsize=8)
    step_code.set_xlabel("cycle in lock")

    figure.suptitle(f"bbpll lock transient in the fine tracking gear, N = 26, {summary['corner']}", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
