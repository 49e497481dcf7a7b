* ==============================================================================
* dco.spice: 3.2 GHz complementary LC oscillator core and banks
* ==============================================================================
* The coil hangs outside between outp and outn. Bank codes count capacitance,
* so the frequency falls as a code rises. Diffusions are 0.29 um long and
* shared between fingers.

.subckt dco vdd vss outp outn vbp vbpc flo fhi sleep c4 c3 c2 c1 c0
+ fu30 fu29 fu28 fu27 fu26 fu25 fu24 fu23 fu22 fu21 fu20 fu19 fu18 fu17 fu16 fu15
+ fu14 fu13 fu12 fu11 fu10 fu9 fu8 fu7 fu6 fu5 fu4 fu3 fu2 fu1 fu0 fl1 fl0

* ------------------------------------------------------------------------------
* Tail, 66 units of the bias mirror
* ------------------------------------------------------------------------------
* The tail runs about 3.0 mA at typical, the top of the plan's range, since
* the pair's gm and so the start-up margin follow its current. Tail and
* cascode are 3960 um wide each, so both sit near weak inversion (vdsat 0.11 V
* at tt and 0.14 V at ss) and stay saturated in the 0.47 V that the pair
* leaves at ss. The kit's pfet_01v8 stops at w=1000, so each is five devices
* of 20 um fingers, the bias unit's finger.
xtail   tmid  tgate vdd   vdd   sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=151 pd=1015 ps=1055 ; 50 x unit
xtail2  tmid  tgate vdd   vdd   sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=151 pd=1015 ps=1055 ; 50 x unit
xtail3  tmid  tgate vdd   vdd   sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=151 pd=1015 ps=1055 ; 50 x unit
xtail4  tmid  tgate vdd   vdd   sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=87 as=93 pd=609 ps=649      ; 30 x unit
xtail5  tmid  tgate vdd   vdd   sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=18 ad=52.2 as=58 pd=365 ps=406    ; 18 x unit, 10% more pair gm
xcasc   ptop  cgate tmid  vdd   sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=151 pd=1015 ps=1055 ; 50 x cascode unit
xcasc2  ptop  cgate tmid  vdd   sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=151 pd=1015 ps=1055 ; 50 x cascode unit
xcasc3  ptop  cgate tmid  vdd   sky130_fd_pr__pfet_01v8 w=1000 l=0.5 nf=50 ad=145 as=151 pd=1015 ps=1055 ; 50 x cascode unit
xcasc4  ptop  cgate tmid  vdd   sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=30 ad=87 as=93 pd=609 ps=649      ; 30 x cascode unit
xcasc5  ptop  cgate tmid  vdd   sky130_fd_pr__pfet_01v8 w=360 l=0.5 nf=18 ad=52.2 as=58 pd=365 ps=406    ; 18 x cascode unit
xctail  ptop  vdd   sky130_fd_pr__cap_mim_m3_1 w=30 l=30                                         ; 1.8 pF shunts the 2f0 tail noise

