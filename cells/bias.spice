* ==============================================================================
* bias.spice: beta-multiplier reference and oscillator bias levels
* ==============================================================================
* The reference runs 50 uA. vbp and vbpc bias the oscillator's PMOS cascode
* tail: the tail in dco is 198 fingers of the unit pair's 20 um (xpu, xpuc,
* each pfet_01v8 w=60 l=0.5), so it carries 66 times the unit, about 3.0 mA.
* fhi is the fine-bank control level of high capacitance and flo the level of
* low capacitance. fast high closes the bypass of fhi's noise filter.
* Diffusions are 0.29 um long and shared between fingers.

.subckt bias vdd vss vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0 fast

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
xn1   vbn   vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6    ; K = 1
xn2   pg    vbn   nsrc  vss   sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.2 as=4.35 pd=17.2 ps=25.6     ; K = 4
xrs   nsrc  vss   vss   sky130_fd_pr__res_high_po w=1 l=6.4                                           ; sets 50 uA
xp1   vbn   pg    vdd   vdd   sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4    ; mirror 1:1
xp2   pg    pg    vdd   vdd   sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4

* start-up leg
xs1   start vss   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; weak pull-up, 1 uA
xs2   start vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; releases once running
xs3   pg    start vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; kicks pg low

* ------------------------------------------------------------------------------
* Tail bias, low-voltage cascode mirror
* ------------------------------------------------------------------------------
xn3   vbp   vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6    ; 50 uA
xpu   pum   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=3 ad=11.6 as=11.6 pd=81.2 ps=81.2 ; tail unit, W/L 120
xpuc  vbp   vbpc  pum   vdd   sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=3 ad=11.6 as=11.6 pd=81.2 ps=81.2 ; cascode unit
xn4   vbpc  vbnf  vss   vss   sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.2 as=4.35 pd=17.2 ps=25.6     ; 200 uA, holds vbpc against the tail's kick
xpcb  vbpc  vbpc  vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=5 ad=3.48 as=3.48 pd=27.5 ps=27.5   ; 4x current, tail vds 0.24 V at ss

* cascode bias filter
* Low-pass xn4's gate at about 30 kHz, since the cascode gate is the main
* path of the reference's flicker noise to the tail (13 dB above the tail
* gate's path at 1 MHz at ff). The resistor is a kit high poly resistor,
* because long NMOS in triode here made the operating point overflow the
* varactor model during source stepping, and because .noise carries its
* 4kTR where it gives the extra-high poly resistor's body none. The sleep
* path charges the cascode gate through vbpc, which the filter does not slow.
xnfr  vbn   vbnf  vss   sky130_fd_pr__res_high_po w=0.35 l=516                                   ; 514 kOhm at tt
xnfc  vbnf  vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                          ; 9.8 pF at tt

* ------------------------------------------------------------------------------
* Fine-bank levels
* ------------------------------------------------------------------------------
* flo is vdd on its own strap. fref sits (I_r + I_t) x R_t below vdd, where the
* trim current I_t is 18 uA + fg x 9.8 uA. fhi sits above fref by the
* difference of xm1's and the replica's overdrive, and xm1's body effect
* takes back about a third of fref's movement with fg, so fhi's drop runs
* from about 30 to 170 mV at typical.
* fhi takes the well charge of every group that switches, and the wells of
* all groups at fhi load it with about 10 pF, so a flipped voltage follower
* holds it. Its replica diode xmr sets the follower's input one gate drop
* below fref, so fhi follows the reference node. The trim sinks take their
* own reference diode, since sharing vbn moved the tail bias, and so the
* frequency, with fg.
xp5   vbt   pg    vdd   vdd   sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4     ; 50 uA copy
xnt   vbt   vbt   vss   vss   sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6      ; trim reference, apart from vbn
rflo  flo   vdd   sky130_fd_pr__res_generic_m4 w=4 l=8                                          ; strap, 2 squares
xrt   vdd   fref  vss   sky130_fd_pr__res_high_po w=1 l=4.8                                       ; R_t, 1.94 kOhm at tt
xmr   fin   fin   fref  vdd   sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16     ; replica of xm1
xkr   fin   vbt   vss   vss   sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58        ; I_r, about 35 uA

