* ==============================================================================
* tap.spice: equal-load buffers on the four divider phases
* ==============================================================================
* Every divq output drives one identical buffer, so the four phases carry the
* same load. Only ti and tq leave the cell. The ib and qb buffers drive their
* own wire alone.

.subckt tap vdd vss i q ib qb ti tq

* ------------------------------------------------------------------------------
* i to ti
* ------------------------------------------------------------------------------
xpi1   ni    i     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; small, 2.5 fF on the divq output
xni1   ni    i     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; ratio 2, near equal edges in tables/delay_inverter.csv
xpi2   ti    ni    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; div16 clock and logic inverter, 25 fF
xni2   ti    ni    vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as the pfet, ratio 2

* ------------------------------------------------------------------------------
* q to tq
* ------------------------------------------------------------------------------
xpq1   nq    q     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xpi1
xnq1   nq    q     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as xni1
xpq2   tq    nq    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xpi2
xnq2   tq    nq    vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xni2

* ------------------------------------------------------------------------------
* ib to its dummy output
* ------------------------------------------------------------------------------
xpib1  nib   ib    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xpi1
xnib1  nib   ib    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as xni1
xpib2  tib   nib   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xpi2
xnib2  tib   nib   vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xni2

* ------------------------------------------------------------------------------
* qb to its dummy output
* ------------------------------------------------------------------------------
xpqb1  nqb   qb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; as xpi1
xnqb1  nqb   qb    vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.15 nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; as xni1
xpqb2  tqb   nqb   vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as xpi2
xnqb2  tqb   nqb   vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; as xni2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_ni   ni    vss 0.5f  ; between the two inverters, 4 um
cw_nq   nq    vss 0.5f  ; as ni
cw_nib  nib   vss 0.5f  ; as ni
cw_nqb  nqb   vss 0.5f  ; as ni
cw_ti   ti    vss 5f    ; to div16 and the logic, 50 um
cw_tq   tq    vss 5f    ; to the logic, 50 um
cw_tib  tib   vss 5f    ; dummy route, as ti
cw_tqb  tqb   vss 5f    ; dummy route, as tq

.ends tap