* tail gate filter
* Low-pass the tail gate, since the 66 to 1 mirror carries the reference's
* noise to the tank 36 dB up. The resistor is two long NMOS in triode,
* because a PMOS with its gate on vss sits below threshold at vbp (about
* 0.65 V). Above the pole the resistor's thermal noise at the gate falls as
* 1/C^2, so the filter holds 80 pF of MIM beside about 10 pF of tail gate
* (an estimated pole near 5 kHz at typical). On the first cut's pair that
* took the tail group of the noise bench at ff_n40C_1v89 from -111.95 to
* -117.46 dBc/Hz at 1 MHz, and the tail's own channel noise then sets the
* group. The filter takes no dc current, so the operating point keeps the
* bias running. After power-up the gate starts at vdd and the long NMOS
* slews it down, so the power-up takes longer than the 70 us (tt) and
* 160 us (ss) measured with the 1200 um tail and 20 pF. It has not been
* measured with 80 pF.
xtailr1 vbp   vdd   tfilt vss   sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42   ; 190 kOhm at typical
xtailr2 tfilt vdd   tgate vss   sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtailc1 tgate vdd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                          ; 10 pF, to vdd for supply rejection
xtailc2 tgate vdd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xtailc3 tgate vdd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xtailc4 tgate vdd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xtailc5 tgate vdd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xtailc6 tgate vdd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xtailc7 tgate vdd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xtailc8 tgate vdd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* sleep pulls the cascode gate to vdd
xsli_n  sleepb sleep vss  vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsli_p  sleepb sleep vdd  vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xslg_n  cgate sleepb vbpc vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslg_p  cgate sleep  vbpc vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xslu    cgate sleepb vdd  vdd   sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
xpp     outp  outn  ptop  ptop  sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=60 ad=34.8 as=36 pd=257 ps=266   ; leaves 0.47 V for the tail at ss
xpn     outn  outp  ptop  ptop  sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=60 ad=34.8 as=36 pd=257 ps=266
xnp     outp  outn  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=45 ad=26.7 as=26.7 pd=197 ps=197 ; 1.5 x width for gm, 0.14 pF a side
xnn     outn  outp  vss   vss   sky130_fd_pr__nfet_01v8_lvt w=180 l=0.15 nf=45 ad=26.7 as=26.7 pd=197 ps=197

* ------------------------------------------------------------------------------
* Coarse bank
* ------------------------------------------------------------------------------
* Each bit is a MIM pair around a series NMOS switch with shunts to vss.
* An NMOS ties each off node to its tank node's common mode (about 0.5 V),
* so the off switch sees the swing about that level rather than about vss,
* and opens when the bit is on. The ties of the three largest bits settle
* their islands within about a nanosecond, because a slow island moved the
* frequency by 0.07 MHz for tens of nanoseconds after every fine switch at
* ss. In parallel with the coupling MIM, a tie of a few kOhm costs no tank Q.
*
* Ratings. The tank dips about 50 mV below vss at the trough of its swing at
* ff_n40C_1v89, where an off bit's tie, its gate on vdd, sees 1.94 V from
* gate to channel (1.72 V at ss_125C_1v71, 1.81 V at tt_27C_1v80, osc bench).
* That is the 1.89 V supply plus the trough, under the 1.95 V maximum of the
* kit's model, and the tie carries no drain current then. The on switches
* and their shunts see 1.91 V the same way, and the fine passes and the line
* inverters the supply. A tie level of its own below vdd would keep the ties
* within 1.8 V, but it needs a stiff source, since the off islands'
* junctions turn any droop of that level into frequency.
xcb4    c4b   c4    vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb4p   c4b   c4    vdd   vdd   sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp4    outp  sp4   sky130_fd_pr__cap_mim_m3_1 w=67.3 l=4.2                                        ; widths trimmed so the carries match
xmn4    outn  sn4   sky130_fd_pr__cap_mim_m3_1 w=67.3 l=4.2
xsw4    sp4   c4    sn4   vss   sky130_fd_pr__nfet_01v8 w=192 l=0.15 nf=32 ad=28 as=30 pd=204 ps=216  ; 16 x LSB
xdp4    sp4   c4    vss   vss   sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.3 as=4.6 pd=18.6 ps=37
xdn4    sn4   c4    vss   vss   sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.3 as=4.6 pd=18.6 ps=37
xup4    outp  c4b   sp4   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58       ; settles the island in 1 ns
xun4    outn  c4b   sn4   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xcb3    c3b   c3    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb3p   c3b   c3    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp3    outp  sp3   sky130_fd_pr__cap_mim_m3_1 w=34 l=4.2                                      ; 8 x LSB
xmn3    outn  sn3   sky130_fd_pr__cap_mim_m3_1 w=34 l=4.2
xsw3    sp3   c3    sn3   vss   sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=16 ad=14 as=15.7 pd=102 ps=114
xdp3    sp3   c3    vss   vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdn3    sn3   c3    vss   vss   sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xup3    outp  c3b   sp3   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xun3    outn  c3b   sn3   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xcb2    c2b   c2    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcb2p   c2b   c2    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp2    outp  sp2   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=4.2                                      ; 4 x LSB
xmn2    outn  sn2   sky130_fd_pr__cap_mim_m3_1 w=17.3 l=4.2
xsw2    sp2   c2    sn2   vss   sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=7 as=8.7 pd=51 ps=62
xdp2    sp2   c2    vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn2    sn2   c2    vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup2    outp  c2b   sp2   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xun2    outn  c2b   sn2   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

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
* flo is the low-capacitance level and equals vdd. fhi sits below vdd by the
* fine-gain level, so a varactor's gate-to-well voltage is 0 V or fhi's drop
* whatever the supply. Decouple fhi to vdd at the bank, so supply noise moves
* both ends of each unit alike.
xdhi     fhi    vdd   sky130_fd_pr__cap_mim_m3_1 w=70 l=70                          ; 10 pF

