start-up and frequency of the oscillator at one code
* ==============================================================================
* dco.sp: oscillator start-up and frequency at mid code
* ==============================================================================
* bias, dco, coil and ckbuf run at coarse code 16, fine code 64 and fine gain
* 8, from a short differential kick. The swing must pass 0.3 V and the
* frequency is taken over 20 cycles once the swing has settled.

* ------------------------------------------------------------------------------
* Supply and code ties
* ------------------------------------------------------------------------------
vdd    vdd     0       {vdd}
xtie   0 0 vdd vdd hi lo sky130_fd_sc_hd__conb_1

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xbias  vdd 0 vbp vbpc vbn flo fhi hi lo lo lo lo bias
xdco   vdd 0 outp outn vbp vbpc flo fhi lo hi lo lo lo lo
+      lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+      hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi lo lo dco
xcoil  outp outn 0 coil
xckbuf vdd 0 outp outn ck ckb ckbuf
cdivp  ck      0       15f
cdivn  ckb     0       15f

* ------------------------------------------------------------------------------
* Start
* ------------------------------------------------------------------------------
* The first Newton steps of a plain operating point overflow the varactor
* model, so the run starts from gmin stepping.
ikick  outn    outp    pwl(0 0 20p 2m 70p 2m 90p 0)

.options method=trap noopiter
.tran 1p 60n 0 6.25p

.control
set num_threads=1
run
rusage

* ------------------------------------------------------------------------------
* Start-up, swing and frequency
* ------------------------------------------------------------------------------
let swing = v(outp) - v(outn)
meas tran t_start when swing=0.3 rise=1
let dco_start_ns = t_start / 1n
meas tran dco_swing_v max swing from=50n to=60n
meas tran t_first when swing=0 rise=1 td=40n
meas tran t_last  when swing=0 rise=21 td=40n
let dco_freq_ghz = 20 / (t_last - t_first) / 1g
print dco_start_ns dco_swing_v dco_freq_ghz
rusage
.endc

.end
