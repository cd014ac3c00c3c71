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
`.ci/run` on a clean clone of commit 253364a (2026-12-21, 8 cores, CI wall
time 2040 s, 210 CPU minutes; the loop bench's rows are the same as in the
runs of that bench by hand in the loop bench chapter, section 7). "Schematic"
means transistor-level simulation of the xschem netlists with estimated
wire loads; no layout exists. "Model" means the behavioural loop in ngspice fitted to transistor
runs at the same corner, "estimate" the noise budget from simulated
sensitivities and device noise, and "RTL" the logic in Icarus and Verilator.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| dco_fmin (GHz) | <= 3.25 | 2.248 | 1.569 | 3.069 | schematic |
| dco_fmax (GHz) | >= 6.5 | 10.328 | 7.081 | 14.623 | schematic |
| dco_band_overlap (%) | >= 20 | 42.3 | 41.0 | 47.2 | schematic |
| divider_at_top_band (errors) | 0 | 0 | 0 | 0 | schematic |
| divider_duty (distance from 50%, %) | <= 15 | 12.13 | 12.02 | 12.23 | schematic |
| output_glitches | 0 | 0 | 0 | 0 | schematic |
| output_swing (% of vdd) | >= 90 | 100.0 | 99.1 | 100.0 | schematic |
| tdc_lsb (ps) | <= 3 | 1.82 | 2.50 | 1.48 | schematic |
| lock_typical, lock_every_corner | 1 | 1 | 1 | 1 | model, then schematic |
| static_phase_error (ps) | <= 10 | 1.75 | 0.96 | 2.24 | schematic |
| analog_power (mW) | <= 13 (tt) | 0.448 | 0.404 | 0.488 | schematic |
| model_agreement (%) | <= 20 | 3.20 | 2.77 | 3.58 | schematic and model |
| cold_start_n13 (us) | <= 3 | 2.23 | 2.23 | 2.23 | model |
| cold_start_n26 (us) | <= 3 | 1.91 | 2.17 | 1.91 | model |
| acquisition_bandwidth (MHz) | <= 25 | 16.3 | 17.2 | 16.9 | model |
| output_gated_until_lock (edges) | 0 | 0 | 0 | 0 | model |
| gear_shift_glitches | 0 | 0 | 0 | 0 | model |
| jitter (ps rms), not met | <= 5 | 6.31 | 5.90 | 7.41 | estimate |
| logic_bench, logic_reset (failures, unknowns) | 0 | 0, 0 | | | RTL |

Every limit but jitter is held at every corner, analog power at tt, where
the specification sets it. Nothing here is signed off: the run ends SIGNOFF
OPEN. The jitter row is not met, and monitor_inl and the OpenROAD flow rows
are not built yet; all of them are listed in `signoff/pending`, which CI
prints.

![lock transient at tt](doc/lock_transient_tt.png)

The plot shows the loop bench at tt, from the run by hand of section 7 of
the loop bench chapter, whose figures the sign-off run repeated: the settling run from a start error of 250 ps
(behavioural DCO and divider, transistor detector, logic through d_cosim),
then the 11 reference cycles of the whole transistor deck, started in lock
at N = 26 with a 10 ps reference step, and the loop model beside it.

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

It takes about 27 CPU minutes and 22 minutes of wall time on two cores:
the block fits, a transistor probe run, a transistor run of 11 cycles with a
reference step, a settling run of 248 reference cycles beside it on the
second core, and the loop model.

The second runs the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does all of this on a
clean clone.
