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
fine bank of MOS varactors tune it. The fine bank has 31 unary groups of 4
units and binary groups of 2 and 1, so a unary boundary switches 7 units at
most. Each unit is a MIM-coupled cap_var_lvt with its gate on vdd, and its
well switches between flo (vdd) and fhi, which sits below vdd by a drop that
the 4-bit trim fg sets. The sequencer sets fg once after band search, so
that the fine span is one measured coarse step plus 5 MHz. fhi comes from a
flipped voltage follower whose gate takes the trim level through a 1 Mohm
high poly resistor and 21 pF of MIM, since fhi frequency-modulates the tank
like a VCO's tuning line. The logic's fast line closes a switch across that
resistor from reset until 256 reference cycles after the last fg load, so
band search, calibration and the final fg step settle in 0.1 to 0.2 us.

The logic runs on the reference clock. It samples the detector's decision
on the falling reference edge, and the registered bank lines take the new
code on the next rising edge, so the loop latency is one cycle. The PI
filter starts at Kp 16 LSB and Ki 1 LSB a cycle, halves both after every
three sign changes of the decision, loads its integral with its 16-cycle
mean at each step and ends in the tracking gear at Kp 1/16 LSB. A
second-order (MASH 1-1) sigma-delta modulator turns the six fractional bits
of the fine code into a dither of the integer code, from one below to two
above it.

From power-up the sequencer waits for the bias, searches the coarse band,
calibrates the fine gain, restarts div16 and acquires lock. The model of
section 5.5 times that sequence. Standby, wake-up and the phase-spacing trim
are not built yet.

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
   * - fu30..fu0, fl1, fl0
     - Input
     - Fine lines, 31 unary groups of 4 units and binary groups of 2 and 1
   * - fg3..fg0
     - Input
     - Fine-gain trim of fhi
   * - fast
     - Input
     - 1 bypasses the noise filter at the input of fhi's follower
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
     - 1 when fb rose before the reference edge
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

Each block is one hand-written subcircuit in cells/. The powers below are
from schematic runs at tt_27C_1v80 of the clean-clone run of section 5 (the
osc bench for bias, dco and ckbuf together, the chain bench for the divider
blocks and the restart bench for div16 and bbpd).

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - Power
   * - bias
     - Beta multiplier with start-up leg, tail mirror, fhi follower with the
       binary fg sinks, an 8 kHz low-pass at the follower's gate and its
       bypass switch
     - 7.16 mW with dco and ckbuf
   * - coil
     - Pi model of the 1.5 nH coil, series met5 resistance, Q 11 at 27 C
     - 0
   * - dco
     - Core, cascode tail (3.0 mA), coarse bank, fine bank of 33 groups,
       sleep
     - with bias
   * - ckbuf
     - AC-coupled self-biased inverters, cross-coupled
     - with bias
   * - divq
     - Two TSPC latches in one master-slave loop
     - 1.53 mW
   * - tap
     - Four equal buffers on I, Q and their complements
     - 0.46 mW
   * - phbuf
     - Four-stage taper into 150 fF, split first stage with skew trims
     - 1.9 mW each
   * - div16
     - Self-correcting Johnson counter of static flip-flops, restart
       resynchronised by two flip-flops on ti, fb and fbb from one node
       through div16_output
     - 671 uW
   * - bbpd
     - Reference buffer, sampling gates closed by the reference edge, a
       cross-coupled pair powered after sampling, NAND set-reset latch
     - 98.9 uW
   * - phdet
     - Muxed XORs, two-pole RC averages, StrongARM comparator (first cut)
     - 0.10 mW idle, from the first landing's phdet bench

4. Logic
========

The logic is SystemVerilog in rtl/. In the benches it runs in ngspice
through d_cosim, compiled by Verilator. The cosimulated top,
ilmlock_cosim, has named ports of at most 31 bits each, and ilmlock/logic.py
reads their order from the headers that Verilator generates. The ports are
given in the next table.

