* ==============================================================================
* div16.spice: Johnson divide-by-16 with reference restart
* ==============================================================================
* Eight static master-slave stages j0 to j7 shift on the rising clk edge, and
* j0 takes the complement of j7, so fb repeats every 16 clk cycles at 50% duty.
* Stage j5 takes the majority of j4, j0 and j5, which leaves the 16 legal states
* unchanged and leads every illegal state into them within 13 cycles.
*
* Restart: r1 samples refo while arm is high, and r2 delays r1 by one cycle.
* The pulse restart = r1 and not r2 lasts from the clk edge that sampled refo
* to the next one. It forces the masters of j0 to j7 to 0011 1111 (j0 first),
* which they hold through that next edge. fb therefore goes high at once, falls
* on the 8th clk edge and rises on the 16th, counting the edge that sampled
* refo as the first. arm must rise while refo is low, since r1 samples refo and
* arm together.

* Each stage is a transmission-gate master (open while clk is low) and slave
* (open while clk is high), each held by a clocked inverter. Net names in a
* stage: _m master node, _mb master output, _s slave node, the s port its
* output, _hn _hp _kn _kp the stacks of the master and slave holders, _x the
* stack of a two-input master gate. Stack midpoints are shared diffusion and
* carry no wire capacitance.

.subckt div16 vdd vss clk refo arm fb fbb s7 s6 s5 s4 s3 s2 s1 s0

* ------------------------------------------------------------------------------
* Clock drivers
* ------------------------------------------------------------------------------
* ckp takes two inverters from clk and ckn one, sized so that both arrive
* together. A skew between them lets the master open before the slave closes,
* and the stage then copies its input half a cycle early.
xcan   clk_b   clk     vss     vss  sky130_fd_pr__nfet_01v8 w=1.5   l=0.15 nf=1 ad=0.435  as=0.435  pd=3.58   ps=3.58   ; fanout 3 into xcb
xcap   clk_b   clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; ratio 2 for equal edges
xcbn   ckp     clk_b   vss     vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; 55 fF of ckp at fanout 3
xcbp   ckp     clk_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=1 ad=2.32   as=2.32   pd=16.58  ps=16.58  ; ratio 2
xccn   ckn     clk     vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; fanout 5, delay of xca and xcb together
xccp   ckn     clk     vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; ratio 2
cw_clb clk_b   vss     1f                                                                                                    ; local, under 10 um
cw_ckn ckn     vss     10f                                                                                                   ; 70 um spine past 10 stages
cw_ckp ckp     vss     10f                                                                                                   ; 70 um spine past 10 stages

* ------------------------------------------------------------------------------
* Reference synchroniser r1, d = refo gated by arm
* ------------------------------------------------------------------------------
xr1mpn refo    ckn     r1_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; minimum pass gate
xr1mpp refo    ckp     r1_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; minimum pass gate
xr1mgn r1_mb   r1_m    r1_x    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; nand stack, 2x minimum
xr1mhn r1_x    arm     vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; nand stack, 2x minimum
xr1mgp r1_mb   r1_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; sets the slave node within 200 ps at ss
xr1mhp r1_mb   arm     vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as xr1mgp
xr1hp1 r1_hp   r1_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr1hp2 r1_m    ckn     r1_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr1hn2 r1_m    ckp     r1_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr1hn1 r1_hn   r1_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr1spn r1_mb   ckp     r1_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; slave pass gate, drives the slave node
xr1spp r1_mb   ckn     r1_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; slave pass gate, drives the slave node
xr1sin r1_q    r1_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; drives r2 only
xr1sip r1_q    r1_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; ratio 2
xr1kp1 r1_kp   r1_q    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr1kp2 r1_s    ckp     r1_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr1kn2 r1_s    ckn     r1_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr1kn1 r1_kn   r1_q    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
cw_r1m r1_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_r1b r1_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_r1s r1_s    vss     1f                                                                                                    ; local, to the restart gate
cw_r1q r1_q    vss     1f                                                                                                    ; local, to r2

