* ==============================================================================
* phdet.spice: averaging XOR phase-spacing detector
* ==============================================================================
* With k the value of sel1 sel0 and p_k the k-th of p0 p90 p180 p270, the muxes
* give m1 = p_k, m2 = p_k+1 and m3 = p_k+2. Lane a is the XOR of m1 and y, lane
* b that of y and m3, where y is m2 in spacing mode (sel2 = 0) and 0 in duty
* mode (sel2 = 1):
*   spacing: lane a = p_k xor p_k+1, lane b = p_k+1 xor p_k+2
*   duty:    lane a = p_k,           lane b = p_k+2
* Each lane is averaged by two RC poles of about 5 ns, and a StrongARM latch
* clocked by clk compares them. dec is 1 when lane a averages higher than lane
* b with swap at 0, and when lane b does with swap at 1.
*
* swap exchanges m1 and m3 at the second mux level, so every stage from there
* to the comparator changes lanes, and a decision with and without swap bounds
* their offsets together.
*
* Duty mode compares the high time of p_k with that of p_k+2. It reads the
* duty cycle against 50% only as far as p_k+2 is the complement of p_k, so a
* duty error common to all four phases is not seen. Spacing mode reads the
* rising and the falling gap together, so it sees a skew of both edges of a
* phase but not a duty error alone.

.subckt phdet vdd vss p0 p90 p180 p270 sel2 sel1 sel0 swap clk dec

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------
* c = sel1 xor swap steers the second level of m1 and m3.
xs0n   sel0_b  sel0    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
xs0p   sel0_b  sel0    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
xs1n   sel1_b  sel1    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xs0n
xs1p   sel1_b  sel1    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xs0p
xs2n   sel2_b  sel2    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xs0n
xs2p   sel2_b  sel2    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xs0p
xswn   swap_b  swap    vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xs0n
xswp   swap_b  swap    vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xs0p
xcan   sel1    swap_b  c       vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; passes sel1 while swap is 0, static
xcap   sel1    swap    c       vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as the nfet
xcbn   sel1_b  swap    c       vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; passes sel1_b while swap is 1, static
xcbp   sel1_b  swap_b  c       vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as the nfet
xcin   c_b     c       vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xs0n
xcip   c_b     c       vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xs0p
cw_s0b sel0_b  vss     3f                                                                                                       ; 20 um along the muxes
cw_s1b sel1_b  vss     2f                                                                                                       ; 15 um to the m2 mux
cw_s2b sel2_b  vss     1f                                                                                                       ; local, under 10 um
cw_swb swap_b  vss     1f                                                                                                       ; local, under 10 um
cw_c   c       vss     2f                                                                                                       ; 15 um to the crossbar
cw_cb  c_b     vss     2f                                                                                                       ; 15 um to the crossbar

* ------------------------------------------------------------------------------
* Muxes
* ------------------------------------------------------------------------------
* u and v are p0 and p180 while sel0 is 0, and p90 and p270 while it is 1. c
* orders them into m1 and m3, and m2 has its own tree. Gates are 1 um because
* each mux output passes two of them.
xuan   p0      sel0_b  u       vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; u = p0 while sel0 is 0
xuap   p0      sel0    u       vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
xubn   p90     sel0    u       vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; u = p90 while sel0 is 1
xubp   p90     sel0_b  u       vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
xvan   p180    sel0_b  v       vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xua
xvap   p180    sel0    v       vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
xvbn   p270    sel0    v       vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xub
xvbp   p270    sel0_b  v       vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet

x1un   u       c_b     m1      vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; m1 = u while c is 0
x1up   u       c       m1      vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
x1vn   v       c       m1      vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; m1 = v while c is 1
x1vp   v       c_b     m1      vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
x3vn   v       c_b     m3      vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; m3 = v while c is 0
x3vp   v       c       m3      vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
x3un   u       c       m3      vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; m3 = u while c is 1
x3up   u       c_b     m3      vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet

