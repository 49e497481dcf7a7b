* ==============================================================================
* divq.spice: TSPC quadrature divide-by-two
* ==============================================================================
* Latch a (open while ck is high) and latch b (open while ckb is high) form one
* master-slave loop closed through an inverter, so every start falls into the
* single divide-by-two cycle and q copies i half a clock period later. Latches
* ac and bc take the complements on the same clock edges. Each output is one
* inverter on the latch edge that follows its clock through a single stack, so
* i, q, ib and qb rise on equal paths. Sizes are from the tt, ss and ff
* divq bench runs.

.subckt divq vdd vss ck ckb i ib q qb

* ------------------------------------------------------------------------------
* Loop latch a, open on ck
* ------------------------------------------------------------------------------
* Precharge xa from xb rather than from qbn. xb falls one stage after ckb
* rises, a stage ahead of qbn, which keeps the loop at two stages a half clock.
xpa1   xa    xb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; precharge within a half clock at 5.6 GHz
xna1   xa    qbn   sa1   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; data
xna2   sa1   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; clock foot
xpa3   ai    xa    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 20 fF of latch, inverter and dummy
xna3   ai    xa    sa2   vss  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   ; sets the fast edge of ai
xna4   sa2   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   ; clock foot

* ------------------------------------------------------------------------------
* Loop latch b, open on ckb
* ------------------------------------------------------------------------------
xpb1   xb    ai    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xpa1
xnb1   xb    ai    sb1   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; as xna1
xnb2   sb1   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; as xna2
xpb3   bq    xb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xpa3
xnb3   bq    xb    sb2   vss  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   ; as xna3
xnb4   sb2   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   ; as xna4

* ------------------------------------------------------------------------------
* Loop inverter
* ------------------------------------------------------------------------------
xpl    qbn   bq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; drives xna1 alone
xnl    qbn   bq    vss   vss  sky130_fd_pr__nfet_01v8 w=0.75  l=0.15 nf=1 ad=0.218  as=0.218  pd=2.08   ps=2.08   ; ratio 2, tables/delay_inverter.csv

* ------------------------------------------------------------------------------
* Complement latch ac, open on ck
* ------------------------------------------------------------------------------
xpc1   xc    bq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xpa1
xnc1   xc    bq    sc1   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; as xna1
xnc2   sc1   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; as xna2
xpc3   aib   xc    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xpa3
xnc3   aib   xc    sc2   vss  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   ; as xna3
xnc4   sc2   ck    vss   vss  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   ; as xna4

* ------------------------------------------------------------------------------
* Complement latch bc, open on ckb
* ------------------------------------------------------------------------------
xpd1   xd    aib   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xpa1
xnd1   xd    aib   sd1   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; as xna1
xnd2   sd1   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; as xna2
xpd3   bqb   xd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xpa3
xnd3   bqb   xd    sd2   vss  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   ; as xna3
xnd4   sd2   ckb   vss   vss  sky130_fd_pr__nfet_01v8 w=3.5   l=0.15 nf=1 ad=1.015  as=1.015  pd=7.58   ps=7.58   ; as xna4

* ------------------------------------------------------------------------------
* Dummy loads
* ------------------------------------------------------------------------------
* Give every latch output and both b-side x nodes the gates that their loop
* partners drive, so that the four outputs see the same loads.
xpda   da    ai    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; copy of xpl
xnda   da    ai    vss   vss  sky130_fd_pr__nfet_01v8 w=0.75  l=0.15 nf=1 ad=0.218  as=0.218  pd=2.08   ps=2.08   ; copy of xnl
xpdc   dc    aib   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; copy of xpl
xndc   dc    aib   vss   vss  sky130_fd_pr__nfet_01v8 w=0.75  l=0.15 nf=1 ad=0.218  as=0.218  pd=2.08   ps=2.08   ; copy of xnl
xpdd   dd    bqb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=5.5   l=0.15 nf=1 ad=1.595  as=1.595  pd=11.58  ps=11.58  ; xpl and xpc1 gates
xndd   dd    bqb   vss   vss  sky130_fd_pr__nfet_01v8 w=3.25  l=0.15 nf=1 ad=0.943  as=0.943  pd=7.08   ps=7.08   ; xnl and xnc1 gates
xpdx   dx    xd    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; xpa1 gate

* ------------------------------------------------------------------------------
* Output inverters
* ------------------------------------------------------------------------------
* The nfets are wider than usual because the output rises on the latch's fast
* edge and falls on its slow one. This ratio puts the phases at 50% duty.
xpoi   i     aib   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; tap, phbuf and wire, 18 fF
xnoi   i     aib   vss   vss  sky130_fd_pr__nfet_01v8 w=2.4   l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38   ps=5.38   ; duty, chain bench
xpoib  ib    ai    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpoi
xnoib  ib    ai    vss   vss  sky130_fd_pr__nfet_01v8 w=2.4   l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38   ps=5.38   ; as xnoi
xpoq   q     bqb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpoi
xnoq   q     bqb   vss   vss  sky130_fd_pr__nfet_01v8 w=2.4   l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38   ps=5.38   ; as xnoi
xpoqb  qb    bq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xpoi
xnoqb  qb    bq    vss   vss  sky130_fd_pr__nfet_01v8 w=2.4   l=0.15 nf=1 ad=0.696  as=0.696  pd=5.38   ps=5.38   ; as xnoi

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_xa   xa    vss 0.5f  ; stage link inside a latch, 3 um
cw_sa1  sa1   vss 0.2f  ; stack node, shared diffusion
cw_ai   ai    vss 1.5f  ; to the next latch and two inverters, 12 um
cw_sa2  sa2   vss 0.2f  ; as sa1
cw_xb   xb    vss 1f    ; stage link and the latch a precharge, 8 um
cw_sb1  sb1   vss 0.2f  ; as sa1
cw_bq   bq    vss 1.5f  ; as ai
cw_sb2  sb2   vss 0.2f  ; as sa1
cw_qbn  qbn   vss 1f    ; back to latch a, 8 um
cw_xc   xc    vss 0.5f  ; as xa
cw_sc1  sc1   vss 0.2f  ; as sa1
cw_aib  aib   vss 1.5f  ; as ai
cw_sc2  sc2   vss 0.2f  ; as sa1
cw_xd   xd    vss 1f    ; as xb
cw_sd1  sd1   vss 0.2f  ; as sa1
cw_bqb  bqb   vss 1.5f  ; as ai
cw_sd2  sd2   vss 0.2f  ; as sa1
cw_da   da    vss 1f    ; dummy output, as qbn
cw_dc   dc    vss 1f    ; as da
cw_dd   dd    vss 1f    ; as da
cw_dx   dx    vss 0.5f  ; dummy drain, 4 um
cw_i    i     vss 3f    ; to tap and phbuf, 25 um
cw_ib   ib    vss 3f    ; as i
cw_q    q     vss 3f    ; as i
cw_qb   qb    vss 3f    ; as i

.ends divq
