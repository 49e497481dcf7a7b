* ==============================================================================
* phdet.spice: averaging XOR phase-spacing detector
* ==============================================================================
* Lane a is the XOR of x_a and y_a, lane b that of x_b and y_b. With k the
* value of sel1 sel0 and p_k the k-th of p0 p90 p180 p270:
*   sel2 = 0, spacing: x_a = p_k, y_a = p_k+1, x_b = p_k+1, y_b = p_k+2
*   sel2 = 1, duty:    x_a = p_k, y_a = 0,     x_b = p_k+2, y_b = 0
* Each lane is averaged by two RC poles of about 5 ns, and a StrongARM latch
* clocked by clk compares them. dec is 1 when lane a averages higher than
* lane b with swap at 0, and when lane b does with swap at 1. The lanes swap
* ahead of the averages, so a decision with and without swap bounds the
* offset of the filters and the comparator. With clk held low the latch draws
* no static current.
*
* Duty mode compares the high time of p_k with that of p_k+2 through equal
* paths. It reads the duty cycle against 50% only as far as p_k+2 is the
* complement of p_k, and a duty error common to all four phases is not seen.
*
* Every XOR input takes a path of the same form: a four-way transmission-gate
* mux, an AOI22 gate and an inverter. The paths still differ in their loads
* and in the idle AOI branch of x_b, which follows m3_o. The phdet bench reads
* a lane offset of about 3 ps of spacing on the schematic, ahead of the swap,
* which therefore does not cancel it.

.subckt phdet vdd vss p0 p90 p180 p270 sel2 sel1 sel0 swap clk dec

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------
xs0n   sel0_b  sel0    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
xs0p   sel0_b  sel0    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
xs1n   sel1_b  sel1    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
xs1p   sel1_b  sel1    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
xs2n   sel2_b  sel2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
xs2p   sel2_b  sel2    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
xswn   swap_b  swap    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
xswp   swap_b  swap    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; static line, minimum
cw_s0b sel0_b  vss     3f                                                                                                    ; 20 um along the muxes
cw_s1b sel1_b  vss     3f                                                                                                    ; 20 um along the muxes
cw_s2b sel2_b  vss     2f                                                                                                    ; 15 um along the gates
cw_swb swap_b  vss     1f                                                                                                    ; local, under 10 um

* ------------------------------------------------------------------------------
* Muxes: m1 gives p_k, m2 p_k+1, m3 p_k+2
* ------------------------------------------------------------------------------
* Pass gates of 0.84 um keep the load on each phase to three small diffusions
* and the one path that is selected, and still pass 1.6 GHz at ss_125C_1v71,
* where minimum ones left about 1.1 V of swing into the gates.
xm1an  p0      sel0_b  m1_u    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; 2x minimum, passes 1.6 GHz at ss
xm1ap  p0      sel0    m1_u    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; 2x minimum, passes 1.6 GHz at ss
xm1bn  p90     sel0    m1_u    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm1bp  p90     sel0_b  m1_u    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm1cn  p180    sel0_b  m1_v    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm1cp  p180    sel0    m1_v    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm1dn  p270    sel0    m1_v    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm1dp  p270    sel0_b  m1_v    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm1en  m1_u    sel1_b  m1_o    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm1ep  m1_u    sel1    m1_o    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm1fn  m1_v    sel1    m1_o    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm1fp  m1_v    sel1_b  m1_o    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
cw_m1u m1_u    vss     0.5f                                                                                                  ; local, under 5 um
cw_m1v m1_v    vss     0.5f                                                                                                  ; local, under 5 um
cw_m1o m1_o    vss     1f                                                                                                    ; local, to two gates

xm2an  p90     sel0_b  m2_u    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2ap  p90     sel0    m2_u    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2bn  p180    sel0    m2_u    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2bp  p180    sel0_b  m2_u    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2cn  p270    sel0_b  m2_v    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2cp  p270    sel0    m2_v    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2dn  p0      sel0    m2_v    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2dp  p0      sel0_b  m2_v    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2en  m2_u    sel1_b  m2_o    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2ep  m2_u    sel1    m2_o    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2fn  m2_v    sel1    m2_o    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm2fp  m2_v    sel1_b  m2_o    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
cw_m2u m2_u    vss     0.5f                                                                                                  ; local, under 5 um
cw_m2v m2_v    vss     0.5f                                                                                                  ; local, under 5 um
cw_m2o m2_o    vss     1f                                                                                                    ; local, to two gates

xm3an  p180    sel0_b  m3_u    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3ap  p180    sel0    m3_u    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3bn  p270    sel0    m3_u    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3bp  p270    sel0_b  m3_u    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3cn  p0      sel0_b  m3_v    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3cp  p0      sel0    m3_v    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3dn  p90     sel0    m3_v    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3dp  p90     sel0_b  m3_v    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3en  m3_u    sel1_b  m3_o    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3ep  m3_u    sel1    m3_o    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3fn  m3_v    sel1    m3_o    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
xm3fp  m3_v    sel1_b  m3_o    vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xm1an
cw_m3u m3_u    vss     0.5f                                                                                                  ; local, under 5 um
cw_m3v m3_v    vss     0.5f                                                                                                  ; local, under 5 um
cw_m3o m3_o    vss     1f                                                                                                    ; local, to two gates