* ------------------------------------------------------------------------------
* Reference synchroniser r2, d = r1
* ------------------------------------------------------------------------------
xr2mpn r1_q    ckn     r2_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xr2mpp r1_q    ckp     r2_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xr2mgn r2_mb   r2_m    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; drives the slave node
xr2mgp r2_mb   r2_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; ratio 2
xr2hp1 r2_hp   r2_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr2hp2 r2_m    ckn     r2_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr2hn2 r2_m    ckp     r2_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr2hn1 r2_hn   r2_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr2spn r2_mb   ckp     r2_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xr2spp r2_mb   ckn     r2_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xr2sin r2_q    r2_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; drives the restart gate only
xr2sip r2_q    r2_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; ratio 2
xr2kp1 r2_kp   r2_q    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr2kp2 r2_s    ckp     r2_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr2kn2 r2_s    ckn     r2_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xr2kn1 r2_kn   r2_q    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
cw_r2m r2_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_r2b r2_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_r2s r2_s    vss     0.5f                                                                                                  ; local, under 5 um
cw_r2q r2_q    vss     1f                                                                                                    ; local, to the restart gate

* ------------------------------------------------------------------------------
* Restart pulse
* ------------------------------------------------------------------------------
* restart = nor(r1_s, r2_q) carries 6 nor inputs and the inverter, about 12 fF
* of gate and 8 fF of wire.
xrsn1  restart r1_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; fanout 7, edge under 100 ps at ss
xrsn2  restart r2_q    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xrsn1
xrsp1  rs_x    r1_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; stack of two, 2x the nfet
xrsp2  restart r2_q    rs_x    vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; stack of two, 2x the nfet
xrbn   restart_b restart vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; two nand inputs, minimum
xrbp   restart_b restart vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; ratio 2
cw_rs  restart vss     8f                                                                                                    ; 50 um along j2 to j7
cw_rb  restart_b vss   3f                                                                                                    ; 20 um to j0 and j1

* ------------------------------------------------------------------------------
* Stage j0, d = not s7, restart to 0
* ------------------------------------------------------------------------------
xj0mpn j0_d    ckn     j0_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj0mpp j0_d    ckp     j0_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj0mgn j0_mb   j0_m    j0_x    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as r1
xj0mrn j0_x    restart_b vss   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as r1
xj0mgp j0_mb   j0_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as r1
xj0mrp j0_mb   restart_b vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as r1
xj0hp1 j0_hp   j0_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xj0hp2 j0_m    ckn     j0_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xj0hn2 j0_m    ckp     j0_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xj0hn1 j0_hn   j0_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xj0spn j0_mb   ckp     j0_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj0spp j0_mb   ckn     j0_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj0sin s0      j0_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; port, next stage and 10 fF of wire
xj0sip s0      j0_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; ratio 1.5
xj0kp1 j0_kp   s0      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xj0kp2 j0_s    ckp     j0_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xj0kn2 j0_s    ckn     j0_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
xj0kn1 j0_kn   s0      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; holder, minimum
cw_j0m j0_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_j0b j0_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_j0s j0_s    vss     1f                                                                                                    ; local, to the majority gate
cw_s0  s0      vss     10f                                                                                                   ; 70 um to the logic

* ------------------------------------------------------------------------------
* Stage j1, d = s0, restart to 0
* ------------------------------------------------------------------------------
xj1mpn s0      ckn     j1_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj1mpp s0      ckp     j1_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj1mgn j1_mb   j1_m    j1_x    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as r1
xj1mrn j1_x    restart_b vss   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as r1
xj1mgp j1_mb   j1_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as r1
xj1mrp j1_mb   restart_b vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as r1
xj1hp1 j1_hp   j1_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj1hp2 j1_m    ckn     j1_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj1hn2 j1_m    ckp     j1_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj1hn1 j1_hn   j1_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj1spn j1_mb   ckp     j1_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj1spp j1_mb   ckn     j1_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj1sin s1      j1_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as j0
xj1sip s1      j1_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as j0
xj1kp1 j1_kp   s1      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj1kp2 j1_s    ckp     j1_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj1kn2 j1_s    ckn     j1_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj1kn1 j1_kn   s1      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
cw_j1m j1_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_j1b j1_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_j1s j1_s    vss     0.5f                                                                                                  ; local, under 5 um
cw_s1  s1      vss     10f                                                                                                   ; 70 um to the logic

