#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# benches/bbpd.py    detector balance point, settling and power
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bbpll import picks, spice
from bbpll.detector import balance_point, decisions
from bbpll.waveform import crossings

REF_EDGE   = 20e-12     # 0 to 100 % ramp of the reference source
DIV_EDGE   = 20e-12     # ramp into the div and divb driver inverters
T_REF      = 60e-12     # reference source starts rising
T_STOP     = 260e-12    # one decision
SETTLE     = 100e-12    # late must be stable this long after the ref edge
TOLERANCE  = 0.1e-12
REF_PERIOD = 4e-9


# ==============================================================================
# Decks
# ==============================================================================

def fixture(cfg):
    """Supplies, div and divb drivers, the detector and its load."""
    return f"""
.include {spice.netlist()}
.option method=trap
Vcell vdda 0 {{vdd}}
Vdrive vdrive 0 {{vdd}}
Rref refsrc ref {{50*rscale}}
* div and divb through inverters like the retimer's output stage
Ndn div  divsrc  0      0      nmos_rvt nfin=2 l=21n asej=2.160e-15 adej=2.160e-15 psej=1.600e-07 pdej=1.600e-07
Ndp div  divsrc  vdrive vdrive pmos_rvt nfin=2 l=21n asej=2.160e-15 adej=2.160e-15 psej=1.600e-07 pdej=1.600e-07
Nbn divb divbsrc 0      0      nmos_rvt nfin=2 l=21n asej=2.160e-15 adej=2.160e-15 psej=1.600e-07 pdej=1.600e-07
Nbp divb divbsrc vdrive vdrive pmos_rvt nfin=2 l=21n asej=2.160e-15 adej=2.160e-15 psej=1.600e-07 pdej=1.600e-07
Cdiv  div  0 {{0.15f*wire*cscale}}
Cdivb divb 0 {{0.15f*wire*cscale}}
Cref  ref  0 {{0.15f*wire*cscale}}
Xpd vdda 0 ref div divb late bbpd
* logic input and bridge of the loop
Nln lateb late 0      0      nmos_rvt nfin=2 l=21n asej=2.160e-15 adej=2.160e-15 psej=1.600e-07 pdej=1.600e-07
Nlp lateb late vdrive vdrive pmos_rvt nfin=2 l=21n asej=2.160e-15 adej=2.160e-15 psej=1.600e-07 pdej=1.600e-07
Clate late 0 {{1f*cscale}}
Clateb lateb 0 {{0.15f*wire*cscale}}
"""


def one_decision_deck(cfg, skew):
    """One ref rising edge with the div source shifted by skew."""
    vdd = cfg["vdd"]
    t_div = T_REF + skew
    return f"""* bbpd one decision, source skew {skew * 1e12:.3f} ps
{spice.header(cfg)}{fixture(cfg)}
Vref refsrc 0 PWL(0 0 {T_REF} 0 {T_REF + REF_EDGE} {{vdd}})
Vdiv divsrc 0 PWL(0 {{vdd}} {t_div} {{vdd}} {t_div + DIV_EDGE} 0)
Vdivb divbsrc 0 PWL(0 0 {t_div} 0 {t_div + DIV_EDGE} {{vdd}})
.tran 0.1p {T_STOP + 1e-12}
.meas tran t_end find time at={T_STOP}
.meas tran t_ref when v(ref)={vdd / 2} rise=1
.meas tran t_div when v(div)={vdd / 2} rise=1
.meas tran v_late find v(late) at={T_STOP}
.meas tran v_settle find v(late) at={T_REF + REF_EDGE / 2 + SETTLE}
.meas tran v_outa find v(xpd.outa) at={T_STOP}
.meas tran v_outb find v(xpd.outb) at={T_STOP}
.end
"""


