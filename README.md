# ilmlock

ilmlock is the transmit clock PLL of a die-to-die link on SKY130. A bang-bang
digital PLL locks a 3.2 GHz low-flicker LC DCO to a 100 MHz reference, and a
TSPC quadrature divider gives four trimmed 1.6 GHz phases. A standby state
keeps every code, so the clock returns within 1 µs of wake-up.

## 1. Block diagram

The logic runs on the reference clock. Its outputs reach the analog blocks
through kit buffer cells, and the analog outputs reach it through kit
inverters.

```
 ref ──► BBPD ──early──► logic (100 MHz) ──c[4:0] fu[6:0] fl[3:0] fg[3:0]──┐
          │  ▲             ▲     │ trims, sel, swap, arm                     ▼
        refo fb, fbb       │     ▼                                  BIAS ──► DCO + coil
          │  └── DIV16 ◄── ti   PHBUF x4 ──► p0 p90 p180 p270             │ outp, outn
          └──────►▲          ▲     ▲    └──► PHDET ──dec──► logic          │
                  └── TAP ◄──┴─ DIVQ ◄── CKBUF ◄───────────────────────────┘
```

## 2. Results

RESULTS_TABLE

## 3. Use

Two commands do all the set-up on a fresh machine with the kit, ngspice,
Verilator, Icarus and signoff installed. The first runs the typical
transistor loop and writes its lock transient to doc/lock_tt_27C_1v80.png.
The second runs the tests.

```
make loop
make test
```

Other targets are listed in the table below.

| Target | Action |
|---|---|
| `make logic` | Builds the loop logic for d_cosim with Verilator |
| `make osc CORNER=ss_125C_1v71` | Oscillator bench at one corner |
| `make signoff` | Every check of signoff/ilmlock.toml |
| `make stand-in` | The loop closed on behavioural stand-ins, about 35 CPU minutes |
| `make tables` | Regenerates the gm/ID and delay tables from kit sweeps |
| `make pending` | Prints the list of unmet rows and parts not built yet |

## 4. Sign-off

The project needs `signoff`, which judges every row of the specification
from the project's benches at the typical, slow and fast corners. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands in signoff/pending, the one list of unmet
rows and parts not built yet, which CI prints.

## 5. Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | Ports, blocks, results and run times |
| doc/design_review.rst | Review findings and the tests that cover them |
| doc/failures.rst | Design failures met, with cause and fix |
