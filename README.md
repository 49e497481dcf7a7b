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

The table gives the main results. Every figure is from a schematic
simulation with estimated wire loads; no block is drawn yet. The run named
is the signoff bench at the corner given. The whole transistor loop has not
completed a run yet: it needs 75 to 110 CPU minutes at typical, more than
CI can give it, so its lock figures stand unmet in signoff/pending.

| Figure | Limit | Result | Corner | Run |
|---|---|---|---|---|
| Band low, fmin | at most 3.12 GHz | 2.989 GHz | tt_27C_1v80 | osc bench, schematic |
| Band high, fmax | at least 3.28 GHz | 3.458 GHz | tt_27C_1v80 | osc bench, schematic |
| Band overlap | at least 0.5 MHz | 5.78 MHz at tt, a gap of 2.8 MHz at ss | all three | osc bench, schematic |
| Fine LSB | at most 0.25 MHz | 0.208 MHz | tt_27C_1v80 | osc bench, schematic |
| Fine span over coarse step | at least 1.0 | 1.33 at tt, 0.85 at ss | all three | osc bench, schematic |
| Lock error, last 64 cycles | at most 10 ps | not measured, the run ends at its time limit in CI | tt_27C_1v80 | loop bench, transistors, schematic |
| Lock, stand-in blocks | at most 10 ps | 0.47 ps, 0.19 ppm, tracking gear | tt | stand-in loop, model |
| Analog power, blocks summed | at most 25 mW | 19.8 mW | tt_27C_1v80 | osc, chain and restart benches, schematic |
| Quadrature lag, eight starts | 148.25 to 164.25 ps | 157.4 to 158.3 ps | all three | divq bench, schematic |
| Restart count from the reference edge | 16 clk cycles | 16 at every phase | all three | restart bench, schematic |
| Phase noise, jitter, relock, cold lock | specification rows | not built yet | | |

The rows not met and the parts not built yet are listed in signoff/pending.
The datasheet, doc/datasheet.rst, gives every figure at every corner.


## 3. Use

Two commands do all the set-up on a fresh machine with the kit, ngspice,
Verilator, Icarus and signoff installed. The first runs the typical
transistor loop, 75 to 110 CPU minutes, and writes its lock transient to
doc/lock_tt_27C_1v80.png. The second runs the tests.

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