* A unit is a MIM from the tank to a varactor well, whose gate is on vdd
* (18 devices of w=2 l=0.5, the shortest well path). The well takes its level
* through a kit resistor from the group's control node, which PMOS passes
* switch between fhi (line at 1, high capacitance) and flo. The MIM is a
* quarter of the well's capacitance, so the well swings a fifth of the tank
* and the bias resistor's loss is divided down. The unit size holds each
* unary boundary near 0.1 LSB sigma by the kit's mismatch law. Each group is
* one device of its total size, and resistors scale so every group settles
* with a 2 ns time constant. vm counts a group's devices.

* fu30, 4 units
xifu30n  fu30b  fu30  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu30p  fu30b  fu30  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu30   kfu30  fu30b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu30   kfu30  fu30  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu30   kfu30  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu30p  outp  mfu30p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu30p  vdd  mfu30p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu30p  mfu30p  kfu30  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu30n  outn  mfu30n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu30n  vdd  mfu30n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu30n  mfu30n  kfu30  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu29, 4 units
xifu29n  fu29b  fu29  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu29p  fu29b  fu29  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu29   kfu29  fu29b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu29   kfu29  fu29  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu29   kfu29  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu29p  outp  mfu29p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu29p  vdd  mfu29p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu29p  mfu29p  kfu29  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu29n  outn  mfu29n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu29n  vdd  mfu29n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu29n  mfu29n  kfu29  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu28, 4 units
xifu28n  fu28b  fu28  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu28p  fu28b  fu28  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu28   kfu28  fu28b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu28   kfu28  fu28  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu28   kfu28  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu28p  outp  mfu28p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu28p  vdd  mfu28p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu28p  mfu28p  kfu28  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu28n  outn  mfu28n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu28n  vdd  mfu28n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu28n  mfu28n  kfu28  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu27, 4 units
xifu27n  fu27b  fu27  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu27p  fu27b  fu27  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu27   kfu27  fu27b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu27   kfu27  fu27  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu27   kfu27  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu27p  outp  mfu27p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu27p  vdd  mfu27p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu27p  mfu27p  kfu27  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu27n  outn  mfu27n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu27n  vdd  mfu27n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu27n  mfu27n  kfu27  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu26, 4 units
xifu26n  fu26b  fu26  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu26p  fu26b  fu26  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu26   kfu26  fu26b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu26   kfu26  fu26  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu26   kfu26  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu26p  outp  mfu26p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu26p  vdd  mfu26p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu26p  mfu26p  kfu26  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu26n  outn  mfu26n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu26n  vdd  mfu26n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu26n  mfu26n  kfu26  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu25, 4 units
xifu25n  fu25b  fu25  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu25p  fu25b  fu25  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu25   kfu25  fu25b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu25   kfu25  fu25  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu25   kfu25  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu25p  outp  mfu25p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu25p  vdd  mfu25p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu25p  mfu25p  kfu25  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu25n  outn  mfu25n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu25n  vdd  mfu25n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu25n  mfu25n  kfu25  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu24, 4 units
xifu24n  fu24b  fu24  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu24p  fu24b  fu24  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu24   kfu24  fu24b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu24   kfu24  fu24  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu24   kfu24  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu24p  outp  mfu24p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu24p  vdd  mfu24p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu24p  mfu24p  kfu24  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu24n  outn  mfu24n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu24n  vdd  mfu24n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu24n  mfu24n  kfu24  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu23, 4 units
xifu23n  fu23b  fu23  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu23p  fu23b  fu23  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu23   kfu23  fu23b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu23   kfu23  fu23  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu23   kfu23  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu23p  outp  mfu23p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu23p  vdd  mfu23p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu23p  mfu23p  kfu23  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu23n  outn  mfu23n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu23n  vdd  mfu23n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu23n  mfu23n  kfu23  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu22, 4 units
xifu22n  fu22b  fu22  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu22p  fu22b  fu22  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu22   kfu22  fu22b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu22   kfu22  fu22  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu22   kfu22  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu22p  outp  mfu22p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu22p  vdd  mfu22p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu22p  mfu22p  kfu22  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu22n  outn  mfu22n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu22n  vdd  mfu22n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu22n  mfu22n  kfu22  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu21, 4 units
xifu21n  fu21b  fu21  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu21p  fu21b  fu21  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu21   kfu21  fu21b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu21   kfu21  fu21  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu21   kfu21  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu21p  outp  mfu21p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu21p  vdd  mfu21p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu21p  mfu21p  kfu21  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu21n  outn  mfu21n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu21n  vdd  mfu21n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu21n  mfu21n  kfu21  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu20, 4 units
xifu20n  fu20b  fu20  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu20p  fu20b  fu20  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu20   kfu20  fu20b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu20   kfu20  fu20  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu20   kfu20  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu20p  outp  mfu20p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu20p  vdd  mfu20p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu20p  mfu20p  kfu20  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu20n  outn  mfu20n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu20n  vdd  mfu20n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu20n  mfu20n  kfu20  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu19, 4 units
xifu19n  fu19b  fu19  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu19p  fu19b  fu19  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu19   kfu19  fu19b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu19   kfu19  fu19  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu19   kfu19  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu19p  outp  mfu19p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu19p  vdd  mfu19p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu19p  mfu19p  kfu19  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu19n  outn  mfu19n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu19n  vdd  mfu19n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu19n  mfu19n  kfu19  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu18, 4 units
xifu18n  fu18b  fu18  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu18p  fu18b  fu18  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu18   kfu18  fu18b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu18   kfu18  fu18  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu18   kfu18  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu18p  outp  mfu18p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu18p  vdd  mfu18p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu18p  mfu18p  kfu18  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu18n  outn  mfu18n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu18n  vdd  mfu18n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu18n  mfu18n  kfu18  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu17, 4 units
xifu17n  fu17b  fu17  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu17p  fu17b  fu17  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu17   kfu17  fu17b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu17   kfu17  fu17  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu17   kfu17  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu17p  outp  mfu17p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu17p  vdd  mfu17p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu17p  mfu17p  kfu17  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu17n  outn  mfu17n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu17n  vdd  mfu17n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu17n  mfu17n  kfu17  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu16, 4 units
xifu16n  fu16b  fu16  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu16p  fu16b  fu16  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu16   kfu16  fu16b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu16   kfu16  fu16  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu16   kfu16  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu16p  outp  mfu16p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu16p  vdd  mfu16p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu16p  mfu16p  kfu16  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu16n  outn  mfu16n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu16n  vdd  mfu16n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu16n  mfu16n  kfu16  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu15, 4 units
xifu15n  fu15b  fu15  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu15p  fu15b  fu15  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu15   kfu15  fu15b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu15   kfu15  fu15  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu15   kfu15  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu15p  outp  mfu15p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu15p  vdd  mfu15p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu15p  mfu15p  kfu15  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu15n  outn  mfu15n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu15n  vdd  mfu15n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu15n  mfu15n  kfu15  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu14, 4 units
xifu14n  fu14b  fu14  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu14p  fu14b  fu14  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu14   kfu14  fu14b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu14   kfu14  fu14  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu14   kfu14  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu14p  outp  mfu14p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu14p  vdd  mfu14p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu14p  mfu14p  kfu14  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu14n  outn  mfu14n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu14n  vdd  mfu14n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu14n  mfu14n  kfu14  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu13, 4 units
xifu13n  fu13b  fu13  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu13p  fu13b  fu13  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu13   kfu13  fu13b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu13   kfu13  fu13  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu13   kfu13  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu13p  outp  mfu13p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu13p  vdd  mfu13p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu13p  mfu13p  kfu13  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu13n  outn  mfu13n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu13n  vdd  mfu13n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu13n  mfu13n  kfu13  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu12, 4 units
xifu12n  fu12b  fu12  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu12p  fu12b  fu12  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu12   kfu12  fu12b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu12   kfu12  fu12  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu12   kfu12  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu12p  outp  mfu12p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu12p  vdd  mfu12p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu12p  mfu12p  kfu12  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu12n  outn  mfu12n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu12n  vdd  mfu12n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu12n  mfu12n  kfu12  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu11, 4 units
xifu11n  fu11b  fu11  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu11p  fu11b  fu11  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu11   kfu11  fu11b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu11   kfu11  fu11  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu11   kfu11  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu11p  outp  mfu11p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu11p  vdd  mfu11p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu11p  mfu11p  kfu11  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu11n  outn  mfu11n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu11n  vdd  mfu11n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu11n  mfu11n  kfu11  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu10, 4 units
xifu10n  fu10b  fu10  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu10p  fu10b  fu10  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu10   kfu10  fu10b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu10   kfu10  fu10  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu10   kfu10  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu10p  outp  mfu10p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu10p  vdd  mfu10p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu10p  mfu10p  kfu10  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu10n  outn  mfu10n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu10n  vdd  mfu10n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu10n  mfu10n  kfu10  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu9, 4 units
xifu9n  fu9b  fu9  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu9p  fu9b  fu9  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu9   kfu9  fu9b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu9   kfu9  fu9  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu9   kfu9  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu9p  outp  mfu9p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu9p  vdd  mfu9p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu9p  mfu9p  kfu9  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu9n  outn  mfu9n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu9n  vdd  mfu9n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu9n  mfu9n  kfu9  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu8, 4 units
xifu8n  fu8b  fu8  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu8p  fu8b  fu8  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu8   kfu8  fu8b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu8   kfu8  fu8  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu8   kfu8  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu8p  outp  mfu8p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu8p  vdd  mfu8p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu8p  mfu8p  kfu8  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu8n  outn  mfu8n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu8n  vdd  mfu8n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu8n  mfu8n  kfu8  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu7, 4 units
xifu7n  fu7b  fu7  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu7p  fu7b  fu7  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu7   kfu7  fu7b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu7   kfu7  fu7  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu7   kfu7  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu7p  outp  mfu7p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu7p  vdd  mfu7p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu7p  mfu7p  kfu7  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu7n  outn  mfu7n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu7n  vdd  mfu7n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu7n  mfu7n  kfu7  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu6, 4 units
xifu6n  fu6b  fu6  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu6p  fu6b  fu6  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu6   kfu6  fu6b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu6   kfu6  fu6  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu6   kfu6  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu6p  outp  mfu6p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu6p  vdd  mfu6p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu6p  mfu6p  kfu6  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu6n  outn  mfu6n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu6n  vdd  mfu6n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu6n  mfu6n  kfu6  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu5, 4 units
xifu5n  fu5b  fu5  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu5p  fu5b  fu5  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu5   kfu5  fu5b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu5   kfu5  fu5  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu5   kfu5  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu5p  outp  mfu5p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu5p  vdd  mfu5p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu5p  mfu5p  kfu5  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu5n  outn  mfu5n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu5n  vdd  mfu5n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu5n  mfu5n  kfu5  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu4, 4 units
xifu4n  fu4b  fu4  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu4p  fu4b  fu4  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu4   kfu4  fu4b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu4   kfu4  fu4  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu4   kfu4  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu4p  outp  mfu4p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu4p  vdd  mfu4p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu4p  mfu4p  kfu4  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu4n  outn  mfu4n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu4n  vdd  mfu4n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu4n  mfu4n  kfu4  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu3, 4 units
xifu3n  fu3b  fu3  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu3p  fu3b  fu3  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu3   kfu3  fu3b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu3   kfu3  fu3  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu3   kfu3  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu3p  outp  mfu3p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu3p  vdd  mfu3p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu3p  mfu3p  kfu3  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu3n  outn  mfu3n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu3n  vdd  mfu3n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu3n  mfu3n  kfu3  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu2, 4 units
xifu2n  fu2b  fu2  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu2p  fu2b  fu2  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu2   kfu2  fu2b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu2   kfu2  fu2  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu2   kfu2  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu2p  outp  mfu2p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu2p  vdd  mfu2p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu2p  mfu2p  kfu2  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu2n  outn  mfu2n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu2n  vdd  mfu2n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu2n  mfu2n  kfu2  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu1, 4 units
xifu1n  fu1b  fu1  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu1p  fu1b  fu1  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu1   kfu1  fu1b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu1   kfu1  fu1  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu1   kfu1  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu1p  outp  mfu1p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu1p  vdd  mfu1p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu1p  mfu1p  kfu1  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu1n  outn  mfu1n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu1n  vdd  mfu1n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu1n  mfu1n  kfu1  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fu0, 4 units
xifu0n  fu0b  fu0  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifu0p  fu0b  fu0  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfu0   kfu0  fu0b fhi   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlfu0   kfu0  fu0  flo   vdd   sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xcfu0   kfu0  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfu0p  outp  mfu0p  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu0p  vdd  mfu0p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu0p  mfu0p  kfu0  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3
xsfu0n  outn  mfu0n  sky130_fd_pr__cap_mim_m3_1 w=5.14 l=5.14
xvfu0n  vdd  mfu0n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=72
xrfu0n  mfu0n  kfu0  vss   sky130_fd_pr__res_xhigh_po w=1.4 l=2.3

