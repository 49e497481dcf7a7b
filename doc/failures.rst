.. ==============================================================================
.. failures.rst: design failures met, with cause and fix
.. ==============================================================================

========================
ilmlock design failures
========================

Each failure met while the blocks were designed and the loop was closed is
kept here with its cause and its fix. Figures are from schematic runs unless
a note says otherwise.

1. Oscillator, bias and coil
============================

1.1 First tank did not oscillate
  The varactor drawn as one w=5 l=4 device has a Q of about 1.3 at 3.2 GHz,
  because its gate resistance grows with w/l. The bank now uses w=2 l=0.5
  units in parallel through the model's vm, biased in depletion.

1.2 Tail in triode at 1.7 mA
  pfet_01v8 has a threshold near 1 V, so the cascode bias diode was too
  small. The unit and the bias diode were resized.

1.3 No model for the tail device
  ngspice stopped with "could not find a valid modelname" for a pfet_01v8 of
  w=2500, since the kit's bins stop at w=1000. The tail is split into two
  devices.

1.4 BSIM4 fatal error at the slow corner
  A pfet_01v8 of w=0.42 l=20 stopped the run with Pclm below zero. It is now
  l=8.

1.5 Varactor model overflow in the operating point
  The varactor's cosh overflows when the first Newton step lands far from
  the solution, which voids the run. Decks now use noopiter and a nodeset of
  the varactor wells near flo.

1.6 Slow settling after fine switching
  The well nodes charge through the source resistance of fhi and flo into
  about 14 pF of bank, a time constant of 10 to 20 ns. The levels now come
  from an 84 ohm source with pass devices that grow with group size. This
  raised the bias power to about 3.3 mW.

1.7 Coarse bits switching off settle slowly
  The off node discharges through its weak tie. The oscillator bench
  measures coarse weights by switching bits on one at a time.

1.8 Coarse major carry of 1.67 LSB
  The fixed off capacitance of the switches upset the binary weights. The
  MIM widths were trimmed.

1.9 Lowest band did not start at the slow corner
  The pair was widened, the tail raised to 60 units (3.0 mA) and the coarse
  MIMs shortened.

1.10 Fine gain spread of 3.5 to 1 over the corners
  The varactor step varies more with corner than the fine-gain trim covers.
  The trim step was doubled, which is still short at ss_125C_1v71, where
  band_overlap, fine_monotonic and fine_span stay unmet.

1.11 Frequencies measured on a dead tank
  The bench once read numerical noise as a frequency. It now fails below
  0.1 V of swing.

1.12 Analog fhi source too slow
  A resistive fhi source carries the well charge of every switched group,
  so each switch was a transient of several LSB lasting over 10 ns, and a
  source fast enough cost milliwatts. A follower now holds fhi and flo is
  vdd. Its standing current still limits a whole-bank jump to about 50 ns.

1.13 flo left floating
  A bias revision left flo unconnected, so the off wells followed fhi and
  fine code 0 moved 9 to 17 MHz with fg. flo is now strapped to vdd.

1.14 Trim sinks moved the tail bias
  Sharing vbn with the tail bias moved vbp by 3.4 mV, and the frequency with
  it, when fg changed. The trim sinks have their own reference diode, and
  vbp now moves 0.5 mV.

1.15 Passes rectified tank ripple into fhi
  The PMOS passes rectified the ripple at each control node, 1 to 2 uA a
  group. A 30 fF MIM now sits on each control node.

1.16 Code-line buffers took most of the bench's time
  Kit two-stage buffers on 42 code lines took 60% of the oscillator bench's
  CPU time. Each line now has one kit inverter.

1.17 Varactor overflow on some first codes
  The varactor model's cosh overflowed in the operating point of decks
  that start on some codes. Every oscillator run now starts at coarse 0,
  fine 0 and fg 12, with nodesets on the wells and the varactor inner nodes
  at vdd. Mismatch sample 6 at typical still overflowed in its coarse run.
  With the tail gate's filter, whose devices draw their own mismatch, the
  draws moved, and samples 3 and 4 now overflow in their coarse run in the
  last clean-clone run. This is open.

1.18 Ramp segments measured before settling
  The thermometer ramp is measured before each group has fully settled, so
  the binary groups, taken after a longer settle, absorb the remainder. The
  table's steps repeat in fours and disagree with a steady direct run by 0.1
  to 0.19 MHz. The bench now takes every group's capacitance from the first
  harmonic of its current in driven-tank runs at the anchor's swing, with
  settled direct runs at the band ends and group edges. The table then
  agrees with a settled direct 63 to 64 step within 0.004, 0.007 and 0.010
  MHz at tt, ss and ff.

1.19 Bias noise dominated the phase noise
  The beta multiplier's noise is multiplied by the 60 to 1 tail mirror
  through vbp, which carried only its wire capacitance, and reached the tank
  as common-mode current. It gave about -91 dBc/Hz at 1 MHz at typical and
  -88 at ff_n40C_1v89. A low-pass now sits between vbp and the tail gate in
  dco, two long NMOS in triode and 20 pF of MIM to vdd, with its pole at
  18 kHz at tt, 8 kHz at ss and 38 kHz at ff. The resistor is an NMOS with
  its gate on vdd, because a PMOS with its gate on vss sits below threshold
  at vbp, and because the NMOS noise shows in .noise where the poly
  resistors' does not (1.20). The noise bench estimate at 1 MHz went to
  -114.4, -114.6 and -109.9 dBc/Hz at tt, ss and ff. A second filter on the
  cascode mirror's gate raised the random jitter estimate at ff to 2.06 ps
  through its resistor's noise below the pole, and was not kept.

1.20 Poly resistors without noise in the noise bench
  ngspice gives the kit's extra-high poly resistor no thermal noise in its
  body, because the body is a resistor whose value is an expression of its
  voltage, and only its two end resistors carry noise (0.04% of 4kTR at
  w=0.35 l=70). The high poly resistor is a plain resistor and carries
  4kTR, as xrf and xrx1 show in the fhi noise run (1.36). An earlier note
  read both as noiseless. Every poly resistor in bias is now a high poly
  resistor. The fine bank's well resistors in dco stay extra-high poly
  resistors, 3.47 kohm at tt for a unary group, whose noise the noise bench
  leaves out. By hand, with each well moving the tank by its share of
  155 MHz/V, they give about -137 dBc/Hz at 1 MHz at tt and -135 at
  ss_125C_1v71 from the wells at fhi (estimate), and the wells at flo, if
  as sensitive, add as much again. This stays open.

1.21 Tail slow after power-up behind its filter
  The tail gate's filter starts at vdd after power-up, and its long NMOS
  pulls it down slowly. A 1 us supply ramp gave 90% of the tail current at
  52 us at typical and 113 us at ss_125C_1v71, and 99% at 73 and 161 us,
  while the sequencer waits 160 ns for the bias. Every bench starts from the
  operating point and does not see it. The sleep line turns off only the
  cascode, so the bias and the filter stay charged through standby and wake
  is not slowed. A switch across the filter's
  resistor during the bias wait is open.

1.22 Cascode in triode at the slow corner
  At ss_125C_1v71 the pair left 0.31 V between vdd and the tail's top for
  two devices near strong inversion, so the cascode ran in triode (0.089 V
  across it against 0.281 V of saturation voltage on the bottom band). The
  tail and cascode are now 3600 um each at 0.5 um, in four devices, with
  vdsat 0.10 to 0.14 V. The pair grew to 240 um (PMOS) and 120 um (NMOS),
  the padding MIM shrank to take back its capacitance, and the cascode gate
  was re-aimed by a wider xpcb in the bias block. A probe transient gave a
  least tail margin of 0.081 V (ff) and a start-up margin of 3.02 at ss.

