* ==============================================================================
* ckbuf.spice: tank to full-swing differential clock
* ==============================================================================
* Each side is a self-biased inverter behind a MIM coupling capacitor, then two
* inverters. A weak cross-coupled pair on the middle nets holds the sides 180
* degrees apart. ck is driven from inn, so it is in phase with inp. The self-bias
* time constant is about 3.5 ns (60 kOhm on 60 fF), which the divider's lag
* still shows as a 0.3 ps drift 10 ns after the tank starts.

.subckt ckbuf vdd vss inp inn ck ckb

* ------------------------------------------------------------------------------
* Coupling and self-bias
* ------------------------------------------------------------------------------
xcp    inp   ap    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                        ; 53 fF, 5x the input stage gate
xcn    inn   an    sky130_fd_pr__cap_mim_m3_1 w=5 l=5                        ; as xcp
xrp    ap    bp    vss   sky130_fd_pr__res_xhigh_po_0p35 l=10                ; about 60 kOhm, corner near 45 MHz
xrn    an    bn    vss   sky130_fd_pr__res_xhigh_po_0p35 l=10                ; as xrp

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
xp1p   bp    ap    vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; gain at the trip point
xn1p   bp    ap    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; ratio 2, near equal edges in tables/delay_inverter.csv
xp1n   bn    an    vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xp1p
xn1n   bn    an    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as xn1p

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
xp2p   cp    bp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; fanout 2 from the input stage
xn2p   cp    bp    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as the pfet, ratio 2
xp2n   cn    bn    vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xp2p
xn2n   cn    bn    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as xn2p

* ------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------
xpxp   cp    cn    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; a third of the second stage
xnxp   cp    cn    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as the pfet, ratio 2
xpxn   cn    cp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xpxp
xnxn   cn    cp    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as xnxp

* ------------------------------------------------------------------------------
* Clock drivers
* ------------------------------------------------------------------------------
xp3p   ckb   cp    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2 ad=1.74   as=1.74   pd=13.16  ps=13.16  ; 8 divq clock gates and wire, 25 fF
xn3p   ckb   cp    vss   vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as the pfet, ratio 2
xp3n   ck    cn    vdd   vdd  sky130_fd_pr__pfet_01v8 w=6     l=0.15 nf=2 ad=1.74   as=1.74   pd=13.16  ps=13.16  ; as xp3p
xn3n   ck    cn    vss   vss  sky130_fd_pr__nfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xn3p

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_inp  inp   vss 1.5f  ; bottom plate to substrate and 10 um of route
cw_inn  inn   vss 1.5f  ; as inp
cw_ap   ap    vss 1f    ; capacitor plate to the input gates, 5 um
cw_an   an    vss 1f    ; as ap
cw_bp   bp    vss 1f    ; input stage to second stage and resistor, 8 um
cw_bn   bn    vss 1f    ; as bp
cw_cp   cp    vss 1.5f  ; second stage, cross pair and driver, 12 um
cw_cn   cn    vss 1.5f  ; as cp
cw_ck   ck    vss 4f    ; to the eight divq clock feet, 40 um
cw_ckb  ckb   vss 4f    ; as ck

.ends ckbuf
