# ilmlock

ilmlock is the transmit clock PLL of a die-to-die link on SKY130. A bang-bang
digital PLL locks a 3.2 GHz low-flicker LC DCO to a 100 MHz reference, and a
TSPC quadrature divider gives four trimmed 1.6 GHz phases. A standby state
that keeps every code, so that the clock returns within 1 µs of wake-up, is
planned and not built yet. Recentring and band steps are not built either,
so lock holds only while the drift after calibration stays within the fine
range left at the settled code. Beyond it the loop stays unlocked until the
next reset.

## 1. Block diagram

The logic runs on the reference clock. Its outputs reach the analog blocks
through kit buffer cells, and the analog outputs reach it through kit
inverters.

```
 ref ──► BBPD ──early──► logic (100 MHz) ──c[4:0] fu[30:0] fl[1:0] fg[3:0]─┐
          │  ▲             ▲     │ trims, sel, swap, arm                     ▼
        refo fb, fbb       │     ▼                                  BIAS ──► DCO + coil
          │  └── DIV16 ◄── ti   PHBUF x4 ──► p0 p90 p180 p270             │ outp, outn
          └──────►▲          ▲     ▲    └──► PHDET ──dec──► logic          │
                  └── TAP ◄──┴─ DIVQ ◄── CKBUF ◄───────────────────────────┘
```

## 2. Results

The table gives the main results, from the clean-clone run of .ci/run
(2683 s of wall time on 8 cores, against the 1800 s aimed at). No block is
drawn yet, so no figure is from an extracted layout. Phase noise and random jitter are estimates. The rows not met and
the parts not built yet are listed in signoff/pending, and the datasheet,
doc/datasheet.rst, gives every figure at every corner.

| Figure | Limit | Result | Run |
|---|---|---|---|
| Band low, fmin | at most 3.12 GHz | 2.961, 2.852, 3.004 GHz at tt, ss, ff | osc bench, schematic |
| Band high, fmax | at least 3.28 GHz | 3.386, 3.333, 3.381 GHz | osc bench, schematic |
| Band high at 125 °C and 1.89 V | at least 3.28 GHz | 3.2669 (unmet), 3.3086, 3.3264 GHz at ff, tt, ss | band bench of make crossings, schematic |
| Band overlap | at least 0.5 MHz | 2.545, 3.492, 3.996 MHz | osc bench, schematic |
| Fine LSB | at most 0.25 MHz | 0.1576, 0.1875, 0.1642 MHz | osc bench, schematic |
| Fine span over coarse step | at least 1.0 | 1.221, 1.273, 1.379 | osc bench, schematic |
| Start-up margin, lowest band | at least 2.5 | 3.370, 1.905 (unmet), 4.834 | osc bench, schematic |
| Phase noise at 1 MHz | at most -108 dBc/Hz | -116.17, -116.84, -112.06 dBc/Hz, the fhi level counted | noise bench, schematic estimate |
| Jitter, 10 kHz to 50 MHz | at most 2.0 ps | 0.474, 0.210, 1.227 ps | model bench, model with the noise estimate |
| Cold lock | at most 20 us | 13.50, 13.76, 13.96 us | model bench, model |
| Lock error, last 64 cycles | at most 10 ps | 0.394, 0.622, 0.184 ps | loop bench settling run, model with the transistor bbpd |
| Model against transistors on a 100 ps step | at most 20% | 1.987%, 1.255%, 1.977% on the fitted model, untrimmed (53.0, 62.8, 56.0% with twice its LSB) | loop bench, model and schematic |
| Transistor run's start from the reference | at most 20 ppm | 40.51, 47.96, 40.72 ppm (unmet) | loop bench transistor run, schematic |
| Analog power | at most 25 mW at tt | 19.26 mW | loop bench transistor run, schematic |
| bbpd decisions at 0.1 ps from the threshold | no wrong decision | none wrong, dead zone 0.03 to 0.15 ps | bbpd bench, schematic |
| Restart residual over the whole clk period | -400 to 400 ps | -14 to 572, 137 to 723, -115 to 471 ps (unmet) | restart bench, schematic |
| Logic bench | no failed check | 0 failed checks over 148 cases | logic bench, model |
| Relock, spacing, duty, flow | specification rows | not built yet | |

## 3. Use

Two commands do all the set-up on a fresh machine with the kit, ngspice,
OpenVAF, Verilator, Icarus and signoff installed. The first runs the loop
bench at typical in its two-run form (the settling run on the fitted model,
then one transistor run) and writes its figures and lock transient under
build/loop/tt_27C_1v80, leaving the tree clean. The same bench took 1929 CPU
s and 1563 s of wall time at tt_27C_1v80 in the clean-clone CI run of
section 2, beside the other benches. make loop itself was not timed on this
configuration. The second runs the tests, and make doc-plots updates the
plots in doc/ from the last signoff run.

```
make loop
make test
```

Other targets are listed in the table below.

| Target | Action |
|---|---|
| `make logic` | Builds the loop logic for d_cosim with Verilator |
| `make logic-bench` | Builds the Verilator bench of the logic around a behavioural loop |
| `make models` | Compiles the Verilog-A models with OpenVAF |
| `make osc CORNER=ss_125C_1v71` | Oscillator bench at one corner |
| `make noise CORNER=ss_125C_1v71` | Phase-noise estimate at one corner |
| `make restart`, `make divq` | Restart and quadrature divider benches at one corner |
| `make loop-full` | The whole transistor loop at typical for 300 reference cycles, three to five CPU hours |
| `make crossings` | Each block's shortest bench at the crossings of the ranges, about an hour and a half |
| `make band-crossings` | The oscillator's range ends alone at the crossings, about 20 minutes |
| `make signoff` | Every check of signoff/ilmlock.toml |
| `make tables` | Regenerates the gm/ID and delay tables from kit sweeps |
| `make doc-plots` | Redraws the datasheet plots from the last signoff run |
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