1.23 Cascode gate carried the reference's noise
  After the resize the cascode gate carried the beta multiplier's noise 13
  dB above the tail gate's filtered path at 1 MHz, and the noise bench
  estimate at ff went to -102.0 dBc/Hz. A low-pass of an extra-high poly
  resistor and 9.8 pF was put on the cascode mirror's gate, and the
  estimate at ff went to -109.3 dBc/Hz. That resistor measured 516 kohm at
  tt, not the 400 kohm its comment gave, and .noise carried none of its
  noise (1.20). It is now a high poly resistor of 514 kohm at tt, whose
  noise the estimate carries. An earlier filter of this kind with an NMOS
  resistor raised the random jitter estimate at ff through that resistor's
  noise (1.19).

1.24 NMOS filter resistor stopped the noise operating point
  A cascode filter resistor of long NMOS in triode made the noise bench's
  held operating point overflow the varactor model's cosh during source
  stepping at ff. The kit poly resistor does not.

1.25 Drift after a fine switch from the coarse islands
  The off coarse bits' switch islands were tied by weak NMOS, so they
  settled over tens of nanoseconds after every small change in swing and
  moved the off switches' junction capacitance. At ss, band 6, fg 9, a
  unary switch left 0.40 LSB (0.076 MHz) of drift 10 ns after it. Holding
  fhi ideal took out only a fast part. The ties of bits 4, 3 and 2 are now
  stronger (2, 1 and 0.5 um at 0.15 um), which costs no tank Q in parallel
  with the coupling MIM. The settling bench reads 0.029, -0.001 and -0.024
  LSB at ss, tt and ff.

1.26 No single well start runs every transient
  Under signoff's ngbehavior=hsa the first Newton step overflows the
  varactor model's cosh in some runs, although every node holds its
  operating point. .ic on the wells and their inner nodes fails at the
  bank's ends at ss, .ic on the wells with nodesets inside fails in two
  mismatch samples at tt, and nodesets on both pass one of them. Each
  oscillator run now tries the three starts in turn and moves on only after
  a cosh stop at the first step. The cause is open.

1.27 Direct runs drift from their own operating point
  Every direct run drifts by about 3 kHz a nanosecond after 16 ns, alike
  at every code, and the bottom of the banks by 1.6 to 3 MHz per 4 ns at
  10 ns. The anchors are read where the drift moves the tank constant by
  under 0.2%, and the group-edge check is taken only when its step holds
  within 10 kHz between windows. The bottom run still reads fmin unsettled,
  far from its limit. The cause is open.

1.28 Band guessed from small-signal resonances
  With the tail off the resonance sits about 4% above the oscillating
  tank, so the band guessed from it missed by nine bands. The coarse step
  now comes from tail-on sweeps and the offset from a settled run at coarse
  code 0.

1.29 Swing shift not converged
  The bank's shift for a 10% larger swing depends on the driven run's time
  step (-0.70 MHz at 12.5 ps against -1.12 MHz at 25 ps at tt, code 0), and
  it comes out positive at ff. The figures are printed only. This is open.

1.30 Fine span short of a c0 step at the slow corner
  After the tail resize the searched band at ss_125C_1v71 moved from 6 to 7.
  fine_cal then takes the coarse step from bands 7 and 8, across the major
  carry of the binary coarse bank, where it is 13.2 MHz while the c0 steps
  near it are 16.0 to 18.7 MHz. Its linear span law also puts 19.6 MHz at
  fg 8 where the table gives 17.4 MHz. The fine span then falls 0.2% short
  of the largest c0 step near 3.28 GHz, and adjacent bands overlap by only
  0.1 MHz. Taking the lowest fg whose span reaches the target does not help,
  because the law overstates the span at fg 8. fine_cal now counts the band
  above as well and takes the larger of the two steps (17.5 MHz from band 6
  to 7 at ss), which gives fg 9 there. In a run of the osc bench at
  ss_125C_1v71 outside signoff the span then covered 1.164 coarse steps and
  adjacent bands overlapped by 2.18 MHz, with the largest fine step at
  0.175 MHz. A logic-bench case with a step shortened by a quarter across
  the major carry fails on the old rule.

1.31 Direct runs drifted from their own start
  From the plain operating point the tank's common mode falls 0.1 to 0.16 V
  and the pair's source 0.1 to 0.18 V as the swing builds, which pulls the
  tail's middle node down 15 mV at tt for tens of nanoseconds. Later direct
  runs now hold the common mode and the pair's source at an earlier run's
  window means in their operating point. At ss the anchor then holds within
  69 kHz a window at 14 ns, and the bottom run is flat from 5 ns. Holding
  the tail's middle node as well made it jump 20 mV at release and settle
  0.23 MHz away, so it is left free. A 12 ns anchor failed the anchor guard
  at ss (0.35 MHz a window), so the anchor runs 14 ns.

1.32 Group capacitance moved with the time grid
  Read from each MIM's current, a group's capacitance moved by 0.45% with
  the step control of an off run. It is now read from the charge through
  the MIM (0.002%). A driven window read from 2 ns put the fine bank 1 to
  1.5% low at ff, so the window starts at 3 ns. trtol=30 in the driven runs
  moved the fine span by 1.4% and is not used.

