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

From reset the sequencer waits 16 reference cycles, then searches the
coarse band, calibrates the fine gain, restarts div16 and acquires lock.
After power-up the tail's gate filter settles much more slowly than that
wait (case.tail_filter_powerup in signoff/pending), so reset_n must be held
until the tail current has settled. A cold start begun earlier ends in the
failure state. The model of section 5.5 times the sequence from reset.

Standby, wake-up and the phase-spacing trim are not built yet. Recentring
and band steps are not built either, so lock holds only while the drift
after calibration stays within the fine range left at the settled code.
Beyond it the loop stays unlocked until the next reset.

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
     - 8.17 mW with dco and ckbuf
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
     - Asynchronous reset, held for at least two reference edges and,
       after power-up, until the tail current has settled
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
device adding (gds - gm)/4 to the differential admittance. At ss_125C_1v71
it stays under 2.5 after five recorded attempts, since the coil takes 5.56
of the tank's 6.54 mS there (doc/failures.rst 1.40). The largest voltages
sit at ff_n40C_1v89, 1.94 V on an off bit's tie and 1.91 V on the coarse
switches, inverters and shunts, which cells/dco.spice gives against the
kit's 1.95 V maximum. The figures at the three corners are given in the
next table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Lowest frequency (GHz)
     - at most 3.12
     - 2.961
     - 2.852
     - 3.004
   * - Highest frequency (GHz)
     - at least 3.28
     - 3.386
     - 3.333
     - 3.381
   * - Least band overlap (MHz)
     - at least 0.5
     - 2.545
     - 3.492
     - 3.996
   * - Largest fine step (MHz)
     - at most 0.25
     - 0.1576
     - 0.1875
     - 0.1642
   * - Least fine step (MHz)
     - at least 0
     - 0.1163
     - 0.1572
     - 0.1097
   * - Fine span over coarse step
     - at least 1.0
     - 1.221
     - 1.273
     - 1.379
   * - Coarse step near 3.2 GHz (MHz)
     - 15 to 25, printed
     - 13.57
     - 15.73
     - 11.48
   * - fg chosen by the rule
     - 
     - 6
     - 9
     - 8
   * - Table against direct run (MHz)
     - at most 0.03
     - 0.00186
     - 0.00087
     - 0.00284
   * - Table against direct run (% of the step)
     - at most 5
     - 1.269
     - 0.515
     - 1.827
   * - Tail vds minus vdsat, least (V)
     - at least 0.05
     - 0.0974
     - 0.113
     - 0.0812
   * - Start-up margin, lowest band
     - at least 2.5
     - 3.370
     - 1.905 (unmet)
     - 4.834
   * - Tank Q, tail off
     - printed
     - 8.896
     - 5.855
     - 13.23
   * - Fine bank fixed share of the tank (%)
     - printed
     - 48.51
     - 47.69
     - 48.72
   * - bias, dco and ckbuf power (mW)
     - printed
     - 8.170
     - 7.796
     - 8.767
   * - Largest voltage on a bank device (V)
     - 
     - 1.818
     - 1.729
     - 1.939
   * - Bank shift for a 10% larger swing, fine 0 (MHz)
     - printed, not converged
     - -0.653
     - -0.265
     - -0.344
   * - Bank shift for a 10% larger swing, fine 127 (MHz)
     - printed, not converged
     - -0.690
     - -0.790
     - -0.134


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
     - 0.1694 to 0.2100
     - 0.1879 to 0.2204
     - 0.1480 to 0.2073
   * - Least fine step (MHz)
     - at least 0
     - 0.1015 to 0.1303
     - 0.1018 to 0.1391
     - 0.09728 to 0.1282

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
sums each source group through the sensitivity into phase noise. The same
transient then draws 200 µA from fhi, which gives the tank's gain K on
fhi, and a third .noise at each bias point gives fhi's own noise S_v. The
fhi group is K² S_v/(2f²), counted apart from the tank's own groups, since
.noise at held bias points sees fhi only as a small current into a held
tank. Every figure here is an estimate, given in the next table in dBc/Hz
at 1 MHz unless its row says otherwise.