.. list-table::
   :header-rows: 1

   * - Port
     - Width
     - Direction
     - Function
   * - ref_n, early_n
     - 1 each
     - Input
     - Reference and decision through kit inverters
   * - reset_n
     - 1
     - Input
     - Asynchronous reset, held for at least two reference edges
   * - state_n, ti_n, tq_n
     - 8, 1, 1
     - Input
     - Johnson state and tapped I and Q through kit inverters
   * - preset_coarse, preset_fine, preset_gain
     - 5, 7, 4
     - Input
     - Preset codes
   * - use_preset
     - 1
     - Input
     - 1 skips band search and calibration and starts from the presets
   * - hold_gear
     - 1
     - Input
     - 1 holds the filter in the acquisition gear
   * - coarse_floor
     - 5
     - Input
     - Lowest coarse code that band search may command
   * - coarse, fine_unary, fine_binary, fine_gain
     - 5, 31, 2, 4
     - Output
     - Registered bank lines and fine-gain trim
   * - arm, sleep, fast
     - 1 each
     - Output
     - div16 restart, DCO tail off and fhi filter bypass
   * - gear, locked, failure
     - 4, 1, 1
     - Output
     - Status

The register block takes the control ports at every reference edge and
holds the status. The modules are listed in the next table.

.. list-table::
   :header-rows: 1

   * - Module
     - Function
   * - freq_count
     - Sums the advance of the sampled Johnson state and quadrant modulo 64,
       in half DCO cycles. Near a state change it chooses between two
       indices by the phase that its last advance predicts.
   * - band_search
     - Binary search of the coarse code at fine code 64, 32 cycles a step,
       never below coarse_floor, then the band nearest mid-range
   * - fine_cal
     - Six counts of 128 cycles at fg 4 and 12, fg for a span of the
       larger coarse step to a neighbour plus 5 MHz by the line through the
       two spans
   * - loop_filter
     - PI filter with nine gears and the hold override
   * - sigma_delta
     - MASH 1-1 modulator on the six fractional bits
   * - fine_map
     - Registered thermometer and binary bank lines
   * - lock_detect
     - Lock in the tracking gear after 64 cycles without a run of 8 equal
       decisions, loss of lock on a run of 32 or a frequency error over 8
       counts, armed 64 cycles after the last gear step
   * - sequencer
     - Power-up, search, calibration, restart, acquisition, and a failure
       state that holds coarse max(16, floor), fine 64 and fg 8. fast is
       high from reset until 256 cycles after the load edge
   * - regs
     - Control and status registers

5. Results
==========

Every figure in this section comes from the clean-clone CI run of this
configuration unless a paragraph names another run. The osc,
noise, restart, bbpd and loop figures are schematic simulations with
estimated wire loads. The model and logic figures are model runs. No block
is drawn yet, so no figure is from an extracted layout. Phase noise and
random jitter are estimates from simulated sensitivities and device noise.

5.1 Oscillator
--------------

The osc bench takes the bank from group capacitances. A settled run on the
searched band gives the tank's swing and frequency. Driven-tank runs hold
the tank nodes on that waveform with every group off, then with every
group on at fg 4, fg 12 and the chosen fg, and each group's capacitance is
the first harmonic of its own current. The table is built in 1/f² from
these capacitances and anchored by settled direct runs at coarse code 0
and on the searched band. The driven runs do not see the loss that the
fine units add when they switch on, which the oscillator turns into
frequency, so settled runs at fine 0 and 127 on the searched band at fg 4
and 12 scale the fine weights at each fg. fine_cal's six frequencies come
from the scaled tables at fg 4 and 12, and fg follows the logic's rule,
which sizes the span on the larger coarse step to either neighbouring band.
The bench then checks the 63 to 64 step in settled direct runs, and gives
the tail devices' margin, the start-up margin and tank Q from small-signal
runs, the power, the largest voltage on each class of bank device, and the
bank's shift for a swing 10% larger. The start-up margin is the pair's
negative conductance over the tank's loss with the tail off, each pair
device adding (gds - gm)/4 to the differential admittance. Its figures at
the three corners are given in the next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Lowest frequency (GHz)
     - at most 3.12
     - 2.971
     - 2.85
     - 3.041
   * - Highest frequency (GHz)
     - at least 3.28
     - 3.411
     - 3.338
     - 3.436
   * - Least band overlap (MHz)
     - at least 0.5
     - 2.845
     - 0.08213
     - 2.829
   * - Largest fine step (MHz)
     - at most 0.25
     - 0.1644
     - 0.1476
     - 0.1526
   * - Least fine step (MHz)
     - at least 0
     - 0.1208
     - 0.126
     - 0.1016
   * - Fine span over coarse step
     - at least 1.0
     - 1.239
     - 0.9982
     - 1.252
   * - Coarse step near 3.2 GHz (MHz)
     - 15 to 25, printed
     - 13.91
     - 16.05
     - 11.78
   * - fg chosen by the rule
     - 
     - 6
     - 8
     - 6
   * - Table against direct run (MHz)
     - at most 0.03
     - 0.00343
     - 0.00521
     - 0.0176
   * - Tail vds minus vdsat, least (V)
     - at least 0.05
     - 0.0974
     - 0.118
     - 0.0812
   * - Start-up margin, lowest band
     - at least 2.5
     - 4.93
     - 3.022
     - 6.434
   * - Tank Q, tail off
     - printed
     - 8.915
     - 5.886
     - 13.42
   * - Fine bank fixed share of the tank (%)
     - printed
     - 47.7
     - 47.51
     - 46.83
   * - bias, dco and ckbuf power (mW)
     - printed
     - 7.351
     - 6.984
     - 7.814
   * - Largest voltage on a bank device (V)
     - 
     - 1.816
     - 1.727
     - 1.93
   * - Bank shift for a 10% larger swing, fine 0 (MHz)
     - printed, not converged
     - -0.867
     - -0.324
     - 0.217
   * - Bank shift for a 10% larger swing, fine 127 (MHz)
     - printed, not converged
     - -0.257
     - -0.689
     - -0.2