1.33 Table's fine span over a direct switch
  A direct run that switches every fine line on the searched band, read
  settled, steps 16.12, 16.89 and 13.04 MHz at tt, ss and ff, while the
  driven-tank table gives 17.66, 17.37 and 15.39 MHz. The fine-0 reading
  of the switch run is taken while the tank still creeps by about 0.1 MHz
  a ns, so separate settled runs of 12 ns at fine 0 and 127 from the
  anchor's start were taken on the searched band, through signoff sim with
  a script beside the osc bench. Their spans over the table's came to
  0.85, 0.84, 0.84 and 0.87 at fg 4, 6, 8 and 12 at ff, 1.00, 1.00, 0.97
  and 0.93 at tt, and 1.06, 1.04, 1.04 and 1.03 at fg 4, 8, 9 and 12 at
  ss. At ff the table's 63 to 64 step was 0.1404 MHz against 0.1217 MHz
  direct.

  The cause is the loss of the on units. A driven run holds the tank at one
  frequency and reads capacitance alone, but at ff the on units add
  0.1 mS a side (the fine bank's Q falls from 44 to 39), and the oscillator
  turns tank loss into frequency. A resistor of that conductance across the
  tank raised fine 0 by 2.50 MHz at ff, against a gap of 2.38 MHz between
  the table's span and the settled runs' at fg 6. Drives taken from the
  settled runs at fine 0 and 127 moved the driven step by only 0.6%, and
  the swing at fine 127 is 0.8% below that at fine 0. The share of loss
  in each fg's step changes with fg, so the gap does too.

  Each fg's fine weights are now scaled to settled runs at fine 0 and 127
  on the searched band at fg 4 and 12, the two spans that fine_cal
  measures, and linear in fg between them, so fine_cal chooses fg on the
  spans that the logic would see. The model bench's fit takes the same
  weights. osc_table_error_pct judges the 63 to 64 step in percent of the
  direct step. In runs of the osc bench through signoff sim the step came
  within 1.28%, 0.71% and 1.00% of the direct one at tt, ss and ff, and
  fine_cal took fg 6, 9 and 7 (7 in place of 6 at ff). The interpolated
  scale at the chosen fg differs from the separate runs' by 1.1% at fg 6
  at tt and by about 1.7% at fg 7 at ff, between its runs at fg 6 and 8.

  A mismatch sample keeps its driven weights, since a pair costs three
  settled runs against the sample's minute. Its fine_cal trims the span to
  the coarse step plus 5 MHz on the same table, so a uniform error in the
  weights comes out of the span up to the rounding of fg, half a code or
  6 to 8% of the span either way. A sample's fine_lsb is therefore neither
  high nor low by the scale beyond that rounding. At ff the driven table
  read 0.1515 MHz at fg 6 and the scaled one 0.1508 MHz at fg 7. A scale
  keeps the sign of every step, so fine_monotonic_mismatch does not hang
  on it.

1.34 Fine 127 still drifts at the slow corner
  At ss_125C_1v71 a run at fine 127 and fg 4 rises 0.26 MHz between 12 and
  24 ns and still moves 6 kHz a ns at 24 ns, while a fine-0 run of 12 ns
  reads within 30 kHz of the 14 ns anchor. The scale's pair reads fine 127
  at 12 ns for the bench's time, so its span at fg 4 reads 8.84 MHz
  against 8.58 MHz at 24 ns and the ss scale about 3% high. The cause is
  open.

1.35 Table's coarse step over the direct runs
  The coarse bits add loss as well, 0.50 mS a side for the whole coarse
  bank at ff. The table's step from band 16 to 17 at fine 0 is 12.216 MHz
  at ff against 11.776 MHz between settled runs, and from band 12 to 13 at
  tt 14.353 against 14.060 MHz. fine_cal on silicon measures its coarse
  step directly, so the bench's fine_cal sizes the span on a step 2 to 4%
  larger than the logic would. This is open.

1.36 fhi carried the reference's noise
  fhi came from a flipped follower whose input followed the trim node, so
  the noise of the beta multiplier and the trim reference reached it
  unfiltered, 99 nV/rtHz at 1 MHz at ff_n40C_1v89 in .noise with the dco
  loading it (xn1 47%, xnt 16%). At fine 64 the tank moves about 155 MHz
  per volt of fhi, so fhi alone gave about -101 dBc/Hz at 1 MHz. A filter in
  fhi's own path would move it with the wells' switching charge, so the
  low-pass sits at the follower's gate, a 1 Mohm high poly resistor and
  21 pF of MIM to vdd with its pole near 8 kHz at tt. A switch across the
  resistor, on the logic's fast line, stays closed from reset until 256
  reference cycles after the load edge, since band search, calibration and
  the last fg step would otherwise settle with the filter's 21 us. The noise
  bench now reads fhi at 2.76, 3.31 and 2.18 nV/rtHz at 1 MHz at tt, ss and
  ff, against 5.4, 4.2 and 10.2 that keep it 10 dB under the tank's own
  noise.

1.37 Follower noise over the slow corner's figure
  With the filter in, the follower's own noise was left, 4.98 nV/rtHz at
  1 MHz at ss_125C_1v71 (xm1 84%, a third of it flicker), over the 4.2
  nV/rtHz allowed there. A wider xm1 with a wider replica moved fhi's levels
  by up to 78 mV at ss, since the two devices' overdrives no longer
  matched. The follower is now twice the first cut at the same current
  density (xm1, xm2 and xrx doubled), which keeps the levels and halves its
  noise power, for 0.34 mW more (osc bench power 7.33 to 7.67 mW at tt).
  The stiffer follower also holds fhi 1 mV nearer its operating point
  under the tank's swing, and the table's fine step at tt rose from 0.159
  to 0.166 MHz, which fg still trims (fg 6 as before).

1.38 Bypass settling and charge injection
  With the bypass closed, fgate settled through the replica diode with a
  time constant of about 0.3 us at ss_125C_1v71. The replica current was
  doubled and taken from the fixed trim sink, so fref stays, which cuts it
  to about 0.2 us and moves fhi by at most 1 mV at tt and 3 mV at ss. When
  the bypass opened, its channel charge moved fhi by up to 42 uV at ff,
  0.12 LSB at fine 127. A half-size dummy switch on fgate, driven by fast's
  complement, takes most of it back, and fhi now moves by under 8 uV.

1.39 Start-up margin read twice too high
  The osc bench took each pair device as adding (gds - gm)/2 to the
  differential admittance. A device loads its own side by gds - gm, and the
  two sides sit in series, so it adds (gds - gm)/4. At ss_125C_1v71 the
  bench's own tail-on sweep reads -4.974 mS at the tail-off resonance of the
  lowest band, against -5.052 mS from the /4 form and about -16.6 mS from
  the /2 form. The margin is now (gm/4) / (G + gds/4), with G the tank's
  loss with the tail off and gm and gds summed over the four devices. On the
  first cut's pair it read 1.684 at ss_125C_1v71 and 4.431 at ff_n40C_1v89,
  where the bench had printed 3.02 at ss. The bench prints the margin read
  from the tail-on sweep beside it (1.666 at ss).

1.40 Start-up margin short of 2.5 at the slow corner
  On the lowest band at ss_125C_1v71 the tank loses 6.54 mS with the tail
  off. Split by branch at the resonance in one small-signal run, the coil
  takes 5.56 mS (4.1 ohm of series metal at 125 C, Q 6.7 at 2.91 GHz), the
  fine bank 0.46 mS, the coarse bank 0.40 mS and the clock buffer 0.02 mS,
  so a lossless bank would lift the margin to about 1.9. The pair's gm
  follows the tail current, since the PMOS runs in strong inversion (gm/Id
  5.5) and the NMOS near moderate inversion (12.3). Each attempt below was
  run with the osc bench's start-up deck at ss (small-signal) or with the
  whole osc bench where the table says so.

  ==========================================  ======  ================================================
  Attempt                                     Margin  Cost
  ==========================================  ======  ================================================
  NMOS 1.5 times wider, padding trimmed       1.79    0.14 pF a side
  NMOS 2 and 3 times wider                    1.75    0.29 and 0.57 pF a side, more than the padding
  NMOS 2 times, tail 20% up, no padding       2.07    3.300 GHz top at ss and ff in the osc bench
  NMOS 2 times, tail 40% up                   2.29    cascode 0.05 V from saturation at ss
  NMOS 2 times, tail 75% up                   2.52    cascode in triode at ss
  ==========================================  ======  ================================================

  A wider PMOS would give back the headroom, but 1.5 times its width adds
  0.23 pF a side, which the highest band at ss cannot take. The cell keeps
  the NMOS at 1.5 times and the tail at 66 units, about 3.0 mA at typical,
  the top of the plan's range. The osc bench then reads 1.906, 3.371 and
  4.855 at ss, tt and ff. The margin of 2.5 at ss needs a coil of higher Q
  or a larger tail with more headroom, and stays open.

1.41 Tail noise over the pair's at the fast corner
  At ff_n40C_1v89 the noise bench gave the tail group -111.95 dBc/Hz at
  1 MHz, the bias group -112.58 and the pair -122.54 (total -109.01). Split
  by device, the tail filter's two NMOS gave -112.8 together and the tail
  devices' own channel noise about -119.8, through the common-mode
  sensitivity. The filter's resistor noise falls as 1/C^2 above its pole,
  so the tail gate now carries 80 pF of MIM in place of 20 pF, which also
  filters the reference's noise on vbp. With the first cut's pair the tail
  group then read -117.46, the bias -118.51 and the total -114.13. With the
  pair and tail of 1.40 the bench reads the tail group at -115.54, the
  pair at -120.80, the bias at -116.15 and the total at -112.10, on band 14
  in place of band 17. The tail devices' own noise, which no filter reaches,
  keeps the tail group over the pair's, so that part stays open. The filter's
  power-up time has not been measured with 80 pF.

1.42 Cascode gate capacitor moved the drift after a fine switch
  10 pF from the cascode gate to vdd left 0.112 LSB of drift 10 ns after a
  fine switch at ss_125C_1v71, against 0.1, and did not move xn4's share of
  the noise at 1 MHz, since it sits behind the sleep gate's few kOhm.
  Without a capacitor the drift read 0.013 LSB at ss and 0.065 LSB at
  ff_n40C_1v89, and that netlist stopped the osc bench's 63 to 64 check at
  ss on an overflow and the settling run at tt on the varactor's cosh
  (1.26). A capacitor of 3 pF gave drifts of 0.060, -0.041 and -0.030 LSB
  at ss, tt and ff, and was later taken out (1.45).

1.43 Coarse ties over the supply at the fast corner
  At ff_n40C_1v89 the tank dips about 50 mV below vss at the trough of its
  swing, so an off bit's tie, whose gate sits on vdd, sees 1.94 V from gate
  to channel (1.93 V on the first cut's pair). The osc bench now prints the
  largest voltage across each class of bank device at each corner. At ff
  the ties read 1.939 V, the on switches and shunts 1.908 V, the line
  inverters 1.905 V, the fine passes 1.894 V and the varactors 0.131 V. All
  are the 1.89 V supply plus at most the trough, under the kit model's
  1.95 V maximum, and the cell's comment says so. A tie level of its own
  below vdd would keep the ties within 1.8 V but needs a stiff source, since
  the off islands' junctions turn its droop into frequency. It is not built.

1.44 Local fit drifting after the fhi filter
  With the fhi filter in, the loop bench's local fit at tt_27C_1v80 refused
  its reading, since the step between its held and switched runs still
  moved by 0.158 MHz a window 30 to 40 ns after the switch. Each run of
  the segment form started from its operating point at fg 12 and stepped
  to its own fg at 0.5 ns, and fhi now follows an fg step through the
  bypass with a time constant of 0.1 to 0.2 us, so the held run rose
  2.8 MHz over 40 ns. Runs of the old bias cell, or with fg held from the
  start, do not drift. The segment runs now keep fg at their first
  segment's code from the operating point on. fine_cal takes the fine-0
  count first after each fg change, which fhi does not reach, so the
  fine-127 count starts about seven time constants after the change.

1.45 Cascode gate capacitor left a slow drift
  The 3 pF from the cascode gate to vdd sat behind the sleep gate's few
  kOhm, so the gate recovered from each disturbance of the tail in tens of
  nanoseconds. In the clean-clone run the loop bench's local fit at
  ff_n40C_1v89 refused its step, which moved by 0.0225 MHz between its last
  two 10 ns windows against 0.01 MHz, while the held run's period drifted
  by 27 ppm over 40 ns. The fine-order check at tt read the 2-unit line at
  2.77 times the 1-unit line against at most 2.7. The same runs without the
  capacitor moved 0.0039 MHz and read 2.26. The capacitor filtered nothing
  at 1 MHz (1.42), so it is out of the cell, and the cascode gate again sees
  only its own devices and the sleep gate.

1.46 Banks short of 3.28 GHz fast and hot at 1.89 V
  The sign-off corners pair fast transistors with -40 C alone, and the
  crossings took fast and hot at 1.71 V from one band only, so the top of
  the banks was never read fast and hot at 1.89 V. The band bench of
  make crossings, the oscillator bench's top and bottom runs for 32 ns
  each, reads the top at 3.2669 GHz at ff_125C_1v89 against 3.28 GHz. At
  fast transistors the top falls 109 MHz from -40 to 125 C at 1.71 V,
  while the bottom, with all capacitance on, reads at most 3.0348 GHz, at
  ss_125C_1v71_rclow. The range as a whole sits too low.

  Three attempts moved it up by less fixed capacitance and a smaller coil.
  Each took out the 6.4 um padding MIM on each side, and the coil's series
  metal followed its inductance so that Q stayed. The band ends below come
  from the band bench at the crossings that bound them, all eight for the
  first attempt and five for the others.

  ===============================  ===============  ====================
  Tank                             Least top (GHz)  Highest bottom (GHz)
  ===============================  ===============  ====================
  Padding, 1.5 nH (the cell)       3.2669           3.0348
  No padding, 1.485 nH             3.3220           3.0810
  No padding, 1.5 nH               3.3045           3.0651
  No padding, 1.48 nH              3.3279           3.0864
  ===============================  ===============  ====================

  Every attempt met both ends with at least 24 MHz to spare and kept the
  osc bench's start-up margin at ss_125C_1v71 (1.933 to 1.938 against
  1.905), but each moved the searched band at every corner and with it two
  listed rows of the loop bench. The first was judged by a clean-clone CI
  run, the others by the loop and osc benches at the three corners through
  signoff sim. The next table gives those rows in ppm at tt, ss and ff.

  ===============================  ===================  ===================
  Tank                             table_frequency      model_start
  ===============================  ===================  ===================
  Padding, 1.5 nH (the cell)       286.1, 81.21, 55.41  40.51, 47.96, 40.72
  No padding, 1.485 nH             462.1, 72.82, 28.07  30.61, 35.70, 40.51
  No padding, 1.5 nH               25.95, 64.83, none   26.27, 9.24, 339.6
  No padding, 1.48 nH              392.5, 89.42, 156.4  1.77, 51.68, 16.27
  ===============================  ===================  ===================

  With 1.485 and 1.48 nH the typical band search ends on band 16 while the
  oscillator method anchors its table on band 15, so the table crosses the
  major carry on driven coarse weights (1.35, 5.27). With 1.5 nH the local
  fit at ff_n40C_1v89 refused its step, which moved 0.0105 MHz a window
  against 0.01 MHz (1.47), so the transistor run started on the table's
  code. Each attempt worsened one of the rows by over a tenth, so none is
  kept, and the cell keeps its padding and the 1.5 nH coil. The crossing
  stands in signoff/pending with its figure of 3.2669 GHz.

1.47 Settled runs near 3.2 GHz slip on the time grid
  At the 6.25 ps step a period of 3.2 GHz is 50 steps, so a tank within a
  few MHz of 3.2 GHz slips its phase on the time grid by a small part of a
  step a cycle, and the trapezoidal rule's error wanders with a period of
  tens of nanoseconds. In the first attempt of 1.46 the osc bench's checks
  on band 18 at ff_n40C_1v89 ran within 1.2 MHz of 3.2 GHz, and the table's
  63 to 64 step read 6.6% from the direct one against 5%. Over a 40 ns run
  the direct step read 0.139 to 0.178 MHz from one 4 ns window to the next,
  while on band 13 it held within 0.002 MHz. With a step of 6.188 ps, 50.5
  steps a period, the same run read 0.153 to 0.157 MHz and the osc bench
  read the step within 1.62%. The loop bench's local fit runs at the codes
  nearest 3.2 GHz by design and refused its step in the second attempt.
  No bench takes the slip out yet (case.time_grid_slip in signoff/pending).

2. Clock buffer, divider and phase buffers
==========================================

2.1 Complement latch missed its window
  The first divq fed latch ac through two inverters from bq, so its data
  settled 11 ps before ck rose and the lag came out at 117 ps. Latch ac now
  takes bq directly.

2.2 TSPC output duty of 55.6%
  A latch output rises two stages after its clock edge and falls one stage
  after it. The outputs are taken from the fast edge of the complement latch.

2.3 Division by 3 at 4.5 GHz
  Four stages had to fit in half a clock period. Latch a is now precharged
  from latch b, one stage earlier, and the stacks were upsized.

2.4 q stuck at 4.95 GHz
  bqb never fell below 0.91 V because xd precharged too late. The precharge
  devices and stacks were enlarged.

2.5 Binary footer trims were far from linear
  Trim steps ran from 5 ps down to 0.2 ps, since delay goes as 1/G, and each
  trim moved the other edge by up to 7 ps. phbuf now splits its first stage
  and trims each half with gated MOS capacitor banks.

2.6 phbuf duty drift with corner
  The weak halves drift apart with temperature, and one phase reached 45.2%
  at ss_125C_1v71. Trim units moved to l=0.25 with stronger drivers.

2.7 BSIM4 fatal error at ff and -40 C
  nfet_01v8 with 3.5 um fingers (bin nshort 16) stops ngspice with "Pclm is
  not positive". xn3 uses 4.5 um fingers.

2.8 Rising trim moved the falling edge
  After xna was strengthened, na rose after nb and stage two fought, moving
  the falling edge by 5.7 ps. xpa was widened from 3 to 5 um.

3. Divide-by-16, detectors
==========================

3.1 div16 clock race
  ckp was made from ckn about 70 ps late, so each master opened before its
  slave closed and the first restart read 9 cycles. ckp and ckn now come
  from clk through two and one inverters sized to arrive together.

3.2 div16 setup failure at the slow corner
  j0 captured a half-resolved level, so self-correction took 10 cycles
  instead of 13. j0 now has a local inverter and the gates were resized.

3.3 bbpd latch hang
  When fb and fbb swing during the decision, one side loses its path to the
  tail and the latch stops halfway, a dead zone over 10 ps. A 0.42 um
  shorting device between the two sides brings it to 4.3 ps at typical and
  5.6 ps at ss_125C_1v71, still over the project's 5 ps row there.

3.4 phdet duty mode read the path's own duty
  Comparing p_k with its own inverse read about 16% of path distortion.
  Duty mode compares p_k with p_k+2 through equal paths, so a duty error
  common to all four phases is not seen by phdet.

3.5 phdet mux too slow at the slow corner
  Minimum pass gates left about 1.1 V of swing. They are now 0.84 um wide.

3.6 phdet lane offset
  Unequal mux loads give the two lanes an offset ahead of the swap, so the
  swap does not cancel it. This is open in the first cut.

3.7 Output-stage cross pair latched
  A cross pair on the two split nodes of div16's output stage back-drove its
  input through the always-on gate and stuck at ff. It is removed, and the
  gate and PMOS ratios set the skew.

3.8 j0 fed from fbb missed setup
  Through the slower output stage, the first Johnson stage missed setup at
  ss and divided by 17. It now takes s7 through its own inverter.

3.9 div16 stopped at ss and -40 C
  The 1 um master keepers held the heavy master nodes of j1 and j6 below
  threshold, and the counter stopped (found by the crossings run). The
  keepers are now l=2 and the master gates of j1, j5 and j6 are 1.5 um.

3.10 Retimed state latches broke the count
  Latches that retime the Johnson state on the falling ti edge loaded the
  clock and made div16 divide by 18 at ss. They are not installed, and the
  retimed copy is open.

3.11 bbpd held inputs collapsed
  StrongARM inputs held on 3 fF were pulled below threshold by the tail
  edge, a 29 ps dead zone at typical. A regenerative pair powered after
  sampling replaces the StrongARM.

3.12 Sampling gates on fb and fbb skewed them
  The load change mid-edge skewed fb and fbb by up to 26 ps. Two inverters
  on each input now keep the gates off the nets.

3.13 Floating head and foot carried the last decision
  The pair's head and foot held the previous decision, 0.36 ps of hysteresis
  at ss. An equaliser ties them while sampling.

3.14 Detector threshold outside the search range
  The new detector's threshold puts the fb edge 48 to 89 ps before the
  reference pin's edge, outside the benches' first search windows of 250 ps. The bbpd bench
  now searches -800 to 400 ps and the model fit 600 ps either way.

4. Logic and d_cosim
====================

4.1 First stand-in run started 726 ps off
  At one DCO starting phase the restart was taken by the next clk edge, the
  integral wound up during an 80-cycle pull-in and the phase overshot. The
  bench now starts from a phase clear of that point.

4.2 vlnggen names its library .so
  With only .sv sources it writes a library called .so. The build renames it.

4.3 d_osc refuses a zero frequency
  A control table starting at 0 prints an error that voids the run. The
  stand-in's control range starts at 1.

4.4 d_cosim limits
  Vectors must stay at 31 bits or fewer, and inputs between in_low and
  in_high are dropped, so both thresholds are set equal.

4.5 First-order modulator held off lock
  With the fine value within about 1/8 LSB of an integer, a first-order
  modulator dithers so slowly that the detector gives runs of 9 to 12 equal
  decisions in the tracking gear, and 6 of 48 cold-lock targets never
  declared lock. The modulator is now second order (MASH 1-1), and all 48
  lock. The applied code spans the integer code -1 to +2.

4.6 A noiseless detector holds its decision inside the window
  Inside the detector's dead zone the decision holds, so a noiseless logic
  bench showed runs of 8 equal decisions at zero edge error. The bench's
  main cases carry 0.2 ps rms of seeded detector jitter, and the noiseless
  group stays as listed cases.

4.7 Band 16 for one cycle between search and calibration
  fine_cal's outputs still held their reset codes in its first cycle. The
  first count's codes are now set at the start edge.

4.8 Johnson index ambiguous next to a state change
  In the two quadrants next to a state change the sampled index is
  ambiguous. freq_count chooses between two candidates by the phase that
  the last advance predicts.

4.9 OpenVAF reads the static analysis as false
  analysis("static") reads false at the operating point, so the model's
  phase node sat at 1e15. The phase now integrates only for $abstime above
  zero, with a small leak to its start value.

4.10 Kit boundary cells slowed the cold-lock run
  The kit buffers and inverters at the logic's edge cost 2.1 ms a time
  point, so 20 us of cold lock would take about 40 CPU minutes. The model
  bench joins the logic without them and the model gives complemented
  levels itself. The settling run keeps the kit cells.

5. Loop closing and run time
============================

5.1 Whole loop at 8.4 s of CPU per simulated ns
  The first transistor loop of about 680 transistors used the sparse solver
  and spent 13% of its steps in rejected time points. KLU, device bypass and
  a looser charge tolerance (trtol 30, chgtol 1e-13) with the fixed 6.25 ps
  maximum step bring it to about 4.1 s per ns. div16 and phdet were slimmed.

5.2 Codes reached the banks only after the restart
  The logic reset its coarse and fine-gain outputs to zero and loaded the
  presets one cycle after reset, so fhi settled for tens of nanoseconds
  after the restart and the DCO ran 9 MHz slow. The codes now follow the
  preset registers until the sequencer has loaded them, so the operating
  point already holds the preset band.

5.3 Tank wire counted twice
  The top netlist added 6 fF to each tank node on top of the tank rail in
  dco and the input route in ckbuf, about 3 MHz that the oscillator bench
  did not see. The top now leaves the tank to the two blocks.

5.4 Fine preset near the end of the bank
  The first preset search took the band whose mid code was nearest the
  target and gave fine code 9, where the acquisition gear saturates at 0.
  The search now moves to the neighbouring band when that puts the code
  nearer mid-range.

5.5 Gear steps take about 130 reference cycles
  With three sign changes a gear, the tracking gear arrives 130 to 145 cycles
  after the restart in the stand-in loop and in a cycle model of the filter,
  so a run that ends in 64 tracking cycles needs about 2.1 us. That run does
  not fit in CI's time on transistors; see the datasheet's loop section.

5.6 Preset band stale after the fine-gain choice
  The loop bench searches the band at the calibration fg and then sets fg
  by the fine_cal rule. fhi carries the trim, so the new fg moves fine code
  0 and every band with it. At ff_n40C_1v89 the preset (coarse 15, fine 0,
  fg 1) left the DCO about 6 MHz fast, and the edge error ran to -1380 ps
  before the integral turned it. The search must be repeated at the chosen
  fg. The preset search now repeats the choice at the chosen fg and fails
  when the fine code falls outside 8 to 119.

5.7 Varactor model overflow in the transient
  The ff_n40C_1v89 loop run stopped at 505 ns with "out of range for cosh"
  from the varactor model, a Newton step far from the solution. The nodeset
  of the wells covers only the operating point. Under the bench's start-up
  file every retry evaluated the fl0 varactor at the same argument, 1063.5,
  so a single Newton divergence that the retries restart from. The same deck
  without that file ran its whole 1.0 us, and every later run at tt and ff
  completed, but in the clean-clone run the transistor step runs at
  ss_125C_1v71 and ff_n40C_1v89 stopped on it again, 4 ns before the end.
  Rerun alone from the same deck, the ff run stopped at the same point
  (234.97 ns, xvfl0n) and ran to its end with device bypass off, so the
  loop deck no longer sets bypass. The same deck at ss without bypass
  stopped earlier, at 205.29 ns on the same varactor, so bypass is not the
  whole cause there. In the next clean-clone run, with bypass off, the step
  runs at every corner ran to their ends. With the tail gate's filter, a
  signoff sim run of the ss step deck stopped again, at 135.4 ns in xvfl0n.
  Bounded well nodes in dco are the lasting fix, which is open.

5.8 Whole loop longer than CI allows
  Under CI's load the transistor loop ran at about 6 CPU seconds per ns,
  so its 1.05 us run needs about 110 CPU minutes, and the three corners ran
  into the bench's time limit with the oscillator runs sharing the cores.
  The bench now ends at 60 minutes in CI and make loop runs it in full. The
  two-run form of the specification now serves every corner in CI.

5.9 Bias off in the loop's operating point
  The figures first recorded here (0.86 V and 0.25 V) are the operating
  point's vbn and vbpc, not vbp and the tank common mode. Operating points
  built from the loop deck and from the oscillator bench's deck have the
  beta multiplier running at tt_27C_1v80, ss_125C_1v71 and ff_n40C_1v89,
  with vbp at 0.645 to 0.690 V and the tank common mode at 0.70 to 0.79 V.
  In 60 ns loop transients at tt and ff the tank reaches full swing within
  2 ns of the kick. No circuit change was made. Reset is still held for
  80 ns in the loop deck, and a shorter hold has not been run.

5.10 First edge placed at zero instead of the settled mean
  The transistor detector balances at the settling run's mean edge error
  (-64 ps at typical), so a run started at zero error was out of lock at the
  step. The transistor run now starts at the settled mean.

5.11 Settling run longer with the old detector window
  With the 4 ps window of the first detector the tracking gear came only
  after about 550 cycles. With the new detector the window is under 0.2 ps.

5.12 Model corrected the fast corner's step the wrong way
  In the clean-clone run without bypass, the ff_n40C_1v89 transistor step
  run corrected 84.6 ps of the 100 ps step, while the model moved -59.8 ps.
  The model's first edge in step came at -451 ps instead of the asked
  -48.4 ps, because its bank lines settle from their operating-point levels
  after time 0, so its phase at the restart runs ahead of the steady
  frequency's from which the fb delay was set. Far from the detector's
  balance point, the model spent the whole step pulling that error in. The
  model's step run now corrects the delay by the first edge error that a
  run finds and runs again, up to three runs, within 1 ps. Rerun with the
  ff fit, the model took back 58 ps of the step.

5.13 Fit readings still drifting at the segment ends
  A whole-bank fine swing settles with a time constant of 4 to 7 ns after
  fhi's follower slews (0.074 MHz per 3.5 ns window at 36 ns at
  ss_125C_1v71, fg 12), the change from band 0 to band 31 creeps for about
  20 ns at ss, and the tank start at ff still moves 0.13 MHz per window at
  16 ns. Every fit reading is now refused unless two windows agree, with
  segments of 20, 42 and 20 ns.