* fl1, 2 units
xifl1n  fl1b  fl1  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifl1p  fl1b  fl1  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfl1   kfl1  fl1b fhi   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xlfl1   kfl1  fl1  flo   vdd   sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
xcfl1   kfl1  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfl1p  outp  mfl1p  sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xvfl1p  vdd  mfl1p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=36
xrfl1p  mfl1p  kfl1  vss   sky130_fd_pr__res_xhigh_po w=0.7 l=2.3
xsfl1n  outn  mfl1n  sky130_fd_pr__cap_mim_m3_1 w=3.59 l=3.59
xvfl1n  vdd  mfl1n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=36
xrfl1n  mfl1n  kfl1  vss   sky130_fd_pr__res_xhigh_po w=0.7 l=2.3

* fl0, 1 unit
xifl0n  fl0b  fl0  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xifl0p  fl0b  fl0  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xhfl0   kfl0  fl0b fhi   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xlfl0   kfl0  fl0  flo   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xcfl0   kfl0  vdd  sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6
xsfl0p  outp  mfl0p  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xvfl0p  vdd  mfl0p  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=18
xrfl0p  mfl0p  kfl0  vss   sky130_fd_pr__res_xhigh_po w=0.35 l=2.0
xsfl0n  outn  mfl0n  sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xvfl0n  vdd  mfl0n  vss   sky130_fd_pr__cap_var_lvt w=2 l=0.5 vm=18
xrfl0n  mfl0n  kfl0  vss   sky130_fd_pr__res_xhigh_po w=0.35 l=2.0

