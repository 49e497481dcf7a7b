* chain: clock buffer, quadrature divider, taps and phase buffers at trim 16
* ==============================================================================
* chain.sp: ckbuf, divq, tap and four phbuf before trim
* ==============================================================================
* The tank is two antiphase sines of 0.6 V peak on 0.8 V through 100 Ohm each.
* Every block has its own supply source, so its power is read alone.

.param fin  = 3.2g
.param amp  = 0.6
.param vcm  = 0.8

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vck     vdd_ck  0 {vdd}
vdq     vdd_dq  0 {vdd}
vtp     vdd_tp  0 {vdd}
vp0     vdd_p0  0 {vdd}
vp90    vdd_p90 0 {vdd}
vp180   vdd_p180 0 {vdd}
vp270   vdd_p270 0 {vdd}
vlg     vdd_lg  0 {vdd}

* ------------------------------------------------------------------------------
* Tank drive through 100 Ohm
* ------------------------------------------------------------------------------
vsp     sp      0 sin({vcm} {amp} {fin} 0 0 0)
vsn     sn      0 sin({vcm} {amp} {fin} 0 0 180)
rsp     sp      inp 100
rsn     sn      inn 100

* ------------------------------------------------------------------------------
* Chain
* ------------------------------------------------------------------------------
xck     vdd_ck 0 inp inn ck ckb ckbuf
xdq     vdd_dq 0 ck ckb i ib q qb divq
xtp     vdd_tp 0 i q ib qb ti tq tap
xp0     vdd_p0   0 i  p0   t4 t0 t0 t0 t0 t4 t0 t0 t0 t0 phbuf
xp90    vdd_p90  0 q  p90  t4 t0 t0 t0 t0 t4 t0 t0 t0 t0 phbuf
xp180   vdd_p180 0 ib p180 t4 t0 t0 t0 t0 t4 t0 t0 t0 t0 phbuf
xp270   vdd_p270 0 qb p270 t4 t0 t0 t0 t0 t4 t0 t0 t0 t0 phbuf

* ------------------------------------------------------------------------------
* Trim code 16 and next-stage loads
* ------------------------------------------------------------------------------
xtie    0 0 vdd_lg vdd_lg t4 t0 sky130_fd_sc_hd__conb_1
cl0     p0   0 150f
cl90    p90  0 150f
cl180   p180 0 150f
cl270   p270 0 150f
* inv_4 stands in for the div16 clock input (10.5 um of gates), inv_1 for the
* logic inverters on ti and tq
xdiv    ti 0 0 vdd_lg vdd_lg ndiv sky130_fd_sc_hd__inv_4
xlti    ti 0 0 vdd_lg vdd_lg nlti sky130_fd_sc_hd__inv_1
xltq    tq 0 0 vdd_lg vdd_lg nltq sky130_fd_sc_hd__inv_1

.options method=trap
.tran 1p 12n 0 6.25p

.control
set num_threads=1
run
rusage all

* Edges after 6 ns, once the divider has settled
meas tran t0   when v(p0)=0.9 rise=1 from=6n
meas tran t90  when v(p90)=0.9 rise=1 from=$&t0
meas tran t180 when v(p180)=0.9 rise=1 from=$&t90
meas tran t270 when v(p270)=0.9 rise=1 from=$&t180
meas tran t360 when v(p0)=0.9 rise=1 from=$&t270
meas tran f0   when v(p0)=0.9 fall=1 from=$&t0
meas tran f90  when v(p90)=0.9 fall=1 from=$&t90
meas tran f180 when v(p180)=0.9 fall=1 from=$&t180
meas tran f270 when v(p270)=0.9 fall=1 from=$&t270
meas tran t450 when v(p90)=0.9 rise=1 from=$&t360
meas tran t540 when v(p180)=0.9 rise=1 from=$&t450
meas tran t630 when v(p270)=0.9 rise=1 from=$&t540

let period = t360 - t0
let spacing_0_90_ps    = (t90 - t0)*1e12
let spacing_90_180_ps  = (t180 - t90)*1e12
let spacing_180_270_ps = (t270 - t180)*1e12
let spacing_270_0_ps   = (t360 - t270)*1e12
let duty_p0_pct   = (f0 - t0)/period*100
let duty_p90_pct  = (f90 - t90)/(t450 - t90)*100
let duty_p180_pct = (f180 - t180)/(t540 - t180)*100
let duty_p270_pct = (f270 - t270)/(t630 - t270)*100
let period_ps = period*1e12

* Block power over eight output periods
meas tran ick   avg i(vck)   from=7n to=12n
meas tran idq   avg i(vdq)   from=7n to=12n
meas tran itp   avg i(vtp)   from=7n to=12n
meas tran ip0   avg i(vp0)   from=7n to=12n
meas tran ip90  avg i(vp90)  from=7n to=12n
meas tran ip180 avg i(vp180) from=7n to=12n
meas tran ip270 avg i(vp270) from=7n to=12n
meas tran supply avg v(vdd_ck) from=7n to=12n
let power_ckbuf_mw = -ick*supply*1e3
let power_divq_mw  = -idq*supply*1e3
let power_tap_mw   = -itp*supply*1e3
let power_phbuf_mw = -(ip0 + ip90 + ip180 + ip270)*supply*1e3/4

* Input capacitance of ckbuf, fitted as i = c dv/dt over whole input periods
let slope = deriv(v(inp))
let charge = -i(vsp)*slope
let square = slope*slope
meas tran num integ charge from=7n to=12n
meas tran den integ square from=7n to=12n
let ckbuf_cin_ff = num/den*1e15

print period_ps spacing_0_90_ps spacing_90_180_ps spacing_180_270_ps spacing_270_0_ps
print duty_p0_pct duty_p90_pct duty_p180_pct duty_p270_pct
print power_ckbuf_mw power_divq_mw power_tap_mw power_phbuf_mw ckbuf_cin_ff
.endc
.end