5.14 Lock flag with an inverted detector
  With fb and fbb swapped, the model loop raised the lock flag near 16.7 us
  although its edge error never held within 10 ps, because lock_detect
  reads only runs of equal decisions. This is open in the logic.

5.15 Single transistor run with the reference moved inside it
  A transistor run of 199 ns that stops after the restart, moves the
  reference's delay by alter and resumes was built and run at the three
  corners outside signoff. It completed at every corner and met every count
  and sign row there, but its first feedback edge in step follows one more
  decision than the model's (-16 LSB proportional), because the reference
  can only be moved from the edge after the one that it measures. At tt the
  runs then started 508.6 ppm apart, model agreement read 56.73% and the
  correction ratio 0.400. It was not kept then. The model must start from
  the transistor run's code at the first edge in step for this form to
  serve. The loop bench's one run now predicts its first edge in step from
  the restart's fb fall, eight measured clk periods and the last free
  period's fall-to-rise skew, and moves the reference by alter before that
  edge, so that neither run makes a decision before the comparison starts.
  The prediction landed within 0.5 ps of its target at tt and 1.7 ps at ss.

5.16 Varactor overflow in the slow corner's step run
  At ss_125C_1v71 the transistor step run stops at 135.44 ns, and with the
  wells started by .ic at 145.34 ns, each time on the first step after a
  corner of the reference source with fb in mid-edge. Newton diverges in
  the charge source of the smallest varactor group (fl0), and every retry
  at a smaller step meets the same value. The same deck with the sparse
  solver in place of KLU passed 145.34 ns and reached 150 ns, about 20%
  slower, so the trigger is probably KLU on an ill-conditioned step after a
  breakpoint. After a cosh stop under KLU the loop bench now repeats its
  transistor run with the sparse solver. In the one-run form the ss stop
  comes at 19.29 ns, and the sparse run completed its 170 ns.

