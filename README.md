<!-- ---------------------------------------------------------------------------
  README.md    the bbpll fabric clock synthesiser
---------------------------------------------------------------------------- -->

# bbpll

bbpll is the fabric clock synthesiser of a network-switch chip: an integer-N
bang-bang digital PLL on ASAP7 FinFETs at 0.7 V that makes 3.25 to 6.5 GHz
from a 250 MHz reference (N = 13 to 26). A three-stage ring DCO is tuned by a
5-bit band code, an 8-bit fine code and a 4-bit tracking code of a quarter of
the fine step. A StrongARM detector clocked by the reference decides each
cycle whether the retimed feedback edge is early or late, and a PI filter
with acquisition and tracking gears turns that sign into the fine code and,
once locked, into the tracking code. A monitor measures the phase error between reference and
feedback one edge at a time with a vernier ring TDC, and the logic keeps its
minimum, maximum, sum and sum of squares.

```
 ref (50 ohm, 20 ps) ──┬──────────────────────────┬──────────────────┐
                       ▼ clk                      ▼                  ▼
                 ┌───────────┐  late  ┌──────────────────────┐  ┌─────────────┐
                 │   bbpd    ├───────►│ bbpll_ctrl (logic)   │  │ mon_front + │◄── div
                 │ StrongARM │        │ searches, PI filter, │◄─┤ vernier TDC │
                 └─────▲─────┘        │ lock, monitor, regs  ├─►│             │
                       │ div, divb    └──┬──────┬──────┬─────┘  └─────────────┘
                 ┌─────┴─────┐           │band  │fine, │N, restart, out_en
                 │           │           │      │track │
                 │  retimer  │◄── dco    ▼      ▼      │
                 └─────▲─────┘        ┌─────────────┐  │   ┌────────────┐
                 ┌─────┴─────┐  dco   │     dco     ├──┼──►│   outbuf   ├──► clk_out (60 fF)
                 │  divider  │◄───────┤ 3-stage ring│  │   └────────────┘
                 └───────────┘◄───────┴─────────────┴──┘
```

## Results

The figures below come from one run of `signoff run signoff/bbpll.toml` by
`.ci/run` on a clean clone of commit d9e1a26 (2026-12-25, 8 cores). Every row
was met or open in signoff/pending, and the run ended SIGNOFF OPEN. It took
2374 s and 268 CPU minutes, against CI's budget of 40 minutes and 200 CPU
minutes; the CPU budget is not met (datasheet, section 5). The model rows and
model_agreement come from one loop model, fitted in each bench by the same
function.
"Schematic" means transistor-level simulation of the xschem netlists with
estimated wire loads; no layout exists. "Model" means the behavioural loop in
ngspice fitted to transistor runs at the same corner, "estimate" the noise
budget from simulated sensitivities and device noise, and "RTL" the logic in
Icarus and Verilator.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| dco_fmin (GHz) | <= 3.25 | 2.081 | 1.466 | 2.789 | schematic |
| dco_fmax (GHz) | >= 6.5 | 10.816 | 7.427 | 15.288 | schematic |
| dco_band_overlap (%) | >= 20 | 35.4 | 34.3 | 40.1 | schematic |
| divider_at_top_band (errors) | 0 | 0 | 0 | 0 | schematic |
| divider_duty (distance from 50%, %) | <= 15 | 12.14 | 12.00 | 12.22 | schematic |
| output_glitches | 0 | 0 | 0 | 0 | schematic |
| output_swing (% of vdd) | >= 90 | 100.0 | 99.1 | 100.0 | schematic |
| tdc_lsb (ps) | <= 3 | 1.74 | 2.50 | 1.48 | schematic |
| monitor_inl (LSB) | <= 1.5 | 0.62 | 0.55 | 0.72 | schematic |
| lock_typical, lock_every_corner | 1 | 1 | 1 | 1 | model, then schematic |
| static_phase_error (ps) | <= 10 | 0.699 | 1.488 | 0.762 | schematic |
| analog_power (mW) | <= 13 (tt) | 0.817 | | | schematic |
| model_agreement (%) | <= 20 | 6.25 | 2.25 | 16.49 | schematic and model |
| cold_start_n13 (us) | <= 3 | 2.62 | 2.75 | 2.75 | model |
| cold_start_n26 (us) | <= 3 | 2.49 | 2.55 | 2.43 | model |
| acquisition_bandwidth (MHz) | <= 25 | 17.8 | 15.8 | 15.3 | model |
| output_gated_until_lock (edges) | 0 | 0 | 0 | 0 | model |
| gear_shift_glitches | 0 | 0 | 0 | 0 | model |
| jitter (ps rms) | <= 5 | 1.90 | 1.90 | 1.76 | estimate |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | RTL |
| flow_unconstrained (endpoints after floorplan) | 0 | 0 | | | logic flow |
| flow_drc (violations after routing) | 0 | 0 | | | routed logic, `make flow` |
| flow_setup, flow_hold (worst slack, slow and fast, ps) | >= 0 | +142.5, +25.0 | | | routed logic, `make flow` |
| monitor_lsb_trimmed (ps) | <= 3 | 2.22 | 3.62 | 1.59 | schematic, not met |
| duty_monitor_error, _range_low, _range_high | | | | | not built |