Eight fixed-seed mismatch samples run at every corner, the typical ones for
the specification's mismatch rows and the slow and fast ones for the
project's rows on the same figures. A sample runs the bench as far as its
code table and leaves out the direct checks, the bottom of the banks and
the swing runs, which no mismatch row reads. It keeps the driven weights
unscaled, and its own fine_cal trims a uniform error of the table out of
the span to within the rounding of fg. The next table gives the range
over the eight samples at each corner in the clean-clone run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Largest fine step (MHz)
     - at most 0.25
     - 0.1654 to 0.2034
     - 0.1394 to 0.2485
     - 0.1686 to 0.2135
   * - Least fine step (MHz)
     - at least 0
     - 0.09162 to 0.1256
     - 0.07816 to 0.1363
     - 0.09343 to 0.1199

At ss_125C_1v71 the searched band is 7, whose step to band 8 crosses the
major carry and is 13.2 MHz. fine_cal sized on that step alone left adjacent
bands 0.08 MHz apart in the clean-clone run with the resized tail, so it now
takes the larger step to either neighbour (doc/failures.rst 1.30).
doc/tuning_tt_27C_1v80.png shows the typical code table of the clean-clone
run of section 6.

5.2 Phase noise
---------------

The noise bench runs .noise at 8 held bias points over one cycle of the
oscillator and 20 differential charge kicks of both signs, 5.37 cycles
apart in one transient, for the impulse sensitivity. The kicks' crossings
are fitted at once, each kick as a settled shift with two decaying parts,
and the common-mode sensitivity comes from a held-current step. The budget
sums each source group through the sensitivity into phase noise. Every figure here is an estimate, given in
the next table in dBc/Hz at 1 MHz. ngspice gives the kit's poly resistors
no thermal noise, so the estimate leaves their noise out (doc/failures.rst
1.20).

.. list-table::
   :header-rows: 1

   * - Source
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Total
     - at most -108
     - -114.75
     - -116.8
     - -109.3
   * - Bias block
     - 
     - -120.57
     - -129.9
     - -112.91
   * - Cross-coupled pair
     - 
     - -122.22
     - -119.52
     - -122.24
   * - Tail and its gate filter
     - 
     - -117.7
     - -124.87
     - -112.26
   * - Coil loss
     - 
     - -127.84
     - -122.8
     - -130.64
   * - Coarse bank
     - 
     - -141.27
     - -137.84
     - -145.82
   * - Fine bank
     - 
     - -152.68
     - -148.85
     - -155.94
   * - Clock buffer
     - 
     - -162.12
     - -157.49
     - -163.18
   * - Period jitter (fs)
     - 
     - 4.947
     - 7.177
     - 4.849
   * - Random jitter, 2 MHz loop, 10 kHz to 50 MHz (ps)
     - 
     - 0.7667
     - 0.2256
     - 1.586