* ------------------------------------------------------------------------------
* Input gates: AOI22 then inverter on every XOR input
* ------------------------------------------------------------------------------
* Gate g_n = not(a and ea or b and eb). The unused branch of x_a, y_a and y_b
* has its nfets off and one of its two pfets on in either mode, as x_b has in
* spacing mode. m1_o drives a dummy gate so that all three mux outputs carry
* two gate loads.
xaxn1  xa_n    m1_o    xa_s1   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; stack of two, 1.5x minimum
xaxn2  xa_s1   vdd     vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; enable tied high
xaxn3  xa_n    vss     xa_s2   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; branch tied off
xaxn4  xa_s2   vss     vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; branch tied off
xaxp1  xa_t    m1_o    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; stack of two, 1.5x the nfet
xaxp2  xa_t    vdd     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; enable tied high, off
xaxp3  xa_n    sel2    xa_t    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; one of the pair on
xaxp4  xa_n    sel2_b  xa_t    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; one of the pair on
xaxin  xa      xa_n    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; drives one pass gate pair
xaxip  xa      xa_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; ratio 2

xayn1  ya_n    m2_o    ya_s1   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xayn2  ya_s1   sel2_b  vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xayn3  ya_n    vss     ya_s2   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; branch tied off
xayn4  ya_s2   vss     vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; branch tied off
xayp1  ya_t    m2_o    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as x_a
xayp2  ya_t    sel2_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as x_a
xayp3  ya_n    sel2    ya_t    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; one of the pair on
xayp4  ya_n    sel2_b  ya_t    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; one of the pair on
xayin  ya      ya_n    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xayip  ya      ya_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as x_a

xbxn1  xb_n    m2_o    xb_s1   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xbxn2  xb_s1   sel2_b  vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xbxn3  xb_n    m3_o    xb_s2   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xbxn4  xb_s2   sel2    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xbxp1  xb_t    m2_o    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as x_a
xbxp2  xb_t    sel2_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as x_a
xbxp3  xb_n    m3_o    xb_t    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as x_a
xbxp4  xb_n    sel2    xb_t    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as x_a
xbxin  xb      xb_n    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xbxip  xb      xb_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as x_a

xbyn1  yb_n    m3_o    yb_s1   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xbyn2  yb_s1   sel2_b  vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xbyn3  yb_n    vss     yb_s2   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; branch tied off
xbyn4  yb_s2   vss     vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; branch tied off
xbyp1  yb_t    m3_o    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as x_a
xbyp2  yb_t    sel2_b  vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as x_a
xbyp3  yb_n    sel2    yb_t    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; one of the pair on
xbyp4  yb_n    sel2_b  yb_t    vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; one of the pair on
xbyin  yb      yb_n    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as x_a
xbyip  yb      yb_n    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as x_a

xdmn   vss     m1_o    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; dummy load, as one gate input
xdmp   vdd     m1_o    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; dummy load, as one gate input

cw_xan xa_n    vss     1f                                                                                                    ; local, under 10 um
cw_yan ya_n    vss     1f                                                                                                    ; local, under 10 um
cw_xbn xb_n    vss     1f                                                                                                    ; local, under 10 um
cw_ybn yb_n    vss     1f                                                                                                    ; local, under 10 um
cw_xa  xa      vss     1f                                                                                                    ; local, under 10 um
cw_ya  ya      vss     1f                                                                                                    ; local, under 10 um
cw_xb  xb      vss     1f                                                                                                    ; local, under 10 um
cw_yb  yb      vss     1f                                                                                                    ; local, under 10 um

* ------------------------------------------------------------------------------
* XOR lanes
* ------------------------------------------------------------------------------
* lane = y ? not x : x through two pass gates, then an inverter, so each
* lane output is the XNOR.
xoa1n  xa      ya_n    xor_a   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; passes x while y is 0
xoa1p  xa      ya      xor_a   vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as the nfet
xoa2n  xa_n    ya      xor_a   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; passes not x while y is 1
xoa2p  xa_n    ya_n    xor_a   vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as the nfet
xoain  lane_a  xor_a   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; drives the swap pass gates
xoaip  lane_a  xor_a   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; ratio 2
xob1n  xb      yb_n    xor_b   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as lane a
xob1p  xb      yb      xor_b   vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as lane a
xob2n  xb_n    yb      xor_b   vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as lane a
xob2p  xb_n    yb_n    xor_b   vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as lane a
xobin  lane_b  xor_b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as lane a
xobip  lane_b  xor_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as lane a
cw_xra xor_a   vss     0.5f                                                                                                  ; local, under 5 um
cw_xrb xor_b   vss     0.5f                                                                                                  ; local, under 5 um
cw_lna lane_a  vss     1f                                                                                                    ; local, under 10 um
cw_lnb lane_b  vss     1f                                                                                                    ; local, under 10 um

