* ==============================================================================
* dco.spice: 3.2 GHz complementary LC oscillator core and banks
* ==============================================================================
* The coil hangs outside between outp and outn. Bank codes count capacitance,
* so the frequency falls as a code rises. Diffusions are 0.29 um long and
* shared between fingers.

.subckt dco vdd vss outp outn vbp vbpc flo fhi sleep c4 c3 c2 c1 c0
+ fu6 fu5 fu4 fu3 fu2 fu1 fu0 fl3 fl2 fl1 fl0

* ------------------------------------------------------------------------------
* Tail, 60 units of the bias mirror
* ------------------------------------------------------------------------------
* The tail runs 3.0 mA at typical, because 2.0 mA at the slow corner did not
* start the lowest band. The kit's pfet_01v8 stops at w=1000, so the tail is
* two devices.
xtail   tmid  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=40 ad=145 as=152 pd=1012 ps=1040 ; 50 x unit
xtail2  tmid  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=8 ad=29 as=36 pd=203 ps=230      ; 10 x unit
xcasc   ptop  cgate tmid  vdd   sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=40 ad=145 as=152 pd=1012 ps=1040 ; 50 x cascode unit
xcasc2  ptop  cgate tmid  vdd   sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=8 ad=29 as=36 pd=203 ps=230      ; 10 x cascode unit
xctail  ptop  vdd   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                         ; 1.8 pF shunts the 2f0 tail noise

* sleep pulls the cascode gate to vdd
xsli_n  sleepb sleep vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsli_p  sleepb sleep vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xslg_n  cgate sleepb vbpc vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslg_p  cgate sleep  vbpc vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslu    cgate sleepb vdd  vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
xpp     outp  outn  ptop  ptop  sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=24.4 pd=182 ps=192 ; sized to start the lowest band at ss
xpn     outn  outp  ptop  ptop  sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=40 ad=23.2 as=24.4 pd=182 ps=192
xnp     outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=48 ps=57   ; sized to start the lowest band at ss
xnn     outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=48 ps=57

* ------------------------------------------------------------------------------
* Coarse bank
* ------------------------------------------------------------------------------
* Each bit is a MIM pair around a series NMOS switch with shunts to vss.
* A weak NMOS ties each off node to its tank node's common mode (about 0.7 V),
* so the swing on the off switch stays within the 1.8 V rating, and opens when
* the bit is on.
xcb4    c4b   c4    vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb4p   c4b   c4    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4    outp  sp4   sky130_fd_pr__cap_mim_m3_1 w=67.3 l=4.2                                        ; widths trimmed so the carries match
xmn4    outn  sn4   sky130_fd_pr__cap_mim_m3_1 w=67.3 l=4.2
xsw4    sp4   c4    sn4   vss   sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=28 as=30 pd=204 ps=216  ; 16 x LSB
xdp4    sp4   c4    vss   vss   sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.3 as=4.6 pd=18.6 ps=37
xdn4    sn4   c4    vss   vss   sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.3 as=4.6 pd=18.6 ps=37
xup4    outp  c4b   sp4   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xun4    outn  c4b   sn4   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcb3    c3b   c3    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb3p   c3b   c3    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp3    outp  sp3   sky130_fd_pr__cap_mim_m3_1 w=34 l=4.2                                      ; 8 x LSB
xmn3    outn  sn3   sky130_fd_pr__cap_mim_m3_1 w=34 l=4.2
xsw3    sp3   c3    sn3   vss   sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=14 as=15.7 pd=102 ps=114
xdp3    sp3   c3    vss   vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdn3    sn3   c3    vss   vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xup3    outp  c3b   sp3   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xun3    outn  c3b   sn3   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcb2    c2b   c2    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb2p   c2b   c2    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp2    outp  sp2   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=4.2                                      ; 4 x LSB
xmn2    outn  sn2   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=4.2
xsw2    sp2   c2    sn2   vss   sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=7 as=8.7 pd=51 ps=62
xdp2    sp2   c2    vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2    sn2   c2    vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2    outp  c2b   sp2   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xun2    outn  c2b   sn2   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcb1    c1b   c1    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb1p   c1b   c1    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp1    outp  sp1   sky130_fd_pr__cap_mim_m3_1 w=8.8 l=4.2                                       ; 2 x LSB
xmn1    outn  sn1   sky130_fd_pr__cap_mim_m3_1 w=8.8 l=4.2
xsw1    sp1   c1    sn1   vss   sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.5 as=5.2 pd=26 ps=37
xdp1    sp1   c1    vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1    sn1   c1    vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1    outp  c1b   sp1   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xun1    outn  c1b   sn1   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

