#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/loop.py    closed loop: fits, settling run, transistor run
# ------------------------------------------------------------------------------
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bbpll import behaviour, dco, lockrun, settle, spice  # noqa: E402
from bbpll.waveform import crossings  # noqa: E402

MODULUS = 26
TARGET_HZ = MODULUS * 250e6
COSIM = ROOT / "build/logic/bbpll_ctrl_cosim.so"
START_ERROR_PS = 250.0
SETTLE_CYCLES = 200
LOCK_CYCLES = 16


# ==============================================================================
# Block fits
# ==============================================================================

def fit_dco(corner, folder):
    """Band and fine code nearest the target on the transistor DCO, and a local fit."""
    measured = {}

    def at(band, fine):
        if (band, fine) not in measured:
            measured[(band, fine)] = dco.frequency(corner, band, fine, folder, guess=TARGET_HZ)
        return measured[(band, fine)]

    low, high = 0, 31
    while high - low > 1:
        middle = (low + high) // 2
        if at(middle, 128) < TARGET_HZ:
            low = middle
        else:
            high = middle
    band = min((low, high), key=lambda b: abs(math.log(at(b, 128) / TARGET_HZ)))
    fine = dco.fine_code_for({0: at(band, 0), 128: at(band, 128), 255: at(band, 255)}, TARGET_HZ)
    fine = dco.fine_code_for({code: at(band, code) for code in sorted({max(fine - 24, 0), fine,
                                                                       min(fine + 24, 255), 0, 255})}, TARGET_HZ)
    points = [(band, code, at(band, code)) for code in sorted({max(fine - 16, 0), fine, min(fine + 16, 255)})]
    points += [(b, 128, at(b, 128)) for b in (band - 1, band + 1) if 0 <= b <= 31]
    fit = behaviour.fit_dco(points, band)
    # the fine gain is taken locally around the operating code
    local = [(code, f) for b, code, f in points if b == band]
    slope = np.polyfit([code for code, _ in local], [f for _, f in local], 1)[0]
    fit["k_fine"] = float(slope / fit["f_band"])
    fit["f_band"] = float(at(band, fine) - slope * (fine - 128))
    return dict(fit=fit, band=band, fine=fine, points=len(measured))


def fit_divider(corner, band, fine, folder):
    """Delay from the DCO edge to the retimed feedback edge, and its duty, at N = 26.

    The transistor DCO, divider and retimer run with the detector as the
    retimer's load, from a divider release to three feedback periods later.
    """
    pins = behaviour.modulus_pins(MODULUS)
    codes = [(f"band{k}", (band >> k) & 1) for k in range(4, -1, -1)] \
        + [(f"fine{k}", (fine >> k) & 1) for k in range(7, -1, -1)] \
        + [(name, bit) for name, bit in zip(["p3", "p2", "p1", "p0", "ext"], pins)]
    sources = "\n".join(f"v{name} {name}_s 0 {{{'vdd' if bit else '0'}}}\nr{name} {name}_s {name} {{1k*rscale}}"
                        for name, bit in codes)
    release = 1.0e-9
    tstop = release + 3.6 * MODULUS / TARGET_HZ
    text = f"""divider fit: transistor DCO, divider and retimer
{spice.header(corner)}.include {spice.netlist()}
.include {ROOT / 'spice/divider.sp'}
vdda vdda 0 {{vdd}}
{sources}
vrestart restart_s 0 pwl(0 {{vdd}} {release:.6e} {{vdd}} {release + 20e-12:.6e} 0)
rrestart restart_s restart {{1k*rscale}}
xdco vdda 0 band4 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ck_div ck_out dco
xdivider vdda 0 ck_div p3 p2 p1 p0 ext restart div_raw divider
xretimer vdda 0 ck_div div_raw div divb retimer
xbbpd vdda 0 ref div divb late bbpd
vref ref 0 0
cout ck_out 0 {{1f*cscale}}
.ic v(xdco.n1)=0 v(xdco.n2)={{vdd}} v(xdco.n3)=0
.option method=trap
.tran 1.9p {tstop:.6e} 0 1.9p uic
.meas tran t_end find time at={0.9995 * tstop:.6e}
.control
set filetype=binary
run
write divider_fit.raw v(ck_div) v(div)
.endc
.end
"""
    result = spice.run(text, folder, "divider_fit", tstop=tstop, minutes=10)
    waves = settle.read_raw_binary(Path(folder) / "divider_fit.raw")
    level = corner["vdd"] / 2
    ticks = crossings(waves["time"], waves["v(ck_div)"], level, "rise")
    rises = crossings(waves["time"], waves["v(div)"], level, "rise")
    falls = crossings(waves["time"], waves["v(div)"], level, "fall")
    rises = rises[rises > release + 0.2e-9]
    falls = falls[falls > rises[0]] if rises.size else falls
    fit = behaviour.fit_divider(ticks[ticks > release], rises, falls)
    fit["devices"] = spice.device_count(text)
    return fit