5.17 Fine time constant moved with the read-out time
  After a whole-bank switch the frequency is not one exponential. At tt,
  fg 6, its logarithm falls at 1/4.9 ns over the first 5 ns and at 1/3.9 ns
  after 12 ns, so the 90 to 10% time constant read 3.79 ns with the final
  value taken 14 ns after the switch, 4.55 ns at 25 ns and 4.61 ns at 32 ns.
  The fit's fine run reads at 25 ns and refuses a final value that moved
  more than 2% of the step in the window before.

5.18 Divider runs hidden in the fit's run-time table
  The clean-clone run listed fit_divq at 3 to 4 CPU s a corner, because
  each of the divider search's five runs overwrote one log, and runs in a
  thread beside the DCO runs counted each other's children. The search
  costs 13 to 25 s. The fit now runs its detector, restart and divider runs
  in a worker process and prints each run's CPU.

5.19 Cold lock at ss without a lock flag
  With the table's own coarse weights and fine_cal sized on the 13.2 MHz
  step across the 7 to 8 carry, fg 8 lay only 0.1 MHz ahead of fg 7, inside
  freq_count's resolution, and the logic chose fg 7. The model loop sat at
  fine 107 to 110, and 54 of its 85 decision runs in the tracking gear
  reached 8 or more, so lock_detect never raised the flag before the run
  stopped at 20.71 us, although the edge error held within 10 ps from
  12.30 us. The neighbouring-step rule of 1.30 gives fg 9 there, and in a
  model bench run at ss_125C_1v71 outside signoff cold lock came at
  13.95 us and the lock flag at 16.08 us, 80 cycles before the run stopped.