* ------------------------------------------------------------------------------
* Tank padding
* ------------------------------------------------------------------------------
* Fixed MIM on each side puts the band centre near 3.2 GHz at typical. It
* gave 0.4 pF a side to the wider pair and about 0.13 pF more to the wider
* NMOS.
xpadp    outp   vss   sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4
xpadn    outn   vss   sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_outp   outp   vss  40f     ; tank rail, 400 um along the banks
cw_outn   outn   vss  40f
cw_ptop   ptop   vss  15f     ; 150 um across the wider pair
cw_tmid   tmid   vss  15f     ; 150 um along the four tail devices
cw_tfilt  tfilt  vss  1f
cw_tgate  tgate  vss  10f     ; 100 um across the filter capacitors
cw_cgate  cgate  vss  15f     ; 150 um along the four cascode devices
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
cw_kfu30   kfu30   vss  3f      ; 30 um control route
cw_fu30b      fu30b      vss  1f
cw_kfu29   kfu29   vss  3f      ; 30 um control route
cw_fu29b      fu29b      vss  1f
cw_kfu28   kfu28   vss  3f      ; 30 um control route
cw_fu28b      fu28b      vss  1f
cw_kfu27   kfu27   vss  3f      ; 30 um control route
cw_fu27b      fu27b      vss  1f
cw_kfu26   kfu26   vss  3f      ; 30 um control route
cw_fu26b      fu26b      vss  1f
cw_kfu25   kfu25   vss  3f      ; 30 um control route
cw_fu25b      fu25b      vss  1f
cw_kfu24   kfu24   vss  3f      ; 30 um control route
cw_fu24b      fu24b      vss  1f
cw_kfu23   kfu23   vss  3f      ; 30 um control route
cw_fu23b      fu23b      vss  1f
cw_kfu22   kfu22   vss  3f      ; 30 um control route
cw_fu22b      fu22b      vss  1f
cw_kfu21   kfu21   vss  3f      ; 30 um control route
cw_fu21b      fu21b      vss  1f
cw_kfu20   kfu20   vss  3f      ; 30 um control route
cw_fu20b      fu20b      vss  1f
cw_kfu19   kfu19   vss  3f      ; 30 um control route
cw_fu19b      fu19b      vss  1f
cw_kfu18   kfu18   vss  3f      ; 30 um control route
cw_fu18b      fu18b      vss  1f
cw_kfu17   kfu17   vss  3f      ; 30 um control route
cw_fu17b      fu17b      vss  1f
cw_kfu16   kfu16   vss  3f      ; 30 um control route
cw_fu16b      fu16b      vss  1f
cw_kfu15   kfu15   vss  3f      ; 30 um control route
cw_fu15b      fu15b      vss  1f
cw_kfu14   kfu14   vss  3f      ; 30 um control route
cw_fu14b      fu14b      vss  1f
cw_kfu13   kfu13   vss  3f      ; 30 um control route
cw_fu13b      fu13b      vss  1f
cw_kfu12   kfu12   vss  3f      ; 30 um control route
cw_fu12b      fu12b      vss  1f
cw_kfu11   kfu11   vss  3f      ; 30 um control route
cw_fu11b      fu11b      vss  1f
cw_kfu10   kfu10   vss  3f      ; 30 um control route
cw_fu10b      fu10b      vss  1f
cw_kfu9    kfu9    vss  3f      ; 30 um control route
cw_fu9b      fu9b      vss  1f
cw_kfu8    kfu8    vss  3f      ; 30 um control route
cw_fu8b      fu8b      vss  1f
cw_kfu7    kfu7    vss  3f      ; 30 um control route
cw_fu7b      fu7b      vss  1f
cw_kfu6    kfu6    vss  3f      ; 30 um control route
cw_fu6b      fu6b      vss  1f
cw_kfu5    kfu5    vss  3f      ; 30 um control route
cw_fu5b      fu5b      vss  1f
cw_kfu4    kfu4    vss  3f      ; 30 um control route
cw_fu4b      fu4b      vss  1f
cw_kfu3    kfu3    vss  3f      ; 30 um control route
cw_fu3b      fu3b      vss  1f
cw_kfu2    kfu2    vss  3f      ; 30 um control route
cw_fu2b      fu2b      vss  1f
cw_kfu1    kfu1    vss  3f      ; 30 um control route
cw_fu1b      fu1b      vss  1f
cw_kfu0    kfu0    vss  3f      ; 30 um control route
cw_fu0b      fu0b      vss  1f
cw_kfl1    kfl1    vss  3f      ; 30 um control route
cw_fl1b      fl1b      vss  1f
cw_kfl0    kfl0    vss  3f      ; 30 um control route
cw_fl0b      fl0b      vss  1f