* ------------------------------------------------------------------------------
* Stages j2 to j7, restart to 1
* ------------------------------------------------------------------------------
* The master gate is nor(m, restart), so the pfet stack is 2x the nfet.
xj2mpn s1      ckn     j2_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj2mpp s1      ckp     j2_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj2mgn j2_mb   j2_m    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; nor, drives the slave node
xj2mrn j2_mb   restart vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xj2mgn
xj2mgp j2_x    j2_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; nor stack, as the nand pfet in series
xj2mrp j2_mb   restart j2_x    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as xj2mgp
xj2hp1 j2_hp   j2_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj2hp2 j2_m    ckn     j2_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj2hn2 j2_m    ckp     j2_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj2hn1 j2_hn   j2_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj2spn j2_mb   ckp     j2_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj2spp j2_mb   ckn     j2_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj2sin s2      j2_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as j0
xj2sip s2      j2_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as j0
xj2kp1 j2_kp   s2      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj2kp2 j2_s    ckp     j2_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj2kn2 j2_s    ckn     j2_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
xj2kn1 j2_kn   s2      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j0
cw_j2m j2_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_j2b j2_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_j2s j2_s    vss     0.5f                                                                                                  ; local, under 5 um
cw_s2  s2      vss     10f                                                                                                   ; 70 um to the logic

xj3mpn s2      ckn     j3_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj3mpp s2      ckp     j3_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj3mgn j3_mb   j3_m    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj3mrn j3_mb   restart vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj3mgp j3_x    j3_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj3mrp j3_mb   restart j3_x    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj3hp1 j3_hp   j3_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj3hp2 j3_m    ckn     j3_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj3hn2 j3_m    ckp     j3_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj3hn1 j3_hn   j3_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj3spn j3_mb   ckp     j3_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj3spp j3_mb   ckn     j3_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj3sin s3      j3_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as j0
xj3sip s3      j3_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as j0
xj3kp1 j3_kp   s3      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj3kp2 j3_s    ckp     j3_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj3kn2 j3_s    ckn     j3_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj3kn1 j3_kn   s3      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
cw_j3m j3_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_j3b j3_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_j3s j3_s    vss     0.5f                                                                                                  ; local, under 5 um
cw_s3  s3      vss     10f                                                                                                   ; 70 um to the logic

xj4mpn s3      ckn     j4_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj4mpp s3      ckp     j4_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj4mgn j4_mb   j4_m    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj4mrn j4_mb   restart vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj4mgp j4_x    j4_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj4mrp j4_mb   restart j4_x    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj4hp1 j4_hp   j4_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj4hp2 j4_m    ckn     j4_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj4hn2 j4_m    ckp     j4_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj4hn1 j4_hn   j4_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj4spn j4_mb   ckp     j4_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj4spp j4_mb   ckn     j4_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj4sin s4      j4_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as j0
xj4sip s4      j4_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as j0
xj4kp1 j4_kp   s4      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj4kp2 j4_s    ckp     j4_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj4kn2 j4_s    ckn     j4_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj4kn1 j4_kn   s4      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
cw_j4m j4_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_j4b j4_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_j4s j4_s    vss     1f                                                                                                    ; local, to the majority gate
cw_s4  s4      vss     10f                                                                                                   ; 70 um to the logic

* j5 takes the majority gate's output, which comes inverted from the slave
* nodes of j4, j0 and j5.
xj5mpn j5_d    ckn     j5_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj5mpp j5_d    ckp     j5_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj5mgn j5_mb   j5_m    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj5mrn j5_mb   restart vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj5mgp j5_x    j5_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj5mrp j5_mb   restart j5_x    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj5hp1 j5_hp   j5_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj5hp2 j5_m    ckn     j5_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj5hn2 j5_m    ckp     j5_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj5hn1 j5_hn   j5_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj5spn j5_mb   ckp     j5_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj5spp j5_mb   ckn     j5_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj5sin s5      j5_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as j0
xj5sip s5      j5_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as j0
xj5kp1 j5_kp   s5      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj5kp2 j5_s    ckp     j5_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj5kn2 j5_s    ckn     j5_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj5kn1 j5_kn   s5      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
cw_j5m j5_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_j5b j5_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_j5s j5_s    vss     1f                                                                                                    ; local, to the majority gate
cw_s5  s5      vss     10f                                                                                                   ; 70 um to the logic

xj6mpn s5      ckn     j6_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj6mpp s5      ckp     j6_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj6mgn j6_mb   j6_m    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj6mrn j6_mb   restart vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj6mgp j6_x    j6_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj6mrp j6_mb   restart j6_x    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj6hp1 j6_hp   j6_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj6hp2 j6_m    ckn     j6_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj6hn2 j6_m    ckp     j6_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj6hn1 j6_hn   j6_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj6spn j6_mb   ckp     j6_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj6spp j6_mb   ckn     j6_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj6sin s6      j6_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as j0
xj6sip s6      j6_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as j0
xj6kp1 j6_kp   s6      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj6kp2 j6_s    ckp     j6_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj6kn2 j6_s    ckn     j6_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj6kn1 j6_kn   s6      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
cw_j6m j6_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_j6b j6_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_j6s j6_s    vss     0.5f                                                                                                  ; local, under 5 um
cw_s6  s6      vss     10f                                                                                                   ; 70 um to the logic