5.20 Device bypass put the bias in a low-current state
  With device bypass, the loop deck's operating point at ss_125C_1v71 failed
  dynamic gmin stepping, and true gmin stepping reached a state drawing
  0.8 mA against 10.2 mA without bypass. At tt_27C_1v80 the tank stayed
  still for 26 ns and the run was unusable. The loop deck now solves its
  operating point without bypass and turns it on 1 ns into the transient.
  Rerun so from the clean-clone decks, the step runs moved by at most
  0.1 ps in edge error and 0.1 ps in correction, with power unchanged, and
  took 454, 426 and 560 CPU s at tt, ss and ff against 719, 733 and 1303
  (the ff figure holds a KLU try that stopped on the varactor's cosh and
  the sparse rerun). With bypass the ff run went through under KLU.

5.21 Local fit could not meet its drift limit
  The local fit read fine - 8 and fine + 8 in one run against 0.01 MHz a
  5 ns window, while a direct run still moved 0.095 MHz a window at
  24.5 ns and about 3 kHz a nanosecond after that. Two runs now start
  alike, one switches after 12 ns, and the step between them is read at
  the same time over 10 ns windows 40 ns after the switch. At tt it held
  to 6.9 kHz against the 10 kHz limit.

5.22 First edge at the detector threshold
  At the balance point a change of 2.45 ps in the model's feedback delay
  moved its first edge by 4.7 ps with the latch's decision, so the 1 ps
  placement failed after three runs (2.3 ps off), which is probably the
  clean-clone run's 1.7 ps miss. The transistor loop also balances over
  4 ps from the model at tt. The first edge in step is now placed 20 ps
  from the settled mean, on the side away from the step.

