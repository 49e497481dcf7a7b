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

RESULTS_SECTION

6. Run times
============

RUNTIMES_SECTION