* fin filter
* fhi frequency-modulates the tank by about 155 MHz/V at fine 64, so the
* reference's noise is filtered at the follower's input, where no current
* flows, and fhi keeps its low-impedance source for the wells' charge. The
* pole sits near 8 kHz at tt. xrf is a kit high poly resistor, whose noise
* .noise carries. xsf bypasses xrf from reset until the last fg step has
* settled, since the filter's own time constant is 21 us at tt. With xsf
* closed, fgate settles through the replica with a time constant of about
* 0.2 us at ss. I_r is twice the first cut's to keep that short, taken from
* the fixed trim sink, which moved fhi by at most 1 mV at tt and 3 mV at ss.
* xsfd, half of xsf and driven the other way, takes back most of xsf's
* channel charge when the bypass opens, so fhi moves by under 8 uV at the
* three corners against up to 42 uV without it.
xrf   fin   fgate vss   sky130_fd_pr__res_high_po w=0.35 l=1000                                  ; 1.0 MOhm at tt
xcf1  fgate vdd   sky130_fd_pr__cap_mim_m3_1 w=72 l=72                                          ; 10.4 pF at tt, to vdd as the varactors' gates
xcf2  fgate vdd   sky130_fd_pr__cap_mim_m3_1 w=72 l=72
xsf   fin   fast  fgate vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58     ; bypass, fin sits at 0.2 to 0.5 V
xsfd  fgate fastb fgate vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58     ; takes back xsf's channel charge
xsfin fastb fast  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfip fastb fast  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* follower
* xm1 is twice the first cut's follower at the same current density, so
* fhi's levels stay and its own noise falls by half in power, to 3.6 from
* 5.0 nV/rtHz at 1 MHz at ss in .noise (fine 64, fg 8, filter in).
xm1   fx    fgate fhi   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=42 ps=63         ; follower, 5 x replica
xrx1  fx    vss   vss   sky130_fd_pr__res_high_po w=2 l=24                                           ; 4.1 kOhm at tt
xrx2  fx    vss   vss   sky130_fd_pr__res_high_po w=2 l=24                                           ; about 400 uA in all, the most fhi can sink
xm2   fhi   fx    vdd   vdd   sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=86 ps=107.5   ; shunt source

* fine-gain trim, binary sinks switched at their sources
xk0   fref  vbt   vss   vss   sky130_fd_pr__nfet_01v8 w=1.8 l=1 nf=1 ad=0.52 as=0.52 pd=4.18 ps=4.18      ; 18 uA
xk3   fref  vbt   ks3   vss   sky130_fd_pr__nfet_01v8 w=7.84 l=1 nf=2 ad=1.14 as=2.27 pd=8.98 ps=17.96    ; 8 x 9.8 uA
xt3   ks3   fg3   vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xk2   fref  vbt   ks2   vss   sky130_fd_pr__nfet_01v8 w=3.92 l=1 nf=1 ad=1.14 as=1.14 pd=8.42 ps=8.42     ; 4 x 9.8 uA
xt2   ks2   fg2   vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xk1   fref  vbt   ks1   vss   sky130_fd_pr__nfet_01v8 w=1.96 l=1 nf=1 ad=0.57 as=0.57 pd=4.5 ps=4.5       ; 2 x 9.8 uA
xt1   ks1   fg1   vss   vss   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xk0b  fref  vbt   ks0   vss   sky130_fd_pr__nfet_01v8 w=0.98 l=1 nf=1 ad=0.28 as=0.28 pd=2.54 ps=2.54     ; 9.8 uA
xt0   ks0   fg0   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vbn    vbn    vss  5f      ; 50 um local
cw_vbnf   vbnf   vss  5f      ; 50 um across the filter capacitor
cw_pg     pg     vss  8f      ; 80 um, mirror row
cw_nsrc   nsrc   vss  2f
cw_start  start  vss  2f
cw_pum    pum    vss  2f
cw_vbp    vbp    vss  30f     ; 300 um route to the oscillator tail
cw_vbpc   vbpc   vss  30f     ; 300 um route to the oscillator tail
cw_flo    flo    vss  30f     ; 300 um route to the fine bank
cw_fhi    fhi    vss  30f     ; 300 um route to the fine bank
cw_fref   fref   vss  2f
cw_vbt    vbt    vss  2f
cw_fin    fin    vss  2f
cw_fgate  fgate  vss  5f      ; 50 um across the filter capacitors
cw_fast   fast   vss  2f
cw_fastb  fastb  vss  1f
cw_fx     fx     vss  3f
cw_ks3    ks3    vss  1f
cw_ks2    ks2    vss  1f
cw_ks1    ks1    vss  1f
cw_ks0    ks0    vss  1f

.ends bias