xwan   p90     sel0_b  w       vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; w = p90 while sel0 is 0
xwap   p90     sel0    w       vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
xwbn   p180    sel0    w       vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; w = p180 while sel0 is 1
xwbp   p180    sel0_b  w       vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
xzan   p270    sel0_b  z       vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xwa
xzap   p270    sel0    z       vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
xzbn   p0      sel0    z       vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xwb
xzbp   p0      sel0_b  z       vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
x2wn   w       sel1_b  m2      vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; m2 = w while sel1 is 0
x2wp   w       sel1    m2      vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
x2zn   z       sel1    m2      vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; m2 = z while sel1 is 1
x2zp   z       sel1_b  m2      vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as the nfet
cw_u   u       vss     1f                                                                                                       ; local, to two gates of the crossbar
cw_v   v       vss     1f                                                                                                       ; local, to two gates of the crossbar
cw_w   w       vss     0.5f                                                                                                     ; local, under 5 um
cw_z   z       vss     0.5f                                                                                                     ; local, under 5 um
cw_m1  m1      vss     1f                                                                                                       ; local, to its nand
cw_m2  m2      vss     1f                                                                                                       ; local, to its nand
cw_m3  m3      vss     1f                                                                                                       ; local, to its nand

* ------------------------------------------------------------------------------
* XOR lanes
* ------------------------------------------------------------------------------
* Each mux output takes the same nand and inverter, so that its true and
* complement reach the lanes after the same delay. n1 = nand(m1, vdd),
* y_b = nand(m2, sel2_b) and n3 = nand(m3, vdd), and x1, y and x3 are their
* complements. Lane a is steered by x1 and passes y or y_b, lane b is steered
* by y and passes x3 or n3. In spacing mode the steering and passing delays of
* the two lanes then enter with the same sign and largely cancel. In duty mode
* y is static, so lane a follows the steering of n1 and x1 while lane b passes
* x3, and the two lanes differ by an offset that swap does not exchange.
xf1n1  n1      m1      f1_x    vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; nand stack, 1.5x minimum, two lane devices
xf1n2  f1_x    vdd     vss     vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; nand stack
xf1p1  n1      m1      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; ratio 1 for the stack
xf1p2  n1      vdd     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xf1p1
xf1in  x1      n1      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; two lane devices, minimum
xf1ip  x1      n1      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; ratio 2
xf2n1  y_b     m2      f2_x    vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xf1n1
xf2n2  f2_x    sel2_b  vss     vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; nand stack
xf2p1  y_b     m2      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; ratio 1 for the stack
xf2p2  y_b     sel2_b  vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xf2p1
xf2in  y       y_b     vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; two lane devices, minimum
xf2ip  y       y_b     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; ratio 2
xf3n1  n3      m3      f3_x    vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xf1n1
xf3n2  f3_x    vdd     vss     vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; nand stack
xf3p1  n3      m3      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; ratio 1 for the stack
xf3p2  n3      vdd     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xf3p1
xf3in  x3      n3      vss     vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; two lane devices, minimum
xf3ip  x3      n3      vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; ratio 2
xlan   y       n1      lane_a  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; passes y while m1 is 0
xlap   y       x1      lane_a  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as the nfet
xlbn   y_b     x1      lane_a  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; passes y_b while m1 is 1
xlbp   y_b     n1      lane_a  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as the nfet
xman   x3      y_b     lane_b  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; passes x3 while m2 is 0
xmap   x3      y       lane_b  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as the nfet
xmbn   n3      y       lane_b  vss  sky130_fd_pr__nfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; passes n3 while m2 is 1
xmbp   n3      y_b     lane_b  vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as the nfet
cw_f1x f1_x    vss     0.2f                                                                                                     ; local strap
cw_f2x f2_x    vss     0.2f                                                                                                     ; local strap
cw_f3x f3_x    vss     0.2f                                                                                                     ; local strap
cw_n1  n1      vss     0.5f                                                                                                     ; local, under 5 um
cw_x1  x1      vss     0.5f                                                                                                     ; local, under 5 um
cw_yb  y_b     vss     0.5f                                                                                                     ; local, under 5 um
cw_y   y       vss     0.5f                                                                                                     ; local, under 5 um
cw_n3  n3      vss     0.5f                                                                                                     ; local, under 5 um
cw_x3  x3      vss     0.5f                                                                                                     ; local, under 5 um
cw_lna lane_a  vss     1f                                                                                                       ; local, to the first resistor
cw_lnb lane_b  vss     1f                                                                                                       ; local, to the first resistor

