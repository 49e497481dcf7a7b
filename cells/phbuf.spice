* ==============================================================================
* phbuf.spice: trimmed four-stage phase buffer into 150 fF
* ==============================================================================
* The first stage is split. na turns on the pull-up of stage two and sets the
* rising output edge, nb turns on its pull-down and sets the falling edge. Each
* carries a binary bank of gated MOS capacitors that load it only while their
* trim bit is high, so a higher code delays its own edge by about 1 ps a step.
* na rises before nb and nb falls before na, so the two halves of stage two
* never conduct together and each trim moves one edge alone.

.subckt phbuf vdd vss in out tr4 tr3 tr2 tr1 tr0 tf4 tf3 tf2 tf1 tf0

* ------------------------------------------------------------------------------
* Split first stage
* ------------------------------------------------------------------------------
xpa    na    in    vdd   vdd  sky130_fd_pr__pfet_01v8 w=5     l=0.15 nf=1 ad=1.45   as=1.45   pd=10.58  ps=10.58  ; na up well before nb, so a slow na never fights
xna    na    in    vss   vss  sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29   as=0.29   pd=2.58   ps=2.58   ; weak, 1.0 ps for one trim unit
xpb    nb    in    vdd   vdd  sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1 ad=1.16   as=1.16   pd=8.58   ps=8.58   ; weak, 1.4 ps for one trim unit
xnb    nb    in    vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; nb down well before na

* ------------------------------------------------------------------------------
* Rising trim on na
* ------------------------------------------------------------------------------
* Each device is a capacitor from na to its trim line, inverted while the line
* is high and na is below 1.3 V. At l=0.25 a unit is 1.7 times the shortest
* device, so the driver grows and the fixed load sets less of the stage delay.
* That keeps the untrimmed duty alike at the three corners.
xr4    na    tr4   na    vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.25 nf=1 ad=1.4616 as=1.4616 pd=11.24  ps=11.24  ; 16 units
xr3    na    tr3   na    vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.25 nf=1 ad=0.7308 as=0.7308 pd=6.2    ps=6.2    ; 8 units
xr2    na    tr2   na    vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.68   ps=3.68   ; 4 units
xr1    na    tr1   na    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.25 nf=1 ad=0.1827 as=0.1827 pd=2.42   ps=2.42   ; 2 units
xr0    na    tr0   na    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.25 nf=1 ad=0.0913 as=0.0913 pd=1.79   ps=1.79   ; 1 unit

* ------------------------------------------------------------------------------
* Falling trim on nb
* ------------------------------------------------------------------------------
xf4    nb    tf4   nb    vss  sky130_fd_pr__nfet_01v8 w=6.72  l=0.25 nf=1 ad=1.4616 as=1.4616 pd=11.24  ps=11.24  ; 16 units
xf3    nb    tf3   nb    vss  sky130_fd_pr__nfet_01v8 w=3.36  l=0.25 nf=1 ad=0.7308 as=0.7308 pd=6.2    ps=6.2    ; 8 units
xf2    nb    tf2   nb    vss  sky130_fd_pr__nfet_01v8 w=1.68  l=0.25 nf=1 ad=0.3654 as=0.3654 pd=3.68   ps=3.68   ; 4 units
xf1    nb    tf1   nb    vss  sky130_fd_pr__nfet_01v8 w=0.84  l=0.25 nf=1 ad=0.1827 as=0.1827 pd=2.42   ps=2.42   ; 2 units
xf0    nb    tf0   nb    vss  sky130_fd_pr__nfet_01v8 w=0.42  l=0.25 nf=1 ad=0.0913 as=0.0913 pd=1.79   ps=1.79   ; 1 unit

* ------------------------------------------------------------------------------
* Stages two to four
* ------------------------------------------------------------------------------
xp2    m     na    vdd   vdd  sky130_fd_pr__pfet_01v8 w=8     l=0.15 nf=2 ad=2.32   as=2.32   pd=18.32  ps=18.32  ; strong, since na falls slowly
xn2    m     nb    vss   vss  sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58   as=0.58   pd=4.58   ps=4.58   ; sets the duty at code 16, chain bench
xp3    n3    m     vdd   vdd  sky130_fd_pr__pfet_01v8 w=10    l=0.15 nf=2 ad=2.9    as=2.9    pd=21.16  ps=21.16  ; taper of 3 into stage four
xn3    n3    m     vss   vss  sky130_fd_pr__nfet_01v8 w=9     l=0.15 nf=2 ad=2.61   as=2.61   pd=19.16  ps=19.16  ; as xn2
xp4    out   n3    vdd   vdd  sky130_fd_pr__pfet_01v8 w=32    l=0.15 nf=4 ad=9.28   as=9.28   pd=66.32  ps=66.32  ; 150 fF in about 50 ps
xn4    out   n3    vss   vss  sky130_fd_pr__nfet_01v8 w=10.5  l=0.15 nf=2 ad=3.045  as=3.045  pd=22.16  ps=22.16  ; as xn2

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_na   na    vss 0.5f  ; first stage to trim bank and stage two, 5 um
cw_nb   nb    vss 0.5f  ; as na
cw_m    m     vss 1f    ; stage link, 8 um
cw_n3   n3    vss 2f    ; stage link, 15 um
cw_out  out   vss 3f    ; output strap, 25 um

.ends phbuf