xcb0    c0b   c0    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb0p   c0b   c0    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp0    outp  sp0   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.2                                       ; LSB, about 17 MHz at 3.2 GHz
xmn0    outn  sn0   sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.2
xsw0    sp0   c0    sn0   vss   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=13.2 ps=26.3 ; series Q about 40 at 3.2 GHz
xdp0    sp0   c0    vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn0    sn0   c0    vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup0    outp  c0b   sp0   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xun0    outn  c0b   sn0   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Fine bank
* ------------------------------------------------------------------------------
* Decouple the level lines at the bank, because the passes rectify the
* varactors' second-harmonic ripple into them.
xdhi    fhi   vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                         ; 0.5 pF
xdlo    flo   vss   sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                         ; 0.5 pF

* A unit is a 28 fF MIM from the tank to a varactor well, whose gate is on vss
* (vm=14 devices of w=2 l=0.5 in parallel, which keeps the gate resistance
* low). The well takes its bias through a 20 kohm resistor from the group's
* control node, which NMOS passes switch between flo (line at 1, high
* capacitance) and fhi. The passes grow with the group so that each group
* settles within 1 ns. The varactor works in depletion near 0 V, where its loss
* is lowest, and the MIM divides its step, so a large, well-matched varactor
* gives the 0.39 fF step. vm counts a group's devices.

* fu6, 16 units
xifu6n  fu6b  fu6  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu6p  fu6b  fu6  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu6   kfu6  fu6b fhi   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xlfu6   kfu6  fu6  flo   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xsfu6p  outp  mfu6p  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu6p  vss  mfu6p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu6p  mfu6p  kfu6  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5
xsfu6n  outn  mfu6n  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu6n  vss  mfu6n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu6n  mfu6n  kfu6  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5

* fu5, 16 units
xifu5n  fu5b  fu5  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu5p  fu5b  fu5  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu5   kfu5  fu5b fhi   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xlfu5   kfu5  fu5  flo   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xsfu5p  outp  mfu5p  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu5p  vss  mfu5p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu5p  mfu5p  kfu5  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5
xsfu5n  outn  mfu5n  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu5n  vss  mfu5n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu5n  mfu5n  kfu5  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5

* fu4, 16 units
xifu4n  fu4b  fu4  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu4p  fu4b  fu4  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu4   kfu4  fu4b fhi   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xlfu4   kfu4  fu4  flo   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xsfu4p  outp  mfu4p  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu4p  vss  mfu4p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu4p  mfu4p  kfu4  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5
xsfu4n  outn  mfu4n  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu4n  vss  mfu4n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu4n  mfu4n  kfu4  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5

* fu3, 16 units
xifu3n  fu3b  fu3  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu3p  fu3b  fu3  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu3   kfu3  fu3b fhi   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xlfu3   kfu3  fu3  flo   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xsfu3p  outp  mfu3p  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu3p  vss  mfu3p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu3p  mfu3p  kfu3  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5
xsfu3n  outn  mfu3n  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu3n  vss  mfu3n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu3n  mfu3n  kfu3  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5