.. list-table::
   :header-rows: 1

   * - Source
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Total
     - at most -108
     - -116.17
     - -116.84
     - -112.06
   * - Tank's own noise, every group but fhi
     - 
     - -116.31
     - -116.98
     - -112.08
   * - fhi level
     - 
     - -131.17
     - -131.83
     - -134.20
   * - fhi under the tank's own noise (dB)
     - at least 10
     - 14.86
     - 14.85
     - 22.12
   * - Bias block
     - 
     - -123.02
     - -130.53
     - -116.09
   * - Cross-coupled pair
     - 
     - -122.12
     - -119.54
     - -120.79
   * - Tail and its gate filter
     - 
     - -119.77
     - -124.75
     - -115.55
   * - Coil loss
     - 
     - -127.78
     - -123.43
     - -129.66
   * - Coarse bank
     - 
     - -141.93
     - -138.43
     - -144.53
   * - Fine bank
     - 
     - -152.94
     - -149.53
     - -155.33
   * - Clock buffer
     - 
     - -161.89
     - -158.56
     - -161.48
   * - Tank's gain on fhi, fine 64 (MHz/V)
     - 
     - 141.4
     - 109.4
     - 126.7
   * - fhi noise at 1 MHz (nV/rtHz)
     - 
     - 2.76
     - 3.31
     - 2.18
   * - Period jitter (fs)
     - 
     - 4.959
     - 6.961
     - 5.464
   * - Random jitter, 2 MHz loop, 10 kHz to 50 MHz (ps)
     - 
     - 0.458
     - 0.150
     - 1.215

The tail gate takes vbp through a low-pass of two long NMOS in triode and
80 pF of MIM to vdd. The cascode gate's bias comes from xn4, whose gate is
low-passed near 30 kHz by a 514 kohm high poly resistor and 9.8 pF. The fhi
follower takes fin through a 1 Mohm high poly resistor and 21 pF of MIM, a
pole near 8 kHz at tt, and a switch bypasses that resistor from reset
until 256 reference cycles after fg's final load edge. .noise carries the
high poly resistors' thermal noise. The fine bank's well resistors are
extra-high poly, whose body ngspice gives no noise, so the estimate leaves
them out. By hand they give about -137 dBc/Hz at tt and -135 at
ss_125C_1v71 (case.poly_resistor_noise in signoff/pending). At
ff_n40C_1v89 the tail group sits over the pair's own noise, since the tail
devices' channel noise reaches the tank through the common-mode
sensitivity, where no gate filter reaches it (doc/failures.rst 1.41). A
capacitor from the cascode gate to vdd was tried and taken out, since
behind the sleep gate it filtered nothing at 1 MHz and left a slow drift
(doc/failures.rst 1.45).