5.23 Starting frequency 100 ppm apart
  At tt the model's first period in step was 1.0 to 3.4 ps longer than its
  trimmed frequency gives, so start_frequency_ppm read 100 to 339 ppm
  against 20. The model DCO's own phase ran at the trimmed frequency to
  1 ppm, while its fb output, a tanh edge 12 ps wide from 10 to 90%, has no
  time-step control and fell between the 20 ps steps of the loop run. Each
  fb edge at the detector then moved by up to 3.5 ps with the time grid,
  which also showed as 2.3 and 3.4 ps of lock error in the settling runs
  at tt and ss. The fb and divider state edges are now about 60 ps wide.
  In a model step run at tt the fb periods then followed the DCO phase
  within 0.35 ps, and the settling runs' lock error fell to 0.33, 0.46
  and 0.22 ps at tt, ss and ff. At 20 ps the step run's edges still moved
  by up to 0.7 ps against a 10 ps run, so the step run now takes 10 ps
  steps. The clean-clone run then read start_frequency_ppm of 4.57, 2.43
  and 6.17 ppm at tt, ss and ff, and model_error_pct fell from 19.93% to
  1.61% at tt.

5.24 Transistor run drifting after the fhi filter
  With the fhi filter in, the transistor step run at tt_27C_1v80 drifted
  12 to 15 ps a cycle before its step, the detector changed sign inside the
  ten cycles, and loop_fine_direction and loop_correction failed (-1 LSB
  and -4.31). The deck started every logic output low in its operating
  point, so fg stepped from 0 to its preset in the first nanosecond, and fhi
  follows an fg step only through the bypass, in 0.1 to 0.2 us. The deck
  now starts fg at its preset and fast high, as the logic holds them from
  reset, and the run at tt meets every loop row (model_agreement 2.83%,
  correction ratio 0.957, 19.26 mW).

5.25 Device bypass never reached the transient
  The loop deck turned device bypass on by an option in its control block
  after a stop 1 ns into the transient. Such an option changes the default
  task and not the paused run, so two runs with and without it wrote the
  same waveforms, and the figures of 5.20 come from runs without bypass.
  The operating point is now solved without bypass in a run of its own, a
  transient cut at 1 ps, since ngspice holds .ic only in a transient's
  operating point. Its node voltages start the transient as .ic, with
  bypass set in the deck before tran. The kit's body nodes and the
  varactors' charge nodes are left out, since .ic cannot name the first and
  KLU cannot hold the second, and both follow from the nodes held. The
  second run's operating point repeats the first's node voltages and its
  4.41 mA of supply current. In both, the bridges hold every logic output
  at 0 V over its .ic, and the buffered lines start as before, fg at its
  preset and fast high.

  A pair of step runs at tt_27C_1v80 (schematic, coarse 12, fine 76, fg 6,
  a step of -100 ps from a first edge at -84.66 ps) compared the two. With
  bypass the transient took 903 CPU s and 27502 time points, with 678 s of
  device load, against 1035 CPU s, 27509 points and 801 s without, the two
  running side by side. Both made the same decisions, fine codes and
  counts, the correction read 63.46 against 62.60 ps and the power 19.255
  against 19.260 mW. But with bypass the DCO ran 46 ppm fast from the
  first nanoseconds. The feedback period read 10002.919 against
  10003.382 ps, and the edge errors parted by 6.5 ps over the ten cycles
  after the step, more than twice the start row's 20 ppm. Bypass therefore
  stays off. The run without bypass matched the former one-run deck within
  0.05 ps at every edge and 0.05 ps of correction.

5.26 Transistor run started about 40 ppm from the reference
  The loop bench now centres the local fit on the fitted table's code for
  3.2 GHz, with a window of the table's error and 12 codes either side,
  beside the settling run, and starts the transistor run at the code
  nearest the reference on the local readings. Run by signoff sim at
  tt_27C_1v80, the local runs read 3.200790 GHz at fine 63 and
  3.197308 GHz at fine 89 (band 12, fg 6), which put the reference at
  fine 68.9, and the run started at fine 69. Its first feedback period in
  step, the only pre-step cycle before a decision moves the bank, was
  10000.40 ps, 40.44 ppm slow against the row's 20 ppm. Its divider clock
  gave 3.19983 GHz over 25 to 55 ns, about 50 ppm under the local runs'
  3.19999 GHz at fine 69, without drift over that time. At ff_n40C_1v89
  the local runs put the reference at fine 107.2, and the run at fine 107
  read 40.80 ppm fast, its divider clock about 45 ppm over the local runs
  at that code. The clean-clone run's transistors at fine 76 (tt) and 106
  (ff) sat 45 ppm under and 41 ppm over that run's own local readings,
  read the same way from its waveforms. So the local fit's oscillator
  deck and the whole transistor loop differ by about 1 LSB at the same
  code, with a sign that changes between the corners, and a start at the
  code nearest on the local readings meets 20 ppm only where that offset
  and the code's quantisation happen to cancel. The two decks differ in
  the clock buffer's load (15 fF each side against divq), the drivers of
  the bank lines and the solver options. Which of these sets the offset
  has not been measured. The row stays unmet at both corners.

5.27 Fitted table 286 ppm from the local runs at tt
  At tt_27C_1v80 the fitted table gives 3.201691 and 3.198223 GHz at fine
  63 and 89 of band 12, fg 6, against the local runs' 3.200790 and
  3.197308 GHz, so table_frequency reads 286.1 ppm against 100, while
  table_lsb_ratio reads 1.004. The fit's own check against the oscillator
  method's table reads 0.0056 MHz there, so the offset comes from the
  oscillator method's anchor on the searched band, which the scaled table
  did not bring within 100 ppm at tt. At ff_n40C_1v89 the same rows read
  55.41 ppm and 0.9914.

