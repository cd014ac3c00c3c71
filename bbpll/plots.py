# ------------------------------------------------------------------------------
# bbpll/plots.py    small PNG plots for the datasheet
# ------------------------------------------------------------------------------
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def lock_transient(summary, path):
    """Phase error and fine code per reference cycle: settling run, then transistor run."""
    settle, lock = summary["settle"], summary["lock"]
    figure, (error_axis, code_axis) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=100)
    settle_cycles = np.arange(len(settle["error_ps"]))
    lock_cycles = settle_cycles[-1] + 1 + np.arange(len(lock["error_ps"]))
    error_axis.plot(settle_cycles, settle["error_ps"], ".-", ms=3, lw=0.8, label="behavioural DCO and divider")
    error_axis.plot(lock_cycles, lock["error_ps"], ".-", ms=3, lw=0.8, label="all transistors")
    error_axis.axhline(0, color="0.6", lw=0.5)
    error_axis.set_ylabel("phase error (ps)")
    error_axis.legend(fontsize=7)
    error_axis.set_title(f"bbpll lock transient, N = 26, {summary['corner']}", fontsize=9)
    code_axis.step(settle_cycles, settle["fine"], where="post", lw=0.8)
    code_axis.step(lock_cycles, lock["fine"], where="post", lw=0.8)
    code_axis.set_ylabel("fine code")
    code_axis.set_xlabel("reference cycle")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
