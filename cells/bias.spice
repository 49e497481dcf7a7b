* ==============================================================================
* bias.spice: beta-multiplier reference and oscillator bias levels
* ==============================================================================
* The reference runs 50 uA. vbp and vbpc bias the oscillator's PMOS cascode
* tail: the tail in dco is 60 copies of the unit pair here (xpu, xpuc, each
* pfet_01v8 w=20 l=0.5), so it carries 60 x 50 uA = 3.0 mA at typical.
* fhi is the fine-bank control level of high capacitance and flo the level of
* low capacitance.
* Diffusions are 0.29 um long and shared between fingers.

.subckt bias vdd vss vbp vbpc vbn flo fhi fg3 fg2 fg1 fg0

* ------------------------------------------------------------------------------
* Beta multiplier
* ------------------------------------------------------------------------------
xn1   vbn   vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6    ; K = 1
xn2   pg    vbn   nsrc  vss   sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.2 as=4.35 pd=17.2 ps=25.6     ; K = 4
xrs   nsrc  vss   vss   sky130_fd_pr__res_high_po w=1 l=6.4                                           ; sets 50 uA
xp1   vbn   pg    vdd   vdd   sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4    ; mirror 1:1
xp2   pg    pg    vdd   vdd   sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=11.2 ps=22.4

* start-up leg
xs1   start vss   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  ; weak pull-up, 1 uA
xs2   start vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; releases once running
xs3   pg    start vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; kicks pg low

* ------------------------------------------------------------------------------
* Tail bias, low-voltage cascode mirror
* ------------------------------------------------------------------------------
xn3   vbp   vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=5  l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6    ; 50 uA
xpu   pum   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21 ps=42     ; tail unit, W/L 40
xpuc  vbp   vbpc  pum   vdd   sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=21 ps=42     ; cascode unit
xn4   vbpc  vbn   vss   vss   sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=3.2 as=4.35 pd=17.2 ps=25.6     ; 200 uA, holds vbpc against the tail's kick
xpcb  vbpc  vbpc  vdd   vdd   sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.2 ps=18.4    ; 2/5 unit at 4x current, tail vds about 0.25 V

* ------------------------------------------------------------------------------
* Fine-bank levels
* ------------------------------------------------------------------------------
* flo and fhi come from matched sources into matched resistors. The fine step
* grows with fhi - flo = (120 uA + fg x 176 uA) x R, about 10 to 230 mV. The
* range covers the fine gain's spread of 3.5 to 1 between the corners.
* Use a low R, because every switched fine group draws its well charge through
* it and the whole bank's 14 pF of well nodes follows, with a time constant of
* R x 14 pF (1.2 ns here).
xp3   flo   pg    vdd   vdd   sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=1.74 as=2.61 pd=13.2 ps=19.7   ; 120 uA
xrlo  flo   vss   vss   sky130_fd_pr__res_high_po w=12 l=2                                            ; 84 ohm, flo about 10 mV

xp4   fhi   pg    vdd   vdd   sky130_fd_pr__pfet_01v8 w=48 l=1 nf=8 ad=1.74 as=2.18 pd=13.8 ps=17.2   ; I0, 240 uA
xrhi  fhi   vss   vss   sky130_fd_pr__res_high_po w=12 l=2                                            ; matches xrlo

* fine-gain trim, binary current steps into the fhi resistor
xi3n  fgb3  fg3   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi3p  fgb3  fg3   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb3   fs3    pg     vdd   vdd   sky130_fd_pr__pfet_01v8 w=281.6 l=1 nf=32 ad=40.83 as=43.38 pd=150.1 ps=159.5 ; 8 x 176 uA
xw3   fhi     fgb3  fs3   vdd   sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=2 ad=4.64 as=9.28 pd=32.6 ps=64.58

xi2n  fgb2  fg2   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi2p  fgb2  fg2   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb2   fs2    pg     vdd   vdd   sky130_fd_pr__pfet_01v8 w=140.8 l=1 nf=16 ad=20.42 as=22.97 pd=75.0 ps=84.4 ; 4 x 176 uA
xw2   fhi     fgb2  fs2   vdd   sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=32.58

xi1n  fgb1  fg1   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi1p  fgb1  fg1   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb1   fs1    pg     vdd   vdd   sky130_fd_pr__pfet_01v8 w=70.4 l=1 nf=8 ad=10.21 as=12.76 pd=37.5 ps=46.9 ; 2 x 176 uA
xw1   fhi     fgb1  fs1   vdd   sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.6 ps=16.58

xi0n  fgb0  fg0   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xi0p  fgb0  fg0   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xb0   fs0    pg     vdd   vdd   sky130_fd_pr__pfet_01v8 w=35.2 l=1 nf=4 ad=5.1 as=7.66 pd=18.8 ps=28.1 ; 1 x 176 uA
xw0   fhi     fgb0  fs0   vdd   sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw_vbn    vbn    vss  5f      ; 50 um local
cw_pg     pg     vss  8f      ; 80 um, mirror row
cw_nsrc   nsrc   vss  2f
cw_start  start  vss  2f
cw_pum    pum    vss  2f
cw_vbp    vbp    vss  30f     ; 300 um route to the oscillator tail
cw_vbpc   vbpc   vss  30f     ; 300 um route to the oscillator tail
cw_flo    flo    vss  30f     ; 300 um route to the fine bank
cw_fhi    fhi    vss  30f     ; 300 um route to the fine bank
cw_fgb3   fgb3   vss  1f
cw_fgb2   fgb2   vss  1f
cw_fgb1   fgb1   vss  1f
cw_fgb0   fgb0   vss  1f
cw_fs3    fs3    vss  1f
cw_fs2    fs2    vss  1f
cw_fs1    fs1    vss  1f
cw_fs0    fs0    vss  1f

.ends bias