cw_mfu30p    mfu30p    vss  2f
cw_mfu30n    mfu30n    vss  2f
cw_mfu29p    mfu29p    vss  2f
cw_mfu29n    mfu29n    vss  2f
cw_mfu28p    mfu28p    vss  2f
cw_mfu28n    mfu28n    vss  2f
cw_mfu27p    mfu27p    vss  2f
cw_mfu27n    mfu27n    vss  2f
cw_mfu26p    mfu26p    vss  2f
cw_mfu26n    mfu26n    vss  2f
cw_mfu25p    mfu25p    vss  2f
cw_mfu25n    mfu25n    vss  2f
cw_mfu24p    mfu24p    vss  2f
cw_mfu24n    mfu24n    vss  2f
cw_mfu23p    mfu23p    vss  2f
cw_mfu23n    mfu23n    vss  2f
cw_mfu22p    mfu22p    vss  2f
cw_mfu22n    mfu22n    vss  2f
cw_mfu21p    mfu21p    vss  2f
cw_mfu21n    mfu21n    vss  2f
cw_mfu20p    mfu20p    vss  2f
cw_mfu20n    mfu20n    vss  2f
cw_mfu19p    mfu19p    vss  2f
cw_mfu19n    mfu19n    vss  2f
cw_mfu18p    mfu18p    vss  2f
cw_mfu18n    mfu18n    vss  2f
cw_mfu17p    mfu17p    vss  2f
cw_mfu17n    mfu17n    vss  2f
cw_mfu16p    mfu16p    vss  2f
cw_mfu16n    mfu16n    vss  2f
cw_mfu15p    mfu15p    vss  2f
cw_mfu15n    mfu15n    vss  2f
cw_mfu14p    mfu14p    vss  2f
cw_mfu14n    mfu14n    vss  2f
cw_mfu13p    mfu13p    vss  2f
cw_mfu13n    mfu13n    vss  2f
cw_mfu12p    mfu12p    vss  2f
cw_mfu12n    mfu12n    vss  2f
cw_mfu11p    mfu11p    vss  2f
cw_mfu11n    mfu11n    vss  2f
cw_mfu10p    mfu10p    vss  2f
cw_mfu10n    mfu10n    vss  2f
cw_mfu9p    mfu9p    vss  2f
cw_mfu9n    mfu9n    vss  2f
cw_mfu8p    mfu8p    vss  2f
cw_mfu8n    mfu8n    vss  2f
cw_mfu7p    mfu7p    vss  2f
cw_mfu7n    mfu7n    vss  2f
cw_mfu6p    mfu6p    vss  2f
cw_mfu6n    mfu6n    vss  2f
cw_mfu5p    mfu5p    vss  2f
cw_mfu5n    mfu5n    vss  2f
cw_mfu4p    mfu4p    vss  2f
cw_mfu4n    mfu4n    vss  2f
cw_mfu3p    mfu3p    vss  2f
cw_mfu3n    mfu3n    vss  2f
cw_mfu2p    mfu2p    vss  2f
cw_mfu2n    mfu2n    vss  2f
cw_mfu1p    mfu1p    vss  2f
cw_mfu1n    mfu1n    vss  2f
cw_mfu0p    mfu0p    vss  2f
cw_mfu0n    mfu0n    vss  2f
cw_mfl1p    mfl1p    vss  2f
cw_mfl1n    mfl1n    vss  2f
cw_mfl0p    mfl0p    vss  2f
cw_mfl0n    mfl0n    vss  2f

.ends dco