The tail gate takes vbp through a low-pass of two long NMOS in triode and
20 pF of MIM to vdd, and the cascode gate takes its bias through a low-pass
of a 400 kohm extra-high poly resistor and 10 pF. The bias block's noise at
1 MHz therefore sits well under its level without the filters. ngspice gives
the poly resistor no noise, so that resistor's own noise is not in the
estimate (doc/failures.rst 1.23). The noise runs compute the low-frequency
spectra at 10 kHz, 100 kHz, 1 MHz and 10 MHz, so no offset of the jitter
band is extrapolated (doc/failures.rst 6.6). The random jitter row still
high-passes the DCO noise with a first-order 2 MHz shape, not the loop's own
transfer. The figures above come from the clean-clone run of .ci/run.
doc/phase_noise_tt_27C_1v80.png shows the spectrum by source from the
typical run of section 6, drawn by ilmlock/docplots.py.

5.3 Divider and detectors
-------------------------

The next table gives the block benches' figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Least Q lag after I, eight starts (ps)
     - at least 148.25
     - 157.5
     - 157.7
     - 157.4
   * - Largest Q lag after I (ps)
     - at most 164.25
     - 157.9
     - 158.3
     - 157.6
   * - Highest input divided, schematic (GHz)
     - at least 4.1
     - 5.7
     - 4.2
     - 7.2
   * - ckbuf input capacitance (fF)
     - at most 20
     - 6.832
     - 6.876
     - 6.859
   * - Restart count error over 16 clk phases
     - 0
     - 0 to 1
     - 0 to 1
     - 0 to 1
   * - Restart residual over 16 clk phases (ps)
     - -400 to 400
     - -14.1 to 572.1
     - 136.9 to 723.3
     - -115 to 471.2
   * - fb to fbb skew (ps)
     - at most 5
     - 2.48 to 2.54
     - 2.75 to 2.77
     - 3.86 to 3.94
   * - Illegal state corrected within (cycles)
     - at most 16
     - 13
     - 13
     - 13
   * - div16 ratio
     - 16
     - 16
     - 16
     - 16
   * - bbpd dead zone (ps)
     - at most 5
     - 0.029
     - 0.1515
     - 0.0325
   * - bbpd threshold, fb crossing less reference pin (ps)
     - 
     - -64.03
     - -89.24
     - -48.19
   * - bbpd wrong decisions at 1 and 0.1 ps
     - 0
     - 0 to 0
     - 0 to 0
     - 0 to 0
   * - bbpd reference pin to early (ps)
     - at most 2000
     - 394.1 to 405.5
     - 501.2 to 547.1
     - 305.9 to 320.7
   * - phdet wrong decisions, first cut
     - 0
     - 0 to 1
     - 0 to 1
     - 0 to 1

5.4 Logic
---------

The Verilator logic bench closes the loops around a behavioural DCO,
divider and detector and runs 146 cases: cold lock at 48 targets across
the bands, targets in a band gap and outside the range, a handover sweep
over start phase and drift, dividers that fail at the top bands, and
loss-of-lock steps. It reports 0 failed checks. The Icarus reset test
reports 0 unknown outputs over its samples during and after reset. Both
are model runs of the logic.

5.5 Model
---------

The model bench fits the Verilog-A DCO and dividers from three DCO runs and
the detector from a transistor bbpd run at the corner. Each DCO reading is
taken at the end of its segment and refused unless it agrees with the
window before it. The bench then runs cold lock from power-up (band
search, fine-gain calibration, restart and the gears), stopped 80 cycles
after the lock flag, and a tracking record of 1024 cycles with the logic
through d_cosim. The jitter row sums the model's limit cycle in the
tracking gear and the noise budget's random estimate in power. The bench
runs the budget's decks itself at the fitted band and fg with 8 bias
points, where the noise bench takes 16 (0.8% apart at tt). The next table
gives its figures, all model runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Band of the fit
     - 
     - 13
     - 7
     - 17
   * - fg by the rule
     - 
     - 6
     - 8
     - 7
   * - Coarse step (MHz)
     - 
     - 13.93
     - 14.35
     - 12.03
   * - Fine settling time constant (ns)
     - 
     - 4.627
     - 5.579
     - 4.295
   * - Detector window (ps)
     - 
     - 0
     - 0.1465
     - 0
   * - Detector latency (ps)
     - 
     - 394.1
     - 501.4
     - 320.7
   * - Restart count (clk cycles)
     - 
     - 16
     - 16
     - 16
   * - Divider speed (GHz)
     - 
     - 5.625
     - 4.312
     - 5.812
   * - Cold lock (us)
     - at most 20
     - 12.38
     - 12.37
     - 12.18
   * - Limit cycle, 98 kHz to 50 MHz (ps)
     - 
     - 0.1022
     - 0.1172
     - 0.09233
   * - Random estimate (ps)
     - 
     - 0.7733
     - 0.2323
     - 1.61
   * - Jitter (ps)
     - at most 2.0
     - 0.78
     - 0.2602
     - 1.613