Every other limit is held at every corner, analog power at tt, where the
specification sets it, and so is the stretch goal of 4 ps rms of jitter.
The monitor's LSB after the logic's own trim search misses 3 ps at ss_hot,
and the duty-cycle monitor is not built yet; both stand in
`signoff/pending`, which CI prints.
The logic's rows come from the stock OpenROAD flow of bbpll_ctrl, which the
sign-off run makes on four threads after a check for unconstrained endpoints
at floorplan. The routed figures are those of that run, the same as `make
flow` on the working tree before it, on the logic with its DCO band model
(14633 cells, 1641 um^2; setup slack +142.5 ps slow and +242.7 ps fast, hold
slack +79.6 ps slow and +25.0 ps fast, 5% derate). The faults
pi_sign_slip, tdc_arbiter_swap, flow_script (the reference clock created on
a port that does not exist) and flow_feedback_clock (the same slip on the
feedback clock), both caught at floorplan, each turned their row from
passing to failing. dco_track_weight is no longer caught by the jitter row
and stands as a listed miss. `signoff/pending` also lists the planted fault
dco_fine_weight, whose run of the loop bench does not fit CI's budget, a
seed of the monitor that misses its INL outside the sign-off run, the
loop's model agreement with doubled wire loads at tt, and the divider's
miscount at the top band at one corner crossing (datasheet,
section 5).

## Set-up and use

The project needs the tools of this machine's image: ngspice 45 with the
ASAP7 kit under `$PDK_ROOT`, xschem, Verilator, Icarus Verilog, OpenVAF and
`signoff`, the project's sign-off command. Only a run of `signoff` whose last
line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure
is listed in `signoff/pending`.

On a fresh machine, two commands do all the set-up. The first runs the main
job, the loop bench at the typical corner, and prints its figures:

```
make loop
```

It takes 25 to 70 CPU minutes, depending on the machine, and about a third
of that in wall time on three cores: the block fits, a transistor probe run,
DCO point runs at the codes the loop will hold, two transistor runs side by
side (a window of 16 cycles in lock with no step, and a 6 ps reference step
pulled in over 13 cycles), a settling run of 272 reference cycles on a third
core, and the loop model. It writes a line to standard error as each of
these starts and ends, with its simulated time and CPU; the figures follow
on standard output.

The second runs the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does all of this on a
clean clone. `make flow` takes the logic through the stock
OpenROAD-flow-scripts flow under `$FLOW_HOME` (54 CPU minutes and 22
minutes of wall time on three threads with `NUM_CORES=3`, four threads when
it is unset), `make flow-plot` draws the routed logic with the klayout module of
`$PYTHON_EXE`, and `make equiv` proves the logic equivalent to the committed
RTL with yosys. Longer runs outside CI (`make crossings`,
`make monitor-seeds`, `make cold-starts`, `make drift-sweep`,
`make loop-wire2`, `make dco-plot`, `make inventory`) record their results
in doc/.
