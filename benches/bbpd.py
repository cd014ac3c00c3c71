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
from bbpll.detector import balance_point, decisions, transition
from bbpll.waveform import crossings

REF_EDGE   = 20e-12     # 0 to 100 % ramp of the reference source
DIV_EDGE   = 20e-12     # ramp into the div and divb driver inverters
T_REF      = 60e-12     # reference source starts rising
T_STOP     = 260e-12    # one decision, doubled while late is still moving
TOLERANCE  = 0.1e-12
REF_PERIOD = 4e-9

# The logic takes late into one flop on the falling ref edge, half a
# reference period after the edge that made the decision. SETUP is the
# largest data setup of the kit's flops with asynchronous reset at ss
# (DFFASRHQNx1, 69 ps). late must be at a rail within half of what is left,
# and the other half is kept for the logic's own path from late to that flop.
SETUP      = 70e-12
SAMPLE     = REF_PERIOD / 2 - SETUP
SETTLE     = SAMPLE / 2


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


def latch_start(late):
    """SR latch set before the first edge, late high or low."""
    q, qb = ("{vdd}", "0") if late else ("0", "{vdd}")
    return f".ic v(xpd.q)={q} v(xpd.qb)={qb}\n"


def one_decision_deck(cfg, skew, stop=T_STOP, start_late=None):
    """One ref rising edge with the div source shifted by skew.

    start_late sets the SR latch before the edge (late high or low), so that
    a decision of the other sign moves late. None leaves it to the operating
    point.
    """
    vdd = cfg["vdd"]
    t_div = T_REF + skew
    start = "" if start_late is None else latch_start(start_late)
    return f"""* bbpd one decision, source skew {skew * 1e12:.3f} ps
{spice.header(cfg)}{fixture(cfg)}
Vref refsrc 0 PWL(0 0 {T_REF} 0 {T_REF + REF_EDGE} {{vdd}})
Vdiv divsrc 0 PWL(0 {{vdd}} {t_div} {{vdd}} {t_div + DIV_EDGE} 0)
Vdivb divbsrc 0 PWL(0 0 {t_div} 0 {t_div + DIV_EDGE} {{vdd}})
{start}.meas tran t_end find time at={stop}
.meas tran t_ref when v(ref)={vdd / 2} rise=1
.meas tran t_div when v(div)={vdd / 2} rise=1
.meas tran v_late find v(late) at={stop}
.meas tran v_outa find v(xpd.outa) at={stop}
.meas tran v_outb find v(xpd.outb) at={stop}
.control
set wr_singlescale
set wr_vecnames
tran 0.1p {stop + 1e-12}
wrdata decision.txt v(late)
.endc
.end
"""