5.28 Loop chain over its wall time
  With the local fit beside the settling run, the chain of fit, local fit
  and transistor run took 1533 s of wall time at tt_27C_1v80 and 1508 s at
  ff_n40C_1v89 against the plan's 20 minutes, with the settling run and
  both model runs beside it taking 633 and 593 s. The bench took 2234 and
  2150 CPU s against its 1680 s share (the clean-clone run 2462 and
  2770 s), of which the transistor run took 909 and 1035 s, the local
  fit 317 and 249 s and the two model runs 170 and 134 s. A second run at
  tt with fewer other runs on the machine gave the same figures in 1248 s
  of wall time (fit 276 s, local fit 216 s) and 1797 CPU s, the transistor
  run taking 756 s. The transistor run without bypass is the chain's
  largest part.

5.29 Detector faults caught by a guard, or not at all
  The model bench returned after its fit when the fitted bbpd decided early
  with fb lagging, so the swapped-detector fault failed cold_lock with no
  loop run. A swap of fb and fbb in the top netlist reached neither the
  detector fit nor the settling run, since both wired div16's output stage
  to the bbpd themselves. The fit now reads that wiring from the top
  netlist's instances and the cells' subcircuits, the detector fit and the
  transistor loop decks take it, and cold lock runs with the fitted
  polarity. Model bench runs at tt_27C_1v80 (signoff sim, fitted model) on
  copies with each fault gave polarity -1. In each, the lock flag rose, the
  run stopped 80 cycles later at 19.57 us with no lock time, and cold_lock
  failed. The bench took 493 and 405 CPU s. The cell fault's cold run,
  rerun to keep its record, settled half a reference period off, its edge
  error alternating between +5000 and -5000 ps. On the clean tree cold
  lock came at 13.50 us, as before. A loop that does not lock from cold
  now leaves the tracking record, the bandwidth and the random jitter
  unrun.

6. Tools
========

6.1 ngspice's analysis time is wall clock
  The build's "Total analysis time" counts elapsed time. The runner reads
  the child's CPU time from the operating system instead.

6.2 Dropped instance lines passed silently
  ngspice only warns on a bad instance line or an unknown control command.
  The runner treats both as errors.

6.3 Sign-independent shift in the charge kicks
  Each kick forces short time steps, and trapezoidal integration's frequency
  error changes over them, adding -35 to -45 fs to every kick. The noise
  bench kicks both signs in a seeded order and fits the sign-independent
  part apart.

6.4 Operating points of held bias points at ff
  Plain Newton and gmin stepping failed at every held point of the noise
  deck, and source stepping took about a minute each. noopiter with
  gminsteps=0 goes straight to source stepping.

6.5 Multi-point .noise wrote its integrated plot
  The reader now takes each point's spectra from its noise1 plot and checks
  the plot's name and frequencies.

6.6 Noise spectra extended below 100 kHz
  The noise runs computed their low-frequency spectra at 100 kHz, 1 MHz and
  10 MHz and extended the 100 kHz to 1 MHz slope down to 10 kHz, through
  the tail filters' poles. After the cascode filter went in, that gave a
  random jitter estimate of 2.61 ps at ff. The runs now compute 10 kHz too,
  and hold the capacitive state nodes through 1000 H, which stays open at
  10 kHz. The estimate at ff is 1.59 ps, with the phase noise at 1 MHz
  unchanged.

6.7 Kick shifts read before their settling ended
  A differential kick's phase shift keeps moving for ten cycles or more as
  its amplitude change settles. The window fit read each shift about nine
  cycles after its kick, which needed 11.37 cycles a kick and a 151 ns run.
  The kick run now fits all crossings at once, each kick as a settled shift
  with two decaying parts, and the kicks come 5.37 cycles apart in a run of
  about 54 ns. At 4.37 cycles the fit at tt chose other decay rates and read
  34.3 s/C, so 5.37 stays.

6.8 Step's reference period tilted by the last common kick
  The period before the held-current step was read right after the last
  common kick, whose response still moved 2 to 3 fs a cycle, so the common
  dc term read 14.91 s/C at tt against 15.29 s/C from an unkicked twin.
  Common kicks are gone (their harmonics moved the phase noise by under
  0.05 dB at every corner), the period before the step is read 8 to 16
  cycles after the last kick, and the step is read from straight lines on
  either side of it, which gave 15.32 to 15.37 s/C on the twin's step.

6.9 One noise sweep for the low offsets and the carrier
  A single decade sweep from the carrier down saves two operating points a
  bias point, but it puts no point at 1 MHz, so tail and bias flicker read
  2 dB high (-112.71 against -114.56 dBc/Hz at tt, and a failed row at ff).
  It was reverted.

6.10 Slow common-mode creep after the step
  The step's reading rises from 15.29 s/C 4 to 7 ns after it to 15.65 s/C
  25 to 38 cycles after, and a common kick's shift still moves 40 cycles
  later. The common dc term, and with it the flicker upconversion, is
  probably read 2% or more low. This is open.

6.11 A failing bench is no catch for a fault
  With the swapped detector the model bench first exited 1 after its fit.
  signoff counts a bench that exits with an error as a run that broke off,
  not as a failed row, so the fault check failed in the clean-clone run
  (no item of spec:cold_lock went from pass to fail). The bench now prints
  its fit, leaves the loop rows without a figure and exits 0, and the row
  fails as unmeasured.
6.12 fhi's frequency modulation left out of the phase noise
  .noise at the held bias points sees fhi only as a small current from the
  wells into a held tank. fhi's level sets the wells' voltage and so the
  varactors' capacitance under the swing, so its noise moves the frequency
  like a VCO's tuning line, and the budget did not count it. The kick run
  now draws 200 uA from fhi after the common-mode step and reads the
  frequency and fhi over whole cycles in the 3 ns before the draw and 12 to
  15 ns after it. A .noise of fhi at each held bias point gives its voltage
  noise with the fine bank's load, and the budget adds K^2 S_v(fhi) / (2 f^2)
  as its own group, counted in the phase-noise figure. In the noise bench
  (schematic estimate) K is 148.2 and 138.1 MHz/V at tt_27C_1v80 and
  ff_n40C_1v89, fhi's noise at 1 MHz is 94.0 and 77.2 nV/rtHz, and the fhi
  group gives -100.13 and -102.45 dBc/Hz against the tank's own -114.60 and
  -109.01. The phase-noise row then fails at both corners, at -99.98 and
  -101.59 dBc/Hz. The reference's xn1 gives 45 to 46% of fhi's noise at
  1 MHz and xnt 14 to 16%. A filter at the follower's input is the fix,
  and the row is open until it is in.

6.13 Known answers that could not fail
  pytest.approx keeps an absolute tolerance of 1e-12 when only rel is
  given, so the noise tests' asserts on seconds, A^2/Hz and 1/Hz passed
  anything that small. With each fault planted in a copy, the earlier flat
  and 1/f^2 jitter tests passed a sqrt 2 in rms_jitter, the relation and
  Table I tests passed a doubled period jitter, and all 36 noise tests
  passed a mean square in place of the variance. No test read the
  directions of the kick and step sources or the sense sources' 0.5. The
  tests now give abs=0 beside rel, or compare in ps, fs and dB, since
  pytest drops rel when only abs is given. The faults above and three of
  the fhi group are patches in tests/mutants, which tests/test_mutants.py
  applies to a copy before it runs the tests that each patch names. All
  nine are caught.

6.14 Only the extra-high poly resistor lacks noise
  Note 1.20 holds for res_xhigh_po alone. In a one-off .noise at
  tt_27C_1v80 with 0.5 V across each resistor, res_high_po of w=1 l=6.4
  gave 4kT/R within 1e-6, as a plain resistor did, while res_xhigh_po of
  w=0.35 l=70 measured 516 kohm and gave 0.04% of 4kT/R. So xrs, xrt and
  xrx in bias carry their noise in the bench, and the cascode gate's filter
  resistor and the fine bank's well resistors do not.
