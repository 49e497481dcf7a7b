* ==============================================================================
* ilmlock.spice: top netlist of the transmit clock PLL
* ==============================================================================
* Control lines are the analog side of the logic boundary. Each line that the
* logic drives enters through a kit buffer cell, and each line that the logic
* reads leaves through a kit inverter; both sit at the logic's edge and are
* placed by the netlist that joins the logic (see the loop bench).

.subckt ilmlock vdd vss ref p0 p90 p180 p270
+ c4 c3 c2 c1 c0
+ fu30 fu29 fu28 fu27 fu26 fu25 fu24 fu23 fu22 fu21 fu20 fu19 fu18 fu17 fu16 fu15
+ fu14 fu13 fu12 fu11 fu10 fu9 fu8 fu7 fu6 fu5 fu4 fu3 fu2 fu1 fu0 fl1 fl0
+ fg3 fg2 fg1 fg0 fast
+ sleep arm
+ tr0_4 tr0_3 tr0_2 tr0_1 tr0_0 tf0_4 tf0_3 tf0_2 tf0_1 tf0_0
+ tr90_4 tr90_3 tr90_2 tr90_1 tr90_0 tf90_4 tf90_3 tf90_2 tf90_1 tf90_0
+ tr180_4 tr180_3 tr180_2 tr180_1 tr180_0 tf180_4 tf180_3 tf180_2 tf180_1 tf180_0
+ tr270_4 tr270_3 tr270_2 tr270_1 tr270_0 tf270_4 tf270_3 tf270_2 tf270_1 tf270_0
+ sel2 sel1 sel0 swap dclk
+ early refo s7 s6 s5 s4 s3 s2 s1 s0 ti tq dec

* ------------------------------------------------------------------------------
* Bias, oscillator and coil
* ------------------------------------------------------------------------------
xbias   vdd vss vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0 fast bias
xdco    vdd vss outp outn vbp vbpc flo fhi sleep c4 c3 c2 c1 c0
+       fu30 fu29 fu28 fu27 fu26 fu25 fu24 fu23 fu22 fu21 fu20 fu19 fu18 fu17 fu16 fu15
+       fu14 fu13 fu12 fu11 fu10 fu9 fu8 fu7 fu6 fu5 fu4 fu3 fu2 fu1 fu0 fl1 fl0 dco
xcoil   outp outn vss coil

* ------------------------------------------------------------------------------
* Clock buffer, quadrature divider and taps
* ------------------------------------------------------------------------------
xckbuf  vdd vss outp outn ck ckb ckbuf
xdivq   vdd vss ck ckb i ib q qb divq
xtap    vdd vss i q ib qb ti tq tap

* ------------------------------------------------------------------------------
* Phase buffers
* ------------------------------------------------------------------------------
xph0    vdd vss i  p0   tr0_4 tr0_3 tr0_2 tr0_1 tr0_0 tf0_4 tf0_3 tf0_2 tf0_1 tf0_0 phbuf
xph90   vdd vss q  p90  tr90_4 tr90_3 tr90_2 tr90_1 tr90_0 tf90_4 tf90_3 tf90_2 tf90_1 tf90_0 phbuf
xph180  vdd vss ib p180 tr180_4 tr180_3 tr180_2 tr180_1 tr180_0 tf180_4 tf180_3 tf180_2 tf180_1 tf180_0 phbuf
xph270  vdd vss qb p270 tr270_4 tr270_3 tr270_2 tr270_1 tr270_0 tf270_4 tf270_3 tf270_2 tf270_1 tf270_0 phbuf

* ------------------------------------------------------------------------------
* Feedback divider, phase detector and spacing detector
* ------------------------------------------------------------------------------
xdiv16  vdd vss ti refo arm fb fbb s7 s6 s5 s4 s3 s2 s1 s0 div16
xbbpd   vdd vss ref fb fbb early refo bbpd
xphdet  vdd vss p0 p90 p180 p270 sel2 sel1 sel0 swap dclk dec phdet

* ------------------------------------------------------------------------------
* Wire capacitance between blocks
* ------------------------------------------------------------------------------
* Estimates for a floorplan of about 300 um by 200 um at 0.1 fF/um of met2.
* The tank rail and the route into the clock buffer are carried by dco and
* ckbuf, so the oscillator bench sees the same tank as the loop.
cw_vbp   vbp   vss 10f  ; 100 um, bias to tail
cw_vbpc  vbpc  vss 10f
cw_vbn   vbn   vss 5f
cw_flo   flo   vss 10f  ; 100 um, bias to fine bank
cw_fhi   fhi   vss 10f
cw_ck    ck    vss 3f   ; 30 um, clock buffer to divider
cw_ckb   ckb   vss 3f
cw_i     i     vss 8f   ; 80 um, divider to taps and phase buffers
cw_ib    ib    vss 8f
cw_q     q     vss 8f
cw_qb    qb    vss 8f
cw_ti    ti    vss 5f   ; 50 um, tap to divide-by-16
cw_tq    tq    vss 5f
cw_fb    fb    vss 10f  ; 100 um, divide-by-16 to phase detector
cw_fbb   fbb   vss 10f
cw_refo  refo  vss 10f
cw_early early vss 5f
cw_dec   dec   vss 5f
.ends ilmlock