def period_deck(cfg, skews, folder):
    """Reference at 250 MHz, div at 50 % duty, late set against the first decision."""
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
{latch_start(skews[0] <= 0)}.meas tran t_end find time at={stop}
.meas tran i_cell avg i(vcell) from={power_from} to={power_to}
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop + 1e-12} 0 1p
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
    cost = dict(cpu=0.0, simulated=0.0, devices=0)
    settles, moves = [], []
    decided = []

    # one decision, run longer up to the settle limit while late is still moving
    def decision(skew, start_late=None):
        stop = T_STOP
        while True:
            deck = one_decision_deck(cfg, skew, stop, start_late)
            picks.check_passives(deck)
            result = spice.run(deck, folder, "decision", tstop=stop, minutes=5)
            cost["cpu"] += result["cpu_s"]
            cost["simulated"] += stop
            cost["devices"] = spice.device_count(deck)
            values = result["values"]
            outa, outb, late = values["v_outa"], values["v_outb"], values["v_late"]
            # The winning StrongARM node floats once its input falls, so only
            # the loser is held at a rail by then.
            resolved = min(outa, outb) < vdd / 2 and max(outa, outb) > 0.9 * vdd
            at_rail = not 0.1 * vdd < late < 0.9 * vdd
            limit = values["t_ref"] + SETTLE
            if (resolved and at_rail) or stop >= limit:
                break
            stop = min(2 * stop, limit)
        if not resolved or not at_rail:
            raise spice.SimulationError(f"late not at a rail {(stop - values['t_ref']) * 1e12:.0f} ps after "
                                        f"the ref edge at skew {skew * 1e12:.3f} ps (outa {outa:.3f} V, "
                                        f"outb {outb:.3f} V, late {late:.3f} V)")
        table = np.loadtxt(folder / "decision.txt", skiprows=1)
        left, settled, is_late = transition(table[:, 0], table[:, 1], values["t_ref"], stop, vdd)
        if is_late != (outb < outa):
            raise spice.SimulationError(f"SR latch disagrees with the StrongARM at skew {skew * 1e12:.3f} ps")
        if settled is not None:
            if settled > SETTLE:
                raise spice.SimulationError(f"late settled {settled * 1e12:.0f} ps after the ref edge at skew "
                                            f"{skew * 1e12:.3f} ps, past {SETTLE * 1e12:.0f} ps")
            settles.append(settled)
            if start_late is not None:
                moves.append(left)
        return is_late, values["t_div"] - values["t_ref"]

    # bisection on the source skew
    def decide(skew):
        is_late, measured = decision(skew)
        decided.append((skew, is_late))
        return is_late, measured

    flip, runs = balance_point(decide, -30e-12, 30e-12, TOLERANCE)

    # late is timed near the balance point, where the latch resolves slowest,
    # in both directions and from a rail. The bisection runs start from the
    # SR latch's operating point, which is a rail at some corners and the
    # balanced latch at others (q = qb = 0.33 V at tt). Setting the latch
    # before the edge moves the balance point by a few tenths of a ps through
    # its load on outa and outb, so each run steps out from the last bracket
    # until late moves.
    early = max(skew for skew, is_late in decided if not is_late)
    late = min(skew for skew, is_late in decided if is_late)
    for skew, start_late, step in ((early, True, -TOLERANCE), (late, False, TOLERANCE)):
        skew += 2 * step
        for _ in range(6):
            count = len(settles)
            moved = decision(skew, start_late)[0] != start_late
            runs += 1
            if moved and len(settles) > count:
                break
            skew, step = skew + 2 * step, 2 * step
        else:
            raise spice.SimulationError(f"late did not leave {int(start_late)} near the balance point")

    # late stays put between decisions
    skews = [30e-12, -30e-12, 30e-12]
    deck, stop = period_deck(cfg, skews, folder)
    picks.check_passives(deck)
    result = spice.run(deck, folder, "period", tstop=stop, minutes=5)
    cost["cpu"] += result["cpu_s"]
    cost["simulated"] += stop
    table = np.loadtxt(folder / "period.txt", skiprows=1)
    time, ref, late_wave = table[:, 0], table[:, 1], table[:, 2]
    edges = crossings(time, ref, vdd / 2, "rise")
    if edges.size != len(skews):
        raise spice.SimulationError(f"expected {len(skews)} ref edges, found {edges.size}")
    levels = decisions(time, late_wave, edges, vdd, SETTLE)
    if levels != [skew > 0 for skew in skews]:
        raise spice.SimulationError(f"late decisions {levels} for skews {skews}")
    for edge, stop_at in zip(edges, np.append(edges[1:], time[-1])):
        left, settled, _ = transition(time, late_wave, edge, stop_at, vdd)
        if settled is None:
            raise spice.SimulationError(f"late did not move after the ref edge at {edge:.4g} s")
        settles.append(settled)
        moves.append(left)
    power = -result["values"]["i_cell"] * vdd

    # Sign convention: decision_ps is the div-minus-ref skew of the rising
    # edges at the detector pins where late flips, so a positive value means
    # the detector samples after the ref crossing and calls early while div
    # still lags by less than that. offset_ps is its magnitude, the figure the
    # balance-point row holds. late_settle_ps is the latest time after the ref
    # crossing at which late entered its rail band in any run, late_move_ps the
    # earliest at which it left the old one.
    print(f"decision_ps = {flip * 1e12:.2f}")
    print(f"offset_ps = {abs(flip) * 1e12:.2f}")
    print(f"late_settle_ps = {max(settles) * 1e12:.1f}")
    print(f"late_move_ps = {min(moves) * 1e12:.1f}")
    print(f"settle_limit_ps = {SETTLE * 1e12:.0f}")
    print(f"power_uw = {power * 1e6:.3f}")
    print(f"runs = {runs}")
    print(f"devices = {cost['devices']}")
    print(f"sim_ns = {cost['simulated'] * 1e9:.2f}")
    print(f"cpu_s = {cost['cpu']:.1f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"bbpd: {error}", file=sys.stderr)
        sys.exit(1)