def period_deck(cfg, skews, folder):
    """Reference at 250 MHz, div at 50 % duty alternating late and early."""
    vdd = cfg["vdd"]
    ref = ["0 0"]
    div = [f"0 {{vdd}}"]
    divb = ["0 0"]
    for index, skew in enumerate(skews):
        start = T_REF + index * REF_PERIOD
        ref += [f"{start} 0", f"{start + REF_EDGE} {{vdd}}",
                f"{start + REF_PERIOD / 2} {{vdd}}", f"{start + REF_PERIOD / 2 + REF_EDGE} 0"]
        rise = start + skew
        fall = rise + REF_PERIOD / 2
        div += [f"{rise} {{vdd}}", f"{rise + DIV_EDGE} 0", f"{fall} 0", f"{fall + DIV_EDGE} {{vdd}}"]
        divb += [f"{rise} 0", f"{rise + DIV_EDGE} {{vdd}}", f"{fall} {{vdd}}", f"{fall + DIV_EDGE} 0"]
    stop = T_REF + len(skews) * REF_PERIOD - 100e-12
    power_from = T_REF + REF_PERIOD - 50e-12
    power_to = power_from + (len(skews) - 1) * REF_PERIOD
    return f"""* bbpd settling and power over {len(skews)} reference periods
{spice.header(cfg)}{fixture(cfg)}
Vref refsrc 0 PWL({' '.join(ref)})
Vdiv divsrc 0 PWL({' '.join(div)})
Vdivb divbsrc 0 PWL({' '.join(divb)})
.tran 1p {stop + 1e-12} 0 1p
.meas tran t_end find time at={stop}
.meas tran i_cell avg i(vcell) from={power_from} to={power_to}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {folder}/period.txt v(ref) v(late)
.endc
.end
""", stop


# ==============================================================================
# Bench
# ==============================================================================

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=None)
    args = parser.parse_args()
    cfg = spice.corner(args.corner)
    folder = spice.run_folder("bbpd", cfg["name"])
    vdd = cfg["vdd"]
    cpu = 0.0
    devices = 0
    simulated = 0.0
    unsettled = 0

    # bisection on the source skew
    def decide(skew):
        nonlocal cpu, devices, simulated, unsettled
        deck = one_decision_deck(cfg, skew)
        picks.check_passives(deck)
        result = spice.run(deck, folder, "decision", tstop=T_STOP, minutes=5)
        cpu += result["cpu_s"]
        simulated += T_STOP
        devices = spice.device_count(deck)
        values = result["values"]
        outa, outb, late = values["v_outa"], values["v_outb"], values["v_late"]
        # The winning StrongARM node floats once its input falls, so only
        # the loser is held at a rail by then.
        resolved = min(outa, outb) < vdd / 2 and max(outa, outb) > 0.9 * vdd
        if not resolved or 0.1 * vdd < late < 0.9 * vdd:
            raise spice.SimulationError(f"decision unresolved at skew {skew * 1e12:.3f} ps "
                                        f"(outa {outa:.3f} V, outb {outb:.3f} V, late {late:.3f} V)")
        is_late = late > vdd / 2
        settled = values["v_settle"] > 0.9 * vdd if is_late else values["v_settle"] < 0.1 * vdd
        unsettled += not settled
        if is_late != (outb < outa):
            raise spice.SimulationError(f"SR latch disagrees with the StrongARM at skew {skew * 1e12:.3f} ps")
        return is_late, values["t_div"] - values["t_ref"]

    flip, runs = balance_point(decide, -30e-12, 30e-12, TOLERANCE)

    # late stays put between decisions
    skews = [30e-12, -30e-12, 30e-12]
    deck, stop = period_deck(cfg, skews, folder)
    picks.check_passives(deck)
    result = spice.run(deck, folder, "period", tstop=stop, minutes=5)
    cpu += result["cpu_s"]
    simulated += stop
    table = np.loadtxt(folder / "period.txt", skiprows=1)
    time, ref, late = table[:, 0], table[:, 1], table[:, 2]
    edges = crossings(time, ref, vdd / 2, "rise")
    if edges.size != len(skews):
        raise spice.SimulationError(f"expected {len(skews)} ref edges, found {edges.size}")
    levels = decisions(time, late, edges, vdd, SETTLE)
    if levels != [skew > 0 for skew in skews]:
        raise spice.SimulationError(f"late decisions {levels} for skews {skews}")
    power = -result["values"]["i_cell"] * vdd

    # Sign convention: decision_ps is the div-minus-ref skew of the rising
    # edges at the detector pins where late flips, so a positive value means
    # the detector samples after the ref crossing and calls early while div
    # still lags by less than that. offset_ps is its magnitude, the figure the
    # balance-point row holds.
    print(f"decision_ps = {flip * 1e12:.2f}")
    print(f"offset_ps = {abs(flip) * 1e12:.2f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"runs = {runs}")
    print(f"unsettled_runs = {unsettled}")
    print(f"devices = {devices}")
    print(f"sim_ns = {simulated * 1e9:.2f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"bbpd: {error}", file=sys.stderr)
        sys.exit(1)
