* Hold reset off: change of a 2 pF hold over a 50 ms frame, held at 0.6 V and at 1.6 V

.option reltol=1e-4
* ngspice's default gmin of 1 pS across each junction on hold would leak far more than the
* devices do at 70 C, so it is set below their leakage here.
.option gmin=1e-15

vsupply vdd 0 {vdd}
vground vss 0 0

* rst_hold held low through a standard-cell buffer
vrst_hold rst_hold_drive 0 0
xbuffer_rst_hold rst_hold_drive vss vss vdd vdd rst_hold sky130_fd_sc_hd__buf_2

* hold at the bottom of the span
xreset_low hold_low rst_hold vdd vss hold_reset
xhold_low_1 hold_low vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_low_2 hold_low vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_low_3 hold_low vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_low_4 hold_low vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

* hold near the top of the span
xreset_high hold_high rst_hold vdd vss hold_reset
xhold_high_1 hold_high vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_high_2 hold_high vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_high_3 hold_high vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xhold_high_4 hold_high vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5

.ic v(hold_low)=0.6 v(hold_high)=1.6

.control
save v(hold_low) v(hold_high)
tran 10u 50m 0 1m

let vstart = 99*unitvec(2)
let vend = 99*unitvec(2)
meas tran start_low find v(hold_low) at=0
meas tran end_low find v(hold_low) at=50m
meas tran start_high find v(hold_high) at=0
meas tran end_high find v(hold_high) at=50m
let vstart[0] = start_low
let vend[0] = end_low
let vstart[1] = start_high
let vend[1] = end_high

set wr_singlescale
set wr_vecnames
setplot new
let vstart = tran1.vstart
let vend = tran1.vend
wrdata hold_reset_leakage.txt vstart vend
.endc
.end
