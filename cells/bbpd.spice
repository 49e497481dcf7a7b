* ==============================================================================
* bbpd.spice: bang-bang phase detector on the rising reference edge
* ==============================================================================
* A StrongARM latch clocked by the buffered reference compares fb with fbb, and
* a NAND set-reset latch holds its decision until the next reference edge.
* early is 1 when fb was already high at the reference edge. The latch
* precharges while the reference is low and then draws no static current.

.subckt bbpd vdd vss ref fb fbb early refo

* ------------------------------------------------------------------------------
* Reference buffer
* ------------------------------------------------------------------------------
* ref_b drives the latch clock driver and the refo driver side by side, so the
* two loads do not pull on each other.
xrin   ref_b   ref     vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; 5 fF on ref, fanout 4
xrip   ref_b   ref     vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; ratio 2 for equal edges
xckn   ck      ref_b   vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 25 fF of latch clock, fanout 4
xckp   ck      ref_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; ratio 2
xron   refo    ref_b   vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; div16, logic clock inverter and wire, 20 fF
xrop   refo    ref_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; ratio 2
cw_rb  ref_b   vss     1f                                                                                                    ; local, under 10 um
cw_ck  ck      vss     2f                                                                                                    ; local, under 15 um
cw_ro  refo    vss     15f                                                                                                   ; 100 um to div16 and the logic

* ------------------------------------------------------------------------------
* StrongARM latch
* ------------------------------------------------------------------------------
* fb pulls on side a, so out_a falls when fb is above fbb. xshort ties the
* two sides, so the side that started to fall keeps a path to the tail when
* its own input swings to 0 during the decision. Without it the latch hangs
* half way for fb edges within about 10 ps of the threshold.
xtail  tail    ck      vss     vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; tail, 2x one input device
xina   node_a  fb      tail    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; input, 2 fF on fb
xinb   node_b  fbb     tail    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xina
xlna   out_a   out_b   node_a  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; regeneration, as the input
xlnb   out_b   out_a   node_b  vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xlna
xlpa   out_a   out_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; regeneration, equal to the nfet
xlpb   out_b   out_a   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xlpa
xshort node_a  vdd     node_b  vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; keeps a path for the falling side, minimum
xpoa   out_a   ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; precharge within 5 ns, minimum
xpob   out_b   ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xpoa
xpna   node_a  ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xpoa
xpnb   node_b  ck      vdd     vdd  sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122  as=0.122  pd=1.42   ps=1.42   ; as xpoa
cw_oa  out_a   vss     1f                                                                                                    ; local, under 10 um
cw_ob  out_b   vss     1f                                                                                                    ; local, under 10 um
cw_na  node_a  vss     0.5f                                                                                                  ; local, under 5 um
cw_nb  node_b  vss     0.5f                                                                                                  ; local, under 5 um
cw_tl  tail    vss     0.5f                                                                                                  ; local, under 5 um

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------
* Both latch outputs sit high between decisions, which the NAND pair holds.
xsn1   early   out_a   sr_a    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; nand stack, 20 fF of output
xsn2   sr_a    early_b vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; nand stack
xsp1   early   out_a   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; 20 fF of output
xsp2   early   early_b vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xsp1
xsn3   early_b out_b   sr_b    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; mirrors xsn1, equal latch loads
xsn4   sr_b    early   vss     vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xsn2
xsp3   early_b out_b   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xsp1
xsp4   early_b early   vdd     vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xsp1
cw_eb  early_b vss     1f                                                                                                    ; local, under 10 um
cw_ea  early   vss     15f                                                                                                   ; 100 um to the logic

.ends