xj7mpn s6      ckn     j7_m    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj7mpp s6      ckp     j7_m    vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as r1
xj7mgn j7_mb   j7_m    vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj7mrn j7_mb   restart vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as j2
xj7mgp j7_x    j7_m    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj7mrp j7_mb   restart j7_x    vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as j2
xj7hp1 j7_hp   j7_mb   vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj7hp2 j7_m    ckn     j7_hp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj7hn2 j7_m    ckp     j7_hn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj7hn1 j7_hn   j7_mb   vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj7spn j7_mb   ckp     j7_s    vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj7spp j7_mb   ckn     j7_s    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as r1
xj7sin s7      j7_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as j0
xj7sip s7      j7_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; as j0
xj7kp1 j7_kp   s7      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj7kp2 j7_s    ckp     j7_kp   vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj7kn2 j7_s    ckn     j7_kn   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
xj7kn1 j7_kn   s7      vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as j2
cw_j7m j7_m    vss     0.5f                                                                                                  ; local, under 5 um
cw_j7b j7_mb   vss     0.5f                                                                                                  ; local, under 5 um
cw_j7s j7_s    vss     1f                                                                                                    ; local, to the fb driver
cw_s7  s7      vss     10f                                                                                                   ; 70 um to the logic

* ------------------------------------------------------------------------------
* Inverter into j0
* ------------------------------------------------------------------------------
* j0 takes its own inverter rather than fbb, whose wire to the detector made
* the path from j7 to j0 miss its setup time at ss_125C_1v71.
xj0dn  j0_d    s7      vss     vss  sky130_fd_pr__nfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; one pass gate pair, local
xj0dp  j0_d    s7      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.3   l=0.15 nf=1 ad=0.377  as=0.377  pd=3.18   ps=3.18   ; ratio 2
cw_j0d j0_d    vss     0.5f                                                                                                  ; local, under 5 um

* ------------------------------------------------------------------------------
* Majority gate into j5
* ------------------------------------------------------------------------------
* j5_d = not maj(j4_s, j0_s, j5_s) = maj(s4, s0, s5), from the slave nodes.
xmjn1  j5_d    j4_s    mj_a    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; stack of two, light load on the slave nodes
xmjn2  mj_a    j0_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xmjn1
xmjn3  j5_d    j5_s    mj_b    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xmjn1
xmjn4  mj_b    j4_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xmjn1
xmjn5  mj_b    j0_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xmjn1
xmjp1  j5_d    j4_s    mj_c    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; stack of two, 1.5x the nfet
xmjp2  mj_c    j0_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xmjp1
xmjp3  j5_d    j5_s    mj_e    vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xmjp1
xmjp4  mj_e    j4_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xmjp1
xmjp5  mj_e    j0_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.65  l=0.15 nf=1 ad=0.189  as=0.189  pd=1.88   ps=1.88   ; as xmjp1
cw_j5d j5_d    vss     1f                                                                                                    ; local, to j5
cw_mjb mj_b    vss     0.3f                                                                                                  ; local strap
cw_mje mj_e    vss     0.3f                                                                                                  ; local strap

* ------------------------------------------------------------------------------
* Feedback drivers
* ------------------------------------------------------------------------------
* fb comes from the slave node and fbb from s7, so fbb lags fb by one inverter.
xfbn   fb      j7_s    vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; 17 fF at fanout 4.5, tables/delay_inverter.csv
xfbp   fb      j7_s    vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; ratio 2 for equal edges
xfbbn  fbb     s7      vss     vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.15 nf=1 ad=0.244  as=0.244  pd=2.26   ps=2.26   ; as xfbn
xfbbp  fbb     s7      vdd     vdd  sky130_fd_pr__pfet_01v8 w=1.68  l=0.15 nf=1 ad=0.487  as=0.487  pd=3.94   ps=3.94   ; as xfbp
cw_fb  fb      vss     15f                                                                                                   ; 100 um to the detector
cw_fbb fbb     vss     15f                                                                                                   ; 100 um to the detector

.ends
