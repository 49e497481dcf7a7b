.. ==============================================================================
.. datasheet.rst: ilmlock transmit clock PLL datasheet
.. ==============================================================================

=========================================
ilmlock transmit clock PLL, SKY130
=========================================

1. Design
=========

ilmlock locks a 3.2 GHz LC DCO to a 100 MHz reference with a bang-bang
phase detector and a digital PI filter. The DCO's tank drives a self-biased
clock buffer and a TSPC quadrature divider, which gives four 1.6 GHz phases
through trimmed phase buffers into 150 fF each. A static divide-by-16,
clocked from a tap of the I phase, closes the loop with N = 32.

The oscillator is a complementary cross-coupled pair of low-threshold
devices under a PMOS cascode tail near weak inversion, with a MIM capacitor
across the tail. A 5-bit binary coarse bank of MIM capacitors and a 7-bit
fine bank of MOS varactors (seven unary groups of 16 units and binary groups
of 8, 4, 2 and 1) tune it. The fine varactors switch between two levels from
the bias block, flo and fhi, and a 4-bit trim fg on fhi sets the fine gain
once after band search.

The logic runs on the reference clock. It samples the detector's decision
on the falling reference edge, so a decision reaches the fine code one cycle
later. The PI filter starts at Kp 16 LSB and Ki 1 LSB a cycle, halves both
after every three sign changes of the decision, loads its integral with its
16-cycle mean at each step and ends in the tracking gear at Kp 1/16 LSB. A
first-order sigma-delta modulator turns the six fractional bits of the fine
code into a one-LSB dither.

2. Ports
========

The top netlist (subcircuit ilmlock) has the ports below. Every line that
the logic drives enters through a kit buffer cell, and every line that the
logic reads leaves through a kit inverter.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - Supply
     - 1.8 V analog supply, 1.71 to 1.89 V
   * - ref
     - Input
     - 100 MHz reference
   * - p0, p90, p180, p270
     - Output
     - 1.6 GHz phases, 150 fF each
   * - c4..c0
     - Input
     - Coarse code, each 1 adds capacitance
   * - fu6..fu0, fl3..fl0
     - Input
     - Fine lines, unary groups of 16 units and binary groups of 8 to 1 units
   * - fg3..fg0
     - Input
     - Fine-gain trim of fhi
   * - sleep
     - Input
     - Turns the DCO tail off
   * - arm
     - Input
     - Restarts div16 on the next reference edge
   * - trX_4..trX_0, tfX_4..tfX_0
     - Input
     - Rising and falling skew trims of phase X, mid code 16
   * - sel2..sel0, swap, dclk
     - Input
     - Spacing detector pair select, input swap and comparator clock
   * - early
     - Output
     - 1 when the feedback edge came before the reference edge
   * - refo
     - Output
     - Buffered reference, the logic's clock
   * - s7..s0, ti, tq
     - Output
     - Johnson state and tapped I and Q, for the frequency counter
   * - dec
     - Output
     - Spacing detector decision

3. Blocks
=========

Each block is one hand-written subcircuit in cells/. The transistor counts
and powers below come from schematic runs at tt_27C_1v80 (the chain bench
for the divider blocks, the restart bench for div16 and bbpd, the osc bench
for bias and dco).

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - Transistors
     - Power
   * - bias
     - Beta multiplier with start-up leg, flo and fhi levels with the fg trim
     - 30
     - 3.3 mW
   * - coil
     - Pi model of the 1.5 nH coil, series met5 resistance, Q 11.3 at 27 C
     - 0
     - 0
   * - dco
     - Core, cascode tail (3.0 mA), coarse and fine banks, sleep
     - 90
     - 4.9 mW
   * - ckbuf
     - AC-coupled self-biased inverters, cross-coupled, 6.9 fF a side
     - 16
     - 1.23 mW
   * - divq
     - Two TSPC latches in one master-slave loop
     - 41
     - 1.53 mW
   * - tap
     - Four equal buffers on I, Q and their complements
     - 16
     - 0.46 mW
   * - phbuf
     - Four-stage taper into 150 fF, split first stage with skew trims
     - 20 each
     - 1.90 mW each
   * - div16
     - Self-correcting Johnson counter of static flip-flops, restart
       resynchronised by two flip-flops on ti
     - 162
     - 0.64 mW
   * - bbpd
     - Reference buffer, StrongARM latch, SR latch
     - 26
     - 0.03 mW
   * - phdet
     - Muxed XORs, two-pole RC averages, StrongARM comparator
     - 85
     - 0.10 mW idle

