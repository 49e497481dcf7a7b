* ==============================================================================
* phbuf.spice: trimmed four-stage phase buffer into 150 fF
* ==============================================================================
* The first two stages fall through trimmed footers. Stage one falling sets the
* rising output edge (tr), stage two falling sets the falling output edge (tf).
* A higher code switches in more footer width and moves its edge earlier.

.subckt phbuf vdd vss in out tr4 tr3 tr2 tr1 tr0 tf4 tf3 tf2 tf1 tf0

* ------------------------------------------------------------------------------
* Stage one, rising trim
* ------------------------------------------------------------------------------
xp1    n1    in    vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.2   l=0.15 nf=1 ad=0.348  as=0.348  pd=2.98   ps=2.98   ; 3 fF on the divq output
xn1    n1    in    fr    vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; footer in series, so wider than ratio 2
xrb    fr    vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; always-on footer, sets the slowest code
xr4    fr    tr4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.5  nf=1 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   ; 16 units
xr3    fr    tr3   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; 8 units
xr2    fr    tr2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=1    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; 4 units
xr1    fr    tr1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=2    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; 2 units
xr0    fr    tr0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42  l=4    nf=1 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   ; 1 unit

* ------------------------------------------------------------------------------
* Stage two, falling trim
* ------------------------------------------------------------------------------
xp2    n2    n1    vdd   vdd  sky130_fd_pr__pfet_01v8 w=3     l=0.15 nf=1 ad=0.87   as=0.87   pd=6.58   ps=6.58   ; taper of 3
xn2    n2    n1    ff    vss  sky130_fd_pr__nfet_01v8 w=2.5   l=0.15 nf=1 ad=0.725  as=0.725  pd=5.58   ps=5.58   ; footer in series
xfb    ff    vdd   vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; always-on footer
xf4    ff    tf4   vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.5  nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; 16 units
xf3    ff    tf3   vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=0.5  nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; 8 units
xf2    ff    tf2   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=0.5  nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; 4 units
xf1    ff    tf1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=1    nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; 2 units
xf0    ff    tf0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5   l=2    nf=1 ad=0.145  as=0.145  pd=1.58   ps=1.58   ; 1 unit

* ------------------------------------------------------------------------------
* Stages three and four
* ------------------------------------------------------------------------------
xp3    n3    n2    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=2 ad=1.16   as=2.32   pd=9.16   ps=18.32  ; taper of 3
xn3    n3    n2    vss   vss  sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; as the pfet, ratio 2
xp4    out   n3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=24    l=0.15 nf=4 ad=3.48   as=4.35   pd=25.74  ps=32.18  ; 150 fF in 35 ps
xn4    out   n3    vss   vss  sky130_fd_pr__nfet_01v8 w=12    l=0.15 nf=2 ad=1.74   as=3.48   pd=13.16  ps=26.32  ; as the pfet, ratio 2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_n1   n1    vss 0.5f  ; stage link, 4 um
cw_fr   fr    vss 0.5f  ; footer rail, 5 um
cw_n2   n2    vss 1f    ; stage link, 8 um
cw_ff   ff    vss 0.5f  ; footer rail, 5 um
cw_n3   n3    vss 2f    ; stage link, 15 um
cw_out  out   vss 3f    ; output strap, 25 um

.ends phbuf
