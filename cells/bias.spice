* ==============================================================================
* bias.spice: beta-multiplier reference and oscillator bias levels
* ==============================================================================
* The reference runs 50 uA. vbp and vbpc bias the oscillator's PMOS cascode
* tail: the tail in dco is 180 fingers of the unit pair's 20 um (xpu, xpuc,
* each pfet_01v8 w=60 l=0.5), so it carries 60 times the unit, about 2.75 mA.
* fhi is the fine-bank control level of high capacitance and flo the level of
* low capacitance.
* Diffusions are 0.29 um long and shared between fingers.

.subckt bias vdd vss vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0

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
* Low-pass xn4's gate at about 40 kHz, since the cascode gate is the main
* path of the reference's flicker noise to the tail (13 dB above the tail
* gate's path at 1 MHz at ff). The resistor is a kit poly resistor, because
* long NMOS in triode here made the operating point overflow the varactor
* model during source stepping. ngspice gives it no noise, and its thermal
* noise at xn4's gate is about 3 nV/rtHz at 1 MHz. The sleep path charges
* the cascode gate through vbpc, which the filter does not slow.
xnfr  vbn   vbnf  vss   sky130_fd_pr__res_xhigh_po w=0.35 l=70                                   ; 200 squares, about 400 kOhm
xnfc  vbnf  vss   sky130_fd_pr__cap_mim_m3_1 w=70 l=70                                          ; 10 pF

* ------------------------------------------------------------------------------
* Fine-bank levels
* ------------------------------------------------------------------------------
* flo is vdd on its own strap. fhi sits (I_r + I_t) x R_t below vdd, where the
* trim current I_t is 38 uA + fg x 9.8 uA. The follower takes back about
* 90 mV at typical, so fhi's drop runs from about 25 to 190 mV.
* fhi takes the well charge of every group that switches, and the wells of
* all groups at fhi load it with about 10 pF, so a flipped voltage follower
* holds it. Its replica diode carries about the follower's current density,
* so fhi lands near the reference node. The trim sinks
* take their own reference diode, since sharing vbn moved the tail bias, and
* so the frequency, with fg.
xp5   vbt   pg    vdd   vdd   sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4     ; 50 uA copy
xnt   vbt   vbt   vss   vss   sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6      ; trim reference, apart from vbn
rflo  flo   vdd   sky130_fd_pr__res_generic_m4 w=4 l=8                                          ; strap, 2 squares
xrt   vdd   fref  vss   sky130_fd_pr__res_high_po w=1 l=4.8                                       ; R_t, 2 kOhm
xmr   fin   fin   fref  vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58       ; replica of xm1
xkr   fin   vbt   vss   vss   sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58        ; I_r, 20 uA

xm1   fx    fin   fhi   vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21 ps=42          ; follower, 5 x replica
xrx   fx    vss   vss   sky130_fd_pr__res_high_po w=2 l=24                                           ; 5 kOhm, about 200 uA, the most fhi can sink
xm2   fhi   fx    vdd   vdd   sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=43 ps=64.5      ; shunt source

* fine-gain trim, binary sinks switched at their sources
xk0   fref  vbt   vss   vss   sky130_fd_pr__nfet_01v8 w=3.8 l=1 nf=1 ad=1.1 as=1.1 pd=8.18 ps=8.18        ; 38 uA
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
cw_fx     fx     vss  3f
cw_ks3    ks3    vss  1f
cw_ks2    ks2    vss  1f
cw_ks1    ks1    vss  1f
cw_ks0    ks0    vss  1f

.ends bias