The noise runs compute the low-frequency spectra at 10 kHz, 100 kHz,
1 MHz and 10 MHz, so no offset of the jitter band is extrapolated
(doc/failures.rst 6.6). The random jitter row still high-passes the DCO
noise with a first-order 2 MHz shape, not the loop's own transfer. The
figures above come from the clean-clone run of .ci/run.
doc/phase_noise_tt_27C_1v80.png shows the spectrum by source from the
typical run of section 6, with the fhi group, drawn by ilmlock/docplots.py.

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
window before it. The bench then runs cold lock from reset with the bias
settled (band search, fine-gain calibration, restart and the gears),
stopped 80 cycles after the lock flag, and a tracking record of 1024 cycles
with the logic through d_cosim. The jitter row sums the model's limit cycle in the
tracking gear and the noise budget's random estimate in power. The bench
runs the budget's decks itself at the fitted band and fg with 8 bias
points, as the noise bench does, and its random estimate at tt lies 1.2%
from the noise bench's. The next table gives its figures, all model runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Band of the fit
     - 
     - 12
     - 7
     - 13
   * - fg by the rule
     - 
     - 6
     - 9
     - 8
   * - Coarse step (MHz)
     - 
     - 13.83
     - 17.22
     - 12.05
   * - Fine settling time constant (ns)
     - 
     - 2.965
     - 3.715
     - 2.991
   * - Detector window (ps)
     - 
     - 0.0305
     - 0.157
     - 0.0315
   * - Detector latency (ps)
     - 
     - 394.2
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
     - 13.50
     - 13.76
     - 13.96
   * - Limit cycle, 98 kHz to 50 MHz (ps)
     - 
     - 0.0981
     - 0.1292
     - 0.0922
   * - Random estimate (ps)
     - 
     - 0.4633
     - 0.1654
     - 1.223
   * - Jitter (ps)
     - at most 2.0
     - 0.4736
     - 0.2098
     - 1.227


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
in the tracking gear. A worker process runs beside it the local fit and
then the transistor run. The local fit is centred on the fitted table's
code for 3.2 GHz, with a window of the table's error and 12 codes either
side, and its settled runs give the code nearest the reference, at which
the transistor run starts. The transistor run is one run of about 170 ns.
It starts every block as transistors at that code, releases reset at
20 ns and holds the acquisition gear through the register override.
Inside the run the first edge in step is predicted from the restart, and
the reference is moved by alter before it, so that this edge lies 15 ps
from the fitted detector's balance point on the side away from the step.
The run then steps the reference 100 ps three cycles in, toward mid-range,
and runs ten reference cycles. Its operating point is solved in a run of
its own, and the transient starts from those node voltages as .ic. Device
bypass stays off, since a pair of runs at tt ran the DCO 46 ppm fast with
it (doc/failures.rst 5.25). After a varactor overflow under KLU the runs
are repeated with the sparse solver. The model compared is the fitted
model, untrimmed, started at the fitted table's own code for 3.2 GHz with
the same first edge target and the same step, and each response has its
own pre-step line removed before the two are compared. The same comparison
with the model's fine unit doubled must read over 20%, and two rows judge
the fitted table against the local runs, its LSB ratio and its frequency
at the local codes. The start row reads the transistor run's feedback
period against the reference over the pre-step cycles on the start code,
since in the acquisition gear each decision moves the bank by 16 LSB one
cycle later. The next table gives the figures, the settling rows from the
model and the step rows from the schematic.

The clean-clone run of section 6 met every row of the next table at every
corner but two. The transistor run starts about 1 LSB from the reference,
since the local fit's oscillator deck and the whole loop differ by about
45 ppm at the same code (doc/failures.rst 5.26), and at tt the fitted
table sits 286 ppm above the local runs (doc/failures.rst 5.27).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - Preset frequency error (ppm)
     - 
     - -13.96
     - -20.22
     - -2.28
   * - Lock error, last 64 cycles, settling run (ps)
     - at most 10
     - 0.394
     - 0.622
     - 0.184
   * - Frequency error, settling run (ppm)
     - at most 20
     - 0.172
     - 0.367
     - 0.073
   * - Cycles in the tracking gear, settling run
     - at least 64
     - 65
     - 65
     - 65
   * - Settled codes (coarse, fine, fg)
     - 
     - 12, 76, 6
     - 7, 58, 9
     - 13, 106, 8
   * - Start code of the transistor run (coarse, fine, fg)
     - 
     - 12, 69, 6
     - 7, 61, 9
     - 13, 107, 8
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
     - 10
   * - Fine code moved toward the step (LSB)
     - at least 1
     - 41
     - 41
     - 41
   * - Correction, transistors (ps)
     - 
     - 62.41
     - 74.04
     - 58.21
   * - Correction, model (ps)
     - 
     - 60.43
     - 72.51
     - 59.78
   * - Transistors over model
     - at least 0.5
     - 1.033
     - 1.021
     - 0.974
   * - Model against transistors (% of the step)
     - at most 20
     - 1.987
     - 1.255
     - 1.977
   * - Transistor start from the reference (ppm)
     - at most 20
     - 40.51 (unmet)
     - 47.96 (unmet)
     - 40.72 (unmet)
   * - Model with twice its LSB against transistors (% of the step)
     - at least 20
     - 53.03
     - 62.82
     - 55.96
   * - Fitted LSB against the local runs, local over fitted
     - 0.9 to 1.1
     - 1.004
     - 0.9913
     - 0.9914
   * - Fitted table from the local runs (ppm)
     - at most 100
     - 286.1 (unmet)
     - 81.21
     - 55.41
   * - Local fine LSB (MHz)
     - 
     - 0.1339
     - 0.1695
     - 0.1296
   * - Analog power, transistor run (mW)
     - at most 25 at tt
     - 19.26
     - 17.77
     - 20.88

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
transient, a schematic run. The target now runs 300 cycles from an
operating point solved in a run of its own, without device bypass, and no
run of it has completed (loop.full_run in signoff/pending).

