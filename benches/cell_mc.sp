* bitcell margins under mismatch

* The bitlines sit at the precharge rail during a read. This level is an
* estimate until the bias block sets the rail. A read wordline comes from
* VDDP, about 50 mV under VDD behind the header.
.param vrail = {0.72*vdd}
.param vwl_read = {vdd-0.05}

* Feed the supplies and the read condition
vdd vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vrail}
vblb blb 0 {vrail}

* Break the loop into two half-cells, each read onto its own bitline
vq q 0 0
vqb qb 0 0
xhalf_a q qb_out blb wl vdd 0 0 bitcell_half
xhalf_b qb q_out bl wl vdd 0 0 bitcell_half

* Read a stored 0 onto a bitline held at the rail
vwl_read wl_read 0 {vwl_read}
vbl_read bl_read 0 {vrail}
vblb_read blb_read 0 {vrail}
xread bl_read blb_read wl_read vdd 0 0 bitcell

* Write a 0 into a cell that holds a 1, raising its wordline slowly
vwl_write wl_write 0 0
vbl_write bl_write 0 0
vblb_write blb_write 0 {vrail}
xwrite bl_write blb_write wl_write vdd 0 0 bitcell

.nodeset v(xread.q)=0 v(xread.qb)={vdd} v(xwrite.q)={vdd} v(xwrite.qb)=0

.control
save v(qb_out) v(q_out) v(vdd) v(xread.q) v(xread.qb) v(xwrite.q) v(xwrite.qb) i(vbl_read)
op
let vtop = v(vdd)
set sweep_top = "$&vtop"

* Take the read current only from a cell that kept its 0
let read_ua = -i(vbl_read)*1e6
if v(xread.q) > v(xread.qb)
  let read_ua = 0
end
print read_ua

* Sweep Q into the half-cell that drives QB
dc vq 0 $sweep_top 0.001
set wr_singlescale
set wr_vecnames
wrdata vtc_a.txt v(qb_out)

* Sweep QB into the half-cell that drives Q
dc vqb 0 $sweep_top 0.001
set wr_singlescale
set wr_vecnames
wrdata vtc_b.txt v(q_out)

* Raise the write wordline to 1.5 VDD. A cell that never flips keeps the
* preset level of 10 V, so its margin prints far below zero.
let wl_top = 1.5*$sweep_top
set write_top = "$&wl_top"
dc vwl_write 0 $write_top 0.001
let flip_wl = 10
let held = v(xwrite.q) - v(xwrite.qb)
meas dc flip_wl when held=0 fall=1
let write_margin_mv = ($sweep_top - flip_wl)*1e3
print write_margin_mv
.endc

.end