Every figure in the table comes from the clean-clone run.

The stretch bandwidth row is not given at any corner. The jitter transfer
is already below -3 dB at the lowest tone, 0.5 MHz, and the cause is not
yet found.

5.6 Loop, two-run form
----------------------

The loop bench is the model bench's script gone on to the transistor deck.
It fits the model at the corner, finds preset codes from the fitted table,
and runs the settling run: the Verilog-A DCO and dividers with the
transistor bbpd driven through div16's transistor output stage, kit
boundary cells and the logic through d_cosim, until 64 cycles have passed
in the tracking gear. The transistor run is one run of about 170 ns. It
starts every block as transistors with the settled codes, releases reset
at 20 ns and holds the acquisition gear through the register override.
Inside the run the first edge in step is predicted from the restart, and
the reference is moved by alter before it, so that this edge lies 20 ps
from the settled mean error on the side away from the step. The run then
steps the reference 100 ps three cycles in, toward mid-range, and runs ten
reference cycles. Its operating point is solved without device bypass,
which is turned on 1 ns into the run. After a varactor overflow under KLU
the run is repeated with the sparse solver. The local fit at the settled
code ±8 runs in a worker process beside the transistor run. The model
takes the same step from the same codes and first edge error, with its
base trimmed to the transistor run's first feedback period and its LSB and
fine settling from the local fit, in 10 ps steps, and each response has
its own pre-step drift removed before the two are compared. The next table
gives the figures, the settling rows from the model and the step rows from
the schematic.

The clean-clone run of section 6 met every row of the next table at every
corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Preset frequency error (ppm)
     - 
     - -1.408
     - -15.95
     - -17.30
   * - Lock error, last 64 cycles, settling run (ps)
     - at most 10
     - 0.335
     - 0.456
     - 0.224
   * - Frequency error, settling run (ppm)
     - at most 20
     - 0.424
     - 0.074
     - 0.086
   * - Cycles in the tracking gear, settling run
     - at least 64
     - 65
     - 65
     - 65
   * - Settled codes (coarse, fine, fg)
     - 
     - 13, 98, 6
     - 7, 79, 9
     - 17, 81, 6
   * - Restart count, transistor run (clk cycles)
     - 
     - 16
     - 16
     - 16
   * - Least feedback edges a reference cycle
     - 1
     - 1
     - 1
     - 1
   * - Most clk cycles a feedback period
     - 16
     - 16
     - 16
     - 16
   * - Decisions of the step's sign in a row
     - at least 3
     - 10
     - 10
     - 9
   * - Fine code moved toward the step (LSB)
     - at least 1
     - 41
     - 41
     - 41
   * - Correction, transistors (ps)
     - 
     - 59.59
     - 65.96
     - 47.14
   * - Correction, model (ps)
     - 
     - 59.75
     - 71.74
     - 48.29
   * - Transistors over model
     - at least 0.5
     - 0.997
     - 0.919
     - 0.976
   * - Model against transistors (% of the step)
     - at most 20
     - 1.611
     - 5.635
     - 1.251
   * - Starting frequencies apart (ppm)
     - at most 20
     - 4.574
     - 2.431
     - 6.173
   * - Local fine LSB (MHz)
     - 
     - 0.1349
     - 0.1623
     - 0.1043
   * - Analog power, transistor run (mW)
     - at most 25 at tt
     - 18.42
     - 16.99
     - 19.90

doc/lock_tt_27C_1v80.png shows the typical settling run and the step of
the clean-clone run of section 6, drawn by ilmlock/docplots.py.

5.7 Whole transistor loop
-------------------------

make loop-full runs the whole transistor loop at typical from preset codes
with a phase error of 300 ps for 300 reference cycles. Its last completed
run, of 260 reference cycles without device bypass, took 11418 CPU s. Over
its last 64 cycles it held a lock error of 0.69 ps and a frequency error of
0.89 ppm and drew 18.41 mW, but only its last 40 cycles were in the
tracking gear, against 64. doc/lock_full_tt_27C_1v80.png shows its lock
transient, a schematic run. The target now runs 300 cycles with device
bypass after the operating point, and that run has not completed
(loop.full_run in signoff/pending).