5.8 Crossings
-------------

make crossings runs each block's shortest bench once at four crossings of
the specification's ranges: slow process and cold (ss_n40C_1v71), fast
process hot at low supply (ff_125C_1v71), and passives against transistors
(ss_125C_1v71_rclow and ff_n40C_1v89_rchigh). The next table gives the one
run of it made for the blocks of this configuration, with div16 and restart
rerun at three crossings after the keeper change of doc/failures.rst 3.9.
The dco runs were made on the cells of this configuration, and the other
benches hold neither dco nor coil. All are schematic figures.

.. list-table::
   :header-rows: 1

   * - Bench
     - ss_n40C_1v71
     - ff_125C_1v71
     - ss_125C_1v71_rclow
     - ff_n40C_1v89_rchigh
   * - dco start and frequency
     - 0.66 ns, 3.206 GHz
     - 0.64 ns, 3.089 GHz
     - 0.35 ns, 3.195 GHz
     - 0.69 ns, 3.071 GHz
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

The band bench of make crossings runs the osc bench's top run (coarse 0,
fine 0) and bottom run (coarse 31, fine 127 at fg 6) alone, each for 32 ns
from its own operating point, and judges them by the specification's band
rows. It runs at the four crossings above and at four more. These are fast,
typical and slow process hot at 1.89 V, where the top of the banks sits
lowest, and fast process cold at 1.71 V, where the bottom sits high. The
next table gives its one run on the cells of this configuration, schematic
figures with the osc bench's loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Highest frequency (GHz)
     - Lowest frequency (GHz)
     - Tail vds minus vdsat, least (V)
   * - ff_125C_1v89
     - 3.2669 (unmet)
     - 2.9133
     - 0.139
   * - tt_125C_1v89
     - 3.3086
     - 2.8958
     - 0.126
   * - ss_125C_1v89
     - 3.3264
     - 2.8562
     - 0.118
   * - ff_125C_1v71
     - 3.2890
     - 2.9324
     - 0.126
   * - ff_n40C_1v71
     - 3.3977
     - 3.0185
     - 0.0758
   * - ss_n40C_1v71
     - 3.5008
     - 2.9797
     - 0.0668
   * - ss_125C_1v71_rclow
     - 3.3997
     - 3.0348
     - -0.060 (unmet)
   * - ff_n40C_1v89_rchigh
     - 3.3453
     - 2.8642
     - 0.0635

The top of the banks misses 3.28 GHz at ff_125C_1v89, while the bottom
reaches 3.12 GHz with at least 85 MHz to spare. Three attempts that moved
the range up met both ends but worsened listed rows of the loop bench, so
none is kept (doc/failures.rst 1.46), and the crossing stands in
signoff/pending. At ss_125C_1v71_rclow the tail and its cascode leave less
than their saturation voltage, against the 0.05 V of the osc bench's own
row, which also stands in signoff/pending.