4. Logic
========

The logic is SystemVerilog in rtl/. In the benches it runs in ngspice
through d_cosim, compiled by Verilator, behind a wrapper with one input
vector and one output vector. The bit map is given in the next table.

.. list-table::
   :header-rows: 1

   * - Input bits
     - Field
     - Output bits
     - Field
   * - 0
     - ref_n (inverted reference)
     - 4:0
     - coarse
   * - 1
     - early_n (inverted decision)
     - 11:5
     - fine unary lines
   * - 2
     - reset_n
     - 15:12
     - fine binary lines
   * - 7:3
     - preset coarse
     - 19:16
     - fine gain
   * - 14:8
     - preset fine
     - 20
     - arm
   * - 18:15
     - preset fine gain
     - 21, 25:22
     - sleep, gear

Until the sequencer has loaded them, the codes follow the preset registers,
so the bias and the banks hold the preset band at power-up. The sequencer
then raises arm on a falling reference edge, restarts div16 and enters
acquisition.

Lock detection, band search, fine-gain calibration, the trim search, standby
and the register block are not built yet. Their rules are those of the
plan, with two additions from the second review. The relock row must run
from held fine codes 16 and 111 with both signs of drift and phase, and the
frequency counter must sample a copy of the Johnson state retimed on the
falling ti edge.

5. Results
==========

All figures in this section come from schematic simulations with estimated
wire loads, run through signoff at the corner named. No block is drawn yet,
so no figure is from an extracted layout, and none is from the model, which
is not built yet. The transistor loop is noiseless, so its lock error is a
limit-cycle figure and not random jitter.

5.1 Oscillator
--------------

The osc bench builds the 32 x 128 code table from the frequency of each
coarse bit and each fine group switched alone, with fg chosen by the fine_cal
rule, and checks the sum against direct runs at group edges. The next table
gives its figures at the three corners, each from the osc bench run through
signoff sim.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - fmin_ghz
     - at most 3.12
     - 2.989
     - 2.911
     - 3.007
   * - fmax_ghz
     - at least 3.28
     - 3.458
     - 3.462
     - 3.399
   * - overlap_mhz
     - at least 0.5
     - 5.78
     - -2.80 (unmet)
     - 1.44
   * - fine_lsb_mhz
     - at most 0.25
     - 0.208
     - 0.241
     - 0.138
   * - fine_step_min_mhz
     - at least 0
     - 0.032
     - -0.256 (unmet)
     - 0.062
   * - fine_span_ratio
     - at least 1.0
     - 1.33
     - 0.85 (unmet)
     - 1.10
   * - coarse_step_mhz
     - 15 to 25, printed
     - 14.9
     - 17.6
     - 12.4
   * - fg_code
     - 
     - 3
     - 11
     - 1
   * - bank_vmax_v
     - 
     - 1.818
     - 1.725
     - 1.906

The fine gain at ss_125C_1v71 is about 2.5 times lower than at typical, and
the linear gain law overestimates the span at large fhi, so fg 11 gives
0.85 coarse steps there. The tank at typical (band 16, fg 3) has a
common mode of 0.614 V and a differential peak of 0.927 V. The sum of group
weights agrees with direct runs within 200 to 1300 ppm at typical. The
direct steps across the 15 to 16 and 63 to 64 group edges come out 0.19 and
0.24 MHz smaller than the table's at typical (0.34 and 0.49 MHz at
ss_125C_1v71). The direct segments had not fully settled, so the table's
edge steps are not confirmed by direct runs, and fine_lsb and
fine_step_min rest on the additivity of the group weights.

Eight fixed-seed mismatch samples run at typical. Their largest fine step
lies between 0.211 and 0.239 MHz, within the 0.25 MHz limit, but samples 2,
5 and 8 have a least step of -0.038, -0.058 and -0.061 MHz, so the bank
steps backwards on three of eight dies and fine_monotonic_mismatch is
unmet.

5.2 Divider, buffers and detectors
----------------------------------