# ==============================================================================
# Main
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    parser.add_argument("--plot", default=None, help="write the lock transient to this PNG")
    args = parser.parse_args()
    corner = spice.corner(args.corner)
    folder = spice.run_folder("loop", corner["name"])
    for path in (COSIM, ROOT / "build/model/dco.osdi"):
        if not path.is_file():
            sys.exit(f"loop: missing {path.relative_to(ROOT)}; run make logic model")

    # fits
    dco_fit = fit_dco(corner, folder / "fit_dco")
    divider_fit = fit_divider(corner, dco_fit["band"], dco_fit["fine"], folder / "fit_divider")
    print(f"# fits at {corner['name']}: band {dco_fit['band']}, fine {dco_fit['fine']}, "
          f"f_band {dco_fit['fit']['f_band'] / 1e9:.4f} GHz, k_fine {dco_fit['fit']['k_fine']:.3e}, "
          f"band_ratio {dco_fit['fit']['band_ratio']:.4f}, divider delay {divider_fit['delay'] * 1e12:.1f} ps, "
          f"duty {divider_fit['duty']:.3f}")

    # settling run: behavioural DCO and divider, transistor detector, logic
    fits = dict(dco=dco_fit["fit"], divider=divider_fit, preset=(dco_fit["band"], dco_fit["fine"]))
    settled = settle.settle(corner, fits, COSIM, spice.netlist(), folder / "settle", cycles=SETTLE_CYCLES,
                            start_error_ps=START_ERROR_PS, modulus=MODULUS)
    tail = slice(-32, None)
    fine_locked = int(round(float(np.mean(settled["fine"][tail]))))
    band_locked = int(settled["band"][-1])
    print(f"# settling run: start error {settled['start_error_ps']:.1f} ps, settled at cycle "
          f"{settled['settled_cycle']}, lock flag from cycle {settled['lock_cycle']}, final mean "
          f"{settled['final_mean_ps']:.2f} ps, band {band_locked}, fine {fine_locked}, {settled['sim_ns']:.0f} ns")

    # transistor run started in lock
    ic = (".ic v(xtop.xdco.n1)=0 v(xtop.xdco.n2)={vdd} v(xtop.xdco.n3)=0")
    result = lockrun.run(corner, COSIM, band_locked, fine_locked, folder / "lock", ic, MODULUS,
                         target_ps=settled["final_mean_ps"], cycles_in_lock=LOCK_CYCLES)
    figures = lockrun.figures(result)
    devices = spice.device_count(result["deck"])

    locked = int(settled["settled"] and settled["lock_cycle"] is not None and figures["count_errors"] == 0
                 and figures["sign_errors"] == 0 and bool(np.all(figures["lock"] == 1)))
    print(f"# transistor run: counts {figures['counts']}")
    print("# cycle  error_ps  late  fine  lock")
    for k, (error, late, fine, lock) in enumerate(zip(figures["error_ps"], figures["late"], figures["fine"],
                                                       figures["lock"])):
        print(f"# {k:5d}  {error:8.2f}  {late:4d}  {fine:4d}  {lock:4d}")
    monitor = figures["monitor"]
    print(f"# monitor: code {monitor['code']} at the reference edge with {monitor['error_ps']:.2f} ps "
          f"measured at the detector inputs")

    print(f"locked = {locked}")
    print(f"static_error_ps = {abs(figures['static_error_ps']):.3f}")
    print(f"static_error_signed_ps = {figures['static_error_ps']:.3f}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"count_errors = {figures['count_errors']}")
    print(f"sign_errors = {figures['sign_errors']}")
    print(f"settle_start_error_ps = {settled['start_error_ps']:.2f}")
    print(f"settle_cycle = {settled['settled_cycle'] if settled['settled'] else -1}")
    print(f"settle_final_error_ps = {settled['final_mean_ps']:.3f}")
    if monitor["done"]:
        print(f"monitor_code = {monitor['code']}")
        print(f"monitor_error_ps = {monitor['error_ps']:.3f}")
    else:
        print("# monitor: no conversion finished in the transistor run")
        print("monitor_done = 0")
    print(f"devices = {devices}")
    print(f"sim_ns = {result['sim_ns'] + settled['sim_ns']:.1f}")
    used = os.times()
    print(f"cpu_s = {used.user + used.system + used.children_user + used.children_system:.1f}")

    summary = dict(corner=corner["name"], dco=dco_fit, divider=divider_fit,
                   settle={key: (value.tolist() if isinstance(value, np.ndarray) else value)
                           for key, value in settled.items() if key != "deck"},
                   lock={key: (value.tolist() if isinstance(value, np.ndarray) else value)
                         for key, value in figures.items()})
    (folder / "loop.json").write_text(json.dumps(summary, indent=1, default=str))
    if args.plot:
        from bbpll import plots
        plots.lock_transient(summary, args.plot)


if __name__ == "__main__":
    main()