6. Run times
============

The CPU times below are from single-thread ngspice runs in the clean-clone
run of .ci/run on this configuration, with nothing else on the machine.
That run took 2683 s of wall time, 1961 s of it in the spec check and 638 s
in the faults, against the 30 minutes on 8 cores that the plan aims at.
Two earlier clean-clone runs of the same circuits and benches took 2928 and
2888 s, with benches taking up to 38% more CPU time in the second, so the
machine's rate moves by that much between runs. In this run the osc, model,
loop and block benches are over their shares at every corner, and the
noise bench at ff (bench.cpu in signoff/pending).
signoff runs the deck benches (chain, restart, div16, bbpd and phdet)
itself and their logs carry no CPU line, so their elapsed times stand in
the block benches' row beside the CPU time of divq and settling.

.. list-table::
   :header-rows: 1

   * - Run
     - Share
     - tt_27C_1v80
     - ss_125C_1v71
     - ff_n40C_1v89
   * - osc, one corner (s)
     - 240
     - 252
     - 242
     - 255
   * - osc, one mismatch sample, mean of 8 (s)
     - 60
     - 45
     - 48
     - 53
   * - noise, one corner (s)
     - 300
     - 249
     - 224
     - 304
   * - model fit (s)
     - 
     - 320
     - 305
     - 292
   * - model cold lock (s)
     - 
     - 71
     - 65
     - 63
   * - model tracking record and tones (s)
     - 
     - 115
     - 120
     - 106
   * - model noise kicks and points (s)
     - 
     - 182
     - 161
     - 232
   * - model bench (s)
     - 600
     - 688
     - 651
     - 693
   * - loop fit (s)
     - 
     - 294
     - 315
     - 321
   * - loop settling run (s)
     - 
     - 406
     - 327
     - 512
   * - loop local fit, two runs (s)
     - 
     - 207
     - 175
     - 232
   * - loop transistor run, operating point and transient (s)
     - 
     - 849
     - 822
     - 935
   * - loop model runs, as fitted and with twice the LSB (s)
     - 
     - 173
     - 191
     - 153
   * - loop bench (s)
     - 1680
     - 1929
     - 1830
     - 2153
   * - block benches, chain to settling (s)
     - 600
     - 626
     - 610
     - 760

The loop bench runs the local fit and the transistor run in a worker
process beside the settling run and the model runs, so its wall time is
shorter than its CPU time. Its chain of fit, local fit and transistor run
took 1562, 1482 and 1656 s of wall time at tt, ss and ff, against the
plan's 20 minutes. Each of the two detector faults runs the model bench to
a failing cold lock at every corner, 1084 and 1064 CPU s in all. The whole
transistor loop of make loop-full took 11418 CPU s for its 2.6 us run at
tt_27C_1v80 without device bypass (section 5.7).

Device bypass was tried on the transistor run in one pair of step runs at
tt_27C_1v80, run side by side from coarse 12, fine 76, fg 6 with a step of
-100 ps, both schematic. The operating point of each was solved without
bypass in a run of its own. The next table compares them, and bypass stays
off because it moved the DCO's frequency (doc/failures.rst 5.25).

.. list-table::
   :header-rows: 1

   * - Figure
     - Bypass on
     - Bypass off
   * - Decisions of the step's sign, fine move (LSB)
     - 10, 41
     - 10, 41
   * - Correction (ps)
     - 63.46
     - 62.60
   * - Feedback period (ps)
     - 10002.919
     - 10003.382
   * - Power (mW)
     - 19.255
     - 19.260
   * - Time points
     - 27502
     - 27509
   * - CPU, operating point and transient (s)
     - 16.3 and 902.9
     - 13.8 and 1035.3

7. Design notes
===============

doc/failures.rst keeps each design failure met, with its cause and fix.
doc/design_review.rst keeps the findings of the plan's reviews with the test
or run that covers each. signoff/pending lists every row not yet met and
every part not yet built.