The next table gives the block benches' figures, each from its signoff bench.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Q lag after I, eight starts (divq)
     - 157.50 to 157.86 ps
     - 157.70 to 158.29 ps
     - 157.44 to 157.62 ps
   * - Highest input frequency divided (divq)
     - 5.7 GHz
     - 4.2 GHz
     - 7.2 GHz
   * - Rising-edge spacing before trim (chain)
     - 155.5 to 157.3 ps
     - 154.2 to 157.2 ps
     - 155.6 to 157.4 ps
   * - Duty before trim (chain)
     - 49.1 to 51.2%
     - 48.3 to 51.4%
     - 49.2 to 50.8%
   * - ckbuf input capacitance (chain)
     - 6.83 fF
     - 6.88 fF
     - 6.86 fF
   * - Restart count, four clock phases (restart)
     - 16
     - 16
     - 16
   * - Restart residual against one reference period (restart)
     - -80 to 222 ps
     - 16 to 319 ps
     - -142 to 161 ps
   * - Illegal state corrected within (div16)
     - 13 cycles
     - 13 cycles
     - 13 cycles
   * - bbpd offset, reference pin to fb at the decision flip
     - 213 ps
     - 260 ps
     - 186 ps
   * - bbpd dead zone
     - 4.3 ps
     - 5.6 ps (project row unmet)
     - 3.5 ps
   * - bbpd clock to decision
     - 494 to 517 ps
     - 657 to 723 ps
     - 396 to 403 ps
   * - phdet wrong decisions of 8 (first cut)
     - 2
     - 3
     - 3

5.3 Transistor loop
-------------------

The loop bench runs the whole transistor loop: every analog block of the
top netlist, the logic through d_cosim, kit buffers on the logic's outputs
and kit inverters on its inputs, the reference through 50 ohm with 100 ps
edges, 150 fF on each phase, trims at mid code and phdet idle. It first
finds the preset codes near 3.2 GHz from short DCO runs at the corner, with
the same 6.25 ps maximum step as the osc bench. The logic then restarts
div16, the reference steps 100 ps late from the first feedback edge, and
the run goes on for 100 reference cycles. The bench prints lock_error_ps
and freq_error_ppm over the last 64 cycles, power_mw, the gear reached and
the cycles spent in the tracking gear.

No run of the typical loop has completed. The transistor loop of about 600
transistors simulates at about 4.1 CPU seconds per ns on a lightly loaded
machine and about 6 on a loaded one, so the 1.05 us run needs 75 to 110 CPU
minutes. That is over the 30 minutes a corner that the specification allows
before the two-run form, and over what CI can give it, so the bench's time
limit of 60 minutes ends it in CI and the lock rows stand in
signoff/pending. make loop runs it at typical without a limit. The two-run
form is planned and not built.

The runs that did go far show the loop's start. A 12-cycle run at typical
restarted div16 on the intended reference edge and the loop moved the fine
code in the right direction. A run at ff_n40C_1v89 reached 505 ns: its
preset band was stale after the fg choice, the DCO started about 6 MHz
fast, the edge error ran to -1380 ps in gear 0 and was being pulled back at
about 20 ps a cycle when the varactor model's cosh overflowed and stopped
the run. A cycle model of the loop filter and the stand-in loop (model
figures, behavioural blocks) reach the tracking gear 127 to 147 cycles after
the restart, so a run that ends with 64 cycles in the tracking gear needs
about 2.1 us.

The stand-in loop (make stand-in, behavioural blocks with the same logic
through d_cosim, a model run) locked with a lock error of 0.47 ps and a
frequency error of 0.19 ppm over its last 64 cycles, all in the tracking
gear, in 2.4 us. With its decision reversed it did not lock (1002 ps,
3132 ppm).

6. Run times
============

The CPU times below are from single-thread ngspice runs on this machine,
with its other cores busy unless noted. The whole-loop figure is a rate
from partial runs, since no full run completed.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Time points
     - CPU
   * - osc bench, one corner (three transients and the figures)
     - 545 ns
     - about 96 000
     - 540 to 600 s alone, 1300 to 1500 s on a loaded machine
   * - Whole transistor loop, 3 cycles at typical
     - 35 ns
     - 6066
     - 144 s
   * - Whole transistor loop, 12 cycles at typical (sparse solver, no bypass)
     - 125 ns
     - 23 235
     - 614 s
   * - Whole transistor loop at ff_n40C_1v89, stopped by the model overflow
     - 505 ns
     - 81 647
     - about 3000 s
   * - Stand-in loop (model)
     - 2.4 us
     - 729 374
     - 1485 s
   * - divq bench, one corner
     - 8 starts and a speed search
     - 
     - 140 to 330 s
   * - restart bench, one corner
     - four 30 ns runs
     - 
     - 51 to 59 s

CI prints the CPU time of every ngspice run of its signoff runs.
