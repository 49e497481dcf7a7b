division by 16 of div16 from an illegal state
* ==============================================================================
* div16.sp: self-correction and settled feedback period
* ==============================================================================
* The counter starts from 0010 0100 (j0 first), the illegal state that takes
* longest to correct. The state is read 20 ps before each clk edge, and a
* state is legal when its bits change at most once from j0 to j7.

* ------------------------------------------------------------------------------
* Supplies and sources
* ------------------------------------------------------------------------------
vdd    vdd     0       {vdd}
vss    vss     0       0
vclk   clk_src 0       pulse(0 {vdd} 200p 40p 40p 272.5p 625p)
rclk   clk_src clk_in  100

* ------------------------------------------------------------------------------
* Drivers and ties
* ------------------------------------------------------------------------------
xclkb  clk_in  vss vss vdd vdd clk sky130_fd_sc_hd__clkbuf_2
xtie   vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xdiv   vdd vss clk tie_lo tie_lo fb fbb s7 s6 s5 s4 s3 s2 s1 s0 div16
xpd    vdd vss tie_lo fb fbb early refo bbpd

* ------------------------------------------------------------------------------
* Logic inputs
* ------------------------------------------------------------------------------
xl7    s7      vss vss vdd vdd s7_n sky130_fd_sc_hd__inv_1
xl6    s6      vss vss vdd vdd s6_n sky130_fd_sc_hd__inv_1
xl5    s5      vss vss vdd vdd s5_n sky130_fd_sc_hd__inv_1
xl4    s4      vss vss vdd vdd s4_n sky130_fd_sc_hd__inv_1
xl3    s3      vss vss vdd vdd s3_n sky130_fd_sc_hd__inv_1
xl2    s2      vss vss vdd vdd s2_n sky130_fd_sc_hd__inv_1
xl1    s1      vss vss vdd vdd s1_n sky130_fd_sc_hd__inv_1
xl0    s0      vss vss vdd vdd s0_n sky130_fd_sc_hd__inv_1

* ------------------------------------------------------------------------------
* Start state
* ------------------------------------------------------------------------------
* A slave node holds the complement of its stage.
.ic v(xdiv.j0_s)={vdd} v(xdiv.j1_s)={vdd} v(xdiv.j2_s)=0      v(xdiv.j3_s)={vdd}
+   v(xdiv.j4_s)={vdd} v(xdiv.j5_s)=0      v(xdiv.j6_s)={vdd} v(xdiv.j7_s)={vdd}
+   v(xdiv.r1_s)={vdd} v(xdiv.r2_s)={vdd}

.options method=trap
.tran 1p 60n 0 6.25p

.control
set num_threads=1
run
rusage

* ------------------------------------------------------------------------------
* State after each clk edge
* ------------------------------------------------------------------------------
let half = v(vdd)[0] / 2
meas tran t_clk1  when v(clk)=half rise=1
meas tran t_clk20 when v(clk)=half rise=20
meas tran t_clk36 when v(clk)=half rise=36
let period = (t_clk36 - t_clk20) / 16

let edge = 0
let div16_correct_cycles = -1
let div16_start_legal = -1
while edge lt 30
  let t_read = t_clk1 + edge * period - 20p
  meas tran q0 find v(s0) at=t_read
  meas tran q1 find v(s1) at=t_read
  meas tran q2 find v(s2) at=t_read
  meas tran q3 find v(s3) at=t_read
  meas tran q4 find v(s4) at=t_read
  meas tran q5 find v(s5) at=t_read
  meas tran q6 find v(s6) at=t_read
  meas tran q7 find v(s7) at=t_read
  let b0 = q0 gt half
  let b1 = q1 gt half
  let b2 = q2 gt half
  let b3 = q3 gt half
  let b4 = q4 gt half
  let b5 = q5 gt half
  let b6 = q6 gt half
  let b7 = q7 gt half
  let changes = abs(b0 - b1) + abs(b1 - b2) + abs(b2 - b3) + abs(b3 - b4) + abs(b4 - b5) + abs(b5 - b6) + abs(b6 - b7)
  if edge eq 0
    let div16_start_legal = changes le 1
  end
  if div16_correct_cycles lt 0
    if changes le 1
      let div16_correct_cycles = edge
    end
  end
  let edge = edge + 1
end

* ------------------------------------------------------------------------------
* Settled feedback
* ------------------------------------------------------------------------------
meas tran t_fb1  when v(fb)=half rise=1 td=20n
meas tran t_fb3  when v(fb)=half rise=3 td=20n
meas tran t_fbf  when v(fb)=half fall=1 td=t_fb1
let div16_fb_period_ns = (t_fb3 - t_fb1) / 2 / 1n
let div16_ratio = (t_fb3 - t_fb1) / 2 / period
let div16_fb_duty_pct = 100 * (t_fbf - t_fb1) / ((t_fb3 - t_fb1) / 2)
print div16_start_legal div16_correct_cycles div16_fb_period_ns div16_ratio div16_fb_duty_pct
.endc

.end
