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

RESULTS_TABLE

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

The second runs the tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does all of this on a
clean clone.
