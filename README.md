<!-- ---------------------------------------------------------------------------
  README.md    the bbpll fabric clock synthesiser
---------------------------------------------------------------------------- -->

# bbpll

bbpll is the fabric clock synthesiser of a network-switch chip: an integer-N
bang-bang digital PLL on ASAP7 FinFETs at 0.7 V that makes 3.25 to 6.5 GHz
from a 250 MHz reference (N = 13 to 26). A three-stage ring DCO is tuned by a
5-bit band code and an 8-bit fine code. A StrongARM detector clocked by the
reference decides each cycle whether the retimed feedback edge is early or
late, and a PI filter with acquisition and tracking gears turns that sign into
the fine code. A monitor measures the phase error between reference and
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
                 ┌─────┴─────┐           │band  │fine  │N, restart, out_en
                 │  retimer  │◄── dco    ▼      ▼      │
                 └─────▲─────┘        ┌─────────────┐  │   ┌────────────┐
                 ┌─────┴─────┐  dco   │     dco     ├──┼──►│   outbuf   ├──► clk_out (60 fF)
                 │  divider  │◄───────┤ 3-stage ring│  │   └────────────┘
                 └───────────┘◄───────┴─────────────┴──┘
```

## Results

The figures below come from one run of `signoff run signoff/bbpll.toml` by
`.ci/run` on a clean clone of commit b5fe771 (2026-12-20, 8 cores, CI wall
time 1735 s). "Schematic" means transistor-level simulation of the xschem
netlists with estimated wire loads; no layout exists. "Model" means the
behavioural loop in ngspice, and "RTL" the logic in Icarus and Verilator.

| Row | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| dco_fmin (GHz) | <= 3.25 | 2.248 | 1.569 | 3.069 | schematic, dco bench |
| dco_fmax (GHz) | >= 6.5 | 10.33 | 7.081 | 14.62 | schematic, dco bench |
| dco_band_overlap (%) | >= 20 | 42.3 | 41.0 | 47.2 | schematic, dco bench |
| divider_at_top_band (count errors) | 0 | 0 | 0 | 0 | schematic, divider bench |
| divider_duty (distance from 50%, %) | <= 15 | 12.1 | 12.0 | 12.2 | schematic, divider bench |
| output_glitches | 0 | 0 | 0 | 0 | schematic, outbuf bench |
| output_swing (% of vdd) | >= 90 | 100 | 99.2 | 100 | schematic, outbuf bench |
| tdc_lsb (ps) | <= 3 | 1.818 | 2.500 | 1.481 | schematic, tdc bench |
| lock_typical, lock_every_corner | 1 | 1 | 1 | 1 | model settling run, then schematic loop run |
| static_phase_error (ps) | <= 10 | 3.64 | 1.91 | 6.89 | schematic loop run, 16 cycles |
| analog_power (mW, 6.5 GHz) | <= 13 | 0.466 | 0.430 | 0.510 | schematic loop run, monitor idle |
| loop count and sign errors | 0 | 0, 0 | 0, 0 | 0, 0 | schematic loop run |
| monitor code at measured error (ps) | | 70 at +3.6 | 78 at +8.5 | 49 at -13.7 | schematic loop run |
| logic_bench, logic_reset | 0 | 0, 0 | | | RTL, logic bench |
| monitor_inl, model_agreement, cold starts, bandwidth, gating, gear shift, jitter, flow | | open | open | open | not built yet (signoff/pending) |

The limit is held at every corner, except analog power, which the
specification sets at tt. Nothing here is signed off: the run ends SIGNOFF
OPEN, with the rows that are not built yet listed in `signoff/pending`.

![lock transient at tt](doc/lock_transient_tt.png)

The plot shows the loop bench at tt in that run: the settling run from a
start error of 251 ps (behavioural DCO and divider, transistor detector,
logic through d_cosim), then the 16 reference cycles of the whole transistor
deck, started in lock at N = 26.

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

It takes about 22 minutes of one core: the block fits, a settling run of 200
reference cycles and a transistor run of 16 cycles with its probe run.

The second runs the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does all of this on a
clean clone.
