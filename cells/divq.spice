* ==============================================================================
* divq.spice: TSPC quadrature divide-by-two
* ==============================================================================
* Latch a (open while ck is high) and latch b (open while ckb is high) form one
* master-slave loop closed through an inverter, so every start falls into the
* single divide-by-two cycle and q copies i half a clock period later.
* Latches ac and bc take the complements on the same clock edges, so i, ib, q
* and qb switch on equal paths. Every latch output carries the same gate load.

.subckt divq vdd vss ck ckb i ib q qb

* ------------------------------------------------------------------------------
* Loop latch a, open on ck
* ------------------------------------------------------------------------------
xpa1   xa    xb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; precharge from xb, a stage ahead of qbn
xna1   xa    qbn   sa1   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; stack of two, so 3/4 of the pfet
xna2   sa1   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; clock foot
xpa3   ai    xa    vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as xpa1
xna3   ai    xa    sa2   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as xna1
xna4   sa2   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; clock foot

* ------------------------------------------------------------------------------
* Loop latch b, open on ckb
* ------------------------------------------------------------------------------
xpb1   xb    ai    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as latch a
xnb1   xb    ai    sb1   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a
xnb2   sb1   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a
xpb3   bq    xb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as latch a
xnb3   bq    xb    sb2   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a
xnb4   sb2   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a

* ------------------------------------------------------------------------------
* Loop inverter
* ------------------------------------------------------------------------------
xpl    qbn   bq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; settles within the closed half clock
xnl    qbn   bq    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as the pfet, ratio 2

* ------------------------------------------------------------------------------
* Complement latch ac, open on ck
* ------------------------------------------------------------------------------
xpc1   xc    bq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as latch a
xnc1   xc    bq    sc1   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a
xnc2   sc1   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a
xpc3   aib   xc    vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as latch a
xnc3   aib   xc    sc2   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a
xnc4   sc2   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a

* ------------------------------------------------------------------------------
* Complement latch bc, open on ckb
* ------------------------------------------------------------------------------
xpd1   xd    aib   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as latch a
xnd1   xd    aib   sd1   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a
xnd2   sd1   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a
xpd3   bqb   xd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; as latch a
xnd3   bqb   xd    sd2   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a
xnd4   sd2   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; as latch a

* ------------------------------------------------------------------------------
* Dummy loads
* ------------------------------------------------------------------------------
* bq drives the loop inverter and latch ac, so ai and aib each carry a copy of
* the loop inverter and bqb carries both gate loads. Then i, ib, q and qb see
* equal loads and only the clock edges set their spacing.
xpda   da    ai    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; copy of xpl
xnda   da    ai    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; copy of xnl
xpdc   dc    aib   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; copy of xpl
xndc   dc    aib   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; copy of xnl
xpdx   dx    xd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; copy of xpa1 on xd
xpdd   dd    bqb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; xpl and xpc1 gates
xndd   dd    bqb   vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; xnl and xnc1 gates

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
xpoi   i     aib   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; tap and phbuf inputs and wire, 15 fF
xnoi   i     aib   vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as the pfet, ratio 2
xpoib  ib    ai    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpoi
xnoib  ib    ai    vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xnoi
xpoq   q     bqb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpoi
xnoq   q     bqb   vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xnoi
xpoqb  qb    bq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpoi
xnoqb  qb    bq    vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xnoi

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_xa   xa    vss 0.5f  ; stage link inside a latch, 3 um
cw_sa1  sa1   vss 0.2f  ; stack node, shared diffusion
cw_ai   ai    vss 1.5f  ; to the next latch and two inverters, 12 um
cw_sa2  sa2   vss 0.2f  ; as sa1
cw_xb   xb    vss 0.5f  ; as xa
cw_sb1  sb1   vss 0.2f  ; as sa1
cw_bq   bq    vss 1.5f  ; as ai
cw_sb2  sb2   vss 0.2f  ; as sa1
cw_qbn  qbn   vss 1f    ; back to latch a, 8 um
cw_xc   xc    vss 0.5f  ; as xa
cw_sc1  sc1   vss 0.2f  ; as sa1
cw_aib  aib   vss 1.5f  ; as ai
cw_sc2  sc2   vss 0.2f  ; as sa1
cw_xd   xd    vss 0.5f  ; as xa
cw_sd1  sd1   vss 0.2f  ; as sa1
cw_bqb  bqb   vss 1.5f  ; as ai
cw_sd2  sd2   vss 0.2f  ; as sa1
cw_da   da    vss 1f    ; dummy output, as qbn
cw_dc   dc    vss 1f    ; as da
cw_dd   dd    vss 1f    ; as da
cw_dx   dx    vss 0.5f  ; as xa
cw_i    i     vss 3f    ; to tap and phbuf, 25 um
cw_ib   ib    vss 3f    ; as i
cw_q    q     vss 3f    ; as i
cw_qb   qb    vss 3f    ; as i

.ends divq