* ------------------------------------------------------------------------------
* Swap
* ------------------------------------------------------------------------------
* Lanes carry XNOR, so with swap at 0 the comparator's side a takes lane b.
xwa1n  lane_b  swap_b  side_a  vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; 10 kOhm, under 1/5 of the first resistor
xwa1p  lane_b  swap    side_a  vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as the nfet
xwa2n  lane_a  swap    side_a  vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xwa1n
xwa2p  lane_a  swap_b  side_a  vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xwa1n
xwb1n  lane_a  swap_b  side_b  vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xwa1n
xwb1p  lane_a  swap    side_b  vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xwa1n
xwb2n  lane_b  swap    side_b  vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xwa1n
xwb2p  lane_b  swap_b  side_b  vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xwa1n
cw_sda side_a  vss     1f                                                                                                    ; local, under 10 um
cw_sdb side_b  vss     1f                                                                                                    ; local, under 10 um

* ------------------------------------------------------------------------------
* Averages, two poles of about 5 ns
* ------------------------------------------------------------------------------
* 7.5 um of xhigh poly is about 50 kOhm and 7 x 7 um of MIM about 100 fF. The
* second capacitor is smaller because the comparator gates add about 30 fF.
xra1   side_a  avg_a1  vss  sky130_fd_pr__res_xhigh_po_0p35 l=7.5                                                           ; 50 kOhm, 5 ns with 100 fF
xca1   avg_a1  vss     sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                                    ; 100 fF
xra2   avg_a1  avg_a   vss  sky130_fd_pr__res_xhigh_po_0p35 l=7.5                                                           ; 50 kOhm
xca2   avg_a   vss     sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                                    ; 72 fF and the gates, 5 ns
xrb1   side_b  avg_b1  vss  sky130_fd_pr__res_xhigh_po_0p35 l=7.5                                                           ; as side a
xcb1   avg_b1  vss     sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                                    ; as side a
xrb2   avg_b1  avg_b   vss  sky130_fd_pr__res_xhigh_po_0p35 l=7.5                                                           ; as side a
xcb2   avg_b   vss     sky130_fd_pr__cap_mim_m3_1 w=6 l=6                                                                    ; as side a
cw_aa1 avg_a1  vss     1f                                                                                                    ; local, under 10 um
cw_ab1 avg_b1  vss     1f                                                                                                    ; local, under 10 um
cw_aa  avg_a   vss     1f                                                                                                    ; local, under 10 um
cw_ab  avg_b   vss     1f                                                                                                    ; local, under 10 um

* ------------------------------------------------------------------------------
* StrongARM comparator
* ------------------------------------------------------------------------------
* The input pair is 4 um by 1 um to hold its offset to a few millivolts.
* out_a falls when avg_a is above avg_b.
xtail  tail    clk     vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; tail, half the pair
xina   node_a  avg_a   tail    vss  sky130_fd_pr__nfet_01v8 w=4     l=1    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 4 um2 of gate for offset
xinb   node_b  avg_b   tail    vss  sky130_fd_pr__nfet_01v8 w=4     l=1    nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xina
xlna   out_a   out_b   node_a  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; regeneration
xlnb   out_b   out_a   node_b  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xlna
xlpa   out_a   out_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; regeneration, equal to the nfet
xlpb   out_b   out_a   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xlpa
xpoa   out_a   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; precharge, minimum
xpob   out_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xpoa
xpna   node_a  clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xpoa
xpnb   node_b  clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xpoa
cw_oa  out_a   vss     1f                                                                                                    ; local, under 10 um
cw_ob  out_b   vss     1f                                                                                                    ; local, under 10 um
cw_na  node_a  vss     0.5f                                                                                                  ; local, under 5 um
cw_nb  node_b  vss     0.5f                                                                                                  ; local, under 5 um
cw_tl  tail    vss     0.5f                                                                                                  ; local, under 5 um

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------
xsn1   dec     out_a   sr_a    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; nand stack, 15 fF of output
xsn2   sr_a    dec_b   vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; nand stack
xsp1   dec     out_a   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as the nfet
xsp2   dec     dec_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as the nfet
xsn3   dec_b   out_b   sr_b    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; mirrors xsn1, equal latch loads
xsn4   sr_b    dec     vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xsn2
xsp3   dec_b   out_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xsp1
xsp4   dec_b   dec     vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xsp1
cw_db  dec_b   vss     0.5f                                                                                                  ; local, under 5 um
cw_dec dec     vss     10f                                                                                                   ; 70 um to the logic

.ends