5.8 Crossings
-------------

make crossings runs each block's shortest bench once at four crossings of
the specification's ranges: slow process and cold (ss_n40C_1v71), fast
process hot at low supply (ff_125C_1v71), and passives against transistors
(ss_125C_1v71_rclow and ff_n40C_1v89_rchigh). The next table gives the one
run of it made for this configuration, with div16 and restart rerun at
three crossings after the keeper change of doc/failures.rst 3.9. The dco
runs at ss_n40C_1v71 and ss_125C_1v71_rclow were made on the dco and bias
before their last edit, the others on the cells of this configuration. All
are schematic figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
   * - dco start and frequency
     - 1.32 ns, 3.139 GHz
     - 0.96 ns, 3.199 GHz
     - 0.93 ns, 3.302 GHz
     - 1.69 ns, 3.029 GHz
   * - ckbuf input capacitance (chain)
     - 6.31 fF
     - 6.97 fF
     - 6.46 fF
     - 7.28 fF
   * - div16 correction and ratio
     - 13 cycles, 16
     - 13 cycles, 16
     - 13 cycles, 16
     - 13 cycles, 16
   * - restart_count
     - 17 at one phase (unmet)
     - met
     - 17 at one phase (unmet)
     - 17 at one phase (unmet)
   * - restart_residual
     - 255 to 841 ps (unmet)
     - -67 to 520 ps (unmet)
     - 137 to 723 ps (unmet)
     - -115 to 471 ps (unmet)
   * - fb to fbb skew
     - 0.44 ps
     - 5.39 ps (unmet)
     - 2.77 ps
     - 3.94 ps
   * - bbpd dead zone, all decisions right
     - 0.17 ps
     - 0.053 ps
     - 0.152 ps
     - 0.033 ps
   * - phdet_decision
     - unmet
     - unmet
     - unmet
     - unmet

The first div16 stopped at ss_n40C_1v71 and is mended. The fb skew at
ff_125C_1v71 and the phdet decisions stand in signoff/pending.

6. Run times
============

The CPU times below are from single-thread ngspice runs in the clean-clone
run of .ci/run after the swapped-detector fault was aimed at cold_lock,
on a machine with every core busy and one more ngspice run of make
loop-full beside it. That run took 3481 s of wall time, 2855 s of it in
the spec check and 570 s in the faults, against the 30 minutes (1800 s)
that the plan aims at. The clean-clone run
one commit before it, with the same figures and make loop-full also beside
it, took 2303 s in all, with loop benches of 1496
to 1696 CPU s, transistor runs of 672 to 785 s and model benches of 600 to
705 s. The same transistor decks took 426 to 560 s on a lighter machine
(doc/failures.rst 5.20). The loop and model benches are over their shares
at every corner, and the osc bench at ff (bench.cpu in signoff/pending).

.. list-table::
   :header-rows: 1

   * - Run
     - Share
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - osc, one corner (s)
     - 240
     - 220
     - 174
     - 260
   * - noise, one corner (s)
     - 360
     - 244
     - 225
     - 313
   * - model fit (s)
     - 
     - 289
     - 283
     - 362
   * - model cold lock (s)
     - 
     - 79
     - 91
     - 59
   * - model tracking record and tones (s)
     - 
     - 116
     - 116
     - 130
   * - model noise kicks and points (s)
     - 
     - 198
     - 180
     - 260
   * - model bench (s)
     - 480
     - 687
     - 676
     - 817
   * - loop transistor run (s)
     - 
     - 1174
     - 1170
     - 1372
   * - loop bench (s)
     - 900
     - 2472
     - 2326
     - 2680

The loop bench runs its local fit in a worker process beside the
transistor run, so its wall time is shorter than its CPU time. The whole
transistor loop of make loop-full took 11418 CPU s for its 2.6 us run at
tt_27C_1v80 without device bypass (section 5.7).

7. Design notes
===============

doc/failures.rst keeps each design failure met, with its cause and fix.
doc/design_review.rst keeps the findings of the plan's reviews with the test
or run that covers each. signoff/pending lists every row not yet met and
every part not yet built.