* fu2, 16 units
xifu2n  fu2b  fu2  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu2p  fu2b  fu2  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu2   kfu2  fu2b fhi   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xlfu2   kfu2  fu2  flo   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xsfu2p  outp  mfu2p  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu2p  vss  mfu2p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu2p  mfu2p  kfu2  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5
xsfu2n  outn  mfu2n  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu2n  vss  mfu2n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu2n  mfu2n  kfu2  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5

* fu1, 16 units
xifu1n  fu1b  fu1  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu1p  fu1b  fu1  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu1   kfu1  fu1b fhi   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xlfu1   kfu1  fu1  flo   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xsfu1p  outp  mfu1p  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu1p  vss  mfu1p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu1p  mfu1p  kfu1  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5
xsfu1n  outn  mfu1n  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu1n  vss  mfu1n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu1n  mfu1n  kfu1  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5

* fu0, 16 units
xifu0n  fu0b  fu0  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu0p  fu0b  fu0  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu0   kfu0  fu0b fhi   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xlfu0   kfu0  fu0  flo   vss   sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 nf=1 ad=0.97 as=0.97 pd=7.3 ps=7.3
xsfu0p  outp  mfu0p  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu0p  vss  mfu0p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu0p  mfu0p  kfu0  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5
xsfu0n  outn  mfu0n  sky130_fd_pr__cap_mim_m3_1 w=50.25 l=4.3
xvfu0n  vss  mfu0n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=224
xrfu0n  mfu0n  kfu0  vss   sky130_fd_pr__res_xhigh_po w=5.6 l=3.5

* fl3, 8 units
xifl3n  fl3b  fl3  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifl3p  fl3b  fl3  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfl3   kfl3  fl3b fhi   vss   sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xlfl3   kfl3  fl3  flo   vss   sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xsfl3p  outp  mfl3p  sky130_fd_pr__cap_mim_m3_1 w=25.05 l=4.3
xvfl3p  vss  mfl3p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=112
xrfl3p  mfl3p  kfl3  vss   sky130_fd_pr__res_xhigh_po w=2.8 l=3.5
xsfl3n  outn  mfl3n  sky130_fd_pr__cap_mim_m3_1 w=25.05 l=4.3
xvfl3n  vss  mfl3n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=112
xrfl3n  mfl3n  kfl3  vss   sky130_fd_pr__res_xhigh_po w=2.8 l=3.5

* fl2, 4 units
xifl2n  fl2b  fl2  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifl2p  fl2b  fl2  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfl2   kfl2  fl2b fhi   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlfl2   kfl2  fl2  flo   vss   sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsfl2p  outp  mfl2p  sky130_fd_pr__cap_mim_m3_1 w=12.45 l=4.3
xvfl2p  vss  mfl2p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=56
xrfl2p  mfl2p  kfl2  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=3.5
xsfl2n  outn  mfl2n  sky130_fd_pr__cap_mim_m3_1 w=12.45 l=4.3
xvfl2n  vss  mfl2n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=56
xrfl2n  mfl2n  kfl2  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=3.5

* fl1, 2 units
xifl1n  fl1b  fl1  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifl1p  fl1b  fl1  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfl1   kfl1  fl1b fhi   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlfl1   kfl1  fl1  flo   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfl1p  outp  mfl1p  sky130_fd_pr__cap_mim_m3_1 w=6.15 l=4.3
xvfl1p  vss  mfl1p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=28
xrfl1p  mfl1p  kfl1  vss   sky130_fd_pr__res_xhigh_po w=0.7 l=3.5
xsfl1n  outn  mfl1n  sky130_fd_pr__cap_mim_m3_1 w=6.15 l=4.3
xvfl1n  vss  mfl1n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=28
xrfl1n  mfl1n  kfl1  vss   sky130_fd_pr__res_xhigh_po w=0.7 l=3.5

