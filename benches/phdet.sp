decision sign of phdet for known spacing and duty errors
* ==============================================================================
* phdet.sp: decision of the phase-spacing detector either way
* ==============================================================================
* Four 1.6 GHz phases into 150 fF each. In spacing mode (sel 000) p90 is moved
* by shift on both edges, so the p0 to p90 gap grows by shift and the p90 to
* p180 gap shrinks by it. In duty mode (sel 100) p0 falls shift later. Each
* case runs with swap at 0 and at 1, and dec starts opposite to its expected
* value. The averages start at half the supply and settle for 30 ns before
* the one clk edge.

.param shift = 3p
.param duty  = 0
.param swap  = 0
.param start = 0

.param period  = 625p
.param quarter = 156.25p
.param edge    = 30p
.param high    = {period/2 - edge}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
vdd    vdd     0       {vdd}
vdet   vdd_det 0       {vdd}
vss    vss     0       0

* ------------------------------------------------------------------------------
* Phases
* ------------------------------------------------------------------------------
* In duty mode p90 keeps its place and p0 stretches its high time.
v0     p0_src   0 pulse(0 {vdd} 100p               {edge} {edge} {high + duty*shift}     {period})
v90    p90_src  0 pulse(0 {vdd} {100p + quarter + (1-duty)*shift}   {edge} {edge} {high} {period})
v180   p180_src 0 pulse(0 {vdd} {100p + 2*quarter} {edge} {edge} {high}                  {period})
v270   p270_src 0 pulse(0 {vdd} {100p + 3*quarter} {edge} {edge} {high}                  {period})
r0     p0_src   p0    100
r90    p90_src  p90   100
r180   p180_src p180  100
r270   p270_src p270  100
c0     p0       vss   150f
c90    p90      vss   150f
c180   p180     vss   150f
c270   p270     vss   150f

* ------------------------------------------------------------------------------
* Controls through kit buffers
* ------------------------------------------------------------------------------
vsel2  sel2_src 0 {vdd*duty}
vswap  swap_src 0 {vdd*swap}
vclk   clk_src  0 pwl(0 0 30n 0 30.1n {vdd})
xb2    sel2_src vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
xbs    swap_src vss vss vdd vdd swp  sky130_fd_sc_hd__buf_2
xbc    clk_src  vss vss vdd vdd clk  sky130_fd_sc_hd__buf_2
xtie   vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* ------------------------------------------------------------------------------
* Detector and its load
* ------------------------------------------------------------------------------
xdet   vdd_det vss p0 p90 p180 p270 sel2 tie_lo tie_lo swp clk dec phdet
xld    dec     vss vss vdd vdd dec_n sky130_fd_sc_hd__inv_1

.ic v(xdet.avg_a1)={vdd/2} v(xdet.avg_a)={vdd/2} v(xdet.avg_b1)={vdd/2} v(xdet.avg_b)={vdd/2}
+   v(dec)={vdd*start}

.options method=trap
.tran 1p 32n 0 6.25p

.control
set num_threads=1
rusage

* ------------------------------------------------------------------------------
* Spacing and duty, each way, each swap
* ------------------------------------------------------------------------------
* dec should be 1 when lane a averages higher with swap 0: a positive shift
* widens lane a in both modes.
foreach mode 0 1
  foreach way 3p -3p
    foreach crossed 0 1
      let expected = abs(($way gt 0) - ($crossed gt 0))
      let first = 1 - expected
      set start = "$&first"
      alterparam duty = $mode
      alterparam shift = $way
      alterparam swap = $crossed
      alterparam start = $start
      reset
      run
      let half = v(vdd)[0] / 2
      let expected = abs(($way gt 0) - ($crossed gt 0))
      let first = 1 - expected
      meas tran held find v(dec) at=29.9n
      meas tran decided find v(dec) at=31.9n
      meas tran average_a avg v(xdet.avg_a) from=29n to=30n
      meas tran average_b avg v(xdet.avg_b) from=29n to=30n
      let phdet_mode = $mode
      let phdet_shift_ps = $way / 1p
      let phdet_swap = $crossed
      let phdet_dec_error = abs((decided gt half) - expected)
      let phdet_start_error = abs((held gt half) - first)
      let phdet_difference_mv = (average_a - average_b) / 1m
      print phdet_mode phdet_shift_ps phdet_swap phdet_dec_error phdet_start_error phdet_difference_mv
    end
  end
end

* ------------------------------------------------------------------------------
* Supply power, idle with clk low
* ------------------------------------------------------------------------------
meas tran idle_current avg i(vdet) from=20n to=29n
let phdet_idle_uw = -idle_current * v(vdd)[0] / 1u
print phdet_idle_uw

rusage
.endc

.end