* ------------------------------------------------------------------------------
* Averages, two poles of about 5 ns
* ------------------------------------------------------------------------------
* 7.5 um of xhigh poly is about 50 kOhm and 7 x 7 um of MIM about 100 fF. The
* second capacitor is smaller because the comparator gates add about 30 fF.
xra1   lane_a  avg_a1  vss  sky130_fd_pr__res_xhigh_po_0p35 l=7.5                                                             ; 50 kOhm, 5 ns with 100 fF
xca1   avg_a1  vss     sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                                      ; 100 fF
xra2   avg_a1  avg_a   vss  sky130_fd_pr__res_xhigh_po_0p35 l=7.5                                                             ; 50 kOhm
xca2   avg_a   vss     sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                                      ; 72 fF and the gates, 5 ns
xrb1   lane_b  avg_b1  vss  sky130_fd_pr__res_xhigh_po_0p35 l=7.5                                                             ; as lane a
xcb1   avg_b1  vss     sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                                      ; as lane a
xrb2   avg_b1  avg_b   vss  sky130_fd_pr__res_xhigh_po_0p35 l=7.5                                                             ; as lane a
xcb2   avg_b   vss     sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                                      ; as lane a
cw_aa1 avg_a1  vss     1f                                                                                                       ; local, under 10 um
cw_ab1 avg_b1  vss     1f                                                                                                       ; local, under 10 um
cw_aa  avg_a   vss     1f                                                                                                       ; local, under 10 um
cw_ab  avg_b   vss     1f                                                                                                       ; local, under 10 um

* ------------------------------------------------------------------------------
* StrongARM comparator
* ------------------------------------------------------------------------------
* The input pair is 4 um by 1 um to hold its offset to a few millivolts.
* out_a falls when avg_a is above avg_b. While clk is low the outputs are
* precharged and node_a and node_b follow through the latch nfets, and the
* comparator draws no static current.
xtail  tail    clk     vss     vss  sky130_fd_pr__nfet_01v8     w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; tail, half the pair
xina   node_a  avg_a   tail    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=1    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; LVT for a common mode down to 0.6 V, 4 um2 of gate for offset
xinb   node_b  avg_b   tail    vss  sky130_fd_pr__nfet_01v8_lvt w=4     l=1    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xina
xlna   out_a   out_b   node_a  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; regeneration
xlnb   out_b   out_a   node_b  vss  sky130_fd_pr__nfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xlna
xlpa   out_a   out_b   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; regeneration, equal to the nfet
xlpb   out_b   out_a   vdd     vdd  sky130_fd_pr__pfet_01v8     w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xlpa
xpoa   out_a   clk     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; precharge, minimum
xpob   out_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xpoa
cw_oa  out_a   vss     1f                                                                                                       ; local, under 10 um
cw_ob  out_b   vss     1f                                                                                                       ; local, under 10 um
cw_na  node_a  vss     0.5f                                                                                                     ; local, under 5 um
cw_nb  node_b  vss     0.5f                                                                                                     ; local, under 5 um
cw_tl  tail    vss     0.5f                                                                                                     ; local, under 5 um

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------
xsn1   dec     out_a   sr_a    vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; nand stack, 15 fF of output
xsn2   sr_a    dec_b   vss     vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; nand stack
xsp1   dec     out_a   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as the nfet
xsp2   dec     dec_b   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as the nfet
xsn3   dec_b   out_b   sr_b    vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; mirrors xsn1, equal latch loads
xsn4   sr_b    dec     vss     vss  sky130_fd_pr__nfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xsn2
xsp3   dec_b   out_b   vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xsp1
xsp4   dec_b   dec     vdd     vdd  sky130_fd_pr__pfet_01v8     w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xsp1
cw_db  dec_b   vss     0.5f                                                                                                     ; local, under 5 um
cw_dec dec     vss     10f                                                                                                      ; 70 um to the logic

.ends