* fl0, 1 unit
xifl0n  fl0b  fl0  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifl0p  fl0b  fl0  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfl0   kfl0  fl0b fhi   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlfl0   kfl0  fl0  flo   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfl0p  outp  mfl0p  sky130_fd_pr__cap_mim_m3_1 w=3.0 l=4.3
xvfl0p  vss  mfl0p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=14
xrfl0p  mfl0p  kfl0  vss   sky130_fd_pr__res_xhigh_po w=0.35 l=3.5
xsfl0n  outn  mfl0n  sky130_fd_pr__cap_mim_m3_1 w=3.0 l=4.3
xvfl0n  vss  mfl0n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=14
xrfl0n  mfl0n  kfl0  vss   sky130_fd_pr__res_xhigh_po w=0.35 l=3.5

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_outp   outp   vss  40f     ; tank rail, 400 um along the banks
cw_outn   outn   vss  40f
cw_ptop   ptop   vss  10f
cw_tmid   tmid   vss  5f
cw_cgate  cgate  vss  3f
cw_sleepb sleepb vss  1f
cw_sp4    sp4    vss  6f      ; switch island
cw_sn4    sn4    vss  6f
cw_c4b    c4b    vss  1f
cw_sp3    sp3    vss  5f      ; switch island
cw_sn3    sn3    vss  5f
cw_c3b    c3b    vss  1f
cw_sp2    sp2    vss  4f      ; switch island
cw_sn2    sn2    vss  4f
cw_c2b    c2b    vss  1f
cw_sp1    sp1    vss  3f      ; switch island
cw_sn1    sn1    vss  3f
cw_c1b    c1b    vss  1f
cw_sp0    sp0    vss  2f      ; switch island
cw_sn0    sn0    vss  2f
cw_c0b    c0b    vss  1f
cw_kfu6  kfu6  vss  3f      ; 30 um control route
cw_fu6b  fu6b  vss  1f
cw_kfu5  kfu5  vss  3f      ; 30 um control route
cw_fu5b  fu5b  vss  1f
cw_kfu4  kfu4  vss  3f      ; 30 um control route
cw_fu4b  fu4b  vss  1f
cw_kfu3  kfu3  vss  3f      ; 30 um control route
cw_fu3b  fu3b  vss  1f
cw_kfu2  kfu2  vss  3f      ; 30 um control route
cw_fu2b  fu2b  vss  1f
cw_kfu1  kfu1  vss  3f      ; 30 um control route
cw_fu1b  fu1b  vss  1f
cw_kfu0  kfu0  vss  3f      ; 30 um control route
cw_fu0b  fu0b  vss  1f
cw_kfl3  kfl3  vss  3f      ; 30 um control route
cw_fl3b  fl3b  vss  1f
cw_kfl2  kfl2  vss  3f      ; 30 um control route
cw_fl2b  fl2b  vss  1f
cw_kfl1  kfl1  vss  3f      ; 30 um control route
cw_fl1b  fl1b  vss  1f
cw_kfl0  kfl0  vss  3f      ; 30 um control route
cw_fl0b  fl0b  vss  1f

cw_mfu6p  mfu6p  vss  2f
cw_mfu6n  mfu6n  vss  2f
cw_mfu5p  mfu5p  vss  2f
cw_mfu5n  mfu5n  vss  2f
cw_mfu4p  mfu4p  vss  2f
cw_mfu4n  mfu4n  vss  2f
cw_mfu3p  mfu3p  vss  2f
cw_mfu3n  mfu3n  vss  2f
cw_mfu2p  mfu2p  vss  2f
cw_mfu2n  mfu2n  vss  2f
cw_mfu1p  mfu1p  vss  2f
cw_mfu1n  mfu1n  vss  2f
cw_mfu0p  mfu0p  vss  2f
cw_mfu0n  mfu0n  vss  2f
cw_mfl3p  mfl3p  vss  2f
cw_mfl3n  mfl3n  vss  2f
cw_mfl2p  mfl2p  vss  2f
cw_mfl2n  mfl2n  vss  2f
cw_mfl1p  mfl1p  vss  2f
cw_mfl1n  mfl1n  vss  2f
cw_mfl0p  mfl0p  vss  2f
cw_mfl0n  mfl0n  vss  2f

.ends dco
